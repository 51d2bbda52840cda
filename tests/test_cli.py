# ---------------------------------------------------------------------------
# test_cli.py    command-line errors, options and whole outputs
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from test_report import arcs_report, item
from ucpathage import ageing, cli, devices, ngspice, project, stage, unseen
from ucpathage.characterise import load_cells, write_tables

CI_CELLS = ["sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
            "sky130_fd_sc_hd__lpflow_isobufsrc_16", "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
            "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_inputisolatch_1"]
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CI_CORNERS = '"tt_025C_1v80", "tt_n40C_1v80_aged", "tt_n40C_0v60"'
CI_STRESS = 'stress_corners     = ["tt_025C_1v80", "tt_n40C_1v80"]'
MADE_UP_CELL = "sky130_fd_sc_hd__nokit_1"

# one earlier output of each kind that a command writes
EARLIER = (
    "reports/device_tables_ci.md", "devices/ci.json", f"netlists/tt_025C_1v80/{INVERTER}.spice",
    f"run/tt_025C_1v80/cells/{INVERTER}.spice", "tables/tt_025C_1v80.json", "stage/tt_025C_1v80.json",
    "lib/tt_025C_1v80.lib", "cost/tt_025C_1v80.json", "reports/capacitance_ci.md", "reports/cost_ci.md",
    "unseen/ci.json", "reports/solver_accuracy_ci.md", "stress/ci.json", "reports/stress_ci.md",
    "reports/signoff_ci.md", "reports/low_supplies_ci.md",
    *(f"{root}netlists/tt_n40C_1v80_aged/{cell}.spice" for root in ("", "harsh/") for cell in CI_CELLS),
)


class Stop(Exception):
    """Stands in for a run, once every input has been checked."""


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A project root in tmp_path with the real corner file and mission, and earlier outputs in its build."""
    (tmp_path / "configs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "configs" / "corners.toml", tmp_path / "configs")
    shutil.copy(ROOT / "configs" / "mission.toml", tmp_path / "configs")
    shutil.copy(ROOT / "signoff" / "lpflow_ci.toml", tmp_path / "signoff")
    for name in EARLIER:
        path = tmp_path / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"earlier {name}\n")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("ngspice was asked to run")

    for name in ("run", "pool_of", "in_pool", "executable"):
        monkeypatch.setattr(ngspice, name, refuse)


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(Path(folder).rglob("*"))
            if path.is_file()}


def refused(capsys, argv):
    """The one line on standard error of a command refused with exit status 2."""
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def edit_corner_file(folder, old, new):
    path = folder / "configs" / "corners.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def stop_at(monkeypatch, owner, name):
    """Replace owner.name by a stand-in that keeps its arguments and stops the run."""
    calls = []

    def stand_in(*arguments, **keywords):
        calls.append((arguments, keywords))
        raise Stop()

    monkeypatch.setattr(owner, name, stand_in)
    return calls


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_tables_with_jobs_below_one_are_refused(folder, capsys, jobs):
    before = snapshot(folder)
    line = refused(capsys, ["tables", "--set", "ci", "--jobs", jobs])
    assert line == f"ucpathage tables: error: argument --jobs: '{jobs}' is not a positive integer"
    assert snapshot(folder) == before


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_characterise_with_jobs_below_one_writes_no_netlist(folder, capsys, jobs):
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci", "--jobs", jobs])
    assert line == f"ucpathage characterise: error: argument --jobs: '{jobs}' is not a positive integer"
    assert snapshot(folder) == before


def test_characterise_without_options_names_the_set_it_needs(folder, capsys):
    before = snapshot(folder)
    line = refused(capsys, ["characterise"])
    assert line == "ucpathage characterise: error: the following arguments are required: --set"
    assert snapshot(folder) == before


@pytest.mark.parametrize("command", ["tables", "characterise", "stress", "cost", "corners"])
def test_process_nokit_is_refused_naming_the_corner_file(folder, capsys, command):
    path = edit_corner_file(folder, 'process      = "tt"', 'process      = "nokit"')
    before = snapshot(folder)
    argv = {"corners": ["corners"], "cost": ["cost", "--set", "ci", "--out", "x.md"]}.get(command,
                                                                                        [command, "--set", "ci"])
    line = refused(capsys, argv)
    assert line == (f"ucpathage {command}: error: {path}: set.ci.corners: tt_025C_1v80 is of process tt, "
                    "the file's process is 'nokit'")
    assert snapshot(folder) == before


@pytest.mark.parametrize("old, new, where", [
    ('process      = "tt"', 'kit = "nokit"\nprocess      = "tt"', ""),
    ("[set.ci]\n", '[set.ci]\nkit = "nokit"\n', " set.ci:"),
], ids=["top", "set"])
def test_unknown_key_of_the_corner_file_is_refused(folder, capsys, old, new, where):
    path = edit_corner_file(folder, old, new)
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line.startswith(f"ucpathage characterise: error: {path}:{where} unknown key kit; the keys are ")
    assert snapshot(folder) == before


@pytest.mark.parametrize("text", ["supplies = = 1\n", "[set.ci\n", "\x00\x01"], ids=["equals", "table", "binary"])
def test_corner_file_that_is_not_toml_is_refused(folder, capsys, text):
    path = folder / "configs" / "corners.toml"
    path.write_text(text)
    before = snapshot(folder)
    line = refused(capsys, ["tables", "--set", "ci"])
    assert line.startswith(f"ucpathage tables: error: {path}: not TOML (")
    assert snapshot(folder) == before


GOOD_MISSION = {"years": "10", "toggle_rate": "32768", "input_slew": "2.0", "stress_load": '"fo4"',
                "samples": "100", "seed": "20261219"}


@pytest.mark.parametrize("change, told", [
    ({"years": "-1"},        "years is -1, not a positive finite number"),
    ({"toggle_rate": "0"},   "toggle_rate is 0, not a positive finite number"),
    ({"seed": None},         "missing key seed"),
    ({"supply": "1.8"},      "unknown key supply; the keys are years, toggle_rate, input_slew, stress_load, "
                             "samples, seed"),
], ids=["negative_years", "zero_toggle_rate", "missing_key", "unknown_key"])
def test_bad_mission_is_refused_in_one_line(folder, capsys, change, told):
    entries = GOOD_MISSION | change
    path = folder / "mission.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None))
    before = snapshot(folder)
    line = refused(capsys, ["stress", "--set", "ci", "--mission", str(path)])
    assert line == f"ucpathage stress: error: mission {path}: {told}"
    assert snapshot(folder) == before


def test_mission_that_is_not_toml_is_refused_in_one_line(folder, capsys):
    path = folder / "mission.toml"
    path.write_text("years = = 10\n")
    before = snapshot(folder)
    line = refused(capsys, ["stress", "--set", "ci", "--harsh", str(path)])
    assert line.startswith(f"ucpathage stress: error: mission {path}: not TOML: ")
    assert snapshot(folder) == before


def first_session_entry(kit, build):
    """The cache entry that `tables --set ci` reads first."""
    settings = cli.load_corner_file(ROOT / "configs" / "corners.toml")
    grid = devices.Grid.standard(devices.vmax_of(settings["supplies"]))
    geometry = devices.geometries(kit, sorted(load_cells()))[0]
    temperature = settings["set"]["ci"]["table_temperatures"][0]
    session = devices.Session(geometry, float(temperature), grid, kit.model_lines("tt"), "tt")
    return devices.entry_path(build / "cache" / "devices", session.deck)


def inline_pool(function, items, jobs, folder):
    """ngspice.in_pool in this process, each error named by its item's position as the pool names it."""
    ngspice.start_worker(folder)
    for position, item in enumerate(items):
        try:
            result = function(item)
        except Exception as error:
            raise ngspice.PoolError(position, error) from error
        yield position, result


