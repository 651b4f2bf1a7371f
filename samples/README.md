# Sample libraries

Written by `cellcornerpower build` on the default plan (`config/mission.toml`) in the release build of 2026-12-20 (commits d6817f4 to b16e874, which change no measurement), and by our own checks; kept here for reading. The build writes its own copies under `build/` and the checks read those. Both cells failed at cold, so no cold library was written (signoff/pending).

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | sg13g2_dfrbp_1 and sg13g2_lgcp_1 at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | both cells at mission_low |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | both cells at hot |
| `weighted_typ.md`, `weighted_mission_low.md`, `weighted_hot.md` | the weighted power reports, laid out as Table 2 of the weighted-power paper |
| `constraint_unseen.md` | the constraint check at 90 fixed off-grid points of the three written corners |
| `mapping.md` | Yosys mapping onto the three libraries |
| `power_unseen.md` | power at the midpoints of every interval and the leakage states of the CI sample (both cells at typ, sg13g2_lgcp_1 at mission_low), a run of 0a3ad3d's code |
| `power_unseen_mission_low_hot.md` | the same check on both cells at mission_low and hot, from the release build (1,080 points) |
| `leakage_cold.md` | every leakage state at cold against a second method, from the release build's leakage jobs |
| `kit_power.md` | output and hidden power against the kit's shipped typ tables, a run of 0a3ad3d's code |
| `timed_paths.md` | four paths at typ, OpenSTA against ngspice |
| `table1.md` | the paper's Table 1 on a plain capacitor load (commit 027e922) |
