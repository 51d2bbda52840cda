# Aged corners and the checks of aged arcs

## 1 Aged corners

An aged corner is a fresh corner's supply and temperature at the end of the mission, named with `_aged` appended. The CI set builds tt_n40C_1v80_aged, where the ageing is strongest, and the main set builds all twelve aged corners. Each aged corner takes the shifts of a stress run at its fresh twin's own supply and temperature.

The netlist of an aged corner is the aged netlist that `ucpathage stress` writes, `build/netlists/{corner}/{cell}.spice`, and signoff simulates that file. The characteriser reads it back and requires it to be exactly the text that the writer makes of its shifts (`ageing.read_aged_netlist`), so that no deck characterises another netlist. Its own decks then merge parallel transistors whose shifts are equal. A missing aged netlist stops `ucpathage characterise` before any corner runs, naming the cells.

Everything else follows the fresh corner of the same supply and temperature. The starting grid is the kit's index, scaled below 1.80 V by the corner's fanout-of-four delay as for the fresh twin, and the tables refine on their own, because the CI set has no fresh tt_n40C_1v80 whose final grid could serve (design review DR-16). The stage check and its two-stage paths drive and load aged cells. The fanout-of-four chain and the chains that record each pin's driver edge use the kit's fresh cells. They set hold estimates and the shape of the input edge. In the main job of section 8 the default mission moves the delays and slews of lpflow_isobufsrc_4, the source stage, by 2.47 ps at most at 1.80 V and by 0.13 % of the fresh value at most below it (`reports/ageing.md`, section 4), and signoff applies whatever edge the Liberty names.

signoff judges an aged corner like a fresh one, except that the locked limits set `unlike_kit` and so no median against the kit's tables is taken.

## 2 Twin decks

At 1.80 V each aged arc is checked at five points of its aged table, the four corners of its grid and its capacitance point, the middle of the starting index. Below 1.80 V it is checked at the capacitance point alone, since the default mission's shifts there move a delay by a small fraction of the floor. One deck at each point holds four instances of the cell, listed below. One source drives the input pin of every instance with the pin's driver edge stretched to the slew, and each output drives its own capacitor of the index load. Supplies and side inputs are shared ideal sources.

| instance | netlist |
|---|---|
| fresh | the kit's subcircuit as it is |
| aged | the aged netlist of the mission, as `ucpathage stress` wrote it, renamed |
| reference | the kit's subcircuit with a gate source on each NMOS whose value comes from the second simulation (section 3) |
| zero | the kit's subcircuit with a gate source of 0 V on the same NMOS |

The four instances share every time point, so a difference between them is a difference of the circuits and not of the time steps. Each input edge is a transient of its own with a largest step of its window over 1,000, as in the row decks. The hold after each input edge starts at three output edge times of the aged table at that point and doubles until every output settles within 1 % of its rail.

A fresh corner of the set runs lpflow_clkinvkapwr_8 at its five points with the fresh and zero instances alone, which gives that corner's floor (section 5).

## 3 Reference shift

The reference instance takes each NMOS's shift from ngspice's own integrals of the stress run, which are the second simulation of the stress document, section 4. The calibration against the reference stress, the mission sum with its dwell times and the power law are written a second time in `src/ucpathage/twins.py`, and the reference subcircuit by its own writer there. They share no code with `stress.py` or with the aged-netlist writer, so a fault in either shows as a difference between the aged and reference instances. Where a cell has several stress vectors, each NMOS takes the larger shift. The latch's enable vector names its cycle of six transitions, each integrated up to the next edge (stress document, section 6), and the reference sums that cycle over the mission in the same way.

## 4 Checks

The two checks below judge every aged arc and output edge at each of its points. Delays and slews are measured with the thresholds of the Liberty header.

| check | passes where |
|---|---|
| never faster | the aged delay and the aged slew each lie no more than 5 % of the fresh value or 2 ps, whichever is larger, below the fresh one |
| delay shift | the aged shift (aged less fresh delay) lies within 10 % of the reference shift (reference less fresh delay) or within the corner's floor, whichever is larger |

