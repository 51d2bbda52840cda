========================================
ucpathage design review, findings status
========================================

1 Scope
=======

The design review of the architecture raised nine findings, DR-1 to DR-9. A
second review of the plan raised three more cases, which were each run in
ngspice before they were entered here. Later findings, DR-10 to DR-15, came
from measuring what had been built, and so did DR-21, DR-27 and DR-33 to DR-35.
A review of the plan's third turn raised DR-16 to DR-20 and a review of the
change of input edge raised DR-22 to DR-26. Those that the work so far covers,
DR-16 to DR-20 and DR-22 to DR-26, are entered in section 5. A review of
the paths and the Monte Carlo run raised DR-28 to DR-32, whose parts are not
built yet and which are not entered here. The tables name, for each finding,
what fails, how severe it is, the fix in the design, and the test or run that
covers it. A finding whose part is not built yet says so, and the part stands
in ``signoff/pending``.

2 Findings of the design review
===============================

The nine findings and their cover are as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR-1
     - The latch's special_nfet_01v8 aliased to nfet_01v8 finds no model bin
       below W = 0.42 um, so the latch and two paths cannot run.
     - high
     - special_nfet_01v8 is simulated as its own kit device from the model
       files that the tt section includes.
     - ``tests/test_cells_op.py`` runs one operating point of each of the six
       cells, the latch among them. The device-table session of
       special_nfet_01v8 at W = 0.36 um runs in CI at -40 and 25 C, and its
       playback gates CI (device tables document, section 6).
   * - DR-2
     - The device grid stopped at Vbs = -0.2 V and Vgs = 0, while the latch's
       X5 sits at Vbs = -1.37 V and closed pass devices at negative Vgs.
     - high
     - The grid spans Vgs from -Vmax and Vbs from -Vmax, and a lookup outside
       it raises.
     - The playback of every table holds points at Vbs = -1.37 V, at
       negative Vgs and in the first interval of each axis, and gates CI.
       ``tests/test_interpolate.py`` checks that a lookup just past each edge
       of each axis raises.
   * - DR-3
     - Merged parallel devices cannot carry separate Monte Carlo draws.
     - high
     - Only devices with equal shifts merge.
     - ``tests/test_solver.py`` draws a shift for each of the eight parallel
       NMOS of lpflow_clkinvkapwr_8 and compares the solver with ngspice and
       eight gate sources at 0.60 V. The same test shows that one merged
       device at the mean shift misses the falling delay (solver document,
       section 8).
   * - DR-4
     - A closed latch starts in whichever state the operating point finds.
     - high
     - Every latch deck and path stimulus sets the state and asserts that Q
       starts at the opposite rail.
     - ``tests/test_latch.py`` runs the kit's latch with D already at its
       final value and checks that the row deck fails naming the cell, the
       corner and where Q stood, and that the deck as written moves Q both
       ways. ``tests/test_latch_stress.py`` and ``tests/test_twins.py`` hold
       the stress cycle and the latch's twin decks to the same rule, and
       ``tests/test_solver.py`` the solver's latch runs. The CI run of commit
       31e6fe8 characterised SLEEP_B to Q rising and falling at 1.80 V and
       0.60 V, and signoff's arcs check passed them. The kapwr_clock path is
       not built yet and stands in ``signoff/pending``.
   * - DR-5
     - Setup and hold defined on a clock-to-Q delay that does not exist at the
       closing edge.
     - medium
     - Setup from a 10 % push-out of the D to Q delay, hold from a Q
       disturbance of at most 10 % of the swing.
     - ``tests/test_latch.py`` holds each judgement to made-up waveforms
       just inside and just past its limit, and holds the committed sample's
       setup, hold and pulse width at 0.5 ns on both slews to these
       definitions in a second simulation of its own (characterisation
       document, section 11.3). signoff's arcs check simulated the latch's
       constraints at the CI corners in the CI run of commit 31e6fe8 and
       passed them.
   * - DR-6
     - A behavioural source cannot read ``@m[id]`` in ngspice 45.
     - high
     - The stress deck saves the vectors and integrates with ``let`` and
       ``meas tran ... integ``.
     - ``ucpathage stress`` compares both integrals of every NMOS,
       transition and static state of the six cells at tt_025C_1v80 and
       tt_n40C_1v80, and of the reference stress, within 2 %, and a miss
       fails CI (stress document, section 4). The latch's enable vector
       is judged the same way over its cycle (stress document, section 6).
   * - DR-7
     - Dropping Vdsat moves the calibration and the mission stress alike, so
       the delay shift check cannot catch it.
     - medium
     - The fault is aimed at the second-simulation integral of a pull-down
       NMOS.
     - The [[fault]] entry field_without_vdsat of
       ``signoff/lpflow_ci.toml``, which must fail the second simulation of
       lpflow_clkinvkapwr_8 X1 in signoff's faults check.
   * - DR-8
     - The CI sample and the solver budget did not add up.
     - high
     - Three corners in the CI sample, checked points only for twins and
       faults, 30 unseen points in CI, deck steps of window/2000.
     - The arc deck runs each input edge as its own transient with a
       largest step of its window over 1,000
       (``characterise.STEPS_PER_EDGE``), the step of the earlier two-edge
       window over 2,000 (DR-13). The CI time of each landing is recorded in
       its closing note. The solver
       benchmark runs 100 samples against 100 ngspice decks in one run of
       the main job, and ``reports/solver_accuracy.md`` gives the ratio.
   * - DR-9
     - At the default mission the shift lies below the table resolution.
     - high
     - Fresh and aged twins in one deck, and a measured zero-shift floor.
     - The never-faster and delay-shift checks run each aged arc with its
       fresh twin, a reference instance and a zero-shift twin in one deck
       (ageing document, sections 2 to 5). The floor at each CI corner is
       the largest difference of the zero-shift twin from the fresh
       instance, 0 ps at tt_025C_1v80, under 1e-6 ps at tt_n40C_1v80_aged
       and 0.135 ps at tt_n40C_0v60 in the CI run of commit f1f7675.
       ``ucpathage ageing`` runs both checks at the default and the harsh
       mission in CI and in the main job, and the ageing report marks each
       change below the table accuracy.

