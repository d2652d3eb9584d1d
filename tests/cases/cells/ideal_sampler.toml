cell = "ideal_sampler"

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
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
event = "edge"

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
output = "Q"
event = "edge"
