cell = "nokit_no_sense"

[pin.CLK]
direction = "input"
clock = true

[pin.D]
direction = "input"

[pin.Q]
direction = "output"
function = "IQ"

[ff]
variables = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
state = { D = 1 }
kit_points_1 = [0, 3, 6]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
event = "edge"
