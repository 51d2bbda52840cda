# ---------------------------------------------------------------------------
# test_fanout.py    fanout-of-four delay, slew scale and low-supply settling
# ---------------------------------------------------------------------------

import string

import numpy as np
import pytest

from conftest import InlinePool, PREFIX, SUPPLIES
from ucpathage import characterise, fanout, ngspice
from ucpathage.characterise import Characteriser, CharacteriseError, Corner, Row, combinational_arcs
from ucpathage.fanout import FanoutError, Fo4

NS = 1e-9
US = 1e-6
ISOBUFSRC_4 = PREFIX + "lpflow_isobufsrc_4"


# ---------------------------------------------------------------------------
# Slew scale
# ---------------------------------------------------------------------------

def test_slew_scale_against_hand_calculation():
    # 9.72 us over 87.6 ps is 110,958.9, which two digits make 110,000
    assert fanout.slew_scale(9.72e-6, 87.6e-12) == 110_000.0

    # 0.9 V against 1.8 V, a ratio of 3.3 with no rounding
    assert fanout.slew_scale(2.31e-10, 7.0e-11) == pytest.approx(3.3, rel=1e-12, abs=0)


@pytest.mark.parametrize("value, rounded", [
    (124.999, 120.0),
    (125.001, 130.0),
    (0.0344999, 0.034),
    (0.0345001, 0.035),
    (9.949, 9.9),
    (9.951, 10.0),
])
def test_rounding_either_side_of_a_boundary(value, rounded):
    assert fanout.significant(value) == rounded


def test_slew_scale_orders_corner_over_reference():
    # a swapped ratio would give 0.25 for the slower corner
    assert fanout.slew_scale(4.0e-10, 1.0e-10) == 4.0
    assert fanout.slew_scale(1.0e-10, 4.0e-10) == 0.25


@pytest.mark.parametrize("delay, reference", [
    (0.0, 1e-10), (-1e-9, 1e-10), (float("nan"), 1e-10), (1e-9, 0.0), (1e-9, float("inf")),
])
def test_slew_scale_of_garbled_delays_fails(delay, reference):
    with pytest.raises(FanoutError):
        fanout.slew_scale(delay, reference)


# ---------------------------------------------------------------------------
# Corner list
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt_025C_0v66", "tt_n40C_0v61", "tt_025C_1v20"])
def test_supply_not_in_the_corner_list_is_refused(kit, tmp_path, name):
    with pytest.raises(CharacteriseError, match="is not in the corner list"):
        Characteriser(name, [ISOBUFSRC_4], SUPPLIES, kit=kit, build=tmp_path)


@pytest.mark.parametrize("name", ["tt_n40C_0v60", "tt_125C_0v75", "tt_025C_0v90", "tt_025C_1v80"])
def test_supply_in_the_corner_list_is_taken(kit, tmp_path, name):
    assert Characteriser(name, [ISOBUFSRC_4], SUPPLIES, kit=kit, build=tmp_path).corner.name == name


def test_slew_index_below_nominal_is_scaled(kit, tmp_path):
    low = Characteriser("tt_n40C_0v60", [ISOBUFSRC_4], SUPPLIES, kit=kit, build=tmp_path)
    with pytest.raises(CharacteriseError, match="not measured"):
        low.grid_slews([0.01, 1.5])
    low.slew_scale = 110_000.0
    assert low.grid_slews([0.01, 0.0230506, 1.5]) == [1100.0, 2535.566, 165000.0]

    nominal = Characteriser("tt_n40C_1v80", [ISOBUFSRC_4], SUPPLIES, kit=kit, build=tmp_path)
    nominal.slew_scale = 0.9
    assert nominal.grid_slews([0.01, 1.5]) == [0.01, 1.5]


# ---------------------------------------------------------------------------
# Chain measurement
# ---------------------------------------------------------------------------

# a 10 ps ramp from 10 ps, so stop is 100 ns with a hold of 99.98 ns
HOLD = 99.98 * NS
TIME = np.linspace(0.0, 100.0, 10001) * NS


def chain(rising, stage_delay, offset=0.0, vdd=0.6):
    """Nodes N0 to N4 as ramps of 2 ns, each starting one stage delay after the one before."""
    data = {"time": TIME}
    for node in range(fanout.STAGES + 1):
        high_at_end = (node % 2 == 0) == rising
        start = 10e-12 + node * stage_delay
        width = 10e-12 if node == 0 else 2 * NS
        first, last = (0.0, vdd) if high_at_end else (vdd, 0.0)
        data[f"v(n{node})"] = np.interp(TIME, [0.0, start, start + width, TIME[-1]], [first, first, last, last])
    data[f"v(n{fanout.STAGES})"] = data[f"v(n{fanout.STAGES})"] + offset
    return data


