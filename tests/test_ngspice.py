# ---------------------------------------------------------------------------
# test_ngspice.py    ngspice logs, runs and wrdata tables
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from conftest import PREFIX
from ucpathage import ngspice
from ucpathage.ngspice import NgspiceError

# a 3k over 6k divider of 1.8 V
MIDDLE = 1.2

TABLE_HEADER = " time            v(in)           v(out)         \n"
TABLE_ROWS = [
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n",
    " 1.00000000e-11  9.00000000e-01  1.79000000e+00 \n",
    " 2.00000000e-11  1.80000000e+00  1.20000000e+00 \n",
]


# ---------------------------------------------------------------------------
# Logs of real runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("log", ["ngspice_error.log", "ngspice_failed_measure.log"])
def test_failed_log_raises(cases, log):
    text = (cases / log).read_text()
    with pytest.raises(NgspiceError, match=log):
        ngspice.check_log(text, cases / log)


def test_clean_log_passes():
    ngspice.check_log("Note: Simulation executed from .control section\nmid = 1.200000e+00\n", "clean.log")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_run_divider(cases, tmp_path):
    log = ngspice.run((cases / "divider.sp").read_text(), tmp_path, "divider", ["divider.dat"])

    assert ngspice.measured_values(log, ["mid"])["mid"] == pytest.approx(MIDDLE, rel=1e-6)
    table = ngspice.read_table(tmp_path / "divider.dat")
    assert list(table) == ["time", "v(top)", "v(mid)"]
    assert table["time"][-1] == pytest.approx(200e-12, rel=1e-6, abs=0)
    assert np.allclose(table["v(mid)"], MIDDLE, rtol=1e-6)


@pytest.mark.ngspice
def test_run_without_wrdata_output_raises(cases, tmp_path):
    deck = (cases / "divider.sp").read_text()
    ngspice.run(deck, tmp_path, "divider", ["divider.dat"])

    # the file of the first run must not stand in for the second
    silent = deck.replace("wrdata divider.dat v(top) v(mid)\n", "")
    assert silent != deck
    with pytest.raises(NgspiceError, match="divider.dat"):
        ngspice.run(silent, tmp_path, "divider", ["divider.dat"])


@pytest.mark.ngspice
def test_run_of_failing_deck_raises(cases, tmp_path):
    with pytest.raises(NgspiceError):
        ngspice.run((cases / "ngspice_error.sp").read_text(), tmp_path, "ngspice_error")


# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_session_runs_one_after_another(cases, tmp_path):
    with ngspice.Session((cases / "divider.sp").read_text(), tmp_path, "divider") as session:
        for number, stop in enumerate((100e-12, 300e-12)):
            session.send(["reset", f"tran 10p {stop:g}", f"wrdata divider_{number}.dat v(top) v(mid)"],
                         [f"divider_{number}.dat"])
            table = ngspice.read_table(tmp_path / f"divider_{number}.dat")
            assert table["time"][-1] == pytest.approx(stop, rel=1e-6, abs=0)
            assert np.allclose(table["v(mid)"], MIDDLE, rtol=1e-6)

    # the control block of the deck does not run, and the session ends with its process
    assert not (tmp_path / "divider.dat").exists()
    assert session.process.poll() is not None
    assert "ucpathage_done_3" in (tmp_path / "divider.log").read_text()


@pytest.mark.ngspice
@pytest.mark.parametrize("lines, match", [
    (["tran 10p 100p", "wrdata divider.dat v(nowhere)"], "divider.log"),
    (["tran 10p 100p"], "divider.dat was not written"),
])
def test_session_run_that_fails_raises(cases, tmp_path, lines, match):
    with ngspice.Session((cases / "divider.sp").read_text(), tmp_path, "divider") as session:
        with pytest.raises(NgspiceError, match=match):
            session.send(lines, ["divider.dat"])


@pytest.mark.ngspice
def test_session_whose_ngspice_ended_raises(cases, tmp_path):
    with ngspice.Session((cases / "divider.sp").read_text(), tmp_path, "divider") as session:
        with pytest.raises(NgspiceError, match="ended before"):
            session.send(["quit"])


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "row.dat"
    path.write_text(TABLE_HEADER + "".join(TABLE_ROWS))

    table = ngspice.read_table(path)

    assert list(table) == ["time", "v(in)", "v(out)"]
    assert table["v(out)"].tolist() == [1.8, 1.79, 1.2]


