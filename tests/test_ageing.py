# ---------------------------------------------------------------------------
# test_ageing.py    stress decks, second simulation and aged netlists
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import PREFIX, THRESHOLDS
from ucpathage import ageing, stress
from ucpathage.ageing import AgeingError
from ucpathage.characterise import Corner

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


def test_latch_enable_vector_is_not_built(specs):
    built, other = ageing.stress_vectors(specs[LATCH])
    assert [(v.arc.related, v.arc.sides) for v in built] == [("D", ((("SLEEP_B", 1),),))]
    assert [number for number, _ in other] == [1]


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
                       dict(THRESHOLDS), "stress")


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
        devices[name] = {label: {"stress": ours, "ngspice": theirs, "window": 5e-9} for label in ageing.LABELS}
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
    entry = {"rise": {"stress": 9.0e-12, "window": 5e-9}, "fall": {"stress": 1.0e-14, "window": 6e-9},
             "static_low": {"stress": 1.0e-10}, "static_high": {"stress": 0.0}}
    shifts = ageing.device_shifts({"devices": {"X1": entry}}, 2.5e-11, MISSION)

    # dwell after the fall 30.5116 us less 6 ns, 5.17082e12 periods of 9.01305e-12 each
    dwell = 1 / 32768 - 6e-9
    total = 10 * 3.156e7 * 32768 / 2 * (9.0e-12 + 1.0e-14 + 1.0e-10 * dwell)
    assert total == pytest.approx(46.605, rel=1e-4)
    assert shifts["X1"] == pytest.approx((2.5e-11 * total) ** 0.3, rel=1e-12, abs=0)
    assert 1e-3 < shifts["X1"] < 3e-3


def test_cell_shift_is_the_larger_over_vectors_in_both_orders():
    low = {"rise": {"stress": 1e-12, "window": 5e-9}, "fall": {"stress": 0.0, "window": 5e-9},
           "static_low": {"stress": 0.0}, "static_high": {"stress": 0.0}}
    high = dict(low, rise={"stress": 8e-12, "window": 5e-9})
    records = [{"cell": LATCH, "devices": {"X12": low}}, {"cell": LATCH, "devices": {"X12": high}}]
    for ordered in (records, records[::-1]):
        shifts = ageing.cell_shifts(ordered, 2.5e-11, MISSION)
        assert shifts[LATCH]["X12"] == pytest.approx(ageing.device_shifts(records[1], 2.5e-11, MISSION)["X12"],
                                                     rel=1e-12, abs=0)


def test_aged_netlist_shifts_every_nmos_and_no_pmos(kit, tmp_path):
    subcircuit = kit.subcircuit(CLKINV_8)
    nmos = [d.name for d in subcircuit.transistors if d.is_nmos]
    shifts = {name: 0.0264 for name in nmos}
    shifts["X1"] = 0.0
    folder = ageing.write_aged_netlists(tmp_path, "tt_n40C_1v80", {CLKINV_8: shifts}, kit)

    text = (folder / f"{CLKINV_8}.spice").read_text()
    assert folder.name == "tt_n40C_1v80_aged"
    assert text.startswith(f".subckt {CLKINV_8} A KAPWR VGND VNB VPB VPWR Y")
    assert "Vshift_X2 A X2_gate dc 0.0264" in text
    assert "Vshift_X1 A X1_gate dc 0" in text
    assert not any(line.startswith(f"Vshift_{d.name} ") for d in subcircuit.transistors if not d.is_nmos
                   for line in text.splitlines())


def test_aged_netlist_with_a_missing_nmos_fails(kit, tmp_path):
    nmos = [d.name for d in kit.subcircuit(CLKINV_8).transistors if d.is_nmos]
    with pytest.raises(AgeingError, match="shifts for"):
        ageing.write_aged_netlists(tmp_path, "tt_n40C_1v80", {CLKINV_8: {name: 0.001 for name in nmos[1:]}}, kit)


def test_stress_case_without_worker_folder_fails(specs, monkeypatch):
    monkeypatch.setattr(ageing.ngspice, "_worker_folder", None)
    vector = ageing.stress_vectors(specs[CLKINV_8])[0][0]
    with pytest.raises(ageing.ngspice.NgspiceError, match="no run folder"):
        ageing.stress_case((vector, "tt_025C_1v80", 2.0, "/kit/cell.spice"))


@pytest.mark.ngspice
def test_both_integrals_of_one_cell(kit, specs, tmp_path):
    cell = PREFIX + "lpflow_inputiso1p_1"
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(kit.subcircuit(cell).text)
    ageing.ngspice.start_worker(tmp_path / "run")
    vector = ageing.stress_vectors(specs[cell])[0][0]

    result = ageing.stress_case((vector, "tt_025C_1v80", 2.0, str(netlist)))

    assert ageing.misses([result], REFERENCE) == []
    rises = {name: entry["rise"]["stress"] for name, entry in result["devices"].items()}
    assert max(rises.values()) > 1e-13
    assert result["load"] == pytest.approx(4 * result["pin_capacitance"], rel=1e-12, abs=0)
