# a variant clears an edge that no hidden-power state books as caused
name = "side_states_clears_not_caused"
group = "statetable"

[pins.CLK]
direction = "input"

[pins.GATE]
direction = "input"

[pins.GCLK]
direction = "output"
state_function = "CLK * int_GATE"

[statetable]
inputs = "CLK GATE"
internal = "int_GATE"
table = ["L L : - : L", "L H : - : H", "H - : - : N"]

[[arc]]
name = "CLK_GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"
sense = "both"
outputs = ["GCLK"]
book = "GCLK"
steady = 0
[[arc.variant]]
when = "GATE"
initial = "CLK=0 GATE=1"
lead = ["CLK=1", "CLK=0"]
steps = ["CLK=1", "CLK=0"]
[[arc.variant]]
when = "!GATE"
clears = {pin = "CLK", when = "!GATE & !GCLK", sense = "fall"}
causes = {pin = "GATE", when = "CLK & GCLK", sense = "fall"}
initial = "CLK=0 GATE=1"
lead = ["CLK=1", "CLK=0"]
steps = ["CLK=1", "GATE=0", "CLK=0", "GATE=1"]

[[hidden]]
pin = "CLK"
when = "!GATE & !GCLK"
initial = "CLK=0 GATE=0"
steps = ["CLK=1", "CLK=0"]
[[hidden]]
pin = "CLK"
when = "GATE & !GCLK"
rise = "output"
reference = {rise = "!GATE & !GCLK", fall = "!GATE & !GCLK"}
caused = {fall = {pin = "GATE", when = "CLK & !GCLK", sense = "rise"}}
initial = "CLK=0 GATE=0"
lead = ["CLK=1", "GATE=1"]
steps = ["CLK=0"]
[[hidden]]
pin = "CLK"
when = "GCLK"
rise = "none"
fall = "output"
reference = {rise = "!GATE & !GCLK", fall = "!GATE & !GCLK"}

[[hidden]]
pin = "GATE"
when = "!CLK"
initial = "CLK=0 GATE=0"
steps = ["GATE=1", "GATE=0"]
[[hidden]]
pin = "GATE"
when = "CLK & GCLK"
initial = "CLK=0 GATE=0"
lead = ["GATE=1", "CLK=1"]
steps = ["GATE=0", "GATE=1"]
[[hidden]]
pin = "GATE"
when = "CLK & !GCLK"
initial = "CLK=0 GATE=0"
lead = ["CLK=1"]
steps = ["GATE=1", "GATE=0"]
