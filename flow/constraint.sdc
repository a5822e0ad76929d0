# Routed block constraints

# Bound the combinational paths, because the block has no clock
set_max_delay 2.0 -from [all_inputs] -to [all_outputs]

# Describe the surroundings
set_input_transition 0.1 [all_inputs]
set_load 0.004 [all_outputs]
