# sg13g2_seq_typ_1p00V_25C

Corner mission_low: mos_tt, 1 V, 25 C. Library sg13g2_seq_typ_1p00V_25C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | CLK | 5.394 | 5.437 | 5.351 |
| sg13g2_lgcp_1 | GATE | 3.006 | 3.054 | 2.958 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_lgcp_1 | !CLK & !GATE | 193.1 |
| sg13g2_lgcp_1 | !CLK & GATE | 189.9 |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 189.3 |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 237.0 |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 197.4 |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 199.8 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | CLK | fall | 18.6 | 18.78 | 5 |
| sg13g2_lgcp_1 | CLK | rise | 18.6 | 18.63 | 4 |
| sg13g2_lgcp_1 | GATE | fall | 18.6 | 18.46 | 5 |
| sg13g2_lgcp_1 | GATE | rise | 18.6 | 18.45 | 3 |

Every index slew was reached by a calibrated driver.

Slew at the pin in the arc runs against the index slew, worst row of each table. The calibration tolerance is 1 % or 0.5 ps, whichever is larger, and a run outside it fails.

| cell | arc | table | index slew (ps) | worst deviation (ps) | share of tolerance | trims in the arc |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_fall | 640.8 | +6.14 | 0.96 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/cell_rise | 1263.0 | +9.12 | 0.72 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/fall_transition | 640.8 | +6.14 | 0.96 | 5 |
| sg13g2_lgcp_1 | CLK_GCLK | GCLK/rise_transition | 1263.0 | +9.12 | 0.72 | 5 |

Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.

| cell | table | points | runs | median runs a point | widest final bracket (ps) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 16 | 172 | 11 | 0.121 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 16 | 180 | 11 | 0.623 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 4 | 45 | 11 | 0.099 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 4 | 61 | 16 | 2.827 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 16 | 109 | 6 | 0.098 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 16 | 110 | 5.5 | 0.098 |

ngspice runs behind these results: 875.
