# Sample libraries

Written by `cellcornerpower build` and `cellcornerpower write` on the default plan (`config/mission.toml`) in the release build of 2026-12-20 (commit 0787bd0; both latches at mission_low built again on fd61759, and the libraries written again on 53902e3 and after, which leave out the tables of design review C4 and L7), and by our own checks; kept here for reading. The build writes its own copies under `build/` and the checks read those. doc/performance.md gives the runs.

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1 at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | the four cells at mission_low |
| `sg13g2_seq_typ_1p20V_m55C.lib`, `.md` | the four cells at cold (model extrapolation) |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | the four cells at hot |
| `constraint_unseen.md` | the constraint check at 216 fixed off-grid points of the four written corners, after the four tables of design review L7 were left out |
| `mapping.md` | Yosys mapping onto the four libraries |
| `timed_paths.md` | four paths at typ, OpenSTA against ngspice |
| `latch_power.md` | report_power of an open sg13g2_dlhq_1 at typ against ngspice |
| `weighted_typ.md`, `weighted_mission_low.md`, `weighted_hot.md` | the weighted power reports of the earlier release build (commit d6817f4), laid out as Table 2 of the weighted-power paper |
| `power_unseen.md` | power at the midpoints of every interval and the leakage states of the CI sample, a run of 0a3ad3d's code |
| `power_unseen_mission_low_hot.md` | the same check on sg13g2_dfrbp_1 and sg13g2_lgcp_1 at mission_low and hot, from the earlier release build (1,080 points) |
| `leakage_cold.md` | every leakage state at cold against a second method, from the earlier release build's leakage jobs |
| `kit_power.md` | output and hidden power against the kit's shipped typ tables, a run of 0a3ad3d's code |
| `table1.md` | the paper's Table 1 on a plain capacitor load (commit 027e922) |
