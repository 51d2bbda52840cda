# ---------------------------------------------------------------------------
# test_unseen.py    the unseen-point list and its worst figure
# ---------------------------------------------------------------------------

import itertools
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, PREFIX
from ucpathage import characterise, unseen
from ucpathage.characterise import EDGES, CharacteriseError, delay_arcs
from ucpathage.unseen import Point, UnseenError

POINTS = CASES / "unseen_points.toml"
LATCH = PREFIX + "lpflow_inputisolatch_1"


@pytest.fixture(scope="module")
def points():
    return unseen.load_points(POINTS)


# ---------------------------------------------------------------------------
# The list
# ---------------------------------------------------------------------------

def output_pins(specs):
    return {(cell, arc.related): arc.pin for cell, spec in specs.items() for arc in delay_arcs(spec)}


def test_list_covers_every_arc_supply_and_temperature(points, specs):
    arcs = set(output_pins(specs))
    assert len(arcs) == 10
    assert {(LATCH, "D"), (LATCH, "SLEEP_B")} <= arcs
    found = [(p.cell, p.related, p.supply, p.temperature) for p in points]
    assert len(found) == len(set(found)) == 90
    assert set(found) == {(cell, related, supply, temperature) for (cell, related), supply, temperature
                          in itertools.product(arcs, [0.66, 0.83, 1.80], [-40.0, 25.0, 125.0])}


def test_ci_subset_is_thirty_four_points_at_ci_temperatures(points):
    chosen = [p for p in points if p.ci]
    assert len(chosen) == 34
    assert {p.temperature for p in chosen} == {-40.0, 25.0}
    assert {p.supply for p in chosen} == {0.66, 0.83, 1.80}

    # both latch arcs at 0.66 V and -40 C and at 1.80 V and 25 C
    assert sorted((p.related, p.supply, p.temperature) for p in chosen if p.cell == LATCH) == [
        ("D", 0.66, -40.0), ("D", 1.80, 25.0), ("SLEEP_B", 0.66, -40.0), ("SLEEP_B", 1.80, 25.0)]


def test_points_lie_between_index_points(points, kit, specs):
    pins = output_pins(specs)
    for point in points:
        slews, loads = kit.index_grids(point.cell)[(point.related, pins[(point.cell, point.related)])]
        for value, index in ((point.slew, slews), (point.load, loads)):
            assert index[0] < value < index[-1], point.label
            assert min(abs(value - node) for node in index) > 1e-3 * value, point.label

            # refinement adds arithmetic midpoints, which a geometric mean misses
            below = max(node for node in index if node < value)
            above = min(node for node in index if node > value)
            assert abs(value - (below + above) / 2) > 1e-3 * value, point.label
            assert value == pytest.approx(math.sqrt(below * above), rel=1e-4, abs=0), point.label


@pytest.mark.parametrize("supply, temperature, name", [
    (0.66, -40.0, "tt_n40C_0v66"),
    (0.83, 25.0,  "tt_025C_0v83"),
    (1.80, 125.0, "tt_125C_1v80"),
])
def test_point_corner_names(supply, temperature, name):
    point = Point(PREFIX + "lpflow_clkinvkapwr_8", "A", supply, temperature, 0.1, 0.01, False)
    assert point.corner.name == name
    assert point.corner.vdd == pytest.approx(supply, rel=1e-12, abs=0)
    assert point.corner.temp == temperature


