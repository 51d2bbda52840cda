# ---------------------------------------------------------------------------
# test_latch.py    latch sequences, judgements and the bisection
# ---------------------------------------------------------------------------

import re
import string
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import CASES, PREFIX, ROOT, SUPPLIES, data_already_final, sample_edge
from liberty.parser import parse_liberty

from ucpathage import characterise, edges, latch, ngspice
from ucpathage.characterise import CharacteriseError, Characteriser, Corner, Row, delay_arcs
from ucpathage.fanout import Fo4
from ucpathage.latch import LatchError, Search, bisect

LATCH = PREFIX + "lpflow_inputisolatch_1"
NOMINAL = "tt_025C_1v80"
NS = 1e-9
VDD = 1.8


def opening_arc(specs):
    return next(arc for arc in delay_arcs(specs[LATCH]) if arc.sequenced)


def latch_row(kit, specs, thresholds, slew=0.05, load=0.002, settle=0.3 * NS, hold=1 * NS):
    ramp = edges.ramp(NOMINAL, thresholds)
    arc = opening_arc(specs)
    subcircuit = kit.subcircuit(LATCH)
    return Row(arc, 0, slew, [load], [(hold, hold)], Corner.parse(NOMINAL), "/kit/latch.spice", subcircuit.ports,
               ("* kit models of process tt",), thresholds, "latch", edge=ramp, data_pin="D", data_edge=ramp,
               settle=settle)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("crossing", [0.3141, 0.9, -0.2])
def test_bisection_finds_a_known_crossing(crossing):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= crossing

    value, count = bisect(passes, -1.0, 1.0, 1e-3)
    assert crossing <= value <= crossing + 1e-3
    assert count == len(calls) <= latch.BISECTIONS


@pytest.mark.parametrize("limit, passes", [(12, True), (11, False)])
def test_bisection_just_past_its_count_limit_fails(limit, passes):
    # a bracket of 1 closes to 1/1024 in ten halvings, twelve calls with the two ends
    if passes:
        value, count = bisect(lambda x: x >= 0.5001, 0.0, 1.0, 1 / 1024, limit=limit)
        assert count == 12
        assert 0.5001 <= value <= 0.5001 + 1 / 1024
    else:
        with pytest.raises(LatchError, match="after 11 simulations"):
            bisect(lambda x: x >= 0.5001, 0.0, 1.0, 1 / 1024, limit=limit)


@pytest.mark.parametrize("answer, side", [(True, "pass"), (False, "fail")])
def test_bisection_with_both_ends_on_one_side_fails(answer, side):
    with pytest.raises(LatchError, match=f"both ends .* {side}"):
        bisect(lambda x: answer, 0.0, 1.0, 1e-3)


def test_bisection_that_runs_the_other_way_fails():
    with pytest.raises(LatchError, match="other way"):
        bisect(lambda x: x <= 0.5, 0.0, 1.0, 1e-3)


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 1e-3), (1.0, 0.0, 1e-3), (0.0, 1.0, 0.0)])
def test_bisection_of_a_garbled_bracket_fails(low, high, resolution):
    with pytest.raises(LatchError):
        bisect(lambda x: x >= 0.5, low, high, resolution)


# ---------------------------------------------------------------------------
# Sequences
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_opening_sequence_sets_the_state_before_the_opening(kit, specs, thresholds, rising):
    row = latch_row(kit, specs, thresholds)
    sequence = characterise.opening_sequence(row, rising, 1 * NS)
    span = edges.span_seconds(row.slew, thresholds)
    duration = edges.ramp(NOMINAL, thresholds).duration()

    # closing, a settle, data, a settle, opening, in that order and none overlapping
    assert sequence.close > 0
    assert sequence.data == pytest.approx(sequence.close + span * duration + row.settle)
    assert sequence.open == pytest.approx(sequence.data + span * duration + row.settle)
    assert sequence.reclose > sequence.stop
    assert sequence.data_rises is rising

    # the measured part is a row run's window, stepped as a row run is
    _, lead, stop = characterise.window(row.edge, row.slew, thresholds, 1e-9, 1 * NS)
    assert sequence.stop - (sequence.open - lead) == pytest.approx(stop)
    assert sequence.step == pytest.approx(stop / characterise.STEPS_PER_EDGE)


