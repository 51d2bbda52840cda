# ---------------------------------------------------------------------------
# characterise.py    delay, slew and capacitance tables from ngspice
# ---------------------------------------------------------------------------

import functools
import json
import os
import re
import time
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from . import edges, fanout, measure, ngspice
from .kit import GROUND_PINS, REFERENCE_CORNER, SUPPLY_PINS, Kit, KitError, parallel_groups
from .project import read_text, write_text

ARCS_BOUND_SHARE = 0.05   # 5 % or 2 ps, whichever is larger
ARCS_BOUND_FLOOR = 2e-12
REFINE_LIMIT = ARCS_BOUND_SHARE / 2
REFINE_FLOOR = ARCS_BOUND_FLOOR / 2
REFINE_PASSES = 4
CENTRE_SHARE = 0.5        # of the refinement limit, a cell's mean edge misses added
SETTLE_RETRIES = 4
LOADS_PER_DECK = 32       # two transients each
PROBE_DOUBLINGS = 24
EDGES_TO_HOLD = 3.0       # hold is this many estimated output edge times
LEAD_SHARE = 0.1          # of the input edge, before it starts
PROBE_FIRST_HOLD = 10.0   # fanout-of-four delays of the output edge


class CharacteriseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corners and cells
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    aged: bool

    @classmethod
    def parse(cls, name):
        # the kit writes three digits above zero and n with two below, so each corner has one name
        match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n\d\d|\d{3})C_(\d)v(\d\d)(_aged)?", name)
        if not match:
            raise CharacteriseError(f"corner name {name!r} is not like tt_025C_1v80 or tt_n40C_0v60_aged")
        process, degrees, volts, hundredths, aged = match.groups()
        temp = -int(degrees[1:]) if degrees.startswith("n") else int(degrees)
        return cls(name, process, int(volts) + int(hundredths) / 100, temp, bool(aged))


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    pin: str
    sense: str
    type: str
    sides: tuple

    @property
    def key(self):
        return f"{self.cell}/{self.related}/{self.pin}"

    @property
    def sequenced(self):
        """Whether the arc's runs set a latch's state before the measured edge."""
        return self.type == "rising_edge"

    @property
    def output_rises_first(self):
        """The output edge that follows the input's rising edge."""
        if self.sequenced:
            # both runs open the latch, and the first is the one in which Q rises
            return True
        if self.sense == "positive_unate":
            return True
        if self.sense == "negative_unate":
            return False
        raise CharacteriseError(f"{self.key}: sense {self.sense} has no single output edge")


