# ---------------------------------------------------------------------------
# test_edges.py    driver edges, their stretch and their Liberty group
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ucpathage import characterise, edges, measure, ngspice
from ucpathage.characterise import Corner, Row, combinational_arcs
from ucpathage.edges import Edge, EdgeError

CORNER = "tt_n40C_0v60"
VDD = 0.6
TAU = 1e-6
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


def step_response(rising, tau=TAU, vdd=VDD, points=200_001, stop=12.0):
    """1 - exp(-t/tau) from t = 0, on a fine grid, rising or mirrored."""
    time = np.linspace(0.0, stop * tau, points)
    travelled = 1.0 - np.exp(-time / tau)
    return time, vdd * (travelled if rising else 1.0 - travelled)


def recorded_edge(thresholds):
    """A driver edge recorded from a step response, both edges alike."""
    levels = edges.edge_levels(thresholds)
    times = {rising: edges.normalised_times(*step_response(rising), VDD, rising, levels, thresholds, CORNER)
             for rising in (True, False)}
    return Edge(CORNER, "step", levels, times[True], times[False], "step")


def row_of(specs, thresholds, slew, edge):
    arc = next(a for a in combinational_arcs(specs[INVERTER]) if a.related == "A")
    return Row(arc, 0, slew, [0.01], [(1e-9, 1e-9)], Corner.parse(CORNER), "/kit/cell.spice", [],
               ("* models",), thresholds, "row", edge=edge)


# ---------------------------------------------------------------------------
# Recording
# ---------------------------------------------------------------------------

def test_step_response_against_hand_calculation(thresholds):
    edge = recorded_edge(thresholds)

    # t(l) = -tau ln(1 - l); from the 1 % start, in spans of tau ln(0.8 / 0.2)
    def by_hand(level):
        travelled = 1.0 - edges.END_SHARE if level == 1.0 else max(level, edges.START_SHARE)
        return (-math.log(1.0 - travelled) + math.log(1.0 - edges.START_SHARE)) / math.log(4.0)

    expected = [by_hand(level) for level in edge.levels]
    assert edge.rise == pytest.approx(expected, rel=1e-5, abs=1e-6)
    assert edge.fall == pytest.approx(expected, rel=1e-5, abs=1e-6)

    # the long tail of DR-21: 80 % lies 0.66 spans past 50 %, 20 % only 0.34 before it
    at = dict(zip(edge.levels, edge.rise))
    assert at[0.8] - at[0.5] == pytest.approx(math.log(2.5) / math.log(4.0), rel=1e-5)
    assert at[0.5] - at[0.2] == pytest.approx(math.log(1.6) / math.log(4.0), rel=1e-5)


def test_levels_hold_the_header_thresholds(thresholds):
    levels = edges.edge_levels(thresholds)
    for share in (0.2, 0.5, 0.8):
        assert share in levels
    assert levels[0] == 0.0 and levels[-1] == 1.0


def test_recorded_edge_that_never_reaches_a_level_fails(thresholds):
    time, value = step_response(True, stop=3.0)
    with pytest.raises(EdgeError, match=f"{CORNER}.*misses a level"):
        edges.normalised_times(time, value, VDD, True, edges.edge_levels(thresholds), thresholds, CORNER)


def test_chain_deck_loads_the_recorded_node_with_the_pin(kit):
    from ucpathage import fanout

    receiver = fanout.Receiver(kit.subcircuit("sky130_fd_sc_hd__lpflow_isobufsrc_16"), "SLEEP", "X", {"A": 1}, 17e-15)
    cell = edges.SOURCES["buffer_chain"][0]
    deck = fanout.deck_text(Corner.parse(CORNER), kit.subcircuit(cell), kit.model_lines("tt"), [(True, 1e-6)], "edge",
                            input="A", output="X", receivers={edges.RECORDED_NODE: [receiver]})
    lines = deck.splitlines()
    on_node = [line.split() for line in lines if line.startswith("X") and " N3 " in f" {line} "]

    # the third stage drives the fourth and the pin, and none of its own copies
    assert sorted(words[0] for words in on_node) == ["XR3_1", "XS3", "XS4"]
    pin_line = next(words for words in on_node if words[0] == "XR3_1")
    assert pin_line[-1] == "sky130_fd_sc_hd__lpflow_isobufsrc_16"
    assert "VR3_1_A R3_1_A 0 0.6" in lines
    assert "CR3_1 N3_r1 0 1.700000000e-14" in lines
    assert sum(1 for line in lines if line.startswith(".subckt sky130_fd_sc_hd__lpflow_isobufsrc_16 ")) == 1


