# ---------------------------------------------------------------------------
# test_two_stage.py    two-stage paths against the tables' sum
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, sample_table
from ucpathage import stage
from ucpathage.characterise import ArcTables, CharacteriseError, Corner, bilinear, combinational_arcs, load_cells
from ucpathage.stage import Stage, StageError

PS = 1e-12
DRIVER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
RECEIVER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"

# a table whose four corners all differ, twisted so that no axis is separable
SLEWS = [0.1, 0.5, 1.0]
LOADS = [0.01, 0.02, 0.05]
TABLE = [[10.0, 14.0, 25.0],
         [12.0, 17.0, 33.0],
         [15.0, 22.0, 46.0]]


def arc_of(specs, cell):
    return next(arc for arc in combinational_arcs(specs[cell]) if arc.related == "A")


def tables_of(arc, values):
    """ArcTables whose every quantity at each point is values[quantity][i][j] in ps."""
    entry = ArcTables(arc, list(SLEWS), list(LOADS))
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            entry.values[(slew, load)] = {name: table[i][j] * PS for name, table in values.items()}
    return entry


# ---------------------------------------------------------------------------
# Table reading
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load, expected", [
    # off the grid in both axes, first interval: weights 0.25 and 0.6
    (0.2, 0.016, 0.75 * 0.4 * 10 + 0.25 * 0.4 * 12 + 0.75 * 0.6 * 14 + 0.25 * 0.6 * 17),
    # last interval of both axes: weights 0.4 and 2/3
    (0.7, 0.04, 0.6 * (1 / 3) * 17 + 0.4 * (1 / 3) * 22 + 0.6 * (2 / 3) * 33 + 0.4 * (2 / 3) * 46),
    # on a grid point
    (0.5, 0.02, 17.0),
])
def test_table_read_off_the_grid(slew, load, expected):
    assert bilinear(SLEWS, LOADS, TABLE, slew, load, extrapolate=True) == pytest.approx(expected, rel=1e-12)


def test_table_read_beyond_the_index_follows_the_end_intervals():
    with pytest.raises(CharacteriseError, match="outside the table"):
        bilinear(SLEWS, LOADS, TABLE, 1.5, 0.005)

    # slew 1.5 lies a whole interval past the last (x = 2), load 0.005 half an interval before the
    # first (y = -0.5), so the weights of 12, 15, 17 and 22 are -1.5, 3, 0.5 and -1
    expected = -1.5 * 12 + 3 * 15 + 0.5 * 17 - 1 * 22
    assert bilinear(SLEWS, LOADS, TABLE, 1.5, 0.005, extrapolate=True) == pytest.approx(expected, rel=1e-12)


def test_table_of_one_point_fails():
    with pytest.raises(CharacteriseError, match="two or more points"):
        bilinear([0.1], LOADS, [TABLE[0]], 0.1, 0.02, extrapolate=True)


# ---------------------------------------------------------------------------
# Sum and judgement
# ---------------------------------------------------------------------------

def test_path_sum_against_hand_calculation(specs):
    driver = tables_of(arc_of(specs, DRIVER), {"delay_rise": TABLE, "slew_rise": [[100.0 * v for v in row]
                                                                                   for row in TABLE]})
    receiver = tables_of(arc_of(specs, RECEIVER), {"delay_fall": [[2 * v for v in row] for row in TABLE]})

    driver_delay, pin_slew, receiver_delay = stage.path_sum(driver, receiver, "rise", "fall", 0.2, 0.016, 0.04,
                                                            1e-9)

    # the driver's point gives 14.65 ps and a slew of 1,465 ps, which is 1.465 ns into the receiver
    first = 0.75 * 0.4 * 10 + 0.25 * 0.4 * 12 + 0.75 * 0.6 * 14 + 0.25 * 0.6 * 17
    assert driver_delay == pytest.approx(first * PS, rel=1e-12)
    assert pin_slew == pytest.approx(100 * first * PS / 1e-9, rel=1e-12)

    # beyond the slew index by 0.465 ns, at load weight 2/3 of the last interval
    x = (pin_slew - 0.5) / 0.5
    y = (0.04 - 0.02) / 0.03
    by_hand = 2 * ((1 - x) * (1 - y) * 17 + x * (1 - y) * 22 + (1 - x) * y * 33 + x * y * 46)
    assert receiver_delay == pytest.approx(by_hand * PS, rel=1e-12)