def load_cells(path=None):
    if path is None:
        text = resources.files("ucpathage").joinpath("cells.toml").read_text()
    else:
        text = read_text(path, CharacteriseError, "cells description")
    try:
        cells = tomllib.loads(text)["cell"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise CharacteriseError(f"cells description: {error}") from error
    return {cell["name"]: cell for cell in cells}


DELAY_TYPES = ("combinational", "rising_edge")
CONSTRAINT_TYPES = ("setup_falling", "hold_falling")


def delay_arcs(cell, types=DELAY_TYPES):
    """A cell's delay arcs of the given timing types, with their side states."""
    arcs = []
    for entry in cell["arc"]:
        if entry["type"] not in DELAY_TYPES + CONSTRAINT_TYPES:
            raise CharacteriseError(f"{cell['name']}: arc type {entry['type']} is not built")
        if entry["type"] not in types:
            continue
        if entry["type"] == "rising_edge" and "latch" not in cell:
            raise CharacteriseError(f"{cell['name']}: a rising_edge arc needs the cell's latch group")
        sides = tuple(tuple(sorted(side.items())) for side in entry["sides"])
        arcs.append(Arc(cell["name"], entry["related"], entry["pin"], entry["sense"], entry["type"], sides))
    return arcs


def combinational_arcs(cell):
    return delay_arcs(cell, ("combinational",))


# ---------------------------------------------------------------------------
# Row decks
# ---------------------------------------------------------------------------

EDGES = (True, False)     # rising input, then falling

# One edge's window over 1,000 is about the step of the earlier two-edge window over 2,000,
# at which delays stop moving within 0.3 %, and finer where one edge is much the slower.
STEPS_PER_EDGE = 1000


@dataclass
class Row:
    """One slew of one arc and side state, with the loads still to simulate.

    Each load has a pair of holds, after the rising and after the falling input edge. Slew and
    loads are in the library's units, which time_scale and cap_scale give in s and F. The input
    is the driver edge of the arc's input pin stretched to the slew, or the header's ramp where
    edge is None. A latch row also names its data pin, that pin's edge, and the time in s for
    which each step of its sequence settles.
    """
    arc: Arc
    side: int
    slew: float
    loads: list
    holds: list
    corner: Corner
    netlist: str
    ports: list
    models: tuple
    thresholds: dict
    name: str = ""
    time_scale: float = 1e-9
    cap_scale: float = 1e-12
    steps: int = STEPS_PER_EDGE
    edge: edges.Edge = None
    data_pin: str = ""
    data_edge: edges.Edge = None
    settle: float = 0.0


def ramp_seconds(slew, thresholds, time_scale=1e-9):
    """Full 0 to 100 % time of a straight ramp whose lower-to-upper time is the slew."""
    fraction = thresholds["slew_upper_rise"] - thresholds["slew_lower_rise"]
    return slew * time_scale * thresholds["derate"] / fraction


def input_edge(row):
    return row.edge or edges.ramp(row.corner.name, row.thresholds)


def window(edge, slew, thresholds, time_scale, hold):
    """Longer input edge, its start and the end of its run, in s.

    The hold runs from the input's delay threshold, and the run lasts a lead past the end of the
    input edge at least, since ngspice stops on a breakpoint at the end of a run. A driver edge's
    tail is several spans long, and a window that added the hold after it would leave too few
    steps on a fast output edge.
    """
    span = edges.span_seconds(slew, thresholds, time_scale)
    duration = span * edge.duration()
    lead = max(LEAD_SHARE * duration, 1e-12)
    return duration, lead, lead + max(duration + lead, span * edge.delay_time(thresholds) + hold)


def edge_times(row, hold):
    """Longer input edge, start of the input edge and end of one run, in s."""
    return window(input_edge(row), row.slew, row.thresholds, row.time_scale, hold)


def input_points(row, rising, hold):
    """The input's (time, voltage) points over one run."""
    _, lead, stop = edge_times(row, hold)
    vdd = row.corner.vdd
    span = edges.span_seconds(row.slew, row.thresholds, row.time_scale)
    points = input_edge(row).points(rising, span, lead, vdd)
    return [(0.0, points[0][1]), *points, (stop, points[-1][1])]


def pwl_text(edge, lead="lead", span="span", rise="rise", start="vstart", end="vend"):
    """The input source's pwl, whose times follow lead, span and rise, and voltages vstart and vend."""
    words = [f"0 {{{start}}}"]
    for level, up, down in zip(edge.levels, edge.rise, edge.fall):
        at = f"{up:.9g}" if up == down else f"({rise}*{up:.9g}+(1-{rise})*{down:.9g})"
        words.append(f"{{{lead}+{span}*{at}}} {{{start}+({end}-{start})*{level:.9g}}}")
    return "pwl(" + " ".join(words) + ")"


def port_nets(row):
    """Nets of the cell's ports in a row deck, and the sources of supplies and side inputs."""
    return instance_nets(row.ports, row.arc, row.side, row.corner.vdd, "IN", "OUT")


def instance_nets(ports, arc, side, vdd, input_net, output_net, prefix=""):
    """Nets of one instance's ports, and the sources of its supplies and side inputs.

    Side inputs take the prefix in their net names, so that two instances in one deck keep
    their own levels. Supplies keep their port names and are shared.
    """
    levels = dict(arc.sides[side])
    nets = []
    sources = []
    for port in ports:
        if port == arc.related:
            nets.append(input_net)
        elif port == arc.pin:
            nets.append(output_net)
        elif supply_source(port, vdd):
            nets.append(port)
            sources.append(supply_source(port, vdd))
        elif port in levels:
            net = prefix + port
            nets.append(net)
            sources.append(f"Vside_{net} {net} 0 {vdd if levels[port] else 0}")
        else:
            raise CharacteriseError(f"{arc.key}: port {port} has no level")
    return nets, sources


def supply_source(port, vdd):
    """The source of a supply or ground port, which keeps its port's name, or None for a signal."""
    if port in SUPPLY_PINS:
        return f"V{port} {port} 0 {vdd}"
    if port in GROUND_PINS:
        return f"V{port} {port} 0 0"
    return None


def run_output(row, number):
    return f"{row.name}.{number}.dat"


def deck_text(runs):
    """Row deck of one transient a (row, load, rising input, hold) run, each from its own operating point.

    The rows of one deck share their arc, side state, corner and netlist, and each run sets its own
    slew through lead and ramp.
    """
    if not runs:
        raise CharacteriseError("a row deck needs at least one run")
    row = runs[0][0]
    arc, corner = row.arc, row.corner
    for other, _, _, _ in runs:
        if (other.arc, other.side, other.corner, other.netlist) != (arc, row.side, corner, row.netlist):
            raise CharacteriseError(f"{row.name}: {other.name} is not of the same arc, side, corner and netlist")
    nets, supplies = port_nets(row)

    edge = input_edge(row)
    for other, _, _, _ in runs:
        if input_edge(other) != edge:
            raise CharacteriseError(f"{row.name}: {other.name} has another input edge")

    lines = []
    for number, (own, load, rising, hold) in enumerate(runs):
        _, lead, stop = edge_times(own, hold)
        start, end = (0, corner.vdd) if rising else (corner.vdd, 0)
        span = edges.span_seconds(own.slew, own.thresholds, own.time_scale)
        parameters = {"lead": f"{lead:.9e}", "span": f"{span:.9e}", "rise": int(rising),
                      "cload": f"{load * own.cap_scale:.9e}", "vstart": start, "vend": end}
        lines += ngspice.transient_lines(parameters, stop, own.steps, run_output(row, number),
                                         ["v(in)", "v(out)", "i(vin)"])

    _, load, _, hold = runs[0]
    _, lead, _ = edge_times(row, hold)
    slews = " ".join(dict.fromkeys(f"{own.slew:g}" for own, _, _, _ in runs))
    return ngspice.deck(
        "arc.sp", cell=arc.cell, related=arc.related, pin=arc.pin, corner=corner.name, slew=slews,
        process=corner.process, models="\n".join(row.models), netlist=row.netlist, temp=corner.temp,
        lead=f"{lead:.9e}", span=f"{edges.span_seconds(row.slew, row.thresholds, row.time_scale):.9e}",
        cload=f"{load * row.cap_scale:.9e}", edge=edge.name, pwl=pwl_text(edge),
        supplies="\n".join(supplies), vdd=corner.vdd, ports=" ".join(nets), runs="\n".join(lines))


def output_edge(arc, rising_input):
    """'rise' or 'fall', the output edge that one input edge drives."""
    return "rise" if arc.output_rises_first == rising_input else "fall"


def measure_edge(data, row, rising_input, hold):
    """Delay and slew of the output edge after one input edge, and the input's charges.

    Returns None when the output has not settled at the end of the hold.
    """
    vdd = row.corner.vdd
    thresholds = row.thresholds
    _, lead, stop = edge_times(row, hold)
    missing = [name for name in ("time", "v(in)", "v(out)", "i(vin)") if name not in data]
    if missing:
        raise CharacteriseError(f"{row.name}: no column {', '.join(missing)} in the row's waveforms")
    times, vin, vout, iin = data["time"], data["v(in)"], data["v(out)"], data["i(vin)"]
    edge = output_edge(row.arc, rising_input)

    start_level = 0.0 if edge == "rise" else vdd
    if not measure.settled(times, vout, start_level, 0.1 * vdd, 0.0):
        raise CharacteriseError(f"{row.arc.key}: output does not start at {start_level} V; the arc is not sensitised")
    if not measure.settled(times, vout, vdd - start_level, measure.SETTLED_FRACTION * vdd, stop):
        return None

    t_in, _ = measure.edge(times, vin, vdd, rising_input, thresholds, start=lead, stop=stop, output=False)
    t_out, slew = measure.edge(times, vout, vdd, edge == "rise", thresholds, start=lead, stop=stop)

    # the source current is negative while it charges the pin
    sign, pin_edge = (-1.0, "rise") if rising_input else (1.0, "fall")
    return {
        f"delay_{edge}": t_out - t_in,
        f"slew_{edge}": slew,
        f"cap_{pin_edge}": sign * measure.charge(times, iin, lead, t_in) / threshold_swing(thresholds, rising_input, vdd),
        f"swing_cap_{pin_edge}": sign * measure.charge(times, iin, lead, stop) / vdd,
    }


def threshold_swing(thresholds, rising, vdd):
    """Voltage an input moves from its rail to its delay threshold."""
    if rising:
        return thresholds["input_rise"] * vdd
    return (1.0 - thresholds["input_fall"]) * vdd


# ---------------------------------------------------------------------------
# Latch decks
# ---------------------------------------------------------------------------

SETTLE_FANOUTS = 4.0      # fanout-of-four delays after each step of a latch sequence
START_SHARE = 0.1         # of the swing, the most that Q may sit from the rail it must start at
LATCH_VECTORS = ("v(enable)", "v(data)", "v(out)", "i(vclose)")


@dataclass(frozen=True)
class Sequence:
    """One latch run, the starts of its edges and its end in s.

    The enable closes, opens and closes again, each edge enable_span between its slew thresholds,
    and the data moves once. An edge that starts after stop takes no part in the run.
    """
    close: float
    open: float
    reclose: float
    data: float
    data_rises: bool
    enable_span: float
    data_span: float
    stop: float
    step: float


def opening_sequence(row, rising, hold):
    """The sequence of a latch row's run in which the opening enable moves Q up or down (DR-4).

    The latch starts transparent with D opposite to its final value, closes, takes its final D
    and only then opens. The measured part from the opening on is timed as a row run is.
    """
    enable, data = input_edge(row), row.data_edge or edges.ramp(row.corner.name, row.thresholds)
    span = edges.span_seconds(row.slew, row.thresholds, row.time_scale)
    _, lead, window_stop = window(enable, row.slew, row.thresholds, row.time_scale, hold)

    close = lead
    moved = close + span * enable.duration(False) + row.settle
    opening = moved + span * data.duration(rising) + row.settle
    stop = opening - lead + window_stop
    return Sequence(close, opening, 2 * stop, moved, rising, span, span, stop, window_stop / row.steps)


def latch_nets(ports, enable, data, output, vdd):
    """Nets of the latch instance's ports, and the sources of its supplies."""
    nets, sources = [], []
    roles = {enable: "ENABLE", data: "DATA", output: "OUT"}
    for port in ports:
        if port in roles:
            nets.append(roles[port])
        elif supply_source(port, vdd):
            nets.append(port)
            sources.append(supply_source(port, vdd))
        else:
            raise CharacteriseError(f"latch port {port} is neither enable, data, output nor supply")
    return nets, sources


def edge_pwl(edge, rising, lead, vdd):
    """pwl of one fixed edge of the enable, its times following lead and espan."""
    begin, end = (0.0, vdd) if rising else (vdd, 0.0)
    words = [f"0 {begin:.9g}"]
    for level, at in zip(edge.levels, edge.times(rising)):
        words.append(f"{{{lead}+espan*{at:.9g}}} {begin + (end - begin) * level:.9g}")
    return "pwl(" + " ".join(words) + ")"


def sequence_parameters(sequence, load, vdd):
    start, end = (0, vdd) if sequence.data_rises else (vdd, 0)
    return {"close": f"{sequence.close:.9e}", "open": f"{sequence.open:.9e}",
            "reclose": f"{sequence.reclose:.9e}", "espan": f"{sequence.enable_span:.9e}",
            "data": f"{sequence.data:.9e}", "dspan": f"{sequence.data_span:.9e}",
            "drise": int(sequence.data_rises), "dstart": start, "dend": end, "cload": f"{load:.9e}"}


def sequence_lines(sequence, load, vdd, output, vectors=LATCH_VECTORS):
    """Control lines of one latch run from its own operating point, its waveforms written to output."""
    step = sequence.step
    return [*ngspice.restart_lines(sequence_parameters(sequence, load, vdd)),
            f"tran {step:.9e} {sequence.stop:.9e} 0 {step:.9e}", f"wrdata {output} {' '.join(vectors)}"]


def latch_deck(row, runs, kind):
    """A latch deck of one (sequence, load in F, output file) a run, each from its own operating point.

    Every run starts from the transparent latch, so the operating point sets its state.
    """
    if not runs:
        raise CharacteriseError("a latch deck needs at least one run")
    if row.settle <= 0 or not row.data_pin:
        raise CharacteriseError(f"{row.name}: a latch row needs its data pin and a settling time")
    corner = row.corner
    nets, supplies = latch_nets(row.ports, row.arc.related, row.data_pin, row.arc.pin, corner.vdd)
    enable = input_edge(row)
    data = row.data_edge or edges.ramp(corner.name, row.thresholds)

    lines = [line for sequence, load, output in runs for line in sequence_lines(sequence, load, corner.vdd, output)]
    first, load, _ = runs[0]
    fields = sequence_parameters(first, load, corner.vdd)
    return ngspice.deck(
        "latch.sp", kind=kind, cell=row.arc.cell, corner=corner.name, process=corner.process,
        models="\n".join(row.models), netlist=row.netlist, temp=corner.temp, vdd=corner.vdd,
        close=fields["close"], open=fields["open"], reclose=fields["reclose"], espan=fields["espan"],
        data=fields["data"], dspan=fields["dspan"], cload=fields["cload"], supplies="\n".join(supplies),
        close_pwl=edge_pwl(enable, False, "close", corner.vdd), open_pwl=edge_pwl(enable, True, "open", corner.vdd),
        reclose_pwl=edge_pwl(enable, False, "reclose", corner.vdd), offset=f"{-corner.vdd:g}",
        data_pwl=pwl_text(data, "data", "dspan", "drise", "dstart", "dend"), ports=" ".join(nets), runs="\n".join(lines))


def opening_deck(runs):
    """Row deck of a latch's rising_edge arc, one run a (row, load, Q rising, hold)."""
    row = runs[0][0]
    for other, _, _, _ in runs:
        if (other.arc, other.corner, other.netlist) != (row.arc, row.corner, row.netlist):
            raise CharacteriseError(f"{row.name}: {other.name} is not of the same arc, corner and netlist")
    sequences = [(opening_sequence(own, rising, hold), load * own.cap_scale, run_output(row, number))
                 for number, (own, load, rising, hold) in enumerate(runs)]
    return latch_deck(row, sequences, f"row {row.arc.related} to {row.arc.pin}, slew {row.slew:g}")


def check_start(data, row, level, at, what):
    """Refuse a latch run whose Q is not within START_SHARE of level at time at (DR-4)."""
    vdd = row.corner.vdd
    found = float(np.interp(at, data["time"], data["v(out)"]))
    if abs(found - level) > START_SHARE * vdd:
        raise CharacteriseError(f"{row.arc.cell} at {row.corner.name}, slew {row.slew:g}: Q is at {found:.3f} V "
                                f"{what}, not at {level:g} V; the deck did not set the latch's state")


def measure_opening(data, row, rising, hold):
    """Delay and slew of Q after the opening enable, and the enable's charges; None if Q has not settled.

    The run in which Q rises gives the enable's rising charges from the opening, and the one in
    which Q falls gives its falling charges from the closing.
    """
    missing = [name for name in ("time", *LATCH_VECTORS) if name not in data]
    if missing:
        raise CharacteriseError(f"{row.name}: no column {', '.join(missing)} in the latch run's waveforms")
    vdd, thresholds = row.corner.vdd, row.thresholds
    sequence = opening_sequence(row, rising, hold)
    times, enable, out, current = data["time"], data["v(enable)"], data["v(out)"], data["i(vclose)"]
    start = 0.0 if rising else vdd
    check_start(data, row, start, 0.0, "at the start")
    check_start(data, row, start, sequence.open, "as the enable opens")
    if not measure.settled(times, out, vdd - start, measure.SETTLED_FRACTION * vdd, sequence.stop):
        return None

    t_in, _ = measure.edge(times, enable, vdd, True, thresholds, start=sequence.open, stop=sequence.stop, output=False)
    t_out, slew = measure.edge(times, out, vdd, rising, thresholds, start=sequence.open, stop=sequence.stop)
    edge = "rise" if rising else "fall"
    result = {f"delay_{edge}": t_out - t_in, f"slew_{edge}": slew}

    # the enable's source current is negative while it charges the pin
    if rising:
        result["cap_rise"] = -measure.charge(times, current, sequence.open, t_in) / threshold_swing(
            thresholds, True, vdd)
        result["swing_cap_rise"] = -measure.charge(times, current, sequence.open, sequence.stop) / vdd
    else:
        t_close, _ = measure.edge(times, enable, vdd, False, thresholds, start=sequence.close, stop=sequence.data,
                                  output=False)
        result["cap_fall"] = measure.charge(times, current, sequence.close, t_close) / threshold_swing(
            thresholds, False, vdd)
        result["swing_cap_fall"] = measure.charge(times, current, sequence.close, sequence.data) / vdd
    return result


def simulate_row(row, retries=SETTLE_RETRIES):
    """Run one row deck, and again with a doubled hold for each load and edge that has not settled."""
    return settle_row(row, retries)[0]


def settle_row(row, retries=SETTLE_RETRIES):
    """As simulate_row, with the pair of holds at which each load settled."""
    return settle_rows([row], retries)[0]


def timed_rows(rows, retries=SETTLE_RETRIES):
    """Each row's results from one deck, and the worker's seconds."""
    started = time.perf_counter()
    results = [results for results, _ in settle_rows(rows, retries)]
    return results, time.perf_counter() - started


def settle_rows(rows, retries=SETTLE_RETRIES):
    """Rows of one arc and side state in one deck, each with its results and the holds at which they settled.

    A load and edge that has not settled runs again with its hold doubled, alone with the others
    that have not.
    """
    folder = ngspice.worker_folder()
    for row in rows:
        if len(row.holds) != len(row.loads) or not all(
                isinstance(pair, (tuple, list)) and len(pair) == len(EDGES) for pair in row.holds):
            raise CharacteriseError(f"{row.name}: each load needs a hold for the rising and the falling input")
    name = rows[0].name
    holds = [[list(pair) for pair in row.holds] for row in rows]
    results = [[{} for _ in row.loads] for row in rows]
    pending = [(number, index, edge) for number, row in enumerate(rows)
               for index in range(len(row.loads)) for edge in range(len(EDGES))]
    for _ in range(retries + 1):
        runs = [(rows[number], rows[number].loads[index], EDGES[edge], holds[number][index][edge])
                for number, index, edge in pending]
        # the deck names its outputs after its first run's row, which a retry may have left out
        outputs = [run_output(runs[0][0], position) for position in range(len(runs))]
        sequenced = runs[0][0].arc.sequenced
        ngspice.run((opening_deck if sequenced else deck_text)(runs), folder, name, outputs)
        still = []
        for output, (number, index, edge), (row, _, rising, hold) in zip(outputs, pending, runs):
            part = (measure_opening if sequenced else measure_edge)(ngspice.read_table(folder / output), row,
                                                                   rising, hold)
            if part is None:
                holds[number][index][edge] *= 2
                still.append((number, index, edge))
            else:
                results[number][index] |= part
        pending = still
        if not pending:
            return [(own, [tuple(pair) for pair in pairs]) for own, pairs in zip(results, holds)]
    unsettled = ", ".join(f"slew {rows[number].slew} load {rows[number].loads[index]} "
                          f"({'rising' if EDGES[edge] else 'falling'} input)" for number, index, edge in pending)
    raise CharacteriseError(f"{rows[0].arc.key}: output not settled after {retries} doublings of the hold at "
                            f"{unsettled}; see {folder}/{name}.log")


def packed(rows, loads_per_deck=LOADS_PER_DECK):
    """Rows of one arc and side state gathered into decks of up to loads_per_deck loads, slews in order.

    A row with more loads than that is a deck of its own. Each deck loads the kit's models once,
    which costs about as much as three transients of a row.
    """
    groups = {}
    for row in sorted(rows, key=lambda row: row.slew):
        groups.setdefault((row.arc.key, row.side), []).append(row)
    decks = []
    for group in groups.values():
        deck = []
        for row in group:
            if deck and sum(len(other.loads) for other in deck) + len(row.loads) > loads_per_deck:
                decks.append(deck)
                deck = []
            deck.append(row)
        decks.append(deck)
    return decks


# ---------------------------------------------------------------------------
# Tables and refinement
# ---------------------------------------------------------------------------

QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
CAPACITANCES = ("cap_rise", "cap_fall", "swing_cap_rise", "swing_cap_fall")


def slowest(per_side):
    """Of the side states' results at one point, the slowest for each output edge."""
    if not per_side:
        raise CharacteriseError("no side state was simulated")
    result = dict(per_side[0])
    for other in per_side[1:]:
        for edge in ("rise", "fall"):
            if other[f"delay_{edge}"] > result[f"delay_{edge}"]:
                result[f"delay_{edge}"] = other[f"delay_{edge}"]
                result[f"slew_{edge}"] = other[f"slew_{edge}"]
        for name in CAPACITANCES:
            result[name] = max(result[name], other[name])
    return result


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index[:-1], index[1:])]


