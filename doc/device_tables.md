# Device tables

## 1 Geometries

The solver reads every transistor of the six cells from tables that ngspice has swept. `devices.geometries` collects each distinct model, W and L from the kit's netlists of the cells in `src/ucpathage/cells.toml`, so no geometry is typed in. The cells hold the seven geometries below.

| model | W (um) | L (um) | devices in the six cells |
|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 16 |
| nfet_01v8 | 0.65 | 0.15 | 48 |
| special_nfet_01v8 | 0.36 | 0.15 | 3 |
| pfet_01v8_hvt | 0.42 | 0.15 | 5 |
| pfet_01v8_hvt | 0.55 | 0.15 | 2 |
| pfet_01v8_hvt | 0.64 | 0.15 | 1 |
| pfet_01v8_hvt | 1.0 | 0.15 | 63 |

special_nfet_01v8 is swept as its own kit device, from the model that the tt section loads through `corners/tt.spice` (design review DR-1). Each geometry is swept at every temperature of the corner set's `table_temperatures` in `configs/corners.toml`, which are -40 and 25 C for the CI sample and -40, 25 and 125 C for the main job.

## 2 Grid

All voltages are in the device's own polarity, negated for a PMOS. Only Vds of zero or more is swept, and the grid is the same for every geometry and temperature. A cell's output kicks past its rails through its gate-drain charge when its load is small and its input fast. Run directly in ngspice at the smallest index slew and load (0.01 ns, 0.5 fF), lpflow_clkinvkapwr_8 A went 0.52 V above its supply and below ground at 0.90 V and 125 C, and 0.47 V above at 1.80 V and -40 C. Those runs were development runs whose decks were not kept. Every node may therefore sit a kick of 0.6 V beyond a rail (design review DR-12). Vmax is the highest corner supply plus two kicks, 3.0 V. Vbs reaches from 2.4 V of reverse bias to 0.7 V of forward bias, a tenth of a volt past the kick. Its steps halve above 0.2 V and again in the last 50 mV, because the forward-biased junctions bend the currents and charges there. With 25 mV steps to 0.6 V the playback missed there by up to 6 times its bound in a development run.

| axis | range (V) | steps |
|---|---|---|
| Vds | 0 to 3.0 | 5 mV to 25 mV, 25 mV to 1 V, 100 mV above |
| Vgs | -3.0 to 3.0 | 100 mV beyond 1 V in magnitude, 25 mV within |
| Vbs | -2.4 to 0.7 | 100 mV below -1 V, 25 mV to 0.2 V, 12.5 mV to 0.65 V, 6.25 mV above |

This gives 65 Vds, 121 Vgs and 107 Vbs nodes, 841,555 points a table. The design asked for at least 1.1 times the highest supply in Vds and Vgs and for Vbs from that in reverse to 0.2 V forward, which this span holds. The negative Vgs and strong reverse body bias are needed because the latch's X5 sits at Vbs = -1.37 V and closed pass devices at negative Vgs (design review DR-2). The 5 mV steps near Vds = 0 are explained in section 5. The step above 1 V is the one that section 7 chose.

## 3 Sessions

One ngspice session sweeps one geometry at one temperature, written from `src/ucpathage/decks/device_sweep.sp`. It loads the tt section's model files one `.include` each and places one transistor with a voltage source on every terminal and the source at 0 V. A PMOS has its sources reversed, so that each swept value is in device polarity and the negated source current is the device's current in both polarities. For each Vbs node the control block runs nested `dc` sweeps of Vds inside Vgs, one for each pair of uniform segments, and appends each to one binary rawfile with `write`. Each row carries its own node voltages, and the reader places it by them. The rawfile is binary because writing the 1.66 million rows of the 50 mV grid of section 7 as text with `wrdata` and reading them back took about a quarter of a session. The deck of nfet_01v8 at W = 0.42 um and 25 C took 70.3 s in ngspice with `wrdata` and 63.2 s with the binary file, the two run at the same time on two cores of the project's machine while other runs shared it, and reading its text back took 15.1 s more in a run of its own. Those were development runs of the deck outside the flow, whose files were not kept. The tables from both outputs agree to the text's nine digits. A node that is missing or repeated fails the session as partial.

