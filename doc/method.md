# Measurement method

Every figure in the library comes from a transient of the cell driven by real sg13g2 buffers. Charge monitors in the supply and in each input branch are integrated by the simulator, and the energy and capacitance are read from their change over windows between stimulus edges. Delay and slew are read from the same runs at the kit's thresholds. The figures quoted below were measured in trial runs during development on the kit's typ corner.

## Monitors and windows

Each deck has the following monitors.

| Element | Placement | Reads |
|---|---|---|
| `Vp` | 0 V source in series with the cell's VDD | supply current |
| `Fp`, `Cq_vdd` | gain-1 current-controlled source into a 1 fF capacitor, `.ic` at 0 V | supply charge, 1 V per fC |
| `Vin_PIN` | 0 V source in each input branch, between driver and pin | input current |
| `BPIN`, `Cq_PIN` | B source of `0.5*abs(i(Vin_PIN))` into a 1 fF capacitor, `.ic` at 0 V | half the absolute input charge |

The windows tile the experiment, each running from one stimulus edge to the next, so no charge falls between two windows. The energy of a window is

E = VDD ΔQ − P_leak T − Σ C_L VDD ΔV_L

where ΔQ is the change of the supply integrator, P_leak is the leakage power of the state the window ends in and T is the window length. The last term is taken over every load whose voltage rises in the window. A falling load returns its charge to ground, not to the supply, and is not subtracted.

At the end of every window we check that the run has settled. Every output must be within 0.1 % of a rail, and the supply current must have fallen to within 1 % of its peak above leakage, or to within 10 nA of it: a quiet window's peak is a few hundred nA, the solver's current at a window's end is itself off by some nA, and a 10 nA tail carries at most 0.1 fJ into the next window. If a window fails, the spacing of the stimulus is doubled once and the run repeated. A second failure is a failed run.

## Drivers

The drivers are real sg13g2 buffers on a ladder of rungs. Strong rungs get pre-drivers so that they see a real edge, not the ideal source.

| Rung | Pre-drivers |
|---|---|
| sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_4 | none |
| sg13g2_buf_8, sg13g2_buf_16 | sg13g2_buf_4 |
| 2 and 4 sg13g2_buf_16 in parallel | sg13g2_buf_4, sg13g2_buf_16 |

A shaping capacitor is placed at the rung's output, ahead of the sensing source. Each edge sense of each pin is calibrated on its own, and a driver's delay is taken from the source edge to the pin's crossing of the library's input threshold. We take the weakest rung whose bare slew reaches the target, then find the shaping capacitor by the secant method until the slew is within 1 % or 0.5 ps of the target, whichever is larger, in at most 12 runs. A target that no rung can reach takes the fastest reachable slew and is marked as such.

The `normalized_driver_waveform` groups are recorded from the calibration runs at 25 voltage points. The measured edge settles into the rails slowly, so 0.2 % and 99.8 % of the swing stand for 0 and 1. Every input pin gets its own rise and fall waveform, measured at that pin behind its own calibrated driver, and references them through `driver_waveform_rise` and `driver_waveform_fall`. The normalized voltage of a fall waveform is the share of the swing already travelled.

## Time step and simulator options

We use `method=gear chgtol=1e-17 trtol=1`, and signoff gets the same options. Every run has a 50 ps largest time step, and the error control places the steps on the edges. On rows 0 and 6 of the CLK to Q table of sg13g2_dfrbp_1 at typ this gave delays within 0.7 ps and slews within 0.7 % of a run whose largest step was a third of its fastest edge, in 60 % and 85 % of the time.

The kit's defaults are not good enough for these cells, and the trial runs during development on sg13g2_dfrbp_1 at typ show why. With the default charge tolerance (1e-14 C, several times the charge of a whole internal node) the error control lets the step run across fast edges, and the delays and slews then follow the largest step.

| options | largest step | CLK to Q fall, 18.6 ps, 1 fF (run time) | Q rise slew, 96.6 ps, 64.8 fF (run time) |
|---|---|---|---|
| gear | 50 ps | 182.4 ps (0.9 s) | not run |
| gear | 1.5 ps | 163.3 ps (5.0 s) | 267.3 ps (10.8 s) |
| gear, chgtol=1e-17, trtol=1 | 50 ps | 163.4 ps (2.5 s) | 268.7 ps (2.5 s) |

The trapezoidal rule, the kit's default method, fails in static holds. In the state CLK=1, D=1, RESET_B=0 the supply current after the lead-in decays slowly while stack nodes charge through subthreshold current.

| Time after lead-in | Supply power (gear) |
|---|---|
| 4 ns | 22.3 nW |
| 60 ns | 1.20 nW |
| 1 us | 0.46 nW |
| 10 us | 0.42 nW |

With the trapezoidal rule, holds of this state run with a 1 ns, a 200 ps and a 50 ps largest step gave microwatts of supply current. With gear the current decays smoothly, and the time step can grow in the hold. Leakage is therefore the mean supply current over the last nanosecond of a 10 us static hold, with a 2 ns largest step.