def bilinear(slews, loads, table, slew, load, extrapolate=False):
    """Table value at one point, linear in both axes as OpenSTA reads a table, and beyond the index
    from its end intervals where extrapolate is set."""
    if len(slews) < 2 or len(loads) < 2:
        raise CharacteriseError("a table needs two or more points on each index")
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    if not extrapolate and not (-1e-9 <= x <= 1 + 1e-9 and -1e-9 <= y <= 1 + 1e-9):
        raise CharacteriseError(f"point ({slew}, {load}) lies outside the table")
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j]
            + (1 - x) * y * table[i][j + 1] + x * y * table[i + 1][j + 1])


def check_points(slews, loads):
    """Grid points and the midpoints of each index interval along the other index's points."""
    points = {(s, l) for s in slews for l in loads + midpoints(loads)}
    points |= {(m, l) for m in midpoints(slews) for l in loads}
    return points


def edge_misses(slews, loads, values, limit=REFINE_LIMIT, floor=REFINE_FLOOR):
    """Miss of every edge midpoint against its two neighbours, as a share of the limit.

    Returns the misses along the slew index, [slew interval][load], and along the load index,
    [slew][load interval], each by quantity.
    """
    along_slews, along_loads = {}, {}
    for quantity in QUANTITIES:
        def miss(point, first, second):
            interpolated = (values[first][quantity] + values[second][quantity]) / 2
            return _miss(values[point][quantity], interpolated, limit, floor)

        along_slews[quantity] = [[miss((middle, load), (slews[i], load), (slews[i + 1], load)) for load in loads]
                                 for i, middle in enumerate(midpoints(slews))]
        along_loads[quantity] = [[miss((slew, middle), (slew, loads[j]), (slew, loads[j + 1]))
                                  for j, middle in enumerate(midpoints(loads))] for slew in slews]
    return along_slews, along_loads


