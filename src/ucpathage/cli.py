# ---------------------------------------------------------------------------
# cli.py    ucpathage command line
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import ageing, devices, edges, latch, liberty, project, report, stage, stress, twins, unseen
from .characterise import Characteriser, CharacteriseError, Corner, check_supply, load_cells, write_tables
from .kit import REFERENCE_CORNER, Kit, KitError
from .project import UserError, write_text

ROOT = project.root()


def under_root(*parts):
    """A default path in the project, or None when the package lies in no checkout."""
    return ROOT.joinpath(*parts) if ROOT else None


# ---------------------------------------------------------------------------
# Corner file
# ---------------------------------------------------------------------------

FILE_KEYS = ("process", "supplies", "temperatures", "set")
SET_KEYS  = ("corners", "cells", "table_temperatures", "stress_corners", "harsh_cases")
SET_NEEDS = ("corners", "cells")
ANY_CELL  = "*"

# The design's corners span -40 to 125 C (architecture, section 2.3). The kit states no range for
# its device models, so the supplies are bounded by the highest of its own Liberty corners.
TEMPERATURE_RANGE = (-40.0, 125.0)   # C


def load_corner_file(path):
    """The corner file, every key known and every corner within its process, supplies and temperatures."""
    path = Path(path)
    try:
        settings = tomllib.loads(project.read_text(path, what="corner file"))
    except tomllib.TOMLDecodeError as error:
        raise UserError(f"{path}: not TOML ({error})") from error

    project.check_keys(settings, FILE_KEYS, FILE_KEYS, path)
    if not isinstance(settings["process"], str):
        raise UserError(f"{path}: process is {settings['process']!r}, not a name")
    numbers(settings, "supplies", path, positive=True)
    numbers(settings, "temperatures", path)
    check_ranges(settings, path)
    sets = settings["set"]
    if not isinstance(sets, dict) or not sets:
        raise UserError(f"{path}: set holds no corner set")

    specs = load_cells()
    for name, chosen in sets.items():
        where = f"set.{name}"
        if not isinstance(chosen, dict):
            raise UserError(f"{path}: {where} is not a table")
        project.check_keys(chosen, SET_KEYS, SET_NEEDS, f"{path}: {where}")
        stress_corners = names(chosen, "stress_corners", path, where) if "stress_corners" in chosen else []
        for key in ("corners", "stress_corners"):
            if key in chosen:
                for corner in names(chosen, key, path, where):
                    check_corner(corner, settings, path, f"{where}.{key}",
                                 stress_corners if key == "corners" else None)

        unknown = [cell for cell in names(chosen, "cells", path, where) if cell not in specs]
        if unknown:
            raise UserError(f"{path}: {where}.cells: {', '.join(unknown)} not in the package's cells.toml")

        if "table_temperatures" in chosen:
            for temperature in numbers(chosen, "table_temperatures", path, where):
                check_temperature(temperature, settings["temperatures"], path, f"{where}.table_temperatures")

        for case in chosen.get("harsh_cases", []):
            if not (isinstance(case, list) and len(case) == 2 and all(isinstance(part, str) for part in case)):
                raise UserError(f"{path}: {where}.harsh_cases: {case!r} is not a pair of a corner and a cell")
            corner, cell = case
            if corner not in chosen.get("stress_corners", []):
                raise UserError(f"{path}: {where}.harsh_cases: {corner} is not among the set's stress_corners")
            if cell != ANY_CELL and cell not in specs:
                raise UserError(f"{path}: {where}.harsh_cases: {cell} not in the package's cells.toml")
    return settings


