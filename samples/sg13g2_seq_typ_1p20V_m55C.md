# sg13g2_seq_typ_1p20V_m55C

Corner cold: mos_tt, 1.2 V, -55 C. Library sg13g2_seq_typ_1p20V_m55C.lib, written by `cellcornerpower write` from the stored results.

Model extrapolation: -55 c lies outside the models' -40 to 125 c.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 3.785 | 3.791 | 3.779 |
| sg13g2_dfrbp_1 | D | 1.737 | 1.739 | 1.734 |
| sg13g2_dfrbp_1 | RESET_B | 3.851 | 3.857 | 3.846 |
| sg13g2_lgcp_1 | CLK | 5.540 | 5.581 | 5.498 |
| sg13g2_lgcp_1 | GATE | 3.082 | 3.128 | 3.036 |
| sg13g2_dlhq_1 | GATE | 3.255 | 3.260 | 3.251 |
| sg13g2_dlhq_1 | D | 2.825 | 2.830 | 2.821 |
| sg13g2_dllrq_1 | GATE_N | 3.259 | 3.260 | 3.258 |
| sg13g2_dllrq_1 | D | 2.825 | 2.830 | 2.821 |
| sg13g2_dllrq_1 | RESET_B | 2.646 | 2.650 | 2.641 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_dfrbp_1 | !CLK & !D & !RESET_B & !Q | 126.3 |
| sg13g2_dfrbp_1 | !CLK & D & !RESET_B & !Q | 123.6 |
| sg13g2_dfrbp_1 | CLK & !D & !RESET_B & !Q | 134.4 |
| sg13g2_dfrbp_1 | CLK & D & !RESET_B & !Q | 131.7 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & Q | 136.9 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & !Q | 133.3 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & Q | 139.1 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & !Q | 140.5 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & Q | 145.4 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & !Q | 141.5 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & Q | 148.1 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & !Q | 144.7 |
| sg13g2_lgcp_1 | !CLK & !GATE | 99.7 |
| sg13g2_lgcp_1 | !CLK & GATE | 98.4 |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 96.1 |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 101.4 |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 96.5 |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 101.3 |
| sg13g2_dlhq_1 | GATE & D | 93.7 |
| sg13g2_dlhq_1 | GATE & !D | 99.4 |
| sg13g2_dlhq_1 | !GATE & D & Q | 83.5 |
| sg13g2_dlhq_1 | !GATE & D & !Q | 87.5 |
| sg13g2_dlhq_1 | !GATE & !D & Q | 85.7 |
| sg13g2_dlhq_1 | !GATE & !D & !Q | 89.2 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & !D | 96.5 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & D | 97.1 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & !D | 104.2 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & D | 94.3 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & D | 108.1 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & !D | 107.0 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & Q | 98.1 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & !Q | 99.9 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & Q | 98.0 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & !Q | 99.3 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | fall | 18.6 | 18.88 | 0 |
| sg13g2_dfrbp_1 | CLK | rise | 18.6 | 18.87 | 1 |
| sg13g2_dfrbp_1 | D | fall | 18.6 | 18.59 | 0 |
| sg13g2_dfrbp_1 | D | rise | 18.6 | 18.52 | 0 |
| sg13g2_dfrbp_1 | RESET_B | fall | 18.6 | 18.37 | 1 |
| sg13g2_dfrbp_1 | RESET_B | rise | 18.6 | 18.54 | 1 |
| sg13g2_lgcp_1 | CLK | fall | 18.6 | 18.48 | 1 |
| sg13g2_lgcp_1 | CLK | rise | 18.6 | 18.80 | 1 |
| sg13g2_lgcp_1 | GATE | fall | 18.6 | 18.59 | 0 |
| sg13g2_lgcp_1 | GATE | rise | 18.6 | 18.96 | 0 |
| sg13g2_dlhq_1 | D | fall | 18.6 | 18.61 | 0 |
| sg13g2_dlhq_1 | D | rise | 18.6 | 18.61 | 0 |
| sg13g2_dlhq_1 | GATE | fall | 18.6 | 18.58 | 0 |
| sg13g2_dlhq_1 | GATE | rise | 18.6 | 18.24 | 0 |
| sg13g2_dllrq_1 | D | fall | 18.6 | 18.60 | 0 |
| sg13g2_dllrq_1 | D | rise | 18.6 | 18.60 | 0 |
| sg13g2_dllrq_1 | GATE_N | fall | 18.6 | 18.60 | 0 |
| sg13g2_dllrq_1 | GATE_N | rise | 18.6 | 18.26 | 0 |
| sg13g2_dllrq_1 | RESET_B | fall | 18.6 | 19.06 | 0 |
| sg13g2_dllrq_1 | RESET_B | rise | 18.6 | 18.89 | 1 |

Every index slew was reached by a calibrated driver.