def test_unknown_source_fails(kit, thresholds, tmp_path):
    with pytest.raises(EdgeError, match=f"{CORNER}: driver edge source 'nokit_chain'"):
        edges.record(Corner.parse(CORNER), kit, tmp_path, thresholds, "nokit_chain")


def test_ramp_source_is_the_header_ramp(kit, thresholds, tmp_path):
    edge, seconds = edges.record(Corner.parse(CORNER), kit, tmp_path, thresholds, edges.RAMP)
    assert seconds == 0.0
    assert edge.levels == (0.0, 0.2, 0.8, 1.0)
    assert edge.rise == pytest.approx((0.0, 1 / 3, 4 / 3, 5 / 3), rel=1e-12)
    assert edge.fall == edge.rise


# ---------------------------------------------------------------------------
# Stretch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slew", [0.01, 1.5, 165_000.0])
@pytest.mark.parametrize("rising", [True, False])
def test_stretched_edge_crosses_its_thresholds_one_slew_apart(specs, thresholds, slew, rising):
    edge = recorded_edge(thresholds)
    row = row_of(specs, thresholds, slew, edge)
    times, volts = zip(*characterise.input_points(row, rising, 1e-9))

    _, measured = measure.edge(np.array(times), np.array(volts), VDD, rising, thresholds, output=False)

    assert measured == pytest.approx(slew * 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_stretched_edge_runs_from_rail_to_rail(specs, thresholds, rising):
    edge = recorded_edge(thresholds)
    row = row_of(specs, thresholds, 0.5, edge)
    points = characterise.input_points(row, rising, 1e-9)
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    assert points[0] == (0.0, start)
    assert points[-1][1] == end
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_deck_applies_each_edge_in_ngspice(kit, specs, thresholds, tmp_path):
    # a rising edge faster than the falling one, so a swapped sense shows at every level
    levels = (0.0, 0.2, 0.5, 0.8, 1.0)
    edge = Edge(CORNER, "trial", levels, (0.0, 0.4, 0.9, 1.4, 3.0), (0.0, 0.1, 0.3, 1.1, 1.5))
    netlist = ngspice.cell_netlist(tmp_path / "cell.spice", kit.subcircuit(INVERTER))
    arc = next(a for a in combinational_arcs(specs[INVERTER]) if a.related == "A")
    row = Row(arc, 0, 500.0, [0.01], [(2e-7, 2e-7)], Corner.parse(CORNER), netlist,
              kit.subcircuit(INVERTER).ports, kit.model_lines("tt"), thresholds, "edge_trial", edge=edge)
    runs = [(row, 0.01, True, 2e-7), (row, 0.01, False, 2e-7)]
    outputs = [characterise.run_output(row, number) for number in range(2)]
    ngspice.run(characterise.deck_text(runs), tmp_path, "edge_trial", outputs)

    for (_, _, rising, hold), output in zip(runs, outputs):
        data = ngspice.read_table(tmp_path / output)
        for time, volts in characterise.input_points(row, rising, hold)[1:-1]:
            assert float(np.interp(time, data["time"], data["v(in)"])) == pytest.approx(volts, abs=1e-4 * VDD)
        _, slew = measure.edge(data["time"], data["v(in)"], VDD, rising, thresholds, output=False)
        assert slew == pytest.approx(500e-9, rel=1e-3)


# ---------------------------------------------------------------------------
# Checks of an edge
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise, message", [
    ((0.0, 0.5, 0.4, 2.0), "rise time goes backwards from 0.5 at 0.2 to 0.4 at 0.8"),
    ((0.0, 0.5, 0.5, 2.0), "rise time goes backwards"),
    ((0.1, 0.5, 1.5, 2.0), "the rise edge starts at 0.1, not at 0"),
    ((0.0, 0.5, float("nan"), 2.0), "a rise time is not finite"),
    ((0.0, 0.5, 1.5), "3 rise times for 4 levels"),
])
def test_garbled_times_fail_with_the_corner(rise, message):
    with pytest.raises(EdgeError, match=f"^{CORNER}: driver edge trial: {message}"):
        Edge(CORNER, "trial", (0.0, 0.2, 0.8, 1.0), rise, (0.0, 0.5, 1.5, 2.0))


