# At ss a rail must rise about 1.7 ns before CLK falls and fall about 1.5 ns before it rises, so
# the 4 ns clock of the block leaves no stage room and this case runs at 8 ns.
create_clock -name clk -period 8.0 [get_ports CLK]

# Every port rail arrives as from an upstream sabl_and2_1 at ss with a 0.2 ns CLK transition
# and 3.4 fF on its rail: it rises 0.43 ns after the rising edge and falls 0.71 ns after the
# falling edge.
set_input_delay -rise 0.43 -clock clk [all_inputs -no_clocks]
set_input_delay -fall 0.71 -clock clk -clock_fall -add_delay [all_inputs -no_clocks]
set_input_transition 0.08 [all_inputs -no_clocks]
set_load 0.0034 [all_outputs]
