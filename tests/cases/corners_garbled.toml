[[corner]]
name = "typ"
section = "mos_tt
vdd = 1.20
