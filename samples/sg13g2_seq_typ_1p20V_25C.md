# sg13g2_seq_typ_1p20V_25C

Corner typ: mos_tt, 1.2 V, 25 C. Library sg13g2_seq_typ_1p20V_25C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 3.764 | 3.773 | 3.756 |
| sg13g2_dfrbp_1 | D | 1.727 | 1.731 | 1.723 |
| sg13g2_dfrbp_1 | RESET_B | 3.846 | 3.855 | 3.837 |
| sg13g2_lgcp_1 | CLK | 5.514 | 5.557 | 5.472 |
| sg13g2_lgcp_1 | GATE | 3.097 | 3.139 | 3.055 |
| sg13g2_dlhq_1 | GATE | 3.237 | 3.244 | 3.230 |
| sg13g2_dlhq_1 | D | 2.810 | 2.816 | 2.804 |
| sg13g2_dllrq_1 | GATE_N | 3.242 | 3.244 | 3.241 |
| sg13g2_dllrq_1 | D | 2.810 | 2.816 | 2.804 |
| sg13g2_dllrq_1 | RESET_B | 2.641 | 2.647 | 2.634 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_dfrbp_1 | !CLK & !D & !RESET_B & !Q | 454.3 |
| sg13g2_dfrbp_1 | !CLK & D & !RESET_B & !Q | 453.6 |
| sg13g2_dfrbp_1 | CLK & !D & !RESET_B & !Q | 448.8 |
| sg13g2_dfrbp_1 | CLK & D & !RESET_B & !Q | 448.1 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & Q | 612.5 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & !Q | 481.4 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & Q | 579.9 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & !Q | 593.2 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & Q | 595.9 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & !Q | 480.0 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & Q | 606.4 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & !Q | 555.3 |
| sg13g2_lgcp_1 | !CLK & !GATE | 357.9 |
| sg13g2_lgcp_1 | !CLK & GATE | 353.7 |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 355.2 |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 423.8 |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 371.9 |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 376.0 |
| sg13g2_dlhq_1 | GATE & D | 349.2 |
| sg13g2_dlhq_1 | GATE & !D | 360.9 |
| sg13g2_dlhq_1 | !GATE & D & Q | 325.1 |
| sg13g2_dlhq_1 | !GATE & D & !Q | 395.0 |
| sg13g2_dlhq_1 | !GATE & !D & Q | 317.6 |
| sg13g2_dlhq_1 | !GATE & !D & !Q | 319.8 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & !D | 329.9 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & D | 396.5 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & !D | 347.3 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & D | 351.2 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & D | 416.2 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & !D | 367.6 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & Q | 394.9 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & !Q | 416.8 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & Q | 380.0 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & !Q | 350.1 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | fall | 18.6 | 18.96 | 0 |
| sg13g2_dfrbp_1 | CLK | rise | 18.6 | 18.77 | 1 |
| sg13g2_dfrbp_1 | D | fall | 18.6 | 18.58 | 0 |
| sg13g2_dfrbp_1 | D | rise | 18.6 | 18.55 | 0 |
| sg13g2_dfrbp_1 | RESET_B | fall | 18.6 | 18.24 | 1 |
| sg13g2_dfrbp_1 | RESET_B | rise | 18.6 | 18.88 | 1 |
| sg13g2_lgcp_1 | CLK | fall | 18.6 | 18.57 | 2 |
| sg13g2_lgcp_1 | CLK | rise | 18.6 | 18.58 | 3 |
| sg13g2_lgcp_1 | GATE | fall | 18.6 | 18.40 | 0 |
| sg13g2_lgcp_1 | GATE | rise | 18.6 | 18.84 | 1 |
| sg13g2_dlhq_1 | D | fall | 18.6 | 18.59 | 0 |
| sg13g2_dlhq_1 | D | rise | 18.6 | 18.64 | 0 |
| sg13g2_dlhq_1 | GATE | fall | 18.6 | 18.60 | 0 |
| sg13g2_dlhq_1 | GATE | rise | 18.6 | 18.95 | 1 |
| sg13g2_dllrq_1 | D | fall | 18.6 | 18.58 | 0 |
| sg13g2_dllrq_1 | D | rise | 18.6 | 18.63 | 0 |
| sg13g2_dllrq_1 | GATE_N | fall | 18.6 | 18.56 | 0 |
| sg13g2_dllrq_1 | GATE_N | rise | 18.6 | 18.91 | 1 |
| sg13g2_dllrq_1 | RESET_B | fall | 18.6 | 18.60 | 0 |
| sg13g2_dllrq_1 | RESET_B | rise | 18.6 | 18.79 | 1 |

Every index slew was reached by a calibrated driver.

Slew at the pin in the arc runs against the index slew, worst row of each table. The calibration tolerance is 1 % or 0.5 ps, whichever is larger, and a run outside it fails.

