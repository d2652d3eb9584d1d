cell = "nokit_gate_negedge"
clock_gating_integrated_cell = "latch_negedge"

[pin.CLK]
direction = "input"
clock = true
clock_gate_clock_pin = true

[pin.GATE]
direction = "input"
clock_gate_enable_pin = true

[pin.GCLK]
direction = "output"
state_function = "(CLK+!M0)"
clock_gate_out_pin = true

[pin.M0]
direction = "internal"
internal_node = "M0"

[statetable]
input_nodes = "CLK GATE"
internal_nodes = "M0"
table = "H L : - : L, H H : - : H, L - : - : N"

[[arc]]
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_falling"
output = "GCLK"
event = { rise = "edge", fall = "still" }
