# sg13g2_seq_typ_1p20V_25C

Corner typ: mos_tt, 1.2 V, 25 C. Library sg13g2_seq_typ_1p20V_25C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 3.764 | 3.773 | 3.756 |
| sg13g2_dfrbp_1 | D | 1.727 | 1.731 | 1.723 |
| sg13g2_dfrbp_1 | RESET_B | 3.846 | 3.855 | 3.837 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_dfrbp_1 | !CLK & !D & !RESET_B & !Q | 454.3 |
| sg13g2_dfrbp_1 | !CLK & D & !RESET_B & !Q | 453.7 |
| sg13g2_dfrbp_1 | CLK & !D & !RESET_B & !Q | 423.4 |
| sg13g2_dfrbp_1 | CLK & D & !RESET_B & !Q | 422.8 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & Q | 578.9 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & !Q | 448.2 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & Q | 534.1 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & !Q | 547.8 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & Q | 536.5 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & !Q | 421.5 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & Q | 535.2 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & !Q | 484.9 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | fall | 18.6 | 18.96 | 0 |
| sg13g2_dfrbp_1 | CLK | rise | 18.6 | 18.77 | 1 |
| sg13g2_dfrbp_1 | D | fall | 18.6 | 18.58 | 0 |
| sg13g2_dfrbp_1 | D | rise | 18.6 | 18.55 | 0 |
| sg13g2_dfrbp_1 | RESET_B | fall | 18.6 | 18.24 | 1 |
| sg13g2_dfrbp_1 | RESET_B | rise | 18.6 | 18.88 | 1 |

Every index slew was reached by a calibrated driver.

ngspice runs behind these results: 1531.
