# ---------------------------------------------------------------------------
# test_ageing.py    stress decks, second simulation and aged netlists
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from conftest import PREFIX, THRESHOLDS
from ucpathage import ageing, stress
from ucpathage.ageing import AgeingError
from ucpathage.characterise import Corner
from ucpathage.kit import netlist_text as kit_netlist_text

CLKINV_8 = PREFIX + "lpflow_clkinvkapwr_8"
LATCH = PREFIX + "lpflow_inputisolatch_1"
ISOBUFSRC_4 = PREFIX + "lpflow_isobufsrc_4"


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

def test_vectors_of_a_combinational_cell(specs):
    built, other = ageing.stress_vectors(specs[ISOBUFSRC_4])
    assert other == []
    assert [(v.arc.related, v.arc.pin, v.arc.sense, v.arc.sides) for v in built] == [
        ("A", "X", "positive_unate", ((("SLEEP", 0),),))]


def test_latch_vectors_are_both_built(specs):
    built, other = ageing.stress_vectors(specs[LATCH])
    assert other == []
    assert [(v.number, v.arc.related, v.arc.type, v.arc.sides) for v in built] == [
        (0, "D", "combinational", ((("SLEEP_B", 1),),)), (1, "SLEEP_B", "rising_edge", ((),))]
    assert ageing.unaged_cells(specs, [LATCH, CLKINV_8]) == []


@pytest.mark.parametrize("entry", [{"toggle": "SLEEP_B", "levels": {"D": 1}, "data": ageing.ENABLE_DATA},
                                   {"toggle": "D", "levels": {}, "data": ageing.ENABLE_DATA}],
                         ids=["with_a_level", "toggling_the_data"])
def test_enable_vector_that_fixes_a_level_or_toggles_the_data_fails(specs, entry):
    with pytest.raises(AgeingError, match="drives no rising_edge arc|toggles the enable SLEEP_B"):
        ageing.stress_vectors(dict(specs[LATCH], stress=[entry]))


def test_vector_of_another_data_rule_is_not_built(specs):
    entry = {"toggle": "SLEEP_B", "levels": {}, "data": "equal to Q before each opening"}
    built, other = ageing.stress_vectors(dict(specs[LATCH], stress=[specs[LATCH]["stress"][0], entry]))
    assert [v.number for v in built] == [0] and other == [(1, entry)]
    assert ageing.unaged_cells({LATCH: dict(specs[LATCH], stress=[entry])}, [LATCH]) == [LATCH]


def test_vector_of_a_pin_without_arc_fails(specs):
    spec = dict(specs[ISOBUFSRC_4], stress=[{"toggle": "X", "levels": {}}])
    with pytest.raises(AgeingError, match="drives no combinational arc"):
        ageing.stress_vectors(spec)


def test_cell_without_vectors_fails(specs):
    with pytest.raises(AgeingError, match="no stress vector"):
        ageing.stress_vectors(dict(specs[ISOBUFSRC_4], stress=[]))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def make_case(kit, specs, cell=CLKINV_8):
    vector = ageing.stress_vectors(specs[cell])[0][0]
    subcircuit = kit.subcircuit(cell)
    nmos = [d for d in subcircuit.transistors if d.is_nmos]
    return ageing.Case(vector, Corner.parse("tt_n40C_1v80"), 2.0, 0.072, (3e-9, 4e-9), "/kit/cell.spice",
                       subcircuit.ports, nmos, {d.name: (4.148e-9, 1.5e-7) for d in nmos}, ("* models",),
                       dict(THRESHOLDS), "stress", active=4e-9)


def test_deck_saves_device_vectors_after_every_reset(kit, specs):
    lines = ageing.deck_text(make_case(kit, specs)).splitlines()
    resets = [n for n, line in enumerate(lines) if line == "reset"]

    # a reset drops the save list, and the device vectors would then hold one value
    assert len(resets) == 4
    for n in resets:
        assert lines[n + 1] == "save all"
        assert lines[n + 2] == "save @m.xcell.x1.msky130_fd_pr__nfet_01v8[id] @m.xcell.x1.msky130_fd_pr__nfet_01v8[vdsat]"