def test_latch_row_without_its_settling_time_fails(kit, specs, thresholds):
    row = latch_row(kit, specs, thresholds, settle=0.0)
    sequence = characterise.opening_sequence(row, True, 1 * NS)
    with pytest.raises(CharacteriseError, match="settling time"):
        characterise.latch_deck(row, [(sequence, 1e-15, "out.dat")], "row")


def test_latch_deck_names_each_pin_by_its_role(kit, specs, thresholds):
    row = latch_row(kit, specs, thresholds)
    text = characterise.opening_deck([(row, 0.002, True, 1 * NS), (row, 0.002, False, 1 * NS)])
    instance = next(line for line in text.splitlines() if line.startswith("Xcell"))
    assert instance.split()[1:] == ["DATA", "ENABLE", "VGND", "VNB", "VPB", "VPWR", "OUT", LATCH]
    assert text.count("tran ") == 2
    assert "alterparam drise=1" in text and "alterparam drise=0" in text


# ---------------------------------------------------------------------------
# Judgements on made-up waveforms
# ---------------------------------------------------------------------------

def steady(level, stop=10 * NS, points=101):
    times = np.linspace(0.0, stop, points)
    return {"time": times, "v(out)": np.full(points, level)}


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_start_check_just_past_its_limit(kit, specs, thresholds, offset, passes):
    row = latch_row(kit, specs, thresholds)
    data = steady(offset * VDD)
    if passes:
        characterise.check_start(data, row, 0.0, 1 * NS, "as the enable opens")
    else:
        with pytest.raises(CharacteriseError, match="did not set the latch's state"):
            characterise.check_start(data, row, 0.0, 1 * NS, "as the enable opens")


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_hold_disturbance_just_past_its_limit(kit, specs, thresholds, rising, share, passes):
    search = Search("hold", rising, latch_row(kit, specs, thresholds), 0.05)
    held = 0.0 if rising else VDD
    data = steady(held)
    sign = 1 if rising else -1
    data["v(out)"][60] = held + sign * share * VDD
    assert latch.hold_passes(search, 0.0, data) is passes


def setup_waveforms(search, separation, delay):
    """D's ramp and a Q ramp of the same slew that crosses its threshold delay after D's."""
    sequence = latch.separation_sequence(search, -separation)
    times = np.linspace(0.0, sequence.stop, 20001)
    span = edges.span_seconds(search.data_slew, search.row.thresholds)
    full = span / 0.6
    rising = search.rising

    def ramp(start):
        share = np.clip((times - start) / full, 0.0, 1.0)
        return VDD * (share if rising else 1 - share)

    return {"time": times, "v(data)": ramp(sequence.data), "v(out)": ramp(sequence.data + delay)}


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("growth, passes", [(1.099, True), (1.101, False)])
def test_setup_delay_growth_just_past_its_limit(kit, specs, thresholds, rising, growth, passes):
    search = Search("setup", rising, latch_row(kit, specs, thresholds), 0.05, transparent=(100e-12, 50e-12),
                    degrade=0.1)
    search.earliest = -1 * NS
    data = setup_waveforms(search, 0.5 * NS, growth * 100e-12)
    assert latch.setup_passes(search, 0.5 * NS, data) is passes


def test_setup_that_q_never_takes_fails(kit, specs, thresholds):
    search = Search("setup", True, latch_row(kit, specs, thresholds), 0.05, transparent=(100e-12, 50e-12))
    search.earliest = -1 * NS
    data = setup_waveforms(search, 0.5 * NS, 100e-12)
    data["v(out)"] = np.zeros_like(data["v(out)"])
    assert latch.setup_passes(search, 0.5 * NS, data) is False


# ---------------------------------------------------------------------------
# Low end of the pulse-width search
# ---------------------------------------------------------------------------

def corner_gap(sequence, edge):
    """The least time between a corner of the opening enable edge and one of the reclosing edge."""
    opening = [sequence.open + sequence.enable_span * at for at in edge.times(True)]
    reclosing = [sequence.reclose + sequence.enable_span * at for at in edge.times(False)]
    return min(abs(a - b) for a in opening for b in reclosing)


