# Characterisation of the cells

## 1 Decks

A row of an arc's table is one input slew and a list of loads. One deck holds rows of one arc and side state, in slew order, up to 32 loads in all, and a row of more loads is a deck of its own. It is written from `src/ucpathage/decks/arc.sp` and loads the models of the kit's tt section as one `.include` a file. Rows share a deck because loading the models costs about as much as three transients. In a development run of one merged lpflow_isobufsrc_16 row deck at tt_025C_1v80, taken from the main job at commit 0ab4e33 and not kept, the deck alone took 0.5 s and its 30 transients 3.9 s. Every supply pin of the cell (VPWR, KAPWR, VPB) has its own source at the corner's supply, and VGND and VNB sit at 0 V. The side inputs sit at the levels that `src/ucpathage/cells.toml` gives for the arc.

The input is the driver edge of the arc's input pin at that corner (section 10), stretched so that its 20 to 80 % time is the index slew. Each load takes two transients in the deck's control block, one for the rising and one for the falling input. The source's `pwl` gives each point of the edge as an expression of `lead`, `span` and `rise`, the start of the edge, its time between the slew thresholds and its sense, and of the input's two levels. Before each transient, `alterparam` sets these and the load, and `reset` applies them, so one deck serves both edges and every slew of its rows. Each transient starts from the operating point at its input's first level and runs to the end of its own hold. The largest time step is the window of that transient divided by 1,000.

The cell in the deck is the kit's subcircuit with its parallel transistors merged, written to `build/run/{corner}/cells/{cell}.spice`. Transistors with the same model, W, L, gate and body nets, the same pair of drain and source nets in either order, and the same threshold shift become one instance with the multiplier `m`, which ngspice evaluates once. The kit's instances carry no drain or source areas and the kit's transistor subcircuits declare `mult` and not `m`, so a merged instance is the same circuit. The table below gives the instances of each cell.

| cell | transistors | merged instances |
|---|---|---|
| lpflow_inputiso1p_1 | 6 | 6 |
| lpflow_isobufsrc_4 | 18 | 6 |
| lpflow_isobufsrc_16 | 72 | 6 |
| lpflow_clkbufkapwr_2 | 6 | 4 |
| lpflow_clkinvkapwr_8 | 20 | 2 |
| lpflow_inputisolatch_1 | 16 | 16 |

The netlist that `signoff` simulates stays the kit's subcircuit as it is, in `build/netlists/{corner}/{cell}.spice`, so signoff's arcs check judges the merged tables against the unmerged cell. At an aged corner that file is the aged netlist, and the merge keeps transistors of unequal shift apart (ageing document, section 1). The probes, the stage check, the fanout-of-four chain and the ngspice side of the solver's unseen points use the merged netlist too. The stress decks and the Monte Carlo samples keep every transistor, because each device has an integral or a draw of its own. A test runs one row point of each cell at tt_025C_1v80 and at tt_n40C_0v60 both ways, and in `pytest -s tests/test_merge.py` at commit 0ab4e33 no delay or slew moved by more than 0.00001 %.

The two edges run apart because below 1.80 V one output edge can take a hundred times longer than the other. In one shared window the fast edge then gets only a few steps of the largest size. An edge's window over 1,000 is about the step of the earlier shared window over 2,000, at which delays had stopped moving within 0.3 %, and it is finer wherever the edges differ. At lpflow_isobufsrc_4 SLEEP, at tt_025C_1v80 with a slew of 0.1 ns and at tt_n40C_0v60 with a slew of 11,000 ns, each at loads of 0.001 and 0.1 pF, the window over 1,000 agreed with the window over 20,000 within 0.2 % on every delay and slew. Those comparisons were development runs on a scratch build before this change was committed, and their files were not kept.

## 2 Hold and settling