def test_deck_takes_the_drain_as_the_higher_terminal(kit, specs):
    lines = ageing.deck_text(make_case(kit, specs)).splitlines()

    # X1 VGND A Y VNB names the grounded terminal first
    assert "let vds_rise_x1 = abs(v(vgnd) - v(out))" in lines
    assert "let field_rise_x1 = (vds_rise_x1 - @m.xcell.x1.msky130_fd_pr__nfet_01v8[vdsat]) / pinch_rise_x1" in lines
    assert any(line.startswith("meas tran integral_fall_x18 integ rate_fall_x18 from=") for line in lines)
    assert "print rate_low_x1" in lines and "print rate_high_x18" in lines


def test_integral_stops_at_the_next_edge(kit, specs):
    long = make_case(kit, specs)
    short = dataclasses.replace(long, half_period=2e-9)

    # the runs end at 5 and 6 ns and start their edges at 0.333 ns, as the test below works out
    for hold in long.holds:
        lead, until = long.until(hold)
        assert lead == pytest.approx(1 / 3 * 1e-9, rel=1e-9)
        assert short.until(hold) == (lead, lead + 2e-9)
        assert until > lead + 4e-9

    lines = [line for line in ageing.deck_text(short).splitlines() if line.startswith("meas tran integral_rise_x1 ")]
    assert lines == [f"meas tran integral_rise_x1 integ rate_rise_x1 from={1 / 3 * 1e-9:.9e} to={(1 / 3 + 2) * 1e-9:.9e}"]
    assert "tran 2.500000000e-12 5.000000000e-09 0 2.500000000e-12" in ageing.deck_text(short).splitlines()


def test_grid_sets_a_breakpoint_every_step_of_the_active_span():
    lines = ageing.grid_source(1e-9, 4e-9, points=10).splitlines()
    assert lines[0] == "Vgrid GRID 0 pwl(" and lines[-1] == "+ )"
    words = " ".join(line.removeprefix("+ ") for line in lines[1:-1]).split()
    times = [float(word) for word in words[0::2]]
    assert words[1::2] == ["0"] * 12
    assert times == pytest.approx([0.0] + [1e-9 + 0.4e-9 * number for number in range(11)], rel=1e-9, abs=0)


def test_grid_of_several_starts_stops_each_span_short_of_the_next():
    words = " ".join(line.removeprefix("+ ") for line in
                     ageing.grid_source([1e-9, 2e-9], 4e-9, points=4).splitlines()[1:-1]).split()
    times = [float(word) for word in words[0::2]]

    # the first span would run to 5 ns, and stops at its last breakpoint before 2 ns
    assert times == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], rel=1e-9, abs=0)


@pytest.mark.parametrize("starts", [[2e-9, 1e-9], [1e-9, 1e-9]], ids=["backwards", "repeated"])
def test_grid_of_starts_that_do_not_increase_fails(starts):
    with pytest.raises(AgeingError, match="do not increase"):
        ageing.grid_source(starts, 4e-9)


@pytest.mark.parametrize("active", [0.0, -1e-9, float("nan")], ids=["zero", "negative", "nan"])
def test_grid_of_no_active_span_fails(active):
    with pytest.raises(AgeingError, match="active span"):
        ageing.grid_source(1e-9, active)


def test_active_span_covers_the_later_output_edge(kit, specs):
    row = make_case(kit, specs).row
    ramp, _, _ = ageing.characterise.edge_times(row, 3e-9)

    # the inverter's falling output follows the rising input, and its 0.9 ns delay and 0.3 ns slew end later
    results = {"delay_rise": 0.2e-9, "slew_rise": 0.4e-9, "delay_fall": 0.9e-9, "slew_fall": 0.3e-9}
    assert ageing.active_span(row, (3e-9, 4e-9), results) == pytest.approx(ramp + 0.9e-9 + 4 * 0.3e-9, rel=1e-12)
    swapped = {"delay_rise": 0.9e-9, "slew_rise": 0.3e-9, "delay_fall": 0.2e-9, "slew_fall": 0.4e-9}
    assert ageing.active_span(row, (3e-9, 4e-9), swapped) == pytest.approx(ramp + 0.9e-9 + 4 * 0.3e-9, rel=1e-12)