| cell | arc | table | index slew (ps) | worst deviation (ps) | share of tolerance | trims in the arc |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_fall | 174.0 | +1.49 | 0.85 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_rise | 174.0 | +1.25 | 0.72 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q/fall_transition | 174.0 | +1.49 | 0.85 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q/rise_transition | 174.0 | +1.25 | 0.72 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_fall | 174.0 | +1.25 | 0.72 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_rise | 174.0 | +1.49 | 0.85 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/fall_transition | 174.0 | +1.25 | 0.72 | 1 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/rise_transition | 174.0 | +1.49 | 0.85 | 1 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/cell_fall | 329.4 | +3.23 | 0.98 | 2 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/fall_transition | 329.4 | +3.23 | 0.98 | 2 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/cell_rise | 329.4 | +3.23 | 0.98 | 2 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/rise_transition | 18.6 | -0.49 | 0.98 | 2 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_fall | 96.6 | +0.95 | 0.99 | 10 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_rise | 640.8 | +5.89 | 0.92 | 10 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/fall_transition | 96.6 | +0.95 | 0.99 | 10 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/rise_transition | 640.8 | +5.89 | 0.92 | 10 |
| sg13g2_dlhq_1 | D_Q | Q/cell_fall | 96.6 | -0.63 | 0.65 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/cell_rise | 329.4 | +2.10 | 0.64 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/fall_transition | 96.6 | -0.63 | 0.65 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/rise_transition | 329.4 | +2.10 | 0.64 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_fall | 329.4 | +2.86 | 0.87 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_rise | 329.4 | +2.64 | 0.80 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/fall_transition | 329.4 | +2.86 | 0.87 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/rise_transition | 329.4 | +2.64 | 0.80 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_fall | 96.6 | -0.63 | 0.65 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_rise | 329.4 | +2.14 | 0.65 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/fall_transition | 96.6 | -0.63 | 0.65 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/rise_transition | 329.4 | +2.14 | 0.65 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_fall | 96.6 | -0.60 | 0.62 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_rise | 96.6 | -0.49 | 0.51 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/fall_transition | 96.6 | -0.60 | 0.62 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/rise_transition | 96.6 | -0.49 | 0.51 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/cell_fall | 174.0 | +1.27 | 0.73 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/fall_transition | 174.0 | +1.27 | 0.73 | 0 |

Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.

| cell | table | points | runs | median runs a point | widest final bracket (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | hold_rising-D-fall | 63 | 274 | 4 | 0.100 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 36 | 159 | 4 | 0.100 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 6 | 70 | 11.5 | 0.093 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-rise | 6 | 64 | 10 | 0.094 |
| sg13g2_dfrbp_1 | min_pulse_width-RESET_B-fall | 6 | 49 | 7 | 0.090 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 30 | 146 | 4 | 0.099 |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 49 | 363 | 7 | 0.214 |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 48 | 215 | 4 | 0.098 |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 36 | 168 | 4 | 0.098 |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 48 | 413 | 9 | 0.100 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 30 | 250 | 8 | 0.100 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 6 | 69 | 12 | 0.092 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 6 | 81 | 16 | 3.336 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 96 | 438 | 4 | 0.100 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 36 | 198 | 5 | 0.100 |
| sg13g2_dlhq_1 | hold_falling-D-fall | 56 | 540 | 9 | 0.100 |
| sg13g2_dlhq_1 | hold_falling-D-rise | 30 | 212 | 5.5 | 0.099 |
| sg13g2_dlhq_1 | min_pulse_width-GATE-rise | 6 | 60 | 10 | 0.094 |
| sg13g2_dlhq_1 | setup_falling-D-fall | 42 | 225 | 5 | 0.100 |
| sg13g2_dlhq_1 | setup_falling-D-rise | 30 | 202 | 5 | 0.094 |
| sg13g2_dllrq_1 | hold_rising-D-fall | 30 | 201 | 6 | 0.225 |
| sg13g2_dllrq_1 | hold_rising-D-rise | 42 | 246 | 4.5 | 0.098 |
| sg13g2_dllrq_1 | min_pulse_width-GATE_N-fall | 7 | 57 | 8 | 0.093 |
| sg13g2_dllrq_1 | min_pulse_width-RESET_B-fall | 6 | 66 | 11 | 0.091 |
| sg13g2_dllrq_1 | recovery_rising-RESET_B-rise | 72 | 308 | 4 | 0.100 |
| sg13g2_dllrq_1 | removal_rising-RESET_B-rise | 49 | 222 | 4 | 0.100 |
| sg13g2_dllrq_1 | setup_rising-D-fall | 30 | 181 | 5 | 0.098 |
| sg13g2_dllrq_1 | setup_rising-D-rise | 42 | 180 | 4 | 0.100 |

ngspice runs behind these results: 8083.
