name = "latch_good"
group = "latch"

[pins.GATE]
direction = "input"

[pins.D]
direction = "input"

[pins.Q]
direction = "output"

[latch]
enable = "GATE"
data_in = "D"

[[arc]]
name = "GATE_Q"
related_pin = "GATE"
timing_type = "rising_edge"
sense = "rise"
outputs = ["Q"]
book = "D"
[[arc.variant]]
initial = "GATE=0 D=1"
steps = ["GATE=1", "GATE=0"]

[[leakage]]
when = "!GATE & !D"
initial = "GATE=0 D=0"
