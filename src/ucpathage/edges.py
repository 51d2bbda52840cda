# ---------------------------------------------------------------------------
# edges.py    driver edges recorded in ngspice and stretched to a slew
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fanout, measure
from .project import read_text, write_text

# Source stages of the driver edge, each a fanout-of-four chain of one library cell. A pin's edge is
# the output of the third stage, which two stages of the same cell have shaped, while it drives the
# next stage and that pin.
SOURCES = {
    "buffer_chain":    ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "A", "X", {},           False),
    "inverter_chain":  ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "A", "Y", {},           True),
    "isolation_chain": ("sky130_fd_sc_hd__lpflow_isobufsrc_4",   "A", "X", {"SLEEP": 0}, False),
}
RAMP = "ramp"
SOURCE = "isolation_chain"   # chosen by the two-stage paths (characterisation document, section 10)
RECORDED_NODE = 3

# Shares of the swing travelled from the starting rail, to which the header's thresholds are added
LEVELS = (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.93,
          0.95, 0.97, 0.98, 0.99, 1.0)

# A recorded edge starts where it has left its rail by 1 % and ends where it is within 0.5 % of the
# other. Below 1 % a buffer's output creeps for several spans before it moves, which would only
# lengthen every window.
START_SHARE = 0.01
END_SHARE = 0.005
DIGITS = 9                   # significant digits of a written time


class EdgeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Edge
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """A normalised driver edge of one corner.

    levels are shares of the swing travelled from the starting rail. rise and fall are the times
    at which the rising and the falling edge reach them, in units of the edge's slew-threshold
    span and from the edge's start, so each starts at 0.
    """
    corner: str
    name: str
    levels: tuple
    rise: tuple
    fall: tuple
    source: str = ""

    def __post_init__(self):
        check(self)

    def times(self, rising):
        return self.rise if rising else self.fall

    def duration(self, rising=None):
        """Start to end of one edge in spans, or of the longer edge."""
        if rising is None:
            return max(self.rise[-1], self.fall[-1])
        return self.times(rising)[-1]

    def delay_time(self, thresholds):
        """The later of the two edges' times at their delay thresholds, in spans."""
        return max(float(np.interp(thresholds["input_rise"], self.levels, self.rise)),
                   float(np.interp(1.0 - thresholds["input_fall"], self.levels, self.fall)))

    def waveform_name(self, rising):
        return self.name if self.name == RAMP else f"{self.name}_{'rise' if rising else 'fall'}"

    def points(self, rising, span, start, vdd):
        """(time, voltage) of the edge stretched to span seconds between its slew thresholds, from start."""
        begin, end = (0.0, vdd) if rising else (vdd, 0.0)
        return [(start + span * t, begin + (end - begin) * level) for t, level in zip(self.times(rising), self.levels)]

    def to_json(self):
        return {"corner": self.corner, "name": self.name, "source": self.source, "levels": list(self.levels),
                "rise": list(self.rise), "fall": list(self.fall)}

    @classmethod
    def from_json(cls, content, label="driver edge"):
        try:
            return cls(str(content["corner"]), str(content["name"]), tuple(float(v) for v in content["levels"]),
                       tuple(float(v) for v in content["rise"]), tuple(float(v) for v in content["fall"]),
                       str(content.get("source", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise EdgeError(f"{label}: {error!r}") from error


def check(edge):
    """Refuse an edge whose levels or times are not an edge, naming its corner."""
    label = f"{edge.corner}: driver edge {edge.name}"
    levels = edge.levels
    if len(levels) < 2:
        raise EdgeError(f"{label}: {len(levels)} levels, where an edge needs two or more")
    for level in levels:
        if not (math.isfinite(level) and 0.0 <= level <= 1.0):
            raise EdgeError(f"{label}: voltage {level!r} of the swing lies outside 0 to 1")
    if levels[0] != 0.0 or levels[-1] != 1.0:
        raise EdgeError(f"{label}: levels run from {levels[0]:g} to {levels[-1]:g}, not from 0 to 1")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise EdgeError(f"{label}: levels do not rise at every point")
    for sense, times in (("rise", edge.rise), ("fall", edge.fall)):
        if len(times) != len(levels):
            raise EdgeError(f"{label}: {len(times)} {sense} times for {len(levels)} levels")
        if not all(math.isfinite(t) for t in times):
            raise EdgeError(f"{label}: a {sense} time is not finite")
        if times[0] != 0.0:
            raise EdgeError(f"{label}: the {sense} edge starts at {times[0]!r}, not at 0")
        for (t0, l0), (t1, l1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
            if t1 <= t0:
                raise EdgeError(f"{label}: {sense} time goes backwards from {t0:g} at {l0:g} to {t1:g} at {l1:g} "
                                "of the swing")


def slew_levels(thresholds, rising):
    """Shares of the swing travelled at the lower and the upper slew threshold of one edge."""
    if rising:
        return thresholds["slew_lower_rise"], thresholds["slew_upper_rise"]
    return 1.0 - thresholds["slew_upper_fall"], 1.0 - thresholds["slew_lower_fall"]


def edge_levels(thresholds):
    """LEVELS with the header's slew and delay thresholds of both edges."""
    extra = {*slew_levels(thresholds, True), *slew_levels(thresholds, False),
             thresholds["input_rise"], 1.0 - thresholds["input_fall"]}
    return tuple(sorted(set(LEVELS) | {round(value, 12) for value in extra}))


def ramp(corner, thresholds):
    """The kit header's straight ramp, full swing in 1 / (upper - lower) spans."""
    lower, upper = slew_levels(thresholds, True)
    fall_lower, fall_upper = slew_levels(thresholds, False)
    if abs((upper - lower) - (fall_upper - fall_lower)) > 1e-12:
        raise EdgeError(f"{corner}: rise and fall slew thresholds span unequal shares of the swing")
    levels = (0.0, lower, upper, 1.0) if 0.0 < lower < upper < 1.0 else (0.0, 1.0)
    times = tuple(level / (upper - lower) for level in levels)
    return Edge(corner, RAMP, levels, times, times, RAMP)


def span_seconds(slew, thresholds, time_scale=1e-9):
    """Time between the slew thresholds of an edge whose table slew is slew."""
    return slew * time_scale * thresholds["derate"]


# ---------------------------------------------------------------------------
# Recording
# ---------------------------------------------------------------------------

def normalised_times(time, value, vdd, rising, levels, thresholds, label):
    """Times of a recorded edge at each level, from its start, in spans between its slew thresholds."""
    travelled = np.asarray(value, dtype=float) / vdd
    if not rising:
        travelled = 1.0 - travelled
    targets = [START_SHARE if level == 0.0 else 1.0 - END_SHARE if level == 1.0 else level for level in levels]
    if any(0.0 < level <= START_SHARE or 1.0 - END_SHARE <= level < 1.0 for level in levels):
        raise EdgeError(f"{label}: a level lies between a rail and the share at which the edge starts or ends")
    crossings = []
    start = None
    try:
        for target in targets:
            start = measure.crossing(time, travelled, target, True, start)
            crossings.append(start)
        lower, upper = (measure.crossing(time, travelled, level, True) for level in slew_levels(thresholds, rising))
    except measure.MeasureError as error:
        raise EdgeError(f"{label}: the recorded {'rising' if rising else 'falling'} edge misses a level: "
                        f"{error}") from error
    span = upper - lower
    if not span > 0:
        raise EdgeError(f"{label}: the recorded edge has no time between its slew thresholds")
    times = [(at - crossings[0]) / span for at in crossings]

    # two levels met within one time point would write a repeated time
    for number in range(1, len(times)):
        if times[number] <= times[number - 1]:
            raise EdgeError(f"{label}: levels {levels[number - 1]:g} and {levels[number]:g} of the recorded edge "
                            "fall at one time; the chain's step is too coarse")
    return tuple(times)


def chain_judge(vdd, inverting):
    """A chain judge that keeps a run's waveforms once every node has settled."""
    def judge(data, rising, hold):
        return data if fanout.chain_settled(data, vdd, rising, hold, inverting) else None
    return judge


@dataclass(frozen=True)
class Pin:
    """An input pin whose edge is recorded: its cell, the arc's output and side levels, and the load."""
    cell: str
    pin: str
    output: str
    levels: tuple          # (port, 0 or 1) of the other inputs
    capacitance: float     # F, on the output

    @property
    def name(self):
        return f"{self.cell.split('__')[-1]}_{self.pin}"


def record(corner, kit, folder, thresholds, source=SOURCE, pin=None, first_hold=fanout.FIRST_HOLD):
    """The driver edge at one pin, or at the chain's own fanout, and the seconds of ngspice."""
    if source == RAMP:
        return ramp(corner.name, thresholds), 0.0
    if source not in SOURCES:
        raise EdgeError(f"{corner.name}: driver edge source {source!r} is not one of {', '.join(SOURCES)} "
                        f"or {RAMP}")
    cell, input_pin, output_pin, levels, inverting = SOURCES[source]
    receivers = None
    if pin is not None:
        receivers = {RECORDED_NODE: [fanout.Receiver(kit.subcircuit(pin.cell), pin.pin, pin.output, dict(pin.levels),
                                                     pin.capacitance)]}
    waveforms, _, seconds, _ = fanout.settle_chain(corner, kit, folder, chain_judge(corner.vdd, inverting), cell,
                                                   input_pin, output_pin, levels, first_hold=first_hold,
                                                   receivers=receivers)
    name = pin.name if pin is not None else source
    node = f"v(n{RECORDED_NODE})"
    label = f"{corner.name}: driver edge {name}"
    shares = edge_levels(thresholds)
    times = {}
    for chain_rises, data in waveforms.items():
        node_rises = chain_rises if not inverting or RECORDED_NODE % 2 == 0 else not chain_rises
        times[node_rises] = normalised_times(data["time"], data[node], corner.vdd, node_rises, shares, thresholds,
                                             label)
    return Edge(corner.name, name, shares, times[True], times[False], source), seconds


# ---------------------------------------------------------------------------
# Files and Liberty
# ---------------------------------------------------------------------------

def save(path, corner, source, pin_edges):
    """Every pin's edge of a corner, by "cell/pin"."""
    content = {"corner": corner, "source": source,
               "pins": {key: edge.to_json() for key, edge in sorted(pin_edges.items())}}
    return write_text(path, json.dumps(content, indent=1))


def load(path, corner):
    path = Path(path)
    try:
        content = json.loads(read_text(path, EdgeError, "driver edges"))
        pins = content["pins"]
        owner = content["corner"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise EdgeError(f"{corner}: cannot read the driver edges {path}: {error!r}") from error
    if owner != corner:
        raise EdgeError(f"{corner}: {path} holds the driver edges of {owner}")
    if not isinstance(pins, dict) or not pins:
        raise EdgeError(f"{corner}: {path} holds no pin's driver edge")
    edges = {key: Edge.from_json(value, f"{corner}: driver edge {key} in {path}") for key, value in pins.items()}
    for key, edge in edges.items():
        if edge.corner != corner:
            raise EdgeError(f"{corner}: {path} holds the driver edge {key} of {edge.corner}")
    return edges


def waveform_group(edge, rising, slews, thresholds, template):
    """normalized_driver_waveform lines of one edge, one row an index slew in library time units."""
    if not slews or any(not (s > 0) for s in slews):
        raise EdgeError(f"{edge.corner}: a driver waveform needs positive index slews")
    times = edge.times(rising)
    rows = [[slew * thresholds["derate"] * t for t in times] for slew in slews]

    def listed(values):
        return '"' + ", ".join(f"{v:.{DIGITS}g}" for v in values) + '"'

    lines = [f'normalized_driver_waveform ("{template}") {{',
             f"  index_1 ({listed(slews)});",
             f"  index_2 ({listed(edge.levels)});",
             f'  driver_waveform_name : "{edge.waveform_name(rising)}";',
             "  values ( \\"]
    for number, row in enumerate(rows):
        lines.append("    " + listed(row) + (", \\" if number < len(rows) - 1 else " \\"))
    lines += ["  );", "}"]
    return lines