The input edge starts a tenth of its own length after the start of the run. The hold after each input edge runs from the input's delay threshold and is three times the edge time of the output that the edge drives, where the edge time is the delay plus twice the slew. The run ends at the end of the hold, or a tenth of the edge's length after the input edge ends if that is later, because ngspice stops with a time step too small on a breakpoint at the very end of a run. A driver edge's tail lasts several spans (section 10), and a hold counted from its end would stretch the window so far that a fast output edge got only a few steps. In a development run of lpflow_clkinvkapwr_8 and the two stage drivers at tt_025C_1v80 with the hold counted from the end of the edge, that noise kept the two buffer arcs from converging in four passes. Its files were not kept. Before the rows run, two probe decks of each arc and side state, at the smallest and the largest slew, simulate the smallest and the largest load. The probe's first hold after each input edge is ten fanout-of-four delays of the corner (section 8) for the output edge that it drives, which is about 1 ns at 1.80 V. The hold of each edge doubles until its output has settled, at most 24 times, and then the probe fails the corner with the path of its log. The edge time of any other point is interpolated between these four.

The output must start within 10 % of the supply from the rail that the arc's sense gives, or the deck fails as not sensitised. It must also lie within 1 % of the supply from its rail at the end of each hold. A load and edge that has not settled is run again with its own hold doubled, at most four times, and then the row fails with the path of its log. An edge that has not settled never becomes a number.

## 3 Measurement

Delays and slews are read from the waveforms that `wrdata` writes, by `src/ucpathage/measure.py`. A crossing is interpolated linearly between time points, as `.meas` does. The thresholds are the kit header's (50 % for delay, 20 and 80 % for slew, `slew_derate_from_library` 1.0). Where an arc has several side states, each point keeps the slowest state for each output edge, with the slew of that state.

## 4 Index refinement

Each arc starts from the kit's own index grid for that cell and pin. A pass simulates every grid point, the midpoint of every load interval at each grid slew, and the midpoint of every slew interval at each grid load. A midpoint is added to its index when its simulated value of any of the four tables misses the linear interpolation of its two neighbours by more than 2.5 % and by more than 1 ps. That is half of the arcs bound of 5 % or 2 ps.

The inside of a table cell can miss by more than any midpoint of its edges. Bilinear interpolation reproduces a twist exactly, but for x² + y² on a unit cell each edge midpoint misses by a quarter and the centre by a half. So after the edges of a pass, the centre of each cell is simulated where the mean miss of its two slew edges and the mean miss of its two load edges, as shares of the limit, add past one half for any of the four tables. A centre that misses the mean of the cell's four corners by more than 2.5 % and 1 ps adds a point on the axis whose two edges miss more on average, its slew or its load.

Passes repeat until no point is added, at most four times, and an arc that adds nothing is not simulated again. The CI report lists the final grids with the worst edge-midpoint and centre misses of the last pass.

A test holds one point inside a cell of the committed sample `lib/tt_n40C_0v60.lib` to ngspice within 2.5 %. It is the point of design review DR-14, lpflow_clkbufkapwr_2 falling slew at 154,379 ns and 0.198946 pF, simulated with the input edge that the sample names for that pin. The table below gives the sample's value there before and after the centres joined the refinement, and after the ramp gave way to the pin's driver edge, from `pytest -s tests/test_table_interior.py` at commits a975a7a, 0ab4e33 and 9d626ba.

| sample | input edge | table (ns) | ngspice (ns) | miss |
|---|---|---|---|---|
| a975a7a, edge midpoints only | ramp | 6135.46 | 5902.12 | 3.95 % |
| 0ab4e33, with cell centres | ramp | 6004.33 | 5902.12 | 1.73 % |
| 9d626ba, with cell centres | the pin's edge | 7137.70 | 6994.99 | 2.04 % |

## 5 Capacitance

The rise and fall capacitance of an input each come from their own edge. Each is the charge that the input draws from its source from the start of that edge to the input's delay threshold, divided by the voltage from the rail to that threshold (0.9 V at 1.80 V, with the header's 50 % thresholds). The charge is integrated from the source current of the row deck at the middle slew and the middle load of the arc's starting index, a point that the first pass always simulates. Where a pin drives several arcs or an arc has several side states, the largest value is written. The `capacitance` attribute is the mean of the two.

A driver's 50 % delay is set by the charge it has delivered by the time its output crosses 50 %. The receiving gate draws that charge differently on its two edges, because its own output has moved by different amounts at that time and the gate-to-drain charge moves with it. The charge over the whole settled edge depends only on the two end states, so it is the same on both edges and cannot show this. It is still measured, as the charge over swing, and reported beside the written values. A test compares it with a quasi-static second simulation, an `ac` analysis at each of a sweep of input levels whose capacitance is integrated over the swing.

## 6 Stage check

