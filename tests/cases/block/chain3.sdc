create_clock -name clk -period 4.0 [get_ports CLK]
set_input_delay 0.3 -clock clk [all_inputs -no_clocks]
set_input_transition 0.05 [all_inputs]
set_load 0.0035 [all_outputs]
