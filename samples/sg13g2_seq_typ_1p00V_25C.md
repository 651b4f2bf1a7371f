# sg13g2_seq_typ_1p00V_25C

Corner mission_low: mos_tt, 1 V, 25 C. Library sg13g2_seq_typ_1p00V_25C.lib, written by `cellcornerpower write` from the stored results.

| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |
| --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | CLK | 5.394 | 5.437 | 5.351 |
| sg13g2_lgcp_1 | GATE | 3.006 | 3.054 | 2.958 |

| cell | leakage state | power (pW) |
| --- | --- | --- |
| sg13g2_lgcp_1 | !CLK & !GATE | 193.1 |
| sg13g2_lgcp_1 | !CLK & GATE | 184.4 |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 177.5 |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 224.8 |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 180.5 |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 187.0 |

| cell | pin | sense | first index slew (ps) | reached (ps) | rung |
| --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | CLK | fall | 18.6 | 18.78 | 5 |
| sg13g2_lgcp_1 | CLK | rise | 18.6 | 18.63 | 4 |
| sg13g2_lgcp_1 | GATE | fall | 18.6 | 18.46 | 5 |
| sg13g2_lgcp_1 | GATE | rise | 18.6 | 18.45 | 3 |

Every index slew was reached by a calibrated driver.

ngspice runs behind these results: 1194.
