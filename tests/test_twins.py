# ---------------------------------------------------------------------------
# test_twins.py    fresh, aged and reference twins of aged arcs
# ---------------------------------------------------------------------------

import json

import numpy as np
import pytest

from conftest import PREFIX, THRESHOLDS
from ucpathage import cli, edges, ngspice, twins
from ucpathage import characterise
from ucpathage.characterise import Corner, combinational_arcs, delay_arcs
from ucpathage.kit import netlist_text
from ucpathage.twins import TwinError

CLKINV_8 = PREFIX + "lpflow_clkinvkapwr_8"
ISOBUFSRC_4 = PREFIX + "lpflow_isobufsrc_4"
INPUTISOLATCH_1 = PREFIX + "lpflow_inputisolatch_1"
PS = 1e-12


# ---------------------------------------------------------------------------
# Never faster
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("aged, passed", [(95.01 * PS, True), (94.99 * PS, False)])
def test_never_faster_just_either_side_of_five_percent(aged, passed):
    assert twins.never_faster(100 * PS, aged)["passed"] is passed


@pytest.mark.parametrize("aged, passed", [(8.01 * PS, True), (7.99 * PS, False)])
def test_never_faster_just_either_side_of_the_two_picosecond_floor(aged, passed):
    check = twins.never_faster(10 * PS, aged)
    assert check["bound"] == pytest.approx(2 * PS)
    assert check["passed"] is passed


def test_never_faster_in_both_orders_of_fresh_and_aged():
    assert twins.never_faster(100 * PS, 110 * PS)["passed"]
    assert not twins.never_faster(110 * PS, 100 * PS)["passed"]


@pytest.mark.parametrize("aged, passed", [(-33.2 * PS, True), (-33.4 * PS, False)])
def test_never_faster_judges_a_negative_fresh_delay_by_the_floor(aged, passed):
    # -31.3 ps is the fresh falling delay of the second review, case 3; 5 % of it is under 2 ps
    check = twins.never_faster(-31.3 * PS, aged)
    assert check["bound"] == pytest.approx(2 * PS)
    assert check["passed"] is passed


# ---------------------------------------------------------------------------
# Delay shift
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("aged_shift, passed", [(54.99, True), (55.01, False), (45.01, True), (44.99, False)])
def test_delay_shift_just_inside_and_outside_ten_percent(aged_shift, passed):
    # fresh 100 ps and reference 150 ps give a reference shift of 50 ps and a bound of 5 ps
    check = twins.delay_shift(100 * PS, (100 + aged_shift) * PS, 150 * PS, 0.0)
    assert check["bound"] == pytest.approx(5 * PS)
    assert check["passed"] is passed


def test_delay_shift_below_the_floor_passes_only_by_the_floor():
    # a reference shift of 0.01 ps against an aged one of 0.03 ps is 200 % apart
    assert not twins.delay_shift(100 * PS, 100.03 * PS, 100.01 * PS, 0.0)["passed"]
    check = twins.delay_shift(100 * PS, 100.03 * PS, 100.01 * PS, 0.05 * PS)
    assert check["bound"] == pytest.approx(0.05 * PS)
    assert check["passed"]


def test_delay_shift_of_the_wrong_sign_misses():
    assert not twins.delay_shift(100 * PS, 95 * PS, 105 * PS, 0.0)["passed"]


@pytest.mark.parametrize("floor", [-1e-15, float("nan")])
def test_delay_shift_with_a_garbled_floor_fails(floor):
    with pytest.raises(TwinError, match="floor"):
        twins.delay_shift(100 * PS, 101 * PS, 101 * PS, floor)


# ---------------------------------------------------------------------------
# Floor
# ---------------------------------------------------------------------------

def measured(fresh, zero):
    return {"fresh": {"delay": fresh}, "zero": {"delay": zero}}


def test_floor_is_the_larger_difference_in_both_orders():
    small, large = ("a", measured(100 * PS, 100.001 * PS)), ("b", measured(100 * PS, 99.99 * PS))
    for order in ([small, large], [large, small]):
        value, place = twins.floor_of(order)
        assert value == pytest.approx(0.01 * PS)
        assert place == "b"


