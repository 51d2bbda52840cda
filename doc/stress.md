# Hot-carrier stress and aged netlists

## 1 Integral

The stress of one NMOS over one transition is the integral over time of the lucky-electron rate

    S = (|Id| / W) exp(-phi_b / (lambda(T) E)),   E = max(Vds - Vdsat, 0) / l

with phi_b = 3.1 eV (Hot-carrier injection, section Underlying Physics, Injection Mechanisms) and the field over the pinch-off length (Lecture 13, section 13.3, Case 3). Vds is taken from the drain, the channel terminal at the higher potential. The kit often names the grounded terminal first, as in `X1 VGND A Y VNB`, so the simulator's own vds of such a device is negative while it pulls down.

The mean free path is 12 nm at 25 C and grows at cold as

    lambda(T) = lambda_25 tanh(E_p / 2kT) / tanh(E_p / (2k 298.15 K))

with the optical phonon energy E_p = 63 meV as the stated parameter (Hot-carrier degradation (HCI), section The lucky-electron model). The pinch-off length is l = sqrt(3 tox xj). ngspice gives toxe and xj of each device's bin with `showmod`, so the model card is read as the simulator reads it. Both relations are this project's assumptions, and `reports/stress.md` lists them apart from the kit data.

`src/ucpathage/stress.py` holds this arithmetic, the mission file, the calibration and the shift.

## 2 Stress deck

`src/ucpathage/ageing.py` writes one deck from `src/ucpathage/decks/stress.sp` for each cell, stress vector and corner. The toggled input has the mission's slew, and the output drives four times the toggled pin's own capacitance. That capacitance is the pin's charge over its swing, from a row deck at the mission's slew and the kit's smallest load. A second row deck at the stress load finds the hold after each input edge at which the output settles within 1 % of its rail.

The deck runs an operating point of each static state and then one transient for the rising and one for the falling input, each from its own operating point, with a largest step of its window over 2,000. It writes the terminal voltages and `@m[id]` and `@m[vdsat]` of every NMOS with `wrdata`. Each transition's integral starts at the input's edge and ends at its settled hold, or at the mission's next edge where that comes first (section 3). The transient itself always runs to the settled hold, whose output the deck checks. ngspice's own step control leaves the stress pulse a few steps wide below 1.80 V, where the integrand, exponential in the field, can grow sevenfold from one time point to the next. The deck therefore holds a zero-volt source whose pwl corners set a breakpoint every 2,000th of the active span, from the input edge to four output slews past the later output delay at the stress load (design review DR-34).

A `save` line stands after every `reset`, because a reset drops the list of saved device vectors. In a development run without it, every device vector of a transient held one constant value, and its integral came out a millionth of the right one.

## 3 Mission, calibration and shift

The mission stress adds the two transitions and each static state's rate times its dwell, once a period:

    S_mission = years 3.156e7 s (toggle_rate / 2) (S_rise + S_fall + S_low t_low + S_high t_high)

The dwell after each edge is the time between edges less the window of that edge's transient. At the slowest corner below 1.80 V the settled window of a transient, up to the first doubled hold at which its output lies within 1 % of its rail, is longer than the default mission's 30.5 us between edges. Such a transition is integrated up to the next edge and dwells for no time, and the model assumes that the next edge finds the cell in the state that the transient had reached. `reports/stress.md` lists each corner, cell and transition where this applies (design review DR-33).

The shift is dVt = (A S_mission)^n with n = 0.3 (Hot-Carrier-Induced Current Degradation, section 2). A is fixed once by the reference stress of nfet_01v8 at W = 1 um and L = 0.15 um, VGS = 0.9 V and VDS = 1.8 V at 25 C (Lecture 13, section 13.2), so that it reaches 100 mV in ten years. The default mission is `configs/mission.toml`. `tests/cases/harsh_mission.toml` runs 10 years at 100 MHz with a 1.5 ns slew, for the planted faults of the ageing checks.

## 4 Second simulation

The deck computes each integral a second time in ngspice, with its own constants, mean free path, pinch-off length and choice of drain written in its control block. `let` forms the rate from the saved vectors, and `meas tran ... integ` integrates it over the same span, up to the settled hold or the next edge. The static states are formed the same way at each operating point. The deck shares no code with `stress.py`, only the toxe and xj that ngspice itself printed.

The two integrals must agree within 2 % of the larger for every NMOS, transition and static state, and for the reference stress. An integral below a millionth of the largest of its vector and transition is not judged. It gives a shift under 1.6 % of the largest, and the nine digits of a `wrdata` column cannot resolve its field. A miss fails `ucpathage stress` and so CI. Each item is named after the aged falling arc whose pull-down NMOS it covers, with the device and the transition, such as `sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80_aged/A-Y/fall/X1/rise`.

