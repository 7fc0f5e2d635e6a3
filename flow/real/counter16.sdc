# counter16 on both platforms: one clock (gcd's 10 ns), inputs and outputs 20 % of the period
current_design counter16
set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * 0.2}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [all_outputs]
