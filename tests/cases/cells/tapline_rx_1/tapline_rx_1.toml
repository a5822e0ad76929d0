# tapline_rx_1 pins, test input for tests/test_views.py
description = "Receiver"
inputs = ["A"]
no_kit_cell = "the kit has no Schmitt-trigger buffer"
receiver = true
bias = {VSSD = 0.0}

[outputs]
Y = "A"
