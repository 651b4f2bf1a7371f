# Sample libraries

The four libraries come from the release build of commit 7f0dc99 (`cellcornerpower build` on the default plan, `config/mission.toml`, 2026-12-21: 21,582 ngspice runs on 7 workers). Its calibration, leakage, capacitance, hidden-power and constraint results stand. The delay and slew rows of the four arcs that take every side state or a refined load index (CLK to Q and RESET_B to Q of sg13g2_dfrbp_1, CLK to GCLK of sg13g2_lgcp_1, RESET_B to Q of sg13g2_dllrq_1) were remade at every corner by `cellcornerpower remake`: at commit 1ac4045, sg13g2_dfrbp_1 at cold at 4e05966, and RESET_B to Q of sg13g2_dllrq_1 at typ and cold with the round 2 of 0ce6738 (3,617 runs in the rows written). `cellcornerpower write` at 0ce6738 wrote the files. Their power, leakage and constraint groups and pin capacitances equal those of the e919720 files group for group, so the reports of `checks/constraint_unseen` (both lists), `checks/power_unseen`, `checks/kit_power` and `checks/cold_leakage`, made on those files, stand for these and were not run again; nor were the weighted reports and Table 1, which read no library. `checks/timing_between`, `checks/timed_paths`, `checks/mapping`, `checks/shift_register`, `checks/design_power` and the release signoff ran on exactly these files. `tests/test_samples.py` holds each library to the cell descriptions and to `config/left_out.toml`, and to direct runs at single points.

Each library holds sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1, with hidden power, output power per side state where the side states differ, and the constraint tables of the refined grids (`config/grids.toml`), less the parts that `config/left_out.toml` names. The mission's sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 are not built yet (signoff/pending).

| file | contents |
| --- | --- |
| `sg13g2_seq_typ_1p20V_25C.lib`, `.md` | the four cells at typ, and the corner report |
| `sg13g2_seq_typ_1p00V_25C.lib`, `.md` | the four cells at mission_low |
| `sg13g2_seq_typ_1p20V_m55C.lib`, `.md` | the four cells at cold (model extrapolation) |
| `sg13g2_seq_typ_1p20V_125C.lib`, `.md` | the four cells at hot |
| `constraint_unseen.md` | constraint tables searched afresh at two off-grid points each, and the left-out tables searched again |
| `constraint_every.md` | constraint tables searched afresh at the centre of every grid cell (`--every`), a failing run: 243 of 954 points beyond 5 % or 2 ps |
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
