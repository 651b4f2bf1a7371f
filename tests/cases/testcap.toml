name = "testcap"
group = "statetable"
netlist = "tests/cases/testcap.spice"

[pins.A]
direction = "input"

[pins.Y]
direction = "output"

[statetable]

[[capacitance]]
pin = "A"
initial = "A=0"
steps = ["A=1", "A=0"]

[[leakage]]
when = "!A"
initial = "A=0"