@pytest.mark.parametrize("levels, message", [
    ((0.0, 0.2, 1.2, 1.0), "voltage 1.2 of the swing lies outside 0 to 1"),
    ((-0.1, 0.2, 0.8, 1.0), "voltage -0.1 of the swing lies outside 0 to 1"),
    ((0.0, 0.2, 0.8, 0.9), "levels run from 0 to 0.9"),
    ((0.0, 0.8, 0.2, 1.0), "levels do not rise at every point"),
])
def test_voltages_outside_the_swing_fail_with_the_corner(levels, message):
    with pytest.raises(EdgeError, match=f"^{CORNER}: driver edge trial: {message}"):
        Edge(CORNER, "trial", levels, (0.0, 0.5, 1.5, 2.0), (0.0, 0.5, 1.5, 2.0))


def saved(tmp_path, thresholds, corner=CORNER):
    pin_edges = {f"{INVERTER}/A": recorded_edge(thresholds)}
    edges.save(tmp_path / "edges.json", corner, "buffer_chain", pin_edges)
    return pin_edges


def test_saved_edges_read_back(thresholds, tmp_path):
    pin_edges = saved(tmp_path, thresholds)
    assert edges.load(tmp_path / "edges.json", CORNER) == pin_edges


def test_saved_edges_of_another_corner_fail(thresholds, tmp_path):
    saved(tmp_path, thresholds)
    with pytest.raises(EdgeError, match="tt_025C_1v80: .* holds the driver edges of tt_n40C_0v60"):
        edges.load(tmp_path / "edges.json", "tt_025C_1v80")


@pytest.mark.parametrize("text", [
    "{",
    json.dumps({"corner": CORNER}),
    json.dumps({"corner": CORNER, "pins": {}}),
    json.dumps({"corner": CORNER, "pins": {"x/A": {"corner": CORNER, "name": "x"}}}),
    json.dumps({"corner": CORNER, "pins": {"x/A": {"corner": CORNER, "name": "x", "levels": [0, 1],
                                                   "rise": [0, -1], "fall": [0, 1]}}}),
])
def test_garbled_edge_file_fails(tmp_path, text):
    (tmp_path / "edges.json").write_text(text)
    with pytest.raises(EdgeError, match=CORNER):
        edges.load(tmp_path / "edges.json", CORNER)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(EdgeError, match="cannot read the driver edges"):
        edges.load(tmp_path / "absent.json", CORNER)


# ---------------------------------------------------------------------------
# Liberty group
# ---------------------------------------------------------------------------

def waveform_library(edge, slews, thresholds):
    lines = ["library (trial) {"]
    for rising in (True, False):
        lines += edges.waveform_group(edge, rising, slews, thresholds, "driver_waveform_template")
    return parse_liberty("\n".join(lines + ["}"]))


def read_back(library, name, slew):
    """One row of a named waveform at a slew, linear between its index slews as signoff reads it."""
    group = next(g for g in library.get_groups("normalized_driver_waveform")
                 if str(g.get("driver_waveform_name")).strip('"') == name)
    slews = np.array(group.get_array("index_1")).ravel().astype(float)
    values = np.array(group.get_array("values")).astype(float)
    return np.array([np.interp(slew, slews, values[:, column]) for column in range(values.shape[1])])


@pytest.mark.parametrize("slew", [0.7, 3.9, 120_000.0])
def test_liberty_group_gives_the_stretched_edge_between_its_slews(thresholds, slew):
    edge = recorded_edge(thresholds)
    library = waveform_library(edge, [0.5, 2.0, 40_000.0, 165_000.0], thresholds)
    for rising in (True, False):
        values = read_back(library, edge.waveform_name(rising), slew)
        expected = [slew * t for t in edge.times(rising)]
        assert values == pytest.approx(expected, rel=1e-7)


