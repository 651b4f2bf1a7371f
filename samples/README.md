# Sample libraries

Written by `cellcornerpower build` and `cellcornerpower write` on the default plan (`config/mission.toml`) in the release build of 2026-12-20 (commit 0787bd0; both latches at mission_low built again on fd61759, and the libraries written again on 53902e3 and after, which leave out the tables of design review C4 and L7), and by our own checks; kept here for reading. The build writes its own copies under `build/` and the checks read those. doc/performance.md gives the runs.

The release has not been built again since the repairs of the checks (commits from dbf74e9 on). So these libraries still list sg13g2_dlhq_1 and sg13g2_dllrq_1 under "Not held yet" in their header comment, which the writer no longer says, their constraint tables lie on the kit's 4 by 4 grid rather than the refined grids of `config/grids.toml`, and `constraint_unseen.md` was made at the old diagonal points. signoff/pending lists the release rebuild.

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1 at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | the four cells at mission_low |
| `sg13g2_seq_typ_1p20V_m55C.lib`, `.md` | the four cells at cold (model extrapolation) |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | the four cells at hot |
| `constraint_unseen.md` | the constraint check at 216 fixed off-grid points of the four written corners, after the four tables of design review L7 were left out |
| `mapping.md` | Yosys mapping onto the four libraries |
| `timed_paths.md` | four paths at typ, OpenSTA against ngspice |
| `shift_register.md` | report_power of the Yosys-mapped 4-bit register against ngspice at four corners, with the tables over the events beside it (`python -m checks.shift_register` on the release libraries written by ec1ae86, 2026-12-21) |
| `design_power.md` | the same for the latch registers and the clock gate alone (`python -m checks.design_power`, same libraries and day) |
| `weighted_typ.md`, `weighted_mission_low.md`, `weighted_cold.md`, `weighted_hot.md` | the weighted power reports of the four cells, laid out as Table 2 of the weighted-power paper |
| `power_unseen.md` | power at the midpoints of every interval and the leakage states of the CI sample (588 points), from the CI run of 53902e3 |
| `power_unseen_release.md` | the same check on the four cells at four corners, from the release build (3,826 points) |
| `leakage_cold.md` | the 34 leakage states of the four cells at cold against a second method |
| `kit_power.md` | output and hidden power against the kit's shipped typ tables, from the release build |
| `table1.md` | the paper's Table 1 on a plain capacitor load (commit 027e922) |