def test_floor_without_a_zero_twin_fails():
    with pytest.raises(TwinError, match="no zero-shift twin"):
        twins.floor_of([("a", {"fresh": {"delay": 1e-10}})])
    with pytest.raises(TwinError, match="no zero-shift twin"):
        twins.floor_of([])


# ---------------------------------------------------------------------------
# Reference shifts
# ---------------------------------------------------------------------------

def stress_result(rise=2e-12, fall=1e-13, low=1e-10, high=0.0, window=4e-9, mission="default", span=None):
    span = min(window, 1e-8) if span is None else span
    entry = {"rise": {"ngspice": rise, "window": window, "span": span},
             "fall": {"ngspice": fall, "window": window, "span": span},
             "static_low": {"ngspice": low}, "static_high": {"ngspice": high}}
    return {"missions": {mission: {"years": 10.0, "toggle_rate": 1e8, "input_slew": 1.5e-9}},
            "reference": {"ngspice": 0.059367},
            "records": [{"corner": "tt_n40C_1v80", "cell": CLKINV_8, "mission": mission, "devices": {"X1": entry}}]}


def test_reference_shift_against_hand_calculation():
    # A = 0.1^(1/0.3) / (0.059367 * 10 * 3.156e7) = 2.4773e-11. At 1e8 transitions a second each
    # half period is 10 ns, of which 6 ns are static, so S = 10 * 3.156e7 * 5e7 * (2.1e-12 + 6e-19)
    # = 33138 A s/m and (A S)^0.3 = 14.94 mV
    constant = 0.1 ** (1 / 0.3) / (0.059367 * 10 * 3.156e7)
    total = 10 * 3.156e7 * 5e7 * (2e-12 + 1e-13 + 1e-10 * 6e-9)
    expected = (constant * total) ** 0.3
    shifts = twins.reference_shifts(stress_result(), "tt_n40C_1v80", CLKINV_8, "default")
    assert shifts["X1"] == pytest.approx(expected, rel=1e-12)
    assert shifts["X1"] == pytest.approx(0.01494, rel=1e-3)


def test_reference_shift_is_the_larger_over_vectors_in_both_orders():
    small = stress_result(rise=1e-12)["records"][0]
    large = stress_result(rise=3e-12)["records"][0]
    expected = twins.reference_shifts(stress_result(rise=3e-12), "tt_n40C_1v80", CLKINV_8, "default")["X1"]
    for records in ([small, large], [large, small]):
        result = dict(stress_result(), records=records)
        assert twins.reference_shifts(result, "tt_n40C_1v80", CLKINV_8, "default")["X1"] == expected


def test_reference_shift_without_its_mission_fails():
    with pytest.raises(TwinError, match="harsh"):
        twins.reference_shifts(stress_result(), "tt_n40C_1v80", CLKINV_8, "harsh")


def test_reference_shift_of_a_garbled_record_fails():
    result = stress_result()
    del result["records"][0]["devices"]["X1"]["static_low"]
    with pytest.raises(TwinError, match=f"{CLKINV_8} at tt_n40C_1v80: X1 has no static_low entry"):
        twins.reference_shifts(result, "tt_n40C_1v80", CLKINV_8, "default")


def test_reference_shift_of_a_combinational_record_is_the_formula_of_one_period():
    result = stress_result(high=3e-10)
    constant = 0.1 ** (1 / 0.3) / (0.059367 * 10 * 3.156e7)
    periods = 10 * 3.156e7 * 1e8 / 2
    dwell = 1 / 1e8 - 4e-9
    per_period = 2e-12 + 1e-13 + 1e-10 * dwell + 3e-10 * dwell
    shifts = twins.reference_shifts(result, "tt_n40C_1v80", CLKINV_8, "default")
    assert shifts["X1"] == (constant * periods * per_period) ** 0.3


def test_reference_shift_of_a_transient_past_half_a_period():
    # both integrals end at the next edge 10 ns on, so neither static state dwells
    constant = 0.1 ** (1 / 0.3) / (0.059367 * 10 * 3.156e7)
    total = 10 * 3.156e7 * 5e7 * (2e-12 + 1e-13)
    shifts = twins.reference_shifts(stress_result(window=11e-9, high=3e-10), "tt_n40C_1v80", CLKINV_8, "default")
    assert shifts["X1"] == pytest.approx((constant * total) ** 0.3, rel=1e-12)