def test_truncated_cache_entry_names_the_command_that_rebuilds_it(folder, capsys, monkeypatch, kit):
    entry = first_session_entry(kit, folder / "build")
    entry.parent.mkdir(parents=True)
    entry.write_bytes(b"PK\x03\x04 truncated")
    monkeypatch.setattr(ngspice, "in_pool", inline_pool)
    monkeypatch.setattr(ngspice, "_worker_folder", None)
    before = {path: text for path, text in snapshot(folder).items() if path.parts[:2] != ("build", "run")}

    line = refused(capsys, ["tables", "--set", "ci", "--jobs", "1"])
    assert line.startswith("ucpathage tables: error: session ")
    assert f"cache entry {entry} does not load (" in line
    assert line.endswith("); delete it and run `ucpathage tables --set SET` again")
    assert {path: text for path, text in snapshot(folder).items() if path.parts[:2] != ("build", "run")} == before


def test_report_before_signoff_run_names_the_run(folder, capsys):
    before = snapshot(folder)
    line = refused(capsys, ["report", "signoff/lpflow_ci.toml", "--out", "build/reports/signoff_ci.md"])
    assert line == (f"ucpathage report: error: {folder}/build/signoff/lpflow_ci/report.json does not exist; "
                    "run `signoff run signoff/lpflow_ci.toml` first, which writes it")
    assert snapshot(folder) == before


@pytest.mark.parametrize("command", ["report", "low-supplies"])
def test_report_of_a_configuration_that_does_not_exist(folder, capsys, command):
    before = snapshot(folder)
    line = refused(capsys, [command, "signoff/nokit.toml", "--out", "build/reports/signoff_ci.md"])
    assert line == f"ucpathage {command}: error: signoff configuration signoff/nokit.toml does not exist"
    assert snapshot(folder) == before


def write_signoff_result(folder, content):
    path = folder / "build" / "signoff" / "lpflow_ci" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(content)
    return path


@pytest.mark.parametrize("command", ["report", "low-supplies"])
def test_empty_signoff_result_names_the_missing_checks(folder, capsys, command):
    path = write_signoff_result(folder, "{}")
    before = snapshot(folder)
    line = refused(capsys, [command, "signoff/lpflow_ci.toml", "--out", "build/reports/signoff_ci.md"])
    assert line == f"ucpathage {command}: error: {path} has no 'name', 'verdict', 'figures', 'checks'"
    assert snapshot(folder) == before


