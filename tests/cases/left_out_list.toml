# A left-out list of three entries, one of each kind, for tests/test_left_out.py

[[left_out]]
cell = "sg13g2_dlhq_1"
corner = "typ"
arc = "hidden_power"
gate = "checks/kit_power, hidden power median against the shipped typ tables at most 35 %"
error = "36.9 %"

[[left_out]]
cell = "sg13g2_dlhq_1"
corner = "mission_low"
arc = "constraint:hold_falling-D-fall"
gate = "checks/constraint_unseen, 5 % or 2 ps at two unseen points a table"
error = "2.53 ps"

[[left_out]]
cell = "sg13g2_lgcp_1"
corner = "cold"
arc = "timing:GCLK/CLK"
gate = "signoff arcs: delay and slew within 5 % or 2 ps of ngspice"
error = "6.2 %"
