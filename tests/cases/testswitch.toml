name = "testswitch"
group = "statetable"
netlist = "tests/cases/testswitch.spice"

[pins.A]
direction = "input"

[pins.Y]
direction = "output"

[statetable]