@pytest.mark.parametrize("content, told", [
    ('{"name": "x", "verdict": "OPEN", "figures": {}, "checks": {}}', "'checks' of {path} has no 'arcs'"),
    ('{"name": "x", "verdict": "OPEN", "figures": {}, "checks": {"arcs": {}}}',
     "'checks.arcs' of {path} has no 'items'"),
    ('{"name": "x", "verdict": "OPEN", "figures": [], "checks": {"arcs": {"items": []}}}',
     "'figures' of {path} is not a table"),
    ('{"name": "x", "verdict"', "{path} is not readable JSON ("),
], ids=["no_arcs", "no_items", "figures_list", "garbled"])
def test_signoff_result_short_of_a_section_is_named(folder, capsys, content, told):
    path = write_signoff_result(folder, content)
    before = snapshot(folder)
    line = refused(capsys, ["report", "signoff/lpflow_ci.toml", "--out", "build/reports/signoff_ci.md"])
    assert line.startswith("ucpathage report: error: " + told.format(path=path))
    assert snapshot(folder) == before


SIGNOFF_RESULT = arcs_report([item("sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80/delay/A-Y/rise/on_grid",
                                     103.0, [100.0])])
GRID_ENTRY = {"slews": [1, 2, 3], "loads": [1, 2], "passes": 2, "worst_midpoint_miss": 0.8, "centres": 3,
              "worst_centre_miss": 0.9, "within_bound": True}


def test_report_of_a_whole_result_replaces_the_earlier_one(folder):
    write_signoff_result(folder, json.dumps(SIGNOFF_RESULT))
    (folder / "build" / "tables" / "tt_025C_1v80.json").write_text(json.dumps({"x/A/Y": GRID_ENTRY}))
    out = folder / "build" / "reports" / "signoff_ci.md"
    cli.main(["report", "signoff/lpflow_ci.toml", "--out", str(out)])
    assert out.read_text().startswith("# Sign-off of lpflow_ci\n")
    assert sorted(path.name for path in out.parent.iterdir()) == sorted(Path(name).name for name in EARLIER
                                                                      if name.startswith("reports/"))


def test_table_file_short_of_a_figure_is_named(folder, capsys):
    write_signoff_result(folder, json.dumps(SIGNOFF_RESULT))
    path = folder / "build" / "tables" / "tt_025C_1v80.json"
    line = refused(capsys, ["report", "signoff/lpflow_ci.toml", "--out", "build/reports/signoff_ci.md"])
    assert line.startswith(f"ucpathage report: error: {path} is not readable JSON (")
    assert line.endswith("); run `ucpathage characterise` again")

    path.write_text(json.dumps({"x/A/Y": {key: value for key, value in GRID_ENTRY.items() if key != "passes"}}))
    before = snapshot(folder)
    line = refused(capsys, ["report", "signoff/lpflow_ci.toml", "--out", "build/reports/signoff_ci.md"])
    assert line == f"ucpathage report: error: 'x/A/Y' of {path} has no 'passes'"
    assert snapshot(folder) == before


def test_cost_file_short_of_a_key_is_named(folder, capsys):
    write_signoff_result(folder, json.dumps(SIGNOFF_RESULT))
    path = folder / "build" / "cost" / "tt_025C_1v80.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "slew_scale": None}))
    before = snapshot(folder)
    line = refused(capsys, ["low-supplies", "signoff/lpflow_ci.toml", "--out", "build/reports/low_supplies_ci.md"])
    assert line == (f"ucpathage low-supplies: error: {path} has no 'command', 'commit', 'fanouts', "
                    "'thread_seconds', 'by_deck', 'wall_seconds', 'jobs'")
    assert snapshot(folder) == before


def test_low_supplies_without_cost_files_names_the_characteriser(folder, capsys):
    write_signoff_result(folder, json.dumps({"name": "x", "verdict": "OPEN", "figures": {},
                                             "checks": {"arcs": {"items": []}}}))
    (folder / "build" / "cost" / "tt_025C_1v80.json").unlink()
    before = snapshot(folder)
    line = refused(capsys, ["low-supplies", "signoff/lpflow_ci.toml", "--out", "build/reports/low_supplies_ci.md"])
    assert line == (f"ucpathage low-supplies: error: {folder}/build/cost holds no cost file of a corner below "
                    "1.80 V; run `ucpathage characterise` at such a corner first")
    assert snapshot(folder) == before


def test_cost_before_characterise_names_the_characteriser(folder, capsys):
    before = snapshot(folder)
    line = refused(capsys, ["cost", "--set", "ci", "--out", "build/reports/cost_ci.md"])
    assert line == (f"ucpathage cost: error: {folder}/build/cost/tt_025C_1v80.json is not readable JSON "
                    "(Expecting value: line 1 column 1 (char 0)); run `ucpathage characterise --set ci` again")
    (folder / "build" / "cost" / "tt_025C_1v80.json").unlink()
    line = refused(capsys, ["cost", "--set", "ci", "--out", "build/reports/cost_ci.md"])
    assert line == (f"ucpathage cost: error: {folder}/build/cost/tt_025C_1v80.json does not exist; "
                    "run `ucpathage characterise --set ci` first, which writes it")
    assert snapshot(folder) == {path: text for path, text in before.items()
                                if path != Path("build/cost/tt_025C_1v80.json")}


def test_unseen_points_of_another_process_are_refused(folder, capsys):
    path = folder / "configs" / "corners.toml"
    path.write_text(path.read_text().replace('process      = "tt"', 'process      = "ss"').replace('"tt_', '"ss_'))
    before = snapshot(folder)
    line = refused(capsys, ["unseen", "--set", "ci", "--points", POINTS])
    assert line == (f"ucpathage unseen: error: {path}: process is 'ss', and the unseen points are of process tt")
    assert snapshot(folder) == before


