name = "reference_latch"
group = "latch"

[pins.GATE]
direction = "input"

[pins.D]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[latch]
state = ["IQ", "IQN"]
enable = "GATE"
data_in = "D"

[[hidden]]
pin = "D"
when = "!GATE & Q"
initial = "GATE=0 D=0"
lead = ["GATE=1", "D=1", "GATE=0"]
steps = ["D=0", "D=1"]
[[hidden]]
pin = "D"
when = "!GATE & !Q"
initial = "GATE=0 D=0"
lead = ["GATE=1", "GATE=0"]
steps = ["D=1", "D=0"]
[[hidden]]
pin = "D"
when = "GATE"
rise = "output"
fall = "output"
reference = {rise = "!GATE & !Q", fall = "!GATE & Q"}

[[hidden]]
pin = "GATE"
when = "D & Q"
initial = "GATE=0 D=0"
lead = ["GATE=1", "D=1", "GATE=0"]
steps = ["GATE=1", "GATE=0"]
[[hidden]]
pin = "GATE"
when = "!D & !Q"
initial = "GATE=0 D=0"
lead = ["GATE=1", "GATE=0"]
steps = ["GATE=1", "GATE=0"]
[[hidden]]
pin = "GATE"
when = "D & !Q"
rise = "output"
fall = "none"
reference = {rise = "D & Q", fall = "D & Q"}
[[hidden]]
pin = "GATE"
when = "!D & Q"
rise = "output"
fall = "none"
reference = {rise = "!D & !Q", fall = "!D & !Q"}
