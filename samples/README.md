# Sample libraries

The four libraries come from the release build of commit 7f0dc99 (`cellcornerpower build` on the default plan, `config/mission.toml`, 2026-12-21: 21,582 ngspice runs on 7 workers). `cellcornerpower write` on commit e919720 wrote them from its stored results, leaving out the 15 constraint tables that `checks/constraint_unseen` missed on that build; the measurement and writer code is the same in both commits. Every check report below was made on exactly these files, by the commands of `tools/release.sh` run on commit e919720, one after another or side by side. `tests/test_samples.py` holds each library to the cell descriptions and to `config/left_out.toml`.

Each library holds sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1, with hidden power, output power per side state where the side states differ, and the constraint tables of the refined grids (`config/grids.toml`), less the parts that `config/left_out.toml` names. The mission's sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 are not built yet (signoff/pending).

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | the four cells at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | the four cells at mission_low |
| `sg13g2_seq_typ_1p20V_m55C.lib`, `.md` | the four cells at cold (model extrapolation) |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | the four cells at hot |
| `constraint_unseen.md` | constraint tables searched afresh at two off-grid points each, and the left-out tables searched again |
| `power_unseen.md` | power at the midpoints of every interval, every hidden-power state and every leakage state of the four cells at four corners |
| `kit_power.md` | output and hidden power against the kit's shipped typ tables |
| `leakage_cold.md` | the leakage states of the four cells at cold against a second method |
| `mapping.md` | Yosys mapping onto the four libraries |
| `timed_paths.md` | four paths at typ, OpenSTA against ngspice |
| `shift_register.md` | report_power of the Yosys-mapped 4-bit register against ngspice at four corners, with the tables over the events beside it |
| `design_power.md` | the same for the latch registers and the clock gate alone |
| `weighted_typ.md`, `weighted_mission_low.md`, `weighted_cold.md`, `weighted_hot.md` | the weighted power reports of the four cells, laid out as Table 2 of the weighted-power paper |
| `table1.md` | the paper's Table 1 on a plain capacitor load (this check reads no library) |
