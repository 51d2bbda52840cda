# ---------------------------------------------------------------------------
# test_unseen.py    the unseen-point list and its worst figure
# ---------------------------------------------------------------------------

import itertools
import math

import pytest

from conftest import CASES, PREFIX
from ucpathage import unseen
from ucpathage.characterise import combinational_arcs
from ucpathage.unseen import Point, UnseenError

POINTS = CASES / "unseen_points.toml"


@pytest.fixture(scope="module")
def points():
    return unseen.load_points(POINTS)


# ---------------------------------------------------------------------------
# The list
# ---------------------------------------------------------------------------

def test_list_covers_every_arc_supply_and_temperature(points, specs):
    arcs = {(cell, arc.related) for cell, spec in specs.items() if "latch" not in spec
            for arc in combinational_arcs(spec)}
    assert len(arcs) == 8
    found = {(p.cell, p.related, p.supply, p.temperature) for p in points}
    assert found == {(cell, related, supply, temperature) for (cell, related), supply, temperature
                     in itertools.product(arcs, [0.66, 0.83, 1.80], [-40.0, 25.0, 125.0])}


def test_ci_subset_is_thirty_points_at_ci_temperatures(points):
    chosen = [p for p in points if p.ci]
    assert len(chosen) == 30
    assert {p.temperature for p in chosen} == {-40.0, 25.0}
    assert {p.supply for p in chosen} == {0.66, 0.83, 1.80}


def test_points_lie_between_index_points(points, kit):
    for point in points:
        slews, loads = kit.index_grids(point.cell)[(point.related, "Y" if "clkinv" in point.cell else "X")]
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