3 Cases of the second review
============================

Each case below was run in ngspice 45 at one point before it was entered, with
one thread and the tt section's model files included one by one. The decks
were short runs made for this check and were not committed. Every number in
this section comes from those runs, at the supply, temperature, slew and load
that its paragraph states.

3.1 The asinh current table near Vds = 0
----------------------------------------

For nfet_01v8 at W = 0.42 um, Vgs = 1.8 V and 25 C, the current is 10.70 uA
at Vds = 25 mV and 5.40 uA at 12.5 mV. With I0 = 1 pA on a 25 mV grid, cubic
Hermite interpolation of asinh(Id/I0) with difference slopes gives 17.5 nA at
12.5 mV, which is 300 times too low. Dividing Id by 1 - exp(-Vds/Vt) before the
asinh brings the worst ratio in the first interval to 0.9995, provided the
value at Vds = 0 is taken from the swept current's own slope. The device's
``@m[gds]`` at Vds = 0 is 24 % higher than that slope and would leave a 23 %
error.

The case holds for the interpolation. Its side claim of an 18 mV drop across
the supply-side PMOS of lpflow_inputiso1p_1 at 0.60 V does not hold, since
that device carries only leakage and drops 6.9 uV.

The divisor alone proved too little near threshold when the tables were
built. In a development run on 25 mV Vds steps, with the value at Vds = 0 taken
from a fit of the first three nodes, the playback of nfet_01v8 at W = 0.42 um
and 25 C put the current at Vgs = 0.612 V and Vds = 6.3 mV 4.8 times its bound
off. The code of that run was not committed. The reduced current bends within
the first 25 mV on the scale of Vt there, so the grid now steps Vds by 5 mV up
to 25 mV, and the playback holds points below 5 mV (device tables document,
sections 2 and 5).

