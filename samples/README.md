# Sample libraries

The four libraries come from the release build of the commit that holds them (`cellcornerpower build --jobs 7` on the default plan, `config/mission.toml`, 2026-12-22 from 14:22 UTC: 740 jobs, none from the cache, 32,176 ngspice runs, 55.4 minutes), on the grids of `config/grids.toml` with round 3. The build ran in a work tree of f26f537 that held this commit's `cellcornerpower/cells.py` and cell descriptions; its writing stage stopped on the booking of that tree, and `cellcornerpower write` wrote the libraries once this commit's `cellcornerpower/booking.py`, which is outside the cache key, was in place (doc/performance.md, Reload across a reset with CLK high). Each library differs from the samples before it (release build of f3f4e8c with round 3 remade) in 16 lines, all in the power of sg13g2_dfrbp_1: the hidden power of RESET_B in !Q & CLK & D, whose rise now carries the master's reload and whose fall gives it back, and the output power of Q and Q_N related to RESET_B in the side state CLK & !D, which gives back the reload that the reset clears. Every other value is the same as before, the delay, slew, constraint and leakage tables and the pin capacitances among them. On these files ran `checks/power_unseen`, `checks/sequence_power`, `checks/kit_power`, `checks/cold_leakage`, `checks/shift_register`, `checks/design_power`, the weighted reports, `checks/mapping`, `checks/timed_paths` and the release signoff (SIGNOFF OPEN on the `present` items of the two cells not built yet); every check passed, and the reports here are those runs'. The reports of `checks/kit_power`, `checks/cold_leakage`, `checks/shift_register`, `checks/design_power`, `checks/mapping` and `checks/timed_paths` came out as before, word for word, and the weighted reports but for their line naming the run. `constraint_every.md` is the `--every` run on the samples before these, whose constraint tables these hold unchanged; `checks/timing_between` ran on the samples before those (release build of 7f0dc99, rows remade at 0ce6738), whose delay and slew tables differ from these by at most 0.44 % (0.12 ps of a 28 ps transition at hot), and was not run again. `tests/test_samples.py` holds each library to the cell descriptions and to `config/left_out.toml`, to direct runs at single points, and to the closed sequence of a reset while CLK is high at typ.

Each library holds sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1, with hidden power, output power per side state where the side states differ, and the constraint tables of the refined grids (`config/grids.toml`), less the parts that `config/left_out.toml` names. The mission's sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 are not built yet (signoff/pending).

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | the four cells at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | the four cells at mission_low |
| `sg13g2_seq_typ_1p20V_m55C.lib`, `.md` | the four cells at cold (model extrapolation) |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | the four cells at hot |
| `constraint_every.md` | constraint tables searched afresh at the centre of every grid cell (`--every`), written and left out: 76 of 2,150 points beyond 5 % or 2 ps, all in the 36 left-out tables |
| `timing_between.md` | delay and slew tables against every side state at the centre of every grid cell, the worst point of each table |
| `sequence_power.md` | closed sequences of sg13g2_dfrbp_1 across a reset with CLK high or low, at two drives and four corners, ngspice against the library's booking of the same edges |
| `power_unseen.md` | power at the midpoints of every interval, every hidden-power state and every leakage state of the four cells at four corners |
| `kit_power.md` | output and hidden power against the kit's shipped typ tables |
| `leakage_cold.md` | the leakage states of the four cells at cold against a second method |
| `mapping.md` | Yosys mapping onto the four libraries |
| `timed_paths.md` | four paths at typ, OpenSTA against ngspice |
| `shift_register.md` | report_power of the Yosys-mapped 4-bit register against ngspice at four corners, with the tables over the events beside it |
| `design_power.md` | the same for the latch registers and the clock gate alone |
| `weighted_typ.md`, `weighted_mission_low.md`, `weighted_cold.md`, `weighted_hot.md` | the weighted power reports of the four cells, laid out as Table 2 of the weighted-power paper |
| `table1.md` | the paper's Table 1 on a plain capacitor load (this check reads no library) |