def test_deck_transients_end_at_their_own_holds(kit, specs):
    lines = ageing.deck_text(make_case(kit, specs)).splitlines()

    # A 2 ns slew is a 3.333 ns ramp with a 0.333 ns lead and its delay threshold 1.667 ns in, so the
    # runs stop at 0.333 + 1.667 + 3 = 5 and 6 ns. Holds under 2 ns would leave both at the 4 ns floor
    # of a lead past the ramp.
    assert [line for line in lines if line.startswith("tran ")] == [
        "tran 2.500000000e-12 5.000000000e-09 0 2.500000000e-12",
        "tran 3.000000000e-12 6.000000000e-09 0 3.000000000e-12",
    ]


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def record(values, cell=CLKINV_8, corner="tt_n40C_1v80"):
    devices = {}
    for name, (ours, theirs) in values.items():
        devices[name] = {label: {"stress": ours, "ngspice": theirs, "window": 5e-9, "span": 5e-9}
                         for label in ageing.LABELS}
    return {"cell": cell, "corner": corner, "toggle": "A", "output": "Y", "devices": devices}


REFERENCE = {"stress": 0.0594, "ngspice": 0.0594}


@pytest.mark.parametrize("theirs, judged_as_miss", [(1.0199, False), (1.0205, True), (0.9801, False), (0.9795, True)])
def test_agreement_just_either_side_of_two_percent(theirs, judged_as_miss):
    found = ageing.misses([record({"X1": (1.0, theirs)})], REFERENCE)
    assert bool(found) == judged_as_miss
    if judged_as_miss:
        assert found[0][0] == f"{CLKINV_8}/tt_n40C_1v80_aged/A-Y/fall/X1/rise"


def test_agreement_takes_the_larger_integral_in_both_orders():
    assert ageing.agreement(1.0, 1.25) == pytest.approx(0.2, rel=1e-12, abs=0)
    assert ageing.agreement(1.25, 1.0) == pytest.approx(0.2, rel=1e-12, abs=0)
    assert ageing.agreement(0.0, 0.0) == 0.0


@pytest.mark.parametrize("small, judged", [(0.9e-6, False), (1.1e-6, True)])
def test_negligible_integrals_are_not_judged(small, judged):
    found = ageing.misses([record({"X1": (1.0, 1.0), "X2": (small, small / 2)})], REFERENCE)
    assert bool(found) == judged


def test_harsh_mission_item_is_named_apart():
    harsh = record({"X1": (1.0, 1.1)}) | {"mission": "harsh"}
    found = ageing.misses([record({"X1": (1.0, 1.1)}), harsh], REFERENCE)
    names = [item for item, _ in found if item.endswith("/X1/rise") or item.endswith("/X1/rise at the harsh mission")]
    assert names == [f"{CLKINV_8}/tt_n40C_1v80_aged/A-Y/fall/X1/rise",
                     f"{CLKINV_8}/tt_n40C_1v80_aged/A-Y/fall/X1/rise at the harsh mission"]


def test_reference_miss_is_named():
    found = ageing.misses([record({"X1": (1.0, 1.0)})], {"stress": 0.0594, "ngspice": 0.0612})
    assert [item for item, _ in found] == ["reference stress"]


def test_window_interpolates_its_first_point():
    data = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(out)": np.array([0.0, 10.0, 20.0, 30.0])}
    part = ageing.window(data, 1.5)
    assert part["time"].tolist() == [1.5, 2.0, 3.0]
    assert part["v(out)"].tolist() == [15.0, 20.0, 30.0]


# ---------------------------------------------------------------------------
# Shifts and aged netlists
# ---------------------------------------------------------------------------

MISSION = stress.Mission(years=10, toggle_rate=32768, input_slew=2e-9, stress_load="fo4", samples=100,
                         seed=20261219)


def test_device_shift_against_hand_calculation():
    entry = {"rise": {"stress": 9.0e-12, "window": 5e-9, "span": 5e-9},
             "fall": {"stress": 1.0e-14, "window": 6e-9, "span": 6e-9},
             "static_low": {"stress": 1.0e-10}, "static_high": {"stress": 0.0}}
    shifts = ageing.device_shifts({"devices": {"X1": entry}}, 2.5e-11, MISSION)

    # dwell after the fall 30.5116 us less 6 ns, 5.17082e12 periods of 9.01305e-12 each
    dwell = 1 / 32768 - 6e-9
    total = 10 * 3.156e7 * 32768 / 2 * (9.0e-12 + 1.0e-14 + 1.0e-10 * dwell)
    assert total == pytest.approx(46.605, rel=1e-4)
    assert shifts["X1"] == pytest.approx((2.5e-11 * total) ** 0.3, rel=1e-12, abs=0)
    assert 1e-3 < shifts["X1"] < 3e-3