The stage check tests each written capacitance against the delay that a driver sees. It is part of the flow and runs at every built corner. For every input pin, two driver arcs of the library drive the pin at two slews each, as the table below gives.

| driver arc | sense | driver slews |
|---|---|---|
| lpflow_clkbufkapwr_2 A to X | positive | third and sixth slew of its index |
| lpflow_isobufsrc_4 SLEEP to X | negative | third and sixth slew of its index |

At 1.80 V the two slews are 0.053 and 0.65 ns. One deck, written from `src/ucpathage/decks/stage.sp`, holds three copies of the driver on one input, the corner's driver edge at the driver slew. The first drives the real pin. Its cell has its side inputs at the levels of the arc and drives the middle load of the arc's index. The second and third drive a capacitor of the written rise and of the written fall capacitance. The input rises, holds, falls and holds, so each deck gives both pin edges, and every copy shares the same time points. For each pin edge, the driver's delay into the capacitor of that edge must agree with its delay into the real pin within 5 % or 2 ps, whichever is larger.

Two tests hold the check to ngspice at one stage, lpflow_clkbufkapwr_2 driving lpflow_clkinvkapwr_8 A at 0.053 ns and tt_025C_1v80. The table below gives the driver's delays from `pytest -s tests/test_stage.py` at commit 3e08445. The real-pin delay agrees within 0.001 ps with a hand-written two-stage deck measured with `.meas`, and capacitors of the charge over swing miss the falling stage where the edge capacitances pass.

| pin edge | real pin (ps) | edge capacitance (ps) | charge over swing (ps) | share of the bound, edge and swing |
|---|---|---|---|---|
| rise | 132.21 | 132.70 | 130.57 | 7 % and 25 % |
| fall | 116.83 | 116.90 | 130.10 | 1 % and 227 % |

The hold is the driver's settling estimate at the pin's capacitance plus the receiving arc's at its smallest slew and middle load. A hold after which any net lies more than 1 % of the supply from its rail doubles, at most four times, and then the deck fails. A net that does not start within 10 % of its rail fails the deck at once.

The same decks are two-stage paths. The whole delay from the driver's input to the receiver's output is compared with the sum that OpenSTA forms from the tables, the driver's delay at the pin edge's written capacitance and the receiver's delay at the slew that the driver's table gives there, each read linearly between index points and beyond the index from its end intervals. Every path must agree within 10 %, and the receiver's own error, its table delay at that slew against its delay from the real pin in the same deck, is reported beside it. The check loads each driver with one receiver. At tt_n40C_0v60 a chain of lpflow_clkinvkapwr_8 with a fanout of four at every node fails the 10 % path bound, because its receivers draw charge above the delay threshold that the written capacitance leaves out. A test runs OpenSTA on the committed sample `lib/tt_025C_1v80.lib` for lpflow_clkbufkapwr_2 into lpflow_clkinvkapwr_8 and holds the sum to its arrival within 2 fs on both edges.

A pin that misses, or a receiver whose path misses, leaves its cell out of the written Liberty of that corner, and `ucpathage characterise` ends with an error that names the pin and its share of the bound or its path error. The cell then stands in `signoff/pending` by name with that error until it passes. The capacitance report gives, for each corner and pin, the written values, the charge over swing and the worst stage.

`signoff` compares each written pin capacitance with its own charge over swing within a factor of 1.35. In the sign-off runs that the CI and main-job sign-off reports name, the falling capacitance of lpflow_clkinvkapwr_8 A lies further from it at tt_025C_1v80 and tt_n40C_1v80. Those items stand in `signoff/pending` as rows whose reason starts with 'tool:', and the stage check stands in for them.

## 7 Liberty

The writer takes units, thresholds, the slew derate, the driver waveform template and the naming of delay templates from the kit's tt_025C_1v80 header through liberty-parser, and no table. Area comes from the SIZE of each cell in the kit's LEF. Each corner writes its operating conditions and voltage_map entries for VPWR, KAPWR, VPB, VGND and VNB. An input's `max_transition` is the last slew of its arcs' index and an output's `max_capacitance` the last load.

Each input pin carries `driver_waveform_rise` and `driver_waveform_fall`, which name the two `normalized_driver_waveform` groups of its own edge (section 10), such as `lpflow_isobufsrc_16_SLEEP_rise`. Each group's index_1 holds every slew of the pin's arcs, and each row is the edge's times at its levels multiplied by that slew, so a reader that interpolates between rows gets the stretched edge exactly. The kit header's `ramp` group is copied as it is and named by no pin.

