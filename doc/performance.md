# Performance

Budgets are counted in ngspice runs first and turned into time with the measured cost of a run. Every figure below names the run that made it.

## CI on 2 cores

Run: `.ci/run` on a clean clone of commit 45deb91, with a copy of shared/ beside it and an empty HOME, under `taskset -c 0,1` on the development machine, on 2026-12-20. Its verdicts were SIGNOFF OPEN for `sample_typ` (the Q_N energy row of signoff/pending) and SIGNOFF PASS for `sample_mission_low`, and its last line was `CI: pass`.

| stage | time (s) |
| --- | --- |
| set-up and tests (359 passed, 2 listed misses) | 103 |
| sample characterisation, 2,725 runs on 2 workers | 1982 |
| warm rebuild from the cache, no run | 2 |
| constraints at 30 unseen points, 407 runs | 283 |
| signoff `sample_typ`, three planted faults included (faults 151 s) | 190 |
| signoff `sample_mission_low` | 12 |
| whole run | 2572 |

The whole run took 42.9 minutes against the mission's 60. The same script on commit 9275007, before constraints, took 18.0 minutes.

## Runs of the sample

Counted in the characterisation of the same code on 6 workers (the run counts do not depend on the number of workers). The job time is the sum of the jobs' own wall times on 6 busy workers.

| job | sg13g2_dfrbp_1 at typ: runs (job time, s) | sg13g2_lgcp_1 at mission_low: runs (job time, s) |
| --- | --- | --- |
| driver calibration, one job per pin and edge sense, 8 slews | 102 (205) | 81 (106) |
| leakage states, one 10 us hold each | 12 (79) | 6 (26) |
| pin capacitance, one run per pin and edge | 6 (9) | 4 (4) |
| side-state scan | 4 (12) | 4 (5) |
| delay, slew and power tables, 7 rows of 14 runs per arc | 196 (506) | 98 (99) |
| constraint tables, 4 by 4 and 4-point pulse widths | 1211 (1970) | 1001 (642) |
| total | 1531 (2781) | 1194 (882) |

A table point of sg13g2_dfrbp_1 costs two runs, one with Q at the index load and one with Q_N there. A constraint point costs 10 to 16 runs: the relaxed run (shared along a column of the table), the two ends of the bracket and Brent's steps down to 0.1 ps. The constraint searches of sg13g2_dfrbp_1 take 70 % of the job time, at about 1.6 s a run, because every lead-in edge of a searched pin comes from its calibrated and often slow driver.

## Benchmark of the binding

Run: `cellcornerpower benchmark --row 3` under `taskset -c 0,1` on 2026-12-19 at 23:20 UTC, pinned to core 0, while a build ran on cores 2 to 7. It runs one table row of sg13g2_dfrbp_1 at typ (arc CLK_Q, row 3, 14 runs) through the job code in one libngspice session, then the same decks, with their alterparam values written as .param lines, as one `ngspice -b` process each.

| runs | our wall time (s) | sum of transient times (s) | sum of `ngspice -b` wall times (s) | our wall / transient sum | our wall / `ngspice -b` sum |
| --- | --- | --- | --- | --- | --- |
| 14 | 44.8 | 41.6 | 43.9 | 1.08 | 1.02 |

The deck loads, measurement and Python around the transients cost 8 % of the row. The shared library saves nothing measurable against separate processes on this row: single runs varied by up to 40 % between the two ways of running, and the totals differ by 2 %. An earlier run at 23:18 gave 1.08 and 1.05.

## Full library

Not run yet. Only the two sample libraries are built.
