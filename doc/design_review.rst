Design review
=============

The plan was reviewed twice. The first review was made by three reviewers with only the requirements and the plan, and the second found its cases by reading the plan and the specification, without simulation. Each row gives the failing case, the fix, the test or run that covers it and where that stands in the current build.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Pin capacitance at half its value
     - One edge moves an absolute input charge of C VDD, and 0.5 of that over VDD is C/2. CLK of sg13g2_dfrbp_1 takes 4.50 fC per edge (3.75 fF) and would be written as 1.87 fF. Signoff's capacitance item fails, and the fault "0.5 removed" would repair the value instead of breaking it.
     - High
     - ``capacitance`` is the 0.5-scaled integrator over a whole rise and fall cycle over VDD. Rise and fall capacitance are twice the integrator's change over the edge window over VDD.
     - ``tests/test_monitors.py`` (a plain 10 fF capacitor within 1 %), and the fault ``input_charge_half_removed`` of ``signoff/sample_typ.toml``, which must fail signoff's capacitance item.
     - Built.
   * - 2
     - Clock event of a two-output cell counted twice
     - Q and Q_N switch in the same window, so each table held the whole event (about 30 fJ at typ). OpenSTA sums internal power over the output pins, and the shift register would read about 16 % high against a 10 % bound with perfect tables.
     - High
     - The event is booked once, on Q, and Q_N holds only what its own load adds. A failing Q_N energy item in signoff gets a 'tool:' row and ``checks/power_unseen`` stands in.
     - ``checks/shift_register``, and a test that the Q and Q_N energies add to the event's supply energy.
     - Built, with the even split of P22. ``checks/power_unseen`` compares every Q_N table, booked as the library books it, with separate decks, and ``tests/test_convention.py`` holds the sum rule at 0.5 %. ``checks/shift_register`` reads the register at typ 0.5 % above and 3.5 % below ngspice at 0.25 and 1 data transitions a cycle, and within 4.11 % at every corner of the release (finding E1).
   * - 3
     - Kit power comparison out of reach
     - The shipped tables of two-output cells grow by V\ :sup:`2`/2 per unit of index load on both edges. The planned run put the other output's whole C V\ :sup:`2` on one edge. Errors reach about 35 % at 23.4 fF and 88 % at 0.3 pF (median 61 % on sg13g2_dfrbp_1), and a median pooled with hidden power could hide them.
     - High
     - Compare like with like. Both outputs sit at the index load, each pin carries the whole event and half the other output's C V\ :sup:`2` goes on each edge. Output power and hidden power get separate medians.
     - ``checks/kit_power``, and a test of the convention transform on a synthetic table at one point.
     - Built: ``checks/kit_power`` runs each table row again with both outputs at the index load, and ``tests/test_kit_power.py`` shows the transform at one point by hand. Hidden power has its own median; that of sg13g2_dfrbp_1 misses (finding H1), so it is left out of the library and listed in signoff/pending.
   * - 4
     - Table 1 not reproducible within 2 % with a real driver
     - Each buffer rung spends about 2.2 % of V\ :sup:`2` C of its own at its rated load. The 0.5-scaled input monitor reads 1x where the table's absolute-input row is 2x.
     - Medium
     - A minimum-load run of the same driver is subtracted. The 2x row uses a gain-1 absolute monitor.
     - ``checks/table1``.
     - ``checks/table1`` is built and runs in CI. The supply and driver monitors read 1.83 % high and the absolute monitor 2.89 % high with sg13g2_buf_1 into 30 fF and 20 fF at typ, so the 2 % is missed on the absolute monitor. On each edge the load first moves the wrong way by 13.5 mV (the driver's Miller feedthrough) and the absolute monitor counts that charge out and back, about 2.2 % of the 2x; the run with no load capacitor holds neither it nor the short-circuit charge that grows with the load. A pre-driver ahead of the buffer left the miss at 2.78 % (trial of 2026-12-20, not kept). Listed in signoff/pending with its figures. Stronger buffers read further off (4.3 % with sg13g2_buf_2).
   * - 5
     - Wrong-``when`` fault cannot be caught
     - Planted in the cell description, the fault moves the stimulus and the label together, so the per-state check still compares like with like.
     - Medium
     - The fault patches only the writer's ``when`` label. The check finds each group's state by evaluating its written ``when`` string over the cell's states.
     - The fault entry with ``checks/power_unseen``.
     - Built. ``checks/power_unseen`` evaluates each written hidden-power ``when`` string over the state before every measured edge and over all of the cell's states, which the groups of a pin must partition. The fault ``hidden_when_mislabelled`` of ``signoff/sample_mission_low.toml`` gives the GATE group of !CLK the label of CLK & !GCLK in the writer and is caught. ``tests/test_power_unseen.py`` (a label of another state meets that state's edge).
   * - 6
     - Windows closing at 1 % settling lose energy
     - On sg13g2_dfrbp_1 rising into 0.3 pF, 4.38 fJ arrives after the window closes. The written energy is 17 % low and the 0.5 % sum rule fails on three of seven load columns. The settling rule never fires because stack nodes rest at 0.75 V and 0.83 V.
     - High
     - Windows tile the experiment. The load energy subtracted is C VDD times the load's voltage change in the window. A settle check at each window's end doubles the spacing once or fails the run.
     - Plain-capacitor load test, and ``checks/power_unseen`` at 0.3 pF.
     - Built. ``checks/power_unseen`` checks the output power tables at the midpoints of every load interval, up to 212 fF.
   * - 7
     - Operating points in arbitrary or metastable states
     - At 125 C, sg13g2_dfrbp_1 with RESET_B, CLK and D high settles with its master nodes near 0.6 V and draws 96.8 uW against about 20 nW. That current would be subtracted as leakage from every window. Some states also flip between 25 C and 125 C.
     - High
     - A lead-in transient sets every state, and leakage is the mean current at the end of a static hold. A state whose outputs or storage nodes end more than 1 % of VDD from a rail fails.
     - ``tests/test_state.py``: the bare operating point of that state at the hot corner is refused, and the same state after a lead-in passes.
     - Built.
   * - 8
     - Drivers miss one edge or the fastest slew
     - One shaping capacitor gives a 2.43 ns rise and a 1.81 ns fall, which moves a latch delay by about 42 ps against a 23 ps bound. At 1.0 V the fastest RESET_B fall with buf_16 is about 19 ps against 18.6 ps, so mission_low could not be built.
     - High
     - Each edge sense is calibrated on its own to 1 % or 0.5 ps, with stronger rungs. A corner whose first slew is out of reach starts its grid at the fastest reachable slew and says so.
     - ``tests/test_calibration.py`` for both senses, and the mission_low sample build in CI.
     - Built.
   * - 9
     - CI over 60 minutes on 2 cores
     - Two cells at two corners with constraint searches, unseen constraint points and a full sg13g2_dfrbp_1 rebuild for the netlist fault come to about 84 minutes.
     - High
     - The CI sample takes one corner per cell (sg13g2_dfrbp_1 at typ, sg13g2_lgcp_1 at mission_low). A fault rebuilds only the tables its check reads, the unseen constraint points are two per table and every budget line is counted in runs.
     - The performance notes, measured on each change of cost.
     - Built. The CI budget is kept in the performance notes.
   * - 10
     - Full library over its 45-minute budget
     - The plan's own figures give 82.5 minutes on 8 cores. sg13g2_sdfbbp_1 alone needs 304 constraint searches a corner, about 37,000 runs in all.
     - Medium
     - The budget is restated at 90 minutes from counted runs.
     - Release build timing in the performance notes.
     - Not run yet. The full library has not been built.
   * - 11
     - Search resolution uses up the constraint bound
     - Hold values near zero (for example -2.7 ps) are held to 2 ps, and two searches at 1 ps resolution already differ by that much.
     - Medium
     - 0.1 ps resolution, a bracket seeded 100 ps either side of the neighbouring point and widened once, at most 16 runs.
     - ``checks/constraint_unseen`` in CI, and ``tests/test_constraint.py`` (the search returns within 0.1 ps of a known answer and never below it).
     - Built. A search stops at 0.1 ps at the pin or 16 runs and returns the smallest passing value above the largest failing one. Since the rebuild of the search (S1 to S4 below) the bracket is found around a prediction from the same table instead of 100 ps either side of a neighbour.
   * - 12
     - Cache key misses files that ngspice loads
     - The key left out ``.spiceinit`` and the OSDI model binaries, so a kit update could return stale results.
     - Medium
     - Both are in the key. Case 3 of the second review widens the key further.
     - ``tests/test_cache.py``, which changes each input of the key in turn, and the warm rebuild in CI, which must run no simulation.
     - Built.
   * - 13
     - No latch setup criterion
     - A latch's output follows D while it is open, so a clock-to-output delay means nothing at the closing edge.
     - Medium
     - For latches and the clock gate's latch, the time from the closing edge to the output's final settling, with the stored level checked. Case 4 of the second review replaces this for latch setup.
     - Signoff's works-and-disturbed items, and ``checks/constraint_unseen`` on sg13g2_lgcp_1.
     - Clock gate built with the criteria of case 4. The latches are not built yet and are listed in signoff/pending.
   * - 14
     - Reason for tighter simulator options does not hold
     - Default options and ``reltol = 1e-4`` with gear differ by 0.004 fJ on the 0.3 pF window.
     - Medium
     - Kit defaults unless a measured need is shown. We measured two. With the trapezoidal rule the supply current in a static hold rings at microwatts, where the state's leakage is about 0.5 nW, and with the default charge tolerance the step runs over fast edges (CLK to Q fall read 182.4 ps against 163.3 ps). The decks use ``method=gear chgtol=1e-17 trtol=1`` and signoff gets the same options.
     - Measurement method, section Simulator options.
     - Built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Clock energy counted twice when a flip-flop's output switches
     - With D changing every cycle, each CLK rise switches Q. The Q table holds the event's whole energy E, clock inverters included, and OpenSTA also charges the CLK pin's hidden rise energy H on the same edge. With E = 4H and a hidden fall of H, the true 5H a cycle is reported as 6H (20 % high). The shift register runs at 0.25 transitions a cycle and sees only 2.75H against 3H (9 %), so its 10 % row passes. ``checks/power_unseen`` tests each table alone and cannot see the overlap.
     - High
     - Subtract the related pin's hidden energy of the same edge, slew and state from each output event. Run the shift register also at one transition per cycle. A resulting whole-event mismatch in signoff is listed as 'tool:'.
     - ``checks/shift_register`` at one transition per cycle.
     - Fix built with the power booking revision (P19): each output table holds the event less the related pin's reference energy, which the input group holds. ``tests/test_booking.py`` holds reference plus tables to the event's window at one point. ``checks/shift_register`` is not built and is listed in signoff/pending.
   * - 2
     - Latch D-to-Q energy in no Liberty group
     - With GATE of sg13g2_dlhq_1 held high, each D edge switches Q and draws internal energy. Output groups are planned only for clock or asynchronous related pins, and hidden power on D covers only edges that leave the outputs still. OpenSTA weights output groups by their related pin's activity, so an open latch reports no internal switching energy. sg13g2_dllrq_1 has the same gap, and every power check can pass.
     - High
     - Output ``internal_power`` with ``related_pin`` D for the open state, on both latches.
     - ``checks/power_unseen``, and one report_power comparison of an open latch with D toggling.
     - Fixed: both latches have an arc D_Q with output ``internal_power`` related to D. ``checks/latch_power`` compares report_power of an open sg13g2_dlhq_1 with ngspice (1.31 % at 5 fF on the release build's typ library, 2026-12-20; finding L6 for the tied GATE), and ``checks/power_unseen`` checks the D_Q tables (in the CI sample at typ, 588 points with the other cells, worst 0.31 of its bound).
   * - 3
     - Result cache returns old figures after code or point changes
     - The key covers only what ngspice receives. If pin capacitance is 20 % low through a measurement bug and the Python is corrected, the next full build hits the cache and writes the old value, which passes signoff's factor of 1.35. CI starts with an empty cache and cannot show it. The key also omits the ``alter`` and ``alterparam`` values, so a refined grid can return a table without its new points.
     - High
     - The key also hashes the measurement and search code, the job's full point list, its ``alter`` and ``alterparam`` values and the search settings.
     - ``tests/test_cache.py``: a measurement module, a search module, the job's spec and its inputs each change the key.
     - Fixed. The key hashes the job's whole spec with its inputs, every module and template that renders a deck or measures its vectors, and the kit's and simulator's files; only the job control and the Liberty and report writers are left out.
   * - 4
     - 10 % constraint criterion without a reference for latch setup, clock-gate disable and removal
     - For latch setup, D arriving 1 ns before closing with Q settling 0.1 ns later gives a reference of -0.9 ns that moves one for one with the offset. A 10 % change then gives a setup near 0.9 ns, or about 1.8 ns from a 2 ns start. When GATE falls just before CLK rises, GCLK never moves at a relaxed offset, and the stored-level check passes a runt GCLK pulse. For removal, Q stays at 0 through the clock edge and has no delay to measure.
     - High
     - Latch setup uses the growth of the D-to-Q delay. Where an output must stay still (clock-gate disable, hold of a closed latch, removal), its peak disturbance is limited as well as its final level checked.
     - Criterion tests just inside and just past each rule (``tests/test_constraint.py``), and ``checks/constraint_unseen``.
     - Fixed. The clock gate and removal take the peak disturbance of the output that must hold its rail. A latch's setup watches Q from D's own crossing, so its criterion is the growth of the D-to-Q delay (finding L1), and a closed latch's hold is the peak disturbance of Q.
   * - 5
     - CI never builds the report_power gate's two cells at one corner
     - The shift register needs sg13g2_dfrbp_1 and sg13g2_lgcp_1 in one library corner. CI builds the flip-flop only at typ (1.2 V) and the clock gate only at mission_low (1.0 V), and its 2,600-run budget is exactly those two (1,600 and 1,000). The check then lacks a cell or links libraries of different supplies, yet report_power is an accuracy gate that may not be pending. The whole clock gate at typ would add about 8 minutes to a 50-minute plan.
     - High
     - CI also builds the delay, power, capacitance and leakage tables of sg13g2_lgcp_1 at typ, without constraint searches (about 70 runs plus driver calibration), and runs the shift-register check there.
     - ``checks/shift_register`` in CI at typ; ``checks/timed_paths`` and ``checks/mapping`` in CI.
     - Both cells are built whole at typ in CI (finding D1), and ``checks/timed_paths`` times four paths through both within 1 %. The shift register waits for hidden power at typ and is listed in signoff/pending.

Findings of the build
---------------------

These cases were found while the first sample libraries were built, each by a trial run. The fix is in the method and the covering test or run is named.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - Input monitor counts driver feedthrough twice
     - A driver's output first moves against the edge, and the absolute input monitor counts that charge on the way out and back. A plain 10 fF capacitor behind a bare sg13g2_buf_2 read 11.2 fF, and CLK of sg13g2_dfrbp_1 read 4.17 fF where signoff's charge over swing gave 3.75 fF.
     - High
     - Pin capacitance is measured behind the pin's calibrated driver of each sense at the fifth index slew (640.8 ps), where the plain capacitor reads 10.06 fF.
     - ``tests/test_monitors.py``, and signoff's capacitance items.
     - Built.
   * - B2
     - Coarse time step moves fast delays and slews
     - With a 50 ps largest step, CLK to Q fall of sg13g2_dfrbp_1 at 18.6 ps and 1 fF read 182.4 ps against 162.8 ps at 1 ps. At 5 ps the 20 to 80 % slews still read about 1 ps high.
     - High
     - A charge tolerance of 1e-17 C and ``trtol=1``, so that the error control places the steps on the edges, with a 50 ps largest step. The same options go to signoff.
     - signoff's delay and slew items of both samples.
     - Built.
   * - B3
     - Leakage of a short hold is far above the DC figure
     - Stack nodes charge through subthreshold current for microseconds. In state CLK=1, D=1, RESET_B=0 of sg13g2_dfrbp_1 at typ the supply took 22 nW 4 ns after the lead-in and 0.42 nW after 10 us.
     - High
     - A 10 us static hold with gear and a 2 ns largest step; the figure is the mean over its last nanosecond.
     - signoff's three leakage items of each sample.
     - Built.
   * - B4
     - CLK to Q rise at the fastest slew lies 2.8 % above signoff's replay
     - At 18.6 ps and 39 fF the table gives 292.6 ps and signoff's ngspice 284.6 ps, inside its 5 % bound. A replay of the written CLK rise waveform as an ideal source in our own deck gives 292.75 ps, and neither the driver rung nor a longer clocked lead-in moves our figure by more than 2 ps, so the difference lies in how the edge is replayed, not in the driver.
     - Medium
     - None yet. The cause is not known.
     - signoff's delay item ``CLK-Q/rise`` of ``sample_typ``.
     - Open. The item passes; the margin is watched at every build.

Review of the first two sample cells
------------------------------------

The sample libraries were read line by line and tried as a new user would. The measurements held up, and the faults below were in the code and tests around them. Each case is now a test that fails on the code before the fix.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The interpolation test cannot see a wrong table cell
     - The test table was one bilinear function everywhere, so a lookup that always takes the first cell returned the exact value at every tested point.
     - Medium
     - A 4 by 5 table of unrelated values, every corner different, with hand values off the grid in an interior cell, in the last interval of both axes and on the 1-D pulse-width path.
     - ``tests/test_lookup.py``
     - Fixed.
   * - R2
     - The side-state scan picks the wrong worst
     - The variant with the largest sum of rise and fall delays was kept. With A at 100/80 ps and B at 95/90 ps it kept B, and the rise table was 5 ps faster than the slowest side state.
     - High
     - The scan records every output's delay and transition per variant, and each table takes its own slowest variant. A row runs each variant that some table takes.
     - ``tests/test_windows.py`` (unequal values in both orders, a variant that does not measure a table)
     - Fixed.
   * - R3
     - A state is never compared with its label
     - The hold and the windows only checked that outputs and storage nodes were at a rail. A lead-in that loses its clock edge leaves Q at 0, and the figure would be written under the state with Q high.
     - High
     - Every window's end level is compared with the level that the cell's ``ff``, ``latch`` or ``statetable`` group predicts, and a leakage hold's outputs must satisfy the state's ``when`` string. A mismatch fails the run.
     - ``tests/test_windows.py`` (a buffer whose output stays low, storage nodes just inside and just past 1 %, outputs against their ``when`` state)
     - Fixed.
   * - R4
     - The slew that reached the pin is not checked
     - Drivers are calibrated with the outputs held, and the table was written at the target slew whatever slew reached the pin. In the first sample the CLK rise of sg13g2_lgcp_1 at mission_low reached the pin 2.2 % slow at 96.6 ps.
     - High
     - Each row trims its driver in the arc's own run at the smallest load, every measured edge must lie within 1 % or 0.5 ps of the index slew or the run fails, and the corner report gives the worst deviation per table.
     - ``tests/test_windows.py`` (trim, no trim, a trim that never reaches, an out-of-reach index), the corner reports
     - Fixed for delay, slew and power tables. Constraint searches measure pin-level values at 50 % and do not check the slew of their edges, which is listed in signoff/pending.
   * - R5
     - Constraint measurement errors count as failing margins
     - Every measurement error in a constraint run was a criterion failure, so a window outside the simulated span made the search return a larger value silently.
     - High
     - Only a missed output level, a violated criterion or an input pulse that never crosses its threshold at the pin is a failing margin. Any other error fails the run.
     - ``tests/test_constraint_search.py`` on recorded vectors of each kind
     - Fixed.
   * - R6
     - The unseen-constraint check is seeded with the value it checks
     - The fresh search started near the written Liberty value, so a search stopped at its run limit was pulled toward the value under test.
     - High
     - The fresh search starts from its relaxed run and the whole range. A constraint case with no written table fails the check.
     - ``tests/test_constraint_unseen.py``
     - Fixed.
   * - R7
     - Tests too weak to catch a dropped term
     - The leakage term in the window-energy test was below its tolerance, the sum rule of the two-output booking was tested at 2 %, a window whose data end before its stop passed, and no leakage figure meant zero.
     - Medium
     - Leakage 100 times the tolerance with a sign flip that must fail, the sum rule at 0.5 %, truncated data and a missing leakage figure fail the run.
     - ``tests/test_measure.py``, ``tests/test_convention.py``, ``tests/test_windows.py``
     - Fixed.
   * - R8
     - Set-up fails at random
     - ``ldconfig -p | grep -q libngspice`` under ``pipefail`` exits 141 when grep closes the pipe early.
     - Medium
     - The listing is read into a variable first.
     - ``tools/setup.sh`` in every CI run
     - Fixed.
   * - R9
     - Values kept in two places
     - The simulator options stood in the engine and in each signoff configuration, the method named another scan point than the code, the 25 ps slew of pins that are not searched was not measured, and the calibration's driver delay used 0.5 VDD.
     - Medium
     - One source in the engine with a test on every configuration, the method corrected, the side pins' slew taken from the calibration's bare rung, the library's input threshold in the calibration.
     - ``tests/test_simulator_options.py``, ``tests/test_constraint_search.py``
     - Fixed.
   * - R10
     - Names and dead code
     - A test named another kit, unused helpers stood in the code, two template environments and two text helpers did one job, and the first load column of every row was run twice.
     - Low
     - ``nokit`` in the tests, the unused code removed, one environment and one helper, the first column run once.
     - ``tests/test_kit.py``, the run counts of the build
     - Fixed.
   * - R11
     - The library's own note
     - The comment at the top of a library did not say how Q_N is booked or what the library does not hold yet.
     - Low
     - The comment names the booking of each second output and lists what is not held yet.
     - The sample libraries
     - Fixed.
   * - R12
     - A new user's first hour
     - An unknown corner or cell in a plan ended in a long traceback after the workers started, another ``PDK`` was overwritten without a word, ``--jobs`` ignored ``taskset``, and the README left out where the tools come from, the build time and the expected verdicts.
     - Medium
     - The plan is checked before any worker starts and refused in one line, the kit override is said in one line, ``--jobs`` takes the cores the process may use, and the README says the rest.
     - ``tests/test_cli.py``, ``tests/test_kit.py``
     - Fixed.
   * - R13
     - Leakage counts only the cell's supply
     - At the kit's typ corner signoff's all-sources leakage read 1.13 to 1.30 times our figures. The difference is the DC current into the input pins.
     - High
     - ``leakage_power`` and ``cell_leakage_power`` include the DC power delivered into each input pin. The windows still subtract only the supply part.
     - ``tests/test_state.py`` (one state against a hand sum of V times I over every source)
     - Fixed.
   * - R14
     - Corners only from the package
     - A plan could not name its own corner file, and the corner test failed as soon as a fifth corner was added.
     - Medium
     - ``--corners FILE`` on ``build``, ``write``, ``remake`` and the unseen check. The corner's values travel in each job's spec and its cache key.
     - ``tests/test_corners.py``
     - Fixed.

Constraint searches at a fraction of their cost
-----------------------------------------------

The first sample's searches took 11 to 14 runs a point, each run over a fixed span. The search was rebuilt on predictions from the same table, steps on a smooth measure of the margin and runs that end when settled (measurement method, section Constraints). These cases were found while it was built, each in a trial search on the sample cells.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Failing runs of a still output taken for missed levels
     - The sentinel margin of a missed level was 1e-9, compared with margins in volts, so every failing run of an output that must stay still (removal, a disabled clock gate) counted as a cliff. Each of those searches could only bisect, 14 to 15 runs a point on sg13g2_lgcp_1.
     - High
     - The sentinel is infinity, which no measured margin reaches.
     - ``tests/test_constraint.py`` (a still output whose failing runs must give a slope)
     - Fixed.
   * - S2
     - A margin that is no straight line stalls the secant
     - A delay grows as d0 + b / (v - c) toward its failure, so a secant on the margin crept toward the answer 0.1 ps at a time. A still output's runt pulse grows about exponentially.
     - Medium
     - The steps work on 1/G - 1/(d - d0) for a delay and on the logarithm of the peak disturbance for a still output, both close to straight near the answer, with the Illinois rule and bisection as guards.
     - ``tests/test_constraint.py`` (delay model and still model), the run counts of the build
     - Fixed. Searches whose output either holds or flips with no runt between take the regeneration law of S5. The hold of a disabling GATE on sg13g2_lgcp_1, whose GCLK pulse misses its level with no delay growth before, still bisects.
   * - S3
     - A pulse is narrower at the pin than at its source near the floor
     - Behind a 516 ps driver the RESET_B pulse of sg13g2_dfrbp_1 that just works is 326 ps wide at the pin and about 636 ps at its source. A bracket kept on pin-level values, with the map from shift to value taken afresh from each run, recorded a pulse that never crossed at a value above the answer and returned 408 ps.
     - High
     - The bracket is kept on a fixed map of the shift, taken from the first run that measures its value, and the pin-level value is reported. Pulse widths are predicted above the floor of their own slew, and steps may go below the floor.
     - ``tests/test_constraint.py`` (whole-range pulse search at the widest slew), the comparison with the first sample's values in the performance notes
     - Fixed.
   * - S4
     - A run ended when settled can look unsettled
     - Where the moved edge came early, the settle window started after it and held only leakage, so 1 % of its peak was never reached and every run was made twice.
     - Medium
     - The window starts at the earlier of the last step's edges.
     - The run counts of the build
     - Fixed.
   * - S5
     - An output that flips gives bisection only
     - Removal of sg13g2_dfrbp_1 and the hold of an enabling GATE on sg13g2_lgcp_1: the output holds or flips fully, 8.8 to 11 runs a point. The time a flip takes grows as d = a − τ ln(c − v) up to the end c of the flips (τ 50 to 54 ps at typ, 2 ps to 0.03 ps from c).
     - Medium
     - Flipped runs place c, by three of them or by two and the neighbouring point's τ, and the next run goes just past it. A τ that the runs contradict is not used, and a step that fell short is followed by a longer one.
     - ``tests/test_constraint.py`` (flip model with and without τ, a τ ten times too small, flips that do not grow)
     - Removal went from 10.6 to 8.8 runs a point (build of 56988f3). A far flip lies off the law, so estimates from far runs fall short; the target of 5 is not met (signoff/pending).
   * - S6
     - The secant creeps on a measure that is not straight
     - Inside a 22 ps bracket of a setup point of sg13g2_dfrbp_1 the secant moved the failing end 196.2, 197.2, 197.7 ps toward 197.6 ps.
     - Low
     - Inverse quadratic interpolation through both ends and the nearest other smooth run, the secant where it leaves the bracket. A Newton step from a point's own two runs may grow 16 times the last step instead of 4.
     - ``tests/test_constraint.py`` (a curved measure), the run counts of the build
     - Fixed; the median over the sample fell from 7 to 6.5.

Hidden power
------------

Found while hidden power was built on the sample cells.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - The shipped hidden-power tables of sg13g2_dfrbp_1 do not follow clean states
     - Our groups hold the energy of one edge in a state set by its own lead-in, and ``checks/power_unseen`` finds them within 0.20 of its bound. Against the shipped typ tables the median error is 43.2 % over 210 points. The shipped CLK fall in D & RESET_B & Q holds 20.7 fJ, the same as in D & RESET_B & !Q, where the master takes a new level (ours 20.0 fJ); in D & RESET_B & Q the master holds, and we measure 12.4 fJ. The D and RESET_B groups of a few fJ differ in sign as well.
     - High
     - The comparison stays as specified. The hidden power of sg13g2_dfrbp_1 at typ is left out of the library (``config/left_out.toml``) and stands in signoff/pending with its error; ``checks/kit_power`` measures it from the results, and fails if such an arc is written or not listed.
     - ``checks/kit_power``
     - Closed by the power booking revision: compared as the mean of rise and fall per state, OpenSTA's only use of them, the cell's own hidden power median is 17.5 % over 112 points on the CI sample of 90c95c5 (``checks/kit_power``, 2026-12-21), and it is written at typ. The contradicting CLK fall group is listed in the check's report beside our 12.4 fJ.
   * - H2
     - The tail of a quiet edge does not reach 1 % of its peak
     - D of sg13g2_dfrbp_1 in reset with CLK high, behind the 2.507 ns driver, draws a 300 nA peak, and 1 to 7 nA above leakage remain after 8 to 16 ns, so every run failed its settle check after doubling its spacing.
     - Medium
     - Hidden-power windows have also settled once their end current lies within 10 nA of leakage, at most 0.1 fJ carried into an 8 ns window.
     - ``tests/test_hidden.py`` (a tail just inside and just past the floor)
     - Fixed.
   * - H3
     - An edge that moves an output has no hidden energy
     - The CLK rise of sg13g2_dfrbp_1 with D other than Q moves Q, and its energy is in the Q table. A partition of the pin's states still needs a group for that state.
     - Medium
     - Such a sense, and one that cannot happen in its state, is booked in the cell description and written as a table of zeros; ``checks/power_unseen`` accepts a group that selects no measured edge only where it is zero.
     - ``tests/test_power_unseen.py`` (a group with energy and no stimulus fails)
     - Replaced by the power booking revision: such a sense holds the same edge's energy in its reference state (P20), and ``checks/power_unseen`` compares it with that state's fresh edge.

Weighted power and the tests
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - Comparisons of femtojoules passed whatever the values
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless one is given, even beside ``rel``. A test of the weighted experiment held a PDP of 1.79e-13 J, with w_c applied twice, equal to the hand calculation's 1.63e-13 J; 41 comparisons of energies, charges, times and powers in the tests were as open.
     - High
     - Every ``pytest.approx`` in the tests states its absolute tolerance, 0 where the relative one is meant. All tests pass with it.
     - ``tests/test_weighted_run.py`` under the fault ``w_c_applied_twice`` of ``signoff/sample_typ.toml``, which now fails it
     - Fixed.
   * - W2
     - A weighted report needs a check that does not share its deck
     - The report's figures come from integrator nodes in the experiment's own deck, so an error of gain or monitor would be read back the same way.
     - Medium
     - A second deck integrates each monitor by ``.measure integ`` and measures each delay by trig and targ, and the test combines them by hand with the paper's formulas.
     - ``tests/test_weighted_run.py`` (PWR, PDP and EDP within 1 %; a factor of 2, w_c twice and swapped monitors shown to move PDP by more than 2 %)
     - Fixed.

Whole designs
-------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The two sample cells sat at different corners
     - sg13g2_dfrbp_1 was built at typ and sg13g2_lgcp_1 at mission_low, so no whole path or register through both could be timed or powered from one library (review case 5 of the second review).
     - High
     - The sample builds sg13g2_lgcp_1 at typ as well, whole; its hidden power at typ misses the kit median and is left out (``config/left_out.toml``).
     - ``checks/timed_paths``, ``checks/mapping``, the sample build
     - Built. The typ library holds both cells' hidden power since the power booking revision; the shift register's report_power is not built (signoff/pending).
   * - D2
     - A path's arrival is printed twice in a timing report
     - ``report_checks`` prints the data arrival time in the path and again, negated, in the slack sum, so a count of four values for two paths failed the check on a good run.
     - Low
     - The first arrival of each reported path is read, and exactly two paths must be reported.
     - ``tests/test_timed_paths.py`` (the report with its summary, one path, no path, a warning)
     - Fixed.
   * - D3
     - The pooled output-power median hides a cell
     - With sg13g2_lgcp_1 at typ the output power median against the shipped tables is 9.9 % over 392 points and passes, while the shipped GCLK fall tables lie 3 to 5 times below ours (GCLK rise 26 to 76 %).
     - Medium
     - None yet: the specification pools the tables of a corner. ``build/checks/kit_power.md`` gives the median of each row, so the GCLK fall rows are in view.
     - ``checks/kit_power``
     - Closed: ``checks/kit_power`` gates each cell's own median since the power booking revision, with one-output cells' tables booked as the shipped ones are; sg13g2_lgcp_1's output power median is 5.9 % over 98 points on the CI sample of 90c95c5 (2026-12-21).

Mission corners
---------------

Found in the release builds of 2026-12-20 (doc/performance.md): C1 to C3 in the morning's, of the two first cells, C4 in the afternoon's, of the four cells, at every corner of the default plan. C5 to C8 were found in the committed samples on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - A failed run stopped the whole build
     - The RESET_B to Q row of sg13g2_dfrbp_1 at cold failed, and the build stopped with every other corner's jobs unfinished.
     - High
     - A failed job fails its cell and corner alone: the pair runs no further phase, is left out of its library, and the build names it and ends with exit 1; the release run checks the cells and corners that were written.
     - ``tests/test_cli.py`` (a build that fails one cell and corner)
     - Fixed.
   * - C2
     - At -55 C the slowest RESET_B edge does not settle
     - Row 6 (2.507 ns) of RESET_B to Q of sg13g2_dfrbp_1 at cold: a quiet window (peak 0.6 uA, no output moves) ends 15.5 nA above leakage at 8.1 ns, and after the spacing was doubled to 16.3 ns its tail is 0.4 nA 1.5 ns before the end, while the solver's current at the end itself, a breakpoint after long steps, reads -9.3 nA; 1 % of its peak is 6 nA.
     - High
     - A window has also settled once its end current lies within 10 nA of leakage, as the hidden-power windows already did (H2): such a tail carries at most 0.1 fJ into the next window. Windows with a peak above 1 uA meet the 1 % rule first, so output events keep it.
     - The cold build of both cells on 2026-12-20 (2,306 runs, no failed pair) and the release build; ``tests/test_hidden.py`` (the floor just inside and just past)
     - Fixed. The doubled run of row 6 passes on a -9.3 nA end, close to the floor.
   * - C3
     - At -55 C the clock gate's CLK fall slows with its load past the calibration tolerance
     - Row 3 (329.4 ps) of CLK to GCLK of sg13g2_lgcp_1 at cold: the driver trimmed at the smallest load reaches the pin at 332.76 ps at a larger load, 1.02 % slow against the 1 %.
     - Medium
     - A load whose run puts the pin's edge past the tolerance trims the driver again, from the row's capacitor, in that load's own runs; the row records the capacitor and trims of each such load.
     - ``tests/test_windows.py`` (a row whose largest load pulls the pin 2.8 ps slow, one whose loads stay inside, one that cannot be trimmed); the cold build of both cells on 2026-12-20
     - Fixed.
   * - C4
     - Three delay and slew tables at cold miss signoff's 5 %
     - In the release signoff of 2026-12-20: RESET_B to Q_N rise of sg13g2_dfrbp_1 at 18.6 ps and 64.8 fF, 374.1 ps written against 394.1 ps in ngspice from CLK=0 D=1 RESET_B=1, a side state that our scan, made at one inner point of the table, did not pick at -55 C; the GCLK fall slew of sg13g2_lgcp_1 between grid points (57.14 ps against 53.78 ps at 485.1 ps and 12.2 fF); RESET_B to Q fall of sg13g2_dllrq_1 between grid points (390.9 ps against 412.7 ps at 1,885 ps).
     - High
     - Left out of the cold library until C6 and C7, then written again.
     - ``checks/timing_between`` (the three groups at every centre)
     - Fixed.
   * - C5
     - Committed libraries older than the code
     - samples/ held libraries of 7b6bef2, without typ hidden power and with the slowest GCLK fall; report_power read a register 73 % low.
     - High
     - Written again from the release build of 7f0dc99.
     - ``tests/test_samples.py``
     - Fixed.
   * - C6
     - Clear tables faster than a side state
     - RESET_B to Q_N rise of sg13g2_dfrbp_1, mission_low, 2,507 ps, 1 fF: 865 ps written, 1,068 ps with CLK high.
     - High
     - Each entry from the slowest side state.
     - ``tests/test_samples.py``; ``checks/timing_between``
     - Fixed.
   * - C7
     - Delay and slew bend between 1 and 23.4 fF
     - CLK to Q_N fall slew of sg13g2_dfrbp_1, 2.15 of the bound at 4.84 fF.
     - Medium
     - 4.837 fF on four arcs, 10.64 fF on one.
     - ``tests/test_samples.py``; ``checks/timing_between``
     - Fixed.
   * - C8
     - Constraint tables miss at grid-cell centres
     - 243 of 954 centres in 75 tables missed, worst 11.96 of the bound.
     - High
     - Rounds 2 and 3 where centres missed.
     - ``checks/constraint_unseen --every``; ``tests/test_grids.py``
     - 36 tables still miss, left out and listed.

Power at unseen points
----------------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - ``.measure integ`` reads short at the characterisation's time step
     - The check's decks integrate the supply current from its saved time points. With the 50 ps largest step of the characterisation a plain 100 fF load behind a 100 ps edge read 2 % short, which at 0.3 pF is 8.6 fJ against a 3 fJ bound.
     - High
     - The check's decks run with a 10 ps largest step (0.15 % short there). The characterisation keeps its integrator node, which the simulator integrates itself.
     - ``tests/test_power_unseen.py`` (C VDD\ :sup:`2` a cycle within 1 %, and a window less its load within 0.2 % of C VDD\ :sup:`2`)
     - Fixed.

Latches
-------

Found while sg13g2_dlhq_1 and sg13g2_dllrq_1 were built at typ on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - A latch's relaxed delay was shared along the wrong axis
     - The searches share the relaxed delay of a table's first point by column, since a clock-to-output delay depends on the related slew. A latch's setup watches Q from D's own crossing, so its relaxed D-to-Q delay depends on D's slew: the 516 ps row took the 18.6 ps row's 169 ps, every run grew past 10 % of it, and setup of both latches failed with no bracket.
     - High
     - The relaxed delay is shared along the observed edge: by column where the related pin is watched, by row where the constrained pin is.
     - ``tests/test_constraint.py`` (a flip-flop's setup shares by column, a latch's by row); the typ build of both latches
     - Fixed.
   * - L2
     - The shipped power of sg13g2_dllrq_1 is a third of that of sg13g2_dlhq_1
     - The two latches share their circuit, the clear aside. Our D to Q energies agree between them (15.3 and 19.1 fJ against 15.0 and 19.2 fJ at the first index), and the shipped sg13g2_dlhq_1 tables are close to ours (14.4 and 15.2 fJ), but the shipped sg13g2_dllrq_1 tables hold 6.3 and 3.6 fJ. Against them our output power misses by a median of about 200 %.
     - Medium
     - None in our method. ``checks/kit_power`` pools every written cell at typ, as its specification says, and gives each cell's median. With sg13g2_dllrq_1 the release build's median was 39.2 % over 833 points against 35 %, so its output power is left out of the typ library (``config/left_out.toml``), measured from its results (256.7 % over 245 points) and listed; without it the median is 24.4 % over 588 points.
     - ``checks/kit_power`` in the release build
     - Open: like for like the cell's own output power median is 110.3 % over 294 points (a typ build of sg13g2_dllrq_1 without constraints, 2026-12-21); left out of the typ library and listed in signoff/pending.
   * - L3
     - Hidden power of the latches against the shipped tables
     - Each D edge of a closed latch draws charge from VDD through the gate coupling of its input stage on the fall and gives it back on the rise (ours 5.4 and 1.2 fJ), while the shipped groups book about their mean on both (3.7 fJ); each RESET_B edge of sg13g2_dllrq_1 draws or gives back about 2 fJ, where the shipped groups hold 0.1 fJ. The median error is 38.4 % over 147 points, against 35 %.
     - Medium
     - The comparison stays as specified: the latches' hidden power is left out of the typ library (``config/left_out.toml``) and listed with its error.
     - ``checks/kit_power``
     - Closed by the power booking revision: as the mean of rise and fall, sg13g2_dlhq_1's hidden power median is 11.3 % over 21 points (CI sample of 90c95c5) and sg13g2_dllrq_1's 32.1 % over 55 points (a typ build without constraints), both on 2026-12-21; both are written at typ.
   * - L5
     - A bare rung at the edge of the tolerance cannot be trimmed faster
     - At mission_low the calibration reached the 18.6 ps index of the latches' enable fall with the bare strongest single rung at 19.08 ps, inside the 0.5 ps tolerance. In a hidden-power run of the latch the pin fell in 19.12 ps; no shaping capacitor makes a bare rung faster, so every trim stayed at none and the row failed, and with it both latches at mission_low in the release build.
     - High
     - A bare rung that the arc run leaves too slow indexes its row by the slew measured at the pin, as an index out of the ladder's reach does. A hidden-power row takes one index a sense for all its states: the index slew, or the mean of the states that could only be measured, and every state's edges must lie within the tolerance of it.
     - ``tests/test_windows.py`` (a bare rung left 0.52 ps slow; edges apart), ``tests/test_hidden.py`` (a row with one such state, one on its index, one whose states lie apart)
     - Fixed; both latches at mission_low were built again.
   * - L6
     - report_power weighs hidden power of a tied pin's other state
     - With GATE of sg13g2_dlhq_1 tied high in the netlist, OpenSTA still weighed the D groups whose when strings need GATE low: on the mission_low library, which holds hidden power, the open-latch total was 9.12 % above ngspice at 5 fF, and 0.92 % once GATE's activity was set to none with duty 1 (runs of 2026-12-20). The first typ run, whose library still held the latches' hidden power, was 8.61 % high for the same reason.
     - Medium
     - ``checks/latch_power`` set GATE's activity and duty explicitly, as it did those of d and Q.
     - ``checks/latch_power``, retired into ``checks/design_power``, whose registers tie no pin
     - Fixed in the check; a user who ties an enable must set its duty too (README, Using the libraries in OpenSTA).
   * - L7
     - Two latch constraint tables bend between the kit's index slews
     - ``checks/constraint_unseen`` on the release build missed at four of its 224 points: the hold of a falling D of sg13g2_dlhq_1 at typ (2.16 ps from the table at 807.6 ps, bound 2 ps) and mission_low (2.53 ps at 1,779.6 ps), and the recovery of sg13g2_dllrq_1 at typ (3.61 ps against 3.34 ps) and mission_low (5.38 ps against 4.43 ps). The fresh searches agree with the written grid points' neighbours; the tables bend between the 516 and 1,263 ps and the 1,263 and 2,507 ps index slews of the kit's 4-point grid.
     - High
     - Each such table is left out of its corner's library by name (``config/left_out.toml``, ``constraint:CASE``) and listed with its error; the writer refuses any other missing constraint table, and ``checks/constraint_unseen`` refuses a left-out table that is written or not listed. A table of more index points would serve and is not built.
     - ``tests/test_plan.py`` and ``tests/test_constraint_unseen.py`` (a left-out table, one written though named, one missing unnamed); the release checks of 2026-12-20
     - Open: the four tables stand in signoff/pending.
   * - L4
     - The release of RESET_B in an open latch raises Q in no arc
     - With GATE_N low and D high, RESET_B rising raises Q. Neither our library nor the shipped one has that arc, and signoff notes it as left out.
     - Low
     - Not built: listed in signoff/pending; the hidden-power description books that edge as an output event.
     - signoff's liberty check (a note)
     - Open.

CI time
-------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - CI spent its time on parts that its libraries do not write or read
     - The CI run of d78c026 took 77.2 minutes on 2 cores, over the 60. About 320 of its runs measured typ hidden power that ``config/left_out.toml`` keeps out of the library, for the left-out report of ``checks/kit_power`` alone, and about 670 searched the clock gate's typ constraints, which only ``checks/constraint_unseen`` reads.
     - High
     - A plan entry may build a cell ``without`` its constraints or hidden power; the build runs no such job, the writer writes no such group (and refuses a missing constraint table otherwise), ``checks/constraint_unseen`` and ``checks/kit_power`` say what the plan left out, and each part so left out must stand in signoff/pending. The release plan leaves nothing out.
     - ``tests/test_plan.py``; the CI run of 0dcfbed (doc/performance.md)
     - Fixed in the CI sample.

Checks that passed without comparing
------------------------------------

A strict reading of the code at 7b6bef2 found checks that could pass without the comparison they stand for, faults that were caught by a crash, and lists that could drift from the libraries. Each case is now a test that fails on the code before the fix, or a run named below.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Faults caught by the error path
     - ``power_unseen: FAIL`` was printed only by the exception handler. The rise and fall swap was caught because Q related to RESET_B has only a fall table, so the swapped lookup raised, and the wrong-``when`` patch left GATE of sg13g2_lgcp_1 without a ``!CLK`` group, whose partition check raised; the second ``CLK & !GCLK`` group overwrote the first unnoticed.
     - High
     - Every check prints ``NAME: ERROR`` and exits 2 when it cannot run, and one ``NAME: FAIL`` line for each missed point with exit 1. A repeated ``when`` on one pin is an error. The swap patch swaps only groups that hold both tables, and the wrong-``when`` patch exchanges the labels ``!CLK`` and ``CLK & !GCLK`` of GATE, keeping a partition. Each fault's ``says`` is the miss line of its caught point.
     - ``tests/test_power_unseen.py`` (a repeated group, the swap caught on GCLK related CLK from a recorded fixture, the miss lines); the faults of ``signoff/sample_typ.toml`` and ``signoff/sample_mission_low.toml``, caught on their miss lines in the signoff runs of 2026-12-20 on commit 1f99c55 (SIGNOFF OPEN on the Q_N 'tool:' row, and SIGNOFF PASS)
     - Fixed.
   * - R2
     - The pending reader let gates through
     - Only keys whose middle part was ``check``, ``reference``, ``*`` or ``arcs`` were read, so ``mission:figure:kit_median``, ``mission:gate:timed_paths``, ``mission:checks:power_unseen`` and a ``not built yet`` row of the existing kit_power check all stood.
     - High
     - A key that names one of our accuracy gates anywhere is refused, and so is a ``not built yet`` row of a check whose module exists, and a key given twice.
     - ``tests/test_pending.py`` (the four rows, keys just short of a gate, a check built after its row)
     - Fixed.
   * - R3
     - The fixed constraint points could not tell a table from its transpose
     - Both fixed points lay on the diagonal of the 4 by 4 grid, where a table and its transpose interpolate alike, and the 18.6 to 516 ps interval was never sampled.
     - High
     - The interior point lies at the midpoints of the first interval of the constrained slew and the second of the related slew. At that point 9 of the 10 setup, hold, recovery and removal tables of the CI sample missed (R15).
     - ``tests/test_constraint_unseen.py`` (a transposed table fails at the interior point and passes the old ones)
     - Fixed; the tables it found are R15.
   * - R4
     - Table 1 accepted any failure
     - CI passed a non-zero exit of ``checks/table1`` whenever its pending row stood, so a crash or a 50 % miss passed.
     - Medium
     - A miss exits 1 and a run that cannot be made 2. With ``--pending`` a miss beyond the worst error that its row states exits 3. CI accepts 0 and 1 only.
     - ``tests/test_table1.py`` (the row's figure just met and just exceeded, a row without its figure, no row)
     - Fixed.
   * - R5
     - Left-out parts that nothing watched
     - A ``timing:`` entry or hidden power left out at another corner needed no row, a left-out name that matched no group still printed "Left out", and ``power_unseen`` took its hidden pins from what it found written, so a dropped group passed.
     - High
     - ``checks/left_out`` in CI: every entry names a part that its cell description makes, at a known corner, and has its own row ``mission:arc:CELL/CORNER/PART`` that states its error. The writer refuses a left-out name that matches no part. ``power_unseen`` takes its groups from the description, less the parts left out or built without.
     - ``tests/test_left_out.py``; ``tests/test_plan.py`` (a name with no group); ``tests/test_power_unseen.py`` (a dropped hidden or output group)
     - Fixed.
   * - R6
     - Left-out parts were never measured again
     - A part left out for missing a gate was not compared on later builds, so it would stay out after it passed, and its row's figure was never checked. One row gave the two latches' pooled figure.
     - High
     - ``checks/kit_power`` and ``checks/constraint_unseen`` measure every left-out part that the build makes against its gate, by the cell's own figure, and fail when it now passes or when its error moved by more than a tenth from the entry's. The three timing groups left out at cold have signoff's arcs item as their gate, which we do not repeat, and stand in signoff/pending as not measured again.
     - ``tests/test_kit_power.py``, ``tests/test_constraint_unseen.py`` (a part that now passes, a figure moved by just over and just under a tenth, a missing figure)
     - Fixed, but for the cold timing groups (listed).
   * - R7
     - Claims the code did not back
     - The README said that ``checks.pending`` refused an accuracy gate, the method said that ``power_unseen`` compared hidden power at typ, the left-out list named the wrong points, the README credited the typ sample with faults from a run before the swap patch was remade, D3 had no pending row, and every library listed the latches as not held.
     - Medium
     - Each is restated from a run, D3 stands in signoff/pending, and the library notes name the mission's cells that the library lacks.
     - ``tests/test_library_notes.py``; the runs named in the README
     - Fixed.
   * - R8
     - A test looser than what it guarded
     - The closed-latch window of sg13g2_dlhq_1 was held to 0.5 fJ of its ``.measure integ`` run on a 1.39 fJ window, about 36 %.
     - Low
     - The two methods agreed to 0.16 aJ on 2026-12-20, and the test holds them to 5 aJ.
     - ``tests/test_hidden.py``
     - Fixed.
   * - R9
     - CI's tail passed failures
     - The status of the warm rebuild was not read, and ``sample_mission_low``, which the README expects to pass, could end OPEN.
     - Medium
     - The warm rebuild's status gates CI, and a configuration that the README expects to end SIGNOFF PASS fails CI on OPEN.
     - ``.ci/run``
     - Fixed.
   * - R10
     - Two readers of one list, and the search tangled with the decks
     - ``plan.unlisted`` read the pending list a second time and accepted a garbled row, and the constraint search shared a 760-line module with the decks and measurements.
     - Low
     - One pending reader, which fails on a garbled row. The search is ``cellcornerpower/search.py``, with no simulator; a table searched with the old code and the new gave the same values in the same 177 runs.
     - ``tests/test_plan.py``, ``tests/test_constraint_search.py`` (the search imports no simulator)
     - Fixed.
   * - R11
     - A user's own plan was refused for the project's list
     - A plan of one's own with a ``without`` table built its 198 runs and then failed its write, because the project's signoff/pending had no row for the parts it left out.
     - Medium
     - Only the project's plans under config/ need their rows, checked before any worker starts. A user's plan notes the parts in its library comment and report, and exits 0.
     - ``tests/test_cli.py``
     - Fixed.
   * - R12
     - A garbled cache entry stopped the build
     - An entry cut short ended ``build`` with a traceback.
     - Medium
     - The entry is moved to ``build/cache/damaged/``, one line says so, and the job runs again and rewrites it.
     - ``tests/test_cache.py`` (a truncated entry run again)
     - Fixed.
   * - R13
     - A lost worker stopped the build silently
     - With one worker killed during the calibration of sg13g2_lgcp_1, three jobs failed with no reason and nine never started.
     - Medium
     - Each worker records the job it holds. A broken pool is started again and its unfinished jobs run once more, and a job whose worker dies twice fails in one line that names it and the signal.
     - ``tests/test_cache.py`` (a worker that kills itself once and twice)
     - Fixed.
   * - R14
     - Wall-clock time in the cache key
     - Every later job's spec held the calibration's whole result, its ``seconds`` included, so a calibration run again to equal values made 171 of 198 runs miss the cache.
     - Medium
     - Later jobs carry only the calibration's pin, sense, bare slews and driver points.
     - ``tests/test_cache.py`` (a calibration run again leaves every later key unchanged)
     - Fixed.
   * - R15
     - Constraint tables too coarse over the kit's first slew interval
     - Once the interior point of ``checks/constraint_unseen`` left the diagonal (R3), it fell in the constrained slew's first interval, 18.6 to 516 ps, where 9 of the 10 setup, hold, recovery and removal tables and 3 of the 4 pulse-width tables of the CI sample missed 5 % or 2 ps, by up to 11.46 ps (sample of dbf74e9, check of 0cc739c); a scratch build of the latches missed likewise at mission_low.
     - High
     - The interval's midpoint, 98 ps, is added to the constrained slew of every constraint and pulse-width table at typ and mission_low (``config/grids.toml``), and the tables are written on templates of their own size. The one table left beyond its bound, the setup of a falling D of sg13g2_dfrbp_1 at typ, takes a second round on the related slew (807.6 ps), after a trial on D's slew did not help. Cold and hot keep the kit's grid until the release build's check asks.
     - ``tests/test_grids.py`` (rounds, midpoints, one table, a refined table read back by liberty-parser and OpenSTA); ``checks/constraint_unseen`` on the CI sample built at 42a583f: 28 points, worst 1.00 of its bound (2026-12-20)
     - Fixed in the CI sample, and in a scratch build of the latches at typ and mission_low after a second round on five tables of sg13g2_dllrq_1 (commit 6540845). Superseded by C8.

Power booking revision
----------------------

The plan was revised to book energy the way OpenSTA weighs it (plan, "Energies written to Liberty") after held-out designs read 31 % low and 30 % high in report_power. Findings 19 to 22 of the plan's review of that revision, and B1, found in the trial of the new booking on the CI sample of 90c95c5 (2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P19
     - The clock gate's nearest state reloads its latch
     - For GCLK falling with GATE steady, the nearest state in which the CLK fall moves no output is the latch at 0 with GATE high, where the CLK fall reloads the latch: 20.09 fJ against 17.61 fJ for the whole event, a GCLK fall table of -2.48 fJ.
     - High
     - The reference state changes no stored level either (GATE low, latch at 0); loading a cell refuses a reference that moves an output or the stored level, or that lies farther than another; the reload goes on the GATE edge that causes it; the writer refuses an output table more negative than the power bound.
     - ``tests/test_reference.py`` (a reference that reloads a stored level fails), ``tests/test_booking.py`` (reference plus tables against the event's window at one point, for CLK to Q of sg13g2_dfrbp_1 and D to Q of sg13g2_dlhq_1; a remainder just past the bound refused)
     - Built. On the CI sample of 90c95c5 the GCLK fall table holds 5.4 to 12.0 fJ at typ.
   * - P20
     - An edge that cannot occur kept a zero table
     - An open latch closes with D equal to Q, so the GATE fall in D & !Q and !D & Q was written as zeros; OpenSTA averages rise and fall and weighs the four states at 0.25 each, and the latch register read 20 % low.
     - High
     - Such an edge, and one that moves an output, holds the same edge's energy in its reference state.
     - ``tests/test_booking.py`` (``test_data_event_of_the_open_latch_sums_to_its_window``: the D group of the open latch holds the closed latch's measured edge; ``test_opensta_latch_power_against_the_tables_by_hand``: OpenSTA on one sg13g2_dlhq_1 against the tables by hand); ``checks/design_power`` on the latch registers
     - Built. The register of two sg13g2_dlhq_1 reads 1.4 % and 2.4 % below ngspice at typ at 0.25 and 1 data transitions a cycle (finding E1).
   * - P21
     - The CI budget did not hold the new checks
     - Typ hidden power and output power in every side state add about 550 runs; the shift register at mission_low needs a flip-flop that the CI sample does not build there.
     - Medium
     - CI builds typ hidden power again and runs the design checks at typ; cheaper check decks and searches pay for it.
     - The CI stages in ``doc/performance.md``
     - Open: CI on 2 cores is over its 60 minutes; the sample characterisation alone took 57.5 minutes on e716088 (listed as ``mission:figure:ci_time``). The shift register and design checks run side by side in CI, one worker each.
   * - P22
     - The 'tool:' rows for Q_N energy were not true
     - signoff divides an event's energy between outputs that switch together, so it does not book the whole event on each pin.
     - Medium
     - Q and Q_N each hold half of the event at 1 fF less half of the reference energy, plus what their own load adds; the five 'tool:' rows are removed.
     - signoff's energy items on Q and Q_N (``signoff run signoff/sample_typ.toml``: 92 of 92 arcs items on the CI sample of 90c95c5 written by the new booking), ``tests/test_booking.py`` (``test_clock_event_of_the_flip_flop_splits_evenly_and_sums_to_its_window``: Q and Q_N with the reference add up to the ngspice event, each 1 fF entry half of the event less the reference)
     - Built.
   * - B1
     - A reload booked on GATE alone fails signoff's GATE energy
     - With the CLK fall's reload booked on the GATE rise in CLK & !GCLK, that group's rise plus fall held 8.16 fJ at 18.6 ps, where signoff's GATE pulse with CLK held high draws 0.05 fJ (no reload happens), and its energy item failed.
     - High
     - The other edge of GATE in the same state can only come before the CLK fall and cancels the pending reload, so it gives the same energy back; any sequence then sums to what it draws.
     - signoff's energy item for GATE of sg13g2_lgcp_1 at typ and mission_low (92 of 92 and 17 of 17 arcs items on the CI sample of 90c95c5)
     - Built. OpenSTA averages rise and fall, so it misses the reload of an enable that changes while CLK is high (measurement method, section Hidden power).

Design power checks
-------------------

Found while ``checks/shift_register`` and ``checks/design_power`` were built on the typ release library of 2026-12-21 (2192b6e), each in a run of the check.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 14 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - OpenSTA weighs the flip-flop's master load at a half
     - The CLK fall of sg13g2_dfrbp_1 with D unlike Q loads the master: 19.99 fJ against 12.36 fJ with D like Q (18.6 ps, typ). OpenSTA takes the states of D unlike Q at a half; in a register a reload is pending only after an edge that left D unlike Q. The shift register read 22.3 % high at 0.25 data transitions a cycle and 37.9 % at 1, while the tables summed over ngspice's events were within 0.10 % and 0.16 %.
     - High
     - The load is booked on the edge that makes it pending (a D edge, or the release of RESET_B with D high; E6), and the CLK fall holds the state with D like Q (measurement method, section Hidden power); the opposite edge of the state gives it back, as B1 requires, and so does the reset that clears the master. Loading a cell takes no caused edge's own state as its reference, since the description shows no master.
     - ``checks/shift_register``; ``tests/test_reference.py`` and ``tests/test_cells.py`` load the description
     - Built. At typ the register reads 0.5 % high and 3.5 % low with its enable low in one burst of four cycles, within 4.11 % at every corner of the release.
   * - E2
     - OpenSTA's activity through a clock gate
     - With the enable low one cycle in four, OpenSTA read the register 11.87 % and 30.02 % high at 0.25 and 1, the tables over the events within 0.19 % and 0.03 %. OpenSTA gives each register's Q its D's activity whatever the gate lets through, and the gated clock d(CLK) P(GATE) + d(GATE) P(CLK) transitions.
     - Medium
     - None in the library: no port activity that a user sets reaches those nets. The check's gated cases hold the enable low in one burst of four cycles; the one-in-four cases run on every build as listed misses.
     - ``checks/shift_register`` (listed cases); signoff/pending ``mission:figure:gated_register_activity``
     - Open, listed.
   * - E3
     - The event sum met D and Q of like flip-flops at once
     - In the register at 1 data transition a cycle, D of each stage crosses within picoseconds of its own Q, and the state before the D edge read Q's old level: the tables over the events read 8.69 % low.
     - Medium
     - An output already moving for an earlier cause counts as moved when an input edge meets it.
     - ``checks/shift_register`` at 1 (0.01 % after the fix); ``tests/test_design_power.py`` (the event sum by hand)
     - Fixed.
   * - E4
     - The check lost its relative paths
     - ``checks/shift_register --plan config/mission.toml`` ended with ERROR: the worker had moved into its run folder before the plan was read.
     - Medium
     - The plan, corners and libraries are read before the worker starts.
     - ``tests/test_design_power.py`` (a relative plan, a plan without corners)
     - Fixed.
   * - E5
     - An edge cut off by the run's end read as a runt
     - At 200 fF on GCLK the last fall starts 0.8 ns before the run ends and never reaches its lower threshold; the edge finder measured every crossing before it looked at the span.
     - Medium
     - Only crossings inside the span are measured; a runt inside it still fails.
     - ``tests/test_design_power.py`` (a cut-off edge, a runt)
     - Fixed.
   * - E6
     - Reload across a reset with CLK high
     - Released with D high, the master's reload at the CLK fall went unbooked: 1.44 of the bound at typ.
     - High
     - The release books it; the clearing RESET_B fall returns it.
     - ``checks/sequence_power``
     - Built.