## 8 Supplies below 1.80 V

At 1.80 V each arc starts from the kit's own index grid. Below 1.80 V the load index stays the kit's and the slew index is the kit's, scaled by the ratio of the lpflow_clkinvkapwr_8 fanout-of-four delay at that corner to the one at tt_025C_1v80, rounded half up to two significant digits. A corner whose supply is not in the corner list of `configs/corners.toml` is refused.

The fanout-of-four delay comes from a chain of four lpflow_clkinvkapwr_8 in `src/ucpathage/decks/fo4.sp`, in which each of the four nodes drives four inputs. Its input is a 10 ps ramp and two stages shape it, so the third stage sees the edge of a real driver. The delay is the mean of that stage's rising and falling 50 % delays. Each chain input edge runs as its own transient, as in the row decks. Its hold starts at 1 ns and grows four times on runs of 200 steps until every node of the chain lies within 1 % of its rail, at most 12 times. One run at the window over 2,000 then measures both edges. A test holds that measurement at tt_n40C_0v60 to a hand-written chain deck measured with `.meas`, within 2 % on each edge.

Every rising node of the chain is pulled up through high-threshold PMOS, which at 0.60 V and -40 C conduct in deep subthreshold. The edges there last microseconds, and the scale of the slew index spans four orders of magnitude over the corner list, as the table below shows.

The table below gives the fanout-of-four delay, its ratio to the 87.61 ps of tt_025C_1v80 and the slew scale of each corner. They come from `make main` at commit bc1ccbe, whose step `ucpathage characterise --set main` measured them. The same step at commit 0ab4e33, with the chain's parallel transistors merged, and at commit e55b1b8 gave the same figures to the digits shown, and `reports/low_supplies.md` gives each edge from the run of e55b1b8.

| corner | fanout-of-four delay (ns) | ratio | slew scale |
|---|---|---|---|
| tt_n40C_0v60 | 9725 | 1.11e+05 | 110000 |
| tt_025C_0v60 | 162.77 | 1857.8 | 1900 |
| tt_125C_0v60 | 9.7183 | 110.93 | 110 |
| tt_n40C_0v75 | 276.38 | 3154.6 | 3200 |
| tt_025C_0v75 | 14.029 | 160.13 | 160 |
| tt_125C_0v75 | 1.6938 | 19.333 | 19 |
| tt_n40C_0v90 | 16.156 | 184.41 | 180 |
| tt_025C_0v90 | 1.805 | 20.602 | 21 |
| tt_125C_0v90 | 0.56848 | 6.4886 | 6.5 |

## 9 Cost

Each corner writes its thread-seconds by kind of deck and cell to `build/cost/{corner}.json`, and `ucpathage cost --set SET` gathers a set's corners into one report. The budget of architecture section 8.4 is 700 s of one ngspice thread for the five combinational cells of a corner and 300 s for the latch, and the report gives the two apart. `reports/cost.md` gives every corner of the main job from the run that it names, and a corner over the budget stands in `signoff/pending` with its figure. Thread-seconds grow when other work shares the machine, so the report gives the workers and the wall time of the run beside them. With `--steps` the report also gives every step of `make test` or `make main`, which each run under `ucpathage step`, with its wall time, its thread-seconds and the steps that ran beside it. `reports/cost_ci.md` is that report of the CI run that it names.

## 10 Input edge

### 10.1 Why not a ramp

Below 1 V a real edge is far from a straight ramp. It is fast below its middle and has a long tail above it, and a receiver that switches high on that tail is timed fast from tables made with a ramp (design review DR-21). In a development run of `ucpathage characterise --set ci --driver-edge ramp` on a working tree before commit 29a46be, with that commit's windows, whose files were not kept, lpflow_clkinvkapwr_8 after lpflow_clkbufkapwr_2 at tt_n40C_0v60 was a two-stage path 13.9 % fast, with the receiver alone 28.9 % fast.

### 10.2 The edges that signoff applies

