# Performance

Budgets are counted in ngspice runs first and turned into time with the measured cost of a run. Every figure below names the run that made it.

## CI on 2 cores

Run: `.ci/run` on a clean clone of commit 9275007, with an empty HOME, under `taskset -c 0,1` on the development machine. The verdicts of that run were SIGNOFF OPEN for `sample_typ` (the Q_N energy row of signoff/pending) and SIGNOFF PASS for `sample_mission_low`. Its last line read fail only because `.ci/run` then matched the verdict line too narrowly, which was mended in the next commit.

| stage | time (s) |
| --- | --- |
| set-up and tests (169 tests, simulation tests included) | 97 |
| sample characterisation, 494 runs on 2 workers | 771 |
| signoff `sample_typ`, three planted faults included (faults 160 s) | 203 |
| signoff `sample_mission_low` | 9 |
| whole run | 1080 |

The whole run took 18.0 minutes against the mission's 60.

## Runs of the sample

Counted in the same run.

| job | sg13g2_dfrbp_1 at typ | sg13g2_lgcp_1 at mission_low |
| --- | --- | --- |
| driver calibration, one job per pin and edge sense | 90 (6 jobs) | 73 (4 jobs) |
| leakage states, one 10 us hold each | 12 | 6 |
| pin capacitance, one run per pin and edge | 7 | 4 |
| side-state scan | 4 | 4 |
| delay, slew and power tables, 7 rows of 14 runs per arc | 196 (2 arcs) | 98 (1 arc, both edge senses) |
| total | 309 | 185 |

A table point of sg13g2_dfrbp_1 costs two runs, one with Q at the index load and one with Q_N there. A run costs between about 1 s and 17 s on one core. The cost follows the number of time points, which is set by the largest time step (a tenth of the fastest edge) over the run's length. The expensive runs are those with the first index load at a slow index slew, whose output edge stays fast while the stimulus spacing grows with the input slew.

## Benchmark of the binding

Run: `cellcornerpower benchmark --row 3` under `taskset -c 0,1` on 2026-12-19 at 23:20 UTC, pinned to core 0, while a build ran on cores 2 to 7. It runs one table row of sg13g2_dfrbp_1 at typ (arc CLK_Q, row 3, 14 runs) through the job code in one libngspice session, then the same decks, with their alterparam values written as .param lines, as one `ngspice -b` process each.

| runs | our wall time (s) | sum of transient times (s) | sum of `ngspice -b` wall times (s) | our wall / transient sum | our wall / `ngspice -b` sum |
| --- | --- | --- | --- | --- | --- |
| 14 | 44.8 | 41.6 | 43.9 | 1.08 | 1.02 |

The deck loads, measurement and Python around the transients cost 8 % of the row. The shared library saves nothing measurable against separate processes on this row: single runs varied by up to 40 % between the two ways of running, and the totals differ by 2 %. An earlier run at 23:18 gave 1.08 and 1.05.

## Full library

Not run yet. Only the two sample libraries are built.
