# clock_tree block constraints (same for ifpac_12t and the kit).  The clock period only sets the
# reference for report_power; the tree is measured unconstrained from clk.
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]
# Each leaf output carries 2 fF, about one flop clock pin (hd dfxtp_1 CLK: 1.8 fF).
set_load 0.002 [all_outputs]