def test_made_up_cell_in_a_set_writes_no_netlist(folder, capsys):
    path = edit_corner_file(folder, f'"{LATCH}",\n]', f'"{LATCH}",\n    "{MADE_UP_CELL}",\n]')
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line == (f"ucpathage characterise: error: {path}: set.ci.cells: {MADE_UP_CELL} not in the package's "
                    "cells.toml")
    assert snapshot(folder) == before


@pytest.mark.parametrize("step", ["0", "-0.05", "nan", "inf", "x"])
def test_coarse_step_not_positive_is_refused(folder, capsys, step):
    before = snapshot(folder)
    line = refused(capsys, ["tables", "--set", "ci", "--coarse-step", step])
    assert line == f"ucpathage tables: error: argument --coarse-step: '{step}' is not a positive number"
    assert snapshot(folder) == before


def test_characterise_from_another_folder_reads_the_project_corner_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    calls = stop_at(monkeypatch, cli, "Characteriser")
    with pytest.raises(Stop):
        cli.main(["characterise", "--set", "ci", "--corner", "tt_025C_1v80", "--build", str(tmp_path / "build")])
    (corner, cells, supplies), _ = calls[0]
    assert (corner, cells, supplies) == ("tt_025C_1v80", CI_CELLS, [0.60, 0.75, 0.90, 1.80])
    assert list(tmp_path.iterdir()) == []


def test_characterise_without_aged_netlists_stops_before_any_corner(tmp_path, monkeypatch, capsys):
    calls = stop_at(monkeypatch, cli, "Characteriser")
    line = refused(capsys, ["characterise", "--set", "ci", "--build", str(tmp_path / "build")])
    assert line.startswith(f"ucpathage characterise: error: tt_n40C_1v80_aged: no aged netlist of {CI_CELLS[0]}, ")
    assert line.endswith("; run ucpathage stress --set ci first")
    assert calls == []


def test_project_root_holds_the_corner_file():
    assert project.root() == ROOT
    assert (project.root() / project.CORNER_FILE).is_file()


def test_corner_file_that_does_not_exist_is_refused(folder, capsys):
    before = snapshot(folder)
    line = refused(capsys, ["corners", "--config", "configs/nokit.toml"])
    assert line == "ucpathage corners: error: cannot read the corner file configs/nokit.toml: No such file or directory"
    assert snapshot(folder) == before


