# tapline_inv_1 pins, test input for tests/test_views.py
description = "Inverter"
inputs = ["A"]
kit_cell = "sg13g2_inv_1"
kit_pins = {A = "A", Y = "Y"}

[outputs]
Y = "!A"
