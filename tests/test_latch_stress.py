# ---------------------------------------------------------------------------
# test_latch_stress.py    the latch's enable vector over one cycle
# ---------------------------------------------------------------------------

import json
from dataclasses import replace

import numpy as np
import pytest

from conftest import PREFIX, THRESHOLDS
from ucpathage import ageing, latch_stress, stress, twins
from ucpathage.characterise import Corner, load_cells
from ucpathage.latch_stress import CYCLE, LatchStressError

LATCH = PREFIX + "lpflow_inputisolatch_1"
HALF = 1e-6
MISSION = stress.Mission(years=10, toggle_rate=32768, input_slew=2e-9, stress_load="fo4", samples=100,
                         seed=20261219)


@pytest.fixture(scope="module")
def vector():
    return ageing.stress_vectors(load_cells()[LATCH])[0][1]


def make_case(kit, vector, half_period=HALF):
    subcircuit = kit.subcircuit(LATCH)
    nmos = [d for d in subcircuit.transistors if d.is_nmos]
    return latch_stress.Case(vector, Corner.parse("tt_025C_1v80"), 2.0, 0.005, "/kit/latch.spice", subcircuit.ports,
                             "D", nmos, {d.name: (4.148e-9, 1.5e-7) for d in nmos}, ("* models",), dict(THRESHOLDS),
                             "stress", half_period, active=4e-9)


# ---------------------------------------------------------------------------
# Cycle and deck
# ---------------------------------------------------------------------------

def test_cycle_holds_two_openings_and_four_half_periods():
    assert [t.label for t in CYCLE] == ["close_low", "data_rise", "open_rise", "close_high", "data_fall", "open_fall"]
    assert sum(t.share for t in CYCLE) == 4.0
    assert [t.q_after for t in CYCLE if t.enable and t.rises] == [1, 0]


def test_edges_start_as_far_apart_as_the_mission_puts_them(kit, vector):
    case = make_case(kit, vector)

    # a 2 ns slew between 20 and 80 % is a 3.333 ns ramp, led by a tenth of it
    lead = 2e-9 / 0.6 / 10
    assert case.lead == pytest.approx(lead, rel=1e-12)
    assert [case.start(n) for n in range(7)] == pytest.approx(
        [lead + HALF * t for t in (0, 0.5, 1.0, 2.0, 2.5, 3.0, 4.0)], rel=1e-12, abs=0)
    assert case.stop == pytest.approx(4 * HALF + 2 * lead, rel=1e-12)
    assert case.step == pytest.approx(0.5 * HALF / ageing.STRESS_STEPS, rel=1e-12)


def pwl_points(text):
    words = " ".join(line.removeprefix("+ ") for line in text.splitlines()[1:-1]).split()
    return [(float(at), float(level)) for at, level in zip(words[0::2], words[1::2])]


@pytest.mark.parametrize("enable", [True, False], ids=["enable", "data"])
def test_sources_move_at_their_own_transitions(kit, vector, enable):
    case = make_case(kit, vector)
    points = pwl_points(latch_stress.source_pwl(case, enable))
    ramp = 2e-9 / 0.6
    starts = [(case.start(n), t.rises) for n, t in enumerate(CYCLE) if t.enable == enable]

    # each edge is a straight ramp from its start, four points of the 0, 20, 80 and 100 % levels
    assert points[0] == (0.0, 1.8 if enable else 0.0)
    expected = []
    for start, rises in starts:
        levels = (0.0, 0.2, 0.8, 1.0) if rises else (1.0, 0.8, 0.2, 0.0)
        expected += [(start + ramp * share, 1.8 * level) for share, level in zip((0.0, 0.2, 0.8, 1.0), levels)]
    assert [at for at, _ in points[1:]] == pytest.approx([at for at, _ in expected], rel=1e-9, abs=0)
    assert [level for _, level in points[1:]] == pytest.approx([level for _, level in expected], abs=1e-9)


def test_deck_integrates_each_transition_up_to_the_next_edge(kit, vector):
    case = make_case(kit, vector)
    lines = latch_stress.deck_text(case, True).splitlines()
    integrals = [line for line in lines if line.startswith("meas tran integral_open_rise_x12 ")]
    statics = [line for line in lines if line.startswith("meas tran static_open_rise_x12 ")]
    assert integrals == [f"meas tran integral_open_rise_x12 integ rate_x12 from={case.start(2):.9e} "
                         f"to={case.start(3):.9e}"]
    assert statics == [f"meas tran static_open_rise_x12 find rate_x12 at={case.start(3) - case.lead:.9e}"]
    assert "set numdgt=15" in lines
    assert not any(line.startswith("Vgrid") for line in latch_stress.deck_text(case, False).splitlines())


# ---------------------------------------------------------------------------
# States and measurement
# ---------------------------------------------------------------------------

