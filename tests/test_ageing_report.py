# ---------------------------------------------------------------------------
# test_ageing_report.py    ageing report figures against hand values
# ---------------------------------------------------------------------------

import copy

import pytest

from ucpathage import ageing, report
from ucpathage.report import ReportError

PS = 1e-12
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
AGED = "tt_n40C_1v80_aged"
FRESH = "tt_n40C_1v80"
OTHER = "tt_025C_1v80_aged"
DEFAULT = {"years": 10.0, "toggle_rate": 32768.0, "input_slew": 2e-9}
HARSH = {"years": 10.0, "toggle_rate": 1e8, "input_slew": 1.5e-9}
FLOOR = 0.01 * PS


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def entry(slews, loads, values, related="A"):
    """A tables entry whose four tables hold values[(slew, load)] in s, the slews 1.5 times the delays."""
    delays = [[values[slew, load] for load in loads] for slew in slews]
    slewed = [[1.5 * value for value in row] for row in delays]
    return {"arc": {"cell": CELL, "related": related, "pin": "X", "sense": "positive_unate", "type": "combinational",
                    "sides": []},
            "slews": list(slews), "loads": list(loads),
            "tables_s": {"delay_rise": delays, "delay_fall": delays, "slew_rise": slewed, "slew_fall": slewed}}


def single(fresh, aged, key=f"{CELL}/A/X"):
    """Fresh and aged corner tables of one arc at one point."""
    return ({key: entry([0.1], [0.01], {(0.1, 0.01): fresh})},
            {key: entry([0.1], [0.01], {(0.1, 0.01): aged})})


def twin(corner=AGED, fresh=100 * PS, aged=101 * PS, reference=101 * PS, slew=0.1, load=0.01, mission="default",
         output="fall"):
    """A twins record whose verdicts follow from its delays, its slews 1.5 times the delays."""
    values = {name: {"delay": delay, "slew": 1.5 * delay}
              for name, delay in (("fresh", fresh), ("aged", aged), ("reference", reference), ("zero", fresh))}
    never_faster = {}
    for figure in ("delay", "slew"):
        margin = values["aged"][figure] - values["fresh"][figure]
        bound = max(0.05 * abs(values["fresh"][figure]), 2 * PS)
        never_faster[figure] = {"margin": margin, "bound": bound, "passed": margin >= -bound}
    shifted, expected = aged - fresh, reference - fresh
    bound = max(0.1 * abs(expected), FLOOR)
    shift = {"aged": shifted, "reference": expected, "difference": shifted - expected, "bound": bound,
             "floor": FLOOR, "passed": abs(shifted - expected) <= bound}
    return {"mission": mission, "corner": corner, "cell": CELL, "arc": "A-X", "output": output, "slew": slew,
            "load": load, **values, "never_faster": never_faster, "shift": shift}


def twins(records=None):
    records = records if records is not None else [twin()]
    corners = sorted({record["corner"] for record in records})
    return {"command": "ucpathage ageing --set ci", "commit": "0123abcd",
            "missions": {"default": DEFAULT, "harsh": HARSH} if any(r["mission"] == "harsh" for r in records)
            else {"default": DEFAULT},
            "floors": {corner: {"floor": FLOOR, "points": 2, "worst": {"cell": CELL, "arc": "A-X", "output": "fall",
                                                                       "slew": 0.1, "load": 0.01}}
                       for corner in corners},
            "records": records, "misses": []}


def stress_result(shifts=None, window=5e-9, span=5e-9):
    """A stress result of one record, with what render_stress reads too."""
    transition = {"stress": 1e-12, "ngspice": 1e-12, "window": window, "span": span}
    return {"command": "ucpathage stress --set ci", "commit": "0123abcd",
            "records": [{"cell": CELL, "corner": FRESH, "toggle": "A", "output": "X", "mission": "default",
                         "vector": 0, "cards": {"X1": [4.148e-9, 1.5e-7]},
                         "devices": {"X1": {label: transition for label in ageing.LABELS}}}],
            "reference": {"stress": 0.0594, "ngspice": 0.0594, "current": 4.665e-5, "vdsat": 0.1258,
                          "toxe": 4.148e-9, "xj": 1.5e-7},
            "constant": 2.477e-11, "missions": {"default": DEFAULT | {"stress_load": "fo4"}, "harsh": None},
            "shifts": {"default": {FRESH: {CELL: shifts or {"X1": 2.0e-3, "X2": 1.0e-3}}}},
            "misses": [], "unbuilt": []}