3.2 The latch's enable inverter never ages
------------------------------------------

With D toggling and SLEEP_B held at 1, the latch's X12 stays on at Vds near
zero and its stress integral is zero. With SLEEP_B toggling and D set opposite
to Q before each opening, X12 collects 6.79e-12 C/m over four SLEEP_B edges,
2.4 times the output pull-down X6 in the same run (1.80 V, 25 C, 2 ns slew,
5.2 fF load). The case holds. ``cells.toml`` gives the latch a second stress
vector that clocks SLEEP_B, and ``ucpathage stress`` builds it (stress
document, section 6). In a development run of that vector at tt_025C_1v80 on
the working tree after commit 63b91b4, at a 4.98 fF load, X12 collected
6.78e-12 C/m over one cycle and X6 2.82e-12 C/m, 2.4 times as much.

3.3 The never-faster check at slow input slews
----------------------------------------------

With every NMOS of lpflow_clkinvkapwr_8 shifted by 27 mV at 1.80 V, -40 C and
a 1.5 ns input slew, the aged rising output comes earlier than the fresh one
by 6.3, 4.0, 1.7 and 0.3 ps at 0.5, 5, 20 and 100 fF. The fresh rising delays
there are 254 to 640 ps, so no arc breaks the bound of 5 % or 2 ps, whichever
is larger. The case does not hold as stated. The same run shows a fresh falling
delay of -31.3 ps at 0.5 fF, so the check must judge a negative delay by its
2 ps floor and not by a percentage, which ``tests/test_twins.py`` holds.
At 25 C and 125 C the case does hold at the harsh mission, which DR-27
enters.

4 Later findings
================

