# Mapping onto the written libraries

Yosys maps a 4-bit shift register with asynchronous reset onto each written library: its enable becomes a clock gate by `clockgate` where the library holds one, and its flip-flops map by `dfflibmap` onto the library's, or onto the kit's where the library holds none. A warning, an unmapped cell, or a flip-flop or gate that is not the library's fails.

| corner | library | design | mapped cells | result |
| --- | --- | --- | --- | --- |
| typ | sg13g2_seq_typ_1p20V_25C.lib | shift4 | 4 sg13g2_dfrbp_1, 1 sg13g2_lgcp_1 | pass |
| mission_low | sg13g2_seq_typ_1p00V_25C.lib | shift4 | 4 sg13g2_dfrbp_1, 1 sg13g2_lgcp_1 | pass |
| cold | sg13g2_seq_typ_1p20V_m55C.lib | shift4 | 4 sg13g2_dfrbp_1, 1 sg13g2_lgcp_1 | pass |
| hot | sg13g2_seq_typ_1p20V_125C.lib | shift4 | 4 sg13g2_dfrbp_1, 1 sg13g2_lgcp_1 | pass |