def test_liberty_group_names_each_edge(thresholds):
    edge = recorded_edge(thresholds)
    library = waveform_library(edge, [1.0, 2.0], thresholds)
    names = [str(g.get("driver_waveform_name")).strip('"') for g in library.get_groups("normalized_driver_waveform")]
    assert names == ["step_rise", "step_fall"]


@pytest.mark.parametrize("slews", [[], [0.0, 1.0], [-1.0, 1.0]])
def test_liberty_group_without_positive_slews_fails(thresholds, slews):
    with pytest.raises(EdgeError, match=CORNER):
        edges.waveform_group(recorded_edge(thresholds), True, slews, thresholds, "driver_waveform_template")


def written_library(kit, specs, thresholds, tmp_path, edge, corner=CORNER):
    from ucpathage import liberty
    from ucpathage.characterise import ArcTables

    arc = next(a for a in combinational_arcs(specs[INVERTER]) if a.related == "A")
    entry = ArcTables(arc, [0.5, 2.0], [0.001, 0.01])
    entry.values = {(s, l): {"delay_rise": 1e-9, "delay_fall": 1e-9, "slew_rise": 1e-9, "slew_fall": 1e-9,
                             "cap_rise": 1e-14, "cap_fall": 1e-14} for s in entry.slews for l in entry.loads}
    path = liberty.write(tmp_path / "trial.lib", corner, [INVERTER], specs, {arc.key: entry}, kit.header(), kit,
                         "pytest", {(INVERTER, "A"): edge})
    return parse_liberty(path.read_text())


def input_pin(library):
    cell = library.get_groups("cell")[0]
    return next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "A")


def test_written_library_carries_the_edge_and_names_it_in_its_pin(kit, specs, thresholds, tmp_path):
    edge = recorded_edge(thresholds)
    library = written_library(kit, specs, thresholds, tmp_path, edge)

    names = [str(g.get("driver_waveform_name")).strip('"') for g in library.get_groups("normalized_driver_waveform")]
    assert names == ["ramp", "step_rise", "step_fall"]
    pin = input_pin(library)
    assert str(pin.get("driver_waveform_rise")).strip('"') == "step_rise"
    assert str(pin.get("driver_waveform_fall")).strip('"') == "step_fall"
    assert library.get_groups("cell")[0].get("driver_waveform_rise") is None
    for rising in (True, False):
        assert read_back(library, edge.waveform_name(rising), 1.25) == pytest.approx(
            [1.25 * t for t in edge.times(rising)], rel=1e-7)


def test_written_library_with_the_ramp_names_the_header_ramp(kit, specs, thresholds, tmp_path):
    library = written_library(kit, specs, thresholds, tmp_path, edges.ramp(CORNER, thresholds))
    assert len(library.get_groups("normalized_driver_waveform")) == 1
    pin = input_pin(library)
    assert str(pin.get("driver_waveform_rise")).strip('"') == "ramp"
    assert str(pin.get("driver_waveform_fall")).strip('"') == "ramp"


def test_written_library_refuses_a_pin_without_its_edge(kit, specs, thresholds, tmp_path):
    from ucpathage import liberty
    from ucpathage.characterise import ArcTables
    from ucpathage.liberty import LibertyError

    arc = next(a for a in combinational_arcs(specs[INVERTER]) if a.related == "A")
    entry = ArcTables(arc, [0.5, 2.0], [0.001, 0.01])
    entry.values = {(s, l): {"delay_rise": 1e-9, "delay_fall": 1e-9, "slew_rise": 1e-9, "slew_fall": 1e-9,
                             "cap_rise": 1e-14, "cap_fall": 1e-14} for s in entry.slews for l in entry.loads}
    others = {("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A"): recorded_edge(thresholds)}
    with pytest.raises(LibertyError, match=f"{CORNER}: no driver edge of .*clkinvkapwr_8/A"):
        liberty.write(tmp_path / "trial.lib", CORNER, [INVERTER], specs, {arc.key: entry}, kit.header(), kit, "pytest",
                      others)