LATCH_CYCLE = [("close_low", 0.5), ("data_rise", 0.5), ("open_rise", 1.0), ("close_high", 0.5), ("data_fall", 0.5),
               ("open_fall", 1.0)]


def cycle_result(transitions, statics, windows):
    """A harsh-mission record of the latch's enable vector, each value given by transition label."""
    entry = {}
    for label, share in LATCH_CYCLE:
        window = windows.get(label, 2e-9)
        entry[label] = {"ngspice": transitions[label], "window": window, "span": min(window, share * 1e-8)}
        entry[f"static_{label}"] = {"ngspice": statics.get(label, 0.0)}
    record = {"corner": "tt_n40C_1v80", "cell": INPUTISOLATCH_1, "mission": "harsh", "toggle": "SLEEP_B",
              "cycle": [{"transition": label, "share": share} for label, share in LATCH_CYCLE],
              "devices": {"X1": entry}}
    return {"missions": {"harsh": {"years": 10.0, "toggle_rate": 1e8, "input_slew": 1.5e-9}},
            "reference": {"ngspice": 0.059367}, "records": [record]}


def latch_cycle_result():
    transitions = {"close_low": 1e-12, "data_rise": 2e-12, "open_rise": 3e-12, "close_high": 1e-12,
                   "data_fall": 2e-12, "open_fall": 3e-12}
    statics = {"close_low": 1e-4, "data_rise": 5e-4, "close_high": 1e-4, "open_fall": 2e-4}
    return cycle_result(transitions, statics, {"data_rise": 7e-9})


def test_reference_shift_of_the_latch_cycle_against_hand_calculation():
    # At 1e8 Hz the gaps are 5, 5, 10, 5, 5 and 10 ns, 40 ns a cycle. Each window is 2 ns but data_rise's
    # 7 ns, which stops at its next edge 5 ns on, so the dwells are 3, 0, 8, 3, 3 and 8 ns. A cycle holds
    # 12e-12 of transitions and 1e-4 * 3e-9 + 1e-4 * 3e-9 + 2e-4 * 8e-9 = 2.2e-12 of static stress, and
    # data_rise's 5e-4 dwells for no time. S = 10 * 3.156e7 * 14.2e-12 / 40e-9 = 112038 A s/m, and with
    # A = 2.4773e-11 the shift (A S)^0.3 is 21.53 mV
    constant = 0.1 ** (1 / 0.3) / (0.059367 * 10 * 3.156e7)
    total = 10 * 3.156e7 * (12e-12 + 1e-4 * 3e-9 + 1e-4 * 3e-9 + 2e-4 * 8e-9) / 40e-9
    shifts = twins.reference_shifts(latch_cycle_result(), "tt_n40C_1v80", INPUTISOLATCH_1, "harsh")
    assert shifts["X1"] == pytest.approx((constant * total) ** 0.3, rel=1e-12)
    assert shifts["X1"] == pytest.approx(0.02153, rel=1e-3)


def drop_static(record):
    del record["devices"]["X1"]["static_open_fall"]


def drop_transition(record):
    del record["devices"]["X1"]["data_fall"]


def drop_share(record):
    del record["cycle"][2]["share"]


def zero_share(record):
    record["cycle"][1]["share"] = 0.0


def unknown_label(record):
    record["cycle"][0]["transition"] = "close"


def cycle_as_a_mapping(record):
    record["cycle"] = {"close_low": 0.5}


@pytest.mark.parametrize("garble, named", [
    (drop_static, "X1 has no static_open_fall entry"),
    (drop_transition, "X1 has no data_fall entry"),
    (drop_share, "the open_rise transition's share None is not a positive finite number"),
    (zero_share, "the data_rise transition's share 0.0 is not a positive finite number"),
    (unknown_label, "names no known transition"),
    (cycle_as_a_mapping, "is not a list of transitions"),
])
def test_reference_shift_of_a_garbled_cycle_fails(garble, named):
    result = latch_cycle_result()
    garble(result["records"][0])
    with pytest.raises(TwinError, match=f"{INPUTISOLATCH_1} at tt_n40C_1v80: .*{named}"):
        twins.reference_shifts(result, "tt_n40C_1v80", INPUTISOLATCH_1, "harsh")


