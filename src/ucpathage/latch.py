# ---------------------------------------------------------------------------
# latch.py    setup, hold and pulse width of the latch by bisection
# ---------------------------------------------------------------------------

import json
import time
from dataclasses import dataclass, field

import numpy as np

from . import edges, measure, ngspice
from .characterise import (EDGES_TO_HOLD, CharacteriseError, Row, Sequence, bilinear, check_start, input_edge,
                           latch_deck, sequence_lines, window)
from .project import write_text

DISTURB_SHARE    = 0.1        # of the swing, the most that a held Q may move
BISECTIONS       = 16         # simulations of one search, its two ends included
RESOLUTION_FLOOR = 1e-12      # s
RESOLUTION_SHARE = 1 / 1024   # of the starting bracket
HOLD_DOUBLINGS   = 6          # of the transparent run, until Q has settled

KINDS = ("setup", "hold", "pulse")
TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}


class LatchError(CharacteriseError):
    pass


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def bisect(passes, low, high, resolution, limit=BISECTIONS):
    """The least value at which passes holds, within resolution, and the number of calls.

    passes must fail at low and hold at high. Each end is simulated first, and the search fails
    when both lie on one side or when limit calls do not close the bracket.
    """
    if not high > low:
        raise LatchError(f"bracket {low:g} to {high:g} is empty")
    if not resolution > 0:
        raise LatchError(f"resolution {resolution!r} is not a positive time")
    if limit < 2:
        raise LatchError(f"a limit of {limit} calls cannot simulate both ends")
    low_passes, high_passes = passes(low), passes(high)
    if low_passes == high_passes:
        side = "pass" if low_passes else "fail"
        raise LatchError(f"both ends {low:g} and {high:g} {side}; the bracket holds no crossing")
    if low_passes:
        raise LatchError(f"{low:g} passes and {high:g} fails; the constraint runs the other way")
    count = 2
    while high - low > resolution:
        if count >= limit:
            raise LatchError(f"bracket still {high - low:g} wide after {limit} simulations, "
                             f"where {resolution:g} was wanted")
        middle = (low + high) / 2
        count += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, count


# ---------------------------------------------------------------------------
# One search
# ---------------------------------------------------------------------------

@dataclass
class Search:
    """One constraint at one pair of slews and one Q edge.

    kind is setup, hold or pulse. rising is D's edge for setup and hold, and Q's for the pulse.
    The enable's slew is the row's, the data's is data_slew, both in the library's units, and the
    row's one load and hold pair serve every run. transparent holds the D to Q delay and the Q
    slew, in s, of the same edge with the latch open, and opening those of the enable's opening.
    """
    kind: str
    rising: bool
    row: Row
    data_slew: float
    transparent: tuple = None
    opening: tuple = None
    degrade: float = 0.1
    value: float = None
    count: int = 0
    seconds: float = 0.0
    earliest: float = None

    @property
    def label(self):
        edge = "rise" if self.rising else "fall"
        return (f"{self.row.arc.cell} {self.kind} {edge} at {self.row.corner.name}, enable slew {self.row.slew:g}, "
                f"data slew {self.data_slew:g}")


def spans(search):
    row = search.row
    return (edges.span_seconds(row.slew, row.thresholds, row.time_scale),
            edges.span_seconds(search.data_slew, row.thresholds, row.time_scale))


def data_edge(row):
    return row.data_edge or edges.ramp(row.corner.name, row.thresholds)


def threshold_time(edge, rising, thresholds):
    """Time from an edge's start to its delay threshold, in spans."""
    share = thresholds["input_rise"] if rising else 1.0 - thresholds["input_fall"]
    return float(np.interp(share, edge.levels, edge.times(rising)))


def output_time(search):
    """Time for Q to travel after its own delay, EDGES_TO_HOLD output edges."""
    delay, slew = search.opening if search.kind == "pulse" else search.transparent
    return EDGES_TO_HOLD * (delay + 2 * slew)