def test_written_library_refuses_the_edge_of_another_corner(kit, specs, thresholds, tmp_path):
    from ucpathage.liberty import LibertyError

    with pytest.raises(LibertyError, match="tt_025C_1v80: the driver edge of .*clkinvkapwr_8/A is of tt_n40C_0v60"):
        written_library(kit, specs, thresholds, tmp_path, recorded_edge(thresholds), "tt_025C_1v80")


# ---------------------------------------------------------------------------
# Replay against the chain
# ---------------------------------------------------------------------------

REPLAY_DECK = """* replay of the recorded driver edge into the chain's fourth stage
{models}
{subcircuit}
.temp {temp}
{supplies}
Vreplay N3 0 pwl({pwl})
{instances}
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata replay.dat v(n3) v(n4)
.endc
.end
"""


def test_replayed_edge_against_the_chain(kit, thresholds, tmp_path, monkeypatch):
    from ucpathage import fanout
    from ucpathage.kit import GROUND_PINS, SUPPLY_PINS, netlist_text

    corner = Corner.parse("tt_025C_1v80")
    cell, input_pin, output_pin, levels, inverting = edges.SOURCES[edges.SOURCE]

    # the chain's waveforms as record reads them, from its one run
    runs = []
    settle_chain = fanout.settle_chain

    def kept(*arguments, **keywords):
        runs.append(settle_chain(*arguments, **keywords))
        return runs[-1]

    monkeypatch.setattr(fanout, "settle_chain", kept)

    # the edge at lpflow_clkinvkapwr_8 A, the receiver of design review DR-21
    edge, _ = edges.record(corner, kit, tmp_path / "record", thresholds, pin=edges.Pin(INVERTER, "A", "Y", (), 20e-15))
    waveforms = runs[0][0]
    subcircuit = kit.subcircuit(cell)
    ports = subcircuit.ports
    supplies = [f"V{p} {p} 0 {corner.vdd}" for p in ports if p in SUPPLY_PINS]
    supplies += [f"V{p} {p} 0 0" for p in ports if p in GROUND_PINS]
    supplies += [f"Vside_{p} SIDE_{p} 0 {corner.vdd if level else 0}" for p, level in levels.items()]

    def instance(label, node_in, node_out):
        nets = [node_in if p == input_pin else node_out if p == output_pin else f"SIDE_{p}" if p in levels else p
                for p in ports]
        return f"X{label} {' '.join(nets)} {cell}"

    instances = [instance("S4", "N3", "N4")] + [instance(f"L4_{n}", "N4", f"N4_{n}") for n in range(1, 5)]

    for chain_rises, data in waveforms.items():
        node_rises = chain_rises if not inverting or edges.RECORDED_NODE % 2 == 0 else not chain_rises
        output_rises = node_rises if not inverting else not node_rises
        t_in, span = measure.edge(data["time"], data["v(n3)"], corner.vdd, node_rises, thresholds, output=False)
        t_out, _ = measure.edge(data["time"], data["v(n4)"], corner.vdd, output_rises, thresholds, start=t_in)
        chain_delay = t_out - t_in

        points = edge.points(node_rises, span, 1e-10, corner.vdd)
        stop = points[-1][0] + 10 * chain_delay + 1e-10
        pwl = " ".join(f"{t:.12e} {v:.9g}" for t, v in [(0.0, points[0][1]), *points])
        deck = REPLAY_DECK.format(models="\n".join(kit.model_lines("tt")),
                                  subcircuit=netlist_text(subcircuit, merge=True), temp=corner.temp,
                                  supplies="\n".join(supplies), pwl=pwl, instances="\n".join(instances),
                                  step=stop / 4000, stop=stop)
        folder = tmp_path / f"replay_{node_rises}"
        ngspice.run(deck, folder, "replay", ["replay.dat"])
        replay = ngspice.read_table(folder / "replay.dat")
        r_in, _ = measure.edge(replay["time"], replay["v(n3)"], corner.vdd, node_rises, thresholds, output=False)
        r_out, _ = measure.edge(replay["time"], replay["v(n4)"], corner.vdd, output_rises, thresholds, start=r_in)

        print(f"node {'rising' if node_rises else 'falling'}: chain {chain_delay / 1e-12:.3f} ps, "
              f"replay {(r_out - r_in) / 1e-12:.3f} ps")
        assert r_out - r_in == pytest.approx(chain_delay, rel=0.005, abs=0)