@pytest.mark.parametrize("window, span", [(11e-9, 11e-9), (11e-9, 1e-8 * (1 - 2e-9)), (4e-9, 4e-9 * (1 + 2e-9)),
                                           (4e-9, 4e-9 * (1 - 2e-9))],
                         ids=["past_the_next_edge", "just_short_of_the_next_edge", "just_past_its_window",
                              "just_short_of_its_window"])
def test_reference_shift_of_an_integral_over_another_span_fails(window, span):
    with pytest.raises(TwinError, match="integral spans"):
        twins.reference_shifts(stress_result(window=window, span=span), "tt_n40C_1v80", CLKINV_8, "default")


def test_reference_shift_within_the_span_tolerance():
    shifts = twins.reference_shifts(stress_result(span=4e-9 * (1 + 5e-10)), "tt_n40C_1v80", CLKINV_8, "default")
    assert shifts["X1"] == pytest.approx(0.01494, rel=1e-3)


@pytest.mark.parametrize("window, span", [(0.0, 0.0), (-4e-9, -4e-9), (4e-9, None), (float("nan"), 4e-9)],
                         ids=["zero", "negative", "no_span", "nan"])
def test_reference_shift_of_a_garbled_window_or_span_fails(window, span):
    result = stress_result(window=window, span=span if span is not None else 4e-9)
    if span is None:
        del result["records"][0]["devices"]["X1"]["rise"]["span"]
    with pytest.raises(TwinError, match="X1's rise transition has the window"):
        twins.reference_shifts(result, "tt_n40C_1v80", CLKINV_8, "default")


# ---------------------------------------------------------------------------
# Reference subcircuit
# ---------------------------------------------------------------------------

def test_reference_text_puts_each_shift_at_its_gate_in_its_polarity(kit):
    text = twins.reference_text(kit.subcircuit(CLKINV_8).text, CLKINV_8, "ref", {"X1": 0.01, "X0": 0.02})
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "ref"]
    assert lines[-1] == ".ends ref"
    assert "Vreference_X1 A X1_reference dc 0.01" in lines
    assert "Vreference_X0 X0_reference A dc 0.02" in lines
    assert any(line.startswith("X1 VGND X1_reference Y VNB") for line in lines)


def test_reference_text_with_a_device_the_netlist_lacks_fails_with_the_cell(kit):
    with pytest.raises(TwinError, match=f"{CLKINV_8}: .*X99"):
        twins.reference_text(kit.subcircuit(CLKINV_8).text, CLKINV_8, "ref", {"X99": 0.01})


def test_renamed_refuses_another_subcircuit(kit):
    with pytest.raises(TwinError, match="defines"):
        twins.renamed(kit.subcircuit(CLKINV_8).text, ISOBUFSRC_4, "aged")


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def test_check_points_are_the_grid_corners_and_the_capacitance_point():
    entry = {"slews": [0.01, 0.1, 1.5], "loads": [0.0005, 0.01, 0.2], "capacitance_point": [0.1, 0.01]}
    assert twins.check_points(entry) == [(0.01, 0.0005), (0.01, 0.2), (1.5, 0.0005), (1.5, 0.2), (0.1, 0.01)]


def test_check_points_below_the_whole_table_supply_are_the_capacitance_point_alone():
    entry = {"slews": [0.01, 0.1, 1.5], "loads": [0.0005, 0.01, 0.2], "capacitance_point": [0.1, 0.01]}
    assert twins.check_points(entry, whole=False) == [(0.1, 0.01)]


@pytest.mark.parametrize("corner, expected", [
    ("tt_n40C_0v90_aged", [(0.1, 0.01)]),
    ("tt_n40C_1v80_aged", [(0.01, 0.0005), (0.01, 0.2), (1.5, 0.0005), (1.5, 0.2), (0.1, 0.01)])])
