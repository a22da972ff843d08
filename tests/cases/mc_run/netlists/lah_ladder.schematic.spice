* schematic stand-in for the netlist test
