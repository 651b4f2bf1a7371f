# Weighted power

Run: `cellcornerpower weighted` on commit 0b57f9b with uncommitted changes, 2026-12-22. Each column is one weighted switching experiment ("Measuring the weighted power of CMOS latching circuits", section 4) of two clock periods, in which the output rises once and falls once and every node ends where it started. The charge on `qt_weighted` sums the supply monitor (gain 1), the clock input monitor (gain 0.5 w_c, absolute) and the data input monitors (gain 0.5 w_d, absolute); pins that are static in normal operation are held and carry no weight. PWR = VDD Q_sw / T_fin, PDP = VDD Q_sw, EDP = PDP T_spec, with T_spec the mean clock-to-output delay of the same run.

alpha counts complete transitions (0 to 1 to 0) per clock cycle, as the paper does: alpha = 0.25 here. OpenSTA's `set_power_activity -activity` counts single transitions per clock period, so the matching OpenSTA activity is 0.5.

| conditions | |
| --- | --- |
| process | IHP sg13g2, section mos_tt |
| corner | mission_low |
| VDD | 1 V |
| T | 25 C |
| drivers | bare sg13g2_buf_2 on every input |
| load | 4 sg13g2_inv_1 inputs on each output |
| clock period | 10 ns (T_fin = 20 ns) |
| w_c | 1.7647 (equation 9: u = 3.6, delta = 1, N = 4) |
| w_d | 0.5000 (alpha / 0.5, alpha = 0.25) |

| measured value | sg13g2_dfrbp_1 | sg13g2_lgcp_1 | sg13g2_dlhq_1 | sg13g2_dllrq_1 |
| --- | --- | --- | --- | --- |
| avg. power | 5.604E-06 W | 4.308E-06 W | 3.640E-06 W | 3.638E-06 W |
| PDP | 1.121E-13 J | 8.617E-14 J | 7.280E-14 J | 7.275E-14 J |
| EDP | 3.367E-23 Js | 1.283E-23 Js | 1.971E-23 Js | 2.298E-23 Js |
| T_spec | 300.5 ps | 148.9 ps | 270.8 ps | 315.8 ps |
| Q_sw | 112.1 fC | 86.17 fC | 72.8 fC | 72.75 fC |

| cell | supply charge (fC) | input | role | absolute input charge / 2 (fC) | gain |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 95.918 | CLK | clock | 8.551 | 0.8823 |
| sg13g2_dfrbp_1 | 95.918 | D | data | 2.135 | 0.2500 |
| sg13g2_lgcp_1 | 60.686 | CLK | clock | 13.353 | 0.8823 |
| sg13g2_lgcp_1 | 60.686 | GATE | data | 3.839 | 0.2500 |
| sg13g2_dlhq_1 | 58.177 | D | data | 3.240 | 0.2500 |
| sg13g2_dlhq_1 | 58.177 | GATE | clock | 7.369 | 0.8823 |
| sg13g2_dllrq_1 | 58.149 | D | data | 3.238 | 0.2500 |
| sg13g2_dllrq_1 | 58.149 | GATE_N | clock | 7.359 | 0.8823 |