@pytest.mark.parametrize("whole, table_sum, passed", [
    (100.0, 109.99, True),
    (100.0, 110.01, False),
    (100.0, 90.01, True),
    (100.0, 89.99, False),
    (110.01, 100.0, True),
    (111.2, 100.0, False),
])
def test_path_within_and_outside_ten_percent(whole, table_sum, passed):
    error, within = stage.judge_path(whole * PS, table_sum * PS)
    assert error == pytest.approx((table_sum - whole) / whole, rel=1e-12)
    assert within == passed


@pytest.mark.parametrize("whole, table_sum", [(0.0, 1e-10), (-1e-10, 1e-10), (math.nan, 1e-10), (1e-10, math.inf)])
def test_garbled_path_fails(whole, table_sum):
    with pytest.raises(StageError, match="cannot be judged"):
        stage.judge_path(whole, table_sum)


def record(cell, pin, share_passed=True, path_error=0.0, receiver_error=0.0):
    return {"cell": cell, "pin": pin, "share": 0.1, "passed": share_passed, "path_error": path_error,
            "path_passed": abs(path_error) <= stage.PATH_BOUND, "receiver_error": receiver_error}


@pytest.mark.parametrize("first, second", [(-0.08, 0.05), (0.05, -0.08)])
def test_worst_path_in_both_orders(first, second):
    rows = [record(RECEIVER, "A", path_error=first), record(DRIVER, "A", path_error=second)]
    assert stage.worst_path(rows)["path_error"] == -0.08


@pytest.mark.parametrize("first, second", [(0.12, -0.13), (-0.13, 0.12)])
def test_worst_receiver_in_both_orders(first, second):
    rows = [record(RECEIVER, "A", receiver_error=first), record(DRIVER, "A", receiver_error=second)]
    assert stage.worst_path(rows, "receiver_error")["receiver_error"] == -0.13


def test_worst_path_of_nothing_fails():
    with pytest.raises(StageError, match="no two-stage path"):
        stage.worst_path([])


def test_receiver_whose_path_misses_is_left_out():
    rows = [record(RECEIVER, "A", path_error=0.101), record(DRIVER, "A", path_error=0.099),
            record("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A", share_passed=False)]
    assert stage.missed_cells(rows) == [RECEIVER, "sky130_fd_sc_hd__lpflow_isobufsrc_4"]


# ---------------------------------------------------------------------------
# One stage
# ---------------------------------------------------------------------------

def stage_of(specs, thresholds, cap_rise, cap_fall):
    corner = Corner.parse("tt_025C_1v80")
    return Stage(arc_of(specs, RECEIVER), 0, [], 0.04, arc_of(specs, DRIVER), [], 0.2, cap_rise * 1e-12,
                 cap_fall * 1e-12, 1e-9, corner, (), (), thresholds, "stage_trial")


def test_two_stage_reads_the_pin_edge_capacitance(specs, thresholds):
    # the driver's delay grows with load, so the rise capacitance 0.05 pF and the fall capacitance
    # 0.01 pF give different sums, and a swapped edge shows
    driver_values = {"delay_rise": TABLE, "slew_rise": TABLE, "delay_fall": TABLE, "slew_fall": TABLE}
    receiver_values = {"delay_rise": TABLE, "delay_fall": TABLE}
    tables = {DRIVER + "/A/X": tables_of(arc_of(specs, DRIVER), driver_values),
              RECEIVER + "/A/Y": tables_of(arc_of(specs, RECEIVER), receiver_values)}
    case = stage_of(specs, thresholds, 0.05, 0.01)

    rising = stage.two_stage(case, {"edge": "rise", "path_delay": 50 * PS, "receiver_delay": 20 * PS}, tables)
    falling = stage.two_stage(case, {"edge": "fall", "path_delay": 50 * PS, "receiver_delay": 20 * PS}, tables)

    # driver at slew 0.2: 0.75 of 10 and 0.25 of 12 at 0.01 pF, 0.75 of 25 and 0.25 of 33 at 0.05 pF
    assert falling["table_driver_ps"] == pytest.approx(10.5, rel=1e-12)
    assert rising["table_driver_ps"] == pytest.approx(27.0, rel=1e-12)
    for result in (rising, falling):
        assert result["sum_ps"] == pytest.approx(result["table_driver_ps"] + result["table_receiver_ps"], rel=1e-12)
        assert result["path_error"] == pytest.approx(result["sum_ps"] / 50 - 1, rel=1e-12)
        assert result["receiver_error"] == pytest.approx(result["table_receiver_ps"] / 20 - 1, rel=1e-12)