def test_device_shift_of_transitions_longer_than_half_a_period():
    # each integral stops at the next edge 30.5176 us on, so the static states dwell for no time
    half = 1 / 32768
    entry = {"rise": {"stress": 9.0e-12, "window": 45e-6, "span": half},
             "fall": {"stress": 1.0e-14, "window": 6e-9, "span": 6e-9},
             "static_low": {"stress": 1.0e-10}, "static_high": {"stress": 5.0e-10}}
    shifts = ageing.device_shifts({"devices": {"X1": entry}}, 2.5e-11, MISSION)

    total = 10 * 3.156e7 * 32768 / 2 * (9.0e-12 + 1.0e-14 + 1.0e-10 * (half - 6e-9) + 5.0e-10 * 0.0)
    assert shifts["X1"] == pytest.approx((2.5e-11 * total) ** 0.3, rel=1e-12, abs=0)


@pytest.mark.parametrize("window, span", [(5e-9, 5e-9 * (1 + 2e-9)), (5e-9, 5e-9 * (1 - 2e-9)), (45e-6, 45e-6)],
                         ids=["just_past_its_window", "just_short_of_its_window", "past_the_next_edge"])
def test_device_shift_of_an_integral_over_another_span_fails(window, span):
    entry = {"rise": {"stress": 9.0e-12, "window": 5e-9, "span": 5e-9},
             "fall": {"stress": 1.0e-14, "window": window, "span": span},
             "static_low": {"stress": 1.0e-10}, "static_high": {"stress": 0.0}}
    with pytest.raises(AgeingError, match="X1: the fall integral spans"):
        ageing.device_shifts({"cell": CLKINV_8, "devices": {"X1": entry}}, 2.5e-11, MISSION)


def test_device_shift_within_the_span_tolerance_and_without_a_span():
    entry = {"rise": {"stress": 9.0e-12, "window": 5e-9, "span": 5e-9 * (1 + 5e-10)},
             "fall": {"stress": 1.0e-14, "window": 6e-9, "span": 6e-9},
             "static_low": {"stress": 1.0e-10}, "static_high": {"stress": 0.0}}
    assert ageing.device_shifts({"devices": {"X1": entry}}, 2.5e-11, MISSION)["X1"] > 0

    del entry["fall"]["span"]
    with pytest.raises(AgeingError, match="X1: the fall integral names no span"):
        ageing.device_shifts({"cell": CLKINV_8, "devices": {"X1": entry}}, 2.5e-11, MISSION)


def cycle_record(window=4e-9):
    """A cycle of two transitions, a closing 0.5 and an opening 1.5 half periods before the next edge."""
    half = 1 / 32768
    entry = {"close_low": {"stress": 2e-12, "window": window, "span": min(window, 0.5 * half)},
             "static_close_low": {"stress": 1e-10},
             "open_rise": {"stress": 7e-12, "window": 5e-9, "span": 5e-9},
             "static_open_rise": {"stress": 3e-10}}
    return {"cell": LATCH, "corner": "tt_025C_1v80", "devices": {"X12": entry},
            "cycle": [{"transition": "close_low", "share": 0.5}, {"transition": "open_rise", "share": 1.5}]}


def test_device_shift_of_a_cycle_against_hand_calculation():
    half = 1 / 32768
    shifts = ageing.device_shifts(cycle_record(), 2.5e-11, MISSION)

    # one cycle every 2 half periods, 61.035 us, 5.17082e12 cycles of 9.01526e-12 each
    per_cycle = 2e-12 + 1e-10 * (0.5 * half - 4e-9) + 7e-12 + 3e-10 * (1.5 * half - 5e-9)
    assert per_cycle == pytest.approx(9.01526e-12, rel=1e-5)
    total = 10 * 3.156e7 / (2 * half) * per_cycle
    assert shifts["X12"] == pytest.approx((2.5e-11 * total) ** 0.3, rel=1e-12, abs=0)


