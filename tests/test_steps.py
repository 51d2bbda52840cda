# ---------------------------------------------------------------------------
# test_steps.py    timed steps of the test command and their report
# ---------------------------------------------------------------------------

import json
import sys

import pytest

from test_cli import refused
from ucpathage import cli, report
from ucpathage.report import ResultError

# a child that spends about half a second of its own processor time
BUSY = [sys.executable, "-c", "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5: pass"]


def step_record(build, name):
    return json.loads((build / "steps" / f"{name}.json").read_text())


# ---------------------------------------------------------------------------
# The timer
# ---------------------------------------------------------------------------

def test_step_keeps_the_processor_seconds_of_its_command(tmp_path):
    cli.main(["step", "busy", "--build", str(tmp_path), "--", *BUSY])
    record = step_record(tmp_path, "busy")

    # half a second of one thread, not twice or half of it
    assert record["thread_seconds"] == pytest.approx(0.5, abs=0.2)
    assert record["wall_seconds"] >= record["thread_seconds"] - 0.05
    assert (record["step"], record["status"]) == ("busy", 0)
    assert record["command"].endswith("< 0.5: pass")


def test_step_passes_a_failing_status_on_and_keeps_it(tmp_path):
    with pytest.raises(SystemExit) as stop:
        cli.main(["step", "broken", "--build", str(tmp_path), "--", sys.executable, "-c", "raise SystemExit(3)"])
    assert stop.value.code == 3
    assert step_record(tmp_path, "broken")["status"] == 3


@pytest.mark.parametrize("argv, expected", [
    (["step", "empty", "--"], "ucpathage step: error: argument command: name the command that the step runs"),
    (["step", "Tables_CI", "--", "true"], "ucpathage step: error: argument name: 'Tables_CI' is not a step name "
                                          "of lower-case letters, digits and hyphens"),
    (["step", "absent", "--", "/nonexistent/tool"], "ucpathage step: error: argument command: /nonexistent/tool: "
                                                    "No such file or directory"),
    (["step", "marked", "--mark", "start", "--", "true"],
     "ucpathage step: error: argument --mark: a mark times no command of its own"),
])
def test_step_without_a_command_it_can_run_is_refused(tmp_path, capsys, argv, expected):
    assert refused(capsys, argv[:2] + ["--build", str(tmp_path)] + argv[2:]) == expected
    assert not (tmp_path / "steps").exists()


def test_marks_give_a_step_its_wall_time_alone(tmp_path):
    cli.main(["step", "signoff-ci", "--mark", "start", "--build", str(tmp_path)])
    assert step_record(tmp_path, "signoff-ci")["wall_seconds"] is None
    cli.main(["step", "signoff-ci", "--mark", "stop", "--build", str(tmp_path)])
    record = step_record(tmp_path, "signoff-ci")
    assert record["wall_seconds"] >= 0 and record["thread_seconds"] is None and record["command"] is None


@pytest.mark.parametrize("text", [None, "{\"step\": ", b"\xff\xfe"], ids=["missing", "garbled", "not_utf8"])
def test_stop_without_a_readable_start_is_refused(tmp_path, capsys, text):
    path = tmp_path / "steps" / "signoff-ci.json"
    if text is not None:
        path.parent.mkdir()
        path.write_bytes(text if isinstance(text, bytes) else text.encode())
    line = refused(capsys, ["step", "signoff-ci", "--mark", "stop", "--build", str(tmp_path)])
    assert line.startswith(f"ucpathage step: error: {path}: no start of step signoff-ci (")


# ---------------------------------------------------------------------------
# The report
# ---------------------------------------------------------------------------

def record(name, started, wall, threads, status=0, command="ucpathage tables --set ci --jobs 2"):
    return {"step": name, "command": command, "started": started, "wall_seconds": wall,
            "thread_seconds": threads, "status": status, "commit": "abc123"}


def write_steps(build, records):
    (build / "steps").mkdir(parents=True)
    for entry in records:
        (build / "steps" / f"{entry['step']}.json").write_text(json.dumps(entry))


@pytest.mark.parametrize("order", [1, -1])
def test_steps_in_the_order_they_ran_with_the_steps_beside_them(tmp_path, order):
    steps = [record("unit", 200.0, 150.0, 149.0), record("tables-ci", 100.0, 450.0, 880.0),
             record("signoff-ci", 900.0, 100.0, None, command=None), record("stress-ci", 560.0, 30.0, 55.0)]
    write_steps(tmp_path, steps[::order])
    text = report.render_steps(report.read_steps(tmp_path))
    rows = [line for line in text.splitlines() if line.startswith("| ") and "---" not in line][1:]

    # unit from 200 to 350 s lies inside tables-ci from 100 to 550 s, and stress-ci starts after both
    assert rows == ["| tables-ci | `ucpathage tables --set ci --jobs 2` | abc123 | 0 | 450 | 880 | unit |",
                    "| unit | `ucpathage tables --set ci --jobs 2` | abc123 | 100 | 150 | 149 | tables-ci |",
                    "| stress-ci | `ucpathage tables --set ci --jobs 2` | abc123 | 460 | 30 | 55 |  |",
                    "| signoff-ci | marked | abc123 | 800 | 100 | not timed |  |"]
    assert "The 4 steps ran over 900 s from the first start to the last end, and the 3 timed steps took 1084 " \
           "thread-seconds." in text
    assert "ended with an error" not in text


def test_a_failed_step_is_named(tmp_path):
    write_steps(tmp_path, [record("unit", 1.0, 10.0, 9.0, status=1)])
    assert "Steps unit ended with an error." in report.render_steps(report.read_steps(tmp_path))


def test_no_step_at_all_fails(tmp_path):
    with pytest.raises(ResultError, match="no step was timed in"):
        report.read_steps(tmp_path)


@pytest.mark.parametrize("entry, match", [
    ({"step": "unit", "started": 1.0}, "has no 'command'"),
    (record("signoff-ci", 1.0, None, None, status=None, command=None), "has a start and no stop"),
])
def test_a_step_record_short_of_its_figures_fails(tmp_path, entry, match):
    write_steps(tmp_path, [entry])
    with pytest.raises(ResultError, match=match):
        report.read_steps(tmp_path)


def test_a_garbled_step_record_fails(tmp_path):
    (tmp_path / "steps").mkdir()
    (tmp_path / "steps" / "unit.json").write_text("{\"step\": ")
    with pytest.raises(ResultError, match="is not readable JSON"):
        report.read_steps(tmp_path)


@pytest.mark.parametrize("start, beside", [(550.0, False), (549.0, True)])
def test_a_step_is_beside_another_only_while_both_run(start, beside):
    tables, after = record("tables-ci", 100.0, 450.0, 880.0), record("unit", start, 10.0, 9.0)
    assert (report.overlap(tables, after) > 0) is beside
    assert (report.overlap(after, tables) > 0) is beside
