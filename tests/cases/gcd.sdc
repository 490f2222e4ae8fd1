# gcd (OpenROAD-flow-scripts' design, synthesized onto our binary cells by flow/yosys/synth.tcl)
# for the routing benchmark (evtrit.routebench). One clock on clk; inputs and outputs timed
# against it as in block.sdc.
# 15 ns (67 MHz): the longest path (dff_x1 -> 16-bit compare / subtract in nand2 / nor2 / inv ->
# dff_x1) arrives at 7.7 ns at ss before routing (5.1 ns at tt).
create_clock -name clk -period 15.0 [get_ports clk]
set_input_delay  0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.5 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]