## Leakage

`leakage_power` is the power of every source of the cell in a static hold: the supply (VDD times the current in `Vp`) and the DC power delivered into each input pin (the pin voltage times the current in its `Vin_PIN`). `cell_leakage_power` is the mean of the states. Inputs drive gates only, so the input terms are small and never negative, but they grow with supply and temperature. The energy windows subtract only the supply part, because only the supply is integrated there.

Each `when` state of `leakage_power` is set by a lead-in transient, never by a bare operating point, because an operating point can land in a metastable state. After the hold, every output and every listed storage node must be within 1 % of VDD of a rail, and the output levels together with the held inputs must satisfy the state's `when` string. A state that fails either check is a failed run. `tests/test_state.py` compares one state with a sum of V times I over the supply and every input branch of a second run of the same hold.

## Output levels against the function

Every switching run is checked against the cell's own function. The `ff`, `latch` or `statetable` group of the description is stepped through the sequence (clear and preset first, then the clock edge, the open latch or the matching statetable row), and each output level that it predicts is compared with the measured level at every window's end. The state is unknown until a lead-in sets it, and every output with a function must be known from the first measured window on. A lead-in that loses its clock edge therefore fails the run instead of booking the figure under another state.

## Booking of energy

The library is booked for the way OpenSTA reads it (`power/Power.cc`, `findInputInternalPower` and `findOutputInternalPower`): it uses only the mean of a group's rise and fall tables, weighs an input group by the probability of its `when` with the pins taken as independent, and adds the internal power of every output pin. `cellcornerpower/booking.py` turns the measured windows into tables:

| group | holds |
|---|---|
| input group, a measured edge | the edge's own window |
| input group, an edge that moves an output (`output`) or cannot occur (`none`) in its state | the same edge at the same slew in the state's reference state |
| output group of a one-output arc | the event's window less the reference energy of the related pin's edge at the row's slew |
| output group of Q and Q_N of sg13g2_dfrbp_1 | each half of the event with both outputs at 1 fF, less half the reference energy, plus what its own load adds (the event with that output at the index load, less the same at 1 fF) |

Each output edge's reference is found from the arc's sequence: the levels before the edge select one hidden-power state of the related pin, whose `reference` names it. The CLK rise of sg13g2_dfrbp_1 takes D & RESET_B & Q for a rising Q and !D & RESET_B & !Q for a falling one, so a reference taken from the wrong edge shows as a shift of 5 fJ and more in every row. An output table more negative than the power bound of `checks/power_unseen` (5 % of the event or 0.5 fJ) would mean a wrong reference, and the writer refuses it. A library that leaves a cell's hidden power out writes its output tables as whole events, the event once on the booked output, since no input group would carry the reference.

At typ on the CI sample of 90c95c5 the CLK to Q tables of sg13g2_dfrbp_1 hold 8.8 to 10.2 fJ on each output, and signoff's energy items on both Q and Q_N pass (`signoff run signoff/sample_typ.toml --only arcs`, 92 of 92 items).

## Hidden power

An input edge that leaves every output unchanged still draws energy from the supply: the input stage switches, and a transparent latch takes the new level. The cell description lists, for each input pin, `when` states that partition the cell's states. Each is set by its own lead-in and has steps that make the pin's rise, its fall, or both, in that state. `tests/test_hidden.py` checks every pin's states against all levels of the inputs and the stored state, unreachable ones included, so that each satisfies exactly one.

| pin | states (`when`) |
|---|---|
| CLK of sg13g2_dfrbp_1 | D & RESET_B & Q, !D & RESET_B & !Q, D & !RESET_B, !D & !RESET_B, D & RESET_B & !Q, !D & RESET_B & Q |
| D of sg13g2_dfrbp_1 | CLK & RESET_B & Q, CLK & RESET_B & !Q, !CLK & RESET_B & Q, !CLK & RESET_B & !Q, CLK & !RESET_B, !CLK & !RESET_B |
| RESET_B of sg13g2_dfrbp_1 | !Q & CLK & D, !Q & CLK & !D, !Q & !CLK & D, !Q & !CLK & !D, Q |
| CLK of sg13g2_lgcp_1 | !GATE & !GCLK, GATE & !GCLK, GCLK |
| GATE of sg13g2_lgcp_1 | !CLK, CLK & GCLK, CLK & !GCLK |

An edge that moves an output in its state (the CLK rise of sg13g2_dfrbp_1 with D other than Q, the RESET_B fall with Q high, the CLK rise of sg13g2_lgcp_1 with GATE high) and an edge that cannot happen in its state (a RESET_B rise with Q high) are not run. Their groups hold the energy of the same edge in the state's reference state, never zero, so that every state of a pin carries about the same energy and OpenSTA's state weights matter little. No group without `when` is written.

Each measured edge gets its own run per index slew, with the pin's calibrated driver for that sense, trimmed in the run as the table rows are, and the outputs at 1 fF. The energy is that of the window of the edge, by the formula above. Before the edge, the input levels and the measured output levels must satisfy the state's `when` string, and no output may move in the window, or the run fails.