def render(tables, records=None, shifts=None):
    return report.render_ageing(stress_result(shifts), twins(records), tables, "ucpathage ageing --set ci", "abc123")


def rows(text, number):
    """Table rows of the aged corner's cell in one section."""
    lines = text.split(f"## {number} ", 1)[1].split("\n## ", 1)[0].splitlines()
    return [line for line in lines if line.startswith(f"| {AGED} | lpflow_inputiso1p_1 |")]


# ---------------------------------------------------------------------------
# Largest change
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_in_both_orders(order):
    points = [(0.1, 0.01, 100 * PS, 103 * PS), (0.2, 0.04, 100 * PS, 95 * PS)][::order]
    largest = report.largest_change(points)
    assert largest["change"] == pytest.approx(-5 * PS)
    assert (largest["slew"], largest["load"]) == (0.2, 0.04)


# the grids share slews 0.05 and 0.2 and loads 0.004 and 0.02, and no corner of either grid
AGED_SLEWS, AGED_LOADS = [0.01, 0.05, 0.2, 0.8], [0.001, 0.004, 0.02]
FRESH_SLEWS, FRESH_LOADS = [0.02, 0.05, 0.2, 1.0], [0.002, 0.004, 0.02, 0.05]
SHARED_FRESH = {(0.05, 0.004): 40 * PS, (0.05, 0.02): 60 * PS, (0.2, 0.004): 50 * PS, (0.2, 0.02): 80 * PS}
SHARED_AGED = {(0.05, 0.004): 41 * PS, (0.05, 0.02): 62 * PS, (0.2, 0.004): 49.5 * PS, (0.2, 0.02): 83.2 * PS}


def grid_values(slews, loads, shared):
    # points of one grid only hold 10 ns, which any comparison across unshared points would show
    return {(slew, load): shared.get((slew, load), 10e-9) for slew in slews for load in loads}


def test_shared_points_are_those_both_grids_hold():
    aged = entry(AGED_SLEWS, AGED_LOADS, grid_values(AGED_SLEWS, AGED_LOADS, SHARED_AGED))
    fresh = entry(FRESH_SLEWS, FRESH_LOADS, grid_values(FRESH_SLEWS, FRESH_LOADS, SHARED_FRESH))
    points = report.shared_points(aged, fresh, "delay_rise", "test arc")
    assert {(slew, load): (before, after) for slew, load, before, after in points} == {
        point: (SHARED_FRESH[point], SHARED_AGED[point]) for point in SHARED_FRESH}

    # 83.2 - 80 ps is 3.2 ps, 4 % of fresh, and 80 % of its 4 ps accuracy
    text = render({FRESH: {f"{CELL}/A/X": fresh}, AGED: {f"{CELL}/A/X": aged}})
    row = next(line for line in rows(text, 4) if "| A-X | rise | delay |" in line)
    assert "| +3.200 | +4.00 % | 0.2 | 0.02 | tables | below the table accuracy |" in row


def change_row(corner, change, below=True, fresh=100 * PS, cell=CELL, figure="delay"):
    return {"corner": corner, "cell": cell, "arc": "A-X", "output": "fall", "figure": figure, "source": "tables",
            "slew": 0.1, "load": 0.01, "fresh": fresh, "change": change, "below": below}


