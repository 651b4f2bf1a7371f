# Sample libraries

The four libraries come from the release build of commit f3f4e8c (`cellcornerpower build --jobs 8` on the default plan, `config/mission.toml`, 2026-12-22: 28,808 ngspice runs), whose calibration and constraint jobs ran again with round 3 of `config/grids.toml` (`cellcornerpower remake` of the four cells at the four corners, 23,075 runs); `cellcornerpower write` wrote them with the left-out list of the commit that holds them (doc/performance.md, Constraint grids refined at every centre). Their delay, slew, power and leakage groups and pin capacitances come from the build and differ from those of the samples before it (release build of 7f0dc99, rows remade at 0ce6738) by at most 0.44 % (0.12 ps of a 28 ps transition at hot), because the drivers' calibration gained the added slews. `checks/constraint_unseen --every`, `checks/mapping`, `checks/timed_paths` and the release signoff (SIGNOFF OPEN on the `present` items of the two cells not built yet) ran on these files (`constraint_every.md`, `mapping.md`, `timed_paths.md`; the last two came out as before, word for word). The fixed list of `checks/constraint_unseen` was started on them and stopped for time, since it searches the 36 left-out tables at every centre again; its points on the written tables are centres that the `--every` run searched, and CI runs it on the sample's typ tables. `checks/timing_between`, `checks/power_unseen`, `checks/kit_power`, `checks/cold_leakage`, `checks/shift_register`, `checks/design_power` and the weighted reports ran on the samples before them and were not run again (a `checks/timing_between --points every` run on the build was stopped at 74 of 132 jobs for time); their reports here are those runs'. `tests/test_samples.py` holds each library to the cell descriptions and to `config/left_out.toml`, and to direct runs at single points.

Each library holds sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1, with hidden power, output power per side state where the side states differ, and the constraint tables of the refined grids (`config/grids.toml`), less the parts that `config/left_out.toml` names. The mission's sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 are not built yet (signoff/pending).

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | the four cells at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | the four cells at mission_low |
| `sg13g2_seq_typ_1p20V_m55C.lib`, `.md` | the four cells at cold (model extrapolation) |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | the four cells at hot |
| `constraint_every.md` | constraint tables searched afresh at the centre of every grid cell (`--every`), written and left out: 76 of 2,150 points beyond 5 % or 2 ps, all in the 36 left-out tables |
| `timing_between.md` | delay and slew tables against every side state at the centre of every grid cell, the worst point of each table |
| `power_unseen.md` | power at the midpoints of every interval, every hidden-power state and every leakage state of the four cells at four corners |
| `kit_power.md` | output and hidden power against the kit's shipped typ tables |
| `leakage_cold.md` | the leakage states of the four cells at cold against a second method |
| `mapping.md` | Yosys mapping onto the four libraries |
| `timed_paths.md` | four paths at typ, OpenSTA against ngspice |
| `shift_register.md` | report_power of the Yosys-mapped 4-bit register against ngspice at four corners, with the tables over the events beside it |
| `design_power.md` | the same for the latch registers and the clock gate alone |
| `weighted_typ.md`, `weighted_mission_low.md`, `weighted_cold.md`, `weighted_hot.md` | the weighted power reports of the four cells, laid out as Table 2 of the weighted-power paper |
| `table1.md` | the paper's Table 1 on a plain capacitor load (this check reads no library) |
