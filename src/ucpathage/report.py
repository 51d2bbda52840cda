# ---------------------------------------------------------------------------
# report.py    short Markdown reports of the runs
# ---------------------------------------------------------------------------

import json
import math
import subprocess
from pathlib import Path

from . import project, stage
from .characterise import (ARCS_BOUND_FLOOR, ARCS_BOUND_SHARE, REFINE_FLOOR, REFINE_LIMIT, Corner, load_cells,
                           share_of_bound)
from .project import UserError, read_text, write_text
from .twins import NEVER_FASTER_FLOOR, NEVER_FASTER_SHARE, SHIFT_SHARE, delay_shift, never_faster

PS = 1e-12
ARCS_BOUND = f"{100 * ARCS_BOUND_SHARE:g} % or {ARCS_BOUND_FLOOR / PS:g} ps"
REFINE_BOUND = f"{100 * REFINE_LIMIT:g} % and {REFINE_FLOOR / PS:g} ps"


class ReportError(RuntimeError):
    pass


class ResultError(ReportError, UserError):
    pass


def commit():
    # the project's commit, from whichever folder the command runs
    folder = project.root()
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              check=True, cwd=folder).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True, cwd=folder).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit: {error}") from error
    return head + (" with uncommitted changes" if dirty else "")


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

SIGNOFF_SECTIONS = ("name", "verdict", "figures", "checks")
TABLE_KEYS       = ("slews", "loads", "passes", "worst_midpoint_miss", "within_bound", "centres",
                    "worst_centre_miss")
COST_KEYS        = ("corner", "command", "commit", "slew_scale", "fanouts", "thread_seconds", "by_deck",
                    "wall_seconds", "jobs")


def read_result(path, source):
    """A JSON result file, or an error that names it and the command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} does not exist; run `{source}` first, which writes it")
    try:
        return json.loads(read_text(path, ResultError, "result"))
    except json.JSONDecodeError as error:
        raise ResultError(f"{path} is not readable JSON ({error}); run `{source}` again") from error


def require(content, keys, path, within=None):
    """content itself, once it is a table that holds every key, refused as an input."""
    place = f"{within} of {path}" if within else str(path)
    return fields(content, keys, place, ResultError)


def signoff_result(config, build):
    """report.json of `signoff run config`, with the sections that the reports read."""
    config = Path(config)
    if not config.is_file():
        raise ResultError(f"signoff configuration {config} does not exist")
    path = Path(build) / "signoff" / config.stem / "report.json"
    result = require(read_result(path, f"signoff run {config}"), SIGNOFF_SECTIONS, path)
    require(result["figures"], (), path, "'figures'")
    require(result["checks"], ("arcs",), path, "'checks'")
    require(result["checks"]["arcs"], ("items",), path, "'checks.arcs'")
    if not isinstance(result["checks"]["arcs"]["items"], list):
        raise ResultError(f"'checks.arcs.items' of {path} is not a list")
    return result


def table_result(path):
    """One corner's tables, each arc with the figures that the reports read."""
    tables = require(read_result(path, "ucpathage characterise"), (), path)
    for key, entry in tables.items():
        require(entry, TABLE_KEYS, path, repr(key))
    return tables


def cost_result(path, source="ucpathage characterise"):
    return require(read_result(path, source), COST_KEYS, path)


# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

def arc_error(item):
    """Error of a table delay or slew against the worst of signoff's ngspice values.

    Gives the absolute error in ps, the relative error, the ngspice value, and the error as a
    share of the arcs bound of 5 % or 2 ps, whichever is larger.
    """
    table = item["table_ps"]
    simulated = item["ngspice_ps"]
    simulated = simulated if isinstance(simulated, list) else [simulated]
    if not simulated:
        raise ReportError(f"{item['name']} has no ngspice value")
    errors = []
    for value in simulated:
        absolute = abs(table - value)
        relative = absolute / abs(value) if value else float("inf")
        share = share_of_bound(absolute * PS, value * PS)
        errors.append((absolute, relative, value, share))
    return max(errors, key=lambda error: error[3])


def worst_arc(report, by="share"):
    """The item with the largest relative error, or the largest share of the bound."""
    column = {"relative": 1, "share": 3}[by]
    items = [item for item in report["checks"]["arcs"]["items"] if "table_ps" in item]
    if not items:
        raise ReportError("the arcs check has no delay or slew item")
    scored = [(arc_error(item), item) for item in items]
    return max(scored, key=lambda pair: pair[0][column]), len(items)


def signoff_report(arguments):
    config = Path(arguments.config)
    report = signoff_result(config, arguments.build)
    folder = Path(arguments.tables) if arguments.tables else Path(arguments.build) / "tables"
    tables = {path.stem: table_result(path) for path in sorted(folder.glob("*.json"))}
    text = render(report, config, commit(), tables)
    out = write_text(arguments.out, text)
    print(f"wrote {out}")


