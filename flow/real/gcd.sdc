# gcd on both platforms: one clock target (ORFS's sky130hd constraint.sdc with our period).
# 12 ns: met at every shipped corner on both; at 10 ns ss_n40C_1v60 (cold, 1.6 V: the slowest
# corner) missed on splitclock_sc12t by 0.20 ns (min period 10.2 ns; sky130hd 7.66 ns there)
current_design gcd
set clk_name core_clock
set clk_port_name clk
set clk_period 12.0
set clk_io_pct 0.2
set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
