current_design rx_logic

# clk_div4 from the divider, 250 MHz, with a 5% derate on every cell and wire both ways
create_clock -name clk_div4 -period 4.0 [get_ports clk_div4]
set_clock_uncertainty 0.05 [get_clocks clk_div4]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# d and e leave the demultiplexer after the falling edge of clk_div4: the demux bench measured
# launches from -2.4 ps (ff, 85 C) to 76.4 ps (ss, -20 C) in the clean-clone run of 8afd6ed,
# rounded outward here
set_input_delay -clock clk_div4 -clock_fall -min -0.005 [get_ports {d[*] e[*]}]
set_input_delay -clock clk_div4 -clock_fall -max 0.080 [get_ports {d[*] e[*]}]

# the host drives the register port from its own registers on this clock tree, which reach them at
# least 0.4 ns after the clock pin at the fast corner; it takes a quarter of the period for its
# clock-to-output and wiring
set host [get_ports {addr[*] wdata[*] we re}]
set_input_delay -clock clk_div4 -min 0.4 $host
set_input_delay -clock clk_div4 -max 1.0 $host
set_input_delay -clock clk_div4 0.0 [get_ports rst_n]

# outputs go to the host's registers and to the analog controls, which take a quarter of the period
set_output_delay -clock clk_div4 -max 1.0 [all_outputs]
set_output_delay -clock clk_div4 -min 0.0 [all_outputs]
