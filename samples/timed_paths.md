# Timed paths

Paths at typ from the clk port through sg13g2_lgcp_1 (GATE high) and the CLK to Q arc of a sg13g2_dfrbp_1 into the D of a second one, which checks its setup. ngspice runs the kit's netlists of the same three cells with bare sg13g2_buf_2 drivers; OpenSTA reads only our library, with the clk port's rise and fall slews measured in that run, a propagated clock and the extra load set on q1. The arrival is taken from the clk port's 50 % crossing to q1's. Limit 10 % of each path.

| extra load on q1 (fF) | q1 | OpenSTA arrival (ps) | ngspice (ps) | error | result |
| --- | --- | --- | --- | --- | --- |
| 0 | rise | 294.7 | 290.3 | 1.53 % | pass |
| 0 | fall | 274.4 | 269.3 | 1.89 % | pass |
| 30 | rise | 381.3 | 377.3 | 1.06 % | pass |
| 30 | fall | 345.7 | 341.2 | 1.31 % | pass |