A negative fresh delay, such as the -31.3 ps of lpflow_clkinvkapwr_8 at 1.5 ns and 0.5 fF in the second review's case 3, is judged by the 2 ps floor. Each arc is checked at the default mission and, where the stress run holds it, at the harsh mission on the aged netlists of `build/harsh/netlists/`. The harsh mission runs every cell at tt_n40C_1v80 in CI and at the three 1.80 V corners in the main job. No harsh mission runs below 1.80 V.

The latch's D to Q arc runs as a combinational arc with SLEEP_B high. Its SLEEP_B to Q arc runs from `src/ucpathage/decks/twins_latch.sp`, in which the four instances share one enable and one data source. Each run sets their state before the opening as the latch's row decks do (characterisation document, section 11.1), and each instance's Q must start at the rail opposite to its final one and sit there as the enable opens. Each step of the sequence settles for four fanout-of-four delays of the corner, from a chain on the kit's fresh cells that each worker runs once a corner.

A miss names its item as the cell, the aged corner, the arc and the output edge, such as `sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80_aged/A-Y/fall at the harsh mission`. It fails `ucpathage ageing`, and so both `make` commands, after the result and the report are written. A miss whose row stands in `signoff/pending`, under a key such as `ucpathage:ageing:{cell}/{corner}/{arc}/{output}/{mission}`, is printed as open and does not fail. A row whose item was judged and passed fails the run, since it must go.

## 5 Floor

The floor of a corner is the largest difference between the delay of the zero-shift instance and that of the fresh instance over every point that the run measured there. The table below gives the floors of the CI run of commit af461dd.

| corner | floor | input edges measured |
|---|---|---|
| tt_025C_1v80 | 0 ps | 10 |
| tt_n40C_1v80_aged | 7.4e-7 ps | 160 |
| tt_n40C_0v60 | 0.135 ps | 10 |

At 1.80 V the zero-shift instance repeats the fresh delay exactly or within rounding. At tt_n40C_0v60 it differs by 0.135 ps on a rising delay of 94.9 us. At tt_n40C_1v80_aged the smallest reference shift of the default mission, 1.16e-5 ps on lpflow_isobufsrc_4 SLEEP to X rising, is still 16 times the floor, so every delay shift there is judged by its 10 %.

`tests/test_twins.py` runs the four instances of lpflow_clkinvkapwr_8 at tt_n40C_1v80, 0.2 ns and 72 fF, with 26.4 mV on every NMOS. Its fresh falling delay is held within 2 % of 123.25 ps and its shift within 5 % of 4.91 ps, the figures of a deck that was written by hand, and the zero-shift instance gives exactly the fresh delay.

## 6 Planted faults

Each fault below is a patch under `tests/faults/` that a `[[fault]]` entry of `signoff/lpflow_ci.toml` applies to a copy of the project. Both new faults run `make ageing-fault`, which stresses lpflow_clkinvkapwr_8 at tt_n40C_1v80 at both missions and then checks its aged falling arc at the harsh mission alone.

| fault | what it plants | the item that fails |
|---|---|---|
| `field_without_vdsat` | Vdsat dropped from `stress.py`'s field | the second simulation of X1's rising input at tt_n40C_1v80_aged (stress document, section 4) |
| `ageing_on_pmos` | each NMOS's shift written on a PMOS | the delay shift of `sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80_aged/A-Y/fall at the harsh mission` |
| `lambda_shrinks_cold` | the ratio of the tanh law inverted, so that lambda shrinks at cold | the second simulation of X1's rising input at the harsh mission, which runs before the delay-shift check |

signoff's faults check caught all three in the CI run of commit af461dd, in 267 s beside the main job on the other six cores.

## 7 Ageing report