def test_chain_delay_of_each_edge(thresholds):
    rising = fanout.measure_edge(chain(True, 7 * NS), 0.6, True, HOLD, thresholds)
    falling = fanout.measure_edge(chain(False, 11 * NS), 0.6, False, HOLD, thresholds)

    # both nodes are 2 ns ramps, so the 50 % points lie one stage delay apart
    assert rising == pytest.approx(7 * NS, rel=1e-6, abs=0)
    assert falling == pytest.approx(11 * NS, rel=1e-6, abs=0)


@pytest.mark.parametrize("residual, settled", [(0.0059, True), (0.0061, False)])
def test_chain_not_settled(thresholds, residual, settled):
    # N4 ends high after a rising input, so a residual below the rail is the tail
    data = chain(True, 7 * NS, offset=-residual)
    assert (fanout.measure_edge(data, 0.6, True, HOLD, thresholds) is not None) == settled


@pytest.mark.parametrize("rising", [True, False])
def test_buffer_chain_settles_with_every_node_at_one_rail(rising):
    # every node of a buffer chain follows its input, so an inverting reading of it has not settled
    data = chain(rising, 7 * NS)
    for node in range(1, fanout.STAGES + 1, 2):
        data[f"v(n{node})"] = 0.6 - data[f"v(n{node})"]
    assert fanout.chain_settled(data, 0.6, rising, HOLD, inverting=False)
    assert not fanout.chain_settled(data, 0.6, rising, HOLD, inverting=True)
    assert fanout.chain_settled(chain(rising, 7 * NS), 0.6, rising, HOLD, inverting=True)


def test_chain_without_node_fails(thresholds):
    data = chain(True, 7 * NS)
    del data["v(n3)"]
    with pytest.raises(FanoutError, match="v\\(n3\\)"):
        fanout.measure_edge(data, 0.6, True, HOLD, thresholds)


def test_fo4_rise_and_fall_come_from_their_own_runs(kit, tmp_path, monkeypatch, thresholds):
    delays = {True: 3e-11, False: 5e-11}
    seen = []

    def stand_in(data, vdd, rising, hold, thresholds):
        seen.append(rising)
        return delays[rising]

    monkeypatch.setattr(fanout.ngspice, "run", lambda *arguments: None)
    monkeypatch.setattr(fanout.ngspice, "read_table", lambda path: None)
    monkeypatch.setattr(fanout, "measure_edge", stand_in)

    measured = fanout.fo4_delay(Corner.parse("tt_025C_1v80"), kit, tmp_path, thresholds)

    # the measured stage's output falls after a rising chain input
    assert (measured.fall, measured.rise) == (3e-11, 5e-11)
    assert measured.delay == pytest.approx(4e-11, rel=1e-12, abs=0)
    assert measured.runs == 2


@pytest.mark.parametrize("rise_input, fall_input", [(3e-11, 0.0), (-3e-11, 5e-11), (3e-11, float("nan"))])
def test_fo4_of_non_positive_delay_fails(kit, tmp_path, monkeypatch, thresholds, rise_input, fall_input):
    delays = {True: rise_input, False: fall_input}
    monkeypatch.setattr(fanout.ngspice, "run", lambda *arguments: None)
    monkeypatch.setattr(fanout.ngspice, "read_table", lambda path: None)
    monkeypatch.setattr(fanout, "measure_edge", lambda data, vdd, rising, hold, thresholds: delays[rising])
    with pytest.raises(FanoutError, match="not both positive"):
        fanout.fo4_delay(Corner.parse("tt_025C_1v80"), kit, tmp_path, thresholds)


@pytest.mark.parametrize("settles_on, passes", [(fanout.GROWTHS + 1, True), (fanout.GROWTHS + 2, False)])
def test_fo4_that_never_settles_fails_after_its_count(kit, tmp_path, monkeypatch, thresholds, settles_on, passes):
    runs = []
    monkeypatch.setattr(fanout.ngspice, "run", lambda deck, *arguments: runs.append(deck))
    monkeypatch.setattr(fanout.ngspice, "read_table", lambda path: None)
    monkeypatch.setattr(fanout, "measure_edge",
                        lambda data, vdd, rising, hold, thresholds: 1e-10 if len(runs) >= settles_on else None)
    corner = Corner.parse("tt_n40C_0v60")

    if passes:
        measured = fanout.fo4_delay(corner, kit, tmp_path, thresholds)
        assert measured.holds[0] == pytest.approx(fanout.FIRST_HOLD * fanout.HOLD_GROWTH ** fanout.GROWTHS,
                                                  rel=1e-12, abs=0)
        assert measured.runs == settles_on + 1
    else:
        with pytest.raises(FanoutError, match=r"not settled after 12 growths.*fo4_tt_n40C_0v60\.log"):
            fanout.fo4_delay(corner, kit, tmp_path, thresholds)
        assert len(runs) == fanout.GROWTHS + 1