These edges draw a peak of a few hundred nA at the slowest slews, and their current above leakage then falls slowly: on D of sg13g2_dfrbp_1 in reset with CLK high, behind the 2.507 ns driver, 1 to 7 nA were left after 8 to 16 ns. One per cent of such a peak is a few nA, so the settle rule of these windows also accepts an end current within 10 nA of leakage. Such a tail carries at most 0.1 fJ into an 8 ns window, a fifth of the 0.5 fJ bound of `checks/power_unseen`.

Each booked sense also names its reference state (`reference` in the description): a state of the same pin's partition, measured for that sense, in which the same edge moves no output and changes no stored level, and which differs from the event's state in the fewest levels. Loading a cell refuses a booked sense without one, and a reference that is not measured, moves an output or the stored level by the cell's Liberty group, or lies farther than another admissible state. The Liberty group shows one stored level, so the check cannot see a flip-flop's master latch. For RESET_B of sg13g2_dfrbp_1 the reference is `!Q & CLK & D`, where the master already holds the 0 that reset forces, as the kit netlist shows.

Energy that an edge causes at a later edge is booked on the causing edge (`caused` on a hidden state, `causes` on a side state of an arc), and an edge that clears such pending energy before it is drawn gives it back (`clears` on a side state of an arc). GATE of sg13g2_lgcp_1 rising while CLK is high leaves the latch at 0 until the CLK fall reloads it; the CLK fall in GATE & !GCLK therefore holds its reference, !GATE & !GCLK, and the rest of its window goes on the GATE rise in CLK & !GCLK. A GATE fall while CLK is high makes the CLK fall reload 0, the extra of the arc's second side state over the steady one at the smallest load, which goes on the GATE fall in CLK & GCLK. The other edge of GATE in the same state can only come before the CLK fall and cancels the pending reload, so it gives the same energy back. signoff's energy item for GATE pulses GATE in one state with CLK held high, where no reload happens: with the reload on the causing edge alone, the CLK & !GCLK group held 8.16 fJ against signoff's 0.05 fJ at 18.6 ps and failed (trial on the CI sample of 90c95c5); with the energy given back by the cancelling edge all 92 arcs items passed. OpenSTA takes the mean of rise and fall, so it does not count the reload of an enable that changes while CLK is high.

The master of sg13g2_dfrbp_1 is booked the same way. With CLK and RESET_B high the master holds Q, and the CLK fall reloads it when D differs from Q: 19.99 fJ in D & RESET_B & !Q against 12.36 fJ with D like Q, at 18.6 ps at typ. OpenSTA weighs the states of D unlike Q at a half, as if D and Q were independent, while in a register a reload is pending only after an edge that left D unlike Q, and the shift register read 22.3 % high at 0.25 data transitions a cycle with the reload held in the CLK group (first run of `checks/shift_register`, typ release library of 2192b6e). So the CLK fall in D & RESET_B & !Q and !D & RESET_B & Q holds its reference, the same edge with D like Q, and the reload goes on each edge that makes it pending: the D rise in CLK & RESET_B & !Q, the D fall in CLK & RESET_B & Q, and the rise of RESET_B in !Q & CLK & D, since a reset while CLK is high clears the master and its release with D high leaves the master at 0. The other edge of each of these states gives the reload back, and so does the RESET_B fall while CLK is high with D low and Q high, which clears the master before it could reload 0: that side state of RESET_B to Q (`clears` on its variant) writes its output groups as the event less its reference and less the reload, shared evenly between Q and Q_N. The description shows no master, so the CLK fall's own state would be its nearest reference; loading a cell takes no caused edge's own state as its reference.

## Pin capacitance

The `capacitance` of a pin is the change of its 0.5-scaled input integrator over a whole rise and fall cycle, divided by VDD. Each edge alone gives half the absolute charge, so `rise_capacitance` and `fall_capacitance` are twice the integrator's change over the edge window, divided by VDD. The outputs are held during these runs, and a run in which an output switches is refused.

Each edge is driven by the pin's calibrated driver for that sense at the fifth index slew (640.8 ps). A driver's output first moves against the edge, by feedthrough of its own input, and the absolute monitor counts that charge twice. On a plain 10 fF capacitor a bare sg13g2_buf_2 read 11.2 fF, and calibrated drivers read 10.53 fF at 96.6 ps, 10.16 fF at 329.4 ps and 10.06 fF at 640.8 ps.

## Side states

Some arcs can be driven with several side-state sequences, for example RESET_B to Q of sg13g2_dfrbp_1 with CLK and D at either level. A row runs every side state at every load, and each entry of a delay or transition table is the largest that any side state gives at that entry, so a table without `when` never times the arc faster than a state that the reset can meet. At mission_low, with RESET_B falling at 2,513 ps on the pin and 1 fF on both outputs, Q_N rises after 865 ps with CLK low and 1,068 ps with CLK high, so the side state that is slowest changes across a table. `checks/timing_between` runs every side state between the index points and holds each point to the slowest of them.