def cell_edge_means(along_slews, along_loads, quantity, i, j):
    """Mean miss of the two slew edges and of the two load edges of table cell (i, j)."""
    slew_edges = (along_slews[quantity][i][j] + along_slews[quantity][i][j + 1]) / 2
    load_edges = (along_loads[quantity][i][j] + along_loads[quantity][i + 1][j]) / 2
    return slew_edges, load_edges


def centres_to_check(slews, loads, values, limit=REFINE_LIMIT, floor=REFINE_FLOOR):
    """Centres of the table cells whose mean slew-edge and load-edge misses add past CENTRE_SHARE.

    Each edge of x² + y² on a unit cell misses by a quarter and the centre by a half, so a
    centre can miss by about the sum of its cell's edge misses while each edge passes.
    """
    along_slews, along_loads = edge_misses(slews, loads, values, limit, floor)
    centres = set()
    for i, middle_slew in enumerate(midpoints(slews)):
        for j, middle_load in enumerate(midpoints(loads)):
            if any(sum(cell_edge_means(along_slews, along_loads, quantity, i, j)) > CENTRE_SHARE
                   for quantity in QUANTITIES):
                centres.add((middle_slew, middle_load))
    return centres


def refinement(slews, loads, values, limit=REFINE_LIMIT, floor=REFINE_FLOOR):
    """Points to add to each index, and the worst edge-midpoint and centre misses as shares of the limit.

    An edge midpoint that misses joins its index. A centre that misses adds its slew or its load,
    on the axis whose two edges of that cell miss more on average. A centre that values does not
    hold was not chosen for simulation and is not judged.
    """
    along_slews, along_loads = edge_misses(slews, loads, values, limit, floor)
    add_slews, add_loads = set(), set()
    worst_edge = worst_centre = 0.0
    for quantity in QUANTITIES:
        for i, middle in enumerate(midpoints(slews)):
            for j, _ in enumerate(loads):
                miss = along_slews[quantity][i][j]
                worst_edge = max(worst_edge, miss)
                if miss > 1:
                    add_slews.add(middle)
        for i, slew in enumerate(slews):
            for j, middle in enumerate(midpoints(loads)):
                miss = along_loads[quantity][i][j]
                worst_edge = max(worst_edge, miss)
                if miss > 1:
                    add_loads.add(middle)

        for i, middle_slew in enumerate(midpoints(slews)):
            for j, middle_load in enumerate(midpoints(loads)):
                centre = (middle_slew, middle_load)
                if centre not in values:
                    continue
                corners = [values[(slews[a], loads[b])][quantity] for a in (i, i + 1) for b in (j, j + 1)]
                miss = _miss(values[centre][quantity], sum(corners) / 4, limit, floor)
                worst_centre = max(worst_centre, miss)
                if miss > 1:
                    slew_edges, load_edges = cell_edge_means(along_slews, along_loads, quantity, i, j)
                    if slew_edges >= load_edges:
                        add_slews.add(middle_slew)
                    else:
                        add_loads.add(middle_load)
    return sorted(add_slews), sorted(add_loads), worst_edge, worst_centre


