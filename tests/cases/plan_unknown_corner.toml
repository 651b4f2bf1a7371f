[[library]]
corner = "typ"
cells = ["sg13g2_dfrbp_1"]

[[library]]
corner = "nocorner"
cells = ["sg13g2_lgcp_1"]
