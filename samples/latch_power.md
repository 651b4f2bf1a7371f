# Open latch power

sg13g2_dlhq_1 at typ with GATE tied high and D toggling once every 4 ns. ngspice runs the kit's netlist behind a bare sg13g2_buf_2 and averages the latch's own supply power over 8 D edges. OpenSTA reads only our library, with D's rise and fall slews measured at the pin in that run and the same load on q; the activities are set, not propagated: 1 transition a 4 ns clock period on the d port and on lat/Q, duty 0.5, and none on lat/GATE, duty 1. The latch's row of report_power holds its internal power, the switching power of q and its leakage; D's switching power belongs to the driver in both. Limit 10 % of the total.

| load on q (fF) | internal (uW) | switching (uW) | leakage (nW) | OpenSTA total (uW) | ngspice (uW) | error | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 5 | 4.3039 | 0.9000 | 0.355 | 5.2043 | 5.2734 | 1.31 % | pass |
| 30 | 4.4210 | 5.4000 | 0.355 | 9.8214 | 9.8475 | 0.27 % | pass |