@pytest.mark.parametrize("slew", [0.01, 0.5, 1.5])
def test_pulse_search_starts_from_a_runt_whose_thresholds_do_not_meet(kit, specs, thresholds, monkeypatch, slew):
    edge = sample_edge(ROOT / "lib" / "tt_025C_1v80.lib", LATCH, "SLEEP_B", NOMINAL)
    row = latch_row(kit, specs, thresholds, slew=slew)
    row.edge = edge
    search = Search("pulse", True, row, 0.05, opening=(100e-12, 50e-12))

    widths = []
    monkeypatch.setattr(latch, "simulate", lambda search, session, sequence, tag: sequence)
    monkeypatch.setattr(latch, "pulse_passes", lambda search, width, run: widths.append(width) or width > 0.3 * NS)
    latch.search_in(search, SimpleNamespace(log_path="latch.log"))
    assert widths[0] == -latch.RESOLUTION_FLOOR

    # where the thresholds meet, the two edges' corners at the threshold fall within rounding of each other
    assert corner_gap(latch.pulse_sequence(search, 0.0), edge) < 1e-18
    assert corner_gap(latch.pulse_sequence(search, widths[0]), edge) > 1e-16


# ---------------------------------------------------------------------------
# ngspice runs of the kit's latch
# ---------------------------------------------------------------------------

@pytest.fixture
def kit_latch_row(kit, specs, tmp_path):
    # a made-up fanout-of-four delay of 75 ps settles each step for 0.3 ns
    fanouts = {NOMINAL: Fo4(NOMINAL, 75e-12, 75e-12, (1 * NS, 1 * NS), 0.0, 0)}
    characteriser = Characteriser(NOMINAL, [LATCH], SUPPLIES, kit=kit, build=tmp_path, jobs=1, log=lambda text: None,
                                  fanouts=fanouts)
    characteriser.write_netlists()
    characteriser.use_ramp()
    row = characteriser._row(opening_arc(specs), 0, 0.05, [0.002], [(1 * NS, 1 * NS)], 0)
    assert row.settle == pytest.approx(0.3 * NS)
    return row


def test_opening_row_of_the_kit_latch(kit_latch_row, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "_worker_folder", tmp_path / "run")
    results = characterise.settle_row(kit_latch_row)[0][0]

    # Q rises in one run and falls in the other, both after the opening
    for edge in ("rise", "fall"):
        assert 10e-12 < results[f"delay_{edge}"] < 1 * NS
        assert 5e-12 < results[f"slew_{edge}"] < 1 * NS
    for name in characterise.CAPACITANCES:
        assert 0.5e-15 < results[name] < 5e-15


def test_deck_whose_data_is_not_set_opposite_fails(kit_latch_row, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "_worker_folder", tmp_path / "run")
    data_already_final(monkeypatch)
    with pytest.raises(CharacteriseError, match=f"{LATCH} at {NOMINAL}, slew 0.05: Q is at .* at the start"):
        characterise.settle_row(kit_latch_row)


# ---------------------------------------------------------------------------
# Second simulation of the committed sample's setup and hold
# ---------------------------------------------------------------------------

SAMPLE = ROOT / "lib" / "tt_025C_1v80.lib"
ENABLE_SLEW = DATA_SLEW = 0.5   # ns, the middle of the kit's constraint grid
SHORT = 10e-12                  # s, past the bisection's resolution there, 1/1024 of a bracket near 5.5 ns
THRESHOLD_AT = 2 * NS           # of the edge whose threshold the other's follows


def sample_constraint(timing_type, group):
    """One value of the sample's latch constraints at the middle point, in s."""
    library = parse_liberty(SAMPLE.read_text())
    unquoted = lambda value: str(value).strip('"')
    cell = next(c for c in library.get_groups("cell") if unquoted(c.args[0]) == LATCH)
    pin = next(p for p in cell.get_groups("pin") if unquoted(p.args[0]) == "D")
    timing = next(t for t in pin.get_groups("timing") if unquoted(t["timing_type"]) == timing_type)
    table = timing.get_groups(group)[0]
    enable_slews = [float(x) for x in table.get_array("index_1").flatten()]
    data_slews = [float(x) for x in table.get_array("index_2").flatten()]
    values = table.get_array("values").reshape(len(enable_slews), len(data_slews)).astype(float)
    return float(values[enable_slews.index(ENABLE_SLEW)][data_slews.index(DATA_SLEW)]) * NS


