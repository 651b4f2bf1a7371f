# Sample libraries

These files were written by `cellcornerpower build` and our own checks on the default plan (`config/mission.toml`), from the code of commit 027e922 in its CI run on 2 cores, on the development machine on 2026-12-20. They are kept here for reading; the build writes its own copies under `build/` and the checks read those.

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | sg13g2_dfrbp_1 at typ, and its report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | sg13g2_lgcp_1 at mission_low, and its report |
| `constraint_unseen.md` | the constraint check at its 30 fixed off-grid points |
| `power_unseen.md` | power at the midpoints of every interval and the leakage states, with histograms per arc class |
| `kit_power.md` | output power against the kit's shipped typ tables, like for like and raw |
| `table1.md` | the paper's Table 1 on a plain capacitor load |
