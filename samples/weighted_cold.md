# Weighted power

Run: `cellcornerpower weighted` on commit 0b57f9b with uncommitted changes, 2026-12-22. Each column is one weighted switching experiment ("Measuring the weighted power of CMOS latching circuits", section 4) of two clock periods, in which the output rises once and falls once and every node ends where it started. The charge on `qt_weighted` sums the supply monitor (gain 1), the clock input monitor (gain 0.5 w_c, absolute) and the data input monitors (gain 0.5 w_d, absolute); pins that are static in normal operation are held and carry no weight. PWR = VDD Q_sw / T_fin, PDP = VDD Q_sw, EDP = PDP T_spec, with T_spec the mean clock-to-output delay of the same run.

Model extrapolation: -55 c lies outside the models' -40 to 125 c.

alpha counts complete transitions (0 to 1 to 0) per clock cycle, as the paper does: alpha = 0.25 here. OpenSTA's `set_power_activity -activity` counts single transitions per clock period, so the matching OpenSTA activity is 0.5.

| conditions | |
| --- | --- |
| process | IHP sg13g2, section mos_tt |
| corner | cold |
| VDD | 1.2 V |
| T | -55 C |
| drivers | bare sg13g2_buf_2 on every input |
| load | 4 sg13g2_inv_1 inputs on each output |
| clock period | 10 ns (T_fin = 20 ns) |
| w_c | 1.7647 (equation 9: u = 3.6, delta = 1, N = 4) |
| w_d | 0.5000 (alpha / 0.5, alpha = 0.25) |

| measured value | sg13g2_dfrbp_1 | sg13g2_lgcp_1 | sg13g2_dlhq_1 | sg13g2_dllrq_1 |
| --- | --- | --- | --- | --- |
| avg. power | 8.173E-06 W | 6.279E-06 W | 5.301E-06 W | 5.297E-06 W |
| PDP | 1.635E-13 J | 1.256E-13 J | 1.060E-13 J | 1.059E-13 J |
| EDP | 3.144E-23 Js | 1.205E-23 Js | 1.847E-23 Js | 2.145E-23 Js |
| T_spec | 192.4 ps | 95.92 ps | 174.2 ps | 202.5 ps |
| Q_sw | 136.2 fC | 104.7 fC | 88.34 fC | 88.28 fC |

| cell | supply charge (fC) | input | role | absolute input charge / 2 (fC) | gain |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 116.660 | CLK | clock | 10.351 | 0.8823 |
| sg13g2_dfrbp_1 | 116.660 | D | data | 2.580 | 0.2500 |
| sg13g2_lgcp_1 | 73.687 | CLK | clock | 16.234 | 0.8823 |
| sg13g2_lgcp_1 | 73.687 | GATE | data | 4.645 | 0.2500 |
| sg13g2_dlhq_1 | 70.662 | D | data | 3.915 | 0.2500 |
| sg13g2_dlhq_1 | 70.662 | GATE | clock | 8.909 | 0.8823 |
| sg13g2_dllrq_1 | 70.616 | D | data | 3.914 | 0.2500 |
| sg13g2_dllrq_1 | 70.616 | GATE_N | clock | 8.901 | 0.8823 |