Power is measured in every side state: a row runs every variant, and each variant names its side state (`when`). The output power group holds the steady variant (`steady`, the first unless named), in which no other input moved since the related pin's last edge, where the others' events lie within the power bound of it. Where one does not, the writer makes a group per side state with `when` set to the side state and the related pin's level after the edge, if OpenSTA weighs that `when` (an output whose function does not name the related pin), else keeps the steady group and books the variant's extra on the edge that the description names (`causes`). At typ on the CI sample of 90c95c5:

| arc | side states | event at the fourth slew and load (fJ) | written |
|---|---|---|---|
| RESET_B to Q of sg13g2_dfrbp_1 | !CLK & D, CLK & D, !CLK & !D, CLK & !D | 33.9, 34.2, 23.2, 31.2 | a group per side state on Q and Q_N |
| CLK to GCLK of sg13g2_lgcp_1, GCLK fall | GATE (steady), !GATE | 18.3, 29.0 | steady group; the reload on GATE's fall in CLK & GCLK |
| CLK to GCLK of sg13g2_lgcp_1, GCLK rise | GATE, !GATE | 11.3, 11.3 | steady group |

OpenSTA weighs the `when` of such a group by its probability from the pins' duties (`tests/test_booking.py`, OpenSTA 3.1.0 on a library written from made-up RESET_B groups of 60 to 90 fJ: the weights it applied were 0.810, 0.090, 0.090 and 0.010, the probabilities of the four side states, and the instance's internal power matched that weighting to 1 pW in 3.62 uW). With RESET_B held high the groups, whose `when` holds !RESET_B, take almost none of Q's transitions, which then go to the CLK group.

## Slew at the pin in the arc runs

The drivers are calibrated with the outputs held, but a switching cell loads its pin differently (the Miller charge of the first stage). In the first sample the CLK rise of sg13g2_lgcp_1 at mission_low reached the pin 2.2 % slow at the 96.6 ps index, against the 1 % calibration tolerance. Each row of a table therefore starts with a run at the smallest load, and where the pin slew misses the index slew by more than 1 % or 0.5 ps, the shaping capacitor is trimmed by secant steps (at most 6) in that run's own sequence. The trimmed driver serves every load of the row, except a load whose output pulls the pin's edge past the tolerance again: there the driver is trimmed once more, from the row's capacitor, in that load's own run (at cold the CLK fall of sg13g2_lgcp_1 reached the pin 1.02 % slow at a larger load of row 3). The pin slew of every measured edge is recorded, a run whose edge still misses the tolerance fails, and the corner report gives the worst deviation per table with the number of trims. Where the index slew is out of reach of the ladder, the table is indexed by the slew measured at the pin in the arc run. The driver waveforms of the library are the calibration's.

## Constraints

Each constraint point is a search on the time offset of one edge. The cell description lists, for every table and edge sense, a lead-in that sets the state, the step whose edge the search moves, the step whose edge starts the watched interval, the output watched and what it must do.

| table | moved edge | watched | criterion |
|---|---|---|---|
| setup, recovery | constrained pin, before the clock | output edge after the clock | delay within 10 % of its relaxed value, final level right |
| hold of a flip-flop, hold of the gate's enable (disable) | constrained pin, after the clock | output edge after the clock | as above |
| removal, setup and hold of a disabled gate | constrained pin | output that must hold its rail | peak disturbance at most 10 % of VDD |
| minimum pulse width of CLK and RESET_B | second edge of the pulse | output after the pulse | as setup, or a gate pulse that must reach 90 % of VDD |
| setup and recovery of a latch | D or RESET_B, before the closing edge | output edge after the moved edge's own crossing | delay within 10 % of its relaxed value, final level right |
| hold and removal of a latch | D or RESET_B, after the closing edge | output that must hold its rail | peak disturbance at most 10 % of VDD, final level right |
| minimum pulse width of a latch's enable and clear | second edge of the pulse | output edge after the first | as setup |