def test_corner_file_outside_a_checkout_must_be_given(folder, capsys, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", None)
    line = refused(capsys, ["corners"])
    assert line == ("ucpathage corners: error: argument --config: the package lies in no checkout with "
                    "configs/corners.toml, so name the corner file")


# ---------------------------------------------------------------------------
# Numeric options at their limits
# ---------------------------------------------------------------------------

POINTS = str(ROOT / "tests" / "cases" / "unseen_points.toml")

# the command, the run it reaches and the place of the jobs among the run's arguments
RUNS = {
    "tables":       (["tables", "--set", "ci"],                        devices, "run_sessions",  3),
    "characterise": (["characterise", "--set", "ci", "--corner", "tt_025C_1v80"], cli, "Characteriser", "jobs"),
    "unseen":       (["unseen", "--set", "ci", "--points", POINTS],    unseen,  "run_groups",    3),
    "stress":       (["stress", "--set", "ci"],                        ageing,  "run",           6),
}


@pytest.mark.parametrize("command", list(RUNS))
def test_one_job_is_accepted(folder, monkeypatch, command):
    argv, owner, name, place = RUNS[command]
    calls = stop_at(monkeypatch, owner, name)
    before = snapshot(folder)
    with pytest.raises(Stop):
        cli.main(argv + ["--jobs", "1"])
    arguments, keywords = calls[0]
    assert (keywords[place] if isinstance(place, str) else arguments[place]) == 1
    assert snapshot(folder) == before


@pytest.mark.parametrize("command", list(RUNS))
@pytest.mark.parametrize("jobs", ["0", "-1", "1.5", "x"])
def test_jobs_other_than_a_positive_integer_are_refused(folder, capsys, command, jobs):
    line = refused(capsys, RUNS[command][0] + ["--jobs", jobs])
    assert line == f"ucpathage {command}: error: argument --jobs: '{jobs}' is not a positive integer"


def test_jobs_default_to_the_cores_this_process_may_run_on(folder, monkeypatch):
    calls = stop_at(monkeypatch, devices, "run_sessions")
    with pytest.raises(Stop):
        cli.main(["tables", "--set", "ci"])
    assert calls[0][0][3] == len(os.sched_getaffinity(0))


def test_jobs_default_to_two_under_an_affinity_of_two_cores():
    if (os.cpu_count() or 1) < 2:
        pytest.fail("the test needs a machine of two cores to pin to")
    script = ("import os; os.sched_setaffinity(0, {0, 1}); from ucpathage import cli; "
              "print(cli.command_line().parse_args(['tables', '--set', 'ci']).jobs)")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "2"


@pytest.mark.parametrize("step", ["0.024", "1e-4"])
def test_coarse_step_finer_than_the_fine_step_is_refused(folder, capsys, step):
    before = snapshot(folder)
    line = refused(capsys, ["tables", "--set", "ci", "--coarse-step", step])
    assert line == (f"ucpathage tables: error: argument --coarse-step: {float(step):g} V is finer than the "
                    "0.025 V step below 1 V")
    assert snapshot(folder) == before


@pytest.mark.parametrize("step", ["0.025", "0.1"])
def test_small_coarse_step_is_accepted(folder, monkeypatch, step):
    calls = stop_at(monkeypatch, devices, "run_sessions")
    with pytest.raises(Stop):
        cli.main(["tables", "--set", "ci", "--coarse-step", step])
    sessions = calls[0][0][0]
    assert {session.grid for session in sessions} == {devices.Grid.standard(devices.vmax_of([1.80]), float(step))}


# ---------------------------------------------------------------------------
# Corner file
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, told", [
    ("temperatures = [-40, 25, 125]\n", "", "missing key temperatures"),
    ("[set.ci]\n", "[set.ci]\nsupplies = [1.8]\n", "set.ci: unknown key supplies"),
    ("supplies     = [0.60", "supplies     = [-0.60", "supplies: -0.6 is not positive"),
    ("supplies     = [0.60, 0.75, 0.90, 1.80]", "supplies     = []", "supplies is [], not a list of numbers"),
    ("temperatures = [-40", 'temperatures = ["-40"', "temperatures: '-40' is not a number"),
    (CI_CORNERS, '"tt_025C_1v80", "tt_125C_1v80_aged", "tt_n40C_0v60"',
     "set.ci.corners: tt_125C_1v80_aged is an aged corner, and its fresh twin tt_125C_1v80 is not among the set's "
     "stress_corners"),
    (CI_STRESS, 'stress_corners     = ["tt_025C_1v80"]',
     "set.ci.corners: tt_n40C_1v80_aged is an aged corner, and its fresh twin tt_n40C_1v80 is not among the set's "
     "stress_corners"),
    (CI_STRESS, 'stress_corners     = ["tt_025C_1v80", "tt_n40C_1v80", "tt_025C_1v80_aged"]',
     "set.ci.stress_corners: tt_025C_1v80_aged is an aged corner, and a stress corner is fresh"),
    (CI_CORNERS, '"tt_025C_1v80", "tt_n40C_1v81_aged", "tt_n40C_0v60"',
     "set.ci.corners: tt_n40C_1v81_aged: supply 1.81 V is not in the corner list (0.60, 0.75, 0.90, 1.80 V)"),
    (CI_CORNERS, '"tt_025C_1v81", "tt_n40C_0v60"',
     "set.ci.corners: tt_025C_1v81: supply 1.81 V is not in the corner list (0.60, 0.75, 0.90, 1.80 V)"),
    (CI_CORNERS, '"tt_026C_1v80", "tt_n40C_0v60"',
     "set.ci.corners: tt_026C_1v80: 26 C is not in temperatures (-40, 25, 125 C)"),
    (CI_CORNERS, '"tt_025C_1v80", "tt_025C_1v80"', "set.ci.corners lists tt_025C_1v80 more than once"),
    (CI_CORNERS, '"tt_25C_1v80", "tt_n40C_0v60"',
     "set.ci.corners: corner name 'tt_25C_1v80' is not like tt_025C_1v80 or tt_n40C_0v60_aged"),
    (CI_STRESS, 'stress_corners     = ["tt_025C_1v80", "tt_n40C_1v80", "tt_n41C_1v80"]',
     "set.ci.stress_corners: tt_n41C_1v80: -41 C is not in temperatures (-40, 25, 125 C)"),
    ("table_temperatures = [-40, 25]", "table_temperatures = [-40, 26]",
     "set.ci.table_temperatures: 26 C is not in temperatures (-40, 25, 125 C)"),
    ('harsh_cases        = [["tt_n40C_1v80"', 'harsh_cases        = [["tt_125C_1v80"',
     "set.ci.harsh_cases: tt_125C_1v80 is not among the set's stress_corners"),
    ('harsh_cases        = [["tt_n40C_1v80", "*"]]', 'harsh_cases        = [["tt_n40C_1v80"]]',
     "set.ci.harsh_cases: ['tt_n40C_1v80'] is not a pair of a corner and a cell"),
    (f'"{LATCH}",\n]', f'"{LATCH}",\n    "{LATCH}",\n]',
     f"set.ci.cells lists {LATCH} more than once"),
    ("[set.ci]\n", "[set.ci.extra]\n", "set.ci: unknown key extra"),
], ids=["missing_key", "set_key", "negative_supply", "no_supplies", "text_temperature", "aged_without_twin",
        "twin_not_stressed", "aged_stress_corner", "aged_supply_1v81", "supply_1v81",
        "temperature_26", "repeated_corner", "short_name", "stress_corner_n41", "table_temperature_26",
        "harsh_corner", "harsh_single", "repeated_cell", "nested_set"])
def test_corner_file_past_its_limits_is_refused(folder, capsys, old, new, told):
    path = edit_corner_file(folder, old, new)
    before = snapshot(folder)
    line = refused(capsys, ["corners"])
    assert line.startswith(f"ucpathage corners: error: {path}: {told}")
    assert snapshot(folder) == before


def test_corner_file_of_the_project_lists_its_sets(folder, capsys):
    cli.main(["corners"])
    text = capsys.readouterr().out
    assert "process tt, supplies 0.60, 0.75, 0.90, 1.80 V, temperatures -40, 25, 125 C" in text
    assert "set ci\n  corners             tt_025C_1v80 tt_n40C_1v80_aged tt_n40C_0v60\n" in text
    assert "set main\n" in text
    for cell in CI_CELLS:
        assert f"    {cell}\n" in text