def test_chain_deck_loads_every_node_with_four_inputs(kit):
    corner = Corner.parse("tt_n40C_0v60")
    deck = fanout.deck_text(corner, kit.subcircuit(fanout.CELL), kit.model_lines("tt"),
                            [(True, 1e-6), (False, 2e-6)], "fo4")
    lines = deck.splitlines()
    instances = [line.split() for line in lines if line.startswith("X") and line.endswith(fanout.CELL)]
    inputs = [words[1] for words in instances]
    for node in range(1, fanout.STAGES + 1):
        assert inputs.count(f"N{node}") == fanout.FANOUT, node
    assert inputs.count("N0") == 1
    assert ".temp -40" in lines
    assert "alterparam vstart=0.6" in lines and "alterparam vend=0" in lines
    assert [line for line in lines if line.startswith("wrdata")] == [
        "wrdata fo4.0.dat v(n0) v(n1) v(n2) v(n3) v(n4)", "wrdata fo4.1.dat v(n0) v(n1) v(n2) v(n3) v(n4)"]


# ---------------------------------------------------------------------------
# Probe at low supply
# ---------------------------------------------------------------------------

def low_supply_characteriser(kit, tmp_path):
    characteriser = Characteriser("tt_n40C_0v60", [ISOBUFSRC_4], SUPPLIES, kit=kit, build=tmp_path,
                                  log=lambda text: None,
                                  fanouts={"tt_n40C_0v60": Fo4("tt_n40C_0v60", 8e-6, 11e-6, (0, 0), 0, 0)})
    characteriser.use_ramp()
    characteriser.write_netlists()
    return characteriser


def test_probe_first_holds_follow_the_fanout_of_four_edges(kit, specs, tmp_path):
    characteriser = low_supply_characteriser(kit, tmp_path)
    arcs = {arc.related: arc for arc in combinational_arcs(specs[ISOBUFSRC_4])}

    # A is positive and SLEEP negative, so their first holds come in opposite orders
    assert characteriser.first_holds(arcs["A"]) == pytest.approx((80e-6, 110e-6), rel=1e-12, abs=0)
    assert characteriser.first_holds(arcs["SLEEP"]) == pytest.approx((110e-6, 80e-6), rel=1e-12, abs=0)


def test_probe_that_never_settles_fails_after_its_count(kit, specs, tmp_path, monkeypatch):
    characteriser = low_supply_characteriser(kit, tmp_path)
    arc = combinational_arcs(specs[ISOBUFSRC_4])[0]
    tables = {arc.key: characterise.ArcTables(arc, [1100.0, 165000.0], [0.0005, 0.5])}
    runs = []
    monkeypatch.setattr(characterise.ngspice, "_worker_folder", tmp_path)
    monkeypatch.setattr(characterise.ngspice, "run", lambda deck, *arguments: runs.append(deck))
    monkeypatch.setattr(characterise.ngspice, "read_table", lambda path: None)
    monkeypatch.setattr(characterise, "measure_edge", lambda data, row, rising, hold: None)

    with pytest.raises(CharacteriseError, match=r"not settled after 24 doublings.*\.log"):
        characteriser.probe(InlinePool(), [arc], tables)
    assert len(runs) == characterise.PROBE_DOUBLINGS + 1

    # The last run holds the rising input for its first hold doubled 24 times, from its delay
    # threshold half a ramp past a lead of a tenth of the ramp.
    ramp = characterise.ramp_seconds(1100.0, characteriser.thresholds)
    stop = 0.1 * ramp + 0.5 * ramp + 80e-6 * 2 ** 24
    step = stop / characterise.STEPS_PER_EDGE
    assert f"tran {step:.9e} {stop:.9e} 0 {step:.9e}" in runs[-1]


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_fo4_against_hand_written_chain(kit, cases, tmp_path, thresholds):
    corner = Corner.parse("tt_n40C_0v60")
    measured = fanout.fo4_delay(corner, kit, tmp_path / "product", thresholds, first_hold=128 * US)

    netlist = tmp_path / "clkinvkapwr_8.spice"
    netlist.write_text(kit.subcircuit(fanout.CELL).text)
    template = string.Template((cases / "fo4_second_simulation.sp").read_text())
    deck = template.substitute(models="\n".join(kit.model_lines("tt")), netlist=netlist)
    log = ngspice.run(deck, tmp_path / "hand", "hand")
    values = ngspice.measured_values(log, ["stage_rise", "stage_fall"])

    print(f"rise: product {measured.rise / US:.4f} us, hand deck {values['stage_rise'] / US:.4f} us")
    print(f"fall: product {measured.fall / US:.4f} us, hand deck {values['stage_fall'] / US:.4f} us")

    # the two edges differ by about 40 %, so a swap or a factor of 2 shows
    assert measured.rise == pytest.approx(values["stage_rise"], rel=0.02, abs=0)
    assert measured.fall == pytest.approx(values["stage_fall"], rel=0.02, abs=0)