def numbers(table, key, path, where=None, positive=False):
    """A non-empty list of finite numbers, each above 0 if positive."""
    place = f"{path}: {where}.{key}" if where else f"{path}: {key}"
    values = table[key]
    if not isinstance(values, list) or not values:
        raise UserError(f"{place} is {values!r}, not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UserError(f"{place}: {value!r} is not a number")
        if positive and value <= 0:
            raise UserError(f"{place}: {value!r} is not positive")
    return values


def names(table, key, path, where):
    """A non-empty list of names, each once."""
    values = table[key]
    if not isinstance(values, list) or not values or not all(isinstance(value, str) for value in values):
        raise UserError(f"{path}: {where}.{key} is {values!r}, not a list of names")
    repeated = sorted({value for value in values if values.count(value) > 1})
    if repeated:
        raise UserError(f"{path}: {where}.{key} lists {', '.join(repeated)} more than once")
    return values


def check_ranges(settings, path):
    low, high = TEMPERATURE_RANGE
    for temperature in settings["temperatures"]:
        if not low <= temperature <= high:
            raise UserError(f"{path}: temperatures: {temperature:g} C lies outside {low:g} to {high:g} C, the "
                            "range of the design's corners")
    kit = open_kit()
    try:
        highest = kit.highest_supply()
    except KitError as error:
        raise UserError(str(error)) from error
    for supply in settings["supplies"]:
        if supply > highest:
            raise UserError(f"{path}: supplies: {supply:g} V lies above {highest:g} V, the highest supply of the "
                            f"kit's Liberty corners in {kit.liberty_path.parent}")


def check_temperature(temperature, temperatures, path, where):
    if temperature not in temperatures:
        raise UserError(f"{path}: {where}: {temperature:g} C is not in temperatures "
                        f"({', '.join(f'{other:g}' for other in temperatures)} C)")


def check_corner(name, settings, path, where, stress_corners=None):
    """A corner of the file's process, at one of its supplies and temperatures.

    stress_corners holds the set's stress corners where name is one of its corners, and is None
    where name is itself a stress corner. An aged corner stands only among the corners, beside its
    fresh twin among the stress corners, whose stress run writes its aged netlists.
    """
    try:
        corner = Corner.parse(name)
        check_supply(corner, settings["supplies"])
    except CharacteriseError as error:
        raise UserError(f"{path}: {where}: {error}") from error
    if corner.aged and stress_corners is None:
        raise UserError(f"{path}: {where}: {name} is an aged corner, and a stress corner is fresh")
    twin = name.removesuffix("_aged")
    if corner.aged and twin not in stress_corners:
        raise UserError(f"{path}: {where}: {name} is an aged corner, and its fresh twin {twin} is not among "
                        "the set's stress_corners")
    if corner.process != settings["process"]:
        raise UserError(f"{path}: {where}: {name} is of process {corner.process}, "
                        f"the file's process is {settings['process']!r}")
    check_temperature(corner.temp, settings["temperatures"], path, f"{where}: {name}")


def corner_file(arguments):
    """The checked corner file of --config, and its path."""
    if arguments.config is None:
        raise UserError("argument --config: the package lies in no checkout with "
                        f"{project.CORNER_FILE}, so name the corner file")
    return load_corner_file(arguments.config), Path(arguments.config)


def corner_set(settings, name, path):
    sets = settings["set"]
    if name not in sets:
        raise UserError(f"argument --set: no set {name!r} in {path}; the sets are {', '.join(sets)}")
    return sets[name]


def chosen_part(given, members, option, name, path):
    """The names of the set in its own order, all or those given."""
    if not given:
        return list(members)
    unknown = [item for item in given if item not in members]
    if unknown:
        raise UserError(f"argument {option}: {', '.join(unknown)} not in set {name} of {path}")
    return [item for item in members if item in given]


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def open_kit():
    try:
        return Kit()
    except KitError as error:
        raise UserError(f"{error}; PDK_ROOT names the folder that holds sky130A") from error


def model_lines(kit, settings, path):
    try:
        return kit.model_lines(settings["process"])
    except KitError as error:
        raise UserError(f"{path}: process {settings['process']!r}: {error}") from error


def check_cells(kit, cells, place):
    for cell in cells:
        try:
            kit.subcircuit(cell)
        except KitError as error:
            raise UserError(f"{place}: {error}") from error


def check_liberty(kit, cells):
    """The kit Liberty's header and the index grids of each cell, read before any ngspice run."""
    try:
        kit.header()
        for cell in cells:
            kit.index_grids(cell)
    except KitError as error:
        raise UserError(str(error)) from error


# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

def positive_integer(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive integer")
    return value


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def characterise(arguments):
    settings, path = corner_file(arguments)
    chosen = corner_set(settings, arguments.set, path)
    corners = chosen_part(arguments.corner, chosen["corners"], "--corner", arguments.set, path)
    wanted = chosen_part(arguments.cells, chosen["cells"], "--cells", arguments.set, path)

    # the stage check drives every pin from its drivers, so they join any run without them
    drivers = [cell for cell, _ in stage.DRIVERS]
    absent = [cell for cell in drivers if cell not in chosen["cells"]]
    if absent:
        raise UserError(f"{path}: set.{arguments.set}.cells: no {', '.join(absent)}, "
                        "which the stage check drives every pin from")
    cells = [cell for cell in chosen["cells"] if cell in wanted or cell in drivers]
    added = [cell for cell in cells if cell not in wanted]

    kit = open_kit()
    model_lines(kit, settings, path)
    check_cells(kit, cells, f"{path}: set.{arguments.set}.cells")
    check_liberty(kit, cells)
    supplies = settings["supplies"]
    specs = load_cells()
    command = f"ucpathage characterise --set {arguments.set}"
    if arguments.corner:
        command += " --corner " + " ".join(corners)
    if arguments.cells:
        command += " --cells " + " ".join(wanted)
    if arguments.driver_edge != edges.SOURCE:
        command += f" --driver-edge {arguments.driver_edge}"
    build = Path(arguments.build)
    if added:
        print(f"characterise: the stage check's drivers {', '.join(added)} join the run", flush=True)

    # A cell whose stress vectors are not all built has no aged netlist, and stays out of aged
    # corners. signoff/pending lists it there.
    unaged = ageing.unaged_cells(specs, cells)
    corner_cells = {corner: [cell for cell in cells if not (Corner.parse(corner).aged and cell in unaged)]
                    for corner in corners}
    for corner in corners:
        for cell in cells:
            if cell not in corner_cells[corner]:
                print(f"{corner}: {cell} left out, a stress vector of it is not built yet", flush=True)

    # aged netlists first, so that no fresh corner runs before a missing one stops the set
    for corner in corners:
        absent = [cell for cell in corner_cells[corner] if Corner.parse(corner).aged
                  and not (build / "netlists" / corner / f"{cell}.spice").is_file()]
        if absent:
            raise UserError(f"{corner}: no aged netlist of {', '.join(absent)} under {build / 'netlists' / corner}; "
                            f"run ucpathage stress --set {arguments.set} first")

    checked = {}
    fanouts = {}
    for corner in corners:
        started = time.time()
        characteriser = Characteriser(corner, corner_cells[corner], supplies, kit=kit, build=build,
                                      jobs=arguments.jobs, log=lambda text: print(text, flush=True),
                                      fanouts=fanouts, edge_source=arguments.driver_edge)
        tables = characteriser.run()
        write_tables(tables, build / "tables" / f"{corner}.json")
        constraints = latch.characterise(characteriser, tables)
        if constraints:
            latch.write_constraints(constraints, build / "constraints" / f"{corner}.json")

        checked[corner] = stage.check(characteriser, tables)
        stage.write(build / "stage" / f"{corner}.json", checked[corner])
        missed = stage.missed_cells(checked[corner]["stages"])
        written = [cell for cell in corner_cells[corner] if cell not in missed]
        if written:
            library = liberty.write(build / "lib" / f"{corner}.lib", corner, written, specs,
                                    {key: entry for key, entry in tables.items() if entry.arc.cell in written},
                                    kit.header(), kit, command, characteriser.input_edges,
                                    {key: entry for key, entry in constraints.items() if entry.cell in written})
            print(f"{corner}: wrote {library} in {time.time() - started:.0f} s", flush=True)
        for cell in missed:
            print(f"{corner}: {cell} left out, a pin missed the stage check or a two-stage path its bound",
                  flush=True)
        worst_path = stage.worst_path(checked[corner]["stages"])
        worst_receiver = stage.worst_path(checked[corner]["stages"], "receiver_error")
        print(f"{corner}: worst two-stage path {100 * worst_path['path_error']:+.1f} %, worst receiver "
              f"{100 * worst_receiver['receiver_error']:+.1f} %", flush=True)
        worst = max(t.worst_midpoint_miss for t in tables.values())
        print(f"{corner}: worst midpoint error {worst:.2f} of the refinement bound", flush=True)
        print(f"{corner}: {sum(characteriser.seconds.values()):.0f} thread-seconds in {time.time() - started:.0f} s "
              f"on {arguments.jobs} workers", flush=True)
        write_cost(build / "cost" / f"{corner}.json", characteriser, command, time.time() - started, arguments.jobs)

    out = build / "reports" / f"capacitance_{arguments.set}.md"
    report.capacitance_report(checked, command, out)
    failures = [f"{corner} {row['cell']}/{row['pin']} ({100 * row['share']:.0f} % of the bound)"
                for corner, result in checked.items()
                for row in stage.worst_by_pin(result["stages"]).values() if not row["passed"]]
    failures += [f"{corner} {row['driver']} into {row['cell']}/{row['pin']} ({100 * row['path_error']:+.1f} %)"
                 for corner, result in checked.items()
                 for row in stage.worst_by_pin(result["stages"], "path_error").values() if not row["path_passed"]]
    if failures:
        raise SystemExit("stage check missed at " + "; ".join(failures))


def write_cost(path, characteriser, command, wall, jobs):
    """Fanout-of-four delays, slew scale and thread-seconds of one corner, for the low-supply report."""
    wanted = {characteriser.corner.name, REFERENCE_CORNER}
    fanouts = {name: {"rise": f.rise, "fall": f.fall, "delay": f.delay, "holds": list(f.holds),
                      "seconds": f.seconds, "runs": f.runs}
               for name, f in characteriser.fanouts.items() if name in wanted}
    seconds = [{"kind": kind, "cell": cell, "seconds": value}
               for (kind, cell), value in sorted(characteriser.seconds.items())]
    write_text(path, json.dumps({
        "corner": characteriser.corner.name, "command": command, "commit": report.commit(),
        "slew_scale": characteriser.slew_scale,
        "fanouts": fanouts, "thread_seconds": sum(characteriser.seconds.values()), "by_deck": seconds,
        "wall_seconds": wall, "jobs": jobs,
    }, indent=1))


def cost_run(arguments):
    settings, path = corner_file(arguments)
    corners = corner_set(settings, arguments.set, path)["corners"]
    command = f"ucpathage cost --set {arguments.set}" + (" --steps" if arguments.steps else "")
    out = report.cost_report(corners, arguments.build, command, arguments.out,
                             source=f"ucpathage characterise --set {arguments.set}", steps=arguments.steps)
    print(f"cost: wrote {out}", flush=True)


def tables(arguments):
    settings, path = corner_file(arguments)
    chosen = corner_set(settings, arguments.set, path)
    temperatures = chosen.get("table_temperatures")
    if not temperatures:
        raise UserError(f"{path}: set.{arguments.set} names no table_temperatures")

    # a coarse step finer than the fine one would only grow the grid past what a session can hold
    if arguments.coarse_step < devices.FINE_STEP:
        raise UserError(f"argument --coarse-step: {arguments.coarse_step:g} V is finer than the "
                        f"{devices.FINE_STEP:g} V step below {devices.FINE_LIMIT:g} V")
    grid = devices.Grid.standard(devices.vmax_of(settings["supplies"]), arguments.coarse_step)
    grid.check()
    kit = open_kit()
    models = model_lines(kit, settings, path)
    geometries = devices.geometries(kit, sorted(load_cells()))
    sessions = [devices.Session(geometry, float(temperature), grid, models, settings["process"])
                for geometry in geometries for temperature in temperatures]
    command = f"ucpathage tables --set {arguments.set}"
    if arguments.coarse_step != devices.COARSE_STEP:
        command += f" --coarse-step {arguments.coarse_step:g}"
    build = Path(arguments.build)
    print(f"tables: {len(geometries)} geometries at {', '.join(f'{t:g}' for t in temperatures)} C, "
          f"grid of {' x '.join(str(n) for n in grid.shape)} points (Vbs x Vgs x Vds)", flush=True)

    started = time.time()
    results = devices.run_sessions(sessions, build / "cache" / "devices", build / "run" / "devices",
                                   arguments.jobs, devices.load_points(),
                                   log=lambda text: print(text, flush=True))
    wall = time.time() - started

    suffix = "" if arguments.coarse_step == devices.COARSE_STEP else f"_coarse{arguments.coarse_step:g}"
    out = build / "reports" / f"device_tables_{arguments.set}{suffix}.md"
    report.device_tables_report(results, grid, command, wall, arguments.jobs, out)
    write_text(build / "devices" / f"{arguments.set}{suffix}.json", json.dumps(results, indent=1))
    print(f"tables: wrote {out} after {wall:.0f} s", flush=True)

    misses = [f"{r['session']} {m['quantity']} at {m['why']} ({100 * m['share']:.0f} % of the bound)"
              for r in results for m in r["records"] if m["share"] > 1]
    if misses:
        raise SystemExit("device playback missed at " + "; ".join(misses))


def stress_run(arguments):
    settings, path = corner_file(arguments)
    chosen = corner_set(settings, arguments.set, path)
    if not chosen.get("stress_corners"):
        raise UserError(f"{path}: set.{arguments.set} names no stress_corners")
    corners = chosen_part(arguments.corner, chosen["stress_corners"], "--corner", f"{arguments.set}.stress_corners",
                          path)
    mission = stress.load_mission(arguments.mission)
    harsh = stress.load_mission(arguments.harsh) if arguments.harsh else None
    harsh_cases = {tuple(pair) for pair in chosen.get("harsh_cases", [])}
    command = f"ucpathage stress --set {arguments.set}"
    if arguments.corner:
        command += " --corner " + " ".join(corners)
    if arguments.harsh:
        command += f" --harsh {arguments.harsh}"
    build = Path(arguments.build)
    specs = load_cells()
    if arguments.cells:
        unknown = sorted(set(arguments.cells) - set(specs))
        if unknown:
            raise UserError(f"argument --cells: {', '.join(unknown)} not in the package's cells.toml")
        specs = {cell: specs[cell] for cell in arguments.cells}
        command += " --cells " + " ".join(arguments.cells)
    kit = open_kit()
    model_lines(kit, settings, path)
    check_cells(kit, specs, "the package's cells.toml")
    check_liberty(kit, specs)

    result = ageing.run(corners, specs, mission, harsh, harsh_cases, build, arguments.jobs,
                        log=lambda text: print(text, flush=True))
    result["command"] = command
    ageing.write(build / "stress" / f"{arguments.set}.json", result)
    if result["misses"]:
        for item, share in result["misses"]:
            print(f"second simulation missed at {item}: {100 * share:.2f} % apart", flush=True)
        raise SystemExit(f"second simulation missed at {len(result['misses'])} items; "
                         f"see {build / 'stress' / arguments.set}.json")

    result["commit"] = report.commit()
    out = build / "reports" / f"stress_{arguments.set}.md"
    report.stress_report(result, out)
    print(f"stress: calibration constant {result['constant']:.4e}, wrote {out}", flush=True)


def ageing_checks(arguments):
    settings, path = corner_file(arguments)
    chosen = corner_set(settings, arguments.set, path)
    corners = chosen_part(arguments.corner, chosen["corners"], "--corner", arguments.set, path)
    cells = chosen_part(arguments.cells, chosen["cells"], "--cells", arguments.set, path)
    missions = [m for m in twins.MISSIONS if m in (arguments.mission or twins.MISSIONS)]
    outputs = [o for o in twins.OUTPUTS if o in (arguments.output or twins.OUTPUTS)]
    command = f"ucpathage ageing --set {arguments.set}"
    for option, given in (("--corner", arguments.corner), ("--cells", arguments.cells),
                          ("--mission", arguments.mission), ("--output", arguments.output)):
        if given:
            command += f" {option} " + " ".join(given)
    whole = command == f"ucpathage ageing --set {arguments.set}"
    build = Path(arguments.build)

    kit = open_kit()
    model_lines(kit, settings, path)
    check_cells(kit, cells, f"{path}: set.{arguments.set}.cells")
    check_liberty(kit, cells)
    stress_path = build / "stress" / f"{arguments.set}.json"
    if not stress_path.is_file():
        raise UserError(f"no stress result {stress_path}; run ucpathage stress --set {arguments.set} first")
    try:
        stress_result = json.loads(project.read_text(stress_path, what="stress result"))
    except json.JSONDecodeError as error:
        raise UserError(f"stress result {stress_path} cannot be read: {error}") from None
    if "harsh" in missions and not stress_result.get("missions", {}).get("harsh"):
        missions.remove("harsh")
        if arguments.mission and "harsh" in arguments.mission:
            raise UserError(f"argument --mission: {stress_path} holds no harsh mission; run ucpathage stress "
                            "with --harsh")

    if arguments.pending is None:
        raise UserError(f"argument --pending: the package lies in no checkout with {project.PENDING_FILE}, so name "
                        "the pending list")
    pending = Path(arguments.pending)
    listed = project.pending_keys(pending)

    specs = load_cells()
    unaged = ageing.unaged_cells(specs, cells)
    for cell in unaged:
        print(f"ageing: {cell} left out, a stress vector of it is not built yet", flush=True)
    cells = [cell for cell in cells if cell not in unaged]
    plan = twins.Plan(build, stress_result, kit, kit.header(), specs)
    started = time.time()
    result = twins.run(plan, corners, cells, missions, outputs, arguments.jobs,
                       log=lambda text: print(text, flush=True))
    result |= {"command": command, "commit": report.commit(), "missions": stress_result["missions"],
               "stress_command": stress_result.get("command"), "wall_seconds": time.time() - started}
    twins.write(build / "ageing" / f"{arguments.set}.json", result)
    for corner, floor in sorted(result["floors"].items()):
        print(f"{corner}: zero-shift floor {floor['floor'] * 1e12:.6f} ps over {floor['points']} edges", flush=True)
    worst = max(result["records"], key=lambda record: report.shift_share(record["shift"]), default=None)
    if worst is not None:
        print(f"ageing checks: {len(result['records'])} aged edges, worst delay shift at {worst['item']}: aged "
              f"{worst['shift']['aged'] * 1e12:+.4f} ps against reference {worst['shift']['reference'] * 1e12:+.4f} ps",
              flush=True)

    if whole:
        tables = {}
        for corner in chosen["corners"]:
            if Corner.parse(corner).aged:
                for name in (corner, corner.removesuffix("_aged")):
                    table_path = build / "tables" / f"{name}.json"
                    if table_path.is_file():
                        tables[name] = report.table_result(table_path)
        out = build / "reports" / f"ageing_{arguments.set}.md"
        report.ageing_report(stress_result, result, tables, command, out, build / "reports")
        print(f"ageing: wrote {out}", flush=True)

    # a miss that stands in the pending list is open, as signoff takes it
    open_misses, failed, stale = twins.sorted_misses(result["misses"], listed, result["records"])
    for _, text in open_misses:
        print(f"open: {text}", flush=True)
    for _, text in failed:
        print(text, flush=True)
    for key in stale:
        print(f"{pending}: nothing missed under the row {key}, which must go", flush=True)
    if failed or stale:
        raise SystemExit(f"ageing checks missed at {len(failed)} edges outside {pending}, and {len(stale)} of its "
                         f"rows are stale; see {build / 'ageing' / arguments.set}.json")


def unseen_points(arguments):
    settings, path = corner_file(arguments)
    if settings["process"] != unseen.PROCESS:
        raise UserError(f"{path}: process is {settings['process']!r}, and the unseen points are of process "
                        f"{unseen.PROCESS}")
    try:
        points = unseen.load_points(arguments.points)
    except unseen.UnseenError as error:
        raise UserError(str(error)) from error
    if arguments.set == "ci":
        points = [point for point in points if point.ci]
    kit = open_kit()
    check_liberty(kit, sorted({point.cell for point in points}))
    command = f"ucpathage unseen --set {arguments.set}"
    build = Path(arguments.build)

    # the aged points read the aged netlists of ucpathage stress, which must all be there first
    corners = corner_set(settings, arguments.set, path)["corners"]
    try:
        groups = [unseen.Group(point, unseen.aged_points(point, corners, build)) for point in points]
    except unseen.UnseenError as error:
        raise UserError(str(error)) from error
    missing = sorted({entry.netlist for group in groups for entry in group.aged if not Path(entry.netlist).is_file()})
    if missing:
        raise UserError(f"no aged netlist {', '.join(missing)}; run ucpathage stress --set {arguments.set} with "
                        "--harsh first")

    aged_counts = sorted({len(group.aged) for group in groups})
    fresh_only = sum(1 for group in groups if not group.aged)
    print(f"unseen: {len(points)} points, each fresh and with the shifts of {aged_counts[-1] if groups else 0} "
          f"aged netlists, {fresh_only} of them fresh only", flush=True)
    records, aged_records = unseen.run_groups(groups, build / "cache" / "devices", build / "run" / "unseen",
                                              arguments.jobs, settings["supplies"],
                                              log=lambda text: print(text, flush=True))

    measured = None
    if arguments.benchmark:
        command += " --benchmark"
        print(f"unseen: benchmark of {unseen.BENCHMARK_SAMPLES} samples on one thread", flush=True)
        measured = unseen.benchmark(build / "cache" / "devices", build / "run" / "benchmark", settings["supplies"])
        print(f"unseen: benchmark {measured['ngspice_seconds']:.1f} s of ngspice against "
              f"{measured['solver_seconds']:.1f} s of solver", flush=True)

    out = build / "reports" / f"solver_accuracy_{arguments.set}.md"
    report.solver_accuracy_report(records, command, out, measured, aged=aged_records)
    write_text(build / "unseen" / f"{arguments.set}.json", json.dumps(records + aged_records, indent=1))
    print(f"unseen: wrote {out}", flush=True)

    judged = records + aged_records
    misses = [f"{record['label']} {name} ({100 * entry['share']:.0f} % of the bound)"
              for record in judged for name, entry in record["errors"].items() if entry["share"] > 1]
    misses += [f"{record['label']} ({record['failure']})" for record in judged if record.get("failure")]
    if misses:
        raise SystemExit("solver missed at " + "; ".join(misses))


# ---------------------------------------------------------------------------
# Steps of the test command
# ---------------------------------------------------------------------------

STEP_NAME = re.compile(r"[a-z][a-z0-9-]*")


def step_path(build, name):
    if not STEP_NAME.fullmatch(name):
        raise UserError(f"argument name: {name!r} is not a step name of lower-case letters, digits and hyphens")
    return Path(build) / "steps" / f"{name}.json"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_run(arguments):
    path = step_path(arguments.build, arguments.name)
    command = arguments.timed
    if arguments.mark:
        if command:
            raise UserError("argument --mark: a mark times no command of its own")
        return step_mark(path, arguments.name, arguments.mark)
    if not command:
        raise UserError("argument command: name the command that the step runs")

    started, before = time.time(), child_seconds()
    try:
        process = subprocess.run(command)
    except OSError as error:
        raise UserError(f"argument command: {command[0]}: {error.strerror}") from error
    record = {"step": arguments.name, "command": " ".join(command), "started": started,
              "wall_seconds": round(time.time() - started, 3),
              "thread_seconds": round(child_seconds() - before, 3), "status": process.returncode,
              "commit": report.commit()}
    write_text(path, json.dumps(record, indent=1))
    if process.returncode:
        raise SystemExit(process.returncode if process.returncode > 0 else 128 - process.returncode)


def step_mark(path, name, mark):
    """Start and stop of a step whose command runs outside the project's timer, as signoff does."""
    if mark == "start":
        record = {"step": name, "command": None, "started": time.time(), "wall_seconds": None,
                  "thread_seconds": None, "status": None, "commit": report.commit()}
        write_text(path, json.dumps(record, indent=1))
        return
    try:
        record = json.loads(project.read_text(path, what="step record"))
        started = float(record["started"])
    except (UserError, ValueError, KeyError, TypeError) as error:
        raise UserError(f"{path}: no start of step {name} ({error})") from error
    record.update({"wall_seconds": round(time.time() - started, 3), "status": 0})
    write_text(path, json.dumps(record, indent=1))


def list_corners(arguments):
    settings, path = corner_file(arguments)
    print(f"{path}: process {settings['process']}, supplies "
          f"{', '.join(f'{supply:.2f}' for supply in settings['supplies'])} V, temperatures "
          f"{', '.join(f'{temperature:g}' for temperature in settings['temperatures'])} C")
    for name, chosen in settings["set"].items():
        print(f"\nset {name}")
        print(f"  corners             {' '.join(chosen['corners'])}")
        if "stress_corners" in chosen:
            print(f"  stress corners      {' '.join(chosen['stress_corners'])}")
        if "table_temperatures" in chosen:
            print(f"  table temperatures  {' '.join(f'{t:g}' for t in chosen['table_temperatures'])} C")
        print("  cells")
        for cell in chosen["cells"]:
            print(f"    {cell}")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """Refuses an option in one line, without the usage text above it."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


class Formatter(argparse.ArgumentDefaultsHelpFormatter):
    """Each option's default, or that it is required."""

    def _get_help_string(self, action):
        text = action.help or ""
        if action.required and action.option_strings:
            return text + " (required)"
        if action.default is None or "(default" in text:
            return text
        return super()._get_help_string(action)


def command_line():
    parser = Parser(prog="ucpathage", formatter_class=Formatter,
                    description="Characterisation of the sky130 lpflow cells with ngspice.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    jobs = len(os.sched_getaffinity(0))

    def command(name, handler, text):
        sub = commands.add_parser(name, help=text, description=text, formatter_class=Formatter)
        sub.set_defaults(handler=handler)
        return sub

    def corner_options(sub, pick=True):
        sub.add_argument("--config", default=under_root(project.CORNER_FILE), help="corner file of the sets")
        if pick:
            sub.add_argument("--set", required=True, help="corner set of the corner file")

    def run_options(sub):
        sub.add_argument("--jobs", type=positive_integer, default=jobs,
                         help="ngspice runs at once (default: %(default)s, the cores this process may run on)")
        sub.add_argument("--build", default=under_root("build") or Path("build"), help="folder of the outputs")
        sub.set_defaults(written="build")

    sets = command("corners", list_corners, "list the corner sets with their corners and cells")
    corner_options(sets, pick=False)

    sweep = command("tables", tables, "device tables of a set's geometries, played back in ngspice")
    corner_options(sweep)
    run_options(sweep)
    sweep.add_argument("--coarse-step", type=positive_number, default=devices.COARSE_STEP,
                       help="grid step in V above 1 V, for trying another step against the playback")

    accuracy = command("unseen", unseen_points, "solver against ngspice at the unseen points")
    corner_options(accuracy, pick=False)
    accuracy.add_argument("--set", required=True, choices=("ci", "main"),
                          help="ci runs the fixed subset of 34 points, main the list")
    run_options(accuracy)
    accuracy.add_argument("--points", default=under_root("tests", "cases", "unseen_points.toml"),
                          help="list of unseen points")
    accuracy.add_argument("--benchmark", action="store_true",
                          help="also run the solver batch against ngspice decks of the same samples")

    run = command("characterise", characterise, "Liberty for the corners of a set")
    corner_options(run)
    run_options(run)
    run.add_argument("--corner", nargs="+", metavar="CORNER",
                     help="only these corners of the set (default: every corner of the set)")
    run.add_argument("--cells", nargs="+", metavar="CELL",
                     help="only these cells of the set and the stage check's drivers (default: every cell of "
                          "the set)")
    run.add_argument("--driver-edge", choices=(*edges.SOURCES, edges.RAMP), default=edges.SOURCE,
                     help=f"source stage of the input edge, for trying another (default: {edges.SOURCE})")

    cost = command("cost", cost_run, "short Markdown report of the thread-seconds of a set's corners")
    corner_options(cost)
    cost.add_argument("--out", required=True, help="report file")
    cost.add_argument("--build", default=under_root("build") or Path("build"), help="folder of the outputs")
    cost.add_argument("--steps", action="store_true",
                      help="also the timed steps of the test command, which the build must hold")

    step = command("step", step_run, "run one step of the test command and keep its wall time and thread-seconds; "
                   "the step's command follows --")
    step.add_argument("name", help="step name, such as tables-ci")
    step.add_argument("--mark", choices=("start", "stop"),
                      help="only the start or the stop of a step whose command runs apart (default: none)")
    step.add_argument("--build", default=under_root("build") or Path("build"), help="folder of the outputs")
    step.set_defaults(written="build")

    ageing_run = command("stress", stress_run, "stress of every NMOS, its second simulation and aged netlists")
    corner_options(ageing_run)
    ageing_run.add_argument("--corner", nargs="+", metavar="CORNER",
                            help="only these of the set's stress_corners (default: every stress corner of the set)")
    ageing_run.add_argument("--mission", default=under_root("configs", "mission.toml"), help="mission file")
    ageing_run.add_argument("--harsh", help="a second mission, run at the set's harsh_cases (default: none)")
    ageing_run.add_argument("--cells", nargs="+", metavar="CELL",
                            help="only these cells, as the planted fault's check runs (default: every cell of "
                                 "cells.toml)")
    run_options(ageing_run)

    checks = command("ageing", ageing_checks, "never-faster and delay-shift checks of aged arcs, with their "
                     "zero-shift floors")
    corner_options(checks)
    run_options(checks)
    checks.add_argument("--corner", nargs="+", metavar="CORNER",
                        help="only these corners of the set; a fresh corner measures its floor (default: every "
                             "corner of the set)")
    checks.add_argument("--cells", nargs="+", metavar="CELL", help="only these cells (default: every cell of the set)")
    checks.add_argument("--mission", nargs="+", choices=twins.MISSIONS,
                        help="only these missions of the stress run (default: each that it holds)")
    checks.add_argument("--output", nargs="+", choices=twins.OUTPUTS,
                        help="only the input edges that drive these output edges (default: both)")
    checks.add_argument("--pending", default=under_root(*project.PENDING_FILE.parts),
                        help="pending list, whose rows keep a miss open")

    summary = command("report", report.signoff_report, "short Markdown report of a signoff run")
    summary.add_argument("config", help="signoff configuration, such as signoff/lpflow_ci.toml")
    summary.add_argument("--out", required=True, help="report file")
    summary.add_argument("--build", default=under_root("build") or Path("build"),
                         help="folder of the outputs, which holds signoff/NAME/report.json")
    summary.add_argument("--tables", help="folder of the characterised tables (default: tables under --build)")

    low = command("low-supplies", report.low_supplies_report, "short Markdown report of the corners below 1.80 V")
    low.add_argument("config", help="signoff configuration that judged them, such as signoff/lpflow.toml")
    low.add_argument("--out", required=True, help="report file")
    low.add_argument("--build", default=under_root("build") or Path("build"),
                     help="folder of the outputs, which holds signoff/NAME/report.json")
    return parser


def check_writable(folder, option):
    """Refused in one line unless the folder, or the nearest folder above it that exists, takes files."""
    folder = Path(folder).absolute()
    existing = folder
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir():
        raise UserError(f"argument {option}: cannot write in {folder}: {existing} is not a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        reason = "read-only file system" if os.statvfs(existing).f_flag & os.ST_RDONLY else "permission denied"
        raise UserError(f"argument {option}: cannot write in {folder}: {reason}")


def from_user(error):
    """Whether error, or one it was raised from, is an input that the run refuses."""
    while error is not None:
        if isinstance(error, UserError):
            return True
        error = error.__cause__
    return False


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)

    # a step's own command follows --, and none of its options are ucpathage's
    timed = []
    if argv[:1] == ["step"] and "--" in argv:
        timed = argv[argv.index("--") + 1:]
        argv = argv[:argv.index("--")]
    arguments = command_line().parse_args(argv)
    arguments.timed = timed
    try:
        if getattr(arguments, "written", None) == "build":
            check_writable(arguments.build, "--build")
        elif getattr(arguments, "out", None):
            check_writable(Path(arguments.out).parent, "--out")
        arguments.handler(arguments)
    except KeyboardInterrupt:
        print(f"ucpathage {arguments.command}: interrupted", file=sys.stderr)
        raise SystemExit(130) from None
    except Exception as error:
        if not from_user(error):
            raise
        message = " ".join(str(error).splitlines())
        print(f"ucpathage {arguments.command}: error: {message}", file=sys.stderr)
        raise SystemExit(2) from None


if __name__ == "__main__":
    main()
