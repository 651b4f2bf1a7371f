# Performance

Budgets are counted in ngspice runs first and turned into time with the measured cost of a run. Every figure below names the run that made it.

## CI on 2 cores

Run: `.ci/run` on a clean clone of commit 0dcfbed, with a copy of shared/ beside it and an empty HOME, under `taskset -c 0,1`, on 2026-12-20 from 12:58 UTC. The other six cores ran the cold build of both cells, the typ build of the latches and, from 13:35, the release build, so the run shared the machine the whole time. It ended `CI: pass` after 61.4 minutes. Its verdicts were SIGNOFF OPEN for `sample_typ` (the one 'tool:' Q_N row; five planted faults caught) and SIGNOFF PASS for `sample_mission_low` (its wrong-`when` fault caught); `checks/table1` missed on the absolute monitor, which signoff/pending lists. This sample built typ without the hidden power that typ leaves out and without the clock gate's constraints (design review T1).

| stage | d78c026 (s) | 0dcfbed (s) |
| --- | --- | --- |
| set-up and tests | 169 | 140 |
| sample characterisation | 2,413 (3,236 runs) | 1,632 |
| warm rebuild from the cache, no run | 3 | 3 |
| constraints at unseen points, passed | 314 (42 points) | 283 (30 points, worst 0.86 of its bound) |
| power at unseen points and leakage states, passed | 1,161 | 1,147 (438 points, worst 0.31) |
| Table 1 on a plain capacitor load | 1 | 1 |
| output and hidden power against the shipped typ tables, passed | about 287 | 232 |
| mapping onto the written libraries, passed | about 2 | 2 |
| timed paths against ngspice, passed | 24 | 20 |
| weighted power reports | 13 | 10 |
| signoff `sample_typ`, five planted faults included | 206 | 183 |
| signoff `sample_mission_low`, one planted fault | 41 | 33 |
| whole run | 4,634 | 3,686 |

The machine's speed moved within the day: `cellcornerpower benchmark --row 3 --search-rows 0` ran the same 14-run table row of sg13g2_dfrbp_1 on one core in 14.7 s at 05:11, 35.1 s at 12:43 and 42.6 s at 12:55 UTC, so CI times of different hours differ by more than their code does.

The later commits add sg13g2_dlhq_1 at typ to the sample (issue 13: one cell of each kind), and, to pay for it, build the clock gate without constraints at mission_low too, give the check decks' quiet steps only the time that their own edge needs, and compare one-output cells with the shipped tables as written rather than running their rows again. Run: `.ci/run` on a clean clone of commit 53902e3, as above, on 2026-12-20 from 15:33 UTC, with the release checks and signoff on the other six cores the whole time. It ended `CI: pass` after 71.6 minutes, over the 60 of the specification, and signoff/pending lists the time. SIGNOFF OPEN for `sample_typ` (the Q_N 'tool:' row; five planted faults caught), SIGNOFF PASS for `sample_mission_low` (its fault caught); `checks/table1` missed as before and is listed. The build counted 2,391 runs and a median of 6 runs a constraint point over 176 points (sg13g2_dfrbp_1 and sg13g2_dlhq_1).

| stage | 53902e3 (s) |
| --- | --- |
| set-up and tests | 136 |
| sample characterisation, 2,391 runs | 1,961 |
| warm rebuild | 3 |
| constraints at 26 unseen points, passed (worst 0.86) | 311 |
| power at 588 unseen points and leakage states, passed (worst 0.31) | 1,458 |
| Table 1 | 1 |
| output power against the shipped typ tables, passed (24.4 % over 588 points) | 186 |
| mapping, timed paths (worst 0.93 %), open latch power (1.31 %), weighted reports | 41 |
| signoff `sample_typ` and `sample_mission_low` | 196 |
| whole run | 4,293 |

Commits after 53902e3 change the release's left-out lists, kit_power and power_unseen for a left-out output power, the writer for left-out timing groups and output power, and the docs; no part of the CI sample is left out by them, and CI did not run on them.

The repairs of the checks moved the interior point of the unseen constraint check off the diagonal and refined the constraint grids at typ and mission_low (doc/method.md, Refined grids), which adds a fifth slew to every constraint and pulse-width table of the sample and a fifth related slew to one. Run: `.ci/run` on a clean clone of commit 47982f4, as above, on 2026-12-20 from 21:22 UTC, with a scratch build of the latches on five of the other cores for part of the time. It ended after 65.0 minutes with `CI: fail` on one stage: Table 1 read its pending list by a relative path after its worker had moved into its run folder, and so ended with ERROR; commit 398afa6 mends it. Every other stage passed. SIGNOFF OPEN for `sample_typ` (the Q_N 'tool:' row; 5 of 5 planted faults caught, the rise and fall swap on its miss line), SIGNOFF PASS for `sample_mission_low` (its fault caught on its miss line). The build counted 2,723 runs and a median of 6 runs a constraint point over 225 points.

| stage | 47982f4 (s) |
| --- | --- |
| set-up and tests (978 tests) | 133 |
| sample characterisation, 2,723 runs | 1,869 |
| warm rebuild | 4 |
| constraints at 28 unseen points, passed (worst 1.00) | 243 |
| power at 588 unseen points and leakage states, passed (worst 0.31) | 1,227 |
| Table 1 | 1 |
| output power against the shipped typ tables, passed | 178 |
| mapping, timed paths (worst 0.93 %), open latch power (1.31 %), weighted reports | 35 |
| signoff `sample_typ` and `sample_mission_low` | 207 |
| left-out and pending lists | 2 |
| whole run | 3,899 |

The sample of the refined delay grids, with `checks/timing_between` added. Run: `.ci/run` on a clean clone of commit d81f899, an empty HOME, under `taskset -c 0,1`, on 2026-12-21 from 23:58 UTC, with a second CI (5c1b918) on the other six cores until 00:45 and the release's shift-register check on them until 00:09. It ended `CI: pass` after 104 minutes, over the 60 of the specification, and signoff/pending lists the time. SIGNOFF PASS for both samples; `checks/table1` missed as before and is listed.

