name = "reference_moves_output"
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

[[hidden]]
pin = "CLK"
when = "!GATE & !GCLK"
initial = "CLK=0 GATE=0"
lead = []
steps = ["CLK=1", "CLK=0"]
[[hidden]]
pin = "CLK"
when = "GATE & !GCLK"
initial = "CLK=0 GATE=0"
lead = ["GATE=1"]
steps = ["CLK=1", "CLK=0"]
[[hidden]]
pin = "CLK"
when = "GCLK"
rise = "none"
fall = "output"
reference = {rise = "GATE & !GCLK", fall = "!GATE & !GCLK"}

[[hidden]]
pin = "GATE"
when = "!CLK"
initial = "CLK=0 GATE=0"
lead = []
steps = ["GATE=1", "GATE=0"]
[[hidden]]
pin = "GATE"
when = "CLK"
initial = "CLK=0 GATE=0"
lead = ["CLK=1"]
steps = ["GATE=1", "GATE=0"]