def cycle_waves(case, q_levels=None, points=40001):
    """Waveforms of a cycle whose inputs ramp over 3.333 ns and whose Q takes each rail a fifth of its gap on."""
    times = np.linspace(0.0, case.stop, points)
    levels = q_levels or [t.q_after for t in CYCLE]
    out = np.zeros_like(times)
    enable = np.full_like(times, 1.8)
    data = np.zeros_like(times)
    before = 0
    for number, (transition, level) in enumerate(zip(CYCLE, levels)):
        start, gap = case.start(number), case.gap(number)
        inside = (times >= start) & (times < case.start(number + 1))
        out[inside] = np.where(times[inside] < start + 0.2 * gap, 1.8 * before, 1.8 * level)
        target = enable if transition.enable else data
        moving = times >= start
        travelled = np.clip((times[moving] - start) / (2e-9 / 0.6), 0.0, 1.0)
        target[moving] = 1.8 * (travelled if transition.rises else 1.0 - travelled)
        before = level
    out[times >= case.start(len(CYCLE))] = 1.8 * before
    return {"time": times, "v(enable)": enable, "v(data)": data, "v(out)": out, "i(venable)": np.zeros_like(times)}


def test_states_of_a_cycle_that_holds_them_pass(kit, vector):
    case = make_case(kit, vector)
    latch_stress.check_states(case, cycle_waves(case))


def test_opening_that_does_not_move_q_fails(kit, vector):
    case = make_case(kit, vector)
    with pytest.raises(LatchStressError, match="Q is at 0.000 V at the end of open_rise, not within 1 % of 1.8 V"):
        latch_stress.check_states(case, cycle_waves(case, [0, 0, 0, 0, 0, 0]))


def test_q_that_does_not_start_low_fails(kit, vector):
    case = make_case(kit, vector)
    waves = cycle_waves(case)
    waves["v(out)"][waves["time"] < case.start(0)] = 0.5
    with pytest.raises(LatchStressError, match="Q starts at 0.500 V, not at 0 V"):
        latch_stress.check_states(case, waves)


def test_q_just_outside_its_rail_before_the_next_edge_fails(kit, vector):
    case = make_case(kit, vector)
    waves = cycle_waves(case)
    late = (waves["time"] > case.start(3) - 2 * case.lead) & (waves["time"] < case.start(3))
    waves["v(out)"][late] = 1.8 * (1 - 0.0101)
    with pytest.raises(LatchStressError, match="end of open_rise"):
        latch_stress.check_states(case, waves)

    waves["v(out)"][late] = 1.8 * (1 - 0.0099)
    latch_stress.check_states(case, waves)


def test_waveforms_without_the_enable_current_fail(kit, vector):
    case = make_case(kit, vector)
    waves = cycle_waves(case)
    del waves["i(venable)"]
    with pytest.raises(LatchStressError, match=r"no column i\(venable\)"):
        latch_stress.check_states(case, waves)


@pytest.mark.parametrize("larger", ["open_fall", "close_high"])
def test_pin_capacitance_is_the_larger_charge_in_both_orders(kit, vector, larger):
    case = replace(make_case(kit, vector), active=0.1 * HALF)
    waves = cycle_waves(case)
    times = waves["time"]

    # square pulses of charge over the first 10 ns of each enable edge, 1.8 fC and 3.6 fC
    current = np.zeros_like(times)
    for number, transition in enumerate(CYCLE):
        if transition.enable:
            charge = (3.6e-15 if transition.label == larger else 1.8e-15) * (-1 if transition.rises else 1)
            inside = (times >= case.start(number)) & (times < case.start(number) + 10e-9)
            current[inside] = charge / 10e-9
    waves["i(venable)"] = current

    found = latch_stress.measured(case, waves)
    assert found["capacitance"] == pytest.approx(2e-15, rel=2e-3)


# ---------------------------------------------------------------------------
# One cycle in ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_stress")
    netlist = folder / f"{LATCH}.spice"
    netlist.write_text(kit.subcircuit(LATCH).text)
    ageing.ngspice.start_worker(folder / "run")
    vector = ageing.stress_vectors(load_cells()[LATCH])[0][1]
    found = ageing.stress_case((vector, "tt_025C_1v80", 2.0, str(netlist), 1 / 32768))
    return json.loads(json.dumps(found)) | {"mission": "default"}


@pytest.mark.ngspice
def test_cycle_integrals_agree_with_ngspice(record):
    assert ageing.misses([record], {"stress": 1.0, "ngspice": 1.0}) == []
    assert [step["transition"] for step in record["cycle"]] == [t.label for t in CYCLE]
    assert sorted(record["devices"]) == ["X10", "X11", "X12", "X13", "X2", "X4", "X5", "X6"]


@pytest.mark.ngspice
def test_enable_inverter_ages_most_as_it_discharges(record):
    # X12 pulls the enable inverter's output down at each opening
    entry = record["devices"]["X12"]
    largest = max((entry[t.label]["stress"], t.label) for t in CYCLE)
    assert largest[1] in ("open_rise", "open_fall")


@pytest.mark.ngspice
def test_shift_of_the_cycle_matches_the_reference_computed_apart(record):
    result = {"missions": {"default": MISSION.__dict__}, "reference": {"ngspice": 0.0594}, "records": [record]}
    constant = stress.calibrate(0.0594)
    ours = ageing.device_shifts(record, constant, MISSION)
    theirs = twins.reference_shifts(result, "tt_025C_1v80", LATCH, "default")
    assert ours["X12"] > 1e-4
    for name, value in ours.items():
        assert value == pytest.approx(theirs[name], rel=0.006, abs=1e-7)