def share_of_bound(error, reference):
    """An error in s as a share of 5 % of the reference or 2 ps, whichever is larger."""
    return abs(error) / max(ARCS_BOUND_SHARE * abs(reference), ARCS_BOUND_FLOOR)


def _miss(simulated, interpolated, limit, floor):
    return abs(interpolated - simulated) / max(limit * abs(simulated), floor)


@dataclass
class ArcTables:
    """Index grids in the library's units and simulated points in s and F.

    The capacitance point is the middle slew and load of the starting index, which stays a grid
    point through refinement.
    """
    arc: Arc
    slews: list
    loads: list
    values: dict = field(default_factory=dict)
    passes: int = 0
    worst_midpoint_miss: float = 0.0
    worst_centre_miss: float = 0.0
    centres: int = 0
    within_bound: bool = False
    capacitance_point: tuple = None

    def __post_init__(self):
        if self.capacitance_point is None:
            self.capacitance_point = (self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2])

    def table(self, quantity, time_scale=1e-9):
        return [[self.values[(s, l)][quantity] / time_scale for l in self.loads] for s in self.slews]

    def to_json(self):
        return {
            "arc": self.arc.__dict__ | {"sides": [dict(s) for s in self.arc.sides]},
            "slews": self.slews, "loads": self.loads, "passes": self.passes,
            "worst_midpoint_miss": self.worst_midpoint_miss, "worst_centre_miss": self.worst_centre_miss,
            "centres": self.centres, "within_bound": self.within_bound,
            "tables_s": {q: self.table(q, 1.0) for q in QUANTITIES},
            "capacitance_point": list(self.capacitance_point),
            "capacitance_f": {name: self.capacitance(name, 1.0) for name in CAPACITANCES},
        }

    def capacitance(self, which, cap_scale=1e-12):
        """One input capacitance at the capacitance point, in units of cap_scale."""
        if self.capacitance_point not in self.values:
            raise CharacteriseError(f"{self.arc.key}: capacitance point {self.capacitance_point} was not simulated")
        return self.values[self.capacitance_point][which] / cap_scale