The session keeps the drain and bulk terminal currents and the device's Vdsat. ngspice's `@m[qg]`, `[qd]`, `[qs]` and `[qb]` of a BSIM4 device leave out the gate overlap charges and the junction charges, which the transient solver needs (design review DR-11). The session therefore also runs one transient before the sweeps. The gate ramps at 1 V/ns from 0 to -6.0 V and up to +3.0 V with the other terminals at 0, and then the bulk ramps from 0 to -5.4 V and up to +0.6 V with the gate at 0, which covers every gate-drain and bulk-drain voltage of the grid. Half of the integrated gate current, less the change of the reported gate charge, is the overlap charge of one side as a function of its gate voltage. The bulk ramp gives the junction charge of one diffusion in the same way. The stored terminal charges are then as follows, where f is the overlap charge and j the junction charge.

| terminal | charge |
|---|---|
| gate | qg + f(Vgs) + f(Vgd) |
| drain | qd - f(Vgd) - j(Vbd) |
| source | qs - f(Vgs) - j(Vbs) |
| bulk | qb + j(Vbs) + j(Vbd) |

The four sum to zero at every node, as the reported charges do. The gate-to-bulk overlap is carried in both ramps' curves rather than as its own term. The kit's model cards set cgbo to at most 1e-13 F/m, which over L = 0.15 um and the 6 V of the ramps moves a charge by less than 0.0001 fC.

## 4 Cache

A finished session is stored as one file under `build/cache/devices/`, named by the SHA-256 of the table format, the deck text and the content of every file that the deck includes, followed through nested includes. A kit update therefore renews the tables. The entry is written to a temporary name and renamed when complete, so a failed or partial session leaves no entry. An entry that fails to load stops the run with its path, and it is never rebuilt or read as empty.

## 5 Interpolation

`src/ucpathage/interpolate.py` interpolates a table by tensor-product cubic Hermite polynomials over a window of four nodes on each axis. The slope at a node is the derivative of the parabola through it and its two neighbours, one-sided at the ends, so a quadratic in each axis is reproduced exactly. The interpolant returns its partial derivatives along each axis for the solver's Newton step. A lookup outside the grid raises and is never clamped or extrapolated.

The drain current spans about seven decades, so it is interpolated as asinh of a reduced current with I0 = 1 pA. The reduced current is (Id - J) / (1 - exp(-Vds/Vt)). J is the junction term Id0(Vgs, Vbs) - D(Vbs) + D(Vbs - Vds), where Id0 is the current at Vds = 0 (junction leakage and gmin), which a two-axis table of Vgs and Vbs holds. D is the drain junction's current as a function of its own voltage, from a `dc` sweep of the bulk with the other terminals at 0 in the same session. J equals Id0 at Vds = 0 and follows the drain junction as Vds grows, so a forward-biased drain junction never cancels against the channel current in the difference. The divisor takes out the subthreshold dependence on Vds, which asinh of the current alone cannot follow through the first interval (second review, case 1). At Vds = 0 the reduced value comes from a fit of A (1 - exp(-Vds/Vt)) + B Vds + C Vds^2 to the first three nodes above zero, whose limit is A + B Vt. Near threshold the reduced current still bends within the first 25 mV on the scale of Vt, which 25 mV steps could not follow. With the 5 mV steps the playback points below 25 mV pass, and `reports/device_tables.md` gives each table's worst point. The bulk current changes sign where a forward-biased junction overtakes impact ionisation, so it is interpolated as asinh of itself over 10 uA, which is nearly linear where the sign changes. The charges and Vdsat are interpolated directly.

A device whose drain lies below its source is read with the terminals exchanged, at Vgs - Vds, -Vds and Vbs - Vds. Its drain current is then the negated sum of the table's drain and bulk currents, and the drain and source charges trade places. The gradients follow by the chain rule.

## 6 Playback

Each run plays every table back in ngspice. `src/ucpathage/playback.toml` lists 35 bias points, and `devices.check_off_grid` refuses a point that lies on a node or outside the grid of any axis as the table reads it. The points include points in the first Vds interval below 5 mV, in the last interval of each axis, at Vbs = -1.37 V, at negative Vgs, with Vds below zero, and at biases that only a kicked node reaches. A second deck from the same template runs an operating point at each. The drain and bulk currents must agree within 1 % or 1 pA and each terminal charge within 1 % or 0.01 fC, whichever is larger. The overlap and junction parts of the reference charge come from the same session's curves, so the playback checks the three-axis interpolation of the whole charge and leaves the curves to the transient check of section 8.

ngspice reports the intrinsic charges of a reversed device with drain and source in reversed roles, and the reference swaps them back. A miss fails `ucpathage tables` and so CI. `reports/device_tables.md` gives each table's worst point and the time of every session.

## 7 Step above 1 V