Slew at the pin in the arc runs against the index slew, worst row of each table. The calibration tolerance is 1 % or 0.5 ps, whichever is larger, and a run outside it fails.

| cell | arc | table | index slew (ps) | worst deviation (ps) | share of tolerance | trims in the arc |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_fall | 329.4 | +3.02 | 0.92 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_rise | 329.4 | +2.64 | 0.80 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/fall_transition | 329.4 | +3.02 | 0.92 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/rise_transition | 329.4 | +2.64 | 0.80 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_fall | 329.4 | +2.65 | 0.80 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_rise | 329.4 | +3.02 | 0.92 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/fall_transition | 329.4 | +2.65 | 0.80 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/rise_transition | 329.4 | +3.02 | 0.92 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/cell_fall | 329.4 | +2.99 | 0.91 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/fall_transition | 329.4 | +2.99 | 0.91 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/cell_rise | 329.4 | +3.00 | 0.91 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/rise_transition | 18.6 | -0.37 | 0.74 | 0 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_fall | 96.6 | +0.95 | 0.98 | 8 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_rise | 640.8 | +5.64 | 0.88 | 8 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/fall_transition | 96.6 | +0.95 | 0.98 | 8 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/rise_transition | 640.8 | +5.64 | 0.88 | 8 |
| sg13g2_dlhq_1 | D_Q | Q/cell_fall | 96.6 | -0.51 | 0.53 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/cell_rise | 174.0 | +1.48 | 0.85 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/fall_transition | 96.6 | -0.51 | 0.53 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/rise_transition | 174.0 | +1.48 | 0.85 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_fall | 329.4 | +3.19 | 0.97 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_rise | 329.4 | +2.77 | 0.84 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/fall_transition | 329.4 | +3.19 | 0.97 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/rise_transition | 329.4 | +2.77 | 0.84 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_fall | 96.6 | -0.51 | 0.53 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_rise | 329.4 | +2.46 | 0.75 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/fall_transition | 96.6 | -0.51 | 0.53 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/rise_transition | 329.4 | +2.46 | 0.75 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_fall | 96.6 | -0.51 | 0.53 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_rise | 96.6 | -0.41 | 0.42 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/fall_transition | 96.6 | -0.51 | 0.53 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/rise_transition | 96.6 | -0.41 | 0.42 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/cell_fall | 18.6 | +0.32 | 0.65 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/fall_transition | 329.4 | +2.18 | 0.66 | 0 |

Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.

| cell | table | points | runs | median runs a point | widest final bracket (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | hold_rising-D-fall | 49 | 235 | 5 | 0.100 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 36 | 178 | 5 | 0.097 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 7 | 69 | 9 | 0.091 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-rise | 6 | 55 | 9.5 | 0.095 |
| sg13g2_dfrbp_1 | min_pulse_width-RESET_B-fall | 7 | 60 | 9 | 0.098 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 30 | 140 | 4 | 0.099 |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 36 | 313 | 8 | 0.098 |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 49 | 239 | 4 | 0.100 |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 36 | 175 | 5 | 0.098 |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 48 | 404 | 9 | 0.097 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 36 | 294 | 8 | 0.127 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 7 | 82 | 13 | 0.098 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 6 | 82 | 14.5 | 53.614 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 88 | 391 | 4 | 0.099 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 42 | 223 | 5 | 0.098 |
| sg13g2_dlhq_1 | hold_falling-D-fall | 56 | 507 | 9 | 0.100 |
| sg13g2_dlhq_1 | hold_falling-D-rise | 30 | 222 | 6 | 0.100 |
| sg13g2_dlhq_1 | min_pulse_width-GATE-rise | 6 | 56 | 9 | 0.090 |
| sg13g2_dlhq_1 | setup_falling-D-fall | 42 | 233 | 5 | 0.100 |
| sg13g2_dlhq_1 | setup_falling-D-rise | 30 | 198 | 5 | 1.568 |
| sg13g2_dllrq_1 | hold_rising-D-fall | 30 | 227 | 7 | 1.311 |
| sg13g2_dllrq_1 | hold_rising-D-rise | 49 | 308 | 5 | 0.100 |
| sg13g2_dllrq_1 | min_pulse_width-GATE_N-fall | 7 | 56 | 7 | 0.095 |
| sg13g2_dllrq_1 | min_pulse_width-RESET_B-fall | 6 | 63 | 11 | 0.090 |
| sg13g2_dllrq_1 | recovery_rising-RESET_B-rise | 63 | 272 | 4 | 0.098 |
| sg13g2_dllrq_1 | removal_rising-RESET_B-rise | 56 | 248 | 4 | 0.100 |
| sg13g2_dllrq_1 | setup_rising-D-fall | 30 | 175 | 5 | 0.097 |
| sg13g2_dllrq_1 | setup_rising-D-rise | 56 | 243 | 4 | 0.099 |

ngspice runs behind these results: 8145.
