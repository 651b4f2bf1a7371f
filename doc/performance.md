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

## Full library

Not run yet. Only the two sample libraries are built.