def separation_sequence(search, separation):
    """The sequence of a setup or hold run in which D's threshold follows the closing's by separation.

    The latch starts transparent with D at the rail opposite to its final one. The closing
    starts late enough for the earliest D of the bracket to start after the lead.
    """
    row = search.row
    enable, data = input_edge(row), data_edge(row)
    enable_span, data_span = spans(search)
    _, lead, _ = window(enable, row.slew, row.thresholds, row.time_scale, 0.0)
    to_close = enable_span * threshold_time(enable, False, row.thresholds)
    to_data = data_span * threshold_time(data, search.rising, row.thresholds)
    earliest = separation if search.earliest is None else min(search.earliest, separation)
    close = lead + max(0.0, to_data - earliest - to_close)
    moved = close + to_close + separation - to_data

    # Q has settled, captured or not, an output time after the later of the two edges' ends
    ends = max(close + enable_span * enable.duration(False), moved + data_span * data.duration(search.rising))
    end = ends + row.settle + output_time(search)
    step = (end - close + lead) / row.steps
    return Sequence(close, 3 * end, 4 * end, moved, search.rising, enable_span, data_span, end, step)


def pulse_sequence(search, width):
    """The sequence of a pulse-width run: closed with Q opposite to D, then open for width (DR-4)."""
    row = search.row
    enable, data = input_edge(row), data_edge(row)
    enable_span, data_span = spans(search)
    _, lead, _ = window(enable, row.slew, row.thresholds, row.time_scale, 0.0)
    close = lead
    moved = close + enable_span * enable.duration(False) + row.settle
    opening = moved + data_span * data.duration(search.rising) + row.settle

    # the width runs from the opening's threshold to the closing's
    reclose = (opening + enable_span * threshold_time(enable, True, row.thresholds) + width
               - enable_span * threshold_time(enable, False, row.thresholds))
    ends = max(opening + enable_span * enable.duration(True), reclose + enable_span * enable.duration(False))
    stop = ends + row.settle + output_time(search)
    step = (stop - opening + lead) / row.steps
    return Sequence(close, opening, reclose, moved, search.rising, enable_span, data_span, stop, step)


def transparent_sequence(search, hold):
    """D's edge with the enable high throughout."""
    row = search.row
    data = data_edge(row)
    _, data_span = spans(search)
    _, lead, stop = window(data, search.data_slew, row.thresholds, row.time_scale, hold)
    enable_span, _ = spans(search)
    return Sequence(2 * stop, 3 * stop, 4 * stop, lead, search.rising, enable_span, data_span, stop, stop / row.steps)


def simulate(search, session, sequence, tag):
    """Run one sequence of a search in its session and return its waveforms."""
    row = search.row
    output = f"{row.name}_{tag}.dat"
    started = time.perf_counter()
    session.send(sequence_lines(sequence, row.loads[0] * row.cap_scale, row.corner.vdd, output), [output])
    search.seconds += time.perf_counter() - started
    return ngspice.read_table(session.folder / output)


def open_session(search, sequence):
    """The search's ngspice session, its circuit loaded once for every run."""
    row = search.row
    started = time.perf_counter()
    deck = latch_deck(row, [(sequence, row.loads[0] * row.cap_scale, f"{row.name}.dat")], search.kind)
    session = ngspice.Session(deck, ngspice.worker_folder(), row.name)
    search.seconds += time.perf_counter() - started
    return session


# ---------------------------------------------------------------------------
# Judgements
# ---------------------------------------------------------------------------

def final_level(search):
    return search.row.corner.vdd if search.rising else 0.0


def q_settles(search, data, sequence, level):
    vdd = search.row.corner.vdd
    return measure.settled(data["time"], data["v(out)"], level, DISTURB_SHARE * vdd, sequence.stop)


def measure_transparent(search, session):
    """D to Q delay and Q slew of the open latch, its hold doubled until Q settles."""
    row = search.row
    vdd = row.corner.vdd
    hold = max(row.holds[0])
    for _ in range(HOLD_DOUBLINGS + 1):
        sequence = transparent_sequence(search, hold)
        data = simulate(search, session, sequence, "open")
        check_start(data, row, vdd - final_level(search), 0.0, "at the start")
        if measure.settled(data["time"], data["v(out)"], final_level(search), measure.SETTLED_FRACTION * vdd,
                           sequence.stop):
            t_in, _ = measure.edge(data["time"], data["v(data)"], vdd, search.rising, row.thresholds,
                                   start=sequence.data, output=False)
            t_out, slew = measure.edge(data["time"], data["v(out)"], vdd, search.rising, row.thresholds,
                                       start=sequence.data)
            return t_out - t_in, slew
        hold *= 2
    raise LatchError(f"{search.label}: Q not settled after {HOLD_DOUBLINGS} doublings of the hold")


