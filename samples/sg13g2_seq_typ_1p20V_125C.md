# sg13g2_seq_typ_1p20V_125C

Corner hot: mos_tt, 1.2 V, 125 C. Library sg13g2_seq_typ_1p20V_125C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 3.762 | 3.767 | 3.756 |
| sg13g2_dfrbp_1 | D | 1.726 | 1.728 | 1.723 |
| sg13g2_dfrbp_1 | RESET_B | 3.879 | 3.885 | 3.873 |
| sg13g2_lgcp_1 | CLK | 5.523 | 5.555 | 5.492 |
| sg13g2_lgcp_1 | GATE | 3.135 | 3.161 | 3.109 |
| sg13g2_dlhq_1 | GATE | 3.234 | 3.239 | 3.230 |
| sg13g2_dlhq_1 | D | 2.808 | 2.812 | 2.804 |
| sg13g2_dllrq_1 | GATE_N | 3.238 | 3.239 | 3.237 |
| sg13g2_dllrq_1 | D | 2.808 | 2.812 | 2.804 |
| sg13g2_dllrq_1 | RESET_B | 2.662 | 2.667 | 2.657 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_dfrbp_1 | !CLK & !D & !RESET_B & !Q | 16362.0 |
| sg13g2_dfrbp_1 | !CLK & D & !RESET_B & !Q | 16779.8 |
| sg13g2_dfrbp_1 | CLK & !D & !RESET_B & !Q | 15636.8 |
| sg13g2_dfrbp_1 | CLK & D & !RESET_B & !Q | 16054.6 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & Q | 25114.0 |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & !Q | 17441.1 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & Q | 22682.1 |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & !Q | 23602.3 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & Q | 22921.0 |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & !Q | 17077.3 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & Q | 23079.7 |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & !Q | 21138.8 |
| sg13g2_lgcp_1 | !CLK & !GATE | 12609.6 |
| sg13g2_lgcp_1 | !CLK & GATE | 13448.0 |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 13139.8 |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 16627.9 |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 13979.2 |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 14568.0 |
| sg13g2_dlhq_1 | GATE & D | 13018.2 |
| sg13g2_dlhq_1 | GATE & !D | 13387.8 |
| sg13g2_dlhq_1 | !GATE & D & Q | 12558.8 |
| sg13g2_dlhq_1 | !GATE & D & !Q | 16088.2 |
| sg13g2_dlhq_1 | !GATE & !D & Q | 11812.5 |
| sg13g2_dlhq_1 | !GATE & !D & !Q | 12274.0 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & !D | 11288.5 |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & D | 15109.3 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & !D | 12395.6 |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & D | 13188.3 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & D | 15659.3 |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & !D | 13410.2 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & Q | 15345.2 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & !Q | 16124.0 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & Q | 14423.5 |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & !Q | 12303.1 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | fall | 18.6 | 18.32 | 1 |
| sg13g2_dfrbp_1 | CLK | rise | 18.6 | 18.51 | 1 |
| sg13g2_dfrbp_1 | D | fall | 18.6 | 18.58 | 0 |
| sg13g2_dfrbp_1 | D | rise | 18.6 | 18.55 | 0 |
| sg13g2_dfrbp_1 | RESET_B | fall | 18.6 | 18.59 | 2 |
| sg13g2_dfrbp_1 | RESET_B | rise | 18.6 | 18.48 | 3 |
| sg13g2_lgcp_1 | CLK | fall | 18.6 | 18.27 | 2 |
| sg13g2_lgcp_1 | CLK | rise | 18.6 | 18.57 | 3 |
| sg13g2_lgcp_1 | GATE | fall | 18.6 | 18.16 | 1 |
| sg13g2_lgcp_1 | GATE | rise | 18.6 | 18.32 | 1 |
| sg13g2_dlhq_1 | D | fall | 18.6 | 18.86 | 0 |
| sg13g2_dlhq_1 | D | rise | 18.6 | 18.73 | 1 |
| sg13g2_dlhq_1 | GATE | fall | 18.6 | 18.54 | 1 |
| sg13g2_dlhq_1 | GATE | rise | 18.6 | 18.63 | 1 |
| sg13g2_dllrq_1 | D | fall | 18.6 | 18.86 | 0 |
| sg13g2_dllrq_1 | D | rise | 18.6 | 18.73 | 1 |
| sg13g2_dllrq_1 | GATE_N | fall | 18.6 | 18.55 | 1 |
| sg13g2_dllrq_1 | GATE_N | rise | 18.6 | 18.70 | 1 |
| sg13g2_dllrq_1 | RESET_B | fall | 18.6 | 18.11 | 1 |
| sg13g2_dllrq_1 | RESET_B | rise | 18.6 | 18.30 | 1 |

Every index slew was reached by a calibrated driver.

Slew at the pin in the arc runs against the index slew, worst row of each table. The calibration tolerance is 1 % or 0.5 ps, whichever is larger, and a run outside it fails.