The search runs on the pin-level value (the offset between the two pins' 50 % crossings, or the width of the pulse at 50 %). A delay criterion needs the relaxed delay, which comes from one run at the relaxed end of the range and is shared along the edge that the watched interval starts from: by the points of a column where that is the related (clock) edge, by the points of a row where it is the moved edge itself, as for a latch's setup (design review L1). The range is 0.3 ns plus 0.75 times the sum of the two slews either side of zero. For pulse widths it runs from the time that the calibrated leading edge takes from its rail to the input threshold (a shorter pulse cannot cross it at the pin) to 0.5 ns plus twice the slew.

Each point is predicted from the solved points of the same table, inside one job: planar from the neighbours to the left, above and diagonally above, else linear in the slew along the row or the column, else from the one neighbour. The first run is made at the prediction. While every run lies on one side of the constraint, the next one is a secant step through the last two runs, or a Newton step with the margin's slope at the neighbouring point, taken a tenth past its estimate. Without a usable slope (a missed level is a cliff, not a slope) the step starts at 2 ps or 3 % of the prediction and grows by a factor of 4, up to the whole range. Once a pass and a fail bracket the constraint, inverse quadratic interpolation through both ends and the nearest other smooth run closes it, or a secant step on the margin where there is no such run, with the Illinois rule against a curved margin and bisection across a cliff or after three steps that moved the same end. An estimate within 0.1 ps of an end is run 0.09 ps from that end, so that a good estimate closes the bracket in one more run. The first point of a table and every search of the `constraint_unseen` check have no prediction and take the whole range, so the check is not drawn toward the written value.

Only a missed output level, a violated criterion or an input pulse that never crosses its thresholds at the pin is a failing margin. Any other measurement error fails the run, for example a missing edge of the related pin or data that end before the run's end. A search stops at a bracket of 0.1 ps or after 16 runs, the relaxed run included, and returns the smallest passing value above the largest failing one. A search with no bracket over the whole range is a failed run, never a default value.

A run ends once its output and supply current have settled after its last edge, by the rule of the switching windows (the output within 0.1 % of a rail, the supply current within 1 % of its peak). It is given the settling time of its slowest edge (0.6 ns plus three slews) past the later of the moved edge and the last step's start, and an unsettled end doubles that time once. Lead-in steps last only as long as their own edges need, and the last of them leaves room for the moved edge. A pin that is not searched is driven by a bare sg13g2_buf_2, and its lead-in edges are given the larger of the two bare slews measured for it in the calibration.

An output that must stay still and flips instead (removal of sg13g2_dfrbp_1, the hold of an enabling GATE on sg13g2_lgcp_1) gives no runt to step on, but the time it takes to flip grows as the edge nears the latch's decision, as d = a − τ ln(c − v) for the regeneration time τ. On a removal point of sg13g2_dfrbp_1 at typ (516 ps slews) the flip delay grew by 50 to 54 ps for each factor e nearer the end c, from 2 ps to 0.03 ps from it; farther out it grew more slowly. Two flipped runs and the τ of the neighbouring point, or three flipped runs, give c; the next run is made just past it. A τ that the three nearest runs contradict by more than a factor of 2 is not used, and a step from the flips that fell short is followed by one at least four times as long.

For a latch the setup criterion is the growth of the D-to-Q delay, measured from D's own 50 % crossing, so that an early D, whose Q follows through the open latch, is the relaxed case; the closing edge of the enable is the related edge (GATE falling on sg13g2_dlhq_1, GATE_N rising on sg13g2_dllrq_1).

## Refined grids

The kit's constraint grid has four slews on each axis (18.6, 516.4, 1,263 and 2,507 ps), too wide for the curves of setup, hold, recovery, removal and pulse width over the two slews. `checks/constraint_unseen --every`, the release's list, searches every constraint table afresh at the geometric centre of every cell of its written grid, and the check's fixed list, which CI runs, takes two of those centres: the first interval of the constrained slew with the second of the related slew, and the last interval of both.

Where a centre misses 5 % or 2 ps, `config/grids.toml` adds the geometric midpoint of an interval that carries the miss, with the check and figure that asked for it, and the tables are built again. A point of round n is the midpoint of an interval of the index that the rounds before it leave; constraint and pulse-width grids take at most three rounds, delay grids two, and refinement runs as many times. An entry serves every table of its grid at its corner, so that the library keeps fewer templates, or one table named by cell and case. The drivers' calibration reads the points of every table of its cell, so a point has one round in all the tables of a cell: a point that a table takes on the third run keeps the round 2 that it has in another table of the cell. The points reach the calibration and the constraint jobs through their specs, so they are part of the cache key. A table on a refined index is written on an `lu_table_template` of its own size (`CONSTRAINT_4x4_6x7`), beside the kit's template. A table that still misses after the third run is left out of its library and listed with its worst error over every centre; its entry in `config/left_out.toml` names the `--every` list as its gate, and both lists search it there.

| corner | grid | round 1 | round 2 | round 3 |
| --- | --- | --- | --- | --- |
| every corner | constraint, constrained slew | 98.0 ps | 225.0 ps | |
| every corner | constraint, related slew | | 98.0 ps | |
| every corner | pulse width | 98.0 ps | 225.0 ps | |
| every corner | constraint, one table each | | 42.7, 807.6 or 1,779.6 ps on either slew, where a centre on neither line above missed | in 52 tables, the related slew's coordinate of each centre that missed after round 2 (225.0 ps in 49 of them); in the hold of a falling D of sg13g2_dlhq_1 at mission_low, 807.6 and 1,779.6 ps on D and 1,499.4 and 2,112.6 ps on GATE |
| typ, mission_low, cold, hot | pulse width, one table each | | 42.7 ps in 7 tables | 64.7 ps, a falling GATE_N of sg13g2_dllrq_1 at mission_low |

On the release build of f3f4e8c with its third round remade (2026-12-22), `checks/constraint_unseen --every` searched 2,150 centres of the 112 constraint and pulse-width tables of the four cells at four corners. 76 tables, every pulse width among them, pass at every centre. 36 miss at 76 centres, by up to 16.40 ps (8.20 of the bound, the hold of a rising GATE of sg13g2_lgcp_1 at cold, 148.5 ps on GATE and 2,112.4 ps on CLK), and are left out of their libraries and listed in `signoff/pending`: 10 at typ, 9 at mission_low, 10 at cold and 7 at hot. Their misses lie mostly in the half-cells beside the points of round 3 and in the last interval of the related slew, where no round is left. The CI sample's setup and hold of a falling D of sg13g2_dfrbp_1 and of sg13g2_dlhq_1 at typ are among them.

Delay and slew tables are held between their index points by `checks/timing_between`. Every side state of every arc runs at the geometric centre of every grid cell, behind a driver calibrated for the centre's slew, with the loaded output at the centre's load and any other output at 1 fF. Each table is looked up at the slew measured at the pin and compared with the slowest side state at that point. On the libraries of 7f0dc99, 41 tables missed at 140 of 4,608 points, all but two at the centres of the first load interval (1 to 23.4 fF), where the output's delay and slew bend. The four arcs that missed (CLK to Q and RESET_B to Q of sg13g2_dfrbp_1, CLK to GCLK of sg13g2_lgcp_1, RESET_B to Q of sg13g2_dllrq_1) take 4.837 fF at every corner, and RESET_B to Q of sg13g2_dllrq_1 also takes 10.64 fF at typ and cold. A delay entry in `config/grids.toml` names its arc as the case (`grid = "delay"`, `axis = 2`). The row runs the added load, but keeps the energies at the kit's loads alone, so the power tables stay on the kit's index. A refined delay table is written on a template of its own size (`TIMING_DELAY_7x7ds1_7x8`). The slew axis takes no points, because a slew point would need a row of its own.

| corner | arc | round 1 | round 2 |
| --- | --- | --- | --- |
| every corner | CLK to Q and Q_N, RESET_B to Q and Q_N of sg13g2_dfrbp_1; CLK to GCLK of sg13g2_lgcp_1; RESET_B to Q of sg13g2_dllrq_1 | 4.837 fF | |
| typ, cold | RESET_B to Q of sg13g2_dllrq_1 | 4.837 fF | 10.64 fF |

## Latches

sg13g2_dlhq_1 and sg13g2_dllrq_1 are written with a `latch (IQ,IQN)` group (`enable`, `data_in`, and `clear : "!RESET_B"` on sg13g2_dllrq_1). Their arcs are D to Q through the open latch (combinational, positive unate, both senses), the opening edge of the enable to Q, and RESET_B to Q (clear) on sg13g2_dllrq_1 with the latch open or closed, each entry from the slower side state there. Each arc has its output `internal_power` related to its own pin, so the D edges of an open latch are booked on Q (second review, case 2). Hidden power covers D while the latch is closed, the enable's edges that leave Q still, and RESET_B while Q is low; an edge that moves Q is booked on its arc. The release of RESET_B in an open latch with D high raises Q in no arc (design review L4).

## Whole-design checks

`checks/mapping` maps a 4-bit shift register with asynchronous reset onto each written library with Yosys. Where the library holds a clock gate, the register has an enable and `clockgate -liberty` turns it into that gate; its flip-flops map by `dfflibmap` onto the library's, or onto the kit's where the library holds none (sg13g2_lgcp_1 alone at mission_low), which are cells we do not write there. The run fails on any warning of Yosys or ABC, on a cell left as a Yosys primitive, and where the flip-flops or the gate are not the library's.

`checks/shift_register` and `checks/design_power` compare OpenSTA's report_power with ngspice on whole designs of our cells (`checks/design_power.py`, `templates/design_power.sp.j2`). Yosys maps the 4-bit register of `checks/designs/shift4.v` onto the library (`synth`, `clockgate`, `dfflibmap`) or reads the other designs as written, and writes both the Verilog that OpenSTA reads and the netlist that becomes the deck, each cell's nodes in the kit's port order. Each input port is an ideal source behind a bare sg13g2_buf_2 on a supply of its own, ties go to that supply, and the cells' supply is measured alone: `.measure integ` of its current over 64 clock cycles of 4 ns, from 0.35 of a cycle after the second clock edge, where every net is still. Data change at 0.75 of the cycle before the edge that takes them, in a stream from a fixed seed with round(64 a) toggles for a data activity a; a reset is released in the first cycle. OpenSTA reads only our library of the corner, with `create_clock` at the period, `set_clock_transition` at the clock's mean rise and fall slews measured at the cells' pins in that run, `set_input_transition` likewise for the other ports, the same loads, and `set_power_activity` on each other input port with its transitions a cycle and duty over the span; it propagates the rest. The bound is 10 % of ngspice's average power on OpenSTA's total.

Beside it each check sums the library's tables over the edges that ngspice showed at every cell pin: an input edge on the group of its pin whose `when` holds before it, at its own slew; an output edge on the group of the related pin that crossed last, at that edge's slew and the output's load (the port's load and the pins it feeds); C VDD^2 / 2 an output edge; and leakage by state over time. D of a flip-flop driven by a like flip-flop crosses within picoseconds of the cell's own Q, so an output already moving for an earlier cause counts as moved when an input edge meets it. A miss whose sum lies within the bound is OpenSTA's weighting or propagation, and the report says so.