def test_unknown_set_is_refused(folder, capsys):
    line = refused(capsys, ["characterise", "--set", "nokit"])
    assert line == (f"ucpathage characterise: error: argument --set: no set 'nokit' in "
                    f"{folder}/configs/corners.toml; the sets are ci, main")


def test_set_without_a_stage_driver_is_refused_before_anything_is_written(folder, capsys):
    path = edit_corner_file(folder, '    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",\n', "")
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line == (f"ucpathage characterise: error: {path}: set.ci.cells: no sky130_fd_sc_hd__lpflow_clkbufkapwr_2, "
                    "which the stage check drives every pin from")
    assert snapshot(folder) == before


# ---------------------------------------------------------------------------
# Part of a set
# ---------------------------------------------------------------------------

def test_one_corner_of_one_cell_runs_with_the_stage_drivers(folder, monkeypatch, capsys):
    calls = stop_at(monkeypatch, cli, "Characteriser")
    with pytest.raises(Stop):
        cli.main(["characterise", "--set", "ci", "--corner", "tt_n40C_0v60", "--cells", INVERTER])
    (corner, cells, _), _ = calls[0]
    assert corner == "tt_n40C_0v60"
    assert cells == [cell for cell in CI_CELLS if cell in {INVERTER, *(driver for driver, _ in stage.DRIVERS)}]
    assert "join the run" in capsys.readouterr().out


@pytest.mark.parametrize("option, value", [("--corner", "tt_125C_1v80"), ("--cells", MADE_UP_CELL)])
def test_corner_or_cell_outside_the_set_is_refused(folder, capsys, option, value):
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci", option, value])
    assert line == (f"ucpathage characterise: error: argument {option}: {value} not in set ci of "
                    f"{folder}/configs/corners.toml")
    assert snapshot(folder) == before


@pytest.mark.parametrize("value", ["tt_n40C_0v60", "tt_n40C_1v80_aged", "tt_125C_1v80"])
def test_stress_corner_outside_the_stress_corners_is_refused(folder, capsys, value):
    before = snapshot(folder)
    line = refused(capsys, ["stress", "--set", "ci", "--corner", "tt_025C_1v80", value])
    assert line == (f"ucpathage stress: error: argument --corner: {value} not in set ci.stress_corners of "
                    f"{folder}/configs/corners.toml")
    assert snapshot(folder) == before


@pytest.mark.parametrize("given, corners, told", [
    ([], ["tt_025C_1v80", "tt_n40C_1v80"], ""),
    (["--corner", "tt_n40C_1v80"], ["tt_n40C_1v80"], " --corner tt_n40C_1v80"),
    (["--corner", "tt_n40C_1v80", "tt_025C_1v80"], ["tt_025C_1v80", "tt_n40C_1v80"],
     " --corner tt_025C_1v80 tt_n40C_1v80"),
])
def test_stress_runs_the_corners_given_and_names_them(folder, monkeypatch, given, corners, told):
    runs = []
    monkeypatch.setattr(ageing, "run", lambda *arguments, **keywords: runs.append(arguments) or {"misses": []})
    calls = stop_at(monkeypatch, ageing, "write")
    with pytest.raises(Stop):
        cli.main(["stress", "--set", "ci", *given, "--harsh", "configs/mission.toml"])
    assert runs[0][0] == corners
    assert runs[0][4] == {("tt_n40C_1v80", "*")}
    assert calls[0][0][1]["command"] == f"ucpathage stress --set ci{told} --harsh configs/mission.toml"


SETTINGS = {"process": "tt", "supplies": [0.60, 0.75, 0.90, 1.80], "temperatures": [-40, 25, 125]}


@pytest.mark.parametrize("stress_corners, accepted", [
    (["tt_025C_1v80", "tt_n40C_1v80"], True),
    (["tt_n40C_1v80"],                 True),
    (["tt_025C_1v80", "tt_125C_1v80"], False),
    ([],                               False),
])
def test_aged_corner_needs_its_fresh_twin_among_the_stress_corners(stress_corners, accepted):
    def check():
        cli.check_corner("tt_n40C_1v80_aged", SETTINGS, "corners.toml", "set.x.corners", stress_corners)

    if accepted:
        check()
    else:
        with pytest.raises(cli.UserError, match="^corners.toml: set.x.corners: tt_n40C_1v80_aged is an aged corner, "
                                                "and its fresh twin tt_n40C_1v80 is not among the set's "
                                                "stress_corners$"):
            check()


def test_fresh_corner_needs_no_stress_corner():
    cli.check_corner("tt_n40C_0v60", SETTINGS, "corners.toml", "set.x.corners", [])


@pytest.mark.parametrize("name, told", [
    ("tt_n40C_1v80_aged", "tt_n40C_1v80_aged is an aged corner, and a stress corner is fresh"),
    ("ff_n40C_1v80_aged", "ff_n40C_1v80_aged is an aged corner, and a stress corner is fresh"),
])
def test_aged_stress_corner_is_refused(name, told):
    with pytest.raises(cli.UserError, match=f"^corners.toml: set.x.stress_corners: {told}$"):
        cli.check_corner(name, SETTINGS, "corners.toml", "set.x.stress_corners")