def setup_passes(search, separation, data):
    """Q takes D within the degraded D to Q delay, and keeps it."""
    row = search.row
    vdd = row.corner.vdd
    sequence = separation_sequence(search, -separation)
    check_start(data, row, vdd - final_level(search), 0.0, "at the start")
    if not q_settles(search, data, sequence, final_level(search)):
        return False
    t_in, _ = measure.edge(data["time"], data["v(data)"], vdd, search.rising, row.thresholds,
                           start=sequence.data, output=False)
    try:
        t_out, _ = measure.edge(data["time"], data["v(out)"], vdd, search.rising, row.thresholds, start=t_in)
    except measure.MeasureError:
        return False
    return t_out - t_in <= (1 + search.degrade) * search.transparent[0]


def hold_passes(search, separation, data):
    """Q moves by no more than DISTURB_SHARE of the swing from the rail it held."""
    row = search.row
    vdd = row.corner.vdd
    held = vdd - final_level(search)
    check_start(data, row, held, 0.0, "at the start")
    return float(abs(data["v(out)"] - held).max()) <= DISTURB_SHARE * vdd


def pulse_passes(search, width, data):
    """Q takes D's new level, within DISTURB_SHARE of the swing, and keeps it."""
    row = search.row
    vdd = row.corner.vdd
    sequence = pulse_sequence(search, width)
    check_start(data, row, vdd - final_level(search), sequence.open, "as the enable opens")
    return q_settles(search, data, sequence, final_level(search))


def run_search(search):
    """One constraint search in a pool worker: the bracket, then the bisection, in one session."""
    with open_session(search, transparent_sequence(search, max(search.row.holds[0]))) as session:
        return search_in(search, session)


def search_in(search, session):
    row = search.row
    enable, data = input_edge(row), data_edge(row)
    enable_span, data_span = spans(search)
    calls = []

    if search.kind == "pulse":
        # From a runt whose edges' thresholds come RESOLUTION_FLOOR apart to a pulse that Q settles
        # within. Where they meet, the threshold corners of the opening and the reclosing fall
        # attoseconds apart after rounding, and ngspice stops with too small a time step, as it did
        # at tt_n40C_1v80_aged in a development run.
        low = -RESOLUTION_FLOOR
        high = (enable_span * (enable.duration(True) - threshold_time(enable, True, row.thresholds))
                + enable_span * threshold_time(enable, False, row.thresholds) + row.settle + output_time(search))

        def passes(width):
            calls.append(width)
            run = simulate(search, session, pulse_sequence(search, width), f"w{len(calls)}")
            return pulse_passes(search, width, run)
    else:
        search.transparent = measure_transparent(search, session)
        after_close = enable_span * (enable.duration(False) - threshold_time(enable, False, row.thresholds))
        before_close = data_span * data.duration(search.rising) + output_time(search)
        if search.kind == "setup":
            # separation is how long D's threshold comes before the closing's
            low, high = -(after_close + row.settle), before_close + row.settle
            search.earliest = -high

            def passes(separation):
                calls.append(separation)
                data_run = simulate(search, session, separation_sequence(search, -separation), f"s{len(calls)}")
                return setup_passes(search, separation, data_run)
        else:
            # separation is how long D's threshold comes after the closing's
            low, high = -(before_close + row.settle), after_close + row.settle
            search.earliest = low

            def passes(separation):
                calls.append(separation)
                data_run = simulate(search, session, separation_sequence(search, separation), f"h{len(calls)}")
                return hold_passes(search, separation, data_run)

    resolution = max(RESOLUTION_FLOOR, RESOLUTION_SHARE * (high - low))
    try:
        search.value, search.count = bisect(passes, low, high, resolution)
    except LatchError as error:
        raise LatchError(f"{search.label}: {error}; see {session.log_path}") from error
    return search


# ---------------------------------------------------------------------------
# Tables of one corner
# ---------------------------------------------------------------------------

@dataclass
class ConstraintTables:
    """One timing group of the latch's constraints, values in s by (enable slew, data slew, rising)."""
    cell: str
    kind: str
    pin: str
    related: str
    enable_slews: list
    data_slews: list
    values: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)

    @property
    def timing_type(self):
        return TIMING_TYPES[self.kind]

    def table(self, rising, time_scale=1e-9):
        """Rows by enable slew, columns by data slew; one column for the pulse width."""
        if self.kind == "pulse":
            return [[self.values[(s, None, rising)] / time_scale] for s in self.enable_slews]
        return [[self.values[(s, d, rising)] / time_scale for d in self.data_slews] for s in self.enable_slews]

    def to_json(self):
        return {"cell": self.cell, "kind": self.kind, "timing_type": self.timing_type, "pin": self.pin,
                "related": self.related, "enable_slews": self.enable_slews, "data_slews": self.data_slews,
                "tables_s": {("rise" if rising else "fall"): self.table(rising, 1.0) for rising in (True, False)},
                "simulations": sum(self.counts.values())}