The cases: the register at 0.25 and 1 data transitions a cycle with its enable low for four cycles in one burst; the same with the enable low one cycle in four, listed misses (signoff/pending, `mission:figure:gated_register_activity`): OpenSTA gives each register's Q the activity of its D whatever the clock gate lets through, and its gated clock d(CLK) P(GATE) + d(GATE) P(CLK) transitions; a register of two sg13g2_dlhq_1 on complementary clocks and one of sg13g2_dlhq_1 and sg13g2_dllrq_1 on one clock with its reset held, each at 0.25 and 1; sg13g2_lgcp_1 alone with its enable held, toggling every cycle and every eight. A case whose cells a library lacks, or holds without output power, is printed as not run. The decks run at `method=gear chgtol=1e-16` and a largest step of 50 ps, chosen against the characterisation's options on the register (doc/performance.md).

`checks/timed_paths` runs one netlist at typ in ngspice and in OpenSTA: the clk port through sg13g2_lgcp_1 with GATE high, whose GCLK clocks two sg13g2_dfrbp_1, the Q of the first driving the D of the second. The ports are driven by bare sg13g2_buf_2 buffers from ideal sources. ngspice makes q1 rise at the second clock edge and fall at the third, once with nothing more on q1 and once with 30 fF. OpenSTA reads only our typ library, with a propagated clock, the clk port's rise and fall slews measured in the same ngspice run and the 30 fF as a net load, and reports the data arrival at ff2/D for a rising and a falling D, which includes the clock network through the gate. Each of the four arrivals must lie within 10 % of ngspice's, taken from the clk port's 50 % crossing to q1's.

