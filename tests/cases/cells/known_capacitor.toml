cell = "known_capacitor"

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
timing_sense = "non_unate"