| cell | arc | table | index slew (ps) | worst deviation (ps) | share of tolerance | trims in the arc |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_fall | 329.4 | +2.91 | 0.88 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/cell_rise | 329.4 | +2.67 | 0.81 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/fall_transition | 329.4 | +2.91 | 0.88 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q/rise_transition | 329.4 | +2.67 | 0.81 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_fall | 329.4 | +2.67 | 0.81 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/cell_rise | 329.4 | +2.91 | 0.88 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/fall_transition | 329.4 | +2.67 | 0.81 | 0 |
| sg13g2_dfrbp_1 | CLK_Q | Q_N/rise_transition | 329.4 | +2.91 | 0.88 | 0 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/cell_fall | 329.4 | +2.37 | 0.72 | 5 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q/fall_transition | 329.4 | +2.37 | 0.72 | 5 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/cell_rise | 329.4 | +2.38 | 0.72 | 5 |
| sg13g2_dfrbp_1 | RESET_B_Q | Q_N/rise_transition | 329.4 | +2.38 | 0.72 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_fall | 18.6 | -0.44 | 0.87 | 12 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_rise | 640.8 | +5.31 | 0.83 | 12 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/fall_transition | 18.6 | -0.44 | 0.87 | 12 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/rise_transition | 640.8 | +5.31 | 0.83 | 12 |
| sg13g2_dlhq_1 | D_Q | Q/cell_fall | 96.6 | -0.71 | 0.73 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/cell_rise | 174.0 | +1.63 | 0.94 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/fall_transition | 96.6 | -0.71 | 0.73 | 0 |
| sg13g2_dlhq_1 | D_Q | Q/rise_transition | 174.0 | +1.63 | 0.94 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_fall | 329.4 | +2.25 | 0.68 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/cell_rise | 329.4 | +2.13 | 0.65 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/fall_transition | 329.4 | +2.25 | 0.68 | 0 |
| sg13g2_dlhq_1 | GATE_Q | Q/rise_transition | 329.4 | +2.13 | 0.65 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_fall | 96.6 | -0.69 | 0.71 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/cell_rise | 329.4 | +1.65 | 0.50 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/fall_transition | 96.6 | -0.69 | 0.71 | 0 |
| sg13g2_dllrq_1 | D_Q | Q/rise_transition | 329.4 | +1.65 | 0.50 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_fall | 96.6 | -0.61 | 0.63 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/cell_rise | 96.6 | -0.50 | 0.52 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/fall_transition | 96.6 | -0.61 | 0.63 | 0 |
| sg13g2_dllrq_1 | GATE_N_Q | Q/rise_transition | 96.6 | -0.50 | 0.52 | 0 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/cell_fall | 174.0 | +1.70 | 0.98 | 2 |
| sg13g2_dllrq_1 | RESET_B_Q | Q/fall_transition | 174.0 | +1.70 | 0.98 | 2 |

Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.

| cell | table | points | runs | median runs a point | widest final bracket (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | hold_rising-D-fall | 63 | 269 | 4 | 0.100 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 36 | 166 | 4.5 | 0.100 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 6 | 66 | 11 | 0.096 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-rise | 6 | 65 | 10.5 | 0.096 |
| sg13g2_dfrbp_1 | min_pulse_width-RESET_B-fall | 6 | 50 | 8 | 0.091 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 30 | 144 | 4 | 0.097 |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 30 | 263 | 8.5 | 0.096 |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 56 | 237 | 4 | 0.100 |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 30 | 149 | 5 | 0.100 |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 77 | 568 | 8 | 0.100 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 30 | 261 | 9 | 0.099 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 6 | 58 | 10.5 | 0.093 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 6 | 72 | 13.5 | 7.811 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 42 | 217 | 4.5 | 0.099 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 30 | 169 | 5 | 0.100 |
| sg13g2_dlhq_1 | hold_falling-D-fall | 42 | 358 | 9 | 0.099 |
| sg13g2_dlhq_1 | hold_falling-D-rise | 30 | 173 | 5 | 0.099 |
| sg13g2_dlhq_1 | min_pulse_width-GATE-rise | 6 | 56 | 9.5 | 0.090 |
| sg13g2_dlhq_1 | setup_falling-D-fall | 42 | 224 | 4.5 | 0.100 |
| sg13g2_dlhq_1 | setup_falling-D-rise | 30 | 208 | 5 | 0.244 |
| sg13g2_dllrq_1 | hold_rising-D-fall | 30 | 211 | 6.5 | 0.096 |
| sg13g2_dllrq_1 | hold_rising-D-rise | 56 | 259 | 4 | 0.097 |
| sg13g2_dllrq_1 | min_pulse_width-GATE_N-fall | 7 | 60 | 8 | 0.093 |
| sg13g2_dllrq_1 | min_pulse_width-RESET_B-fall | 6 | 68 | 10.5 | 0.090 |
| sg13g2_dllrq_1 | recovery_rising-RESET_B-rise | 42 | 197 | 4 | 0.100 |
| sg13g2_dllrq_1 | removal_rising-RESET_B-rise | 36 | 180 | 4 | 0.100 |
| sg13g2_dllrq_1 | setup_rising-D-fall | 30 | 194 | 5 | 0.099 |
| sg13g2_dllrq_1 | setup_rising-D-rise | 56 | 229 | 4 | 0.100 |

ngspice runs behind these results: 7520.