| stage | d81f899 (s) |
| --- | --- |
| set-up and tests (1,248 tests) | 155 |
| sample characterisation, 3,636 runs | 2,377 |
| warm rebuild | 2 |
| constraints at 28 unseen points, passed (worst 1.00) | 187 |
| delay and slew at 56 points between index points, passed (worst 0.83) | 70 |
| power at 1,182 unseen points and leakage states, passed (worst 0.31) | 2,629 |
| Table 1 | 1 |
| output and hidden power against the shipped typ tables, passed | 178 |
| mapping, timed paths (worst 1.89 %) | 19 |
| shift register and design power, passed | 398 |
| weighted reports | 11 |
| signoff `sample_typ` and `sample_mission_low` | 206 |
| left-out and pending lists | 2 |
| whole run | 6,235 |

The first sample's CI (commit 45deb91, 42.9 minutes) spent 1982 s on the characterisation and 283 s on the unseen constraint points. Commit 610b297, the search rebuild without the power checks, ran in 12.9 minutes on the same 2 cores (characterisation 539 s, unseen constraint points 109 s); the constraint counts and comparisons below are from that run, and 027e922 built the same constraint values.

### With the power booking revision

Run: `.ci/run` on a clean clone of commit fa71473, empty HOME, under `taskset -c 3-7` (5 cores), on 2026-12-21 from 02:00 UTC, with the release build on 5 workers across all cores for its whole length. It ended `CI: pass` after 55.3 minutes: SIGNOFF PASS for both samples (five planted faults of `sample_typ` and the one of `sample_mission_low` caught), Table 1 a listed miss. Not run on 2 cores.

| stage | fa71473, 5 cores (s) |
| --- | --- |
| set-up and tests | 206 |
| sample characterisation (3,502 runs) | 1,568 |
| warm rebuild | 4 |
| constraints at unseen points (28 points) | 146 |
| power at unseen points (1,182 points) | 1,112 |
| Table 1 | 1 |
| power against the shipped tables | 101 |
| mapping, timed paths, open latch, weighted report | 36 |
| signoff of both samples | 142 |
| total | 3,317 |

## Where the time goes

Run: `cellcornerpower benchmark --profile` on core 6 on 2026-12-20 at 05:09 UTC, on the results of a sample build of the same code. One delay-table point and one relaxed constraint run of each sample cell, the constraint run once over the whole last step and once ended when settled. The constraint runs are at the second constraint slew (516 ps) on both pins.