The fault `field_without_vdsat` drops Vdsat from `stress.py`'s field. It must fail this check on the pull-down NMOS of lpflow_clkinvkapwr_8 (design review DR-7). signoff's faults check applies it to a copy of the project and runs `make stress-fault` there, the second simulation of lpflow_clkinvkapwr_8 alone at the CI set's two corners.

The fault `lambda_shrinks_cold` makes `stress.py`'s mean free path shrink at cold. It must fail this check too, on the same arc at -40 C at the harsh mission (ageing document, section 6).

## 5 Aged netlists

Each corner's shifts at the default mission give `build/netlists/{corner}_aged/{cell}.spice`. It is the kit subcircuit with a series gate source on every shifted transistor, `Vshift_X1 A X1_gate dc {dVt}`, and the PMOS untouched, since the hot-carrier shift falls on the NMOS. A cell with several vectors takes the larger shift of each NMOS. The harsh mission's shifts give `build/harsh/netlists/{corner}_aged/{cell}.spice` in the same way, for the checks of aged arcs at that mission.

The writer takes a shift on any transistor that the netlist holds and refuses one on a device that it does not hold, naming the cell. It does not judge which devices carry the shift. The PMOS bias-temperature term of the next release shifts PMOS, and the delay-shift check of the ageing document catches a hot-carrier shift on the wrong devices (design review DR-18).

The latch's aged netlist takes the larger shift of each NMOS over its two vectors, D toggling while the latch is transparent and the enable vector of section 6.

## 6 The latch's enable vector

The latch's second vector clocks SLEEP_B at the mission's toggle rate with D set opposite to Q before each opening, as the kapwr_clock path runs it (architecture 7.2), so that the enable inverter X12 ages (design review, section 3.2). D moves half way through each closed phase. One cycle holds two openings, one moving Q up and one moving it down, and spans four half periods. Its six transitions follow each other in the order below, each with the time to the cycle's next edge.

| transition | input edge | Q after it | time to the next edge (half periods) |
|---|---|---|---|
| close_low | SLEEP_B falls | low | 0.5 |
| data_rise | D rises | low | 0.5 |
| open_rise | SLEEP_B rises | high | 1 |
| close_high | SLEEP_B falls | high | 0.5 |
| data_fall | D falls | high | 0.5 |
| open_fall | SLEEP_B rises | low | 1 |

A closed latch has no operating point that holds its state (design review DR-4), and its floating series nodes are kicked past the rails by an edge and relax for tens of microseconds. In a development run at tt_025C_1v80 with a 15 us hold after each edge, on the working tree after commit 63b91b4 and whose files were not kept, the node between X7 and X15 rose to 2.05 V as D rose and was still at 1.90 V 15 us later, and the node between X2 and X4 fell by 0.2 V over the 15 us after the last opening. Neither an operating point nor a settled window therefore stands for the time between edges. `src/ucpathage/latch_stress.py` runs the whole cycle as one transient in the mission's time from a transparent start with D and Q low, from `src/ucpathage/decks/stress_latch.sp`, and each transition's integral covers everything up to the next edge. The transitions have no dwell of their own, and the mission sum of section 3 becomes

    S_mission = years 3.156e7 s (S_close_low + S_data_rise + ... + S_open_fall) / (4 / toggle_rate)

The run's largest step is the shortest time between edges over 2,000, and breakpoints hold the steps fine over the active span after each edge, as in section 2. The active span is the input ramp, the later opening's delay and four Q slews, from a run at the stress load. The load is four times the enable's own capacitance, the larger of its four edges' charges over the active span, from a run at the kit's smallest index load. `wrdata` writes sixteen digits here (`set numdgt=15`), since times of tens of microseconds at the default nine digits round the steps of a fraction of a picosecond near an edge. In a development run of the cycle at tt_025C_1v80 on the same working tree, before this line was added, the stress.py integral of the second simulation failed on repeated time points.

Each run checks that Q starts low and that it lies within 1 % of the swing of the rail that the cycle gives a lead before each next edge. An opening that does not move Q fails the run with the cell, the corner and the transition, and so does a corner at which the latch does not settle before the mission's next edge. The record of the vector names its cycle, and each NMOS's entry holds the integral of each transition and the integrand just before the next edge, which the second simulation of section 4 judges like any other and which dwells for no time. The checks of aged arcs compute the same sum a second time from ngspice's integrals (ageing document, section 3).

## 7 Runs

`ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml` runs the six cells at tt_025C_1v80 and tt_n40C_1v80, and at the harsh mission at tt_n40C_1v80, in the test command. `make main` runs every cell at the twelve fresh corners of its set, each at its own supply and temperature, and at the harsh mission at the three 1.80 V corners. In both, the stress run comes before the unseen points and the characterisation, which read the aged netlists. `reports/stress.md` gives the calibration and every shift of the main job with the run that made it.