The findings below were made by measuring what had been built, and are covered
as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR-10
     - Rise and fall capacitance were both the charge over the whole settled
       edge, which is the same on both edges. On lpflow_clkinvkapwr_8 A at
       tt_025C_1v80 the capacitor that gives a driver the real pin's delay is
       18.4 to 18.8 fF rising and 13.0 to 13.2 fF falling, against 17.98 fF
       written for both, so OpenSTA timed a driving stage up to 14 % slow
       (design review, section 3).
     - high
     - Each edge's capacitance is the charge to the input's delay threshold
       over the voltage to it (characterisation document, section 5).
     - The stage check of every input pin at every built corner
       (``src/ucpathage/stage.py``), which gates the flow. Its real-pin delay
       is compared with a hand-written two-stage ngspice deck in
       ``tests/test_stage.py``, and the definition with a linear capacitor
       and with edges of unequal charge in ``tests/test_characterise.py``.
   * - DR-11
     - ngspice 45 reports ``@m[qg]``, ``[qd]``, ``[qs]`` and ``[qb]`` of a
       BSIM4 device without its overlap and junction charges, and with the
       drain and source charges of a reversed device in reversed roles. Tables
       of those charges alone miss 31 % of the gate charge swing of
       nfet_01v8 at W = 0.42 um along a transient path (``pytest -s
       tests/test_device_sessions.py`` at commits 4060080 and a442177).
     - high
     - Each session measures the overlap and junction charges by integrating
       the gate and bulk currents over voltage ramps, and the tables hold
       the four terminal charges with both added (device tables document,
       section 3).
     - ``tests/test_device_sessions.py`` integrates each terminal's current
       less the table's DC current along a transient path with two legs at
       Vds below zero, for an NMOS and a PMOS, against the table's charges.
   * - DR-12
     - The device grid stopped at 1.1 times the highest supply and at 0.2 V
       of forward body bias, while a cell's output kicks past its rails
       through its gate-drain charge at small loads. Run in ngspice at
       0.01 ns and 0.5 fF, lpflow_clkinvkapwr_8 A went 0.52 V beyond its
       rails at 0.90 V and 125 C and 0.47 V above its supply at 1.80 V and
       -40 C. At 0.66 V and 25 C an unseen point with 0.97 fF kicked 0.29 V
       above the supply, which the solver could not follow on the grid. These
       were development runs whose decks were not kept.
     - high
     - Every node may sit 0.6 V beyond a rail, so Vds and Vgs reach the
       highest supply plus 1.2 V and Vbs 0.7 V of forward bias, with finer
       steps where the junctions conduct, and the drain current is reduced
       by the drain junction's own curve (device tables document, sections 2
       and 5). The solver keeps its Newton iterates within the same margin.
     - The playback holds points at biases that only a kicked node reaches.
       The unseen points at 0.66 V and the smallest loads of their arcs run
       in CI.
   * - DR-13
     - A row deck ran both input edges in one transient with one largest
       step, the window over 2,000. Below 1.80 V one output edge can take a
       hundred times longer than the other, and the fast edge then had only
       a few steps of that size. At lpflow_isobufsrc_4 SLEEP, 0.66 V and
       -40 C the falling slew came out 3.98 ns against 3.78 ns at the window
       over 20,000 (solver document, section 6). In the fanout-of-four chain
       at tt_n40C_0v60 the first stage falls in about 150 ns and the second
       rises over about 10 us. These were development runs whose decks were
       not kept.
     - high
     - Each input edge runs as its own transient from its own operating
       point, with its own hold and a largest step of its own window over
       1,000 (characterisation document, sections 1 and 2). The solver and
       the unseen points run the same two transients.
     - signoff arcs at tt_n40C_0v60 in CI, and at the nine corners below
       1.80 V in the main job (``reports/low_supplies.md``). The deck lines
       and the settling of each edge on its own are tested in
       ``tests/test_characterise.py``.
   * - DR-14
     - The refinement judged only the midpoints of grid edges, never the
       inside of a table cell. At tt_n40C_0v60 the committed sample of
       lpflow_clkbufkapwr_2 read a falling slew of 6,135.5 ns at 154,379 ns
       and 0.198946 pF, where ngspice gives 5,902.1 ns, 3.95 % apart and 0.79
       of the arcs bound, while the worst edge midpoint of that arc was 0.97
       of the 2.5 % refinement limit (``pytest -s
       tests/test_table_interior.py`` on the sample of commit a975a7a).
     - medium
     - The centre of a table cell joins the refinement where its cell's mean
       slew-edge and mean load-edge misses add past half the limit, and a
       centre that misses adds a point on the axis whose edges miss more
       (characterisation document, section 4).
     - ``tests/test_table_interior.py`` runs that point in ngspice against
       the committed sample of ``lib/tt_n40C_0v60.lib`` and holds it to
       2.5 %. ``tests/test_characterise.py`` holds the choice and the judging
       of centres to hand-built tables.
   * - DR-15
     - A corner cost more than twice its budget. lpflow_isobufsrc_16 has 72
       transistors in six parallel groups, which ngspice evaluated one by one,
       and its row decks took about half of each corner. tt_025C_1v80 took
       2,111 thread-seconds in the main job at bc1ccbe.
     - medium
     - Parallel transistors with the same model, W, L, gate and body nets,
       the same pair of drain and source nets in either order, and the same
       shift are one instance with the multiplier ``m`` in the
       characteriser's decks. signoff simulates the kit's subcircuit as it is
       (characterisation document, section 1).
     - ``tests/test_merge.py`` runs one row point of each of the five cells
       at tt_025C_1v80 and tt_n40C_0v60 merged and as the kit has it, within
       0.05 % on both edges' delay and slew. signoff's arcs check judges the
       merged tables against the unmerged netlists at every built corner, and
       ``reports/cost.md`` gives the cost of every corner.
   * - DR-21
     - Every table was characterised with a straight ramp at its input. At
       tt_n40C_0v60 OpenSTA on the sample was 12.4 % fast on a five-cell
       path of the hidden path set and 28.8 % on lpflow_clkinvkapwr_8 after
       lpflow_clkbufkapwr_2, because the real edge has a long tail and that
       receiver switches at 82 % of the swing. A development run of
       ``ucpathage characterise --set ci --driver-edge ramp`` gave that pair
       as a two-stage path 13.9 % fast (characterisation document, section
       10.1).
     - high
     - Each input pin's tables are characterised with its own driver edge,
       the output of a chain of lpflow_isobufsrc_4 while it drives that pin,
       stretched to the index slew. The Liberty carries each edge as the
       pin's ``normalized_driver_waveform`` (characterisation document,
       sections 7 and 10).
     - ``tests/test_edges.py`` replays a recorded edge into the chain's
       fourth stage within 0.5 % of the chain's own delay. The two-stage
       paths of the stage check at every built corner, with the receiver's
       own error reported (``reports/capacitance.md``, section 3).
   * - DR-27
     - The never-faster bound does not hold at the harsh mission at 25 C and
       125 C. At 1.5 ns and 0.5 fF the aged rising output of
       lpflow_clkinvkapwr_8 comes 12.07 ps before the fresh one at
       tt_025C_1v80_aged, where 5 % of 154.54 ps allows 7.73 ps, and 10.73 ps
       before it at tt_125C_1v80_aged, where the 2 ps floor allows 2.30 ps
       (``make main`` at commit f1f7675). The reference instance agrees with
       the aged one within 0.01 ps, so the speed-up is the model's own. The
       shifted NMOS turn off earlier on a slow falling input, by about the
       shift over the input's rate of fall. At -40 C the fresh delay is
       258.89 ps and the speed-up of 6.51 ps stays inside the bound, which
       is the case of section 3.3.
     - medium: a check of the plan misses on the model's own physics, not
       on a wrong table
     - Open. The bound is not eased, and the two arcs stand in
       ``signoff/pending`` by name with their figures, where
       ``ucpathage ageing`` keeps them open.
     - The never-faster check at the harsh mission at the three 1.80 V
       corners of the main job (ageing document, section 7).
   * - DR-33
     - At the slowest corner the settled window of a transition runs
       longer than the time to the next edge. At tt_n40C_0v60 eight
       transitions of five cells first lie within 1 % of their rail at the
       doubled hold of 32.77 us, where the default mission's edges come
       30.52 us apart (``ucpathage stress --set main`` at commit e9f4255). ``stress.dwell_times`` of commit d6ae897 raised
       ``StressError`` for any window past the half period, so the stress
       run of the main set stopped there and no corner below 1.80 V could
       age.
     - high: the corners where the user's blocks run had no aged netlist
     - A transition is integrated up to the next edge where that comes
       first, in ``stress.py`` and in the deck's ``meas``, and its static
       states then dwell for no time. The model assumes that the next edge
       finds the cell in the state that the transient had reached, and the
       stress report lists each corner, cell and transition where this
       applies (stress document, section 3).
     - ``tests/test_stress.py`` holds a window just shorter than the half
       period, which keeps its dwell, and one just longer, which stops at
       the next edge with no dwell. ``tests/test_ageing.py`` runs both
       integrals of lpflow_inputiso1p_1 with edges 0.5 ns apart, which
       agree within 2 % and span 0.5 ns, and holds the shift by hand.
       ``tests/test_twins.py`` holds the reference shift of such a
       transition by hand. The second simulation of the main job at
       tt_n40C_0v60.
   * - DR-34
     - At the supplies below 1.80 V ngspice's own step control leaves the
       stress pulse a few steps wide. The first stress run of the main set
       at the nine corners below 1.80 V, at commit d2e2b00, missed the
       second simulation at 12 items of tt_n40C_0v60, tt_025C_0v60 and
       tt_n40C_0v75, all on rising inputs, by up to 24.8 %. On X15 of
       lpflow_isobufsrc_4 at tt_n40C_0v75 the integrand grows sevenfold
       between two points 0.51 ns apart, and the rising integral came out
       3.68e-16 A s/m in ``stress.py`` and 3.29e-16 A s/m in ngspice. A
       copy of that deck with 2,000 breakpoints over its first 14 ns gave
       4.548e-16 A s/m in both.
     - high: the shifts below 1.80 V came out up to a quarter low, and the
       check that should hold them failed
     - The stress deck holds a zero-volt source whose pwl corners set a
       breakpoint every 2,000th of the active span, from the input edge to
       four output slews past the later output delay of the settled stress
       load (stress document, section 2).
     - ``tests/test_ageing.py`` holds the breakpoints and the active span
       in both orders of the output edges. The second simulation of the
       main job at all twelve stress corners.
   * - DR-35
     - A fanout-of-four chain of lpflow_clkinvkapwr_8 timed on the written
       tt_n40C_0v60 Liberty is more than 10 % fast from the driving cell's
       output.
     - high
     - Open until the path stage is built.
     - ``ucpathage:paths`` in ``signoff/pending``.

