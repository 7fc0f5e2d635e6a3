# inv8: combinational and without a clock: every input-to-output path within 2 ns
current_design inv8
set_max_delay 2.0 -from [all_inputs] -to [all_outputs]
