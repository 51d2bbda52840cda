# ---------------------------------------------------------------------------
# cli.py    ucpathage command line
# ---------------------------------------------------------------------------

import argparse
import json
import os
import time
import tomllib
from pathlib import Path

from . import ageing, devices, liberty, report, stage, stress, unseen
from .characterise import Characteriser, load_cells, write_tables
from .kit import REFERENCE_CORNER, Kit


def corner_settings(path="configs/corners.toml"):
    return tomllib.loads(Path(path).read_text())


def corner_set(name, path="configs/corners.toml"):
    sets = corner_settings(path)["set"]
    if name not in sets:
        raise SystemExit(f"no corner set {name!r} in {path}; sets are {sorted(sets)}")
    return sets[name]


def characterise(arguments):
    chosen = corner_set(arguments.set)
    supplies = corner_settings()["supplies"]
    kit = Kit()
    specs = load_cells()
    command = f"ucpathage characterise --set {arguments.set}"
    build = Path(arguments.build)
    checked = {}
    fanouts = {}
    for corner in chosen["corners"]:
        started = time.time()
        characteriser = Characteriser(corner, chosen["cells"], supplies, kit=kit, build=build, jobs=arguments.jobs,
                                      log=lambda text: print(text, flush=True), fanouts=fanouts)
        tables = characteriser.run()
        write_tables(tables, build / "tables" / f"{corner}.json")

        checked[corner] = stage.check(characteriser, tables)
        stage.write(build / "stage" / f"{corner}.json", checked[corner])
        missed = stage.missed_cells(checked[corner]["stages"])
        cells = [cell for cell in chosen["cells"] if cell not in missed]
        if cells:
            path = liberty.write(build / "lib" / f"{corner}.lib", corner, cells, specs,
                                 {key: entry for key, entry in tables.items() if entry.arc.cell in cells},
                                 kit.header(), kit, command)
            print(f"{corner}: wrote {path} in {time.time() - started:.0f} s", flush=True)
        for cell in missed:
            print(f"{corner}: {cell} left out, a pin missed the stage check", flush=True)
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
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "corner": characteriser.corner.name, "command": command, "commit": report.commit(),
        "slew_scale": characteriser.slew_scale,
        "fanouts": fanouts, "thread_seconds": sum(characteriser.seconds.values()), "by_deck": seconds,
        "wall_seconds": wall, "jobs": jobs,
    }, indent=1))


def cost_run(arguments):
    corners = corner_set(arguments.set)["corners"]
    out = report.cost_report(corners, arguments.build, f"ucpathage cost --set {arguments.set}", arguments.out)
    print(f"cost: wrote {out}", flush=True)


def tables(arguments):
    chosen = corner_set(arguments.set)
    settings = corner_settings()
    temperatures = chosen.get("table_temperatures")
    if not temperatures:
        raise SystemExit(f"corner set {arguments.set!r} names no table_temperatures")
    kit = Kit()
    grid = devices.Grid.standard(devices.vmax_of(settings["supplies"]), arguments.coarse_step)
    grid.check()
    geometries = devices.geometries(kit, sorted(load_cells()))
    models = kit.model_lines(settings["process"])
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
    (build / "devices").mkdir(parents=True, exist_ok=True)
    (build / "devices" / f"{arguments.set}{suffix}.json").write_text(json.dumps(results, indent=1))
    print(f"tables: wrote {out} after {wall:.0f} s", flush=True)

    misses = [f"{r['session']} {m['quantity']} at {m['why']} ({100 * m['share']:.0f} % of the bound)"
              for r in results for m in r["records"] if m["share"] > 1]
    if misses:
        raise SystemExit("device playback missed at " + "; ".join(misses))


def stress_run(arguments):
    chosen = corner_set(arguments.set)
    corners = chosen.get("stress_corners")
    if not corners:
        raise SystemExit(f"corner set {arguments.set!r} names no stress_corners")
    mission = stress.load_mission(arguments.mission)
    harsh = stress.load_mission(arguments.harsh) if arguments.harsh else None
    harsh_cases = {tuple(pair) for pair in chosen.get("harsh_cases", [])}
    command = f"ucpathage stress --set {arguments.set}" + (f" --harsh {arguments.harsh}" if arguments.harsh else "")
    build = Path(arguments.build)
    specs = load_cells()
    if arguments.cells:
        unknown = sorted(set(arguments.cells) - set(specs))
        if unknown:
            raise SystemExit(f"no cell {', '.join(unknown)} in cells.toml")
        specs = {cell: specs[cell] for cell in arguments.cells}
        command += " --cells " + " ".join(arguments.cells)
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


