# cellcornerpower

cellcornerpower characterises IHP sg13g2 sequential cells at supply and temperature corners that the kit does not ship. Every figure in its Liberty files comes from its own ngspice runs on the kit's transistor netlists, measured with charge monitors in the manner of the paper "Measuring the weighted power of CMOS latching circuits" (section 4). Nothing is taken from a shipped table.

The default plan, `config/mission.toml`, builds the flip-flop sg13g2_dfrbp_1, the clock gate sg13g2_lgcp_1 and the latches sg13g2_dlhq_1 and sg13g2_dllrq_1 at all four corners of `config/corners.toml`: `typ` (1.20 V, 25 C), `mission_low` (1.00 V, 25 C), `cold` (1.20 V, -55 C, model extrapolation) and `hot` (1.20 V, 125 C). CI builds a sample of it, `config/sample.toml`: one cell of each kind at typ (sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1), where they are timed and powered together, and sg13g2_lgcp_1 at mission_low. For CI's time the sample leaves out, by the `without` table of a plan entry, the clock gate's constraint tables; each part so left out stands in `signoff/pending`, and the release build makes them all. The other two flip-flops of the mission (sg13g2_dfrbp_2, sg13g2_sdfbbp_1) are planned and not built yet, each with a row in `signoff/pending`.

## Set-up

The simulator and the sign-off tools are the machine's own installs on PATH: ngspice 45 with libngspice, OpenSTA (`sta`), `yosys` and `signoff`. Debian's ngspice package is older and is not used. `tools/setup.sh` stops if one of them is not on PATH or if the loader does not know libngspice, and then installs the package and its test tools into `.venv`.

From the repository's root, set up and run the default build:

```
bash tools/setup.sh && .venv/bin/cellcornerpower build
```

Set up and run the tests:

```
bash tools/setup.sh && .venv/bin/pytest -q
```

The kit is fixed to ihp-sg13g2 in the folder that `PDK_ROOT` names. A `PDK` of another value in the shell is ignored, with a one-line note on stderr.

## Build

The libraries are written to `build/lib/CORNER/LIBRARY.lib` with a `report.md` beside each, and each job's measured figures to `build/results/CORNER/CELL/`. The default plan took 32,176 ngspice runs in the release build of the samples in `samples/` (740 jobs, 55.4 min on 7 workers, 2026-12-22; doc/performance.md, Reload across a reset with CLK high); doc/performance.md gives the runs by cell and corner of earlier builds and the CI stages. Results are cached in `build/cache` under a key of everything that ngspice receives and everything that measures its vectors, so a second build of the same plan runs no simulation.

| option of `build` | default | use |
| --- | --- | --- |
| `--plan FILE` | `config/mission.toml` | libraries to build, each a `[[library]]` with its `corner`, `cells` and an optional `without` table of parts (`constraints`, `hidden_power`) that a cell is built without |
| `--corners FILE` | `config/corners.toml` | corners that the plan names, each with section, process, vdd, temp and library name |
| `--jobs N` | cores this process may use (`taskset` is obeyed) | worker processes, one libngspice session each |
| `--root DIR` | the repository's root | folder that receives `build/` |
| `--no-cache` | off | runs every job and overwrites its cache entry |

The plan is checked against `cells/NAME.toml` and the corner file before any worker starts, and an unknown corner or cell is refused in one line. A plan of your own outside config/ may build cells `without` constraints or hidden power, and its library and report note the parts left out. The project's plans under config/ need a `signoff/pending` row for each such part, checked before any worker starts. A corner of another mission needs no change of code. It is added to a corner file of its own, named in a plan and built with `--corners FILE --plan PLAN`.

## Commands