@pytest.mark.parametrize("order", [1, -1])
def test_delay_change_grid_takes_the_largest_change_of_a_corner_in_both_orders(order):
    rows = [change_row("tt_n40C_0v60_aged", -3 * PS), change_row("tt_n40C_0v60_aged", 2 * PS, below=False),
            change_row("tt_n40C_0v60_aged", 9 * PS, figure="slew"), change_row("tt_025C_1v80_aged", 0.5 * PS)][::order]
    lines = report.delay_change_grid(rows)
    assert lines[2:] == [
        "| supply (V) | -40 C | 25 C |",
        "|---|---|---|",
        "| 0.60 | -3 ps (-3 %), lpflow_inputiso1p_1 A-X, not all below | not built |",
        "| 1.80 | not built | +500 fs (+0.5 %), lpflow_inputiso1p_1 A-X, all below |",
    ]


def test_aged_grid_sharing_no_point_fails():
    aged = entry([0.01], [0.001], {(0.01, 0.001): 1 * PS})
    fresh = entry([0.02], [0.001], {(0.02, 0.001): 1 * PS})
    with pytest.raises(ReportError, match="share no point"):
        report.shared_points(aged, fresh, "delay_rise", "test arc")


# ---------------------------------------------------------------------------
# Table accuracy
# ---------------------------------------------------------------------------

# the slews are 1.5 times the delays, so a 20 ps delay's 1.99 ps is 2.985 ps on a 30 ps slew, past its 2 ps
@pytest.mark.parametrize("fresh, change, below, counted", [
    (100 * PS, 4.99 * PS, True, "all 4 rows are marked"),          # 5 % of 100 ps
    (100 * PS, 5.01 * PS, False, "0 of its 4 rows are marked"),
    (20 * PS, 1.99 * PS, True, "2 of its 4 rows are marked"),      # the 2 ps floor, above 5 % of 20 ps
    (20 * PS, 2.01 * PS, False, "0 of its 4 rows are marked"),
    (100 * PS, -5.01 * PS, False, "0 of its 4 rows are marked"),
])
def test_change_against_the_table_accuracy(fresh, change, below, counted):
    fresh_tables, aged_tables = single(fresh, fresh + change)
    text = render({FRESH: fresh_tables, AGED: aged_tables})
    marked = [row.endswith("| below the table accuracy |") for row in rows(text, 4) if "| delay |" in row]
    assert marked == [below, below]
    assert counted in text


def test_one_point_past_the_accuracy_unmarks_a_row_whose_largest_change_is_below():
    # 5 ps on 200 ps is within 10 ps, and 3 ps on 40 ps is past its 2 ps
    values = {(0.1, 0.01): 200 * PS, (0.1, 0.04): 40 * PS}
    aged = {point: value + (5 * PS if value > 100 * PS else 3 * PS) for point, value in values.items()}
    largest = report.largest_change([(s, l, values[s, l], aged[s, l]) for s, l in values])
    assert largest["change"] == pytest.approx(5 * PS)
    assert not largest["below"]


def test_default_shifts_below_the_accuracy_are_said_so():
    text = render({FRESH: single(100 * PS, 100.2 * PS)[0], AGED: single(100 * PS, 100.2 * PS)[1]})
    assert "since the default mission's shifts of section 3 change no point by as much as that accuracy" in text


# ---------------------------------------------------------------------------
# Absent fresh twin
# ---------------------------------------------------------------------------

def test_absent_fresh_twin_takes_the_twin_decks():
    records = [twin(fresh=100 * PS, aged=101.5 * PS, slew=0.1), twin(fresh=100 * PS, aged=100.4 * PS, slew=0.2),
               twin(fresh=100 * PS, aged=120 * PS, reference=120 * PS, slew=0.3, mission="harsh")]
    text = render({AGED: single(100 * PS, 100 * PS)[1]}, records)

    assert "No fresh tables of tt_n40C_1v80 were built" in text
    delay = next(line for line in rows(text, 4) if "| A-X | fall | delay |" in line)
    assert "| +1.500 | +1.50 % | 0.1 | 0.01 | twin decks | below the table accuracy |" in delay
    assert not any("| tables |" in line for line in rows(text, 4))