@pytest.mark.parametrize("text, match", [
    ("[[point]]\ncell = 'x'\n", "related"),
    ("[[point\n", "unseen points"),
    ("[[point]]\ncell = 'c'\nrelated = 'A'\nsupply = 0.66\ntemperature = 25\nslew = 0.1\nload = -0.01\nci = true\n",
     "positive"),
    ("[[point]]\ncell = 'c'\nrelated = 'A'\nsupply = 'low'\ntemperature = 25\nslew = 0.1\nload = 0.01\nci = true\n",
     "unseen points"),
])
def test_garbled_list_fails(tmp_path, text, match):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(UnseenError, match=match):
        unseen.load_points(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(UnseenError):
        unseen.load_points(tmp_path / "absent.toml")


# ---------------------------------------------------------------------------
# Worst figure
# ---------------------------------------------------------------------------

def record(label, shares):
    return {"label": label, "errors": {name: {"ngspice": 1e-10, "solver": 1e-10, "error": 0.0, "share": share}
                                       for name, share in zip(unseen.QUANTITIES, shares)}}


def test_worst_picks_the_largest_share_in_both_orders():
    small = record("small", [0.1, 0.2, 0.3, 0.4])
    large = record("large", [0.1, 0.9, 0.3, 0.4])
    for records in ([small, large], [large, small]):
        top, name = unseen.worst(records)
        assert (top["label"], name) == ("large", "delay_fall")


def test_worst_of_nothing_fails():
    with pytest.raises(UnseenError):
        unseen.worst([])
    with pytest.raises(UnseenError):
        unseen.worst([{"label": "x", "errors": {}, "failure": "solver: no table"}])


def test_worst_passes_over_points_not_judged():
    judged = record("judged", [0.1, 0.2, 0.3, 0.4])
    failure = {"label": "failed", "errors": {}, "failure": "ngspice: not settled"}
    for records in ([judged, failure], [failure, judged]):
        assert unseen.worst(records)[0]["label"] == "judged"


# ---------------------------------------------------------------------------
# Both edges in the solver
# ---------------------------------------------------------------------------

NS = 1e-9
EDGE_NAMES = {True: "rising", False: "falling"}
NEWTON_ITERATIONS = {True: 40, False: 25}
ROWS = {kind: SimpleNamespace(arc=SimpleNamespace(sequenced=kind == "latch")) for kind in ("row", "latch")}

# the solver's run and the measurement of each kind of row
ENGINES = {"row": ("arc_waveforms", "measure_edge"), "latch": ("opening_waveforms", "measure_opening")}


def solver_stand_ins(monkeypatch, unsettled=()):
    """Solver runs in place of the tables, and edges that settle except the (member, rising) pairs listed.

    Each call is kept with the kind of row that its run and its measurement were made for.
    """
    calls = []
    for kind, (waveforms_name, measure_name) in ENGINES.items():
        def waveforms(row, rising, hold, kit, devices, geometries, shifts, batch, steps, kind=kind):
            calls.append((kind, rising, hold, batch, steps))
            run = SimpleNamespace(newton_iterations=NEWTON_ITERATIONS[rising])
            return [(kind, member, rising) for member in range(batch)], run

        def measure(waveform, row, rising, hold, kind=kind):
            made_for, member, _ = waveform
            assert made_for == kind
            if (member, rising) in unsettled:
                return None
            return {f"hold_{EDGE_NAMES[rising]}": hold, f"member_{EDGE_NAMES[rising]}": member}

        monkeypatch.setattr(unseen.solver, waveforms_name, waveforms)
        monkeypatch.setattr(characterise, measure_name, measure)
    return calls


@pytest.mark.parametrize("kind", ["row", "latch"])
def test_solver_point_merges_both_edges_of_each_member(monkeypatch, kind):
    calls = solver_stand_ins(monkeypatch)

    results, iterations = unseen.solver_point(ROWS[kind], (1 * NS, 3 * NS), None, None, None, batch=2, steps=500)

    assert calls == [(kind, True, 1 * NS, 2, 500), (kind, False, 3 * NS, 2, 500)]
    assert results == [{"hold_rising": 1 * NS, "member_rising": member, "hold_falling": 3 * NS,
                        "member_falling": member} for member in range(2)]
    assert iterations == 65


@pytest.mark.parametrize("kind", ["row", "latch"])
@pytest.mark.parametrize("rising", EDGES)
def test_solver_point_member_unsettled_on_one_edge(monkeypatch, kind, rising):
    solver_stand_ins(monkeypatch, unsettled={(1, rising)})

    results, _ = unseen.solver_point(ROWS[kind], (1 * NS, 3 * NS), None, None, None, batch=2)

    assert results[0] == {"hold_rising": 1 * NS, "member_rising": 0, "hold_falling": 3 * NS, "member_falling": 0}
    assert results[1] is None


@pytest.mark.parametrize("pair", [(1 * NS,), (1 * NS, 3 * NS, 5 * NS)])
def test_solver_point_without_a_hold_for_each_edge_fails(monkeypatch, pair):
    solver_stand_ins(monkeypatch)
    with pytest.raises((UnseenError, CharacteriseError)):
        unseen.solver_point(ROWS["row"], pair, None, None, None)


# ---------------------------------------------------------------------------
# Aged points
# ---------------------------------------------------------------------------

MAIN_AGED = ["tt_n40C_1v80_aged", "tt_n40C_0v60_aged", "tt_n40C_0v75_aged", "tt_n40C_0v90_aged",
             "tt_025C_0v60_aged", "tt_025C_1v80"]


def point_at(supply, temperature=-40.0, cell=PREFIX + "lpflow_clkinvkapwr_8"):
    return Point(cell, "A", supply, temperature, 0.05, 0.01, True)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("supply, expected", [
    (0.66, "tt_n40C_0v60_aged"), (0.83, "tt_n40C_0v90_aged"), (0.80, "tt_n40C_0v75_aged"),
    (1.80, "tt_n40C_1v80_aged"), (0.675, "tt_n40C_0v60_aged"), (1.40, "tt_n40C_1v80_aged")])
def test_nearest_aged_corner_in_both_orders(order, supply, expected):
    assert unseen.nearest_aged_corner(point_at(supply), MAIN_AGED[::order]) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_aged_corner_keeps_to_the_temperature_first(order):
    assert unseen.nearest_aged_corner(point_at(1.80, 25.0), MAIN_AGED[::order]) == "tt_025C_0v60_aged"
    assert unseen.nearest_aged_corner(point_at(0.66, 125.0), MAIN_AGED[::order]) == "tt_025C_0v60_aged"

    # 82.5 C lies as far from 25 C as from 140 C, and the colder corner is taken
    tie = ["tt_140C_0v60_aged", "tt_025C_0v90_aged"][::order]
    assert unseen.nearest_aged_corner(point_at(0.60, 82.5), tie) == "tt_025C_0v90_aged"


def test_ci_points_take_the_one_aged_corner_of_the_set(points):
    corners = ["tt_025C_1v80", "tt_n40C_1v80_aged", "tt_n40C_0v60"]
    assert {unseen.nearest_aged_corner(point, corners) for point in points if point.ci} == {"tt_n40C_1v80_aged"}


def test_a_set_without_an_aged_corner_fails():
    with pytest.raises(UnseenError, match="no aged corner among tt_025C_1v80, tt_n40C_0v60"):
        unseen.nearest_aged_corner(point_at(1.80, 25.0), ["tt_025C_1v80", "tt_n40C_0v60"])


@pytest.fixture
def enable_vector_not_built(monkeypatch):
    """The cells with the latch's enable vector under a data rule that the stress run does not build."""
    specs = unseen.load_cells()
    entry = {"toggle": "SLEEP_B", "levels": {}, "data": "equal to Q before each opening"}
    changed = {**specs, LATCH: dict(specs[LATCH], stress=[specs[LATCH]["stress"][0], entry])}
    monkeypatch.setattr(unseen, "load_cells", lambda: changed)


def test_latch_points_take_the_aged_runs(tmp_path):
    point = Point(LATCH, "SLEEP_B", 0.66, -40.0, 0.05, 0.01, True)
    default, harsh = unseen.aged_points(point, ["tt_n40C_1v80_aged"], tmp_path)
    assert (default.mission, harsh.mission) == ("default", "harsh")
    assert unseen.fresh_only(point) == ""


@pytest.mark.parametrize("supply, temperature", [(0.66, -40.0), (1.80, 25.0)])
def test_points_of_a_cell_with_a_vector_not_built_run_fresh_only(tmp_path, enable_vector_not_built, supply,
                                                                  temperature):
    point = Point(LATCH, "SLEEP_B", supply, temperature, 0.05, 0.01, True)
    assert unseen.aged_points(point, ["tt_n40C_1v80_aged"], tmp_path) == ()
    assert unseen.fresh_only(point) == f"{LATCH} has no aged netlist, since a stress vector of it is not built yet"
    assert unseen.fresh_only(point_at(supply, temperature)) == ""


def test_aged_points_take_the_default_and_the_harsh_netlists(tmp_path):
    point = point_at(0.66)
    default, harsh = unseen.aged_points(point, ["tt_n40C_1v80_aged"], tmp_path)
    assert (default.mission, default.corner) == ("default", "tt_n40C_1v80_aged")
    assert default.netlist == str(tmp_path / "netlists" / "tt_n40C_1v80_aged" / f"{point.cell}.spice")
    assert (harsh.mission, harsh.corner) == ("harsh", "tt_n40C_1v80_aged")
    assert harsh.netlist == str(tmp_path / "harsh" / "netlists" / "tt_n40C_1v80_aged" / f"{point.cell}.spice")
    assert harsh.label == f"{point.label}, harsh shifts of tt_n40C_1v80_aged"

    main = ["tt_125C_0v90_aged", "tt_125C_1v80_aged", "tt_n40C_1v80_aged"]
    warm = unseen.aged_points(point_at(0.83, 125.0), main, tmp_path)
    assert [entry.corner for entry in warm] == ["tt_125C_0v90_aged", "tt_125C_1v80_aged"]


# ---------------------------------------------------------------------------
# A point with its aged runs
# ---------------------------------------------------------------------------

def group_stand_ins(monkeypatch, holds=None, solver_error=None):
    """ngspice and the solver in place of their runs; holds maps a run's name to the pair it settles at."""
    holds = holds or {}
    runs, batches = [], []

    def reference_run(kit, point, run, first, name):
        runs.append((name, dict(run.shifts), first))
        run.pair = holds.get(name, (2 * NS, 4 * NS))
        run.reference = {quantity: 1e-10 for quantity in unseen.QUANTITIES}
        run.ngspice_seconds = 1.0
        run.row = "row"

    def solver_point(row, pair, kit, device_set, index, shifts, batch):
        if solver_error:
            raise unseen.solver.SolverError(solver_error)
        batches.append((pair, {name: list(values) for name, values in (shifts or {}).items()}, batch))
        return [{quantity: 1.01e-10 for quantity in unseen.QUANTITIES} for _ in range(batch)], 7

    monkeypatch.setattr(unseen, "reference_run", reference_run)
    monkeypatch.setattr(unseen, "solver_point", solver_point)
    monkeypatch.setattr(unseen, "_device_set", lambda kit, temperature, cache, supplies: (None, None))
    monkeypatch.setattr(unseen, "Kit", lambda: SimpleNamespace(subcircuit=lambda cell: None))
    return runs, batches


def aged_group(tmp_path, monkeypatch, shifts):
    netlists = {}
    for mission, values in zip(unseen.MISSIONS, shifts):
        netlists[mission] = tmp_path / f"{mission}.spice"
        netlists[mission].write_text(mission)
    monkeypatch.setattr("ucpathage.ageing.read_aged_netlist",
                        lambda path, subcircuit: dict(shifts[unseen.MISSIONS.index(Path(path).stem)]))
    point = point_at(0.66)
    return unseen.Group(point, tuple(unseen.AgedPoint(point, mission, "tt_n40C_1v80_aged", str(netlists[mission]))
                                     for mission in unseen.MISSIONS))


@pytest.mark.parametrize("shifts", [({"X1": 0.0231, "X2": 0.0004}, {"X1": 0.0004}),
                                    ({"X1": 0.0004}, {"X1": 0.0004, "X2": 0.0231})],
                         ids=["larger_first", "larger_last"])
def test_a_point_and_its_aged_runs_share_one_batch(tmp_path, monkeypatch, shifts):
    runs, batches = group_stand_ins(monkeypatch)
    fresh, default, harsh = unseen.run_group(aged_group(tmp_path, monkeypatch, shifts), tmp_path, [1.8])

    # each aged run starts from the holds at which the fresh run settled
    settled = (2 * NS / unseen.HOLD_MARGIN, 4 * NS / unseen.HOLD_MARGIN)
    assert runs == [("fresh", {}, (unseen.FIRST_HOLD, unseen.FIRST_HOLD)), ("default", shifts[0], settled),
                    ("harsh", shifts[1], settled)]
    assert batches == [((2 * NS, 4 * NS), {name: [0.0, shifts[0].get(name, 0.0), shifts[1].get(name, 0.0)]
                                           for name in ("X1", "X2")}, 3)]
    assert [record.get("mission") for record in (fresh, default, harsh)] == [None, "default", "harsh"]
    assert [record["batch"] for record in (fresh, default, harsh)] == [3, 3, 3]
    assert default["largest_shift"] == max(shifts[0].values())
    assert harsh["largest_shift"] == max(shifts[1].values())
    assert fresh["errors"]["delay_rise"]["error"] == pytest.approx(1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("odd", ["default", "harsh"])
def test_runs_that_settle_at_other_holds_run_apart(tmp_path, monkeypatch, odd):
    runs, batches = group_stand_ins(monkeypatch, holds={odd: (2 * NS, 8 * NS)})
    records = unseen.run_group(aged_group(tmp_path, monkeypatch, ({"X1": 0.01}, {"X1": 0.02})), tmp_path, [1.8])
    assert sorted((pair, batch) for pair, _, batch in batches) == [((2 * NS, 4 * NS), 2), ((2 * NS, 8 * NS), 1)]
    assert [record["holds"] for record in records] == [[2 * NS, 8 * NS] if name == odd else [2 * NS, 4 * NS]
                                                         for name in ("fresh", *unseen.MISSIONS)]


@pytest.mark.parametrize("text", [None, "* not the writer's text\n"], ids=["missing", "garbled"])
def test_aged_point_whose_netlist_does_not_read_is_a_miss(kit, tmp_path, monkeypatch, text):
    path = tmp_path / "aged.spice"
    if text is not None:
        path.write_text(text)
    runs, batches = group_stand_ins(monkeypatch)
    monkeypatch.setattr(unseen, "Kit", lambda: kit)
    point = point_at(0.66)
    aged = unseen.AgedPoint(point, "harsh", "tt_n40C_1v80_aged", str(path))
    fresh, record = unseen.run_group(unseen.Group(point, (aged,)), tmp_path, [1.8])
    assert record["failure"].startswith("aged netlist: sky130_fd_sc_hd__lpflow_clkinvkapwr_8: ")
    assert (record["mission"], record["aged_corner"], record["errors"]) == ("harsh", "tt_n40C_1v80_aged", {})
    assert record["label"] == aged.label
    assert [batch for _, _, batch in batches] == [1]
    assert not fresh.get("failure")


def test_point_of_a_cell_with_a_vector_not_built_says_it_runs_fresh_only(tmp_path, monkeypatch,
                                                                         enable_vector_not_built):
    runs, batches = group_stand_ins(monkeypatch)
    point = Point(LATCH, "D", 0.66, -40.0, 0.05, 0.01, True)
    [record] = unseen.run_group(unseen.Group(point), tmp_path, [1.8])
    assert [name for name, _, _ in runs] == ["fresh"]
    assert [batch for _, _, batch in batches] == [1]
    assert record["fresh_only"] == unseen.fresh_only(point)
    assert not record.get("failure")

    logged = []

    def in_pool(function, items, jobs, folder):
        for position, item in enumerate(items):
            yield position, function(item)

    monkeypatch.setattr(unseen.ngspice, "in_pool", in_pool)
    unseen.run_groups([unseen.Group(point), unseen.Group(point_at(0.66))], tmp_path, tmp_path, 1, [1.8],
                      log=logged.append)
    assert f"unseen: {point.label} runs fresh only; {unseen.fresh_only(point)}" in logged
    assert sum("fresh only" in line for line in logged) == 1


def test_solver_failure_fails_every_run_of_its_batch(tmp_path, monkeypatch):
    group_stand_ins(monkeypatch, solver_error="a device left its table")
    records = unseen.run_group(aged_group(tmp_path, monkeypatch, ({"X1": 0.01}, {"X1": 0.02})), tmp_path, [1.8])
    assert [record["failure"] for record in records] == ["solver: a device left its table"] * 3


def test_groups_run_by_temperature_and_come_back_in_order(tmp_path, monkeypatch):
    temperatures = [25.0, -40.0, 25.0, -40.0]
    groups = [unseen.Group(point_at(0.66, temperature, PREFIX + f"cell{number}"))
              for number, temperature in enumerate(temperatures)]
    started = []

    def in_pool(function, items, jobs, folder):
        for position, item in enumerate(items):
            started.append(item.point.temperature)
            yield position, [{"label": item.point.cell, "errors": {}, "failure": "stand-in"}]

    monkeypatch.setattr(unseen.ngspice, "in_pool", in_pool)
    fresh, aged = unseen.run_groups(groups, tmp_path, tmp_path, 2, [1.8], log=lambda text: None)
    assert started == [-40.0, -40.0, 25.0, 25.0]
    assert [record["label"] for record in fresh] == [PREFIX + f"cell{number}" for number in range(4)]
    assert aged == []


# ---------------------------------------------------------------------------
# Hold search
# ---------------------------------------------------------------------------

def search_stand_ins(monkeypatch, tmp_path, settles_at, kind="row"):
    """Decks whose output settles from the given doubling of each edge on; their runs are kept.

    Only the deck and the measurement of the row's kind stand in.
    """
    decks = []
    deck_name, measure_name = {"row": ("deck_text", "measure_edge"), "latch": ("opening_deck", "measure_opening")}[kind]
    monkeypatch.setattr(unseen.ngspice, "worker_folder", lambda: tmp_path)
    monkeypatch.setattr(unseen.characterise, deck_name, lambda runs: runs)
    monkeypatch.setattr(unseen.characterise, "run_output", lambda row, position: f"run{position}")

    def run(runs, folder, name, outputs):
        decks.append([(rising, round(math.log2(hold / NS))) for _, _, rising, hold in runs])
        for output, (_, _, rising, hold) in zip(outputs, runs):
            (tmp_path / output).write_text(f"{rising} {hold}")

    monkeypatch.setattr(unseen.ngspice, "run", run)
    monkeypatch.setattr(unseen.ngspice, "read_table", lambda path: Path(path).read_text().split())
    monkeypatch.setattr(unseen.characterise, measure_name, lambda data, row, rising, hold:
                        {} if math.log2(float(data[1]) / NS) >= settles_at[rising] - 1e-9 else None)
    return decks


def search_row(kind="row"):
    return SimpleNamespace(holds=[(NS, NS)], loads=[0.01], name="row",
                           arc=SimpleNamespace(key="cell/A-Y", sequenced=kind == "latch"))


ROW = search_row()


@pytest.mark.parametrize("settles_at", [{True: 17, False: 0}, {True: 0, False: 17}, {True: 12, False: 13},
                                        {True: 20, False: 5}, {True: 1, False: 3}])
def test_search_finds_the_first_doubling_that_settles(monkeypatch, tmp_path, settles_at):
    decks = search_stand_ins(monkeypatch, tmp_path, settles_at)
    holds = unseen.settled_holds(ROW)
    assert holds == (NS * 2 ** settles_at[True], NS * 2 ** settles_at[False])

    # never more decks than doubling one at a time, and for 17 doublings eight against eighteen
    assert len(decks) <= 1 + max(settles_at.values())
    if max(settles_at.values()) == 17:
        assert len(decks) == 8


@pytest.mark.parametrize("rising", EDGES)
def test_search_past_the_last_doubling_fails(monkeypatch, tmp_path, rising):
    search_stand_ins(monkeypatch, tmp_path, {rising: 21, not rising: 0})
    with pytest.raises(CharacteriseError, match="output not settled after 20 doublings of the hold"):
        unseen.settled_holds(ROW)


def test_latch_search_runs_opening_decks(monkeypatch, tmp_path):
    decks = search_stand_ins(monkeypatch, tmp_path, {True: 5, False: 2}, kind="latch")
    monkeypatch.setattr(unseen.characterise, "deck_text", None)
    monkeypatch.setattr(unseen.characterise, "measure_edge", None)
    assert unseen.settled_holds(search_row("latch")) == (NS * 2 ** 5, NS * 2 ** 2)
    assert decks


@pytest.mark.parametrize("related, data_pin, settle, holds", [("SLEEP_B", "D", 5 * NS, (5 * NS, 8 * NS)),
                                                           ("D", "", 0.0, (1 * NS, 8 * NS))])
def test_latch_search_starts_at_its_settling_time(kit, monkeypatch, tmp_path, related, data_pin, settle, holds):
    """A hold far below the settling time would step both settles of the sequence at its short window's step."""
    searched = []
    monkeypatch.setattr(unseen.ngspice, "worker_folder", lambda: tmp_path)
    monkeypatch.setattr(unseen, "settle_time", lambda kit, corner, thresholds: 5 * NS)
    monkeypatch.setattr(unseen, "settled_holds", lambda row: searched.append(row) or row.holds[0])
    monkeypatch.setattr(unseen.characterise, "simulate_row", lambda row, retries: [{"row": row}])

    run = unseen.Run("latch", {})
    unseen.reference_run(kit, Point(LATCH, related, 0.66, -40.0, 0.05, 0.01, True), run, (1 * NS, 8 * NS), "fresh")
    [row] = searched
    assert row.holds == [holds]
    assert (row.data_pin, row.settle) == (data_pin, settle)
    assert run.pair == tuple(unseen.HOLD_MARGIN * hold for hold in holds)
    assert run.reference["row"].steps == unseen.REFERENCE_STEPS