def pin_capacitance(tables, cell, pin, cap_scale=1e-12, names=("cap_rise", "cap_fall")):
    """Input capacitances of a pin, each the largest over the arcs it drives; by default those written."""
    own = [t for t in tables.values() if t.arc.cell == cell and t.arc.related == pin]
    if not own:
        raise CharacteriseError(f"{cell}/{pin} drives no characterised arc")
    return tuple(max(t.capacitance(name, cap_scale) for t in own) for name in names)


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

class Characteriser:
    def __init__(self, corner, cells, supplies, kit=None, build="build", jobs=None, log=print, fanouts=None,
                 edge_source=edges.SOURCE):
        self.corner = Corner.parse(corner) if isinstance(corner, str) else corner
        check_supply(self.corner, supplies)
        self.kit = kit or Kit()
        self.specs = load_cells()
        self.cells = cells
        self.build = Path(build)
        self.jobs = (os.cpu_count() or 1) if jobs is None else jobs
        if not (isinstance(self.jobs, int) and self.jobs >= 1):
            raise CharacteriseError(f"{self.corner.name}: jobs is {jobs!r}, not one worker or more")
        self.log = log
        header = self.kit.header()
        self.thresholds = header.thresholds()
        self.time_scale = header.time_scale
        self.cap_scale = header.capacitance_scale
        self.models = self.kit.model_lines(self.corner.process)
        self.netlist_folder = self.build / "netlists" / self.corner.name
        self.run_folder = self.build / "run" / self.corner.name
        self.deck_folder = self.run_folder / "cells"
        self.starting_grids = {}
        self.estimates = {}

        # fanout-of-four delays by corner name, shared between the corners of one run
        self.fanouts = {} if fanouts is None else fanouts
        self.slew_scale = None
        self.seconds = Counter()   # worker seconds by (deck kind, cell)

        # each input pin's driver edge by (cell, pin), recorded before the rows run
        if edge_source != edges.RAMP and edge_source not in edges.SOURCES:
            raise CharacteriseError(f"{self.corner.name}: driver edge source {edge_source!r} is not one of "
                                    f"{', '.join(edges.SOURCES)} or {edges.RAMP}")
        self.edge_source = edge_source
        self.input_edges = {}

    def write_netlists(self):
        """signoff's netlists, and the merged netlists of the project's decks.

        At a fresh corner signoff's netlist is the kit's subcircuit as it is. At an aged corner it is
        the aged netlist that `ucpathage stress` wrote, which is only read, and the decks take its
        shifts.
        """
        if self.corner.aged:
            # ageing imports this module
            from .ageing import read_aged_netlist

            subcircuits = {cell: self.kit.subcircuit(cell) for cell in self.cells}
            shifts = {cell: read_aged_netlist(self.netlist_folder / f"{cell}.spice", subcircuit)
                      for cell, subcircuit in subcircuits.items()}
            for cell, subcircuit in subcircuits.items():
                ngspice.cell_netlist(self.deck_folder / f"{cell}.spice", subcircuit, shifts[cell])
            return

        self.netlist_folder.mkdir(parents=True, exist_ok=True)
        for cell in self.cells:
            subcircuit = self.kit.subcircuit(cell)
            (self.netlist_folder / f"{cell}.spice").write_text(subcircuit.text)
            ngspice.cell_netlist(self.deck_folder / f"{cell}.spice", subcircuit)

    def netlist(self, cell):
        """The merged netlist that the corner's decks include."""
        return str((self.deck_folder / f"{cell}.spice").resolve())

    def _row(self, arc, side, slew, loads, holds, counter):
        cell = self.kit.subcircuit(arc.cell)
        name = f"{arc.cell.split('__')[-1]}_{arc.related}_s{side}_{counter:04d}"
        row = Row(arc, side, slew, loads, holds, self.corner, self.netlist(arc.cell), cell.ports, self.models,
                  self.thresholds, name, self.time_scale, self.cap_scale, edge=self.input_edge(arc))
        if arc.sequenced:
            data = self.specs[arc.cell]["latch"]["data_in"]
            row.data_pin = data
            row.data_edge = self.pin_edge(arc.cell, data)
            row.settle = self.settle_time()
        return row

    def settle_time(self):
        """Time for which each step of a latch sequence settles, from the corner's fanout-of-four delay."""
        measured = self.fanouts.get(self.corner.name)
        if measured is None:
            raise CharacteriseError(f"{self.corner.name}: the fanout-of-four delays are not measured yet")
        return SETTLE_FANOUTS * measured.delay

    def run(self):
        self.write_netlists()
        arcs = [arc for cell in self.cells for arc in delay_arcs(self.specs[cell])]
        with ngspice.pool_of(self.jobs, self.run_folder) as pool:
            # An aged corner runs both chains on the kit's fresh cells at its supply and temperature. The
            # default mission barely moves the source stage (ageing document, section 1), and signoff
            # applies whatever edge the Liberty names.
            self.measure_fanouts(pool)
            self.record_edges(pool)

            tables = {}
            for arc in arcs:
                grids = self.kit.index_grids(arc.cell)
                if (arc.related, arc.pin) not in grids:
                    raise KitError(f"{arc.key}: the kit has no index grid for this arc")
                slews, loads = grids[(arc.related, arc.pin)]
                self.starting_grids[arc.key] = (self.grid_slews(slews), list(loads))
                tables[arc.key] = ArcTables(arc, *(list(index) for index in self.starting_grids[arc.key]))

            self.log(f"{self.corner.name}: probing {len(arcs)} arcs for their settling times")
            estimates = self.estimates = self.probe(pool, arcs, tables)
            done = {key: {} for key in tables}
            for number in range(1, REFINE_PASSES + 1):
                open_tables = {key: entry for key, entry in tables.items() if not entry.within_bound}

                # grid points and edge midpoints, then the centres that their misses call for
                wanted = {key: check_points(entry.slews, entry.loads) for key, entry in open_tables.items()}
                self.simulate(pool, open_tables, done, estimates, wanted, f"pass {number}")
                wanted = {key: centres_to_check(entry.slews, entry.loads, entry.values)
                          for key, entry in open_tables.items()}
                self.simulate(pool, open_tables, done, estimates, wanted, f"pass {number} centres")

                added = 0
                for key, entry in open_tables.items():
                    add_slews, add_loads, worst_edge, worst_centre = refinement(entry.slews, entry.loads,
                                                                                entry.values)
                    entry.passes = number
                    entry.worst_midpoint_miss = worst_edge
                    entry.worst_centre_miss = worst_centre
                    entry.centres = len(wanted[key])
                    entry.within_bound = not (add_slews or add_loads)
                    entry.slews = sorted(entry.slews + add_slews)
                    entry.loads = sorted(entry.loads + add_loads)
                    added += len(add_slews) + len(add_loads)
                self.log(f"{self.corner.name}: pass {number} added {added} index points")
                if added == 0:
                    break
            else:
                wanted = {key: {(s, l) for s in entry.slews for l in entry.loads} for key, entry in tables.items()}
                self.simulate(pool, tables, done, estimates, wanted, "grid points of the last pass")
        return tables

    def simulate(self, pool, tables, done, estimates, wanted, label):
        """Row decks for every wanted point not yet simulated, then those points from the slowest side state."""
        rows = []
        for key, entry in tables.items():
            points = wanted[key]
            for side in range(len(entry.arc.sides)):
                for slew in sorted({s for s, _ in points}):
                    loads = sorted(l for s, l in points if s == slew and (side, s, l) not in done[key])
                    if loads:
                        holds = [self.hold(estimates[key], slew, l) for l in loads]
                        rows.append(self._row(entry.arc, side, slew, loads, holds, len(rows)))

        # longest decks first, so that no worker is left with one at the end
        size = {cell: len(parallel_groups(self.kit.subcircuit(cell).transistors)) for cell in self.cells}
        decks = packed(rows)
        decks.sort(key=lambda deck: -sum(len(row.loads) for row in deck) * size[deck[0].arc.cell])
        self.log(f"{self.corner.name}: {label}, {len(rows)} rows in {len(decks)} decks")
        for deck, (results, seconds) in zip(decks, pool.map(timed_rows, decks)):
            self.seconds[("row", deck[0].arc.cell)] += seconds
            for row, row_results in zip(deck, results):
                for load, result in zip(row.loads, row_results):
                    done[row.arc.key][(row.side, row.slew, load)] = result

        for key, entry in tables.items():
            sides = range(len(entry.arc.sides))
            entry.values.update({point: slowest([done[key][(side, *point)] for side in sides])
                                 for point in wanted[key]})

    # ------------------------------------------------------------------
    # Slew index
    # ------------------------------------------------------------------

    def measure_fanouts(self, pool):
        """Fanout-of-four delays of this corner and, below 1.80 V, of the reference corner."""
        wanted = [self.corner.name]
        if not fanout.is_nominal(self.corner):
            wanted.append(REFERENCE_CORNER)
        missing = [name for name in wanted if name not in self.fanouts]
        if missing:
            self.log(f"{self.corner.name}: fanout-of-four chain at {', '.join(missing)}")
        for name, measured in zip(missing, pool.map(fanout_in_worker, missing)):
            self.fanouts[name] = measured
            self.seconds[("fanout-of-four", fanout.CELL)] += measured.seconds
        if not fanout.is_nominal(self.corner):
            self.slew_scale = fanout.slew_scale(self.fanouts[self.corner.name].delay,
                                                self.fanouts[REFERENCE_CORNER].delay)
            self.log(f"{self.corner.name}: slew index scaled by {self.slew_scale:g}")

    def edge_pins(self):
        """Each input pin of the corner's cells, loaded as its first arc's middle index load.

        A latch's enable is recorded with the data high, since its edge is not measured through Q.
        """
        pins = []
        for cell in self.cells:
            grids = self.kit.index_grids(cell)
            for arc in delay_arcs(self.specs[cell]):
                if any(pin.cell == cell and pin.pin == arc.related for pin in pins):
                    continue
                if (arc.related, arc.pin) not in grids:
                    raise KitError(f"{arc.key}: the kit has no index grid for this arc")
                loads = grids[(arc.related, arc.pin)][1]
                levels = dict(arc.sides[0])
                if arc.sequenced:
                    levels[self.specs[cell]["latch"]["data_in"]] = 1
                pins.append(edges.Pin(cell, arc.related, arc.pin, tuple(sorted(levels.items())),
                                      loads[len(loads) // 2] * self.cap_scale))
        return pins

    def record_edges(self, pool):
        """Each input pin's driver edge from the source stage driving that pin."""
        pins = self.edge_pins()
        if self.edge_source == edges.RAMP:
            self.use_ramp()
        else:
            self.log(f"{self.corner.name}: driver edges of {len(pins)} pins from the {self.edge_source}")
            # the chain's hold starts where the fanout-of-four chain of the corner settled
            first_hold = max(self.fanouts[self.corner.name].holds)
            jobs = [(self.corner.name, self.edge_source, pin, first_hold) for pin in pins]
            for pin, (edge, seconds) in zip(pins, pool.map(edge_in_worker, jobs)):
                self.seconds[("driver edge", pin.cell)] += seconds
                self.input_edges[(pin.cell, pin.pin)] = edge
        edges.save(self.edge_path, self.corner.name, self.edge_source,
                   {f"{cell}/{pin}": edge for (cell, pin), edge in self.input_edges.items()})

    def use_ramp(self):
        """The header's ramp at every input pin, as with the ramp source."""
        ramp = edges.ramp(self.corner.name, self.thresholds)
        self.input_edges = {(pin.cell, pin.pin): ramp for pin in self.edge_pins()}

    def input_edge(self, arc):
        """The driver edge of an arc's input pin."""
        return self.pin_edge(arc.cell, arc.related)

    def pin_edge(self, cell, pin):
        if (cell, pin) not in self.input_edges:
            raise CharacteriseError(f"{self.corner.name}: no driver edge of {cell}/{pin} is recorded")
        return self.input_edges[(cell, pin)]

    @property
    def edge_path(self):
        return self.build / "edges" / f"{self.corner.name}.json"

    def grid_slews(self, kit_slews):
        if fanout.is_nominal(self.corner):
            return list(kit_slews)
        if self.slew_scale is None:
            raise CharacteriseError(f"{self.corner.name}: the slew scale is not measured yet")
        return [float(f"{slew * self.slew_scale:.9g}") for slew in kit_slews]

    # ------------------------------------------------------------------
    # Settling estimate
    # ------------------------------------------------------------------

    def first_holds(self, arc):
        """Probe holds after the rising and the falling input, from the corner's fanout-of-four delays."""
        measured = self.fanouts.get(self.corner.name)
        if measured is None:
            raise CharacteriseError(f"{self.corner.name}: the fanout-of-four delays are not measured yet")
        return tuple(PROBE_FIRST_HOLD * getattr(measured, output_edge(arc, rising)) for rising in EDGES)

    def probe(self, pool, arcs, tables):
        """Edge times at the four corners of each arc's index, from decks whose hold doubles until settled."""
        rows = []
        for arc in arcs:
            entry = tables[arc.key]
            loads = [entry.loads[0], entry.loads[-1]]
            for side in range(len(arc.sides)):
                for slew in (entry.slews[0], entry.slews[-1]):
                    holds = [self.first_holds(arc)] * len(loads)
                    rows.append(self._row(arc, side, slew, loads, holds, 8000 + len(rows)))
        estimates = {}
        decks = packed(rows)
        for deck, (results, seconds) in zip(decks, pool.map(functools.partial(timed_rows, retries=PROBE_DOUBLINGS),
                                                            decks)):
            self.seconds[("probe", deck[0].arc.cell)] += seconds
            for row, points in zip(deck, results):
                corner_times = estimates.setdefault(row.arc.key, {})
                for load, point in zip(row.loads, points):
                    times = [point[f"delay_{e}"] + 2 * point[f"slew_{e}"] for e in
                             (output_edge(row.arc, rising) for rising in EDGES)]
                    before = corner_times.get((row.slew, load), (0.0, 0.0))
                    corner_times[(row.slew, load)] = tuple(max(a, b) for a, b in zip(before, times))
        return estimates

    def hold(self, estimate, slew, load):
        """Holds after the rising and the falling input's delay threshold, each three output edge times."""
        slews = sorted({s for s, _ in estimate})
        loads = sorted({l for _, l in estimate})
        holds = []
        for edge in range(len(EDGES)):
            table = [[estimate[(s, l)][edge] for l in loads] for s in slews]
            holds.append(EDGES_TO_HOLD * max(bilinear(slews, loads, table, slew, load), 1e-12))
        return tuple(holds)


def check_supply(corner, supplies):
    """Refuse a corner whose supply the corner list does not hold."""
    if not any(abs(corner.vdd - supply) < 1e-9 for supply in supplies):
        listed = ", ".join(f"{supply:.2f}" for supply in supplies)
        raise CharacteriseError(f"{corner.name}: supply {corner.vdd:.2f} V is not in the corner list ({listed} V)")


def fanout_in_worker(name):
    kit = Kit()
    return fanout.fo4_delay(Corner.parse(name), kit, ngspice.worker_folder(), kit.header().thresholds())


def edge_in_worker(job):
    name, source, pin, first_hold = job
    kit = Kit()
    return edges.record(Corner.parse(name), kit, ngspice.worker_folder(), kit.header().thresholds(), source, pin,
                        first_hold)


def write_tables(tables, path):
    write_text(path, json.dumps({key: entry.to_json() for key, entry in tables.items()}, indent=1))