The design left the step above 1 V to the playback. The main set's tables were built at three steps with `ucpathage tables --set main --coarse-step S` at commit e3edd8c, on the earlier span of 1.98 V in Vds and Vgs and 0.2 V of forward body bias, one run after another with six jobs on an eight-core machine that was doing other work as well, so the times compare only roughly. The table below gives the worst playback point over the 21 tables and the mean time of a session.

| step above 1 V | nodes (Vbs x Vgs x Vds) | worst share of the bound | mean session (s) |
|---|---|---|---|
| 25 mV (24.5 mV) | 89 x 161 x 85 | 13.3 % | 51.5 |
| 50 mV (49 mV) | 69 x 121 x 65 | 13.3 % | 24.9 |
| 100 mV (98 mV) | 59 x 101 x 55 | 66.6 % | 13.3 |

The steps in brackets are what `axis_segments` made of each step on the 0.98 V spans of that grid.

At 25 and 50 mV the worst point is the same, the linear-region point of special_nfet_01v8 at -40 C, which lies below 1 V on every axis. At 100 mV the worst is the drain current of pfet_01v8_hvt at W = 1.0 um and -40 C, at Vgs = 1.213 V, Vds = 21 mV and Vbs = -0.587 V. The 50 mV step kept the worst point where the finer step has it and halved the session, so the grid used it on the wider span of section 2 as well.

The CI sample's time then came to the step again (architecture, section 8.4). On the wider span, `ucpathage tables --set main --coarse-step 0.1` at commit 73b58d4, on six cores beside a CI run on the other two, played back every one of the 21 tables within 79 % of its bound. Its worst point is the bulk current of nfet_01v8 at W = 0.65 um and -40 C in the last Vds interval at Vbs = -1.37 V, the same point as on the 50 mV grid, where it stood at 83 %. The table below compares the two steps on the wider span.

| step above 1 V | nodes (Vbs x Vgs x Vds) | points a table | worst share of the bound |
|---|---|---|---|
| 50 mV | 121 x 161 x 85 | 1,655,885 | 83 %, `reports/device_tables.md` at commit d6ae897 |
| 100 mV | 107 x 121 x 65 | 841,555 | 79 %, `reports/device_tables.md` at commit 73b58d4 |

The solver's 72 unseen points of the main set, fresh and with both missions' aged shifts, ran on the 100 mV tables as well (solver document, section 6), and the worst of their 864 figures stayed at 10.7 % of its bound, as on the 50 mV tables. The grid therefore takes the 100 mV step, which halves the points of a table and the time of a session.

## 8 Second simulations

Two tests hold the tables to ngspice decks written by hand in `tests/test_device_sessions.py`, on a small grid of the same kind at 25 C. The first runs an operating point of nfet_01v8 at W = 0.42 um and pfet_01v8_hvt at W = 1.0 um with the drain 0.27 V below the source, and the exchanged table must agree within 1 % or 1 pA in drain and bulk current.

The second drives the gate, drain and bulk of the same two devices along a path of 700 ps, two legs of which run with Vds below zero. For each terminal, the current less the table's DC current is integrated and compared with the change of the table's terminal charge. The table below gives the worst disagreement from `pytest -s tests/test_device_sessions.py` at commit a442177, as a share of each charge's swing, against a bound of 2 %. The same comparison without the overlap charge misses the gate of nfet_01v8 by 31 % of its swing.

| device | terminal | charge swing (fC) | worst disagreement |
|---|---|---|---|
| nfet_01v8 W = 0.42 um | gate | 0.594 | 0.07 % |
| nfet_01v8 W = 0.42 um | drain | 0.242 | 0.63 % |
| nfet_01v8 W = 0.42 um | bulk | 0.312 | 0.11 % |
| pfet_01v8_hvt W = 1.0 um | gate | 0.998 | 0.13 % |
| pfet_01v8_hvt W = 1.0 um | drain | 0.362 | 0.36 % |
| pfet_01v8_hvt W = 1.0 um | bulk | 0.882 | 0.13 % |

## 9 Time

The design budgets 10 min on two cores for the 14 sessions of the CI set (architecture, section 8.4). On the 50 mV grid with the binary rawfile of section 3 they took 529 s of wall time and 1036 thread-seconds in the CI run of commit b603520. On the 100 mV grid of section 7 they took 271 s and 536 thread-seconds in the CI run of commit 28530f7, 191 s and 377 thread-seconds in the CI run of commit 31e6fe8 beside the main job, and 146 s and 288 thread-seconds in the CI run of commit 14ad53d, which `reports/cost_ci.md` gives in its section 3. `reports/device_tables.md` gives the time of each session of the main set from the run that it names.
