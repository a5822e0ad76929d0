# Routed block constraints

# Shift the select code in on SCK
create_clock -name SCK -period 20.0 [get_ports SCK]

# Take SDI from a sender that changes it on the falling edge of SCK, as an SPI master in mode 0 does
set_input_delay -clock SCK -clock_fall -max 4.0 [get_ports SDI]
set_input_delay -clock SCK -clock_fall -min 0.5 [get_ports SDI]

# Leave the select paths, from the flip-flops through the multiplexer selects to OUT, untimed. The code is shifted in
# while the delay line is idle, and only its settled value steers the tree.
set_false_path -from [get_clocks SCK] -to [all_outputs]

# Bound the delay line, which has no clock
set_max_delay 2.0 -from [get_ports IN] -to [get_ports {LAST OUT}]

# Describe the surroundings
set_input_transition 0.1 [all_inputs]
set_load 0.004 [all_outputs]
