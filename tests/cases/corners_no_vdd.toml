[[corner]]
name = "typ"
section = "mos_tt"
process = "tt"
vdd = 1.20
temp = 25
library = "sg13g2_seq_typ_1p20V_25C"

[[corner]]
name = "novdd"
section = "mos_tt"
process = "tt"
temp = 25
library = "sg13g2_seq_typ_novdd_25C"
