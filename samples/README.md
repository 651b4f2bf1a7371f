# Sample libraries

These files were written by `cellcornerpower build` and `python -m checks.constraint_unseen` on the default plan (`config/mission.toml`), from the code of commit 610b297 in its CI run on 2 cores, on the development machine on 2026-12-20. They are kept here for reading; the build writes its own copies under `build/` and the checks read those.

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | sg13g2_dfrbp_1 at typ, and its report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | sg13g2_lgcp_1 at mission_low, and its report |
| `constraint_unseen.md` | the constraint check at its 30 fixed off-grid points |
