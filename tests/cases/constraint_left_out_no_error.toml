# a constraint entry without its measured error
[[left_out]]
cell = "sg13g2_dlhq_1"
corner = "typ"
arc = "constraint:hold_falling-D-fall"
gate = "checks/constraint_unseen, 5 % or 2 ps at the fixed points"