## Mission corners

The default plan builds the flip-flop, the clock gate and the two latches at typ, mission_low, cold (-55 C) and hot (125 C), each corner by the same method from its own runs. A plan entry may leave a cell's constraints or hidden power out with a `without` table (the CI sample does, for time); the build runs no such job, the writer writes no such group, and every part so left out must stand in signoff/pending. A run that fails at one corner fails that cell and corner only: it is left out of the library, which the build names, and a corner left with no cell writes no library. `tools/release.sh` runs the build, our checks on the cells and corners it wrote, the weighted reports and the release signoff. In the release build of 2026-12-20 every cell was written at every corner, the two latches at mission_low after the fix of design review L5; a few tables that miss an accuracy gate are left out by name and listed (design review C4 and L7). The figures are in doc/performance.md.

At cold a leakage state can fall toward the simulator's absolute current tolerance. `checks/cold_leakage` holds every state again in a deck of its own for 100 us, ten times the characterisation's hold, with abstol = 1e-15 A, and compares the characterisation's figure within 10 %. On the release build of 2026-12-20 the 34 states of the four cells at cold leak 83.5 to 148 pW, far above the 1 pA tolerance, and agree within 6.5 % (the worst, !CLK & GATE of sg13g2_lgcp_1: 98.4 pW against 92.4 pW). At hot, where the subtracted leakage weighs more in each window, `checks/power_unseen` compares every written output and hidden-power table with separate `.measure integ` decks at the midpoints of its intervals. On the release build of 2026-12-20 it passed at 3,826 points, worst 0.58 of its bound (5 % or 0.5 fJ). That build wrote the four cells at all four corners, but its typ library held no hidden power and no output power of sg13g2_dllrq_1, so those were not compared at typ.

## Power at unseen points

`checks/power_unseen` measures energy in a way of its own. Each point is a separate deck (`templates/power_check.sp.j2`) with no integrator node: `.measure integ` integrates the current of the cell's supply source over each window, and `.measure find` reads each load's voltage at the window's ends. The leakage subtracted is that of the check's own static holds, which it also compares with every `leakage_power` group. A group is found by evaluating its written `when` string over the levels that the hold ended in, so a group that is no partition of the states fails. Each output point is a whole event, with that output at the point's load and every other output at the smallest load. It is compared with what the library books for it: the table of that output's edge at the load, the table of every other output that switched in the same window at the smallest load, and, where hidden power is written, the related pin's hidden group that the levels just before its edge select, as OpenSTA adds it, at the same slew; for the sense booked on the output that group holds the energy of the event's reference state. The reference state's own group is not read, since it may carry a reload booked on its edges (the RESET_B fall in !Q & CLK & D of sg13g2_dfrbp_1 gives one back). An arc written one group per side state is measured in each side state, each against the group whose `when` its levels select; an arc written without `when`, in its steady side state only. A hidden group holds its own edge, or for an edge booked on an output, impossible or caused elsewhere the edge of its reference state, plus every extra booked on it, each measured afresh: a caused reload as the caused edge less its reference edge at the same slew, a side state's extra as its event less the steady event at the smallest load. The other edge of the same state, which cancels the reload, is held to its own edge less that extra, and a side state that clears a reload to its event less the caused edge's extra at the event's slew.