def test_device_shift_of_a_cycle_past_its_next_edge_leaves_no_dwell():
    half = 1 / 32768
    shifts = ageing.device_shifts(cycle_record(window=40e-6), 2.5e-11, MISSION)
    per_cycle = 2e-12 + 1e-10 * 0.0 + 7e-12 + 3e-10 * (1.5 * half - 5e-9)
    total = 10 * 3.156e7 / (2 * half) * per_cycle
    assert shifts["X12"] == pytest.approx((2.5e-11 * total) ** 0.3, rel=1e-12, abs=0)


@pytest.mark.parametrize("change", ["no_list", "no_share", "zero_share", "boolean_share", "no_static", "no_window"])
def test_garbled_cycle_fails(change):
    record = cycle_record()
    entry = record["devices"]["X12"]
    if change == "no_list":
        record["cycle"] = {"transition": "close_low", "share": 0.5}
    elif change == "no_share":
        del record["cycle"][0]["share"]
    elif change == "zero_share":
        record["cycle"][0]["share"] = 0.0
    elif change == "boolean_share":
        record["cycle"][0]["share"] = True
    elif change == "no_static":
        del entry["static_open_rise"]
    else:
        del entry["open_rise"]["window"]
    with pytest.raises(AgeingError, match=f"{LATCH}"):
        ageing.device_shifts(record, 2.5e-11, MISSION)


def test_every_label_of_a_cycle_is_judged():
    record = cycle_record()
    for label, part in record["devices"]["X12"].items():
        part["ngspice"] = part["stress"] * (1.05 if label == "static_open_rise" else 1.0)
    record |= {"toggle": "SLEEP_B", "output": "Q"}
    judged = dict(ageing.judged([record]))
    assert len(judged) == 4
    assert judged[f"{LATCH}/tt_025C_1v80_aged/SLEEP_B-Q/fall/X12/static_open_rise"] == pytest.approx(0.05 / 1.05)


def test_window_cuts_both_ends_between_time_points():
    data = {"time": np.arange(11.0), "v": 2 * np.arange(11.0)}
    part = ageing.window(data, 2.5, 7.25)
    assert part["time"].tolist() == [2.5, 3, 4, 5, 6, 7, 7.25]
    assert part["v"].tolist() == [5.0, 6, 8, 10, 12, 14, 14.5]

    whole = ageing.window(data, 2.5)
    assert whole["time"].tolist() == [2.5, *range(3, 11)]
    assert ageing.window(data, 2.5, 10.0)["time"].tolist() == whole["time"].tolist()


def test_cell_shift_is_the_larger_over_vectors_in_both_orders():
    low = {"rise": {"stress": 1e-12, "window": 5e-9, "span": 5e-9}, "fall": {"stress": 0.0, "window": 5e-9, "span": 5e-9},
           "static_low": {"stress": 0.0}, "static_high": {"stress": 0.0}}
    high = dict(low, rise={"stress": 8e-12, "window": 5e-9, "span": 5e-9})
    records = [{"cell": LATCH, "devices": {"X12": low}}, {"cell": LATCH, "devices": {"X12": high}}]
    for ordered in (records, records[::-1]):
        shifts = ageing.cell_shifts(ordered, 2.5e-11, MISSION)
        assert shifts[LATCH]["X12"] == pytest.approx(ageing.device_shifts(records[1], 2.5e-11, MISSION)["X12"],
                                                     rel=1e-12, abs=0)


def nmos_and_pmos(subcircuit):
    return ([d.name for d in subcircuit.transistors if d.is_nmos],
            [d.name for d in subcircuit.transistors if not d.is_nmos])


def stand_in_integrals(case, log, folder):
    """Both integrals of every device that the stress case chose, with no deck run."""
    return {device.name: {"rise": {"stress": 9e-12, "ngspice": 9e-12, "window": 5e-9, "span": 5e-9},
                          "fall": {"stress": 1e-14, "ngspice": 1e-14, "window": 6e-9, "span": 6e-9},
                          "static_low": {"stress": 1e-10, "ngspice": 1e-10},
                          "static_high": {"stress": 0.0, "ngspice": 0.0}} for device in case.devices}


