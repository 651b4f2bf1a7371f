[[library]]
corner = "typ"
cells = "sg13g2_dfrbp_1"