def test_aged_points_below_1v80_take_one_point_of_each_arc(kit, specs, tmp_path, corner, expected):
    build = tmp_path / "build"
    arc = combinational_arcs(specs[CLKINV_8])[0]
    delays = [[1e-10] * 3 for _ in range(3)]
    entry = {"slews": [0.01, 0.1, 1.5], "loads": [0.0005, 0.01, 0.2], "capacitance_point": [0.1, 0.01],
             "tables_s": {f"{kind}_{edge}": delays for kind in ("delay", "slew") for edge in ("rise", "fall")}}
    (build / "tables").mkdir(parents=True)
    (build / "tables" / f"{corner}.json").write_text(json.dumps({arc.key: entry}))
    edges.save(build / "edges" / f"{corner}.json", corner, "ramp", {f"{CLKINV_8}/A": edges.ramp(corner, THRESHOLDS)})
    netlists = build / "netlists" / corner
    netlists.mkdir(parents=True)
    (netlists / f"{CLKINV_8}.spice").write_text(netlist_text(kit.subcircuit(CLKINV_8), {"X1": 1e-5}))
    result = stress_result()
    result["records"][0]["corner"] = corner.removesuffix("_aged")
    plan = twins.Plan(build, result, kit, kit.header(), specs)

    points = twins.aged_points(plan, corner, [CLKINV_8], "default", twins.OUTPUTS)
    assert [(point.slew, point.load) for point in points] == expected


def test_aged_corner_without_its_aged_netlist_fails_with_the_cell(kit, specs, tmp_path):
    build = tmp_path / "build"
    (build / "tables").mkdir(parents=True)
    (build / "tables" / "tt_n40C_1v80_aged.json").write_text("{}")
    edge = edges.ramp("tt_n40C_1v80_aged", THRESHOLDS)
    edges.save(build / "edges" / "tt_n40C_1v80_aged.json", "tt_n40C_1v80_aged", "ramp", {f"{CLKINV_8}/A": edge})
    plan = twins.Plan(build, stress_result(), kit, kit.header(), specs)
    with pytest.raises(TwinError, match=f"{CLKINV_8}: no aged netlist"):
        twins.aged_points(plan, "tt_n40C_1v80_aged", [CLKINV_8], "default", twins.OUTPUTS)


def test_measure_run_without_an_instance_column_fails(kit, specs):
    point = make_point(kit, specs, {"fresh": CLKINV_8, "aged": "aged"}, "")
    data = {"time": np.array([0.0, 1e-9]), "v(in)": np.array([0.0, 1.8]), "v(out_fresh)": np.array([1.8, 0.0])}
    with pytest.raises(TwinError, match="out_aged"):
        twins.measure_run(data, point, True, 1e-9)


# ---------------------------------------------------------------------------
# One deck in ngspice
# ---------------------------------------------------------------------------

def make_point(kit, specs, instances, text, slew=0.2, load=0.072, corner="tt_n40C_1v80_aged", inputs=(True, False)):
    arc = combinational_arcs(specs[CLKINV_8])[0]
    parsed = Corner.parse(corner)
    header = kit.header()
    return twins.Point(arc, 0, slew, load, (1e-9, 1e-9), parsed, instances, text, kit.subcircuit(CLKINV_8).ports,
                       kit.model_lines("tt"), header.thresholds(), edges.ramp(corner, header.thresholds()), "twins",
                       inputs=inputs, time_scale=header.time_scale, cap_scale=header.capacitance_scale)


def test_aged_and_reference_instances_agree_on_a_cell_that_names_ground_first(kit, specs, tmp_path):
    # lpflow_clkinvkapwr_8 names VGND first on half its NMOS (X1 VGND A Y); 26.4 mV on every NMOS
    # gave 123.25 ps fresh and 128.16 ps aged for the falling output in a deck written by hand
    subcircuit = kit.subcircuit(CLKINV_8)
    shifts = {d.name: 0.0264 for d in subcircuit.transistors if d.is_nmos}
    assert subcircuit.transistors[1].drain == "VGND"
    text = "\n".join([subcircuit.text,
                      twins.renamed(netlist_text(subcircuit, shifts), CLKINV_8, "aged"),
                      twins.reference_text(subcircuit.text, CLKINV_8, "reference", shifts),
                      twins.reference_text(subcircuit.text, CLKINV_8, "zero", dict.fromkeys(shifts, 0.0))])
    point = make_point(kit, specs, {"fresh": CLKINV_8, "aged": "aged", "reference": "reference", "zero": "zero"},
                       text)
    ngspice.start_worker(tmp_path)
    results, _ = twins.simulate(point)

    fall = results["fall"]
    assert fall["aged"]["delay"] == pytest.approx(fall["reference"]["delay"], rel=1e-5)
    assert fall["zero"]["delay"] == fall["fresh"]["delay"]
    assert fall["fresh"]["delay"] == pytest.approx(123.25 * PS, rel=0.02)
    assert fall["aged"]["delay"] - fall["fresh"]["delay"] == pytest.approx((128.16 - 123.25) * PS, rel=0.05)

    # the pull-up carries no shift, so the rising output barely moves
    rise = results["rise"]
    assert abs(rise["aged"]["delay"] - rise["fresh"]["delay"]) < 0.1 * (fall["aged"]["delay"] - fall["fresh"]["delay"])