signoff re-simulates each delay and slew with the edge that the Liberty names, and a missed delay or slew can never stand in `signoff/pending`, so the tables are characterised with exactly those edges (design review DR-23). A trial gave a copy of the tt_n40C_0v60 sample with lpflow_clkinvkapwr_8 alone two waveforms of different shapes, one named by `driver_waveform_rise` and one by `driver_waveform_fall`, and `signoff run --only arcs` wrote its decks. They applied each edge's own waveform, took a falling edge's normalised voltage as the share of the swing travelled down from the supply, and scaled every time with the slew between the rows of index_1. With the names on the input pin and the header's ramp on the cell, the decks applied the pin's waveforms. The trial ran signoff 1.6c in a scratch folder that was not kept.

### 10.3 One edge for each pin

The source stage is lpflow_isobufsrc_4 from A to X, with SLEEP low, in a fanout-of-four chain of `src/ucpathage/decks/fo4.sp`. The chain's input is a 10 ps ramp, and two stages of the same cell shape it. The third stage drives the fourth and one instance of the pin's cell, whose other inputs sit at the levels of the pin's first arc and whose output drives the middle load of that arc's starting index. The edge of the third stage's output, one rising and one falling, is the pin's driver edge at that corner. It carries the charge that this pin draws, at the time it draws it. The chain's hold starts where the corner's fanout-of-four chain settled and grows as in section 8.

Each edge is normalised in time to its 20 to 80 % span and in voltage to the swing. It starts where it has left its rail by 1 % and ends within 0.5 % of the other, and its levels are 0, 2, 5, 10, 15, 20, 25, 30, 40 to 70 in steps of 10, 75, 80, 85, 90, 93, 95, 97, 98, 99 and 100 % of the swing, with the header's thresholds among them. Below 1 % a buffer's output creeps for several spans before it moves, which would only lengthen every window. A recorded edge whose time goes backwards, or a level outside 0 to 1, fails the corner with its name. `build/edges/{corner}.json` holds every pin's edge.

A row, probe or stage deck stretches the edge of its input pin so that its 20 to 80 % time is the index slew, so the header's thresholds and the meaning of a slew are unchanged. A test holds the stretched edge's 20 and 80 % crossings one slew apart on both edges at 0.01, 1.5 and 165,000 ns, and runs a deck whose two edges differ in ngspice to check each point. Another test replays a recorded edge into the chain's fourth stage, whose delay agrees with the chain's within 0.5 %. In `pytest -s tests/test_edges.py` on commit 29a46be the rising and falling delays agreed within 0.14 %.

### 10.4 Choice of the source

The source was chosen against the two-stage paths of section 6 at the two CI corners. Development runs of `ucpathage characterise --set ci` on working trees before commit 29a46be, with that commit's windows, tried one edge for every pin of a corner, and then one edge for each pin. The single edges other than the three chains of the table's last rows came from sources that were tried and then removed from the code. Their files were not kept. The table below gives the worst two-stage path of each, where 10 % is the bound.

| input edge | tt_025C_1v80 | tt_n40C_0v60 |
|---|---|---|
| the kit header's ramp | -5.8 % | -13.9 % |
| one edge, lpflow_clkinvkapwr_8 chain | +11.3 % | -13.2 % |
| one edge, lpflow_clkbufkapwr_2 chain | +9.7 % | -10.3 % |
| one edge, lpflow_clkbufkapwr_2 chain, fanout of two | +8.4 % | -10.1 % |
| one edge, lpflow_clkbufkapwr_2 chain, fanout of eight | +11.5 % | -11.4 % |
| one edge, lpflow_clkbufkapwr_2 chain, fanout of sixteen | +13.5 % | -14.2 % |
| one edge, lpflow_clkbufkapwr_2 into one lpflow_clkinvkapwr_8 | +12.8 % | -11.8 % |
| one edge, lpflow_clkbufkapwr_2 into one lpflow_isobufsrc_16 SLEEP | +15.3 % | +7.1 % |
| one edge, lpflow_isobufsrc_4 chain | +5.8 % | -12.5 % |
| each pin's edge, lpflow_clkinvkapwr_8 chain | +6.8 % | -12.6 % |
| each pin's edge, lpflow_clkbufkapwr_2 chain | +8.1 % | -8.3 % |
| each pin's edge, lpflow_isobufsrc_4 chain | +5.7 % | -8.2 % |

