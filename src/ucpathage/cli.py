# ---------------------------------------------------------------------------
# cli.py    ucpathage command line
# ---------------------------------------------------------------------------

import argparse
import os
import time
import tomllib
from pathlib import Path

from . import liberty, report, stage
from .characterise import Characteriser, load_cells, write_tables
from .kit import Kit


def corner_set(name, path="configs/corners.toml"):
    sets = tomllib.loads(Path(path).read_text())["set"]
    if name not in sets:
        raise SystemExit(f"no corner set {name!r} in {path}; sets are {sorted(sets)}")
    return sets[name]


def characterise(arguments):
    chosen = corner_set(arguments.set)
    kit = Kit()
    specs = load_cells()
    command = f"ucpathage characterise --set {arguments.set}"
    build = Path(arguments.build)
    checked = {}
    for corner in chosen["corners"]:
        started = time.time()
        characteriser = Characteriser(corner, chosen["cells"], kit=kit, build=build, jobs=arguments.jobs,
                                      log=lambda text: print(text, flush=True))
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

    out = build / "reports" / f"capacitance_{arguments.set}.md"
    report.capacitance_report(checked, command, out)
    failures = [f"{corner} {row['cell']}/{row['pin']} ({100 * row['share']:.0f} % of the bound)"
                for corner, result in checked.items()
                for row in stage.worst_by_pin(result["stages"]).values() if not row["passed"]]
    if failures:
        raise SystemExit("stage check missed at " + "; ".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ucpathage")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="Liberty for every corner of a set")
    run.add_argument("--set", default="main", help="corner set of configs/corners.toml")
    run.add_argument("--jobs", type=int, default=os.cpu_count())
    run.add_argument("--build", default="build")
    run.set_defaults(handler=characterise)

    summary = commands.add_parser("report", help="short Markdown report of a signoff run")
    summary.add_argument("config", help="signoff configuration, such as signoff/lpflow_ci.toml")
    summary.add_argument("--out", required=True)
    summary.add_argument("--tables", default="build/tables", help="folder of the characterised tables")
    summary.set_defaults(handler=report.signoff_report)

    arguments = parser.parse_args(argv)
    arguments.handler(arguments)


if __name__ == "__main__":
    main()
