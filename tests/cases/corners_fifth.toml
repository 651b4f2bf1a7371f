# The project's four corners and a made-up fifth one.

[[corner]]
name = "typ"
section = "mos_tt"
process = "tt"
vdd = 1.20
temp = 25
library = "sg13g2_seq_typ_1p20V_25C"

[[corner]]
name = "mission_low"
section = "mos_tt"
process = "tt"
vdd = 1.00
temp = 25
library = "sg13g2_seq_typ_1p00V_25C"

[[corner]]
name = "cold"
section = "mos_tt"
process = "tt"
vdd = 1.20
temp = -55
library = "sg13g2_seq_typ_1p20V_m55C"

[[corner]]
name = "hot"
section = "mos_tt"
process = "tt"
vdd = 1.20
temp = 125
library = "sg13g2_seq_typ_1p20V_125C"

[[corner]]
name = "nocorner_hot"
section = "mos_ss"
process = "ss"
vdd = 1.08
temp = 125
library = "sg13g2_seq_ss_1p08V_125C"
