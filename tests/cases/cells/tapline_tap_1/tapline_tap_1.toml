# tapline_tap_1 pins, test input for tests/test_views.py
description = "Tap and end cell that ties VDD to the NWell and VSS to the substrate"
physical = true
