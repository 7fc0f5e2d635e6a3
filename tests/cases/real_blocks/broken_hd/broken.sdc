current_design broken
set_max_delay 2.0 -from [all_inputs] -to [all_outputs]