| run | simulated span (ns) | accepted points | rejected points | deck load (s) | transient (s) | vectors, measurement and Python (s) | whole (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK_Q, one point | 11.82 | 1284 | 394 | 0.15 | 0.84 | 0.08 | 1.08 |
| sg13g2_dfrbp_1 setup_rising-D-rise, relaxed run, whole last step | 6.57 | 539 | 154 | 0.17 | 0.37 | 0.07 | 0.61 |
| sg13g2_dfrbp_1 setup_rising-D-rise, relaxed run, ended when settled | 4.42 | 497 | 148 | 0.17 | 0.39 | 0.07 | 0.63 |
| sg13g2_lgcp_1 CLK_GCLK, one point | 3.73 | 351 | 109 | 0.10 | 0.12 | 0.03 | 0.25 |
| sg13g2_lgcp_1 setup_rising-GATE-rise, relaxed run, whole last step | 6.51 | 396 | 111 | 0.11 | 0.17 | 0.04 | 0.33 |
| sg13g2_lgcp_1 setup_rising-GATE-rise, relaxed run, ended when settled | 4.36 | 350 | 110 | 0.13 | 0.15 | 0.03 | 0.30 |

The transient takes most of a run, and the deck load a quarter of a short one. Ending a constraint run when it has settled cuts its span by a third but its time points by a tenth, because the points cluster on the edges, so the saving in time is small. A deck is loaded once per job and reused through `alterparam`, so the load counts once per table, not once per run.

## Design checks

`checks/shift_register` and `checks/design_power` each run one ngspice transient a case: 64 clock cycles of 4 ns and a lead of two, 266.8 ns. Their deck options were chosen on the register of sg13g2_dfrbp_1 behind sg13g2_lgcp_1 at typ, 0.25 data transitions a cycle with the enable low one cycle in four, on the typ release library of 2192b6e, each run alone in one process beside other work on the machine (2026-12-21 from 05:05 UTC), so the times compare only roughly:

| options | largest step | cells' power in ngspice (uW) | tables over the events (uW) | time (s) |
| --- | --- | --- | --- | --- |
| `method=gear chgtol=1e-17 trtol=1` (the characterisation's) | 10 ps | 33.8622 | 33.8950 | about 380 |
| the same | 25 ps | 33.8610 | 33.8950 | 275 |
| the same | 50 ps | 33.8607 | 33.8950 | 271 |
| the same, `reltol=2e-3` | 50 ps | 33.8761 | 33.8946 | 246 |
| `method=gear chgtol=1e-16` (taken) | 50 ps | 33.8880 | 33.8889 | 127 |
| `method=gear chgtol=3e-16` | 50 ps | 33.8114 | 33.8830 | 127 |
| `method=gear chgtol=1e-15` | 50 ps | 33.8758 | 33.8710 | 104 |
| `method=gear` (the simulator's charge and truncation tolerances) | 50 ps | 36.3478 | 33.7370 | 55 |

The characterisation's options at 50 ps and the taken ones agree within 0.08 % on the cells' power; with the simulator's own charge tolerance the power reads 7.3 % high. The same change of options does not carry over to the characterisation: one table row of sg13g2_dfrbp_1 (CLK to Q, row 3, typ) at `chgtol=1e-16 trtol=1` moved its energies by 0.3 to 0.4 % and its transitions by 0.5 to 1 %, past the 0.2 % that a step change may move an energy, for 26 % less time (64.8 s against 47.9 s); one setup search took 9 % less time (182.3 s against 165.1 s).

On the release libraries (2026-12-21) a shift-register case took 107 to 150 s, a latch register 20 to 39 s and the clock gate 14 s, each run beside other work; the two checks run 4 shift-register cases and 7 design cases a corner whose library holds their cells.

## Constraint searches

Counted in two builds of the sample on 2026-12-20 on 8 workers: commit edfecdf (the search of the first rebuild) and commit 56988f3 (inverse quadratic steps and the regeneration law of flipping outputs, design review findings S5 and S6). The runs a point include the relaxed run of each column and every rerun of an unsettled end.

| cell | table | points | runs a point, first sample | edfecdf | 56988f3 |
| --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | hold_rising-GATE-fall | 16 | 14.5 | 10.8 | 10.7 |
| sg13g2_lgcp_1 | hold_rising-GATE-rise | 16 | 14.6 | 11.2 | 10.1 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 4 | 15.5 | 11.2 | 11.5 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-rise | 4 | 14.8 | 15.2 | 15.2 |
| sg13g2_lgcp_1 | setup_rising-GATE-fall | 16 | 15.4 | 6.8 | 7.3 |
| sg13g2_lgcp_1 | setup_rising-GATE-rise | 16 | 10.2 | 6.9 | 6.7 |
| sg13g2_dfrbp_1 | hold_rising-D-fall | 16 | 8.8 | 5.4 | 5.4 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 16 | 8.8 | 5.3 | 5.2 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 4 | 14.2 | 13.0 | 13.0 |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-rise | 4 | 14.0 | 12.0 | 11.5 |
| sg13g2_dfrbp_1 | min_pulse_width-RESET_B-fall | 4 | 13.5 | 11.0 | 10.2 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 16 | 10.6 | 5.9 | 5.6 |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 16 | 14.4 | 10.6 | 8.8 |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 16 | 11.4 | 6.1 | 6.0 |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 16 | 11.5 | 6.0 | 5.6 |

The median over the 180 points of the sample is 6.5 runs a point on 56988f3 (7 on edfecdf, 11 to 14 for the first sample) against the target of 5; the total went from 1,450 to 1,387 runs. The target is not met, and signoff/pending lists it. Delay criteria take 5 to 7 runs a point, most interior points 4 or 5, the first row and column more, because a point there has one neighbour to predict from. The removal of sg13g2_dfrbp_1 now steps on the regeneration law of its flipping output, 8.8 runs a point; a far flip lies off the law and estimates from it fall short. The hold of sg13g2_lgcp_1 takes 10 to 11: an enabling GATE flips GCLK, and a disabling one leaves GCLK short of its level with no delay growth first, so that search still bisects. The pulse widths take 10 to 15, having only four points to predict from. With sg13g2_lgcp_1 at typ in the sample as well (a build of 19bce78 on 6 workers with other work on the machine), the median over 252 points is 7.

Run: `cellcornerpower benchmark` on core 7 on 2026-12-20 at 05:12 UTC. The first two rows of setup_rising-D-rise of sg13g2_dfrbp_1 at typ were searched both ways in one libngspice session.

| search | points | runs | median runs a point | seconds | seconds a point |
| --- | --- | --- | --- | --- | --- |
| first sample: Brent, seeded, full-span runs | 8 | 88 | 11 | 34.5 | 4.31 |
| predicted, secant, runs ended when settled | 8 | 57 | 7 | 23.0 | 2.88 |

The two searches' values differ by at most 0.09 ps there. These are the first two rows, whose points have at most one or two solved neighbours; the interior points mostly take 4 to 6 runs.

### The same answers

`python tools/compare_constraints.py` compared every constraint value of the 56988f3 build with the edfecdf build on the same cells and drivers: all 180 values agree within the larger of 0.5 ps and the two searches' final brackets; the largest difference is 0.21 ps (setup_rising-GATE-fall of sg13g2_lgcp_1). The comparison of edfecdf with the first sample's search (commit cf8d80c) follows.

`python tools/compare_constraints.py` compared every constraint value of the CI run of 027e922 with the sample built on commit cf8d80c (the first sample's search, on the same cells and drivers). 178 of the 180 values agree within the larger of 0.5 ps and the two searches' final brackets. The others lie at the slowest constrained slew of two pulse-width tables.

| cell | table | slew (ps) | first sample (ps) | now (ps) | first sample's bracket (ps) | bracket now (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | min_pulse_width-CLK-fall | 2507.4 | 461.21 | 456.93 | 2.11 | 0.09 |
| sg13g2_lgcp_1 | min_pulse_width-CLK-fall | 2507.4 | 795.59 | 794.04 | 0.88 | 0.10 |

The first sample's search counted its bracket on the source pulse. Near its floor a pulse changes faster at the pin than at its source: in a trial search of the RESET_B pulse of sg13g2_dfrbp_1 at the same slew, a source bracket of 0.09 ps was 0.20 ps at the pin. Its 16-run limit left a bracket of 2.11 ps at the source, wider at the pin, and it returned the passing end. The search now closes its bracket at the pin (finding S3 of the design review). With the expansion seen in that trial, the first sample's brackets span about 4.2 ps and 1.8 ps at the pin, about the differences found, but this was not shown point by point. The same table searched with runs over the whole last step gave the same four values to 0.01 ps, so the shorter runs play no part.

`checks/constraint_unseen` passed in the CI run with searches on the new code: 30 points, worst 4.79 ps, 0.86 of its bound.

### One worker or several

Run on 2026-12-20 on commit 027e922: `cellcornerpower build --jobs 6`, then `cellcornerpower remake sg13g2_lgcp_1 mission_low constraint --jobs 1 --no-cache`, which ran the six constraint tables of sg13g2_lgcp_1 again on one worker (677 runs). All six tables came out identical, value for value and in their run counts. Each search is predicted from its own table inside one job, so the order in which workers finish plays no part.

## Runs of the sample

Counted in the CI run of 027e922, on 2 workers. The job time is the sum of the jobs' own wall times.

| job | sg13g2_dfrbp_1 at typ: runs (job time, s) | sg13g2_lgcp_1 at mission_low: runs (job time, s) |
| --- | --- | --- |
| driver calibration, one job per pin and edge sense, 8 slews and the bare side rung | 105 (83) | 81 (47) |
| leakage states, one 10 us hold each | 12 (27) | 6 (9) |
| pin capacitance, one run per pin and edge | 6 (3) | 4 (1) |
| side-state scan | 4 (4) | 4 (2) |
| delay, slew and power tables, 7 rows per arc | 276 (243) | 103 (48) |
| constraint tables, 4 by 4 and 4-point pulse widths | 773 (402) | 677 (182) |
| total | 1176 (763) | 875 (288) |

The first sample counted 1531 runs (2781 s of job time on 6 workers) for sg13g2_dfrbp_1 and 1194 (882 s) for sg13g2_lgcp_1. A table row of RESET_B_Q now runs two side-state variants, because its delay and its transition tables each take their own slowest one.

With the power booking revision the CI sample builds typ hidden power again and measures output power in every side state. Counted in the build of the CI sample on 90c95c5 (`cellcornerpower build --plan config/sample.toml --jobs 6`, 2026-12-20 from 23:56 UTC, 15.6 minutes beside other work): 3,502 runs, against 2,723 in the 2-core CI run of 47982f4. Runs (job time, s):

| job | sg13g2_dfrbp_1 at typ | sg13g2_dlhq_1 at typ | sg13g2_lgcp_1 at typ | sg13g2_lgcp_1 at mission_low |
| --- | --- | --- | --- | --- |
| calibration | 129 (236) | 80 (158) | 81 (119) | 89 (147) |
| leakage | 12 (72) | 6 (29) | 6 (21) | 6 (30) |
| capacitance | 6 (8) | 4 (7) | 4 (5) | 4 (5) |
| scan | 4 (12) | 0 (0) | 4 (6) | 4 (6) |
| hidden power | 246 (452) | 56 (105) | 74 (114) | 68 (127) |
| table rows | 468 (1436) | 147 (168) | 212 (199) | 206 (162) |
| constraint tables | 884 (1188) | 702 (535) | 0 (0) | 0 (0) |
| total | 1749 (3404) | 995 (1002) | 381 (464) | 377 (477) |

The typ hidden power adds 376 runs; the rows of RESET_B to Q of sg13g2_dfrbp_1 now run all four side states for their energies.

## Benchmark of the binding

Run: `cellcornerpower benchmark --row 3` on core 7 on 2026-12-20 at 05:11 UTC, while a CI run used cores 0 and 1. One table row of sg13g2_dfrbp_1 at typ (arc CLK_Q, row 3, 14 runs) ran through the job code in one libngspice session, then the same decks, with their alterparam values written as .param lines, as one `ngspice -b` process each.

| runs | our wall time (s) | sum of transient times (s) | sum of `ngspice -b` wall times (s) | our wall / transient sum | our wall / `ngspice -b` sum |
| --- | --- | --- | --- | --- | --- |
| 14 | 14.7 | 13.3 | 15.5 | 1.10 | 0.95 |

## Release build

Run: `bash tools/release.sh 6` on commit 0787bd0, on 2026-12-20 from 13:35 UTC: the default plan, all four cells at every corner, on 6 workers (cores 2 to 7), with a CI run on the other two cores until 13:59. The typ jobs of the two latches came from the cache of a build of the same code on 6 workers at 13:27. The build took 71.2 minutes and failed both latches at mission_low in one hidden-power row (design review L5); the fix (commit fd61759) changes only a case that failed before, and both latches were built again at mission_low on it (`cellcornerpower build` on 2 workers, cores 0 and 1, 23.9 minutes, 2,179 runs). `cellcornerpower write` then wrote the four libraries from the stored results. Together that is 17,869 ngspice runs and 29,548 s of job time. Runs (and job time in s, the sum of the jobs' own wall times) by job kind and corner:

| corner | cell | calibration | leakage | capacitance, scan | hidden power | table rows | constraints | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | sg13g2_dfrbp_1 | 105 (212) | 12 (79) | 10 (21) | 246 (381) | 276 (893) | 723 (1153) | 1,372 (2739) |
| typ | sg13g2_lgcp_1 | 73 (100) | 6 (26) | 8 (8) | 74 (98) | 104 (129) | 669 (483) | 934 (845) |
| typ | sg13g2_dlhq_1 | 72 (121) | 6 (24) | 4 (4) | 56 (71) | 147 (199) | 579 (454) | 864 (873) |
| typ | sg13g2_dllrq_1 | 106 (127) | 10 (42) | 8 (8) | 163 (214) | 253 (413) | 762 (807) | 1,302 (1609) |
| mission_low | sg13g2_dfrbp_1 | 122 (291) | 12 (90) | 10 (27) | 245 (543) | 284 (975) | 761 (1319) | 1,434 (3246) |
| mission_low | sg13g2_lgcp_1 | 81 (115) | 6 (24) | 8 (14) | 68 (133) | 103 (140) | 664 (549) | 930 (975) |
| mission_low | sg13g2_dlhq_1 | 78 (137) | 6 (26) | 4 (6) | 56 (99) | 148 (167) | 575 (458) | 867 (894) |
| mission_low | sg13g2_dllrq_1 | 118 (252) | 10 (49) | 8 (15) | 161 (353) | 199 (382) | 816 (843) | 1,312 (1895) |
| cold | sg13g2_dfrbp_1 | 104 (311) | 12 (81) | 10 (27) | 242 (652) | 277 (1000) | 753 (1398) | 1,398 (3470) |
| cold | sg13g2_lgcp_1 | 69 (124) | 6 (25) | 8 (20) | 71 (180) | 108 (193) | 646 (547) | 908 (1089) |
| cold | sg13g2_dlhq_1 | 71 (168) | 6 (24) | 4 (12) | 57 (179) | 147 (247) | 565 (623) | 850 (1253) |
| cold | sg13g2_dllrq_1 | 107 (275) | 10 (49) | 8 (25) | 161 (528) | 252 (438) | 764 (907) | 1,302 (2222) |
| hot | sg13g2_dfrbp_1 | 111 (335) | 12 (73) | 10 (43) | 244 (964) | 283 (785) | 732 (1181) | 1,392 (3381) |
| hot | sg13g2_lgcp_1 | 72 (193) | 6 (30) | 8 (31) | 74 (283) | 104 (146) | 628 (491) | 892 (1174) |
| hot | sg13g2_dlhq_1 | 69 (222) | 6 (33) | 4 (17) | 57 (254) | 147 (196) | 556 (480) | 839 (1202) |
| hot | sg13g2_dllrq_1 | 104 (340) | 10 (70) | 8 (39) | 162 (764) | 249 (517) | 740 (951) | 1,273 (2681) |

A corner of the four cells takes about 4,470 runs; the constraint searches are 61 % of them. The median of the 1,236 constraint points of the release build (all four cells at every corner but the latches at mission_low) is 7 runs a point, and 7 for the 172 of the latches at mission_low.

Our checks on the release build (the steps of `tools/release.sh` after its build, run by hand on the default plan once the latches at mission_low were built again, on 2026-12-20 from 15:06 UTC, beside a CI run):

| check | result |
| --- | --- |
| `checks/constraint_unseen`, 224 points of 56 tables at four corners | 4 misses, all in latch tables: the hold of a falling D of sg13g2_dlhq_1 at typ (2.16 ps, bound 2 ps) and mission_low (2.53 ps), the recovery of sg13g2_dllrq_1 at typ (3.61 ps against 3.34 ps) and mission_low (5.38 ps against 4.43 ps). These four tables are left out of their libraries and listed (design review L7); on the libraries written without them, 216 points pass, worst 4.75 ps (0.97 of its bound, the hold of a falling D of sg13g2_dfrbp_1) |
| `checks/mapping` | the register maps onto all four libraries |
| `checks/timed_paths` | four paths at typ, worst 0.93 % |
| `checks/latch_power` | open sg13g2_dlhq_1 at typ, 1.31 % at 5 fF (with GATE's duty set, design review L6) |
| `signoff run signoff/cellcornerpower.toml` | SIGNOFF OPEN: reference passed (typ; mission_low, cold and hot are corners the kit does not ship), logic 20 of 20, arcs 506 of 510; what failed stands in signoff/pending: the Q_N energy item at each corner ('tool:') and the two cells not built yet. The first run on these libraries failed three delay and slew items at cold, 5.1 to 6.2 % against 5 % (design review C4); their timing groups are left out of the cold library and listed |
| `checks/kit_power` at typ | output power like for like 39.2 % over 833 points with all four cells, against 35 %; sg13g2_dllrq_1 alone 256.7 % (design review L2), so its output power is left out of the typ library and listed; then 24.4 % over 588 points, a pass. Hidden power of every cell is left out at typ: 43.2 %, 52.8 %, 36.9 % and 41.2 % |
| `checks/power_unseen` | 3,826 points of the four cells at four corners (output, hidden and leakage), worst 0.58 of its bound (a leakage state of sg13g2_dlhq_1), a pass; run on the libraries as written before the output power of sg13g2_dllrq_1 at typ was left out, so those tables were checked too |
| `checks/cold_leakage` | 34 states of the four cells at cold, 83.5 to 148 pW, all within 6.5 % of a 100 us hold at abstol 1e-15 A (worst !CLK & GATE of sg13g2_lgcp_1, 98.4 against 92.4 pW) |
| `cellcornerpower weighted` | the weighted reports of the four cells at every corner, cold marked as model extrapolation |

### With the power booking revision

Run: `cellcornerpower build --jobs 5` on commit 8eaaf6d, the default plan, on 2026-12-21 from 00:53 to 02:52 UTC, with helpers' check runs and a CI run on the same cores. 740 jobs, 20,431 ngspice runs, 44,706 s of job time (2.19 s a run under that load). The build wrote no library: the writer stopped on a reference slew of sg13g2_dllrq_1 at mission_low (GATE_N fall, 19.10 ps in the arc row against 19.13 ps as the hidden rows' first index, both out of the ladder's reach), mended in 3eefb32, whose `cellcornerpower write` then wrote all four libraries. The measurement code of 8eaaf6d is that of 3eefb32 (only the checks' own deck code differs). Runs (job time, s):

| cell | typ | mission_low | cold | hot |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 1,749 (4,020) | 1,781 (4,884) | 1,582 (5,400) | 1,569 (5,244) |
| sg13g2_dlhq_1 | 995 (1,307) | 1,044 (1,714) | 850 (1,722) | 839 (1,671) |
| sg13g2_dllrq_1 | 1,519 (2,942) | 1,590 (3,285) | 1,302 (3,162) | 1,273 (3,086) |
| sg13g2_lgcp_1 | 1,152 (1,114) | 1,180 (1,428) | 1,010 (1,925) | 996 (1,800) |

The flip-flop's master load was then booked on the D edge that causes it (design review E1), which changes only the writer's booking, and `cellcornerpower write` on commit ec1ae86 wrote the four libraries again from the same stored results. Our checks on them, run on 2026-12-21 beside other work:

| check | result |
| --- | --- |
| `checks/power_unseen`, on the libraries written by 2192b6e | 5,584 points of the four cells at four corners, worst 0.58 of its bound (a leakage state of sg13g2_dlhq_1 at mission_low), a pass; 1,234 of them at typ, worst 0.31 |
| `checks/power_unseen`, sg13g2_dfrbp_1 on the libraries written by ec1ae86 | 2,592 points of sg13g2_dfrbp_1 at four corners, worst 0.22 of its bound (the CLK rise in D & RESET_B & !Q at hot, 42.4 ps), a pass |
| `checks/kit_power` at typ | each cell's own median, output and hidden power: sg13g2_dfrbp_1 6.8 % and 15.3 %, sg13g2_lgcp_1 5.9 % and 6.2 %, sg13g2_dlhq_1 5.2 % and 11.3 %, sg13g2_dllrq_1 hidden 32.0 % (its output power, 110.3 %, is left out and listed); pooled for reading 5.9 % and 14.4 %; a pass. On the libraries written by 2192b6e the flip-flop's hidden median was 17.5 % |
| `checks/constraint_unseen`, on the libraries written by 2192b6e, whose constraint tables the rewrite keeps | 49 of 222 points beyond 5 % or 2 ps: 45 at cold and hot, all at the interior point (98.0 ps on the constrained pin, 807.6 ps on the related one), where those corners keep the kit's grid (worst 11.49 ps, 5.75 of its bound, the hold of a rising D of sg13g2_dfrbp_1 at cold); the setup of a falling D of sg13g2_dfrbp_1 at mission_low (7.73 ps, 2.91) and of a falling GATE of sg13g2_lgcp_1 at typ and mission_low (1.03 and 1.09). signoff/pending lists them under the release rebuild |
| `checks/design_power` | 26 cases at four corners, worst 3.52 % (the clock gate with its enable toggling every cycle, mission_low), a pass; the register with an sg13g2_dllrq_1 slave not run at typ, whose library holds that cell without output power |
| `checks/shift_register` | 8 gated cases at four corners, worst 4.11 % (1 data transition a cycle, hot), a pass; the tables over the events within 0.44 %. The 8 listed cases with the enable low one cycle in four read 11.22 to 12.51 % high at 0.25 and 29.54 to 30.53 % at 1, the tables over the events within 0.19 % (signoff/pending) |
| `signoff run signoff/cellcornerpower.toml` | SIGNOFF OPEN: liberty 64 of 72, the 8 failed being the `present` items of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 at each corner, which signoff/pending lists; reference passed; logic 20 of 20; arcs 523 of 523, every energy item of the flip-flop's new booking among them |

### Rebuilt for the committed samples

Run: `cellcornerpower build --jobs 7` on commit 7f0dc99, the default plan with round 1 of the constraint grids at cold and hot, on 2026-12-21 from 16:48 to 18:10 UTC (82.3 minutes, other work on the eighth core). 740 jobs, 21,582 ngspice runs, none from the cache, and a median of 6 runs over 1,787 constraint points. Typ and mission_low counted exactly the runs of the 8eaaf6d build above. Runs (of them constraint runs) by cell and corner:

| cell | typ | mission_low | cold | hot |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 1,749 (884) | 1,781 (918) | 1,731 (890) | 1,731 (880) |
| sg13g2_dlhq_1 | 995 (702) | 1,044 (736) | 986 (693) | 938 (647) |
| sg13g2_dllrq_1 | 1,519 (943) | 1,590 (1,008) | 1,484 (934) | 1,427 (882) |
| sg13g2_lgcp_1 | 1,152 (771) | 1,180 (803) | 1,146 (774) | 1,129 (753) |

`checks/constraint_unseen` on the libraries as built missed 15 of 222 points (below). Those tables were left out by commit e919720, whose `cellcornerpower write` wrote the libraries committed in `samples/`, and every check below ran on those files, one after another or side by side on the same 8 cores, with a CI run beside them from 18:58.

| check | result |
| --- | --- |
| `checks/constraint_unseen`, libraries as built | 15 of 222 points beyond 5 % or 2 ps, all at the first-interval point: the setup of a falling D of sg13g2_dfrbp_1 at mission_low, cold and hot (worst 7.73 ps, 2.91 of its bound, at mission_low), the setup of a falling GATE of sg13g2_lgcp_1 at typ, mission_low and cold, the setup and hold of a rising D of sg13g2_dllrq_1 at cold and hot, and pulse widths at cold and hot (sg13g2_dllrq_1's GATE_N at cold, 11.43 ps, 2.39 of its bound) |
| `checks/constraint_unseen`, the samples | 192 points, worst 1.00 of its bound (6.44 ps, the pulse width of a falling CLK of sg13g2_dfrbp_1 at typ), a pass; the 16 left-out tables searched again, each within a tenth of its listed figure |
| `checks/power_unseen` | 5,584 points of the four cells at four corners (output, hidden and leakage), worst 0.58 of its bound (the leakage state GATE & !D of sg13g2_dlhq_1 at mission_low), a pass |
| `checks/kit_power` at typ | each cell's own median, output and hidden power: sg13g2_dfrbp_1 6.8 % and 15.3 %, sg13g2_lgcp_1 5.9 % and 6.2 %, sg13g2_dlhq_1 5.2 % and 11.3 %, sg13g2_dllrq_1 hidden 32.0 % (its output power, 110.3 %, left out and listed), a pass |
| `checks/cold_leakage` | 34 states, 83.5 to 148.1 pW, within 6.5 % of the second method (!CLK & GATE of sg13g2_lgcp_1), a pass |
| `checks/mapping` | the register maps onto all four libraries |
| `checks/timed_paths` | four paths at typ, worst 0.93 % |
| `checks/shift_register` | 8 gated cases at four corners, worst 4.11 % (1 data transition a cycle, hot), a pass; the 8 listed cases with the enable low one cycle in four read 11.22 to 12.51 % high at 0.25 and 29.54 to 30.53 % at 1, the tables over the events within 0.19 % |
| `checks/design_power` | 26 cases at four corners, worst 3.52 % (the clock gate with its enable toggling every cycle, mission_low), a pass; the register with an sg13g2_dllrq_1 slave not run at typ |
| `checks/table1` | the absolute monitor 2.89 % off, the listed miss |
| `signoff run signoff/cellcornerpower.toml` | SIGNOFF OPEN: liberty 64 of 72, the 8 failed being the `present` items of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, which signoff/pending lists; reference passed; logic 20 of 20; arcs 508 of 508 |

### Rows remade for the committed samples

Run: `cellcornerpower remake CELL CORNER row` on the root of the build above, 2026-12-21 from 22:23 UTC, 8 workers, with `checks/constraint_unseen --every` on 6 workers beside it. The rows of the four arcs that take every side state or a refined load index ran again; the other rows and every other job of the build stand. The first pass (commit 1ac4045, 21.6 minutes) stopped on a RESET_B row of sg13g2_dfrbp_1 at cold whose window did not settle, which ran again at 4e05966 (5.4 minutes); round 2 of RESET_B to Q of sg13g2_dllrq_1 at typ and cold took 2 minutes more. Runs in the rows written:

| cell and arcs | typ | mission_low | cold | hot |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1, CLK to Q and RESET_B to Q (14 rows) | 546 | 536 | 542 | 530 |
| sg13g2_lgcp_1, CLK to GCLK (7 rows) | 240 | 234 | 238 | 236 |
| sg13g2_dllrq_1, RESET_B to Q (7 rows) | 142 | 116 | 141 | 116 |

| check | result |
| --- | --- |
| `checks/timing_between`, libraries of e919720 | 4,608 points in 28.5 minutes on 7 workers (44 calibrations and 88 jobs of 3,194 runs), 140 beyond 5 % or 2 ps in 41 tables, worst 3.53 of the bound (RESET_B to Q_N rise of sg13g2_dfrbp_1 at mission_low) |
| `checks/timing_between`, rows of round 1 | 4,992 points in 42.1 minutes on 8 workers beside the constraint search (3,622 runs), one table beyond, 1.01 of the bound; the three cold groups left out then passed but RESET_B to Q of sg13g2_dllrq_1 (1.42) |
| `checks/timing_between`, the samples | 5,352 points, worst 0.92 of the bound (GCLK fall slew of sg13g2_lgcp_1 at mission_low), a pass; the jobs of the unchanged tables came from the cache |
| `checks/constraint_unseen --every`, constraint tables of the samples | 954 points in 85.8 minutes on 6 workers at nice 5, beside the remake and the timing check; 243 beyond 5 % or 2 ps in 75 tables at every corner, worst 25.13 ps (11.96 of the bound) on the recovery of RESET_B of sg13g2_dllrq_1; the 16 left-out tables do not pass there |
| `checks/timed_paths` | four paths at typ, worst 1.89 % |
| `checks/mapping` | the register maps onto all four libraries |
| `checks/design_power` | 26 cases, worst 3.52 % |
| `checks/shift_register` | 8 gated cases at four corners, worst 4.11 % (1 data transition a cycle, hot), a pass; the 8 listed cases with the enable low one cycle in four read 11.22 to 12.30 % high at 0.25 and 29.54 to 30.33 % at 1, the tables over the events within 0.19 % |
| `signoff run signoff/cellcornerpower.toml` | SIGNOFF OPEN: liberty 64 of 72, the 8 failed being the `present` items of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1; reference passed; logic 20 of 20; arcs 530 of 530, the three cold timing groups among them |

### Constraint grids refined at every centre

Run: `cellcornerpower build --jobs 8` on commit f3f4e8c (round 2 of the constraint grids at every corner), the default plan, on 2026-12-22 from 03:14 UTC, on cores 2 to 7 from 03:16 beside a CI run on cores 0 and 1. Then `checks/constraint_unseen --every` on it, `cellcornerpower remake` of the four cells at the four corners, kinds calibration and constraint, with round 3 of `config/grids.toml`, and `checks/constraint_unseen --every` again. The samples come from these results, written with the left-out list of the commit that holds them.

| run | workers | minutes | jobs | ngspice runs | result |
| --- | --- | --- | --- | --- | --- |
| build, round 2 | 8 on 6 cores | 61.0 | 740, none cached | 28,808 | median 5 runs a point over 3,012 constraint points |
| `--every`, round 2 | 6 | 42.7 | 192 | | 1,698 centres, 192 beyond 5 % or 2 ps in 53 tables, worst 10.57 ps (5.29 of the bound, recovery of RESET_B of sg13g2_dllrq_1 at mission_low); every pulse width passes |
| remake, round 3 | 8 | 32.5 | 192, 12 cached | 23,075 | the calibrations gained the new slews, so most tables ran again; the 3,725 constraint points of the results took a median of 5 runs a point, the target |
| `--every`, round 3 | 8 | 41.5 | 192 | | 2,150 centres, 76 beyond in 36 tables, worst 16.40 ps (8.20, hold of a rising GATE of sg13g2_lgcp_1 at cold) |

On the libraries written with the 36 tables left out (the samples): `checks/constraint_unseen --seed 7`, a score, drew 152 points of the written tables in 4.2 minutes on 6 workers; one missed, the setup of a rising D of sg13g2_dllrq_1 at mission_low at 398.8 ps on D and 1,514.7 ps on GATE_N, 2.28 ps (1.10 of the bound), a table that passes at every centre after its third run. `checks/constraint_unseen` on its fixed list was stopped at 107 of 192 jobs for time, since its left-out tables are searched at every centre again behind calibrations of other slews and so missed the cache; `checks/mapping`, the register maps onto all four libraries; `checks/timed_paths`, four paths at typ, worst 1.89 %, once its falling path was reported unconstrained (the setup of a falling D of sg13g2_dfrbp_1 is left out at typ); `signoff run signoff/cellcornerpower.toml`, SIGNOFF OPEN: liberty 64 of 72, the 8 failed being the `present` items of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, which signoff/pending lists; reference passed; logic 20 of 20; arcs 510 of 510.

CI on the round-2 grids: `.ci/run` on a clean clone of f3f4e8c, an empty HOME, under `taskset -c 0,1`, 2026-12-22 from 03:16 UTC, beside the build above and then the first `--every` run. It ended after 3,976 s (66.3 minutes) with `CI: fail` on `checks/constraint_unseen`: 5 of 28 points beyond 5 % or 2 ps, all at 42.7 ps on the constrained pin and 225.0 ps on the related one, the interior point once round 2 split the related slew's first interval; the sample characterisation took 1,781 s. SIGNOFF PASS for both samples; its 366 constraint points took a median of 5 runs a point. The commits after it leave the tables that miss out and search the sample's four left-out typ tables at every centre in CI. Run: `.ci/run` on a clean clone of a9e774d, an empty HOME, under `taskset -c 2-7` (6 cores), on 2026-12-22 from 06:27 UTC, with a 2-core CI of the same commit on cores 0 and 1: `CI: pass` after 1,927 s (32.1 minutes), SIGNOFF PASS for both samples, `checks/constraint_unseen` 20 points, worst 1.00 of the bound, and the four left-out tables each at their listed figure; the sample characterisation took 707 s and the constraint check 420 s. The 2-core CI of a9e774d beside it, under `taskset -c 0,1`, passed after 4,684 s (78.1 minutes), over the 60 minutes of the specification (signoff/pending, `mission:figure:ci_time`).

### Reload across a reset with CLK high

Run: `cellcornerpower build --jobs 7` on the default plan, 2026-12-22 from 14:22 UTC, in a work tree of f26f537 holding the `cellcornerpower/cells.py` and cell descriptions of the commit after it (issue 45), beside other work on the eighth core. The writing stage stopped on the old booking of that tree; with the commit's `cellcornerpower/booking.py` and checks copied in (outside the cache key), `cellcornerpower write` wrote the libraries, then the checks ran on them.

| run | workers | minutes | jobs | ngspice runs | result |
| --- | --- | --- | --- | --- | --- |
| build | 7 | 55.4 | 740, none cached | 32,176 | 3,725 constraint points at a median of 5 runs a point; each library differs from the samples of f3f4e8c in 16 lines of sg13g2_dfrbp_1's power |
| `checks/power_unseen` | 6 | 12.7 | 774, 252 cached from a run stopped to take a fix of the check | | 5,584 points, worst 0.58 of the bound (leakage of sg13g2_dlhq_1 in GATE & !D at mission_low), a pass |
| `checks/sequence_power` | 1 | | 4 sequences, 2 drives, 4 corners | | 32 sequences, worst 0.13 of the bound (CLK low at the reset, mission_low), a pass |
| `checks/kit_power` | 6 | 0.8 | | | each cell's own median as before, a pass |
| `checks/shift_register`, `checks/design_power`, `checks/cold_leakage`, `checks/mapping`, `checks/timed_paths` | 1 each | 13.8, 4.4, 10.8, 0.0, 0.2 | | | reports as before, word for word; passes |
| `cellcornerpower weighted` | 6 | 0.2 | | | the four reports as before but for the line naming the run |
| `signoff run signoff/cellcornerpower.toml` | | 0.9 | | | SIGNOFF OPEN: liberty 64 of 72, the 8 failed being the `present` items of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1; reference passed; logic 20 of 20; arcs 510 of 510 |

On the samples written from it, 2026-12-22 from 17:13 UTC, beside a 2-core CI: `checks/power_unseen --seed 7` on sg13g2_dfrbp_1 at the four corners, a score, ran 308 jobs on 5 workers in about 10 minutes and drew 1,664 points, worst 0.22 of the bound (the hidden CLK rise in D & RESET_B & !Q at hot, 64.9 ps), none beyond; `checks/sequence_power` on the typ library alone ran its 8 sequences in 97 s on one core, worst 0.10 of the bound.

CI of this booking: `.ci/run` on a clean clone of 9c56eb2, an empty HOME, under `taskset -c 0,1`, 2026-12-22 from 17:13 UTC, with the seed draw above and then a 6-core CI of 2fb4227 (the same code, documents only) on the other cores: `CI: pass` after 4,316 s (71.9 minutes), over the 60 minutes of the specification (signoff/pending, `mission:figure:ci_time`); the sample characterisation took 1,956 s, `checks/constraint_unseen` 622 s and `checks/power_unseen` 1,189 s. The 6-core CI of 2fb4227 under `taskset -c 2-7`, from 17:27 UTC: `CI: pass` after 1,935 s (32.3 minutes), SIGNOFF PASS for both samples; the sample characterisation took 704 s, the constraint check 426 s and the power check 295 s.

## Full library

Not run. The estimate takes the counted runs of the release build above: a corner takes about 1,400 runs for sg13g2_dfrbp_1, 915 for sg13g2_lgcp_1, 855 for sg13g2_dlhq_1 and 1,300 for sg13g2_dllrq_1. sg13g2_dfrbp_2 is counted as sg13g2_dfrbp_1, and sg13g2_sdfbbp_1, with its 304 constraint searches at today's 7 runs a point, twice the table rows and hidden power on six pins, at about 3,300. That is about 9,200 runs a corner and 36,700 for the four corners. The release build's job time was 1.65 s a run (29,548 s for 17,869 runs, on 6 workers with other work beside them part of the time), so the full library would take about 2.1 hours on 8 workers at that rate, and less on a machine as fast as this one was in the morning (the benchmark row above ran 2.4 to 2.9 times faster at 05:11).