def inline_pool(function, items, jobs, folder):
    for position, item in enumerate(items):
        yield position, function(item)


@pytest.fixture
def stress_run_without_ngspice(monkeypatch, tmp_path):
    """ageing.run with every ngspice deck replaced, its device choice and shifts its own."""
    monkeypatch.setattr(ageing.ngspice, "_worker_folder", tmp_path / "worker")
    monkeypatch.setattr(ageing.ngspice, "in_pool", inline_pool)
    monkeypatch.setattr(ageing.ngspice, "run", lambda *arguments, **keywords: "")
    monkeypatch.setattr(ageing.characterise, "simulate_row",
                        lambda row, retries=None: [{"swing_cap_rise": 2e-14, "swing_cap_fall": 1.8e-14}])
    settled = {"delay_rise": 1e-10, "delay_fall": 1e-10, "slew_rise": 2e-10, "slew_fall": 2e-10}
    monkeypatch.setattr(ageing.characterise, "settle_row", lambda row, retries=None: ([settled], [(3e-9, 4e-9)]))
    monkeypatch.setattr(ageing.stress, "model_parameters", lambda *arguments: {"toxe": 4.148e-9, "xj": 1.5e-7})
    monkeypatch.setattr(ageing, "settled_output", lambda case, folder: True)
    monkeypatch.setattr(ageing, "integrals", stand_in_integrals)
    monkeypatch.setattr(ageing, "reference_case", lambda folder: {"stress": 0.0594, "ngspice": 0.0594})


HARSH = stress.Mission(years=10, toggle_rate=1e8, input_slew=1.5e-9, stress_load="fo4", samples=100,
                       seed=20261219)


def test_aged_netlist_shifts_every_nmos_and_no_pmos(kit, specs, tmp_path, stress_run_without_ngspice):
    chosen = {cell: specs[cell] for cell in (CLKINV_8, ISOBUFSRC_4)}
    result = ageing.run(["tt_n40C_1v80"], chosen, MISSION, HARSH, {("tt_n40C_1v80", CLKINV_8)}, tmp_path / "build",
                        1, log=lambda text: None)

    assert result["netlists"] == {"default": str(tmp_path / "build" / "netlists"),
                                  "harsh": str(tmp_path / "build" / "harsh" / "netlists")}
    for mission, cells in (("default", (CLKINV_8, ISOBUFSRC_4)), ("harsh", (CLKINV_8,))):
        folder = Path(result["netlists"][mission]) / "tt_n40C_1v80_aged"
        assert sorted(path.name for path in folder.iterdir()) == sorted(f"{cell}.spice" for cell in cells)
        for cell in cells:
            subcircuit = kit.subcircuit(cell)
            nmos, pmos = nmos_and_pmos(subcircuit)
            text = (folder / f"{cell}.spice").read_text()
            assert text.startswith(f".subckt {cell} {' '.join(subcircuit.ports)}\n")
            shifts = ageing.read_aged_netlist(folder / f"{cell}.spice", subcircuit)
            assert sorted(shifts) == sorted(nmos) and pmos
            assert shifts == pytest.approx(result["shifts"][mission]["tt_n40C_1v80"][cell], rel=1e-8, abs=0)
            assert all(value > 0 for value in shifts.values())
            assert not any(line.startswith(f"Vshift_{name} ") for name in pmos for line in text.splitlines())

    # the harsh mission toggles about 3,000 times as often
    default = ageing.read_aged_netlist(tmp_path / "build" / "netlists" / "tt_n40C_1v80_aged" / f"{CLKINV_8}.spice",
                                       kit.subcircuit(CLKINV_8))
    harsh = ageing.read_aged_netlist(tmp_path / "build" / "harsh" / "netlists" / "tt_n40C_1v80_aged" /
                                     f"{CLKINV_8}.spice", kit.subcircuit(CLKINV_8))
    assert all(harsh[name] > 5 * default[name] for name in default)


def test_aged_netlists_without_harsh_mission_record_no_harsh_folder(specs, tmp_path, stress_run_without_ngspice):
    result = ageing.run(["tt_025C_1v80"], {CLKINV_8: specs[CLKINV_8]}, MISSION, None, set(), tmp_path, 1,
                        log=lambda text: None)
    assert result["netlists"] == {"default": str(tmp_path / "netlists"), "harsh": None}
    assert not (tmp_path / "harsh").exists()


