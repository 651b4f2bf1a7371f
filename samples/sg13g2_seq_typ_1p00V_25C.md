# sg13g2_seq_typ_1p00V_25C

Corner mission_low: mos_tt, 1 V, 25 C. Library sg13g2_seq_typ_1p00V_25C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 3.702 | 3.708 | 3.695 |
| sg13g2_dfrbp_1 | D | 1.697 | 1.699 | 1.694 |
| sg13g2_dfrbp_1 | RESET_B | 3.721 | 3.726 | 3.717 |
| sg13g2_lgcp_1 | CLK | 5.394 | 5.437 | 5.351 |
| sg13g2_lgcp_1 | GATE | 3.006 | 3.054 | 2.958 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_dfrbp_1 | !CLK & !D & !RESET_B & !Q | 245.0 |
| sg13g2_dfrbp_1 | !CLK & D & !RESET_B & !Q | 246.5 |
| sg13g2_dfrbp_1 | CLK & !D & !RESET_B & !Q | 235.5 |
| sg13g2_dfrbp_1 | CLK & D & !RESET_B & !Q | 237.0 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & Q | 343.3 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & !Q | 254.6 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & Q | 316.8 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & !Q | 330.4 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & Q | 329.4 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & !Q | 247.9 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & Q | 332.9 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & !Q | 297.5 |
| sg13g2_lgcp_1 | !CLK & !GATE | 193.1 |
| sg13g2_lgcp_1 | !CLK & GATE | 189.9 |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 189.3 |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 237.0 |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 197.4 |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 199.8 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | fall | 18.6 | 18.46 | 5 |
| sg13g2_dfrbp_1 | CLK | rise | 18.6 | 18.52 | 3 |
| sg13g2_dfrbp_1 | D | fall | 18.6 | 18.84 | 4 |
| sg13g2_dfrbp_1 | D | rise | 18.6 | 18.62 | 3 |
| sg13g2_dfrbp_1 | RESET_B | fall | 18.6 | 18.70 | 5 |
| sg13g2_dfrbp_1 | RESET_B | rise | 18.6 | 18.43 | 4 |
| sg13g2_lgcp_1 | CLK | fall | 18.6 | 18.78 | 5 |
| sg13g2_lgcp_1 | CLK | rise | 18.6 | 18.63 | 4 |
| sg13g2_lgcp_1 | GATE | fall | 18.6 | 18.46 | 5 |
| sg13g2_lgcp_1 | GATE | rise | 18.6 | 18.45 | 3 |

Every index slew was reached by a calibrated driver.

Slew at the pin in the arc runs against the index slew, worst row of each table. The calibration tolerance is 1 % or 0.5 ps, whichever is larger, and a run outside it fails.

| cell | arc | table | index slew (ps) | worst deviation (ps) | share of tolerance | trims in the arc |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_fall | 640.8 | +4.98 | 0.78 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_rise | 640.8 | +4.44 | 0.69 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/fall_transition | 640.8 | +4.98 | 0.78 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/rise_transition | 640.8 | +4.44 | 0.69 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_fall | 640.8 | +4.44 | 0.69 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_rise | 640.8 | +4.97 | 0.77 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/fall_transition | 640.8 | +4.44 | 0.69 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/rise_transition | 640.8 | +4.97 | 0.77 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/cell_fall | 640.8 | +5.84 | 0.91 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/fall_transition | 96.6 | -0.20 | 0.21 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/cell_rise | 640.8 | +4.49 | 0.70 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/rise_transition | 96.6 | -0.29 | 0.30 | 0 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_fall | 640.8 | +6.14 | 0.96 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_rise | 1263.0 | +9.12 | 0.72 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/fall_transition | 640.8 | +6.14 | 0.96 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/rise_transition | 1263.0 | +9.12 | 0.72 | 5 |

Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.

| cell | table | points | runs | median runs a point | widest final bracket (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | hold_rising-D-fall | 16 | 98 | 5 | 0.108 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 16 | 87 | 5 | 0.092 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 4 | 41 | 10 | 0.091 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-rise | 4 | 36 | 8.5 | 0.098 |
| sg13g2_dfrbp_1 | min_pulse_width-RESET_B-fall | 4 | 38 | 10 | 0.097 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 16 | 94 | 5 | 0.099 |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 16 | 156 | 9 | 9.383 |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 16 | 106 | 5.5 | 0.096 |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 16 | 105 | 5 | 0.100 |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 16 | 171 | 11 | 0.121 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 16 | 162 | 10 | 0.698 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 4 | 46 | 11 | 0.090 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 4 | 61 | 16 | 35.144 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 16 | 117 | 6 | 0.099 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 16 | 107 | 5 | 0.095 |

ngspice runs behind these results: 2367.