5 Findings of the reviews of the third turn
===========================================

The findings below concern the aged corners, the cost of a corner, the
refinement and the change of input edge, and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR-16
     - The aged CI corner was to start from its fresh twin's final grid.
       CI builds tt_025C_1v80 and tt_n40C_0v60 fresh, not tt_n40C_1v80, so
       tt_n40C_1v80_aged had no grid to start from.
     - high
     - An aged corner starts from the starting grid of its fresh twin, the
       kit's index at 1.80 V, and refines on its own. Fresh and aged tables
       are compared at the points that both grids hold (ageing document,
       sections 1 and 8).
     - tt_n40C_1v80_aged is characterised and signed off in CI. The ageing
       report of the main job compares the three aged 1.80 V corners with
       their fresh twins at the shared points (``reports/ageing.md``,
       section 4). In CI, which has no fresh twin's tables, the twin decks
       stand in and the report says so.
   * - DR-17
     - The corner budget of 830 s left out the latch and the cell centres.
       Fitted to the costs at tt_n40C_0v60, merged rows, centres and the latch
       come to about 1,200 s. Each shifted NMOS of an aged netlist also got a
       gate net of its own, so no merge by nets could join parallel aged
       devices.
     - high
     - The corner budget is 700 s of one thread for the five combinational
       cells and 300 s for the latch (architecture, section 8.4). The merge
       groups transistors by shift before their gate sources are written, so
       a group of equal shifts gets one source (``kit.netlist_text``).
     - ``reports/cost.md`` gives the thread-seconds of every corner of the
       main job by kind of deck. ``tests/test_merge.py`` checks that eight
       parallel NMOS with one shift become one instance behind one gate
       source, and that unequal shifts stay apart. ``reports/cost_ci.md``
       gives the latch at the three CI corners, over its 300 s, which stands
       in ``signoff/pending`` with its figures.
   * - DR-18
     - The aged-netlist writer refused any set of shifts other than exactly
       the NMOS, so with the ageing_on_pmos patch the writer stopped with its
       own error before the delay-shift check could catch the fault.
     - medium
     - The writer takes a shift on any transistor that the netlist holds and
       refuses one on a device that it does not hold, naming the cell. The
       delay-shift check judges which devices carry the shift (stress
       document, section 5).
     - ``tests/test_ageing.py`` writes a PMOS shift in its own sense and
       refuses an unknown device. The ``[[fault]]`` entry ageing_on_pmos is
       caught by the delay-shift check of lpflow_clkinvkapwr_8 A to Y falling
       at tt_n40C_1v80_aged at the harsh mission, in signoff's faults check
       of the CI run of commit f1f7675.
   * - DR-19
     - Setup and hold were to be tested 30 % short of their value. The kit's
       tt_025C_1v80 latch has a D-rise setup of 0.78 ps at 0.01 ns on both
       slews and negative holds at all nine points, where 30 % short is
       still captured or moves toward safety.
     - medium
     - Short of a value means the value less the larger of 30 % of its
       magnitude and a stated step (architecture, section 6.1).
     - ``tests/test_latch.py`` tests the committed sample at 0.5 ns on both
       slews, 10 ps short of each value. There the setups are -57.2 ps (D
       rising) and 229.5 ps (D falling) and the holds 77.9 and -186.9 ps. The
       step lies past the bisection's resolution there, 5.4 ps, and a case
       4 ps short stands as a strict xfail in ``signoff/pending``. signoff's own check of the constraints, the cell
       working at the value and disturbed 30 % short of it, passed at the CI
       corners in the CI run of commit 31e6fe8, so no entry of the
       configuration or 'tool:' row was needed.
   * - DR-20
     - A rule on a cell's twist was offered to choose which centres to
       simulate. Bilinear interpolation reproduces a twist exactly, and for
       x² + y² on a unit cell each edge midpoint misses by a quarter and the
       centre by a half, so a twist rule passes the DR-14 case.
     - medium
     - A centre is simulated where its cell's mean slew-edge and load-edge
       misses add past half the refinement limit (characterisation document,
       section 4).
     - ``tests/test_characterise.py`` checks a table with four unequal
       corners and no twist whose edges miss at 0.6 of the limit and whose
       centre at 1.2, which adds a point, edge sums just past and just under
       half the limit, and a twisted table that adds nothing.
   * - DR-22
     - A path input driven by a ramp in ngspice would meet tables made with
       a shaped edge. On the fanout path at 0.60 V, rising input at
       55,000 ns, a ramp reaches lpflow_clkbufkapwr_2's switching level 0.55
       slews after 50 % and a shaped edge 0.78 slews after it, so the first
       stage would read about 20 % of the path late.
     - high
     - Each path input is driven through a library cell in both engines
       (architecture, section 7.2).
     - The path stage is not built yet, and its row in ``signoff/pending``
       names this.
   * - DR-23
     - A pending row was planned for a signoff input edge that differs from
       the tables', where a missed delay or slew can never be pending.
     - high
     - A trial read signoff's decks with two named waveforms, on the cell and
       then on the pin, before the edges were built, and the tables use
       exactly the edges that the Liberty names (characterisation document,
       section 10.2).
     - signoff's arcs check at every built corner, which re-simulates each
       delay and slew with the pin's named waveforms.
   * - DR-24
     - One edge captured from an inverter chain was to serve every stage,
       tested only against the chain. Edges of different stages differ, and
       no single edge kept the two-stage paths within 10 % at both CI
       corners.
     - high
     - The source stage was chosen by the two-stage paths among three chains
       and nine single edges, and each pin gets the edge that the source
       makes while it drives that pin (characterisation document, section
       10.4).
     - The two-stage gate of the stage check at every built corner.
   * - DR-25
     - Nothing failed CI at the corner where DR-21 fails, since the
       receiver's error was only a reported figure.
     - high
     - Two-stage paths of the stage check are an accuracy gate at every
       built corner. A receiver whose path misses leaves the corner's
       Liberty, stands in ``signoff/pending`` with its error, and fails the
       command (characterisation document, section 6).
     - The gate at both CI corners in CI. ``tests/test_two_stage.py`` holds
       the sum to hand values, a path just inside and just outside 10 % in
       both orders, and the sum of the committed sample to OpenSTA's arrival.
   * - DR-26
     - The kit's tables were made with its header's ramp, so the comparison
       with them measures the edge as well as the netlist.
     - medium
     - The kit median at tt_025C_1v80 is stated with the ramp and with the
       recorded edges, and stays within its limit with the recorded edges,
       so the 1.80 V corners take them too (characterisation document,
       section 10.5).
     - The reference check at tt_025C_1v80 in CI.
