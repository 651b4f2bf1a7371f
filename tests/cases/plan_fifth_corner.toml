[[library]]
corner = "nocorner_hot"
cells = ["sg13g2_dfrbp_1"]
