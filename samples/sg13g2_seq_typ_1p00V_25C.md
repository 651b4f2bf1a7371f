# sg13g2_seq_typ_1p00V_25C

Corner mission_low: mos_tt, 1 V, 25 C. Library sg13g2_seq_typ_1p00V_25C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 3.702 | 3.708 | 3.695 |
| sg13g2_dfrbp_1 | D | 1.697 | 1.699 | 1.694 |
| sg13g2_dfrbp_1 | RESET_B | 3.721 | 3.726 | 3.717 |
| sg13g2_lgcp_1 | CLK | 5.394 | 5.437 | 5.351 |
| sg13g2_lgcp_1 | GATE | 3.006 | 3.054 | 2.958 |
| sg13g2_dlhq_1 | GATE | 3.182 | 3.186 | 3.177 |
| sg13g2_dlhq_1 | D | 2.763 | 2.768 | 2.758 |
| sg13g2_dllrq_1 | GATE_N | 3.184 | 3.186 | 3.182 |
| sg13g2_dllrq_1 | D | 2.763 | 2.767 | 2.758 |
| sg13g2_dllrq_1 | RESET_B | 2.559 | 2.564 | 2.555 |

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
| sg13g2_dlhq_1 | GATE & D | 193.9 |
| sg13g2_dlhq_1 | GATE & !D | 191.1 |
| sg13g2_dlhq_1 | !GATE & D & Q | 179.4 |
| sg13g2_dlhq_1 | !GATE & D & !Q | 221.6 |
| sg13g2_dlhq_1 | !GATE & !D & Q | 172.8 |
| sg13g2_dlhq_1 | !GATE & !D & !Q | 167.5 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & !D | 173.0 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & D | 218.2 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & !D | 180.2 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & D | 192.8 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & D | 229.4 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & !D | 188.6 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & Q | 216.9 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & !Q | 226.6 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & Q | 207.0 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & !Q | 181.4 |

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
| sg13g2_dlhq_1 | D | fall | 18.6 | 19.04 | 4 |
| sg13g2_dlhq_1 | D | rise | 18.6 | 18.11 | 3 |
| sg13g2_dlhq_1 | GATE | fall | 18.6 | 19.08 | 4 |
| sg13g2_dlhq_1 | GATE | rise | 18.6 | 18.34 | 3 |
| sg13g2_dllrq_1 | D | fall | 18.6 | 19.06 | 4 |
| sg13g2_dllrq_1 | D | rise | 18.6 | 18.26 | 3 |
| sg13g2_dllrq_1 | GATE_N | fall | 18.6 | 19.08 | 4 |
| sg13g2_dllrq_1 | GATE_N | rise | 18.6 | 18.37 | 3 |
| sg13g2_dllrq_1 | RESET_B | fall | 18.6 | 18.51 | 5 |
| sg13g2_dllrq_1 | RESET_B | rise | 18.6 | 18.47 | 3 |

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
| sg13g2_dfrbp_1 | RESET_B_Q | Q/fall_transition | 640.8 | +5.84 | 0.91 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/cell_rise | 640.8 | +5.84 | 0.91 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/rise_transition | 640.8 | +4.49 | 0.70 | 0 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_fall | 640.8 | +6.14 | 0.96 | 10 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_rise | 1263.0 | +9.12 | 0.72 | 10 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/fall_transition | 640.8 | +6.09 | 0.95 | 10 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/rise_transition | 1263.0 | +9.12 | 0.72 | 10 |
| sg13g2_dlhq_1 | D_Q | Q/cell_fall | 18.6 | +0.47 | 0.93 | 1 |
| sg13g2_dlhq_1 | D_Q | Q/cell_rise | 329.4 | +2.67 | 0.81 | 1 |
| sg13g2_dlhq_1 | D_Q | Q/fall_transition | 18.6 | +0.47 | 0.93 | 1 |
| sg13g2_dlhq_1 | D_Q | Q/rise_transition | 329.4 | +2.67 | 0.81 | 1 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_fall | 329.4 | +2.78 | 0.84 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_rise | 329.4 | +2.44 | 0.74 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/fall_transition | 329.4 | +2.78 | 0.84 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/rise_transition | 329.4 | +2.44 | 0.74 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_fall | 18.6 | +0.47 | 0.95 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_rise | 329.4 | +2.83 | 0.86 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/fall_transition | 18.6 | +0.47 | 0.95 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/rise_transition | 329.4 | +2.83 | 0.86 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_fall | 96.6 | -0.64 | 0.66 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_rise | 96.6 | -0.55 | 0.57 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/fall_transition | 96.6 | -0.64 | 0.66 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/rise_transition | 96.6 | -0.55 | 0.57 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/cell_fall | 329.4 | +2.43 | 0.74 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/fall_transition | 329.4 | +2.43 | 0.74 | 0 |

Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.

| cell | table | points | runs | median runs a point | widest final bracket (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | hold_rising-D-fall | 70 | 314 | 4 | 0.108 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 36 | 176 | 5 | 0.095 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 6 | 58 | 9.5 | 0.091 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-rise | 6 | 55 | 8.5 | 0.097 |
| sg13g2_dfrbp_1 | min_pulse_width-RESET_B-fall | 6 | 52 | 7.5 | 0.094 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 30 | 150 | 5 | 0.098 |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 30 | 270 | 8 | 9.383 |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 56 | 259 | 4 | 0.100 |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 49 | 224 | 4 | 0.100 |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 42 | 395 | 10 | 0.174 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 30 | 267 | 8 | 0.698 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 6 | 74 | 12.5 | 0.464 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 6 | 79 | 14.5 | 0.936 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 80 | 373 | 4 | 0.100 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 36 | 206 | 5 | 0.099 |
| sg13g2_dlhq_1 | hold_falling-D-fall | 64 | 658 | 10 | 0.927 |
| sg13g2_dlhq_1 | hold_falling-D-rise | 30 | 179 | 5 | 0.097 |
| sg13g2_dlhq_1 | min_pulse_width-GATE-rise | 6 | 55 | 8.5 | 0.097 |
| sg13g2_dlhq_1 | setup_falling-D-fall | 42 | 226 | 5 | 0.095 |
| sg13g2_dlhq_1 | setup_falling-D-rise | 30 | 193 | 5 | 0.100 |
| sg13g2_dllrq_1 | hold_rising-D-fall | 30 | 243 | 7.5 | 4.152 |
| sg13g2_dllrq_1 | hold_rising-D-rise | 42 | 315 | 7.5 | 3.885 |
| sg13g2_dllrq_1 | min_pulse_width-GATE_N-fall | 8 | 61 | 7 | 0.095 |
| sg13g2_dllrq_1 | min_pulse_width-RESET_B-fall | 6 | 71 | 11 | 0.715 |
| sg13g2_dllrq_1 | recovery_rising-RESET_B-rise | 88 | 361 | 4 | 0.100 |
| sg13g2_dllrq_1 | removal_rising-RESET_B-rise | 63 | 293 | 4 | 1.757 |
| sg13g2_dllrq_1 | setup_rising-D-fall | 30 | 190 | 5 | 0.096 |
| sg13g2_dllrq_1 | setup_rising-D-rise | 42 | 183 | 4 | 0.100 |

ngspice runs behind these results: 8428.
