# ucpathage

ucpathage characterises the sky130_fd_sc_hd lpflow cells of an always-on sensor block at near- and subthreshold supplies, fresh and after a mission of hot-carrier stress, and tells how far static timing of the block's paths still holds. Every number in its Liberty files comes from its own ngspice runs on the kit's cell netlists and device models.

## 1 Set-up

The two commands below are all a new machine needs. Each makes the virtual environment `.venv` on first use.

| command | what it does |
|---|---|
| `make main` | the main job on the default mission (`configs/mission.toml`): the device tables, the solver's whole list of unseen points and its benchmark, every built corner of `configs/corners.toml` set `main`, the stress of every NMOS at the 1.80 V corners with its aged netlists, then `signoff run signoff/lpflow.toml` and its two reports |
| `make test` | the test command: the device tables, pytest, the solver's 30 CI points, the CI sample afresh (set `ci`), the stress and its second simulation at the CI set's two 1.80 V corners, `signoff run signoff/lpflow_ci.toml` whole, and the list of open items |

The device tables end with their playback in ngspice, and a point that misses fails both commands, as does an unseen point where the solver misses ngspice. Characterisation ends with the stage check of every input capacitance, and a pin that misses it fails both commands after the rest of the corner is written. CI runs `bash .ci/run`, which installs what is missing and then calls `make test`. `JOBS=N` sets the number of ngspice runs at once (default: every core). Each run uses one ngspice thread in its worker's own run folder under `build/run/`.

## 2 Tools

The tools below must be on the machine. The Python packages come from PyPI through `pyproject.toml`.

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| sky130A under `$PDK_ROOT` | cell netlists, device models, Liberty header conventions and index grids |
| `signoff` | the project's sign-off of the written Liberty |
| OpenSTA (`sta`) and Yosys | read by `signoff`, and later by the path stage |
| Python 3.11 with numpy, scipy, liberty-parser, matplotlib, numba, pytest | the package and its tests |

The solver's table lookups are compiled with numba. In plain numpy the solver missed the aim of ten times the speed of ngspice per sample (solver document, section 7).

Only the last line `SIGNOFF PASS` of a `signoff run` is signed off. A run that ends in `SIGNOFF OPEN` has items that stand in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## 3 Outputs

The commands write the files below. Nothing under `build/` is committed.

| file | contents |
|---|---|
| `build/cache/devices/{key}.npz` | one device table, keyed by the SHA-256 of its deck and of every file the deck includes |
| `build/devices/{set}.json` | every playback point of a set with its errors |
| `build/reports/device_tables_{set}.md` | the grid, the time of each session and the worst playback point of each table |
| `build/unseen/{set}.json` | every unseen point with ngspice's and the solver's delays and slews |
| `build/reports/solver_accuracy_{set}.md` | the worst figure of each unseen point, and the benchmark in the main job |
| `build/netlists/{corner}/{cell}.spice` | the netlist that signoff simulates, the kit's subcircuit as it is at fresh corners |
| `build/tables/{corner}.json` | every simulated point with its index grids |
| `build/stage/{corner}.json` | every stage of the input-capacitance stage check |
| `build/lib/{corner}.lib` | the Liberty of the corner, without a cell whose pin missed the stage check |
| `build/reports/capacitance_{set}.md` | written capacitances and the worst stage of each pin |
| `build/cost/{corner}.json` | the fanout-of-four delays, the slew scale and the thread-seconds of a corner by kind of deck |
| `build/reports/low_supplies_{set}.md` | slew scale, grids, worst arc against signoff and cost of each corner below 1.80 V |
| `build/stress/{set}.json` | both integrals of every NMOS, transition and static state, the calibration and the shifts |
| `build/netlists/{corner}_aged/{cell}.spice` | the aged netlist, the kit subcircuit with a series gate source on each NMOS |
| `build/reports/stress_{set}.md` | assumptions, kit data, calibration, second simulation and shifts |
| `lib/tt_025C_1v80.lib`, `lib/tt_n40C_0v60.lib` | committed samples, copies of the files that `make test` writes |
| `reports/signoff_ci.md` | the verdict of the CI sample with the run that made it |
| `reports/signoff_main.md` | the verdict of the main job with the run that made it |
| `reports/capacitance.md` | the capacitance report of the main job with the run that made it |
| `reports/device_tables.md` | the device-table report of the main job with the run that made it |
| `reports/solver_accuracy.md` | the solver-accuracy report of the main job with the run that made it |
| `reports/low_supplies.md` | the low-supply report of the main job with the run that made it |
| `reports/stress.md` | the stress report of the main job with the run that made it |

## 4 Layout

The source follows the stages of the design.

| path | contents |
|---|---|
| `src/ucpathage/kit.py` | kit netlists, model sections and Liberty conventions |
| `src/ucpathage/ngspice.py` | one deck in its own run folder, with log checks |
| `src/ucpathage/devices.py` | device sweeps, their cache, the terminal charges and the playback |
| `src/ucpathage/interpolate.py` | cubic Hermite tables with gradients |
| `src/ucpathage/solver.py` | the nodal trapezoidal Newton solver on the device tables |
| `src/ucpathage/unseen.py` | the solver against ngspice at unseen points, and its benchmark |
| `src/ucpathage/measure.py` | crossings, delays, slews and charges of waveforms |
| `src/ucpathage/characterise.py` | row decks, index refinement and capacitance |
| `src/ucpathage/fanout.py` | fanout-of-four delay and the slew scale of a supply below 1.80 V |
| `src/ucpathage/stress.py` | the lucky-electron integral, the mission file, the calibration and the shift |
| `src/ucpathage/ageing.py` | stress decks, the second simulation and aged netlists |
| `src/ucpathage/stage.py` | stage check of the written input capacitance |
| `src/ucpathage/liberty.py` | the Liberty writer |
| `src/ucpathage/cells.toml` | logic, pins, arcs and stress vectors of the six cells |
| `src/ucpathage/playback.toml` | bias points of the device-table playback |
| `src/ucpathage/decks/device_sweep.sp` | deck template of one device session and of its playback |
| `src/ucpathage/decks/arc.sp` | deck template of one table row |
| `src/ucpathage/decks/fo4.sp` | deck template of the fanout-of-four chain |
| `src/ucpathage/decks/stress.sp`, `reference_stress.sp` | deck templates of a cell's stress and of the reference stress |
| `src/ucpathage/decks/stage.sp` | deck template of one stage of the stage check |
| `configs/` | the mission and the corner sets |
| `tests/cases/unseen_points.toml` | the solver's unseen points, written by `tests/cases/make_unseen_points.py` |
| `tests/cases/harsh_mission.toml` | the harsh mission of the planted faults |
| `tests/faults/` | planted faults, each a patch that a `[[fault]]` entry applies to a copy of the project |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/device_tables.md` | the device tables, their grid, interpolation and playback |
| `doc/solver.md` | the solver, its unseen points and its benchmark |
| `doc/stress.md` | the stress integral, its second simulation and the aged netlists |
| `doc/design_review.rst` | the findings of the design review and where each is covered |