def searches(characteriser, tables, cell):
    """Every search of one latch at the characteriser's corner."""
    spec = characteriser.specs[cell]
    enable, data = spec["latch"]["enable"], spec["latch"]["data_in"]
    opening_arc = next(entry.arc for entry in tables.values() if entry.arc.cell == cell and entry.arc.sequenced)
    transparent_key = f"{cell}/{data}/{opening_arc.pin}"
    if transparent_key not in tables:
        raise LatchError(f"{cell}: no D to Q table at {characteriser.corner.name}")
    grids = characteriser.kit.constraint_grids(cell)
    for key in (("setup_falling", data, enable), ("hold_falling", data, enable), ("min_pulse_width", enable, enable)):
        if key not in grids:
            raise LatchError(f"{cell}: the kit has no {key[0]} table of {key[1]} to {key[2]}")
    (enable_slews, data_slews), degrade = grids[("setup_falling", data, enable)]
    if degrade is None:
        raise LatchError(f"{cell}: the kit's setup_falling group gives no violation_delay_degrade_pct")
    enable_slews, data_slews = characteriser.grid_slews(enable_slews), characteriser.grid_slews(data_slews)
    pulse_slews = characteriser.grid_slews(grids[("min_pulse_width", enable, enable)][0][0])

    # the smallest load, at which Q's own delay adds least to the setup's allowance
    load = tables[transparent_key].loads[0]

    result = []
    for kind in KINDS:
        pairs = ([(s, None) for s in pulse_slews] if kind == "pulse"
                 else [(s, d) for s in enable_slews for d in data_slews])
        for enable_slew, data_slew in pairs:
            for rising in (True, False):
                estimate = characteriser.estimates[opening_arc.key]
                holds = characteriser.hold(estimate, enable_slew, load)
                row = characteriser._row(opening_arc, 0, enable_slew, [load], [holds], len(result))
                row.name = f"{cell.split('__')[-1]}_{kind}_{'r' if rising else 'f'}_{len(result):03d}"
                search = Search(kind, rising, row, enable_slew if data_slew is None else data_slew,
                                degrade=degrade / 100)
                opening = tables[opening_arc.key]
                edge = "rise" if rising else "fall"
                search.opening = tuple(bilinear(opening.slews, opening.loads, opening.table(q, 1.0), enable_slew, load)
                                       for q in (f"delay_{edge}", f"slew_{edge}"))
                result.append((kind, enable_slew, data_slew, rising, search))
    return result, (enable_slews, data_slews, pulse_slews), (data, enable)


def characterise(characteriser, tables):
    """The setup, hold and pulse-width tables of every latch among the corner's cells."""
    constraint_tables = {}
    for cell in characteriser.cells:
        if "latch" not in characteriser.specs[cell]:
            continue
        listed, (enable_slews, data_slews, pulse_slews), (data, enable) = searches(characteriser, tables, cell)
        characteriser.log(f"{characteriser.corner.name}: {len(listed)} constraint searches of {cell}")
        with ngspice.pool_of(characteriser.jobs, characteriser.run_folder) as pool:
            done = list(pool.map(run_search, [search for *_, search in listed]))
        for kind in KINDS:
            pin, related = (enable, enable) if kind == "pulse" else (data, enable)
            slews = pulse_slews if kind == "pulse" else enable_slews
            constraint_tables[f"{cell}/{kind}"] = ConstraintTables(cell, kind, pin, related, slews,
                                                                   [] if kind == "pulse" else data_slews)
        for (kind, enable_slew, data_slew, rising, _), search in zip(listed, done):
            entry = constraint_tables[f"{cell}/{kind}"]
            entry.values[(enable_slew, data_slew, rising)] = search.value
            entry.counts[(enable_slew, data_slew, rising)] = search.count
            characteriser.seconds[(f"{kind} search", cell)] += search.seconds

        # the pulse width is the wider of the two Q edges'
        pulse = constraint_tables[f"{cell}/pulse"]
        for slew in pulse_slews:
            wider = max(pulse.values[(slew, None, True)], pulse.values[(slew, None, False)])
            pulse.values[(slew, None, True)] = pulse.values[(slew, None, False)] = wider
    return constraint_tables


def write_constraints(constraint_tables, path):
    write_text(path, json.dumps({key: entry.to_json() for key, entry in constraint_tables.items()}, indent=1))
