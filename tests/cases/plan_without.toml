[[library]]
corner = "typ"
cells = ["sg13g2_dfrbp_1", "sg13g2_lgcp_1"]
without = {sg13g2_lgcp_1 = ["constraints", "hidden_power"]}

[[library]]
corner = "mission_low"
cells = ["sg13g2_lgcp_1"]