`ucpathage ageing` writes `build/reports/ageing_{set}.md` when it runs a whole set. It gives the assumptions and kit data as the stress report does, the largest shift of each aged corner, and for each arc the largest delay and slew change between the aged and fresh tables at the points that both grids hold. A change below the table accuracy, the arcs bound of 5 % or 2 ps, is marked so. A table of supply against temperature then gives the largest delay change of any arc at each aged corner, and whether every delay change of that corner lies below the table accuracy. Where the set has no fresh twin's tables, as in CI, the twin decks' fresh and aged instances stand in and the report says so. It then lists both checks by arc and the floors. `build/reports/ageing_{corner}.png` plots the delay change of every arc over its table.

## 8 Results

`reports/ageing.md` reads the shifts of `ucpathage stress --set main --harsh tests/cases/harsh_mission.toml` and the tables of `ucpathage characterise --set main`, both run in `make main` at commit 31e6fe8 on six workers while a CI run held the other two cores. The checks and the report come from `ucpathage ageing --set main --jobs 8` at commit 7de3a97, on eight workers with nothing else on the machine. The table below gives the cost of those checks beside the CI run of commit af461dd.

| run | decks | thread-seconds | wall |
|---|---|---|---|
| aged corner tt_n40C_1v80_aged, CI run of af461dd, 2 workers | rows, probes, chains and stage check | 678 s | 347 s |
| checks of the CI set, same run | 90 | 320 s | 160 s |
| checks of the main set at 7de3a97, 8 workers | 450 | 1,417 s | 337 s |

The main set's decks are counted from the report, one for each point of an arc at each mission in its section 5 and five at each fresh corner for the floor.

At the default mission the largest NMOS shift is 2.41 mV at tt_n40C_1v80, 2.11 mV at tt_025C_1v80 and 1.70 mV at tt_125C_1v80. Below 1.80 V it falls with the supply and with the temperature, from 0.276 mV at tt_n40C_0v90 to 9.05 uV at tt_125C_0v60. It sits on X11 of the latch at tt_125C_0v60 and tt_125C_0v75, and on X1 of lpflow_clkinvkapwr_8 at every other corner.

At every aged corner below 1.80 V each delay change between aged and fresh tables lies below the table accuracy. Of the largest changes of its arcs in section 4 of the report, the largest share of the fresh delay is 0.16 %, 289 ps on the falling delay of lpflow_clkinvkapwr_8 at tt_n40C_0v90_aged. At 1.80 V, 118 of the 120 largest changes lie below the table accuracy at every shared point. The other two are the falling delay of lpflow_clkinvkapwr_8 at tt_n40C_1v80_aged and tt_025C_1v80_aged. Each changes by more than 2 ps at a point of small fresh delay, and by 4.96 ps or 0.32 % at most, at 1.5 ns and 1.425 pF. The latch's 96 rows, D to Q and SLEEP_B to Q at all twelve aged corners, lie below the table accuracy, and its largest share of the fresh delay is 0.88 %, 2.12 ps on SLEEP_B to Q rising at tt_n40C_1v80_aged. The default mission thus leaves the tables all but unchanged.

At the default mission all 240 arcs and output edges pass both checks at the twelve aged corners, the latch's 48 among them. Below 1.80 V the zero-shift floor reaches 0.86 ps at tt_n40C_0v60_aged, on delays of microseconds, and the largest delay-shift difference there is 16 % of its bound, on lpflow_isobufsrc_4 SLEEP to X rising. At the harsh mission, which runs at the three 1.80 V corners, 58 of the 60 arcs and output edges pass, the latch's 12 among them. Every arc's delay-shift difference there rounds to 0 % of its bound, so the aged and reference instances agree.

The two misses are the rising delay of lpflow_clkinvkapwr_8 at 1.5 ns and 0.5 fF, where the aged cell is faster than its fresh twin by more than the never-faster bound (design review DR-27). The table below gives them as the report lists them. Both stand in `signoff/pending` by name with their figures.

| aged corner | aged less fresh delay | bound |
|---|---|---|
| tt_025C_1v80_aged | -12.071 ps | 7.727 ps |
| tt_125C_1v80_aged | -10.725 ps | 2.302 ps |
