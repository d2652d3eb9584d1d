cell = "ideal_latch"

[pin.D]
direction = "input"

[pin.GATE]
direction = "input"
clock = true

[pin.Q]
direction = "output"
function = "IQ"

[latch]
variables = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
output = "Q"
event = "edge"

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
output = "Q"
event = "still"
