# tapline_sdff_1 pins, test input for tests/test_views.py
description = "Flip-flop"
inputs = ["CK", "D"]
kit_cell = "sg13g2_dfrbpq_1"
kit_pins = {CK = "CLK", D = "D", Q = "Q"}
kit_held = {RESET_B = 1}

[flip_flop]
clocked_on = "CK"
next_state = "D"

[outputs]
Q = "IQ"

[macro_load]
load_pf = 0.15
text = "a long wire"