def test_absent_fresh_twin_without_twin_decks_fails():
    records = [twin(corner=OTHER)]
    tables = {AGED: single(100 * PS, 100 * PS)[1], OTHER: single(100 * PS, 100 * PS)[1]}
    stress = stress_result()
    stress["shifts"]["default"]["tt_025C_1v80"] = stress["shifts"]["default"][FRESH]
    with pytest.raises(ReportError, match=f"{AGED} has neither fresh tables"):
        report.render_ageing(stress, twins(records), tables, "x", "abc")


# ---------------------------------------------------------------------------
# Checks of aged arcs and shifts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("inside, result", [(0.99, "pass"), (1.01, "miss")])
def test_never_faster_just_inside_and_past_its_bound(inside, result):
    record = twin(fresh=100 * PS, aged=(100 - 5 * inside) * PS, reference=(100 - 5 * inside) * PS)
    text = render(dict(zip((FRESH, AGED), single(100 * PS, 100 * PS))), [record])
    row = next(line for line in rows(text, 5) if "| A-X | fall | 1 |" in line)
    assert f"| {-100 * inside:+.0f} % (" in row
    assert row.endswith(f"| {result} |")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_twin_point_in_both_orders(order):
    # margins of +1 and +1.06 ps on a 5 ps bound, and shift differences of 0.02 ps on 0.098 ps and 0.06 on 0.1
    small = twin(aged=101 * PS, reference=100.98 * PS, slew=0.1)
    large = twin(aged=101.06 * PS, reference=101 * PS, slew=0.2)
    text = render(dict(zip((FRESH, AGED), single(100 * PS, 100 * PS))), [small, large][::order])
    row = next(line for line in rows(text, 5) if "| A-X | fall | 2 |" in line)
    assert "| +20 % (" in row
    assert row.endswith("| 60 % | 1.060 | 1.000 | pass |")


def test_mission_without_twin_decks_is_said_so():
    result = twins()
    result["missions"]["harsh"] = HARSH
    text = report.render_ageing(stress_result(), result, dict(zip((FRESH, AGED), single(100 * PS, 100 * PS))),
                                "x", "abc")
    assert "The twin decks ran no arc at the harsh mission of 10 years at 1e+08 Hz" in text

    result["records"][0]["mission"] = "harsh"
    with pytest.raises(ReportError, match="no record at the default mission"):
        report.render_ageing(stress_result(), result, dict(zip((FRESH, AGED), single(100 * PS, 100 * PS))), "x",
                             "abc")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_shift_in_both_orders(order):
    shifts = dict(list({"X1": 1.0e-3, "X2": 2.5e-3}.items())[::order])
    text = render(dict(zip((FRESH, AGED), single(100 * PS, 100 * PS))), shifts=shifts)
    assert f"| {AGED} | 2.5 | lpflow_inputiso1p_1 | X2 |" in text


def test_sections_name_the_run_and_share_the_stress_tables():
    text = render(dict(zip((FRESH, AGED), single(100 * PS, 100 * PS))))
    stress = report.render_stress(stress_result())

    assert "This report was written by `ucpathage ageing --set ci` at commit abc123." in text
    assert "| devices | NMOS only |" in text
    shared = lambda page: page[page.index("## 1 Assumptions"):page.index("## 3 ")]
    assert shared(text) == shared(stress)
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1 Assumptions", "## 2 Kit data", "## 3 Shifts", "## 4 Aged against fresh tables",
        "## 5 Checks of aged arcs"]
    assert f"| {AGED} | 0.01 | 2 | lpflow_inputiso1p_1 A-X fall, 0.1 ns, 0.01 pF |" in text


def test_stress_report_lists_each_transition_past_the_next_edge():
    text = report.render_stress(stress_result(window=45e-6, span=1 / 32768))
    assert [line for line in text.splitlines() if line.startswith("## ")][-2:] == [
        "## 5 Shifts at the default mission", "## 6 Transitions past the next edge"]
    section = text.split("## 6 Transitions past the next edge", 1)[1]
    assert f"| {FRESH} | lpflow_inputiso1p_1 | 0 | default | rise | 45 | 30.52 |" in section
    assert f"| {FRESH} | lpflow_inputiso1p_1 | 0 | default | fall | 45 | 30.52 |" in section