def test_aged_netlist_of_some_nmos_shifts_only_those(kit, tmp_path):
    subcircuit = kit.subcircuit(CLKINV_8)
    nmos, _ = nmos_and_pmos(subcircuit)
    shifts = {name: 0.0264 for name in nmos[1:]}
    shifts["X2"] = 0.0
    folder = ageing.write_aged_netlists(tmp_path, "tt_n40C_1v80", {CLKINV_8: shifts}, kit)

    text = (folder / f"{CLKINV_8}.spice").read_text()
    assert folder.name == "tt_n40C_1v80_aged"
    assert text == kit_netlist_text(subcircuit, shifts)
    assert "Vshift_X4 A X4_gate dc 0.0264" in text
    assert "Vshift_X2 A X2_gate dc 0" in text
    assert nmos[0] == "X1" and "Vshift_X1 " not in text
    assert "\nX1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" in text


def test_aged_netlist_writes_the_shift_of_a_pmos(kit, tmp_path):
    subcircuit = kit.subcircuit(CLKINV_8)
    folder = ageing.write_aged_netlists(tmp_path, "tt_n40C_1v80", {CLKINV_8: {"X0": 0.005, "X1": 0.0024}}, kit)

    # a PMOS gate sits above its net, an NMOS gate below
    lines = (folder / f"{CLKINV_8}.spice").read_text().splitlines()
    assert "Vshift_X0 X0_gate A dc 0.005" in lines
    assert "X0 Y X0_gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    assert "Vshift_X1 A X1_gate dc 0.0024" in lines
    assert not subcircuit.transistors[0].is_nmos


def test_aged_netlist_with_an_unknown_device_fails(kit, tmp_path):
    shifts = {CLKINV_8: {"X1": 0.001}, ISOBUFSRC_4: {"X1": 0.001, "X99": 0.001}}
    with pytest.raises(AgeingError, match=f"^{ISOBUFSRC_4}: shift on X99, which the netlist does not hold"):
        ageing.write_aged_netlists(tmp_path, "tt_n40C_1v80", shifts, kit)
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# Reading an aged netlist
# ---------------------------------------------------------------------------

# X1 names the grounded terminal first, X0 is a PMOS and X2 carries a shift of zero
HAND_SHIFTS = {"X0": 0.0051, "X1": 0.0024, "X2": 0.0, "X18": 0.0263917}


def aged_file(kit, tmp_path, shifts=HAND_SHIFTS):
    folder = ageing.write_aged_netlists(tmp_path, "tt_n40C_1v80", {CLKINV_8: shifts}, kit)
    return folder / f"{CLKINV_8}.spice"


def test_aged_netlist_reads_back_its_shifts(kit, tmp_path):
    path = aged_file(kit, tmp_path)
    text = path.read_text()
    assert "Vshift_X1 A X1_gate dc 0.0024\nX1 VGND X1_gate Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" in text

    shifts = ageing.read_aged_netlist(path, kit.subcircuit(CLKINV_8))

    assert shifts == HAND_SHIFTS
    assert path.read_text() == text


def test_missing_aged_netlist_names_the_cell_and_the_stress_run(kit, tmp_path):
    path = tmp_path / "netlists" / "tt_n40C_1v80_aged" / f"{CLKINV_8}.spice"
    with pytest.raises(AgeingError, match=f"^{CLKINV_8}: no aged netlist {path}; `ucpathage stress` writes it$"):
        ageing.read_aged_netlist(path, kit.subcircuit(CLKINV_8))


