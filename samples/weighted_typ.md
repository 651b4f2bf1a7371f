# Weighted power

Run: `cellcornerpower weighted` on commit 0b57f9b with uncommitted changes, 2026-12-22. Each column is one weighted switching experiment ("Measuring the weighted power of CMOS latching circuits", section 4) of two clock periods, in which the output rises once and falls once and every node ends where it started. The charge on `qt_weighted` sums the supply monitor (gain 1), the clock input monitor (gain 0.5 w_c, absolute) and the data input monitors (gain 0.5 w_d, absolute); pins that are static in normal operation are held and carry no weight. PWR = VDD Q_sw / T_fin, PDP = VDD Q_sw, EDP = PDP T_spec, with T_spec the mean clock-to-output delay of the same run.

alpha counts complete transitions (0 to 1 to 0) per clock cycle, as the paper does: alpha = 0.25 here. OpenSTA's `set_power_activity -activity` counts single transitions per clock period, so the matching OpenSTA activity is 0.5.

| conditions | |
| --- | --- |
| process | IHP sg13g2, section mos_tt |
| corner | typ |
| VDD | 1.2 V |
| T | 25 C |
| drivers | bare sg13g2_buf_2 on every input |
| load | 4 sg13g2_inv_1 inputs on each output |
| clock period | 10 ns (T_fin = 20 ns) |
| w_c | 1.7647 (equation 9: u = 3.6, delta = 1, N = 4) |
| w_d | 0.5000 (alpha / 0.5, alpha = 0.25) |

| measured value | sg13g2_dfrbp_1 | sg13g2_lgcp_1 | sg13g2_dlhq_1 | sg13g2_dllrq_1 |
| --- | --- | --- | --- | --- |
| avg. power | 8.137E-06 W | 6.249E-06 W | 5.261E-06 W | 5.258E-06 W |
| PDP | 1.627E-13 J | 1.250E-13 J | 1.052E-13 J | 1.052E-13 J |
| EDP | 3.178E-23 Js | 1.238E-23 Js | 1.873E-23 Js | 2.178E-23 Js |
| T_spec | 195.3 ps | 99.05 ps | 178 ps | 207.1 ps |
| Q_sw | 135.6 fC | 104.1 fC | 87.69 fC | 87.64 fC |

| cell | supply charge (fC) | input | role | absolute input charge / 2 (fC) | gain |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 116.514 | CLK | clock | 10.117 | 0.8823 |
| sg13g2_dfrbp_1 | 116.514 | D | data | 2.514 | 0.2500 |
| sg13g2_lgcp_1 | 73.716 | CLK | clock | 15.946 | 0.8823 |
| sg13g2_lgcp_1 | 73.716 | GATE | data | 4.576 | 0.2500 |
| sg13g2_dlhq_1 | 70.428 | D | data | 3.822 | 0.2500 |
| sg13g2_dlhq_1 | 70.428 | GATE | clock | 8.698 | 0.8823 |
| sg13g2_dllrq_1 | 70.399 | D | data | 3.819 | 0.2500 |
| sg13g2_dllrq_1 | 70.399 | GATE_N | clock | 8.688 | 0.8823 |