def test_cut_short_transitions_of_a_cycle_record_list_only_the_one_past_its_next_edge():
    # at 32768 Hz a share of 0.5 leaves 15.26 us to the next edge, which data_rise's 20 us window passes
    cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    shares = {"close_low": 0.5, "data_rise": 0.5, "open_rise": 1.0, "close_high": 0.5, "data_fall": 0.5,
              "open_fall": 1.0}
    entry = {label: {"window": 5e-9, "span": 5e-9} for label in shares}
    entry["data_rise"] = {"window": 20e-6, "span": 0.5 / 32768}
    record = {"cell": cell, "corner": FRESH, "vector": 1, "mission": "default", "devices": {"X1": entry},
              "cycle": [{"transition": label, "share": share} for label, share in shares.items()]}
    assert report.cut_short_transitions([record]) == [(FRESH, cell, 1, "default", "data_rise", 20e-6, 0.5 / 32768)]


def test_assumptions_give_the_latch_enable_vector_a_row():
    lines = report.render_stress(stress_result()).splitlines()
    row = next(line for line in lines if line.startswith("| enable vector of the latch |"))
    assert "SLEEP_B toggles at the mission's rate" in row
    assert "(design review DR-4)" in row


def test_stress_report_of_no_transition_past_the_next_edge_has_no_such_section():
    assert "past the next edge" not in report.render_stress(stress_result()).split("## 2 Kit data")[1]


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def drop_quantity(inputs):
    del inputs["tables"][AGED][f"{CELL}/A/X"]["tables_s"]["delay_fall"]


def garble_record(inputs):
    record = inputs["twins"]["records"][0]
    record["never_fastr"] = record.pop("never_faster")


def false_verdict(inputs):
    inputs["twins"]["records"][0]["never_faster"]["delay"]["passed"] = False


@pytest.mark.parametrize("change, named", [
    (lambda inputs: inputs["stress"]["records"].clear(), "no record"),
    (lambda inputs: inputs["stress"].pop("shifts"), "'shifts'"),
    (lambda inputs: inputs["stress"]["shifts"]["default"].pop(FRESH), "shift at tt_n40C_1v80"),
    (lambda inputs: inputs["twins"].pop("floors"), "'floors'"),
    (lambda inputs: inputs["twins"]["floors"].clear(), "no floor"),
    (lambda inputs: inputs["twins"]["records"].clear(), "no record"),
    (lambda inputs: inputs["tables"].pop(AGED), f"{AGED} of the twins result has no tables"),
    (lambda inputs: inputs["tables"][FRESH].clear(), "no fresh tables at tt_n40C_1v80"),
    (drop_quantity, "'delay_fall'"),
    (garble_record, "'never_faster'"),
    (false_verdict, "never-faster delay check"),
])
def test_missing_or_garbled_input_fails(change, named):
    inputs = {"stress": stress_result(), "twins": twins(),
              "tables": copy.deepcopy(dict(zip((FRESH, AGED), single(100 * PS, 101 * PS))))}
    change(inputs)
    with pytest.raises(ReportError, match=named):
        report.render_ageing(inputs["stress"], inputs["twins"], inputs["tables"], "x", "abc")


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def test_plots_write_one_png_for_each_aged_corner(tmp_path):
    fresh, aged = single(100 * PS, 101 * PS)
    tables = {FRESH: fresh, AGED: aged, OTHER: aged, "tt_025C_0v60": fresh}
    records = [twin(), twin(corner=OTHER, slew=0.1), twin(corner=OTHER, slew=0.3)]

    written = report.ageing_plots(tables, twins(records), tmp_path / "plots")

    assert written == [tmp_path / "plots" / f"ageing_{corner}.png" for corner in (AGED, OTHER)]
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == sorted(path.name for path in written)
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