No single edge served both corners. At tt_n40C_0v60 the worst path was always lpflow_clkbufkapwr_2 into lpflow_isobufsrc_16 SLEEP at the driver slew of 5,845 ns. That pin draws most of its charge as its own cell switches, so the real edge there is flat from 60 to 70 % of the swing and its 20 to 80 % time is 36,000 ns, where OpenSTA's slew into the written capacitance is 24,375 ns. Tables made with an edge that has the same flat part at the same level read that receiver within 5.4 %, but timed the other paths slow, up to 15.3 % at tt_025C_1v80. An edge recorded at each pin puts each receiver's own flat part into its own tables. Of the sources tried, the lpflow_isobufsrc_4 chain gave the smallest worst path of the two corners taken together, and it is the source.

### 10.5 The kit median

The kit's tables were made with its header's ramp, so the comparison with them measures the edge as well as the netlist (design review DR-26). The table below gives signoff's median error of delays and slews at tt_025C_1v80 against the kit's tables before and after this change, from the CI runs that the sign-off reports of those commits name. It stays within the 25 % of plain netlists with each pin's edge, so the 1.80 V corners take the recorded edges as well.

| tables | run | kit median |
|---|---|---|
| the kit header's ramp | CI at commit 0ab4e33 | 17.1 % |
| each pin's edge from the lpflow_isobufsrc_4 chain | CI at commit 9d626ba | 15.8 % |

## 11 The latch

### 11.1 Decks that set the state

lpflow_inputisolatch_1 is transparent while SLEEP_B is high and holds its state while it is low. A closed latch has two operating points, so a deck that started with it closed could settle in either. Every latch run therefore starts from the open latch, with SLEEP_B high and D at the rail opposite to its final value, whose operating point is unique (design review DR-4). A run that measures an opening then closes the latch, sets D to its final value and only then opens it. Each of these steps settles for four fanout-of-four delays of the corner. Q must lie within 10 % of the supply of the opposite rail at the start of the run and again as the enable opens, and a run whose Q lies elsewhere fails the corner with the cell, the corner and the slew.

The decks are written from `src/ucpathage/decks/latch.sp`. The enable is three single edges in series, closing, opening and closing again, over an offset of the negative supply. A pulse narrower than its edges is then a runt, as on a real net. An edge that starts after the end of a run takes no part in it. D is one edge whose sense `alterparam` sets, so one deck serves both Q edges. Every edge is the driver edge of its pin (section 10), stretched to its slew. The enable's edge is recorded with D high.

### 11.2 Arcs

D to Q is a combinational arc with SLEEP_B held high. Its operating point sets the state, so it runs in the row decks of section 1 and joins the stage check of section 6.

SLEEP_B to Q is a rising_edge arc with the sense non_unate. Each load of a row takes two runs, one in which Q rises and one in which it falls, and both measure from the opening enable. The part of the run from the opening on is timed as a row run is, with the same lead, hold and largest step, and the closing and the setting of D come before it. The probes, the settling of each load and the refinement of section 4 are those of the other arcs. The enable's rising capacitance comes from the opening of the run in which Q rises, and its falling capacitance from the closing of the run in which Q falls.

The stage check of section 6 drives the enable as well. The driver's input starts at the level that holds the pin high, so the latch starts open with D low. The pin then falls, D rises at the first slew of its index a settling time before the driver's second input edge, and the pin rises. The closing moves no Q, so that pin edge is judged by its capacitance alone. The opening is a two-stage path through the SLEEP_B to Q table with Q rising.

### 11.3 Setup, hold and pulse width

The constraints follow the kit's templates. Setup and hold are referred to SLEEP_B falling, on a 3 by 3 grid of the enable's slew (related_pin_transition) and D's slew (constrained_pin_transition), for D rising (rise_constraint) and falling (fall_constraint). The minimum pulse width of SLEEP_B high has one index, the enable's slew. The kit's index points are scaled below 1.80 V as in section 8. Separations run between the 50 % crossings of the two edges, and Q drives the smallest load of the D to Q index.

| constraint | definition |
|---|---|
| setup | the least separation of D before the closing at which Q takes D's new level, with a D to Q delay no more than violation_delay_degrade_pct over the delay through the open latch at the same D slew and load, and keeps it within 10 % of the swing |
| hold | the least separation of D after the closing at which Q stays within 10 % of the swing of the rail it held, over the whole run |
| pulse width | the least width, between the opening's and the closing's crossings, after which Q holds D's new level within 10 % of the swing, the wider of the two Q edges |