@pytest.mark.parametrize("name, told", [
    ("ff_n40C_1v80_aged", "ff_n40C_1v80_aged is of process ff, the file's process is 'tt'"),
    ("tt_n41C_1v80_aged", "tt_n41C_1v80_aged: -41 C is not in temperatures (-40, 25, 125 C)"),
])
def test_aged_corner_keeps_the_checks_of_a_fresh_one(name, told):
    twin = name.removesuffix("_aged")
    with pytest.raises(cli.UserError, match=f"^corners.toml: set.x.corners: {re.escape(told)}$"):
        cli.check_corner(name, SETTINGS, "corners.toml", "set.x.corners", [twin])


# ---------------------------------------------------------------------------
# Errors of the program and of the kit
# ---------------------------------------------------------------------------

def test_fault_inside_the_program_keeps_its_traceback(folder, monkeypatch):
    def broken(*arguments):
        return 1 / 0

    monkeypatch.setattr(cli, "load_cells", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["corners"])


def test_kit_folder_that_does_not_exist_is_refused(folder, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(folder / "nokit"))
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line == (f"ucpathage characterise: error: kit folder {folder}/nokit/sky130A does not exist; "
                    "PDK_ROOT names the folder that holds sky130A")
    assert snapshot(folder) == before


@pytest.mark.parametrize("root", ["", "harsh/"], ids=["default", "harsh"])
def test_unseen_points_without_an_aged_netlist_are_refused(folder, capsys, monkeypatch, root):
    calls = stop_at(monkeypatch, unseen, "run_groups")
    path = folder / "build" / f"{root}netlists" / "tt_n40C_1v80_aged" / "sky130_fd_sc_hd__lpflow_isobufsrc_16.spice"
    path.unlink()
    line = refused(capsys, ["unseen", "--set", "ci", "--points", POINTS])
    assert line == (f"ucpathage unseen: error: no aged netlist {folder}/build/{root}netlists/tt_n40C_1v80_aged/"
                    "sky130_fd_sc_hd__lpflow_isobufsrc_16.spice; run ucpathage stress --set ci with --harsh first")
    assert calls == []


def test_unseen_points_that_do_not_read_are_refused(folder, capsys):
    path = folder / "points.toml"
    path.write_text("[[point]\n")
    line = refused(capsys, ["unseen", "--set", "ci", "--points", str(path)])
    assert line.startswith(f"ucpathage unseen: error: unseen points {path}: ")


def test_help_gives_every_option_its_default_or_that_it_is_required():
    parser = cli.command_line()
    commands = next(action for action in parser._actions if action.dest == "command")
    for name, sub in commands.choices.items():
        formatter = cli.Formatter(name)
        for action in sub._actions:
            if action.option_strings and action.dest != "help":
                text = formatter._get_help_string(action)
                assert "(default" in text or "(required)" in text, (name, action.dest)


# ---------------------------------------------------------------------------
# Outputs written whole
# ---------------------------------------------------------------------------

def test_failed_move_leaves_the_earlier_file(tmp_path, monkeypatch):
    path = tmp_path / "out.lib"
    path.write_text("earlier\n")

    def broken(source, target):
        raise OSError("no space left on device")

    monkeypatch.setattr(project.os, "replace", broken)
    with pytest.raises(OSError):
        project.write_text(path, "later\n")
    assert path.read_text() == "earlier\n"
    assert list(tmp_path.iterdir()) == [path]


