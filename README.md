# ucpathage

ucpathage characterises the sky130_fd_sc_hd lpflow cells of an always-on sensor block at near- and subthreshold supplies, fresh and after a mission of hot-carrier stress, and tells how far static timing of the block's paths still holds. Every number in its Liberty files comes from its own ngspice runs on the kit's cell netlists and device models.

## 1 Quick start

The smallest useful run characterises one cell at one corner and writes its Liberty file. `PDK_ROOT` names the folder that holds the kit's `sky130A`, which is `/opt/pdk` on the project's machine image.

```
export PDK_ROOT=/opt/pdk
make venv
.venv/bin/ucpathage corners
.venv/bin/ucpathage characterise --set ci --corner tt_025C_1v80 --cells sky130_fd_sc_hd__lpflow_clkbufkapwr_2 --build build/quick
```

`ucpathage corners` lists the sets of `configs/corners.toml` with their corners and cells. The stage check drives every input pin from lpflow_clkbufkapwr_2 and lpflow_isobufsrc_4, so the run characterises lpflow_isobufsrc_4 as well and writes both cells to `build/quick/lib/tt_025C_1v80.lib`. At commit a152243 on the eight cores of the project's machine, otherwise idle, the run took 60 s of wall time and 241 thread-seconds.

## 2 Set-up

The two commands below are all a new machine needs. Each makes the virtual environment `.venv` on first use.

| command | what it does |
|---|---|
| `make main` | the main job on the default mission (`configs/mission.toml`): the device tables, the stress of every NMOS at the twelve fresh corners with its aged netlists, the solver's whole list of unseen points fresh and aged with its benchmark, every built corner of `configs/corners.toml` set `main`, the checks of aged arcs with the ageing report, `signoff run signoff/lpflow.toml` and its two reports, and the cost of each corner and step |
| `make test` | the test command: the device tables, then pytest beside the stress and its second simulation at the CI set's two 1.80 V corners and the solver's 34 CI points fresh and aged, the CI sample afresh (set `ci`), the checks of its aged arcs, `signoff run signoff/lpflow_ci.toml` whole, the cost of each corner and step, and the list of open items |

The device tables end with their playback in ngspice, and a point that misses fails both commands, as does an unseen point where the solver misses ngspice. Characterisation ends with the stage check of every input capacitance and of every two-stage path, and a pin or a path that misses fails both commands after the rest of the corner is written. The stress run precedes the unseen points and the characterisation, because the aged unseen points and the aged corners read the aged netlists that it writes. A miss of the checks of aged arcs fails both commands after their result and report are written, unless its row stands in `signoff/pending` (ageing document, section 4). CI runs `bash .ci/run`, which installs what is missing and then calls `make test`. pytest runs on one thread, so `make test` runs it beside the stress run and the unseen points rather than leave a core idle, and each target's output appears when the target ends. Every step runs under `ucpathage step`, which keeps its wall time and thread-seconds for the cost report. `JOBS=N` sets the number of ngspice runs at once (default: `nproc`, the cores that the process may run on). Each run uses one ngspice thread in its worker's own run folder under `build/run/`.

## 3 Command line

The `ucpathage` command has the subcommands below. Each lists its options with their defaults under `--help`, and each that runs ngspice takes `--jobs`, which defaults to the cores that the process may run on.

| subcommand | what it does |
|---|---|
| `corners` | lists the corner sets with their corners and cells |
| `tables --set SET` | the device tables of every geometry at the set's table temperatures, played back in ngspice |
| `unseen --set ci` or `--set main` | the solver against ngspice at the unseen points, fresh and with the shifts of aged netlists, with `--benchmark` the benchmark too |
| `characterise --set SET` | the driver edge, tables, stage check, Liberty and cost of every corner of the set |
| `cost --set SET --out FILE` | the cost report of the set's corners, with `--steps` also of the timed steps of the build |
| `step NAME -- COMMAND` | runs one step of `make` and keeps its wall time and the processor seconds of all its processes, or with `--mark start` and `--mark stop` the wall time alone of a command that is not the project's |
| `stress --set SET` | the stress of every NMOS at the set's stress corners, its second simulation and the aged netlists |
| `ageing --set SET` | the never-faster and delay-shift checks of every aged arc, the zero-shift floor of each corner of the set and the ageing report |
| `report CONFIG --out FILE` | the sign-off report of `signoff run CONFIG` |
| `low-supplies CONFIG --out FILE` | the low-supply report of the corners below 1.80 V that `signoff run CONFIG` judged |