def pwl(points):
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def edge_points(edge, rising, slew, threshold_at):
    """An edge of the sample's waveform whose 50 % crossing lies at threshold_at, with its start level."""
    span = slew * NS
    to_threshold = span * float(np.interp(0.5, edge.levels, edge.times(rising)))
    points = edge.points(rising, span, threshold_at - to_threshold, VDD)
    return [(0.0, points[0][1]), *points]


def second_run(kit, folder, label, data, enable, rising, opening=((0.0, 0.0),), reclosing=((0.0, VDD),)):
    """ngspice's .meas of one run, with None for a crossing that did not happen.

    Q drives 0.5 fF, the smallest load of the sample's D to Q index, which the searches use.
    """
    netlist = folder / "latch.spice"
    netlist.write_text(kit.subcircuit(LATCH).text)
    sources = {"data": list(data), "enable": list(enable), "opening": list(opening), "reclosing": list(reclosing)}
    stop = max(points[-1][0] for points in sources.values()) + 3 * NS
    text = (CASES / "latch_constraint.sp").read_text()
    deck = string.Template(text).substitute(
        label=label, models="\n".join(kit.model_lines("tt")), netlist=netlist, load="0.5f", step="1p",
        stop=f"{stop:.6e}", end=f"{stop - 10e-12:.6e}", cross="rise" if rising else "fall",
        **{name: pwl(points + [(stop, points[-1][1])]) for name, points in sources.items()})
    name = label.replace(" ", "_")
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    # ngspice prints a measurement that found no crossing on stderr and leaves it out of stdout
    done = subprocess.run([ngspice.executable(), "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    values = {}
    for quantity in ("data_at", "q_at", "q_high", "q_low", "q_end"):
        match = re.search(rf"^{quantity}\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)
        failed = re.search(rf"\.meas tran {quantity} .* failed!", done.stderr)
        assert bool(match) != bool(failed), f"{name}: {quantity} neither measured nor failed in ngspice's output"
        values[quantity] = float(match.group(1)) if match else None
    assert all(values[quantity] is not None for quantity in ("data_at", "q_high", "q_low", "q_end"))
    return values


@pytest.fixture(scope="module")
def sample_edges():
    return {pin: sample_edge(SAMPLE, LATCH, pin, NOMINAL) for pin in ("D", "SLEEP_B")}


def setup_taken(kit, sample_edges, folder, rising, short):
    """Whether Q takes D and keeps it, within 10 % of its open delay, at the written setup and short of it."""
    setup = sample_constraint("setup_falling", "rise_constraint" if rising else "fall_constraint")
    data = edge_points(sample_edges["D"], rising, DATA_SLEW, THRESHOLD_AT)
    edge = "rise" if rising else "fall"
    open_run = second_run(kit, folder, f"setup {edge} open", data, [(0.0, VDD)], rising)
    transparent = open_run["q_at"] - open_run["data_at"]

    taken = {}
    for label, separation in (("at", setup), ("short", setup - short)):
        enable = edge_points(sample_edges["SLEEP_B"], False, ENABLE_SLEW, THRESHOLD_AT + separation)
        run = second_run(kit, folder, f"setup {edge} {label}", data, enable, rising)
        final = VDD if rising else 0.0
        taken[label] = (run["q_at"] is not None and run["q_at"] - run["data_at"] <= 1.1 * transparent
                        and abs(run["q_end"] - final) <= 0.1 * VDD)
    return taken


@pytest.mark.parametrize("rising", [True, False])
def test_sample_setup_holds_to_its_definition_in_a_second_simulation(kit, sample_edges, tmp_path, rising):
    # the written setup lets Q take D within 10 % of its open delay and keep it, and 10 ps less does not
    assert setup_taken(kit, sample_edges, tmp_path, rising, SHORT) == {"at": True, "short": False}


@pytest.mark.parametrize("rising", [True, pytest.param(False, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason=(
        "Q still takes D 4 ps short of the written setup_falling fall_constraint of 229.5 ps. The bisection "
        "closes its bracket of about 5.5 ns there to 1/1024 of it, 5.4 ps, and writes the end that passes.")))])
def test_sample_setup_fails_4_ps_short(kit, sample_edges, tmp_path, rising):
    assert setup_taken(kit, sample_edges, tmp_path, rising, 4e-12) == {"at": True, "short": False}


@pytest.mark.parametrize("rising", [True, False])
def test_sample_hold_holds_to_its_definition_in_a_second_simulation(kit, sample_edges, tmp_path, rising):
    hold = sample_constraint("hold_falling", "rise_constraint" if rising else "fall_constraint")
    enable = edge_points(sample_edges["SLEEP_B"], False, ENABLE_SLEW, THRESHOLD_AT)
    edge = "rise" if rising else "fall"

    strays = {}
    for label, separation in (("at", hold), ("short", hold - SHORT)):
        data = edge_points(sample_edges["D"], rising, DATA_SLEW, THRESHOLD_AT + separation)
        run = second_run(kit, tmp_path, f"hold {edge} {label}", data, enable, rising)
        strays[label] = run["q_high"] if rising else VDD - run["q_low"]

    # Q held its rail within 10 % of the swing at the written hold, and not 10 ps earlier
    assert strays["at"] <= 0.1 * VDD
    assert strays["short"] > 0.1 * VDD


def sample_pulse_width():
    """The sample's minimum pulse width of SLEEP_B high at the middle enable slew, in s."""
    library = parse_liberty(SAMPLE.read_text())
    unquoted = lambda value: str(value).strip('"')
    cell = next(c for c in library.get_groups("cell") if unquoted(c.args[0]) == LATCH)
    pin = next(p for p in cell.get_groups("pin") if unquoted(p.args[0]) == "SLEEP_B")
    timing = next(t for t in pin.get_groups("timing") if unquoted(t["timing_type"]) == "min_pulse_width")
    table = timing.get_groups("rise_constraint")[0]
    slews = [float(x) for x in table.get_array("index_1").flatten()]
    return float(table.get_array("values").flatten().astype(float)[slews.index(ENABLE_SLEW)]) * NS


def pulse_taken(kit, sample_edges, folder):
    """Whether Q takes D on each edge after a pulse of the written width and of SHORT less."""
    width = sample_pulse_width()
    enable_edge = sample_edges["SLEEP_B"]

    # closed at 2 ns on Q opposite to D, D set at 4 ns, then a pulse whose crossings open at 6 ns
    closing = edge_points(enable_edge, False, ENABLE_SLEW, THRESHOLD_AT)
    opening = edge_points(enable_edge, True, ENABLE_SLEW, 3 * THRESHOLD_AT)
    taken = {}
    for rising in (True, False):
        data = edge_points(sample_edges["D"], rising, DATA_SLEW, 2 * THRESHOLD_AT)
        edge = "rise" if rising else "fall"
        for label, pulse in (("at", width), ("short", width - SHORT)):
            reclosing = edge_points(enable_edge, False, ENABLE_SLEW, 3 * THRESHOLD_AT + pulse)
            run = second_run(kit, folder, f"pulse {edge} {label}", data, closing, rising, opening, reclosing)
            final = VDD if rising else 0.0
            taken[(edge, label)] = abs(run["q_end"] - final) <= 0.1 * VDD
    return taken


def test_sample_pulse_width_holds_to_its_definition_in_a_second_simulation(kit, sample_edges, tmp_path):
    taken = pulse_taken(kit, sample_edges, tmp_path)

    # Q takes D on both edges after the written width, the wider of the two, and misses on one 10 ps short
    assert taken[("rise", "at")] and taken[("fall", "at")]
    assert not (taken[("rise", "short")] and taken[("fall", "short")])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "Q still rises after a pulse 10 ps short of the written width of 452.2 ps, which is the wider of the two Q "
    "edges' widths, that of Q falling."))
def test_sample_pulse_width_misses_10_ps_short_with_q_rising(kit, sample_edges, tmp_path):
    assert not pulse_taken(kit, sample_edges, tmp_path)[("rise", "short")]
