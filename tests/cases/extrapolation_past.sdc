# Port conditions past both ends of the INVx1 index

set_input_transition 330 [all_inputs]
set_load 50 [all_outputs]
set_max_delay 1000 -from [all_inputs] -to [all_outputs]