`characterise` runs part of a set with `--corner` and `--cells`, each followed by one or more names of the set, and so do `stress` (`--corner` among the set's stress corners) and `ageing`. `ageing` also takes `--mission` and `--output`, and writes its report only when it runs the whole set. A run of part of a set writes the same files as a run of the whole, holding only that part, so `--build` keeps it apart. `--driver-edge` takes the input edge from another source stage, or the kit header's straight ramp (`ramp`), for trying one against the two-stage paths. Its Liberty then carries that edge.

The project root is the folder two levels above the package, `src/ucpathage`, when it holds `configs/corners.toml`. The defaults of the corner file (`--config`), the mission, the unseen points and the build folder lie under that root, so a command reads and writes the same files from any working folder. A path given on the command line is read from the working folder. An installed package lies in no such root and needs `--config`.

Every key of the corner file and of a mission file must be one that ucpathage reads. Each corner of a set must be of the file's `process`, at one of its `supplies` and `temperatures`, and the device tables use that process's model section.

An input that a command refuses ends it with one line on standard error and exit status 2. The line names the option or the file and what is wrong with it. Such inputs are an option out of range, the corner file, a mission, a cell, the kit folder, a missing or garbled device-table cache entry and a result that a report reads but an earlier command has not written. A check that misses, such as the playback or the stage check, ends a command with exit status 1, and a traceback means a fault in the program.

The inputs below are refused before any ngspice run starts. The table gives the line that each prints, with paths shortened.

| input | line on standard error |
|---|---|
| a corner file with a temperature outside -40 to 125 C, the span of the design's corners | `ucpathage characterise: error: configs/corners.toml: temperatures: 400 C lies outside -40 to 125 C, the range of the design's corners` |
| a corner file with a supply above the highest of the kit's Liberty corners, 1.95 V | `ucpathage corners: error: configs/corners.toml: supplies: 1.96 V lies above 1.95 V, the highest supply of the kit's Liberty corners in .../sky130_fd_sc_hd/lib` |
| a pending list, corner file, mission, point list, netlist or Liberty that is not UTF-8 text | `ucpathage ageing: error: pending list signoff/pending is not UTF-8 text: byte 31 is 0xff` |
| the kit's Liberty empty, or cut short before or inside a cell's group | `ucpathage characterise: error: .../sky130_fd_sc_hd__tt_025C_1v80.lib has no cell group`, or the cell that is missing or cut short |
| a build folder that cannot be written | `ucpathage tables: error: argument --build: cannot write in /mnt/ro/build: read-only file system` |
| an interrupt (SIGINT) during a run, which exits with status 130 | `ucpathage characterise: interrupted` |
| `--jobs` left at its default under `taskset -c 2-7`, which is not refused and takes six | `--help` gives `(default: 6, the cores this process may run on)` |

An interrupt ends the workers and their ngspice runs. Every result, report and Liberty file written before stays as it was, since each is written whole. `nproc`, and so `make`, counts the same cores as `--jobs`.

A command writes its Liberty files, reports and JSON results under a temporary name and moves each into place once it is whole, so a command that stops leaves the earlier file as it was. The netlists under `build/netlists/` and `build/run/` are written in place.

## 4 Tools

The tools below must be on the machine. ngspice, OpenSTA, Yosys and `signoff` are tools of the machine image on `PATH`, which no registry serves, and `.ci/run` stops when one of them is missing. The Python packages come from PyPI through `pyproject.toml`.

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| sky130A under `$PDK_ROOT` | cell netlists, device models, Liberty header conventions and index grids |
| `signoff` | the project's sign-off of the written Liberty |
| OpenSTA (`sta`) and Yosys | read by `signoff`, and later by the path stage |
| Python 3.11 with numpy, liberty-parser, numba, matplotlib, pytest | the package, its plots and its tests |

The solver's table lookups are compiled with numba. In plain numpy the solver missed the aim of ten times the speed of ngspice per sample (solver document, section 7).

Only the last line `SIGNOFF PASS` of a `signoff run` is signed off. A run that ends in `SIGNOFF OPEN` has items that stand in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## 5 Outputs

The commands write the files below, with `build/` under the project root unless `--build` names another folder. Nothing under `build/` is committed. A `tables` run with another `--coarse-step` adds `_coarse{step}` to the names of its playback file and report. `report`, `low-supplies` and `cost` write where `--out` says, and the rows give the names that `make` uses.

| file | contents |
|---|---|
| `build/cache/devices/{key}.npz` | one device table, keyed by the SHA-256 of its deck and of every file the deck includes |
| `build/devices/{set}.json` | every playback point of a set with its errors |
| `build/reports/device_tables_{set}.md` | the grid, the time of each session and the worst playback point of each table |
| `build/unseen/{set}.json` | every unseen point, fresh and aged, with ngspice's and the solver's delays and slews |
| `build/reports/solver_accuracy_{set}.md` | the worst figure of each unseen point, fresh and aged, and the benchmark in the main job |
| `build/netlists/{corner}/{cell}.spice` | the netlist that signoff simulates, the kit's subcircuit as it is at fresh corners and the aged netlist at aged ones |
| `build/run/{corner}/cells/{cell}.spice` | the netlist of the characteriser's decks, with parallel transistors merged |
| `build/tables/{corner}.json` | every simulated point with its index grids |
| `build/constraints/{corner}.json` | the latch's setup, hold and pulse width with the simulations each took |
| `build/edges/{corner}.json` | the corner's driver edge, normalised, with which every row and stage deck drives its input |
| `build/stage/{corner}.json` | every stage of the stage check, with its two-stage path |
| `build/lib/{corner}.lib` | the Liberty of the corner with its driver edge, without a cell whose pin or path missed the stage check |
| `build/reports/capacitance_{set}.md` | written capacitances, the worst stage of each pin and the worst two-stage path of each corner |
| `build/cost/{corner}.json` | the fanout-of-four delays, the slew scale and the thread-seconds of a corner by kind of deck |
| `build/steps/{step}.json` | the command, start, wall time, thread-seconds and exit status of one step |
| `build/reports/cost_{set}.md` | the thread-seconds of every corner of a set against the corner budget, and of every timed step |
| `build/signoff/{name}/report.json` | verdict, figures and checks of `signoff run signoff/{name}.toml`, which `report` and `low-supplies` read |
| `build/reports/signoff_main.md`, `build/reports/signoff_ci.md` | the sign-off report of the main job and of the CI sample |
| `build/reports/low_supplies_{set}.md` | slew scale, grids and worst arc against signoff of each corner below 1.80 V, in the main job and in the CI sample |
| `build/stress/{set}.json` | both integrals of every NMOS, transition and static state, the calibration and the shifts |
| `build/netlists/{corner}_aged/{cell}.spice` | the aged netlist of the default mission, the kit subcircuit with a series gate source on each NMOS |
| `build/harsh/netlists/{corner}_aged/{cell}.spice` | the aged netlist of the harsh mission, for the checks of aged arcs |
| `build/ageing/{set}.json` | every point of the checks of aged arcs with the delays and slews of its instances, and the floors |
| `build/reports/ageing_{set}.md` | assumptions, kit data, shifts, aged against fresh tables and the checks of aged arcs |
| `build/reports/ageing_{corner}.png` | the delay change of every arc of an aged corner over its table |
| `build/reports/stress_{set}.md` | assumptions, kit data, calibration, second simulation, shifts and the transitions past the next edge |
| `lib/tt_025C_1v80.lib`, `lib/tt_n40C_1v80_aged.lib`, `lib/tt_n40C_0v60.lib` | committed samples, copies of the files that `make test` writes |
| `reports/signoff_ci.md` | the verdict of the CI sample with the run that made it |
| `reports/signoff_main.md` | the verdict of the main job with the run that made it |
| `reports/capacitance.md` | the capacitance report of the main job with the run that made it |
| `reports/device_tables.md` | the device-table report of the main job with the run that made it |
| `reports/solver_accuracy.md` | the solver-accuracy report of the main job with the run that made it |
| `reports/low_supplies.md` | the low-supply report of the main job with the run that made it |
| `reports/cost.md` | the cost report of the main job with the run that made it |
| `reports/cost_ci.md` | the cost report of the CI sample with the timed steps of the CI run that made it |
| `reports/stress.md` | the stress report of the main job with the run that made it |
| `reports/ageing.md` | the ageing report of the main job with the run that made it |

## 6 Layout

The source follows the stages of the design.

| path | contents |
|---|---|
| `src/ucpathage/kit.py` | kit netlists, parallel groups of transistors, model sections and Liberty conventions |
| `src/ucpathage/ngspice.py` | deck templates and run blocks, merged cell netlists, worker run folders and runs with log checks |
| `src/ucpathage/devices.py` | device sweeps, their cache, the terminal charges and the playback |
| `src/ucpathage/interpolate.py` | cubic Hermite tables with gradients |
| `src/ucpathage/solver.py` | the nodal trapezoidal Newton solver on the device tables |
| `src/ucpathage/unseen.py` | the solver against ngspice at unseen points, and its benchmark |
| `src/ucpathage/measure.py` | crossings, delays, slews and charges of waveforms |
| `src/ucpathage/characterise.py` | row decks, their windows, the latch's decks that set its state, index refinement and capacitance |
| `src/ucpathage/latch.py` | the latch's setup, hold and pulse width by bisection |
| `src/ucpathage/edges.py` | driver edges recorded in a chain, stretched to a slew and written to Liberty |
| `src/ucpathage/fanout.py` | fanout-of-four chains, their delay and the slew scale of a supply below 1.80 V |
| `src/ucpathage/stress.py` | the lucky-electron integral, the mission file, the calibration and the shift |
| `src/ucpathage/ageing.py` | stress decks, the second simulation and aged netlists |
| `src/ucpathage/latch_stress.py` | the latch's enable vector, one cycle in the mission's time |
| `src/ucpathage/twins.py` | fresh, aged, reference and zero-shift instances of aged arcs in one deck, and their checks |
| `src/ucpathage/stage.py` | stage check of the written input capacitance and of two-stage paths |
| `src/ucpathage/liberty.py` | the Liberty writer |
| `src/ucpathage/report.py` | the short Markdown reports, and the checks of the result files they read |
| `src/ucpathage/cli.py` | the `ucpathage` command, its subcommands and options, and the checks of the corner file |
| `src/ucpathage/project.py` | the project root, the error of a refused input, and outputs written whole |
| `src/ucpathage/cells.toml` | logic, pins, arcs and stress vectors of the six cells |
| `src/ucpathage/playback.toml` | bias points of the device-table playback |
| `src/ucpathage/decks/device_sweep.sp` | deck template of one device session and of its playback |
| `src/ucpathage/decks/arc.sp` | deck template of one table row |
| `src/ucpathage/decks/latch.sp` | deck template of the latch's runs, its enable three edges in series |
| `src/ucpathage/decks/fo4.sp` | deck template of a fanout-of-four chain, which also records the driver edge |
| `src/ucpathage/decks/stress.sp`, `reference_stress.sp` | deck templates of a cell's stress and of the reference stress |
| `src/ucpathage/decks/stress_latch.sp` | deck template of the latch's enable vector |
| `src/ucpathage/decks/stage.sp` | deck template of one stage of the stage check |
| `src/ucpathage/decks/twins.sp` | deck template of the instances of one aged arc at one point |
| `src/ucpathage/decks/twins_latch.sp` | deck template of the latch instances of its SLEEP_B to Q arc at one point |
| `configs/` | the mission and the corner sets |
| `tests/cases/unseen_points.toml` | the solver's unseen points, written by `tests/cases/make_unseen_points.py` |
| `tests/cases/harsh_mission.toml` | the harsh mission of the planted faults |
| `tests/cases/latch_constraint.sp` | the `.meas` deck of the second simulation of the latch's constraints |
| `tests/faults/` | planted faults, each a patch that a `[[fault]]` entry applies to a copy of the project |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/characterisation.md` | row decks, holds, measurement, index refinement, capacitance, stage check, the supplies below 1.80 V and the input edge |
| `doc/device_tables.md` | the device tables, their grid, interpolation and playback |
| `doc/solver.md` | the solver, its unseen points and its benchmark |
| `doc/stress.md` | the stress integral, its second simulation and the aged netlists |
| `doc/ageing.md` | the aged corners, the checks of aged arcs, their floor and faults, and the ageing report |
| `doc/design_review.rst` | the findings of the design review and where each is covered |
