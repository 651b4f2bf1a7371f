# one constraint table of a cell and corner left out, beside another cell's part
[[left_out]]
cell = "sg13g2_dlhq_1"
corner = "typ"
arc = "constraint:hold_falling-D-fall"
gate = "checks/constraint_unseen, 5 % or 2 ps at the fixed points"
error = "9.45 ps"

[[left_out]]
cell = "sg13g2_dfrbp_1"
corner = "typ"
arc = "hidden_power"
gate = "checks/kit_power, hidden power median against the shipped typ tables at most 35 %"
error = "43.2 %"