def test_two_stage_without_the_receiver_tables_fails(specs, thresholds):
    tables = {DRIVER + "/A/X": tables_of(arc_of(specs, DRIVER), {"delay_rise": TABLE, "slew_rise": TABLE})}
    with pytest.raises(StageError, match="stage_trial: no tables of .*clkinvkapwr_8"):
        stage.two_stage(stage_of(specs, thresholds, 0.02, 0.02),
                        {"edge": "rise", "path_delay": 50 * PS, "receiver_delay": 20 * PS}, tables)


# ---------------------------------------------------------------------------
# The sum against OpenSTA
# ---------------------------------------------------------------------------

PAIR_VERILOG = """module pair (a, y);
  input a;
  output y;
  wire pin;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 driver (.A(a), .X(pin));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 receiver (.A(pin), .Y(y));
endmodule
"""

PAIR_SCRIPT = """read_liberty {library}
read_verilog pair.v
link_design pair
create_clock -name virtual -period 1000000
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_checks -rise_from [get_ports a] -format full -digits 6
report_checks -fall_from [get_ports a] -format full -digits 6
exit
"""


def sample_tables(path, cell, related, pin, quantities):
    """ArcTables of one arc read back from a written Liberty, in s."""
    arc = next(a for a in combinational_arcs(load_cells()[cell]) if a.related == related)
    groups = {"delay_rise": "cell_rise", "delay_fall": "cell_fall", "slew_rise": "rise_transition",
              "slew_fall": "fall_transition"}
    entry = None
    for quantity in quantities:
        slews, loads, values = sample_table(path, cell, related, pin, groups[quantity])
        entry = entry or ArcTables(arc, slews, loads)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                entry.values.setdefault((slew, load), {})[quantity] = values[i][j] * 1e-9
    return entry


@pytest.mark.parametrize("rising", [True, False])
def test_sum_of_the_committed_sample_against_opensta(kit, tmp_path, rising):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    library = ROOT / "lib" / "tt_025C_1v80.lib"
    slew, load = 0.0531329, 0.0169822
    (tmp_path / "pair.v").write_text(PAIR_VERILOG)
    (tmp_path / "pair.tcl").write_text(PAIR_SCRIPT.format(library=library, slew=slew, load=load))
    result = subprocess.run([sta, "-no_splash", "-exit", "pair.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)

    # each report prints its arrival twice, in the path and in the slack
    arrivals = [float(value) for value in re.findall(r"^\s*(-?[0-9.]+)\s+data arrival time", result.stdout, re.M)]
    assert len(arrivals) == 4, result.stdout + result.stderr
    arrivals = arrivals[::2]

    # the buffer follows its input, so a rising input makes a rising pin and a falling output
    pin_edge = "rise" if rising else "fall"
    receiver_edge = "fall" if rising else "rise"
    driver = sample_tables(library, DRIVER, "A", "X", ("delay_rise", "delay_fall", "slew_rise", "slew_fall"))
    receiver = sample_tables(library, RECEIVER, "A", "Y", ("delay_rise", "delay_fall"))
    pin = pin_capacitance(library, RECEIVER, "A", pin_edge)
    driver_delay, _, receiver_delay = stage.path_sum(driver, receiver, pin_edge, receiver_edge, slew, pin, load,
                                                     1e-9)

    opensta = arrivals[0 if rising else 1]
    print(f"{pin_edge} pin: sum {1e9 * (driver_delay + receiver_delay):.6f} ns, OpenSTA {opensta:.6f} ns")
    assert 1e9 * (driver_delay + receiver_delay) == pytest.approx(opensta, abs=2e-6)


def pin_capacitance(path, cell, pin, edge):
    """A pin's written capacitance of one edge."""
    library = parse_liberty(path.read_text())
    unquoted = lambda value: str(value).strip('"')
    group = next(c for c in library.get_groups("cell") if unquoted(c.args[0]) == cell)
    pin_group = next(p for p in group.get_groups("pin") if unquoted(p.args[0]) == pin)
    return float(pin_group.get(f"{edge}_capacitance"))