BROKEN = {
    "cut_inside_row": TABLE_HEADER + "".join(TABLE_ROWS[:2]) + TABLE_ROWS[2][:20],
    "cut_inside_exponent": TABLE_HEADER + "".join(TABLE_ROWS[:2]) + TABLE_ROWS[2][:45],
    "header_only": TABLE_HEADER,
    "one_row": TABLE_HEADER + TABLE_ROWS[0],
    "one_row_and_blank_line": TABLE_HEADER + TABLE_ROWS[0] + "\n",
    "garbled_number": TABLE_HEADER + TABLE_ROWS[0] + TABLE_ROWS[1].replace("9.00000000e-01", "9.0000x000e-01"),
    "missing_column": TABLE_HEADER + "".join(row.rsplit(None, 1)[0] + "\n" for row in TABLE_ROWS),
    "not_finite": TABLE_HEADER + TABLE_ROWS[0] + TABLE_ROWS[1].replace("9.00000000e-01", "nan"),
    "time_backwards": TABLE_HEADER + TABLE_ROWS[1] + TABLE_ROWS[0],
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_table_raises(tmp_path, case):
    path = tmp_path / "broken.dat"
    path.write_text(BROKEN[case])
    with pytest.raises(NgspiceError):
        ngspice.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(NgspiceError):
        ngspice.read_table(tmp_path / "absent.dat")


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def square_unless_three(value):
    if value == 3:
        raise ValueError("three is refused")
    return value * value


def test_pool_gives_each_result_with_its_position(tmp_path):
    found = dict(ngspice.in_pool(square_unless_three, [5, 1, 2], 2, tmp_path))
    assert found == {0: 25, 1: 1, 2: 4}


def test_pool_error_names_the_failing_position(tmp_path):
    with pytest.raises(ngspice.PoolError, match="three is refused") as caught:
        list(ngspice.in_pool(square_unless_three, [1, 3], 1, tmp_path))
    assert caught.value.position == 1


def pid_and_folder(_):
    return os.getpid(), str(ngspice.worker_folder())


def test_each_worker_has_its_own_folder(tmp_path):
    found = dict(ngspice.in_pool(pid_and_folder, range(4), 2, tmp_path / "run"))
    for pid, folder in found.values():
        assert folder == str((tmp_path / "run" / f"worker-{pid}").resolve())


def test_worker_folder_outside_a_pool_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "_worker_folder", None)
    with pytest.raises(ngspice.NgspiceError, match="no run folder"):
        ngspice.worker_folder()


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_transient_lines():
    lines = ngspice.transient_lines({"cload": "1.0e-14", "vstart": 0}, 2e-9, 1000, "row.0.dat", ["v(in)", "v(out)"],
                                    ["save all"])
    assert lines == ["alterparam cload=1.0e-14", "alterparam vstart=0", "reset", "save all",
                     "tran 2.000000000e-12 2.000000000e-09 0 2.000000000e-12", "wrdata row.0.dat v(in) v(out)"]


def test_deck_with_a_field_left_empty_fails():
    with pytest.raises(ngspice.NgspiceError, match="arc.sp"):
        ngspice.deck("arc.sp", cell="sky130_fd_sc_hd__lpflow_inputiso1p_1")


def test_cell_netlist_is_merged(kit, tmp_path):
    path = ngspice.cell_netlist(tmp_path / "cells" / "inv.spice", kit.subcircuit(PREFIX + "lpflow_clkinvkapwr_8"))
    text = Path(path).read_text()
    assert Path(path).is_absolute()
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("X")] == ["m=12", "m=8"]


@pytest.mark.parametrize("jobs", [0, -1, 1.5])
def test_pool_without_a_worker_is_refused(tmp_path, jobs):
    with pytest.raises(ngspice.NgspiceError, match="one worker or more"):
        ngspice.pool_of(jobs, tmp_path)