def render(report, config, revision, tables=None):
    checks = report["checks"]
    medians = {name: figure["value"] if isinstance(figure, dict) else figure
               for name, figure in report["figures"].items() if name.startswith("kit_median_error_")}
    if not medians:
        raise ReportError("the report has no kit median figure")
    worst = {by: worst_arc(report, by)[0] for by in ("relative", "share")}
    count = worst_arc(report)[1]

    lines = [
        f"# Sign-off of {report['name']}",
        "",
        f"This report was written by `ucpathage report {config}` from `signoff run {config}` "
        f"at commit {revision}. Its verdict line was `SIGNOFF {report['verdict']}`.",
        "",
        "## 1 Checks",
        "",
        "Each check of the run ended as follows.",
        "",
        "| check | status | items passed |",
        "|---|---|---|",
    ]
    for name, check in checks.items():
        items = check.get("items", [])
        passed = sum(1 for entry in items if entry.get("status") == "pass")
        lines.append(f"| {name} | {check['status']} | {passed} of {len(items)} |")

    lines += [
        "",
        "## 2 Figures",
        "",
        "The kit median compares every delay and slew of the fresh tables with the kit's own at that corner. "
        f"The two worst arcs are taken over the {count} delay and slew items that signoff simulated again, "
        f"one by relative error and one by its share of the bound of {ARCS_BOUND}, whichever is larger.",
        "",
        "| figure | value | bound |",
        "|---|---|---|",
    ]
    for name, value in sorted(medians.items()):
        lines.append(f"| {name} | {value:.1f} % | 25 % |")
    for by, label in (("relative", "largest relative arc error"), ("share", "largest arc error against its bound")):
        (absolute, relative, simulated, share), item = worst[by]
        lines.append(f"| {label} | {100 * relative:.2f} % ({absolute:.2f} ps, {100 * share:.0f} % of the bound), "
                     f"{item['name']}, table {item['table_ps']:.2f} ps against ngspice {simulated:.2f} ps | "
                     f"{ARCS_BOUND} |")

    failed = [(name, entry) for name, check in checks.items() for entry in check.get("items", [])
              if entry.get("status") not in ("pass", None)]
    lines += ["", "## 3 Items not passed", ""]
    if failed:
        if report["verdict"] == "OPEN":
            lead = "The items below did not pass. signoff found each of them in `signoff/pending`."
        else:
            lead = f"The items below did not pass. The verdict {report['verdict']} means that one or more of them is not in `signoff/pending`."
        lines += [lead, "",
                  "| check | item | status |", "|---|---|---|"]
        lines += [f"| {name} | {entry['name']} | {entry['status']} |" for name, entry in failed]
    else:
        lines.append("Every item passed.")

    if tables:
        lines += ["", "## 4 Index grids", "",
                  "Each arc starts from its starting grid and gains points where a simulated edge midpoint or "
                  f"cell centre misses the interpolated table by more than {REFINE_BOUND}. The misses are "
                  "shares of that limit in the last pass, and the centres are those simulated in it.", "",
                  "| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |",
                  "|---|---|---|---|---|---|---|"]
        for corner, arcs in sorted(tables.items()):
            for key, entry in sorted(arcs.items()):
                note = "" if entry["within_bound"] else ", points added in the last pass"
                lines.append(f"| {corner} | {key} | {len(entry['slews'])} by {len(entry['loads'])} | "
                             f"{entry['passes']} | {entry['worst_midpoint_miss']:.2f}{note} | {entry['centres']} | "
                             f"{entry['worst_centre_miss']:.2f} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Input capacitance
# ---------------------------------------------------------------------------

def capacitance_report(checked, command, out, revision=None):
    """Written capacitances and the worst stage of each pin, for every corner of a run."""
    text = render_capacitance(checked, command, revision or commit())
    print(f"wrote {write_text(out, text)}")


def render_capacitance(checked, command, revision):
    if not checked:
        raise ReportError("no corner was checked")
    lines = [
        "# Input capacitance and the stage check",
        "",
        f"This report was written by `{command}` at commit {revision}.",
        "",
        "## 1 Capacitance",
        "",
        "Each edge's capacitance is the charge that the input draws from the start of its edge to its delay "
        "threshold, over the voltage to that threshold, at the middle slew and load of the arc's starting index. "
        "The charge over the whole settled edge, over the supply, is given beside it. It is the same on both "
        "edges and is not written.",
        "",
        "| corner | cell | pin | rise_capacitance (fF) | fall_capacitance (fF) | charge over swing (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in checked.items():
        for pin in result["capacitance"]:
            swing = max(pin["swing_cap_rise_ff"], pin["swing_cap_fall_ff"])
            lines.append(f"| {corner} | {pin['cell']} | {pin['pin']} | {pin['cap_rise_ff']:.3f} | "
                         f"{pin['cap_fall_ff']:.3f} | {swing:.3f} |")

    lines += [
        "",
        "## 2 Stage check",
        "",
        f"Each pin is driven by {len(stage.DRIVERS)} driver arcs at {len(stage.DRIVER_SLEW_POSITIONS)} input slews "
        "each, once into the real pin, whose cell drives the middle load of its index, and once into a capacitor "
        f"of the written value of that pin edge. The driver's delays must agree within {ARCS_BOUND}, whichever is "
        "larger. The table gives the worst of the stages of each pin by its share of that bound.",
        "",
        "| corner | cell | pin | driver | driver slew (ns) | pin edge | real pin (ps) | capacitor (ps) | "
        "error (ps) | share of bound | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in checked.items():
        worst = stage.worst_by_pin(result["stages"])
        if not worst:
            raise ReportError(f"{corner} has no stage")
        for (cell, pin), row in sorted(worst.items()):
            lines.append(f"| {corner} | {cell} | {pin} | {row['driver']} {row['driver_pin']} | {row['slew']:.4g} | "
                         f"{row['edge']} | {row['real_ps']:.2f} | {row['capacitor_ps']:.2f} | {row['error_ps']:+.2f} | "
                         f"{100 * row['share']:.0f} % | {'pass' if row['passed'] else 'miss'} |")

    lines += [
        "",
        "## 3 Two-stage paths",
        "",
        "The same decks are two-stage paths. The whole delay from the driver's input to the receiver's output is "
        "compared with the sum that OpenSTA forms from the tables, the driver's delay into the pin's written "
        "capacitance and the receiver's delay at the slew that the driver's table gives there. Every path must "
        f"agree within {PATH_BOUND}. The receiver's own error, its table delay at that slew against its delay from "
        "the real pin in the same deck, is a reported figure. A latch's closing enable moves no Q and has no path. "
        "The table gives each corner's input edge, its worst path and its worst receiver.",
        "",
        "| corner | input edge | paths | within bound | worst path | whole (ps) | sum (ps) | error | "
        "worst receiver | receiver error |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in checked.items():
        rows = stage.paths(result["stages"])
        path = stage.worst_path(rows)
        receiver = stage.worst_path(rows, "receiver_error")
        passed = sum(1 for row in rows if row["path_passed"])
        lines.append(f"| {corner} | {result.get('edge', 'ramp')} | {len(rows)} | {passed} | {pair_text(path)} | "
                     f"{path['path_ps']:.2f} | {path['sum_ps']:.2f} | {100 * path['path_error']:+.1f} % | "
                     f"{pair_text(receiver)} | {100 * receiver['receiver_error']:+.1f} % |")

    lines += [
        "",
        "The pairs of the hidden path set that first showed the ramp's error (design review DR-21) are among the "
        "paths. The table gives the worst path of each pair at each corner.",
        "",
        "| corner | driver | receiver | paths | worst error | receiver error there |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in checked.items():
        for driver, receiver in NAMED_PAIRS:
            rows = [row for row in stage.paths(result["stages"]) if row["driver"] == driver and row["cell"] == receiver]
            if not rows:
                lines.append(f"| {corner} | {driver} | {receiver} | 0 | not checked | |")
                continue
            worst = stage.worst_path(rows)
            lines.append(f"| {corner} | {driver} | {receiver} | {len(rows)} | {100 * worst['path_error']:+.1f} % | "
                         f"{100 * worst['receiver_error']:+.1f} % |")
    return "\n".join(lines) + "\n"


NAMED_PAIRS = (
    ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"),
    ("sky130_fd_sc_hd__lpflow_isobufsrc_4",   "sky130_fd_sc_hd__lpflow_isobufsrc_16"),
)
PATH_BOUND = f"{100 * stage.PATH_BOUND:.0f} %"


def pair_text(row):
    """A two-stage path in words: driver and pin into receiver and pin, slew and pin edge."""
    return (f"{row['driver'].split('__')[-1]} {row['driver_pin']} into {row['cell'].split('__')[-1]} {row['pin']}, "
            f"{row['slew']:.4g} ns, pin {row['edge']}")


# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------

QUANTITY_NAMES = {"id": ("drain current", "A"), "ib": ("bulk current", "A"), "qg": ("gate charge", "C"),
                  "qd": ("drain charge", "C"), "qs": ("source charge", "C"), "qb": ("bulk charge", "C")}
PREFIXES = ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))


def engineering(value, unit, reference=None):
    """A value in the prefix of reference (or its own), to six significant digits."""
    size = abs(reference if reference is not None else value)
    for scale, prefix in PREFIXES:
        if size >= scale:
            return f"{value / scale:.6g} {prefix}{unit}"
    return f"{value / 1e-18:.6g} a{unit}"


def device_tables_report(results, grid, command, wall, jobs, out, revision=None):
    text = render_device_tables(results, grid, command, wall, jobs, revision or commit())
    write_text(out, text)


def render_device_tables(results, grid, command, wall, jobs, revision):
    from .devices import CHARGE_FLOOR, CHARGE_SHARE, CURRENT_FLOOR, CURRENT_SHARE, worst

    if not results:
        raise ReportError("no device session was run")
    lines = [
        "# Device tables and their playback",
        "",
        f"This report was written by `{command}` at commit {revision}.",
        "",
        "## 1 Grid",
        "",
        "Every table of the run shares the grid below, in volts of the device's own polarity.",
        "",
        "| axis | from (V) | to (V) | steps (mV) | nodes |",
        "|---|---|---|---|---|",
    ]
    for name in ("vds", "vgs", "vbs"):
        nodes = grid.nodes(name)
        steps = sorted({round(segment.step * 1000, 3) for segment in getattr(grid, name) if segment.intervals})
        lines.append(f"| {name.capitalize()} | {nodes[0]:.3f} | {nodes[-1]:.3f} | "
                     f"{', '.join(f'{step:g}' for step in steps)} | {len(nodes)} |")

    built = [r for r in results if not r["cached"]]
    seconds = [r["seconds"] for r in results]
    lines += [
        "",
        "## 2 Sessions and playback",
        "",
        f"One ngspice session of one thread sweeps each geometry at each temperature. The playback then runs "
        f"ngspice operating points at {len(results[0]['records']) // 6} bias points off the grid of every table "
        f"and compares the drain and bulk currents with the table within {100 * CURRENT_SHARE:g} % or "
        f"{CURRENT_FLOOR * 1e12:g} pA and the four terminal charges within {100 * CHARGE_SHARE:g} % or "
        f"{CHARGE_FLOOR * 1e15:g} fC, whichever is larger. The table gives each session's time and its worst "
        "point by its share of that bound.",
        "",
        "| geometry | temperature (C) | session (s) | worst quantity | point | ngspice | table | share of bound "
        "| result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        top = worst(result["records"])
        title, unit = QUANTITY_NAMES[top["quantity"]]
        point = f"{top['why']} (Vgs {top['vgs']:g}, Vds {top['vds']:g}, Vbs {top['vbs']:g})"
        time_text = f"{result['seconds']:.1f}" + ("" if not result["cached"] else " (cached)")
        lines.append(f"| {result['label']} | {result['temperature']:g} | {time_text} | {title} | {point} | "
                     f"{engineering(top['ngspice'], unit)} | {engineering(top['table'], unit, top['ngspice'])} | "
                     f"{100 * top['share']:.1f} % | {'pass' if top['share'] <= 1 else 'miss'} |")

    lines += [
        "",
        "## 3 Time",
        "",
        f"A session took {sum(seconds) / len(seconds):.1f} s on average and {max(seconds):.1f} s at most. "
        f"The {len(results)} sessions took {sum(seconds):.0f} thread-seconds together, and the command took "
        f"{wall:.0f} s of wall time with {jobs} jobs. "
        + (f"{len(results) - len(built)} of the tables came from the cache, and their time is that of the "
           "session that built them." if len(built) < len(results) else "Every table was swept in this run."),
    ]
    return "\n".join(lines) + "\n"



# ---------------------------------------------------------------------------
# Solver accuracy
# ---------------------------------------------------------------------------

QUANTITY_TITLES = {"delay_rise": "rise delay", "delay_fall": "fall delay", "slew_rise": "rise slew",
                   "slew_fall": "fall slew"}


def solver_accuracy_report(records, command, out, benchmark=None, revision=None, aged=()):
    text = render_solver_accuracy(records, command, revision or commit(), benchmark, aged)
    write_text(out, text)


def render_solver_accuracy(records, command, revision, benchmark=None, aged=()):
    from .characterise import STEPS_PER_EDGE
    from .unseen import QUANTITIES, REFERENCE_STEPS, worst

    if not records:
        raise ReportError("no unseen point was run")
    top, quantity = worst(records)
    lines = [
        "# Solver accuracy at unseen points",
        "",
        f"This report was written by `{command}` at commit {revision}.",
        "",
        "## 1 Points",
        "",
        f"Each point is simulated by ngspice on the kit's netlist, its parallel transistors merged, and by the "
        f"solver on the device tables, with "
        f"the same transient for each input edge and the same holds, and both are read by the same measurement. ngspice steps at most a "
        f"{REFERENCE_STEPS:,}th of the window and the solver at most a {STEPS_PER_EDGE:,}th, with its own step "
        f"control. The {len(QUANTITIES)} figures of each point are both edges' delay and slew. Each must agree "
        f"within {ARCS_BOUND}, whichever is larger. The table gives each point's worst figure by its share of "
        f"that bound."
        + (" The solver runs each point with its aged runs of section 3 as one batch where their holds agree, "
           "and a point's solver time is that of its batch." if aged else ""),
        "",
        "| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | worst figure | ngspice | solver "
        "| share of bound | result | solver (s) | ngspice (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        point = record["point"]
        head = (f"| {point['cell'].removeprefix('sky130_fd_sc_hd__')} | {point['related']} | {point['supply']:.2f} | "
                f"{point['temperature']:g} | {point['slew']:g} | {point['load']:g} |")
        if record.get("failure"):
            lines.append(f"{head} not judged | | | | miss | | |")
            continue
        lines.append(f"{head} {worst_figure_cells(record)} | {record['solver_seconds']:.1f} | "
                     f"{record['ngspice_seconds']:.1f} |")

    judged, failures, misses = tally(records)
    lines += [
        "",
        "## 2 Result",
        "",
        f"The worst of the {len(judged) * len(QUANTITIES)} judged figures is the {QUANTITY_TITLES[quantity]} of "
        f"{top['label']}, at {100 * top['errors'][quantity]['share']:.1f} % of its bound. "
        + (f"{misses} figures miss the bound." if misses else "No judged figure misses the bound."),
    ]
    if failures:
        lines += ["", f"{len(failures)} points could not be judged, and each counts as a miss.", "",
                  "| point | reason |", "|---|---|"]
        lines += [f"| {record['label']} | {record['failure']} |" for record in failures]
    fresh_only = [record for record in records if record.get("fresh_only")]
    if fresh_only:
        lines += ["", f"{len(fresh_only)} points run fresh only, with no aged runs, for the reason below.", "",
                  "| point | reason |", "|---|---|"]
        lines += [f"| {record['label']} | {record['fresh_only']} |" for record in fresh_only]
    if aged:
        lines += ["", *aged_accuracy_lines(aged, records)]
    if benchmark:
        lines += ["", f"## {4 if aged else 3} Benchmark", "", render_benchmark(benchmark)]
    return "\n".join(lines) + "\n"


def aged_accuracy_lines(aged, fresh):
    """Section 3 of the solver report, the points again with the shifts of aged netlists."""
    from .unseen import QUANTITIES, worst

    own = {tuple(sorted(record["point"].items())): record for record in fresh if not record.get("failure")}
    lines = [
        "## 3 Aged points",
        "",
        "Each point runs again with the threshold shifts of an aged netlist, once with those of the default "
        "mission at the set's aged corner nearest in temperature and then in supply, and once with those of the "
        "harsh mission at the aged 1.80 V corner chosen the same way. ngspice simulates the aged netlist with its "
        "series gate sources, and the solver reads its tables at each device's gate voltage lowered by its shift. "
        "The bound is that of section 1. The delay change is the larger change of ngspice's two delays, aged less "
        "fresh, from the same point in section 1.",
        "",
        "| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | shifts | largest shift (mV) "
        "| delay change | worst figure | ngspice | solver | share of bound | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in aged:
        point = record["point"]
        head = (f"| {point['cell'].removeprefix('sky130_fd_sc_hd__')} | {point['related']} | {point['supply']:.2f} | "
                f"{point['temperature']:g} | {point['slew']:g} | {point['load']:g} | "
                f"{record['mission']}, {record['aged_corner']} |")
        if record.get("failure"):
            lines.append(f"{head} | | not judged | | | | miss |")
            continue
        fresh_record = own.get(tuple(sorted(point.items())))
        change = "" if fresh_record is None else signed(delay_change(record, fresh_record), "s")
        lines.append(f"{head} {1e3 * record['largest_shift']:.4g} | {change} | {worst_figure_cells(record)} |")

    judged, failures, misses = tally(aged)
    if judged:
        top, quantity = worst(aged)
        lines += ["", f"The worst of the {len(judged) * len(QUANTITIES)} judged figures is the "
                  f"{QUANTITY_TITLES[quantity]} of {top['label']}, at {100 * top['errors'][quantity]['share']:.1f} % "
                  "of its bound. " + (f"{misses} figures miss the bound." if misses
                                      else "No judged figure misses the bound.")]
    else:
        lines += ["", "No aged point was judged."]
    if failures:
        lines += ["", f"{len(failures)} aged points could not be judged, and each counts as a miss.", "",
                  "| point | reason |", "|---|---|"]
        lines += [f"| {record['label']} | {record['failure']} |" for record in failures]
    return lines


def worst_figure_cells(record):
    """The worst figure of a judged unseen record, both engines' values, its share and its verdict."""
    from .unseen import QUANTITIES

    name = max(QUANTITIES, key=lambda quantity: record["errors"][quantity]["share"])
    entry = record["errors"][name]
    return (f"{QUANTITY_TITLES[name]} | {engineering(entry['ngspice'], 's')} | "
            f"{engineering(entry['solver'], 's', entry['ngspice'])} | {100 * entry['share']:.1f} % | "
            f"{'pass' if entry['share'] <= 1 else 'miss'}")


def tally(records):
    """The judged records, those not judged, and the number of judged figures past the bound."""
    from .unseen import QUANTITIES

    judged = [record for record in records if not record.get("failure")]
    failures = [record for record in records if record.get("failure")]
    misses = sum(1 for record in judged for quantity in QUANTITIES if record["errors"][quantity]["share"] > 1)
    return judged, failures, misses


def delay_change(record, fresh):
    """The larger change, aged less fresh, of ngspice's rising and falling delay."""
    changes = [record["errors"][name]["ngspice"] - fresh["errors"][name]["ngspice"]
               for name in ("delay_rise", "delay_fall")]
    return max(changes, key=abs)


def signed(value, unit):
    if value == 0:
        return f"0 {unit}"
    return ("+" if value > 0 else "-") + engineering(abs(value), unit)


def render_benchmark(benchmark):
    from .characterise import STEPS_PER_EDGE

    return (f"One run simulated {benchmark['samples']} samples of {benchmark['cell']} {benchmark['related']} at "
            f"{benchmark['corner']}, each with its own threshold shift on every transistor (normal, sigma "
            f"{1000 * benchmark['sigma']:g} mV, seed {benchmark['seed']}), as one solver batch and as "
            f"{benchmark['samples']} ngspice decks with series gate sources, one after another on one thread. "
            f"Each input edge is a transient of its own. The decks step at most a {STEPS_PER_EDGE:,}th of each window "
            f"and the batch at most a {benchmark['steps']:,}th with its own step control. "
            f"The solver batch took {benchmark['solver_seconds']:.1f} s and the decks {benchmark['ngspice_seconds']:.1f} s, "
            f"so the solver is {benchmark['ngspice_seconds'] / benchmark['solver_seconds']:.2f} times as fast per "
            f"sample. Its worst error against the decks over the samples is {100 * benchmark['worst_share']:.1f} % "
            f"of the bound.")


# ---------------------------------------------------------------------------
# Low supplies
# ---------------------------------------------------------------------------

def low_supplies_report(arguments):
    config = Path(arguments.config)
    build = Path(arguments.build)
    report = signoff_result(config, build)
    costs = {}
    for cost_path in sorted((build / "cost").glob("*.json")):
        cost = cost_result(cost_path)
        if cost["slew_scale"] is not None:
            costs[cost["corner"]] = cost
    if not costs:
        raise ResultError(f"{build / 'cost'} holds no cost file of a corner below 1.80 V; "
                          "run `ucpathage characterise` at such a corner first")
    tables = {corner: table_result(build / "tables" / f"{corner}.json") for corner in costs}
    text = render_low_supplies(costs, tables, report, config, commit())
    out = write_text(arguments.out, text)
    print(f"wrote {out}")


def corner_arcs(report, corner):
    """Delay and slew items of one corner in a signoff report, each with its error."""
    items = [item for item in report["checks"]["arcs"]["items"]
             if "table_ps" in item and f"/{corner}/" in item["name"]]
    return [(arc_error(item), item) for item in items]


def render_low_supplies(costs, tables, report, config, revision):
    from .kit import REFERENCE_CORNER

    if not costs:
        raise ReportError("no corner below 1.80 V was characterised")
    runs = sorted({f"`{cost['command']}` at commit {cost['commit']}" for cost in costs.values()})
    lines = [
        "# Corners below 1.80 V",
        "",
        f"This report was written by `ucpathage low-supplies {config}` at commit {revision}. The corners were "
        f"built by {' and '.join(runs)}, and judged by `signoff run {config}`, whose verdict line was "
        f"`SIGNOFF {report['verdict']}`.",
        "",
        "## 1 Slew scale",
        "",
        "The slew index of each corner is the kit's, scaled by the ratio of the lpflow_clkinvkapwr_8 "
        f"fanout-of-four delay at that corner to the one at {REFERENCE_CORNER}, rounded to two significant "
        "digits. The delay is the mean of the rising and falling delays of the third stage of a chain in "
        "which every node drives four inputs.",
        "",
        "| corner | rise (ns) | fall (ns) | fanout-of-four delay (ns) | ratio to the reference | slew scale |",
        "|---|---|---|---|---|---|",
    ]
    for corner, cost in sorted(costs.items(), key=lambda pair: corner_order(pair[0])):
        own, reference = cost["fanouts"][corner], cost["fanouts"][REFERENCE_CORNER]
        lines.append(f"| {corner} | {own['rise'] / 1e-9:.5g} | {own['fall'] / 1e-9:.5g} | {own['delay'] / 1e-9:.5g} | "
                     f"{own['delay'] / reference['delay']:.5g} | {cost['slew_scale']:g} |")
    reference = next(iter(costs.values()))["fanouts"][REFERENCE_CORNER]
    lines += ["", f"At {REFERENCE_CORNER} the chain gave {reference['rise'] / 1e-12:.2f} ps rising and "
              f"{reference['fall'] / 1e-12:.2f} ps falling, a delay of {reference['delay'] / 1e-12:.2f} ps."]

    lines += [
        "",
        "## 2 Index grids",
        "",
        "Each arc starts from the scaled slew index and the kit's load index and gains points where a "
        f"simulated edge midpoint or cell centre misses the table by more than {REFINE_BOUND}. The misses are "
        "shares of that limit, in the last pass, and the centres are those simulated in it.",
        "",
        "| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in sorted(costs, key=corner_order):
        for key, entry in sorted(tables[corner].items()):
            note = "" if entry["within_bound"] else ", points added in the last pass"
            lines.append(f"| {corner} | {key.removeprefix('sky130_fd_sc_hd__')} | {len(entry['slews'])} by "
                         f"{len(entry['loads'])} | {entry['passes']} | {entry['worst_midpoint_miss']:.2f}{note} | "
                         f"{entry['centres']} | {entry['worst_centre_miss']:.2f} |")

    lines += [
        "",
        "## 3 Arcs against signoff",
        "",
        "signoff simulates every delay and slew table again at one grid point and one point between grid "
        f"points, and each must lie within {ARCS_BOUND} of its ngspice value. The table gives the worst item of "
        "each corner by its share of that bound. The kit ships no tables at these corners, so signoff's "
        "comparison with the kit's median does not apply to them.",
        "",
        "| corner | items | worst item | table (ns) | ngspice (ns) | error | share of the bound |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in sorted(costs, key=corner_order):
        scored = corner_arcs(report, corner)
        if not scored:
            raise ReportError(f"the signoff report holds no delay or slew item of {corner}")
        (absolute, relative, simulated, share), item = max(scored, key=lambda pair: pair[0][3])
        lines.append(f"| {corner} | {len(scored)} | {item['name']} | {item['table_ps'] / 1e3:.5g} | "
                     f"{simulated / 1e3:.5g} | {100 * relative:.2f} % | {100 * share:.0f} % |")

    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Cost of the corners
# ---------------------------------------------------------------------------

CORNER_BUDGET = 700.0     # thread-seconds of the five combinational cells of a corner (architecture 8.4)
LATCH_BUDGET = 300.0      # thread-seconds of the latch at one corner
LARGEST_DECKS = 3
DECK_KINDS = ("fanout-of-four", "driver edge", "probe", "row", "stage", "setup search", "hold search",
              "pulse search")


def cost_report(corners, build, command, out, source="ucpathage characterise", steps=False):
    """The cost report of the given corners from their build/cost files, which source writes."""
    costs = {corner: cost_result(Path(build) / "cost" / f"{corner}.json", source) for corner in corners}
    text = render_cost(costs, command, commit())
    if steps:
        text += "\n" + render_steps(read_steps(build))
    return write_text(out, text)


STEP_KEYS = ("step", "command", "started", "wall_seconds", "thread_seconds", "status", "commit")


def read_steps(build):
    """The step records of build/steps, in the order the steps started; none at all is an error."""
    folder = Path(build) / "steps"
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise ResultError(f"no step was timed in {folder}; run each step through `ucpathage step` first")
    records = []
    for path in paths:
        record = require(read_result(path, "ucpathage step"), STEP_KEYS, path)
        if record["wall_seconds"] is None:
            raise ResultError(f"{path}: step {record['step']} has a start and no stop")
        records.append(record)
    return sorted(records, key=lambda record: record["started"])


def render_steps(records):
    timed = [record for record in records if record["thread_seconds"] is not None]
    first = min(record["started"] for record in records)
    span = max(record["started"] + record["wall_seconds"] for record in records) - first
    lines = [
        "## 3 Steps",
        "",
        "Each step of the command ran under `ucpathage step`, which keeps its wall time and the processor "
        "seconds of all its processes, one ngspice thread each, as its thread-seconds. A step whose command "
        "is not the project's, such as `signoff run`, has its start and stop marked and its wall time alone. "
        "The table gives the steps in the order they started, each with its start from the first step's and "
        "the steps that ran beside it.",
        "",
        "| step | command | commit | start (s) | wall (s) | thread-seconds | beside |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        threads = "not timed" if record["thread_seconds"] is None else f"{record['thread_seconds']:.0f}"
        command = f"`{record['command']}`" if record["command"] else "marked"
        beside = [other["step"] for other in records if other is not record and overlap(record, other) > 0]
        lines.append(f"| {record['step']} | {command} | {record['commit']} | {record['started'] - first:.0f} | "
                     f"{record['wall_seconds']:.0f} | {threads} | {', '.join(beside)} |")
    lines += ["", f"The {len(records)} steps ran over {span:.0f} s from the first start to the last end, and the "
              f"{len(timed)} timed steps took {sum(record['thread_seconds'] for record in timed):.0f} "
              "thread-seconds."]
    failed = [record["step"] for record in records if record["status"]]
    if failed:
        lines += ["", f"Steps {', '.join(failed)} ended with an error."]
    return "\n".join(lines) + "\n"


def overlap(one, other):
    """Seconds that two steps ran at the same time."""
    return (min(one["started"] + one["wall_seconds"], other["started"] + other["wall_seconds"])
            - max(one["started"], other["started"]))


def deck_seconds(cost, kind):
    """Thread-seconds of one kind of deck over the corner's cells."""
    return sum(deck["seconds"] for deck in cost["by_deck"] if deck["kind"] == kind)


def render_cost(costs, command, revision):
    if not costs:
        raise ReportError("no corner to report")
    for corner, cost in costs.items():
        missing = [key for key in ("command", "commit", "thread_seconds", "by_deck", "wall_seconds", "jobs")
                   if key not in cost]
        if missing:
            raise ReportError(f"the cost file of {corner} lacks {', '.join(missing)}")
        unknown = sorted({deck["kind"] for deck in cost["by_deck"]} - set(DECK_KINDS))
        if unknown:
            raise ReportError(f"the cost file of {corner} holds decks of unknown kind {', '.join(unknown)}")
        total = sum(deck["seconds"] for deck in cost["by_deck"])
        if abs(total - cost["thread_seconds"]) > 1e-6 * max(total, 1.0):
            raise ReportError(f"the cost file of {corner} gives {cost['thread_seconds']} thread-seconds, "
                              f"its decks {total}")
    runs = sorted({f"`{cost['command']}` at commit {cost['commit']}" for cost in costs.values()})
    latches = {name for name, spec in load_cells().items() if "latch" in spec}
    lines = [
        "# Cost of the corners",
        "",
        f"This report was written by `{command}` at commit {revision} from the cost files of "
        f"{' and '.join(runs)}.",
        "",
        "## 1 Budget",
        "",
        "The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker "
        "running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input "
        "pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, the stage "
        "check, and the latch's constraint searches. Architecture section 8.4 budgets "
        f"{CORNER_BUDGET:.0f} s of one thread for the five combinational cells and {LATCH_BUDGET:.0f} s for the "
        "latch. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given "
        "beside them.",
        "",
        "## 2 Corners",
        "",
        "The table below gives each corner's thread-seconds by kind of deck, then those of the five "
        "combinational cells and of the latch. Where either costs more than its budget, the last column names "
        f"its {LARGEST_DECKS} largest kinds of deck by cell.",
        "",
        "| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | setup (s) | hold (s) | "
        f"pulse width (s) | five cells (s) | share of {CORNER_BUDGET:.0f} s | latch (s) | "
        f"share of {LATCH_BUDGET:.0f} s | workers | wall (s) | largest decks |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    over = {"cells": [], "latch": []}
    for corner, cost in sorted(costs.items(), key=lambda pair: corner_order(pair[0])):
        parts = {"cells": [deck for deck in cost["by_deck"] if deck["cell"] not in latches],
                 "latch": [deck for deck in cost["by_deck"] if deck["cell"] in latches]}
        totals = {part: sum(deck["seconds"] for deck in decks) for part, decks in parts.items()}
        largest = []
        for part, budget in (("cells", CORNER_BUDGET), ("latch", LATCH_BUDGET)):
            if totals[part] > budget:
                over[part].append(corner)
                decks = sorted(parts[part], key=lambda deck: -deck["seconds"])[:LARGEST_DECKS]
                largest += [f"{deck['kind']} {deck['cell'].removeprefix('sky130_fd_sc_hd__')} "
                            f"{deck['seconds']:.0f} s" for deck in decks]
        kinds = " | ".join(f"{deck_seconds(cost, kind):.0f}" for kind in DECK_KINDS)
        lines.append(f"| {corner} | {kinds} | {totals['cells']:.0f} | {100 * totals['cells'] / CORNER_BUDGET:.0f} % | "
                     f"{totals['latch']:.0f} | {100 * totals['latch'] / LATCH_BUDGET:.0f} % | {cost['jobs']} | "
                     f"{cost['wall_seconds']:.0f} | {', '.join(largest)} |")
    lines += ["", f"{len(over['cells'])} of {len(costs)} corners cost more than the budget of the five cells, and "
              f"{len(over['latch'])} more than the latch's."]
    return "\n".join(lines) + "\n"


def corner_order(name):
    """Corners by supply, then temperature."""
    corner = Corner.parse(name)
    return corner.vdd, corner.temp


# ---------------------------------------------------------------------------
# Stress
# ---------------------------------------------------------------------------

def stress_report(result, out):
    text = render_stress(result)
    write_text(out, text)


def model_lines(result):
    """Sections 1 and 2 of the stress and ageing reports, the model's assumptions and its kit data."""
    from . import ageing, stress
    from .kit import Kit

    records = result["records"]
    if not records:
        raise ReportError("the stress run holds no case")
    reference = result["reference"]
    lines = [
        "## 1 Assumptions",
        "",
        "The model rests on the assumptions below. They are this project's choices, not the kit's.",
        "",
        "| assumption | value |",
        "|---|---|",
        f"| barrier height phi_b | {stress.BARRIER:g} eV |",
        f"| mean free path lambda at 25 C | {stress.MEAN_FREE_PATH_25 * 1e9:g} nm |",
        f"| optical phonon energy E_p of lambda(T) | {stress.PHONON_ENERGY * 1e3:g} meV |",
        "| pinch-off length | l = sqrt(3 tox xj) |",
        f"| power law of the shift | dVt = (A S)^n, n = {stress.EXPONENT:g} |",
        f"| reference stress | {stress.REFERENCE_MODEL}, W = {stress.REFERENCE_WIDTH * 1e6:g} um, "
        f"L = {stress.REFERENCE_LENGTH * 1e6:g} um, VGS = {stress.REFERENCE_VGS:g} V, VDS = {stress.REFERENCE_VDS:g} V, "
        f"{stress.REFERENCE_TEMPERATURE:g} C, {stress.REFERENCE_SHIFT * 1e3:g} mV in {stress.REFERENCE_YEARS:g} years |",
        "| current | per unit width, Id / W |",
        f"| stress load and vector | {ageing.FANOUT} times the toggled pin's own charge over swing, the vectors of "
        "`src/ucpathage/cells.toml` |",
        "| dwell at static bias | the integrand at the operating point of each static state of a combinational "
        "vector, times the time to the next edge less the transient before it |",
        "| enable vector of the latch | SLEEP_B toggles at the mission's rate, and D moves half way through each "
        "closed phase so that it is opposite to Q before each opening. The cycle of two openings runs as one "
        "transient in the mission's time from a transparent start, and each transition's integral covers the whole "
        "time to the next edge, with no dwell of its own. A closed latch's operating point does not hold its state "
        "(design review DR-4), and its floating nodes relax for tens of microseconds after an edge |",
        "| transient past the next edge | integrated up to the next edge, with no dwell, and listed in the stress "
        "report |",
        "| devices | NMOS only |",
        "| shift | a uniform gate offset, with no change of mobility and no drain-side asymmetry |",
        "",
        "## 2 Kit data",
        "",
        "The model reads the data below from the kit, through ngspice's model card of each device's bin.",
        "",
        "| device | W (um) | L (um) | toxe (nm) | xj (nm) |",
        "|---|---|---|---|---|",
    ]
    kit = Kit()
    seen = {}
    for record in records:
        subcircuit = kit.subcircuit(record["cell"])
        for device in subcircuit.transistors:
            if device.name in record["cards"]:
                toxe, xj = record["cards"][device.name]
                seen[(device.model, device.width_um, device.length_um)] = (toxe, xj)
    seen[(stress.REFERENCE_MODEL, stress.REFERENCE_WIDTH * 1e6, stress.REFERENCE_LENGTH * 1e6)] = (
        reference["toxe"], reference["xj"])
    for (model, width, length), (toxe, xj) in sorted(seen.items()):
        lines.append(f"| {model} | {width:g} | {length:g} | {toxe * 1e9:.4g} | {xj * 1e9:.4g} |")
    return lines


def render_stress(result):
    from . import ageing

    records = result["records"]
    reference = result["reference"]
    lines = [
        "# Hot-carrier stress of the NMOS",
        "",
        f"This report was written by `{result['command']}` at commit {result['commit']}.",
        "",
        *model_lines(result),
        "",
        "## 3 Calibration",
        "",
        "The reference stress per second comes from stress.py and a second time from the deck's own integrand in "
        "ngspice.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| reference Id | {reference['current'] * 1e6:.4g} uA |",
        f"| reference Vdsat | {reference['vdsat']:.4g} V |",
        f"| integrand, stress.py | {reference['stress']:.6g} A/m |",
        f"| integrand, ngspice | {reference['ngspice']:.6g} A/m |",
        f"| calibration constant A | {result['constant']:.6g} m/(A s) |",
    ]

    lines += ["", "## 4 Second simulation", "",
              f"Each NMOS integral of every transition and static state must agree with ngspice's own within "
              f"{100 * ageing.AGREEMENT:g} % of the larger. An integral below {ageing.NEGLIGIBLE:g} of its vector's "
              "largest is not judged.", ""]
    judged = [(share, item) for item, share in ageing.judged(records)]
    if not judged:
        raise ReportError("no stress integral was judged")
    share, item = max(judged)
    lines.append(f"{len(judged)} integrals were judged. The largest difference is {100 * share:.2g} % at {item}, "
                 f"and {len(result['misses'])} miss the bound.")

    number = 5
    for label in ("default", "harsh"):
        shifts = result["shifts"].get(label)
        mission = result["missions"][label]
        if not shifts:
            continue
        lines += ["", f"## {number} Shifts at the {label} mission", "",
                  f"The mission runs {mission['years']:g} years at {mission['toggle_rate']:g} Hz with an input slew "
                  f"of {mission['input_slew'] * 1e9:g} ns. The table gives every NMOS's shift, the larger over a "
                  "cell's vectors.", "",
                  "| corner | cell | NMOS and shift (mV) |", "|---|---|---|"]
        for corner, cells in sorted(shifts.items()):
            for cell, devices in sorted(cells.items()):
                listed = ", ".join(f"{name} {value * 1e3:.3g}" for name, value in
                                   sorted(devices.items(), key=lambda pair: int(pair[0][1:])))
                lines.append(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {listed} |")
        number += 1

    shortened = cut_short_transitions(records)
    if shortened:
        lines += ["", f"## {number} Transitions past the next edge", "",
                  "The window of each transition below, up to the first doubled hold at which its output lay within "
                  "1 % of its rail, runs longer than the time to the mission's next edge. Its integral stops at that "
                  "edge, and the static state after it dwells for no time. The model assumes that the next edge finds "
                  "the cell in the state that the transient had reached.", "",
                  "| corner | cell | vector | mission | transition | window (us) | to the next edge (us) |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {vector} | {mission} | {label} | "
                  f"{window * 1e6:.4g} | {span * 1e6:.4g} |"
                  for corner, cell, vector, mission, label, window, span in shortened]
        number += 1

    if result["unbuilt"]:
        lines += ["", f"## {number} Not built", "",
                  "The vectors below are not built yet, and their cells get no aged netlist.", "",
                  "| corner | cell | vector |", "|---|---|---|"]
        lines += [f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {number} |"
                  for corner, cell, number in result["unbuilt"]]
    return "\n".join(lines) + "\n"


def cut_short_transitions(records):
    """(corner, cell, vector, mission, transition, window, span) of each transition integrated up to the next edge."""
    rows = []
    for record in records:
        labels = [step["transition"] for step in record["cycle"]] if "cycle" in record else EDGES
        for label in labels:
            entries = [entry[label] for entry in record["devices"].values()]
            if not entries:
                continue
            window, span = entries[0]["window"], entries[0]["span"]
            if span < window:
                rows.append((record["corner"], record["cell"], record["vector"], record.get("mission", "default"),
                             label, window, span))
    return sorted(rows)


# ---------------------------------------------------------------------------
# Ageing
# ---------------------------------------------------------------------------

AGED              = "_aged"
EDGES             = ("rise", "fall")
FIGURES           = ("delay", "slew")
BELOW_ACCURACY    = "below the table accuracy"
ACCURACY          = f"{100 * ARCS_BOUND_SHARE:g} % of the fresh value or {ARCS_BOUND_FLOOR / PS:g} ps"
NEVER_FASTER      = f"{100 * NEVER_FASTER_SHARE:g} % or {NEVER_FASTER_FLOOR / PS:g} ps"
STRESS_KEYS       = ("command", "records", "reference", "constant", "missions", "shifts")
MISSION_KEYS      = ("years", "toggle_rate", "input_slew")
ENTRY_KEYS        = ("arc", "slews", "loads", "tables_s")
ARC_KEYS          = ("cell", "related", "pin")
TWINS_KEYS        = ("command", "commit", "missions", "floors", "records", "misses")
TWIN_RECORD_KEYS  = ("mission", "corner", "cell", "arc", "output", "slew", "load", "fresh", "aged", "reference",
                     "zero", "never_faster", "shift")
NEVER_FASTER_KEYS = ("margin", "bound", "passed")
SHIFT_KEYS        = ("aged", "reference", "difference", "bound", "floor", "passed")
FLOOR_KEYS        = ("floor", "points", "worst")
FLOOR_WORST_KEYS  = ("cell", "arc", "output", "slew", "load")
LEGEND_LOADS      = 4        # more loads in a panel get a colour bar


def fields(content, keys, place, error=ReportError):
    """content itself, once it is a table that holds every key."""
    if not isinstance(content, dict):
        raise error(f"{place} is not a table")
    missing = [key for key in keys if key not in content]
    if missing:
        raise error(f"{place} has no {', '.join(repr(key) for key in missing)}")
    return content


def number(value, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{place} is {value!r}, not a finite number")
    return float(value)


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-21)


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def fresh_name(corner):
    return corner.removesuffix(AGED)


# ---------------------------------------------------------------------------
# Twins result
# ---------------------------------------------------------------------------

def twins_content(twins):
    """The twins result, once its schema holds and each verdict follows from its own figures."""
    fields(twins, TWINS_KEYS, "the twins result")
    listed = fields(twins["missions"], ("default",), "'missions' of the twins result")
    missions = {label: mission for label, mission in listed.items() if mission is not None}
    if "default" not in missions:
        raise ReportError("the twins result holds no default mission")
    for label, mission in missions.items():
        fields(mission, MISSION_KEYS, f"the {label} mission of the twins result")

    floors = twins["floors"]
    if not isinstance(floors, dict) or not floors:
        raise ReportError("the twins result holds no floor")
    for corner, floor in floors.items():
        place = f"the floor of {corner} in the twins result"
        fields(floor, FLOOR_KEYS, place)
        number(floor["floor"], place)
        if isinstance(floor["points"], bool) or not isinstance(floor["points"], int) or floor["points"] < 1:
            raise ReportError(f"{place} counts {floor['points']!r} points")
        worst = fields(floor["worst"], FLOOR_WORST_KEYS, f"the worst point of {place}")
        for key in ("slew", "load"):
            number(worst[key], f"'{key}' of the worst point of {place}")

    records = twins["records"]
    if not isinstance(records, list) or not records:
        raise ReportError("the twins result holds no record")
    for index, record in enumerate(records):
        twin_record(record, f"record {index} of the twins result", missions, floors)
    if not any(record["mission"] == "default" for record in records):
        raise ReportError("the twins result holds no record at the default mission")

    misses = twins["misses"]
    if not isinstance(misses, list) or any(not isinstance(miss, list) or len(miss) != 2 for miss in misses):
        raise ReportError("'misses' of the twins result is not a list of item and reason pairs")
    return twins


def twin_record(record, place, missions, floors):
    fields(record, TWIN_RECORD_KEYS, place)
    if record["mission"] not in missions:
        raise ReportError(f"{place} is at the mission {record['mission']!r}, which the twins result does not hold")
    if not isinstance(record["corner"], str) or not record["corner"].endswith(AGED):
        raise ReportError(f"{place} is at {record['corner']!r}, not an aged corner")
    if record["corner"] not in floors:
        raise ReportError(f"{place} is at {record['corner']}, which has no floor")
    if record["output"] not in EDGES:
        raise ReportError(f"{place} has the output edge {record['output']!r}")
    for key in ("slew", "load"):
        number(record[key], f"'{key}' of {place}")
    for name in ("fresh", "aged", "reference", "zero"):
        values = fields(record[name], FIGURES, f"'{name}' of {place}")
        for figure in FIGURES:
            number(values[figure], f"'{name}.{figure}' of {place}")

    # the verdicts are judged again, so that the bounds this report states are those of the run
    fields(record["never_faster"], FIGURES, f"'never_faster' of {place}")
    for figure in FIGURES:
        check = fields(record["never_faster"][figure], NEVER_FASTER_KEYS, f"'never_faster.{figure}' of {place}")
        for key in ("margin", "bound"):
            number(check[key], f"'never_faster.{figure}.{key}' of {place}")
        if not agrees(check, never_faster(record["fresh"][figure], record["aged"][figure])):
            raise ReportError(f"the never-faster {figure} check of {place} does not follow from its figures and "
                              f"the bound of {NEVER_FASTER}")
    shift = fields(record["shift"], SHIFT_KEYS, f"'shift' of {place}")
    for key in SHIFT_KEYS[:-1]:
        number(shift[key], f"'shift.{key}' of {place}")
    if not agrees(shift, delay_shift(record["fresh"]["delay"], record["aged"]["delay"],
                                           record["reference"]["delay"], shift["floor"])):
        raise ReportError(f"the delay-shift check of {place} does not follow from its figures and the bound of "
                          f"{100 * SHIFT_SHARE:g} % or the floor")


def agrees(written, judged):
    """Whether a written check holds the figures and verdict of the same check judged again."""
    return all(written[key] is value if isinstance(value, bool) else same(written[key], value)
               for key, value in judged.items())


def twin_groups(records, mission):
    """Twin records of one mission by corner, cell, arc and output edge."""
    groups = {}
    for record in records:
        if record["mission"] == mission:
            groups.setdefault((record["corner"], record["cell"], record["arc"], record["output"]), []).append(record)
    return dict(sorted(groups.items(), key=lambda pair: (corner_order(pair[0][0]), *pair[0][1:3],
                                                         EDGES.index(pair[0][3]))))


# ---------------------------------------------------------------------------
# Aged against fresh tables
# ---------------------------------------------------------------------------

def aged_corners(tables, twins):
    """The aged corners of the tables, by supply and temperature, once each holds tables."""
    if not isinstance(tables, dict):
        raise ReportError("the tables are not a table of corners")
    for record in twins["records"]:
        if record["corner"] not in tables:
            raise ReportError(f"{record['corner']} of the twins result has no tables")
    corners = [corner for corner in tables if corner.endswith(AGED)]
    if not corners:
        raise ReportError("the tables hold no aged corner")
    for corner in corners:
        if not isinstance(tables[corner], dict) or not tables[corner]:
            raise ReportError(f"{corner} has no tables")
    return sorted(corners, key=corner_order)


def table_grid(entry, quantity, place):
    """Slews, loads and one quantity's values of a tables entry, once the table has the grid's shape."""
    fields(entry, ENTRY_KEYS, place)
    slews, loads = entry["slews"], entry["loads"]
    for name, index in (("slews", slews), ("loads", loads)):
        if not isinstance(index, list) or not index:
            raise ReportError(f"'{name}' of {place} is not a list of points")
        for value in index:
            number(value, f"a point of '{name}' of {place}")
    values = fields(entry["tables_s"], (quantity,), f"'tables_s' of {place}")[quantity]
    if (not isinstance(values, list) or len(values) != len(slews)
            or any(not isinstance(row, list) or len(row) != len(loads) for row in values)):
        raise ReportError(f"{quantity} of {place} is not {len(slews)} rows of {len(loads)} values")
    for row in values:
        for value in row:
            number(value, f"a value of {quantity} of {place}")
    return slews, loads, values


def shared_points(aged, fresh, quantity, place):
    """(slew, load, fresh, aged) of one quantity at every point that the aged and fresh grids both hold."""
    aged_slews, aged_loads, aged_values = table_grid(aged, quantity, f"{place}, aged")
    fresh_slews, fresh_loads, fresh_values = table_grid(fresh, quantity, f"{place}, fresh")
    slews = [(i, j) for i, slew in enumerate(aged_slews) for j, other in enumerate(fresh_slews) if same(slew, other)]
    loads = [(k, m) for k, load in enumerate(aged_loads) for m, other in enumerate(fresh_loads) if same(load, other)]
    points = [(aged_slews[i], aged_loads[k], fresh_values[j][m], aged_values[i][k]) for i, j in slews for k, m in loads]
    if not points:
        raise ReportError(f"the aged and fresh grids of {place} share no point")
    return points


def largest_change(points):
    """The point of largest change, aged minus fresh, and whether every point changes by less than the accuracy."""
    if not points:
        raise ReportError("no point to compare")
    slew, load, fresh, aged = max(points, key=lambda point: abs(point[3] - point[2]))
    below = all(share_of_bound(after - before, before) < 1 for _, _, before, after in points)
    return {"slew": slew, "load": load, "fresh": fresh, "change": aged - fresh, "below": below}


def compared_arcs(tables, twins, corner):
    """Each arc and output edge of an aged corner with its (slew, load, fresh, aged) points by figure.

    The points are those that the aged and fresh grids share, or the twin decks' at the default
    mission where the fresh twin has no tables.
    """
    fresh = fresh_name(corner)
    if fresh in tables:
        if not isinstance(tables[fresh], dict):
            raise ReportError(f"the tables of {fresh} are not a table of arcs")
        for key, entry in sorted(tables[corner].items()):
            place = f"{key} at {corner}"
            if key not in tables[fresh]:
                raise ReportError(f"{place} has no fresh tables at {fresh}")
            arc = fields(fields(entry, ENTRY_KEYS, place)["arc"], ARC_KEYS, f"'arc' of {place}")
            for edge in EDGES:
                points = {figure: shared_points(entry, tables[fresh][key], f"{figure}_{edge}", place)
                          for figure in FIGURES}
                yield arc["cell"], f"{arc['related']}-{arc['pin']}", edge, "tables", points
        return

    groups = {key[1:]: records for key, records in twin_groups(twins["records"], "default").items()
              if key[0] == corner}
    if not groups:
        raise ReportError(f"{corner} has neither fresh tables at {fresh} nor twin decks at the default mission")
    for (cell, arc, edge), records in groups.items():
        points = {figure: [(r["slew"], r["load"], r["fresh"][figure], r["aged"][figure]) for r in records]
                  for figure in FIGURES}
        yield cell, arc, edge, "twin decks", points


def aged_changes(tables, twins, corner):
    """Rows of the largest delay and slew change of every arc and output edge of an aged corner."""
    rows = []
    for cell, arc, edge, source, points in compared_arcs(tables, twins, corner):
        for figure in FIGURES:
            rows.append({"corner": corner, "cell": cell, "arc": arc, "output": edge, "figure": figure,
                         "source": source} | largest_change(points[figure]))
    return rows


def delay_change_grid(changes):
    """Lines of the largest delay change of any arc at each aged corner, supply against temperature."""
    groups = {}
    for row in changes:
        if row["figure"] == "delay":
            corner = Corner.parse(row["corner"])
            groups.setdefault((corner.vdd, corner.temp), []).append(row)
    largest = {key: max(rows, key=lambda row: abs(row["change"])) | {"below": all(row["below"] for row in rows)}
               for key, rows in groups.items()}
    supplies = sorted({key[0] for key in largest})
    temperatures = sorted({key[1] for key in largest})
    lines = ["The table below gives, for each aged corner by supply and temperature, the largest delay change of "
             "any arc in the table above, and whether all delay changes of that corner lie "
             f"{BELOW_ACCURACY}.", "",
             "| supply (V) | " + " | ".join(f"{t:g} C" for t in temperatures) + " |",
             "|---" * (len(temperatures) + 1) + "|"]
    for supply in supplies:
        cells = []
        for temperature in temperatures:
            row = largest.get((supply, temperature))
            if row is None:
                cells.append("not built")
                continue
            percent = 100 * row["change"] / row["fresh"] if row["fresh"] else float("inf")
            verdict = "all below" if row["below"] else "not all below"
            cells.append(f"{signed(row['change'], 's')} ({percent:+.2g} %), {short(row['cell'])} {row['arc']}, "
                         f"{verdict}")
        lines.append(f"| {supply:.2f} | " + " | ".join(cells) + " |")
    return lines


# ---------------------------------------------------------------------------
# Ageing report
# ---------------------------------------------------------------------------

def largest_shift(stress_result, corner):
    """(shift, cell, NMOS) of the largest default-mission shift at an aged corner's fresh twin."""
    fresh = fresh_name(corner)
    shifts = fields(stress_result["shifts"], (), "'shifts' of the stress result").get("default") or {}
    cells = shifts.get(fresh)
    if not cells:
        raise ReportError(f"the stress result holds no default-mission shift at {fresh}, which {corner} takes")
    found = [(number(value, f"the shift of {cell} {device} at {fresh}"), cell, device)
             for cell, devices in sorted(cells.items()) for device, value in devices.items()]
    if not found:
        raise ReportError(f"the stress result holds no NMOS shift at {fresh}")
    return max(found, key=lambda entry: entry[0])


def shift_share(shift):
    """A delay-shift difference as a share of its bound, which is zero where reference and floor both are."""
    if shift["bound"]:
        return abs(shift["difference"]) / shift["bound"]
    return 0.0 if shift["difference"] == 0 else math.inf


def twin_checks(records):
    """The worst never-faster margin and delay-shift difference of one arc's twin records, by share of bound."""
    margins = [(record["never_faster"][figure]["margin"] / record["never_faster"][figure]["bound"], figure)
               for record in records for figure in FIGURES]
    shifts = [(shift_share(record["shift"]), record) for record in records]
    margin, figure = min(margins, key=lambda entry: entry[0])
    share, worst = max(shifts, key=lambda entry: entry[0])
    passed = all(record["shift"]["passed"] and all(record["never_faster"][f]["passed"] for f in FIGURES)
                 for record in records)
    return {"margin": margin, "figure": figure, "share": share, "shift": worst["shift"], "passed": passed}


def mission_text(mission):
    return (f"{mission['years']:g} years at {mission['toggle_rate']:g} Hz with an input slew of "
            f"{mission['input_slew'] * 1e9:g} ns")


def ageing_report(stress_result, twins_result, tables, command, out, plots, revision=None):
    """The ageing report at out and its plots in the folder plots, the paths written."""
    text = render_ageing(stress_result, twins_result, tables, command, revision or commit())
    pictures = ageing_plots(tables, twins_result, plots)
    out = write_text(out, text)
    for path in (out, *pictures):
        print(f"wrote {path}")
    return [out, *pictures]


def render_ageing(stress_result, twins_result, tables, command, revision):
    fields(stress_result, STRESS_KEYS, "the stress result")
    if not stress_result["records"]:
        raise ReportError("the stress result holds no record")
    number(stress_result["constant"], "the calibration constant of the stress result")
    twins = twins_content(twins_result)
    corners = aged_corners(tables, twins)
    missions = fields(stress_result["missions"], ("default",), "'missions' of the stress result")
    mission = fields(missions["default"], MISSION_KEYS, "the default mission of the stress result")
    if not all(same(mission[key], twins["missions"]["default"][key]) for key in MISSION_KEYS):
        raise ReportError("the stress and twins results were run at different default missions")

    lines = [
        "# Ageing of the lpflow cells",
        "",
        f"This report was written by `{command}` at commit {revision}. It reads the shifts of "
        f"`{stress_result['command']}` and the twin decks of `{twins['command']}` at commit {twins['commit']}.",
        "",
        *model_lines(stress_result),
    ]

    # shifts
    lines += [
        "",
        "## 3 Shifts",
        "",
        f"The default mission runs {mission_text(mission)}, and the calibration constant A is "
        f"{stress_result['constant']:.6g} m/(A s). The table gives the largest NMOS shift of each aged corner at "
        "that mission, from the stress run at its fresh twin's corner.",
        "",
        "| aged corner | largest shift (mV) | cell | NMOS |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        value, cell, device = largest_shift(stress_result, corner)
        lines.append(f"| {corner} | {value * 1e3:.3g} | {short(cell)} | {device} |")

    # aged against fresh tables
    changes = [row for corner in corners for row in aged_changes(tables, twins, corner)]
    below = sum(1 for row in changes if row["below"])
    lines += [
        "",
        "## 4 Aged against fresh tables",
        "",
        "An aged corner's grid refines on its own, so its tables are compared with its fresh twin's at the points "
        f"(slew, load) that both grids hold. The table accuracy is the arcs bound of {ACCURACY}, whichever is "
        "larger. The delay change at every such point is plotted for each aged corner in `ageing_{corner}.png` "
        "beside the build.",
    ]
    absent = [corner for corner in corners if fresh_name(corner) not in tables]
    if absent:
        lines += ["", " ".join(f"No fresh tables of {fresh_name(corner)} were built, so the rows of {corner} give "
                               "the largest change between the fresh and aged instances of the twin decks of "
                               "section 5 at the default mission, marked as twin decks." for corner in absent)]
    lead = ("The table gives the largest change, aged minus fresh, of each arc's delay and slew with the point "
            "where it occurs, and ")
    if below == len(changes):
        lead += (f"all {len(changes)} rows are marked {BELOW_ACCURACY}, since the default mission's shifts of "
                 "section 3 change no point by as much as that accuracy.")
    else:
        lead += (f"{below} of its {len(changes)} rows are marked {BELOW_ACCURACY}, where the change at every "
                 "point is smaller than that accuracy.")
    lines += [
        "",
        lead,
        "",
        "| corner | cell | arc | output edge | figure | change (ps) | change (%) | at slew (ns) | at load (pF) | "
        "source | note |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in changes:
        percent = 100 * row["change"] / row["fresh"] if row["fresh"] else float("inf")
        lines.append(f"| {row['corner']} | {short(row['cell'])} | {row['arc']} | {row['output']} | {row['figure']} | "
                     f"{row['change'] / PS:+.3f} | {percent:+.2f} % | {row['slew']:.4g} | {row['load']:.4g} | "
                     f"{row['source']} | {BELOW_ACCURACY if row['below'] else ''} |")

    lines += ["", *delay_change_grid(changes)]

    # checks of aged arcs
    lines += [
        "",
        "## 5 Checks of aged arcs",
        "",
        "Each aged arc runs in one deck with its fresh twin, a reference instance whose gate sources take the "
        "second simulation's shifts and a zero-shift instance, and it passes where it is never faster than its "
        f"fresh twin by more than {NEVER_FASTER}, whichever is larger, and where its delay shift lies within "
        f"{100 * SHIFT_SHARE:g} % of the reference shift or the corner's floor, whichever is larger.",
    ]
    for label, own in twins["missions"].items():
        if own is None:
            continue
        groups = twin_groups(twins["records"], label)
        checks = {key: twin_checks(records) for key, records in groups.items()}
        passed = sum(1 for check in checks.values() if check["passed"])
        where = "the default mission of section 3" if label == "default" else f"the {label} mission of {mission_text(own)}"
        if not checks:
            lines += ["", f"The twin decks ran no arc at {where}."]
            continue
        lines += [
            "",
            f"At {where}, {passed} of the {len(checks)} arcs and output edges below pass, each given by its worst "
            "point as a share of the bound, where a negative margin is an aged arc faster than its fresh twin.",
            "",
            "| corner | cell | arc | output edge | points | never-faster margin | shift difference | aged shift (ps) | "
            "reference shift (ps) | result |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for (corner, cell, arc, edge), check in checks.items():
            lines.append(f"| {corner} | {short(cell)} | {arc} | {edge} | {len(groups[corner, cell, arc, edge])} | "
                         f"{100 * check['margin']:+.0f} % ({check['figure']}) | {100 * check['share']:.0f} % | "
                         f"{check['shift']['aged'] / PS:.3f} | {check['shift']['reference'] / PS:.3f} | "
                         f"{'pass' if check['passed'] else 'miss'} |")

    if twins["misses"]:
        lines += ["", "The twin run listed the items below as misses.", "", "| item | reason |", "|---|---|"]
        lines += [f"| {item} | {reason} |" for item, reason in twins["misses"]]
    else:
        lines += ["", "The twin run listed no miss."]

    lines += [
        "",
        "The floor of each corner is the largest difference between the fresh instance and a zero-shift twin in "
        "the same deck, over the points measured.",
        "",
        "| corner | floor (ps) | points measured | largest at |",
        "|---|---|---|---|",
    ]
    for corner, floor in sorted(twins["floors"].items(), key=lambda pair: corner_order(pair[0])):
        worst = floor["worst"]
        lines.append(f"| {corner} | {floor['floor'] / PS:.3g} | {floor['points']} | {short(worst['cell'])} "
                     f"{worst['arc']} {worst['output']}, {worst['slew']:g} ns, {worst['load']:g} pF |")
    return "\n".join(lines) + "\n"


def ageing_plots(tables, twins_result, folder):
    """folder/ageing_{corner}.png of every aged corner, the delay change over each arc's points."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import cm, colors, pyplot, ticker

    twins = twins_content(twins_result)
    corners = aged_corners(tables, twins)
    palette = matplotlib.colormaps["viridis"]
    plain = ticker.FuncFormatter(lambda value, _: f"{value:g}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        panels = []
        for cell, arc, edge, source, points in compared_arcs(tables, twins, corner):
            series = {}
            for slew, load, fresh, aged in points["delay"]:
                series.setdefault(load, []).append((slew, (aged - fresh) / PS))
            title = f"{short(cell)} {arc} {edge}" + (", twin decks" if source == "twin decks" else "")
            panels.append((title, series))

        columns = min(4, len(panels))
        rows = -(-len(panels) // columns)
        figure, axes = pyplot.subplots(rows, columns, figsize=(3.4 * columns, 2.8 * rows), squeeze=False)
        for axis, (title, series) in zip(axes.flat, panels):
            loads = sorted(series)
            norm = colors.LogNorm(loads[0], loads[-1]) if len(loads) > LEGEND_LOADS else None
            for place, load in enumerate(loads):
                slews, changes = zip(*sorted(series[load]))
                shade = palette(norm(load) if norm else place / max(len(loads) - 1, 1))
                axis.plot(slews, changes, color=shade, marker="o", markersize=3, linewidth=1, label=f"{load:.4g} pF")
            axis.axhline(0.0, color="0.6", linewidth=0.6)
            axis.set_xscale("log")
            # minor ticks are labelled only where the slews span less than a decade
            seen = [slew for curve in series.values() for slew, _ in curve]
            axis.xaxis.set_major_formatter(plain)
            axis.xaxis.set_minor_formatter(plain if max(seen) < 10 * min(seen) else ticker.NullFormatter())
            axis.set_title(title, fontsize=8)
            axis.set_xlabel("input slew (ns)", fontsize=7)
            axis.set_ylabel("delay change (ps)", fontsize=7)
            axis.tick_params(which="both", labelsize=6)
            if norm:
                bar = figure.colorbar(cm.ScalarMappable(norm=norm, cmap=palette), ax=axis)
                bar.set_label("load (pF)", fontsize=7)
                bar.ax.tick_params(which="both", labelsize=6)
                bar.ax.yaxis.set_major_formatter(plain)
            else:
                axis.legend(fontsize=6, title="load", title_fontsize=6)
        for axis in axes.flat[len(panels):]:
            axis.set_visible(False)
        figure.suptitle(f"{corner}, delay aged minus fresh", fontsize=10)
        figure.tight_layout()

        path = folder / f"ageing_{corner}.png"
        figure.savefig(path, dpi=120)
        pyplot.close(figure)
        written.append(path)
    return written