def test_interrupted_write_leaves_the_earlier_file(tmp_path, monkeypatch):
    path = tmp_path / "out.json"
    path.write_text("earlier\n")
    write = Path.write_text

    def half(self, text):
        write(self, text[: len(text) // 2])
        raise OSError("no space left on device")

    monkeypatch.setattr(Path, "write_text", half)
    with pytest.raises(OSError):
        project.write_text(path, "later and longer\n")
    monkeypatch.undo()
    assert path.read_text() == "earlier\n"
    assert list(tmp_path.iterdir()) == [path]


def test_written_file_is_whole(tmp_path):
    path = project.write_text(tmp_path / "reports" / "out.md", "later\n")
    assert path.read_text() == "later\n"
    assert list(path.parent.iterdir()) == [path]


@pytest.mark.parametrize("write", [
    lambda path: stage.write(path, {"stages": []}),
    lambda path: write_tables({}, path),
], ids=["stage", "tables"])
def test_outputs_go_through_a_temporary_name(tmp_path, monkeypatch, write):
    moved = []
    replace = os.replace

    def recorded(source, target):
        moved.append((Path(source).name, Path(target)))
        replace(source, target)

    monkeypatch.setattr(project.os, "replace", recorded)
    path = tmp_path / "out.json"
    write(path)
    assert moved == [(f".out.json.{os.getpid()}.part", path)]
    assert list(tmp_path.iterdir()) == [path]


# ---------------------------------------------------------------------------
# Inputs refused before any run
# ---------------------------------------------------------------------------

TEMPERATURES = "temperatures = [-40, 25, 125]"
SUPPLIES = "supplies     = [0.60, 0.75, 0.90, 1.80]"


@pytest.mark.parametrize("new, told", [
    ("temperatures = [-40, 25, 400]", "temperatures: 400 C lies outside -40 to 125 C, the range of the design's corners"),
    ("temperatures = [-40, 25, 125.5]", "temperatures: 125.5 C lies outside -40 to 125 C"),
    ("temperatures = [-40.5, 25, 125]", "temperatures: -40.5 C lies outside -40 to 125 C"),
], ids=["400", "125.5", "n40.5"])
def test_temperature_past_the_design_range_is_refused(folder, capsys, new, told):
    path = edit_corner_file(folder, TEMPERATURES, new)
    before = snapshot(folder)
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line.startswith(f"ucpathage characterise: error: {path}: {told}")
    assert snapshot(folder) == before


def test_a_corner_at_400_c_is_refused_by_its_temperature(folder, capsys):
    path = edit_corner_file(folder, TEMPERATURES, "temperatures = [-40, 25, 125, 400]")
    edit_corner_file(folder, CI_CORNERS, CI_CORNERS + ', "tt_400C_1v80"')
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line.startswith(f"ucpathage characterise: error: {path}: temperatures: 400 C lies outside")


def test_the_ends_of_both_ranges_are_accepted(folder, capsys):
    edit_corner_file(folder, SUPPLIES, "supplies     = [0.60, 0.75, 0.90, 1.80, 1.95]")
    cli.main(["corners"])
    assert "supplies 0.60, 0.75, 0.90, 1.80, 1.95 V, temperatures -40, 25, 125 C" in capsys.readouterr().out


def test_supply_past_the_kit_corners_is_refused(folder, capsys):
    path = edit_corner_file(folder, SUPPLIES, "supplies     = [0.60, 0.75, 0.90, 1.80, 1.96]")
    line = refused(capsys, ["corners"])
    assert line == (f"ucpathage corners: error: {path}: supplies: 1.96 V lies above 1.95 V, the highest supply of "
                    "the kit's Liberty corners in /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib")


NOT_UTF8 = b"ucpathage:paths  not built yet \xff\n"


@pytest.mark.parametrize("name", ["configs/corners.toml", "configs/mission.toml", "points.toml", "pending"])
def test_a_file_that_is_not_utf8_is_refused_naming_it(folder, capsys, name):
    path = folder / name
    path.write_bytes(NOT_UTF8)
    (folder / "build" / "stress" / "ci.json").write_text('{"missions": {"default": {}}}')
    argv = {"configs/corners.toml": ["corners"],
            "configs/mission.toml": ["stress", "--set", "ci"],
            "points.toml": ["unseen", "--set", "ci", "--points", str(path)],
            "pending": ["ageing", "--set", "ci", "--pending", str(path)]}[name]
    before = snapshot(folder)
    line = refused(capsys, argv)
    assert f"{path} is not UTF-8 text: byte 31 is 0xff" in line
    assert snapshot(folder) == before


def scratch_kit(folder, liberty):
    """A kit folder whose reference Liberty is the given text and every other file the kit's own."""
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    kit = folder / "pdk" / "sky130A"
    (kit / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    (kit / "libs.tech").symlink_to(real / "libs.tech")
    for name in ("spice", "lef"):
        (kit / "libs.ref" / "sky130_fd_sc_hd" / name).symlink_to(real / "libs.ref" / "sky130_fd_sc_hd" / name)
    for path in (real / "libs.ref" / "sky130_fd_sc_hd" / "lib").glob("*.lib"):
        (kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / path.name).symlink_to(path)
    reference = kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    original = reference.read_text()
    reference.unlink()
    reference.write_text(liberty(original))
    return reference


@pytest.mark.parametrize("cut, told", [
    (lambda text: "", "has no cell group"),
    (lambda text: text[:text.index('cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1")')],
     "sky130_fd_sc_hd__lpflow_inputiso1p_1 is not in"),
    (lambda text: text[:text.index('cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1")') + 200],
     "sky130_fd_sc_hd__lpflow_inputiso1p_1: a group is cut short before its closing brace"),
], ids=["empty", "before_a_cell", "inside_a_cell"])
def test_kit_liberty_empty_or_cut_short_is_refused_before_any_run(folder, capsys, monkeypatch, cut, told):
    reference = scratch_kit(folder, cut)
    monkeypatch.setenv("PDK_ROOT", str(folder / "pdk"))
    before = snapshot(folder / "build")
    line = refused(capsys, ["characterise", "--set", "ci"])
    assert line.startswith("ucpathage characterise: error: ")
    assert str(reference) in line and told in line
    assert snapshot(folder / "build") == before


def test_build_folder_that_cannot_be_written_is_refused(folder, capsys, monkeypatch):
    # No test can mount a read-only file system, so the probe of the folder reports one.
    monkeypatch.setattr(cli.os, "access", lambda path, mode: False)
    monkeypatch.setattr(cli.os, "statvfs", lambda path: type("Status", (), {"f_flag": os.ST_RDONLY})())
    before = snapshot(folder)
    line = refused(capsys, ["tables", "--set", "ci", "--build", str(folder / "build")])
    assert line == f"ucpathage tables: error: argument --build: cannot write in {folder}/build: read-only file system"
    assert snapshot(folder) == before


def test_build_folder_under_a_file_is_refused(folder, capsys):
    line = refused(capsys, ["tables", "--set", "ci", "--build", str(folder / "configs" / "corners.toml" / "build")])
    assert line == (f"ucpathage tables: error: argument --build: cannot write in {folder}/configs/corners.toml/build: "
                    f"{folder}/configs/corners.toml is not a folder")
