# counter16 on both platforms: one clock of 10 ns, inputs and outputs 20 % of the period
# (the values of docs/spec.md section 8.3)
current_design counter16
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