# ---------------------------------------------------------------------------
# The latch's opening arc
# ---------------------------------------------------------------------------

def latch_tables(corner):
    delays = [[1e-10] * 3 for _ in range(3)]
    entry = {"slews": [0.01, 0.1, 1.5], "loads": [0.0005, 0.01, 0.2], "capacitance_point": [0.1, 0.01],
             "tables_s": {f"{kind}_{edge}": delays for kind in ("delay", "slew") for edge in ("rise", "fall")}}
    return {f"{INPUTISOLATCH_1}/D/Q": entry, f"{INPUTISOLATCH_1}/SLEEP_B/Q": entry}


@pytest.mark.parametrize("pins, fails", [(("D", "SLEEP_B"), False), (("SLEEP_B",), True)], ids=["both", "no_data"])
def test_latch_opening_arc_takes_its_data_pin_and_edge(kit, specs, tmp_path, pins, fails):
    build = tmp_path / "build"
    corner = "tt_n40C_0v90_aged"
    (build / "tables").mkdir(parents=True)
    (build / "tables" / f"{corner}.json").write_text(json.dumps(latch_tables(corner)))
    ramp = edges.ramp(corner, THRESHOLDS)
    edges.save(build / "edges" / f"{corner}.json", corner, "ramp", {f"{INPUTISOLATCH_1}/{pin}": ramp for pin in pins})
    netlists = build / "netlists" / corner
    netlists.mkdir(parents=True)
    (netlists / f"{INPUTISOLATCH_1}.spice").write_text(netlist_text(kit.subcircuit(INPUTISOLATCH_1), {"X12": 1e-5}))
    result = stress_result()
    result["records"][0] |= {"corner": "tt_n40C_0v90", "cell": INPUTISOLATCH_1}
    result["records"][0]["devices"] = {"X12": result["records"][0]["devices"]["X1"]}
    plan = twins.Plan(build, result, kit, kit.header(), specs)

    if fails:
        with pytest.raises(TwinError, match=f"no driver edge of {INPUTISOLATCH_1}/D"):
            twins.aged_points(plan, corner, [INPUTISOLATCH_1], "default", twins.OUTPUTS)
        return
    points = twins.aged_points(plan, corner, [INPUTISOLATCH_1], "default", twins.OUTPUTS)
    assert [(point.arc.related, point.data_pin) for point in points] == [("D", ""), ("SLEEP_B", "D")]
    assert points[1].data_edge == ramp and points[0].data_edge is None


def latch_point(kit, specs, instances, text, settle=0.3e-9, slew=0.1, load=0.005):
    arc = next(arc for arc in delay_arcs(specs[INPUTISOLATCH_1]) if arc.sequenced)
    corner = "tt_025C_1v80"
    header = kit.header()
    ramp = edges.ramp(corner, header.thresholds())
    return twins.Point(arc, 0, slew, load, (1e-9, 1e-9), Corner.parse(corner), instances, text,
                       kit.subcircuit(INPUTISOLATCH_1).ports, kit.model_lines("tt"), header.thresholds(), ramp,
                       "twins_latch", time_scale=header.time_scale, cap_scale=header.capacitance_scale,
                       data_pin="D", data_edge=ramp, settle=settle)


