# Port conditions on the last values of the INVx1 index

set_input_transition 320 [all_inputs]
set_load 46.08 [all_outputs]
set_max_delay 1000 -from [all_inputs] -to [all_outputs]
