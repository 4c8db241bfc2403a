# Adder path constraints

# port conditions of the path correlation, in the library's units (ps, fF)
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# Constrain every port-to-port path, because find_timing_paths and
# write_path_spice see no path in a design without a clock or a delay limit.
set_max_delay 1000 -from [all_inputs] -to [all_outputs]
