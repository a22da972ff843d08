* extracted core stand-in for the netlist test