The kit header defines violation_delay_degrade_pct without a value, and the kit's setup_falling group of the latch gives 10 %, which is read from there. At some points the latch stops taking D before its delay has grown by 10 %, and there the setup is the least separation at which it takes D at all.

Each constraint is found by bisection in a worker. One ngspice session in pipe mode serves a search, so the kit's models load once and each run sends its own lines (`ngspice.Session`). Loading them cost about as much as one short run, and on the same searches at tt_025C_1v80 the sessions gave the same values to the bit as one deck a run, in development runs on the working tree after commit 9b19ed6 whose files were not kept. Both ends of the bracket are simulated first and must lie on opposite sides. The bracket then halves until it is no wider than 1/1024 of its starting width or 1 ps, at most 16 simulations in all, and the end that passes is written. A search that runs out of simulations, or whose ends lie on one side, fails the corner. The setup bracket runs from D moving one settling time after the enable has closed to D moving its whole edge and three edge times of Q before the closing, and the hold bracket mirrors it. The pulse bracket runs from a runt whose closing crossing comes 1 ps before its opening crossing to a pulse that Q settles within. It started first where the two crossings meet. There the corners of the two edges at the threshold fall within attoseconds of each other after rounding, and ngspice stopped with too small a time step on two pulse searches of the aged latch at tt_n40C_1v80_aged, in a development run on the working tree after commit 63b91b4.

The table below gives the setup and the hold at tt_025C_1v80 in ps, from the step `ucpathage characterise --set ci` of the CI run of commit 9b19ed6. Each row is one enable slew, and the last three columns are D's slews of 0.01, 0.5 and 1.5 ns.

| constraint | D edge | enable slew (ns) | 0.01 | 0.5 | 1.5 |
|---|---|---|---|---|---|
| setup | rise | 0.01 | 6.4 | 108.5 | 171.6 |
| setup | rise | 0.5 | -146.5 | -57.2 | 10.3 |
| setup | rise | 1.5 | -316.7 | -245.5 | -185.2 |
| setup | fall | 0.01 | 173.5 | 326.3 | 560.9 |
| setup | fall | 0.5 | 82.2 | 229.5 | 456.5 |
| setup | fall | 1.5 | 40.7 | 137.8 | 331.8 |
| hold | rise | 0.01 | 3.8 | -87.9 | -136.7 |
| hold | rise | 0.5 | 156.9 | 77.9 | 29.8 |
| hold | rise | 1.5 | 330.7 | 266.5 | 219.1 |
| hold | fall | 0.01 | -132.9 | -281.6 | -497.3 |
| hold | fall | 0.5 | -44.1 | -186.9 | -396.0 |
| hold | fall | 1.5 | 46.1 | -77.3 | -276.7 |

The committed samples were written by `ucpathage characterise --set ci` on the working tree after commit 63b91b4, on eight workers, with the pulse bracket of section 11.3. That run gave the same setup and hold to the tenth of a picosecond, and a minimum pulse width of 170.1, 452.2 and 1214.6 ps at enable slews of 0.01, 0.5 and 1.5 ns, each within 1 ps of the CI run of commit 9b19ed6. Its 42 searches at tt_025C_1v80 took 526 simulations, 12.5 a search.

Unit tests hold the bisection to made-up responses and each judgement to made-up waveforms just inside and just past its limit. A second simulation holds the committed sample `lib/tt_025C_1v80.lib` to these definitions at the middle point, 0.5 ns on both slews. It is a deck of its own with `.meas`, the kit's subcircuit as it is and the sample's driver edges. On both D edges the setup and the hold must pass at the written value and fail 10 ps short of it, which lies past the bisection's resolution there. After a pulse of the written width Q must take D on both edges, and 10 ps short it must miss on at least one, since the written width is the wider of the two.

signoff simulates each constraint at one grid point, where the cell must work at the value and be disturbed 30 % short of it, and it compares them only roughly. The second simulation is the project's own check of the three definitions.

### 11.4 Aged corners

The latch's aged netlist takes the larger shift of each NMOS over its two stress vectors (stress document, section 6), and the latch joins the aged corners as it does the fresh ones. Both its arcs are checked against their fresh twins (ageing document, section 4).