| command | what it does |
| --- | --- |
| `.venv/bin/cellcornerpower build` | characterises the plan's cells at their corners and writes the libraries |
| `.venv/bin/cellcornerpower write` | rewrites the Liberty files and reports from stored results |
| `.venv/bin/cellcornerpower remake CELL CORNER KIND...` | runs some job kinds again from the stored inputs, stage by stage, then writes; CELL and CORNER take lists joined by commas, and a remade calibration reaches the jobs after it |
| `.venv/bin/python -m checks.constraint_unseen` | searches every constraint table afresh at two off-grid points (the first interval of the constrained slew with the second of the related, and the last interval of both, on the table's written index; `--every`, the release's list, the centre of every grid cell) and compares with the written library; every left-out table that the build made is searched at the same points, or at the centre of every grid cell where its gate in `config/left_out.toml` is the `--every` list, and the check fails when it passes or when its error lies more than a tenth from its figure in `config/left_out.toml` (`--seed N` draws random points instead, a score and not a gate, and does not search the left-out tables) |
| `.venv/bin/python -m checks.timing_between` | runs every side state of every arc between the index points of its delay and slew tables (`--points every`, the release's list: the geometric centre of every grid cell; `--points ci`: the first cell's and the last cell's) and compares the written tables, looked up at the slew measured at the pin and at the load, with the slowest side state at each point, within 5 % or 2 ps; a left-out timing group is run against the tables that the build's rows would write, and fails when it passes or when its error lies more than a tenth from its figure in `config/left_out.toml` (`--seed N` draws random points instead, a score and not a gate) |
| `.venv/bin/python -m checks.power_unseen` | compares every output power table at the geometric midpoints of its intervals, every hidden-power group that the cell description makes (less the parts that `config/left_out.toml` leaves out or the plan builds without) in each state its written `when` selects, and every leakage state, with separate decks that integrate the supply by `.measure integ`; a group missing from the library, or written where the description makes none, is a miss (`--seed N` draws random points instead, a score and not a gate) |
| `.venv/bin/python -m checks.kit_power` | each written cell's own median error of typ output power and of hidden power against the kit's shipped tables, at most 35 %, like for like: hidden power as the mean of rise and fall per `when` state, a one-output cell's output tables as booked, and sg13g2_dfrbp_1's events rerun with both outputs loaded and booked whole on each pin; the pooled median is printed for reading, and the shipped groups that contradict themselves are listed beside our values; a left-out part that the build makes is measured again by its cell's own median, and fails when it now passes or moved by more than a tenth from its `config/left_out.toml` figure (`--shipped FILE` names another shipped library) |
| `.venv/bin/cellcornerpower weighted` | the weighted switching experiment of every cell of the plan and `build/lib/CORNER/weighted.md`, laid out as Table 2 of the weighted-power paper (`--alpha`, `--taper`, `--diffusion`, `--stages`, `--period`) |
| `.venv/bin/python -m checks.mapping` | Yosys maps a 4-bit shift register onto every written library (flip-flops by `dfflibmap`, the enable by `clockgate` where the library holds a clock gate); a warning or an unmapped cell fails |
| `.venv/bin/python -m checks.timed_paths` | four whole paths at typ, from the clk port through sg13g2_lgcp_1 and a sg13g2_dfrbp_1 into the D of a second one, rising and falling at two loads: OpenSTA's arrival against ngspice on the same netlist, within 10 % |
| `.venv/bin/python -m checks.shift_register` | the 4-bit register of sg13g2_dfrbp_1 behind sg13g2_lgcp_1, mapped by Yosys onto each written library that holds both, run for 64 clock cycles in ngspice at 0.25 and at 1 data transition a cycle with the enable low for four of them: OpenSTA's report_power with the ports' activities set from the stimulus, against the cells' average supply power, within 10 %; beside it the library's tables summed over the edges that ngspice showed |
| `.venv/bin/python -m checks.design_power` | the same comparison on a register of two sg13g2_dlhq_1 on complementary clocks, one of sg13g2_dlhq_1 and sg13g2_dllrq_1 with its reset held, each at 0.25 and 1, and sg13g2_lgcp_1 alone with its enable held and toggling every eight cycles; a case whose cells a library does not hold whole (a cell missing, or written without output power) is printed as not run |
| `.venv/bin/python -m checks.sequence_power` | runs the closed input sequences of `config/sequences.toml` (a reset of sg13g2_dfrbp_1 with CLK high or low, D high or just fallen) in one ngspice deck each, at every corner of the plan and at each drive of the file, and holds the sum of the steps' supply energies to the library's booking of the same edges (the input group selected before each edge, the output groups of the outputs it moves, half of C V^2 an output edge), within 5 % of the ngspice energy or 0.5 fJ an edge |
| `.venv/bin/python -m checks.table1` | the paper's Table 1 on a plain capacitor load split to ground and supply, less the driver's own energy; with `--pending signoff/pending` a miss exits 1 only where its row states at least the measured error, and 3 beyond it |
| `.venv/bin/python -m checks.pending signoff/pending` | refuses a pending list with an unreadable row or a key given twice, a row whose key names one of our accuracy gates (kit median, kit_power, power_unseen, constraint_unseen, timing_between, timed_paths, report_power, shift_register, design_power), a `not built yet` row for a check that exists, and signoff's reference, wildcard and delay or slew items |
| `.venv/bin/python -m checks.left_out` | every entry of `config/left_out.toml` names a part that its cell description makes at a corner of `config/corners.toml`, and has its own row `mission:arc:CELL/CORNER/PART` in `signoff/pending` that states its error; a left-out row without its entry fails |
| `.venv/bin/cellcornerpower benchmark` | times one table row in the binding against the same decks run as `ngspice -b` processes, then searches two rows of a setup table with the first sample's search and today's, on one core (`--profile`: where the time of one table run and one constraint run goes) |
| `signoff run signoff/sample_typ.toml` | signs off the typ sample library |
| `signoff run signoff/sample_mission_low.toml` | signs off the mission_low sample library |
| `signoff run signoff/cellcornerpower.toml` | signs off the release: the four cells at every corner of the default plan |
| `.venv/bin/python -m checks.cold_leakage` | holds every leakage state at cold again for 100 us with a thousandth of the simulator's current tolerance, against the written figure within 10 % |

Each check exits 0 when it passes, 1 when it misses, with one `NAME: FAIL:` line for each missed point, and 2 with a `NAME: ERROR:` line when it cannot run (a missing file or tool, a garbled input, a crash).

`write` and `remake` take the same `--plan`, `--corners` and `--root` as `build`, and `remake` also takes `--jobs` and `--no-cache`. The kinds that `remake` runs again are `capacitance`, `scan`, `hidden`, `row` and `constraint`.

An arc that is measured but misses an accuracy gate is left out of its library by `config/left_out.toml`, and stands in `signoff/pending` with its error. Today that is the output power of sg13g2_dllrq_1 at typ (its own median 110.3 % against the shipped tables, where 35 % is allowed; design review L2) and 36 constraint tables that miss `checks/constraint_unseen --every` at the centre of a grid cell after the three rounds of refinement that the method allows (`config/grids.toml`; 10 at typ, 9 at mission_low, 10 at cold, 7 at hot). Each is written at the corners where it passes. A build in which a cell fails at a corner leaves that cell out of the corner's library, names it, and ends with exit 1.

Energy is booked for the way OpenSTA's report_power reads it: every input edge on its pin in every `when` state of a partition, an edge that moves an output at the energy of the same edge in a reference state named in the cell description, and the output table holding what the event draws beyond that, shared evenly between Q and Q_N where both switch (doc/method.md, section Booking of energy).

## Using the libraries in OpenSTA

Every corner's library holds the same cells under the same names, so read one library per corner: alone, or all of them under `define_corners` with `read_liberty -corner`, and name the corner in `report_power`. This script runs as shown in OpenSTA 3.1.0 from the repository's root on a `top.v` of one sg13g2_dfrbp_1 (ports clk, rst_n, d, q):

```tcl
define_corners typ mission_low
read_liberty -corner typ build/lib/typ/sg13g2_seq_typ_1p20V_25C.lib
read_liberty -corner mission_low build/lib/mission_low/sg13g2_seq_typ_1p00V_25C.lib
read_verilog top.v
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_power_activity -input -activity 0.25 -duty 0.5
set_power_activity -input_ports rst_n -activity 0 -duty 1
report_power -corner typ
report_power -corner mission_low
```

The figures below are report_power of that flip-flop, set up as above unless the line says otherwise, from OpenSTA 3.1.0 on the libraries then in `samples/` (the release build of commit 7f0dc99 with the rows remade at 1ac4045 to 0ce6738, 2026-12-21). On today's samples (samples/README.md) the typ and mission_low libraries alone and the three runs of the last item were run again on 2026-12-22: the same to the digit, but the flip-flop with rst_n at 0.25 a period, which now reads 2.683 uW, since the RESET_B groups of sg13g2_dfrbp_1 now book the master's reload across a reset (measurement method, section Hidden power). The other figures were not run again; the tables that they read are unchanged.

| libraries read | cell linked from | total power |
| --- | --- | --- |
| typ alone | typ | 2.700 uW |
| mission_low alone | mission_low | 1.863 uW |
| typ, then mission_low, no `define_corners` | typ | 1.863 uW |
| mission_low, then typ, no `define_corners` | mission_low | 2.700 uW |
| both under `define_corners`, `-corner typ` and `-corner mission_low` | each its own | 2.700 uW and 1.863 uW |

Read without `define_corners`, the netlist links to the first library and report_power takes every table, and the supply of the switching power, from the last one read. Reading both either way prints four warnings 1111 about the hold of sg13g2_dlhq_1, since mission_low leaves out its hold table of a falling D; the power figures are those of each library read alone.

- **Clock transition.** OpenSTA looks the clock pins' power up at the ideal clock's transition, so give it `set_clock_transition`; `set_input_transition` on the clock port counts only once the clock is propagated. With only the clock toggling, the flip-flop's internal power is 1.935 uW at a clock transition of 0.1 ns, still 1.935 uW with `set_input_transition 1.0` added on clk, and 2.467 uW at a clock transition of 1.0 ns; without `set_clock_transition` it is 2.015 uW, as at a set 0 ns, which lies below the tables' first index of 0.0186 ns (1.999 uW there). report_power keeps its figures after a later `set_clock_transition` in the same run until an activity is set again, so set transitions before the first report, or set the activities again.
- **Activities on ports.** `set_power_activity -input_ports P -activity A -duty D` gives A transitions a clock period (0.25 on the 10 ns clock reads back as 2.5e7 a second from `get_property [get_ports d] activity`) and D the time high. OpenSTA refuses activity on a clock port (warning 310) and takes the clock's from its waveform, 2 transitions a period at duty 0.5. A port given nothing is not quiet: it takes OpenSTA's default input activity, 0.1 a period at duty 0.5.
- **Registers in a loop.** OpenSTA's propagation does not find the activity of a register whose Q feeds back to its own D. One sg13g2_dfrbp_1, instance t, with Q_N wired to D toggles Q once a clock cycle, but OpenSTA settles Q at activity 0, duty 0, and reports 1.933 uW. Set the register's outputs with `set_power_activity -pins [get_pins {t/Q t/Q_N}] -activity 1 -duty 0.5`, which gives 5.130 uW. Set Q_N as well as Q: with Q alone, Q_N and D stay at 0 and the figure is 3.570 uW.
- **Behind a clock gate.** OpenSTA gives each register's Q the activity of its D whatever the gate lets through, and the gated clock d(CLK) P(GATE) + d(GATE) P(CLK) transitions, as if GATE could move it while CLK is high. On the 4-bit register of `checks/shift_register` at typ with its enable low one cycle in four, report_power reads 11.9 % high at 0.25 data transitions a cycle and 30.0 % at 1, where the library's tables summed over the same events are within 0.2 %; with the enable low in one burst of four cycles it reads 0.5 % high and 3.5 % low (signoff/pending, `mission:figure:gated_register_activity`).
- **A reset held high.** `set_power_activity -input` sets every input port but the clocks, the reset included. The flip-flop then sees rst_n at 0.25 a period and duty 0.5, so OpenSTA adds RESET_B events and weighs the flip-flop as held in reset half its time: 2.683 uW against 2.700 uW once `-input_ports rst_n -activity 0 -duty 1` is set (the two commands in either order gave the same on the samples before). The duty alone lowers it by 2.2 %: rst_n at activity 0 and duty 0.5 gives 2.640 uW, and the RESET_B events add 0.043 uW back.

## Sign-off

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.

| configuration | expected verdict | reason |
| --- | --- | --- |
| `signoff/sample_typ.toml` | SIGNOFF PASS | sg13g2_dfrbp_1, sg13g2_lgcp_1 and sg13g2_dlhq_1 at typ, with hidden power written, and five planted faults, all caught, in the CI run of 2026-12-21 on commit fa71473 (arcs 92 of 92, the energy items of Q and Q_N among them since the clock event is split evenly between them). |
| `signoff/sample_mission_low.toml` | SIGNOFF PASS | Every check of sg13g2_lgcp_1 at mission_low passes, the planted wrong-`when` fault included, so no signoff row is pending. The CI sample builds it without constraint tables, which signoff notes. |
| `signoff/cellcornerpower.toml` | SIGNOFF OPEN | The release configuration: the four cells at every corner, and the mission's two flip-flops not built yet, whose missing entries stand in `signoff/pending` by name. Signoff notes the parts that the libraries leave out (signoff/pending lists them with their errors). Run by `bash tools/release.sh`. On the libraries in `samples/` (samples/README.md, 2026-12-21): SIGNOFF OPEN, liberty open only on the 8 `present` items of the two cells not built yet, reference passed, logic 20 of 20, arcs 530 of 530. |

## Tools

| tool | use |
| --- | --- |
| Python 3.11 with numpy, scipy, jinja2, liberty-parser, pytest | the package, installed by `tools/setup.sh` into `.venv` |
| ngspice 45 with libngspice, on PATH | every simulation, through ctypes |
| OpenSTA (`sta`) and Yosys, on PATH | read the written Liberty in sign-off |
| `signoff`, on PATH | the project's sign-off of the written libraries |

InSpice is not used. Its job here is only to hand decks to libngspice and read vectors back, which takes a ctypes binding of under 200 lines (`cellcornerpower/ngspice.py`) with no further dependency.

## Layout

| path | contents |
| --- | --- |
| `cellcornerpower/` | kit and corner set-up, libngspice binding, experiments, measurement, Liberty writer, command line |
| `templates/` | SPICE deck templates and the Liberty template (jinja2) |
| `cells/` | one description per cell: pins, functions, arcs with their side states, hidden-power and leakage states, the weighted experiment |
| `config/` | corners, the default plan, the CI sample, the index points added to the kit's grids (`grids.toml`) and the arcs left out of the libraries |
| `checks/` | our own checks, and in `checks/designs/` the Verilog of the mapping and timed-path designs |
| `tools/` | set-up, the release run (`release.sh`) and the comparison of two builds' constraint values |
| `signoff/` | sign-off configurations, their locked limits and the pending list |
| `doc/` | method, performance and the design review |
| `samples/` | the libraries of the release build and the reports of our checks, as they were written (`samples/README.md`) |

The method is described in `doc/method.md`, the measured budgets in `doc/performance.md`, and the review findings with their covering tests in `doc/design_review.rst`.
