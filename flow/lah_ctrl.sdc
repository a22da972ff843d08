# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The microcontroller's logic on the same die drives every input through a small buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# The microcontroller drives wake, the symbol, the mode and the table port from clk. It is
# given 30 % of the period, and its outputs hold for at least 1 ns after the edge.
set microcontroller [get_ports {wake tx_i[*] tx_q[*] qam table_write table_address[*] table_data[*]}]
set_input_delay -clock clk -max 6.0 $microcontroller
set_input_delay -clock clk -min 1.0 $microcontroller

# The SR latch behind the comparator changes cmp about 1.5 ns after the falling edge of clk
# (cclk), and cmp is captured on the next rising edge. The late bound has 0.5 ns of margin,
# and the early bound is the falling edge itself.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# rst_n is asserted at any time and released through the two-flop synchronizer inside the
# design, so only the paths from the synchronizer on are timed. It also forces the outputs
# directly while low, which is asynchronous as well.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The outputs drive one minimum inverter in each analog block (2.3 fF) through a short
# wire. 30 % of the period is left for the switch drivers, and they need no hold time.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
