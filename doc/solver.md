# Transient solver

## 1 Equations

`src/ucpathage/solver.py` solves a circuit of transistors, linear capacitors, linear resistors and grounded piecewise-linear sources. Every node that no source fixes is free. At each free node the sum of the currents leaving it into the elements and the time derivative of the charges on them is zero. The trapezoidal rule is applied to the charges, so a step from t to t + h solves

    Q(v') - Q(v) + h/2 (I(v') + I(v)) = 0

for the free node voltages v'. Newton iteration solves it with the analytic Jacobian C(v') + h/2 G(v'), where C and G are the derivatives of the node charges and currents that the device tables return. One update moves no node by more than 0.3 V, and an iterate is kept within the kick of 0.6 V beyond the fixed voltages that the device grid holds (device tables document, section 2). A step has converged when the next update is below 1 uV. That last update is not applied, so the stored currents and charges belong to the stored voltages.

## 2 Devices

Each transistor reads its currents and four terminal charges from the device tables of its geometry at the circuit's temperature (device tables document). All transistors of a circuit, and all circuits of a batch, are read in one call per Newton iteration, since every table shares one grid. A threshold shift is applied by reading the tables at a gate voltage lowered by the shift in the device's own polarity, which is what a series gate source does in ngspice. The solver keeps its tables in single precision and a pool worker keeps those of one temperature, since the seven tables of one temperature fill 0.7 GB in double precision.

Parallel transistors on the same four nets, with the same table and the same shift in every circuit of the batch, are merged into one with a multiplier. Drain and source are put in one order before the comparison, because the tables read a device with its drain below its source as the same device exchanged. Transistors whose shifts differ anywhere in the batch stay apart (design review DR-3). A batch is a set of circuits of one topology that differ only in their shifts. They advance on one time grid and their Newton systems are solved together.

## 3 Time steps

The step follows the local truncation error of the free nodes' charges, estimated as h^3/12 times the third derivative of each charge from divided differences over the last four time points. Its bound is 0.1 % of the charge plus 1e-18 C. A step over its bound is repeated with a shorter step, and the next step grows by at most a factor of 2. The step stops at every corner of a source. The charge history starts again there, and so does the step, at a hundredth of the largest step, because the truncation error cannot be judged until four points lie past the corner. Without that restart a fast edge at 0.83 V missed its bound by 5.4 times in a development run of the unseen points. A step whose Newton iteration fails within 50 iterations is quartered. A step is shortened at most 10 times, for Newton or for its truncation error, and then the run stops with an error and never keeps a step over its bound. A run stops after 200,000 accepted steps. The caller also gives a largest step.

## 4 Operating point

The transient starts from the DC operating point at time 0, found by Newton iteration on the currents alone. When that fails within its count, the sources are stepped up from zero in 16 equal fractions, each solved from the last. A fraction that fails stops the run with an error.

## 5 Measurement

`solver.arc_waveforms` builds the cell's circuit from the kit's subcircuit, with the supplies, side inputs, input ramp and load of a row deck (characterisation document, section 1). It returns the time, input, output and input-source current as the columns that `wrdata` writes, so that `characterise.measure_point` reads the solver's waveforms with the same thresholds and the same linear interpolation between time points as ngspice's. The input-source current is carried by the trapezoidal rule from the change of the input node's charge.

`solver.latch_waveforms` runs one latch sequence as the latch deck runs it (characterisation document, section 11.1), and `solver.opening_waveforms` runs the sequence of a row's opening run. Both sources take the deck's own parameters from `characterise.sequence_parameters`, with the same stop and the same largest step. The deck's enable is three single edges in series, closing, opening and closing again, over an offset of the negative supply. The solver takes their sum as one grounded piecewise-linear source on the union of the three edges' corners. Each edge is linear between its own corners and flat outside them, so the sum is exact, also where a runt's two edges overlap, and the current of that source is the current of ngspice's `Vclose`. D is one edge. The run returns the time, the enable, D, Q and the enable's current as the columns of the deck's `wrdata`, so that `characterise.measure_opening` judges both engines alike. A run whose Q does not start at the rail opposite to its final level therefore fails in the solver with the message that ngspice's run gives.

## 6 Unseen points

`tests/cases/unseen_points.toml` lists 90 points, written by `tests/cases/make_unseen_points.py`. They cover the eight arcs of the five combinational cells and the latch's two, D to Q and SLEEP_B to Q, at 0.66, 0.83 and 1.80 V and at -40, 25 and 125 C. Each slew and load is the geometric mean of two neighbouring index points of its arc, so it lies off the kit's index and off the midpoints that refinement adds. CI runs the fixed subset of 34 points that the list marks, all at -40 and 25 C, where CI builds tables. Four of them are the latch's two arcs at 0.66 V and -40 C and at 1.80 V and 25 C. The main job runs the whole list with `ucpathage unseen --set main --benchmark`. ngspice simulates each point on the cell's netlist with its parallel transistors merged, as the row decks do (characterisation document, section 1).

For each point ngspice first finds the hold after each input edge at which its output settles, as the first doubling of 1 ns that settles. It tries every fourth doubling until the output settles and then bisects back, which gives the hold that trying one doubling after another gives, in eight runs instead of eighteen where a point at 0.66 V settles after 17 doublings. Each input edge runs as a transient of its own from its operating point, as in the row decks (characterisation document, section 1). Both engines then run at twice those holds, because at the hold itself a slow tail can sit just inside the 1 % band in one engine and just outside in the other. ngspice runs the row deck with a largest step of the window over 10,000, and the solver runs the same two transients with a largest step of the window over 1,000, as a row deck does, and its own step control. The reference steps ten times finer than a row deck so that its own step error stays far inside the bound it judges. Before each edge had its own window, one shared window over 2,000 was too coarse at 0.66 V, where one edge can take hundreds of times longer than the other. At lpflow_isobufsrc_4 SLEEP, 0.66 V and -40 C the falling slew came out 3.98 ns at window/2000 and 3.78 ns at window/20000, and the solver gave 3.77 ns. Both figures are from development runs of that point on a scratch build, which were not kept.

Each point's delays and slews of both edges must agree within 5 % or 2 ps, whichever is larger. A point that either engine cannot run or measure is not judged and counts as a miss, and the report names its reason. A miss fails `ucpathage unseen` and so CI. `reports/solver_accuracy.md` gives every point of the main job's list with its worst figure, and the benchmark of section 7.

The latch's points follow its row decks (characterisation document, section 11). D to Q runs with SLEEP_B high as a combinational point does. Each SLEEP_B to Q run sets the latch's state before the opening, in ngspice from `characterise.opening_deck` and in the solver from the same sequence (section 5). Its steps settle for four fanout-of-four delays of the point's corner, which ngspice measures for each point, as characterisation does for each corner. The hold search of a SLEEP_B point starts at that settling time rather than at 1 ns. A latch run steps its whole sequence at the largest step of its window, and at 0.66 V and -40 C a fanout-of-four delay of 1.96 us makes each settle 7.8 us long, which a first hold of 1 ns would have stepped at 1 ps. The first deck of that search ran for 20 minutes without ending in a development run on the working tree after commit 9b19ed6, which was stopped there and whose files were not kept.

Each point then runs twice more with the threshold shifts of aged netlists (architecture 5.4, second check). The first takes the default mission's shifts of the set's aged corner nearest in temperature and then in supply, so a main-job point at 0.66 V and -40 C takes those of tt_n40C_0v60_aged and every CI point those of tt_n40C_1v80_aged, the CI set's one aged corner. The second takes the harsh mission's shifts of the aged 1.80 V corner chosen the same way. The default mission shifts a threshold by a few millivolts at 1.80 V and far less below it, which moves no delay by as much as the bound, while the harsh mission's tens of millivolts do. ngspice simulates the aged netlist that `ucpathage stress` wrote, read back through `ageing.read_aged_netlist` and merged where parallel transistors carry equal shifts, with a series gate source on each shifted transistor. The solver reads each device's tables at its gate voltage lowered by its shift, in the device's own polarity (section 2). Each aged run starts its holds from those at which the fresh point settled. One worker runs a point and its two aged runs in ngspice one after another, and then those of the three whose holds agree as one solver batch with a shift on each member, as a Monte Carlo batch runs. The members of a batch share its time steps, which the member with the largest truncation error sets. The workers take the points in order of temperature, so that each loads a temperature's tables once. The bound, the holds and the steps are those of the fresh points, and an aged point that misses fails the command as a fresh one does. The unseen points therefore run after `ucpathage stress`, whose aged netlists they read, and the command refuses to start while one is missing. Section 3 of `reports/solver_accuracy.md` gives each aged point's worst figure with its largest shift and the change of its ngspice delay from the fresh point. In the run that it names, `ucpathage unseen --set main --benchmark` at commit 31e6fe8 (section 7), the harsh mission's shifts of 12.0 to 26.4 mV moved an ngspice delay by up to 232 ns, on lpflow_isobufsrc_4 A at 0.66 V and -40 C. They moved the falling delay of lpflow_clkinvkapwr_8 A at 0.83 V and -40 C by 54 %, from 3.53 to 5.43 ns. The worst of the 720 aged figures is 10.7 % of its bound, as is the worst of the 360 fresh figures, both on the rising slew of lpflow_inputiso1p_1 SLEEP at 1.80 V and 25 C.

The latch's points take both aged runs as any other cell's do, and in that run its 18 points and their 36 aged runs all lie within the bound. A point of a cell that has a stress vector not built yet has no aged netlist, and `unseen.aged_points` gives it none. Such a point runs fresh only, the command prints that with the reason, and its record carries the reason as `fresh_only`.

The table below gives the worst figure of each of the latch's four CI points from `ucpathage unseen --set ci --jobs 4`, a development run on the working tree after commit 9b19ed6 on four cores, whose outputs were not kept. The ngspice time holds the fanout-of-four chain, the hold search and the reference runs.

| arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | worst figure | ngspice | solver | share of bound | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| D | 0.66 | -40 | 0.015182 | 0.014573 | fall slew | 712.5 ns | 712.7 ns | 0.5 % | 1.7 | 7.1 |
| SLEEP_B | 0.66 | -40 | 0.034996 | 0.038194 | rise delay | 13.80 us | 13.79 us | 1.9 % | 3.1 | 12.4 |
| D | 1.80 | 25 | 0.42862 | 0.0021215 | rise slew | 43.35 ps | 43.47 ps | 5.8 % | 3.0 | 3.0 |
| SLEEP_B | 1.80 | 25 | 0.98799 | 0.0055603 | rise slew | 72.53 ps | 72.61 ps | 2.3 % | 5.0 | 8.5 |

## 7 Benchmark

The benchmark runs 100 samples of lpflow_clkinvkapwr_8 A at tt_025C_1v80, at the middle slew and load of its index, with a threshold shift on every transistor drawn from a normal distribution of 20 mV from a fixed seed. The same samples run as one solver batch and as 100 ngspice decks with series gate sources from `kit.netlist_text`, every transistor kept, one after another on one thread in one run. Each input edge runs as its own transient in both engines. The solver steps by its truncation error with a largest step of the window over 200, as a Monte Carlo batch would, while each deck keeps the row deck's window over 1,000. The report gives both times, their ratio and the worst error of a sample against its deck. In plain numpy, `ucpathage unseen --set main --benchmark` at commit 35a1a26 measured 92.2 s of ngspice against 10.4 s of solver, 8.9 times, short of the aim of ten. The table lookups are therefore compiled with numba. One compiled loop over the devices (`devices._read_points`) evaluates each Newton iteration's devices whole, with the window on every axis, the gather and weighting of each window in one pass, the junction term and the exchange of drain and source, and a second (`solver._scatter`) adds the stamps into the node arrays. On one CI point, lpflow_inputiso1p_1 A at 0.66 V and -40 C, this took a solver run of one circuit from 3.9 to 6.9 s down to 1.6 to 2.2 s with the same 3,367 Newton iterations, in development runs beside other work whose files were not kept. A batch of 100 samples is limited by the table reads themselves and did not change.

With numba the ratio spreads by about a fifth from run to run on the project's machine. The main job's run at commit 126ad94, on an otherwise idle machine, gave 8.44 times. Two development runs of the benchmark alone right after it, whose outputs were not kept, gave 12.0 times at the same commit and 8.4 times at commit a975a7a, which differs from it only outside the benchmark's hot loop. The main job's step `ucpathage unseen --set main --benchmark` at commit e55b1b8, on six cores beside a CI run on the other two, gave 8.22 times. The same step gave 7.65 times at commit e9f4255 and 9.00 times at commit 48d17de, each beside a CI run. On the tables of the 100 mV step (device tables document, section 7) and with the device kernel above, the step at commit 73b58d4 gave 9.79 times on six cores beside a CI run on the other two. That commit carried the step of 100 mV above 1 V as an uncommitted change, which the next commit made the default. In the same setting the step at commit 31e6fe8 gave 7.74 times, 70.6 s of ngspice against 9.1 s of solver, and that is the run that `reports/solver_accuracy.md` names. Each run missed the aim of ten. The aim stands in `signoff/pending` until a run that the report names meets it.

## 8 Tests

`tests/test_solver.py` holds the solver to exact answers and to ngspice. A linear RC circuit driven by a 10 ps ramp follows the exact response within 1 mV, and one whose 100 ps ramp comes after a flat 10 ns with a largest step of 1 ns follows it within 10 mV. A capacitor divider keeps the charge of its two capacitors equal at every time point, and the charge that its source delivers equals the series charge. A linear circuit converges in a limit of two Newton iterations and fails at one.

Two tests compare the solver with ngspice on lpflow_clkinvkapwr_8 at 25 C, with the middle index slew of 0.1 ns and a load of 0.01 pF. The table below gives their figures from `pytest -s tests/test_solver.py` at commit 35a1a26. The second test draws a shift for each of the eight parallel NMOS from a normal distribution of 55.4 mV with a fixed seed, and runs ngspice with eight series gate sources at 0.60 V (design review DR-3). The same test shows that one merged device at the mean shift misses the falling delay by more than the bound.

| test | figure | ngspice | solver | share of the bound |
|---|---|---|---|---|
| 1.80 V, no shift | rise delay | 50.16 ps | 49.98 ps | 7.2 % |
| 1.80 V, no shift | fall delay | 40.31 ps | 40.23 ps | 4.1 % |
| 0.60 V, eight shifts | rise delay | 34.2792 ns | 34.2750 ns | 0.2 % |
| 0.60 V, eight shifts | fall delay | 7.8193 ns | 7.8087 ns | 2.7 % |

A further test reads one NMOS and one PMOS of the solver at 0.6 V of gate drive and 0.9 V across the channel, with no shift and with 30 mV, against the same device table read at the gate voltage lowered by hand. The two agree to 1e-12, and the shift takes current away from both devices. A shift on a device that the cell's netlist does not hold fails with its name. `tests/test_unseen.py` holds the choice of the aged corner in both orders of the corner list, the netlists that each point reads, and an aged netlist that is missing or garbled, which counts as a miss.

Three tests hold the latch. The enable's three edges in series, with the opening started before the closing has ended, equal the hand sum of the two straight edges at a time inside both, and the source's corners are the union of the edges' corners. The list's SLEEP_B point at 1.80 V and 25 C runs as `ucpathage unseen` runs it, and every figure must lie within the bound. A run whose D already sits at its final value, so that Q starts at the rail where it should end, fails in ngspice and in the solver with one and the same message. `tests/test_unseen.py` holds the latch's points in the list and in the CI subset, that they take both aged runs, that a point of a cell with a vector not built yet runs fresh only and says so, and that a SLEEP_B point's hold search runs opening decks from its settling time.