`checks/sequence_power` holds whole closed sequences (`config/sequences.toml`) to the library: each runs in one deck of the same template, every input behind a buffer and a capacitor, and each step's supply energy, less the leakage of the state it ends in, is summed against the library's booking of the same edges: the input group selected before the edge at the slew measured at the pin, the output groups of the outputs it moves, and half of C V^2 for each output edge. Energy booked on one edge and drawn at another then meets in the sum, which no check of one edge at a time sees.

The points are the geometric midpoints of every interval of both axes, the last interval included, behind drivers calibrated for those slews. The bound is 5 % of the measured energy or 0.5 fJ, whichever is larger, and leakage is held to 5 %. `.measure integ` sums the saved time points by the trapezoidal rule, so these decks run with a 10 ps largest step: on a plain 100 fF load behind a 100 ps edge it read 2 % short at 50 ps, 0.15 % at 10 ps and 0.03 % at 5 ps, and on a plain load behind a 30 ps edge 0.53 % off at 20 ps. A measured step, and one that moves an output, lasts 1 ns, four slews of its edge and 25 ns per pF of the largest load; any other step lasts only 1 ns and four slews of its own edge (50 ps for a side rung). On sg13g2_dfrbp_1 at cold the energies of CLK to Q at two slews and two loads agreed within 0.01 fJ with decks whose steps all had the full length.

## Power against the shipped tables

The kit's tables for sg13g2_dfrbp_1 book a clock or reset event on both Q and Q_N, each with both outputs at the index load, and grow on each edge by half the other output's C V^2. Ours book the event once. `checks/kit_power` compares like with like at typ: it runs every table row of a cell with more outputs again with all outputs of the arc at the index load, books the whole event on each pin and adds half the other output's C V^2 (0.72 pJ/pF at 1.2 V) to each edge. A cell with one output books each event whole at the index load already, so its written tables are compared as they stand. The median error of output power over every written cell at typ is held to 35 %, and the report gives each cell's own median for reading; a cell whose output power the library leaves out (sg13g2_dllrq_1, design review L2) is measured from its row results and reported beside them, not pooled. The raw median of the written tables is given beside it and is not a limit, because the conventions differ.

## Table 1 and the weighting factors

`checks/table1` repeats Table 1 of the weighted-power paper (section 2) on a plain load: sg13g2_buf_1 drives 30 fF to ground (Cn) and 20 fF to the supply (Cp), and four monitors are integrated over one cycle: the whole supply, the driver's own supply, the input current of the load, and its absolute value with gain 1. A second run of the same driver with no load capacitor gives the driver's own energy, which is subtracted from every monitor. The sums must be 1x, 1x and 2x of VDD^2 (Cn + Cp) within 2 %.

`cellcornerpower/weighted.py` holds the clock weighting factor of the paper's equation 9 (taper u, diffusion ratio delta, N stages) and its long-chain form, equation 10, the data weighting factor alpha / 0.5 of equation 11, and the average power, PDP and EDP of a weighted charge. alpha counts complete transitions (0 to 1 to 0) per clock cycle, so OpenSTA's `set_power_activity -activity`, which counts single transitions, is 2 alpha.

## Weighted power

`cellcornerpower weighted` runs the switching experiment of the weighted-power paper (section 4) for every cell of the plan and writes `build/lib/CORNER/weighted.md`, laid out as the paper's Table 2: the conditions, then the average power, PDP and EDP with a column a cell.

| element | the experiment |
|---|---|
| sequence | the `[weighted]` table of the cell description: a lead-in, then two clock periods (10 ns each by default), the clock rising at the start and falling at the middle of each, the data changing at three quarters; the output rises once and falls once, and every input and output ends where the lead-in left it, which the description is checked for |
| drivers | a bare sg13g2_buf_2 on every input, ideal sources behind them |
| load | four sg13g2_inv_1 inputs on each output, the inverters on a supply of their own |
| `qt_weighted` | the supply monitor (gain 1), the clock input monitor (gain 0.5 w_c, absolute) and the data input monitors (gain 0.5 w_d, absolute), summed on one 1 fF node; async pins are held and carry no weight |
| figures | PWR = VDD Q_sw / T_fin, PDP = VDD Q_sw, EDP = PDP T_spec, with Q_sw the charge of `qt_weighted` over the two periods, T_fin their length and T_spec the mean delay from the clock to the booked output of the clock arc in the same run |

alpha, u, delta, N and the period are options of the command (`--alpha`, `--taper`, `--diffusion`, `--stages`, `--period`). The report names the commit it was run on and marks a corner outside the models' temperature range as model extrapolation. `tests/test_weighted_run.py` runs the experiment for sg13g2_dfrbp_1 at typ and a second deck of its own, in which `.measure integ` integrates each monitor separately and trig and targ measure each delay; the paper's formulas applied by hand to those give PWR, PDP and EDP within 1 %, while a factor of 2, w_c applied twice or the clock and data monitors swapped move PDP by more than 2 %.
