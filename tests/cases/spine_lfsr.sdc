# spine_lfsr constraints (both variants of the spine flow).  8 ns clock (the 32-bit accumulate path is about 6.5 ns in hd at tt); inputs and outputs get 20 % of it.
current_design spine_lfsr
set clk_period 8.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * 0.2}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [all_outputs]