def opening_waves(point, rising, hold, q_at_open=None, q_end=None):
    """An enable ramp at its opening and a Q ramp 100 ps after the enable's threshold, 10 ps a point."""
    sequence = characterise.opening_sequence(point.row, rising, hold)
    times = np.arange(0.0, sequence.stop + 1e-12, 1e-11)
    span = 0.1e-9 / 0.6
    enable = np.where(times < sequence.close, 1.8, 0.0)
    opening = np.clip((times - sequence.open) / span, 0.0, 1.0)
    enable = np.where(times >= sequence.open, 1.8 * opening, enable)
    start, end = (0.0, 1.8) if rising else (1.8, 0.0)
    threshold = sequence.open + 0.5 * span
    moved = np.clip((times - threshold - 100e-12) / 50e-12 + 0.5, 0.0, 1.0)
    q = start + (end - start) * moved
    if q_at_open is not None:
        q = np.where((times > sequence.open - 1e-10) & (times <= sequence.open), q_at_open, q)
    if q_end is not None:
        q = np.where(times >= sequence.stop - 2e-11, q_end, q)
    return {"time": times, "v(enable)": enable, "v(out_fresh)": q, "v(out_aged)": q}


@pytest.mark.parametrize("rising", [True, False])
def test_latch_twin_delay_against_hand_calculation(kit, specs, rising):
    point = latch_point(kit, specs, {"fresh": INPUTISOLATCH_1, "aged": "aged"}, "")
    measured = twins.measure_latch_run(opening_waves(point, rising, 1e-9), point, rising, 1e-9)

    # Q crosses its middle 100 ps after the enable's, and its 20 to 80 % takes 0.6 of its 50 ps ramp
    for label in ("fresh", "aged"):
        assert measured[label]["delay"] == pytest.approx(100e-12, abs=0.5e-12)
        assert measured[label]["slew"] == pytest.approx(30e-12, abs=0.5e-12)


def test_latch_twin_whose_q_is_not_at_its_start_as_the_enable_opens_fails(kit, specs):
    point = latch_point(kit, specs, {"fresh": INPUTISOLATCH_1, "aged": "aged"}, "")
    waves = opening_waves(point, True, 1e-9, q_at_open=0.181)
    with pytest.raises(TwinError, match="the fresh Q is not at 0 V as the enable opens"):
        twins.measure_latch_run(waves, point, True, 1e-9)

    waves = opening_waves(point, True, 1e-9, q_at_open=0.179)
    assert twins.measure_latch_run(waves, point, True, 1e-9) is not None


def test_latch_twin_whose_q_has_not_settled_asks_for_a_longer_hold(kit, specs):
    point = latch_point(kit, specs, {"fresh": INPUTISOLATCH_1, "aged": "aged"}, "")
    waves = opening_waves(point, True, 1e-9, q_end=1.8 * 0.985)
    assert twins.measure_latch_run(waves, point, True, 1e-9) is None


@pytest.mark.ngspice
def test_latch_twins_agree_with_the_row_deck_and_the_reference(kit, specs, tmp_path):
    subcircuit = kit.subcircuit(INPUTISOLATCH_1)
    shifts = {d.name: 0.02 for d in subcircuit.transistors if d.is_nmos}
    text = "\n".join([subcircuit.text,
                      twins.renamed(netlist_text(subcircuit, shifts), INPUTISOLATCH_1, "aged"),
                      twins.reference_text(subcircuit.text, INPUTISOLATCH_1, "reference", shifts),
                      twins.reference_text(subcircuit.text, INPUTISOLATCH_1, "zero", dict.fromkeys(shifts, 0.0))])
    point = latch_point(kit, specs, {"fresh": INPUTISOLATCH_1, "aged": "aged", "reference": "reference",
                                     "zero": "zero"}, text)
    ngspice.start_worker(tmp_path)
    results, _ = twins.simulate(point)

    # the fresh instance against the latch's own row deck at the same point, a second simulation
    netlist = ngspice.cell_netlist(tmp_path / "latch.spice", subcircuit)
    row = characterise.Row(point.arc, 0, point.slew, [point.load], [(1e-9, 1e-9)], point.corner, netlist,
                           subcircuit.ports, point.models, point.thresholds, "row", point.time_scale,
                           point.cap_scale, edge=point.edge, data_pin="D", data_edge=point.data_edge,
                           settle=point.settle)
    row_results = characterise.simulate_row(row)[0]
    for edge in ("rise", "fall"):
        assert results[edge]["fresh"]["delay"] == pytest.approx(row_results[f"delay_{edge}"], rel=0.01)
        assert results[edge]["aged"]["delay"] == pytest.approx(results[edge]["reference"]["delay"], rel=1e-5)
        assert results[edge]["zero"]["delay"] == results[edge]["fresh"]["delay"]
        assert results[edge]["aged"]["delay"] > results[edge]["fresh"]["delay"]