def unseen_points(arguments):
    settings = corner_settings()
    points = unseen.load_points(arguments.points)
    if arguments.set == "ci":
        points = [point for point in points if point.ci]
    elif arguments.set != "main":
        raise SystemExit(f"unseen points run for set ci or main, not {arguments.set!r}")
    command = f"ucpathage unseen --set {arguments.set}"
    build = Path(arguments.build)
    print(f"unseen: {len(points)} points", flush=True)
    records = unseen.run_points(points, build / "cache" / "devices", build / "run" / "unseen", arguments.jobs,
                                settings["supplies"], log=lambda text: print(text, flush=True))

    measured = None
    if arguments.benchmark:
        command += " --benchmark"
        print(f"unseen: benchmark of {unseen.BENCHMARK_SAMPLES} samples on one thread", flush=True)
        measured = unseen.benchmark(build / "cache" / "devices", build / "run" / "benchmark", settings["supplies"])
        print(f"unseen: benchmark {measured['ngspice_seconds']:.1f} s of ngspice against "
              f"{measured['solver_seconds']:.1f} s of solver", flush=True)

    out = build / "reports" / f"solver_accuracy_{arguments.set}.md"
    report.solver_accuracy_report(records, command, out, measured)
    (build / "unseen").mkdir(parents=True, exist_ok=True)
    (build / "unseen" / f"{arguments.set}.json").write_text(json.dumps(records, indent=1))
    print(f"unseen: wrote {out}", flush=True)

    misses = [f"{record['label']} {name} ({100 * entry['share']:.0f} % of the bound)"
              for record in records for name, entry in record["errors"].items() if entry["share"] > 1]
    misses += [f"{record['label']} ({record['failure']})" for record in records if record.get("failure")]
    if misses:
        raise SystemExit("solver missed at " + "; ".join(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ucpathage")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="Liberty for every corner of a set")
    run.add_argument("--set", default="main", help="corner set of configs/corners.toml")
    run.add_argument("--jobs", type=int, default=os.cpu_count())
    run.add_argument("--build", default="build")
    run.set_defaults(handler=characterise)

    sweep = commands.add_parser("tables", help="device tables of a set's geometries, played back in ngspice")
    sweep.add_argument("--set", default="main", help="corner set of configs/corners.toml")
    sweep.add_argument("--jobs", type=int, default=os.cpu_count())
    sweep.add_argument("--build", default="build")
    sweep.add_argument("--coarse-step", type=float, default=devices.COARSE_STEP,
                       help="grid step in V above 1 V, for trying another step against the playback")
    sweep.set_defaults(handler=tables)

    accuracy = commands.add_parser("unseen", help="solver against ngspice at the unseen points")
    accuracy.add_argument("--set", default="main", help="ci runs the fixed subset of 30 points, main the list")
    accuracy.add_argument("--jobs", type=int, default=os.cpu_count())
    accuracy.add_argument("--build", default="build")
    accuracy.add_argument("--points", default="tests/cases/unseen_points.toml")
    accuracy.add_argument("--benchmark", action="store_true",
                          help="also run the solver batch against ngspice decks of the same samples")
    accuracy.set_defaults(handler=unseen_points)

    summary = commands.add_parser("report", help="short Markdown report of a signoff run")
    summary.add_argument("config", help="signoff configuration, such as signoff/lpflow_ci.toml")
    summary.add_argument("--out", required=True)
    summary.add_argument("--tables", default="build/tables", help="folder of the characterised tables")
    summary.set_defaults(handler=report.signoff_report)

    ageing_run = commands.add_parser("stress", help="stress of every NMOS, its second simulation and aged netlists")
    ageing_run.add_argument("--set", default="main", help="corner set of configs/corners.toml")
    ageing_run.add_argument("--mission", default="configs/mission.toml")
    ageing_run.add_argument("--harsh", help="a second mission, run at the set's harsh_cases")
    ageing_run.add_argument("--cells", nargs="+", help="only these cells, as the planted fault's check runs")
    ageing_run.add_argument("--jobs", type=int, default=os.cpu_count())
    ageing_run.add_argument("--build", default="build")
    ageing_run.set_defaults(handler=stress_run)

    low = commands.add_parser("low-supplies", help="short Markdown report of the corners below 1.80 V")
    low.add_argument("config", help="signoff configuration that judged them, such as signoff/lpflow.toml")
    low.add_argument("--out", required=True)
    low.add_argument("--build", default="build")
    low.set_defaults(handler=report.low_supplies_report)

    cost = commands.add_parser("cost", help="short Markdown report of the thread-seconds of a set's corners")
    cost.add_argument("--set", default="main", help="corner set of configs/corners.toml")
    cost.add_argument("--out", required=True)
    cost.add_argument("--build", default="build")
    cost.set_defaults(handler=cost_run)

    arguments = parser.parse_args(argv)
    arguments.handler(arguments)


if __name__ == "__main__":
    main()
