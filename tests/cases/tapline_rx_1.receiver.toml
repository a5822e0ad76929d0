# Receiver figures of tapline_rx_1, test input for tests/test_views.py
cell = "tapline_rx_1"
limits = "signoff/macro.limits.toml"
ramp_ns = 50000

[corner.tt]
vdd = 1.2
temp = 25
lower_threshold = 0.47496
upper_threshold = 0.747964
hysteresis = 0.273004
current_high = 1.98448e-09
current_low = -8.38481e-11

[corner.ss]
vdd = 1.08
temp = 125
lower_threshold = 0.429193
upper_threshold = 0.675997
hysteresis = 0.246804
current_high = 1.45005e-08
current_low = -2.74404e-11

[corner.ff]
vdd = 1.32
temp = -40
lower_threshold = 0.525492
upper_threshold = 0.820615
hysteresis = 0.295123
current_high = 9.90055e-10
current_low = -2.43759e-10