def twin_record(aged_delay, reference_delay, output="fall", mission="harsh"):
    return {"mission": mission, "corner": "tt_n40C_1v80_aged", "cell": CLKINV_8, "arc": "A-Y", "output": output,
            "slew": 0.2, "load": 0.072, "item": f"{CLKINV_8}/tt_n40C_1v80_aged/A-Y/{output} at the harsh mission",
            "fresh": {"delay": 100 * PS, "slew": 50 * PS}, "aged": {"delay": aged_delay, "slew": 50 * PS},
            "reference": {"delay": reference_delay, "slew": 50 * PS}}


def test_judge_names_a_delay_shift_miss_at_the_harsh_mission():
    misses = twins.judge([twin_record(100.1 * PS, 105 * PS)], {"tt_n40C_1v80_aged": {"floor": 0.0}})
    assert [(key, text.split(":")[0]) for key, text in misses] == [
        (f"ucpathage:ageing:{CLKINV_8}/tt_n40C_1v80_aged/A-Y/fall/harsh",
         f"delay shift missed at {CLKINV_8}/tt_n40C_1v80_aged/A-Y/fall at the harsh mission")]


def test_a_listed_miss_is_open_and_an_unlisted_one_fails():
    records = [twin_record(90 * PS, 90 * PS, "rise"), twin_record(100.1 * PS, 105 * PS, "fall")]
    misses = twins.judge(records, {"tt_n40C_1v80_aged": {"floor": 0.0}})
    rise, fall = (twins.pending_key(record) for record in records)
    open_misses, failed, stale = twins.sorted_misses(misses, {rise}, records)
    assert [key for key, _ in open_misses] == [rise]
    assert [key for key, _ in failed] == [fall]
    assert stale == []


def test_a_listed_row_of_a_judged_record_that_passed_is_stale():
    records = [twin_record(100.2 * PS, 100.2 * PS)]
    misses = twins.judge(records, {"tt_n40C_1v80_aged": {"floor": 0.0}})
    key = twins.pending_key(records[0])
    other = f"ucpathage:ageing:{CLKINV_8}/tt_125C_1v80_aged/A-Y/rise/harsh"
    assert misses == []
    assert twins.sorted_misses(misses, {key, other, "ucpathage:paths"}, records) == ([], [], [key])


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_without_a_stress_result_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["ageing", "--set", "ci", "--build", str(tmp_path)])
    assert stopped.value.code == 2
    assert "run ucpathage stress --set ci first" in capsys.readouterr().err


def test_command_refuses_the_harsh_mission_that_the_stress_run_lacks(tmp_path, capsys):
    (tmp_path / "stress").mkdir()
    (tmp_path / "stress" / "ci.json").write_text(json.dumps(stress_result() | {"missions": {"default": {},
                                                                                          "harsh": None}}))
    with pytest.raises(SystemExit) as stopped:
        cli.main(["ageing", "--set", "ci", "--build", str(tmp_path), "--mission", "harsh"])
    assert stopped.value.code == 2
    assert "holds no harsh mission" in capsys.readouterr().err


def test_command_with_a_missing_pending_list_fails(tmp_path, capsys):
    (tmp_path / "stress").mkdir()
    (tmp_path / "stress" / "ci.json").write_text(json.dumps(stress_result()))
    with pytest.raises(SystemExit) as stopped:
        cli.main(["ageing", "--set", "ci", "--build", str(tmp_path), "--mission", "default",
                  "--pending", str(tmp_path / "pending")])
    assert stopped.value.code == 2
    assert "cannot read the pending list" in capsys.readouterr().err