@pytest.mark.parametrize("old, new", [
    ("Vshift_X1 A X1_gate dc 0.0024", "Vshift_X1 A X1_gate dc 0.00x24"),
    ("Vshift_X1 A X1_gate dc 0.0024", "Vshift_X1 A X1_gate 0.0024"),
    ("Vshift_X1 A X1_gate dc 0.0024", "Vshift_X1 A X1_gate dc nan"),
    ("Vshift_X18 A X18_gate dc 0.0263917", "Vshift_X1 A X18_gate dc 0.0263917"),
    ("Vshift_X1 A X1_gate dc 0.0024", "Vshift_ A X1_gate dc 0.0024"),
], ids=["value", "no_dc", "nan", "repeated", "no_device"])
def test_garbled_gate_source_names_the_cell_and_the_path(kit, tmp_path, old, new):
    path = aged_file(kit, tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(AgeingError, match=f"^{CLKINV_8}: {path}:\\d+: garbled gate source: "):
        ageing.read_aged_netlist(path, kit.subcircuit(CLKINV_8))


@pytest.mark.parametrize("old, new, line", [
    ("X2 Y X2_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.42", "X2 Y X2_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.84", 7),
    ("X4 VGND A Y VNB", "X4 VGND A VGND VNB", 9),
    ("Vshift_X1 A X1_gate dc 0.0024", "Vshift_X1 A X1_gate dc 2.4e-3", 4),
    ("Vshift_X1 A X1_gate dc 0.0024", "Vshift_X1 X1_gate A dc 0.0024", 4),
    ("X5 Y A VGND", "X5 Y X5_gate VGND", 10),
    (".ends sky130_fd_sc_hd__lpflow_clkinvkapwr_8\n", ".ends sky130_fd_sc_hd__lpflow_clkinvkapwr_8\n.end\n", 27),
], ids=["width", "net", "value_written_otherwise", "nmos_sense", "gate_without_source", "line_added"])
def test_edited_aged_netlist_names_the_cell_and_the_path(kit, tmp_path, old, new, line):
    path = aged_file(kit, tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(AgeingError, match=f"^{CLKINV_8}: {path}:{line} differs from the kit subcircuit"):
        ageing.read_aged_netlist(path, kit.subcircuit(CLKINV_8))


def test_aged_netlist_naming_a_device_the_cell_does_not_hold_fails(kit, tmp_path):
    path = aged_file(kit, tmp_path)
    path.write_text(path.read_text().replace("Vshift_X1 A X1_gate dc 0.0024\n",
                                             "Vshift_X1 A X1_gate dc 0.0024\nVshift_X99 A X99_gate dc 0.001\n"))
    with pytest.raises(AgeingError, match=f"^{CLKINV_8}: {path}: .* has no transistor X99"):
        ageing.read_aged_netlist(path, kit.subcircuit(CLKINV_8))


def test_stress_case_without_worker_folder_fails(specs, monkeypatch):
    monkeypatch.setattr(ageing.ngspice, "_worker_folder", None)
    vector = ageing.stress_vectors(specs[CLKINV_8])[0][0]
    with pytest.raises(ageing.ngspice.NgspiceError, match="no run folder"):
        ageing.stress_case((vector, "tt_025C_1v80", 2.0, "/kit/cell.spice", 1 / 32768))


def inputiso1p_case(kit, specs, folder, half_period):
    """The stress case of lpflow_inputiso1p_1 at tt_025C_1v80 with edges half_period apart, run in ngspice."""
    cell = PREFIX + "lpflow_inputiso1p_1"
    netlist = folder / f"{cell}.spice"
    netlist.write_text(kit.subcircuit(cell).text)
    ageing.ngspice.start_worker(folder / "run")
    vector = ageing.stress_vectors(specs[cell])[0][0]
    return ageing.stress_case((vector, "tt_025C_1v80", 2.0, str(netlist), half_period))


@pytest.mark.ngspice
def test_both_integrals_of_one_cell(kit, specs, tmp_path):
    result = inputiso1p_case(kit, specs, tmp_path, 1 / 32768)

    assert ageing.misses([result], REFERENCE) == []
    rises = {name: entry["rise"]["stress"] for name, entry in result["devices"].items()}
    assert max(rises.values()) > 1e-13
    assert result["load"] == pytest.approx(4 * result["pin_capacitance"], rel=1e-12, abs=0)


@pytest.mark.ngspice
def test_both_integrals_stop_at_the_next_edge(kit, specs, tmp_path):
    # 0.5 ns from one edge to the next, well inside the 1.8 V transition of a 2 ns input slew
    result = inputiso1p_case(kit, specs, tmp_path, 0.5e-9)

    assert ageing.misses([result], REFERENCE) == []
    for entry in result["devices"].values():
        for label in ageing.EDGE_LABELS:
            assert entry[label]["span"] == pytest.approx(0.5e-9, rel=1e-9, abs=0)
            assert entry[label]["window"] > 2e-9
