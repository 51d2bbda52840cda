# ---------------------------------------------------------------------------
# unseen.py    solver against ngspice at points off every grid
# ---------------------------------------------------------------------------

import functools
import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, devices, fanout, ngspice, solver
from .characterise import Corner, Row, combinational_arcs, delay_arcs, load_cells, share_of_bound
from .kit import Kit
from .project import read_text

QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
FIRST_HOLD = 1e-9          # s, doubled until every output settles
HOLD_DOUBLINGS = 20

# A hold goes up SEARCH_STRIDE doublings at a time until the output settles, and then back by
# bisection to the first doubling at which it does. That is the hold that doubling once a run
# finds, in about half the runs at 0.66 V, where a point settles after up to 17 doublings.
SEARCH_STRIDE = 4

# Both engines run at twice the hold at which ngspice settled. At that hold itself a slow tail
# at 0.66 V and -40 C sat 0.1 mV inside the 1 % band in ngspice and 0.1 mV outside in the solver.
HOLD_MARGIN = 2.0

# The reference steps ten times finer than a row deck, so that its own step error stays far
# inside the bound it judges.
REFERENCE_STEPS = 10_000


# the points are of the typical process, whose device tables the solver reads
PROCESS = "tt"


class UnseenError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    related: str
    supply: float
    temperature: float
    slew: float           # library time unit
    load: float           # library capacitance unit
    ci: bool

    @property
    def corner(self):
        degrees = f"n{-self.temperature:02.0f}" if self.temperature < 0 else f"{self.temperature:03.0f}"
        volts = int(round(self.supply * 100))
        return Corner.parse(f"{PROCESS}_{degrees}C_{volts // 100}v{volts % 100:02d}")

    @property
    def label(self):
        return (f"{self.cell.removeprefix('sky130_fd_sc_hd__')} {self.related} at {self.supply:.2f} V, "
                f"{self.temperature:g} C, {self.slew:g} ns, {self.load:g} pF")


def load_points(path):
    try:
        entries = tomllib.loads(read_text(path, UnseenError, "unseen points"))["point"]
        points = [Point(str(e["cell"]), str(e["related"]), float(e["supply"]), float(e["temperature"]),
                        float(e["slew"]), float(e["load"]), bool(e["ci"])) for e in entries]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise UnseenError(f"unseen points {path}: {error}") from error
    for point in points:
        if not (point.supply > 0 and point.slew > 0 and point.load > 0):
            raise UnseenError(f"unseen point {point.label}: supply, slew and load must be positive")
    return points


# ---------------------------------------------------------------------------
# One point in a worker
# ---------------------------------------------------------------------------

_device_sets = {}


def _device_set(kit, temperature, cache, supplies):
    """The device set of one temperature, the only one a worker keeps."""
    if temperature not in _device_sets:
        _device_sets.clear()
        geometries = devices.geometries(kit, sorted(load_cells()))
        grid = devices.Grid.standard(devices.vmax_of(supplies))
        devices_of = devices.load_set(geometries, temperature, kit.model_lines(PROCESS), Path(cache), grid, PROCESS)
        index = {(g.model, g.width_um, g.length_um): n for n, g in enumerate(geometries)}
        _device_sets[temperature] = (devices_of, index)
    return _device_sets[temperature]


@dataclass
class Run:
    """One point in ngspice with one set of shifts, waiting for its solver batch."""
    label: str
    shifts: dict
    row: Row = None
    pair: tuple = None
    reference: dict = None
    ngspice_seconds: float = 0.0
    extra: dict = None


def reference_run(kit, point, run, first, name):
    """ngspice at the point with the run's shifts, both edges, the holds doubled from first until it settles.

    ngspice simulates the cell with its parallel transistors merged, as the row decks do, and each
    shifted transistor behind its gate source. A latch's opening runs set its state first, as its
    row decks do, and their settling time counts as ngspice's.
    """
    header = kit.header()
    spec = load_cells()[point.cell]
    arcs = [arc for arc in delay_arcs(spec) if arc.related == point.related]
    if not arcs:
        raise UnseenError(f"{point.cell} has no arc from {point.related}")
    folder = ngspice.worker_folder()
    netlist = ngspice.cell_netlist(folder / f"{point.cell}_{name}.spice", kit.subcircuit(point.cell), run.shifts)
    row = Row(arcs[0], 0, point.slew, [point.load], [tuple(first)], point.corner, netlist,
              kit.subcircuit(point.cell).ports, kit.model_lines(PROCESS), header.thresholds(),
              f"unseen_{os.getpid()}_{name}", header.time_scale, header.capacitance_scale)

    started = time.perf_counter()
    if row.arc.sequenced:
        row.data_pin = spec["latch"]["data_in"]
        row.settle = settle_time(kit, point.corner, header.thresholds())

        # The search starts no lower than the settling time. A latch run steps its whole sequence,
        # both settles too, at its window's step, and at 0.66 V and -40 C a first hold of 1 ns
        # stepped settles of 7.8 us at 1 ps, some 15 million steps.
        row.holds = [tuple(max(hold, row.settle) for hold in first)]
    run.pair = tuple(HOLD_MARGIN * hold for hold in settled_holds(row))
    fine = Row(**{**row.__dict__, "holds": [run.pair], "steps": REFERENCE_STEPS})
    run.reference = characterise.simulate_row(fine, retries=0)[0]
    run.ngspice_seconds = time.perf_counter() - started
    run.row = row


def settle_time(kit, corner, thresholds):
    """Time for which each step of a latch sequence settles, from the corner's fanout-of-four delay."""
    measured = fanout.fo4_delay(corner, kit, ngspice.worker_folder(), thresholds)
    return characterise.SETTLE_FANOUTS * measured.delay


def row_engine(row):
    """The deck and the measurement of a row's runs, a latch's opening runs or one input edge a run."""
    if row.arc.sequenced:
        return characterise.opening_deck, characterise.measure_opening
    return characterise.deck_text, characterise.measure_edge


def settled_holds(row, stride=SEARCH_STRIDE, doublings=HOLD_DOUBLINGS):
    """The first doubling of each edge's hold in row.holds[0] at which the output settles, as a pair.

    An output that settles at a hold settles at every longer one, so a search finds the same
    doubling as trying one after another.
    """
    folder = ngspice.worker_folder()
    deck, judge = row_engine(row)
    first = row.holds[0]
    below = {rising: -1 for rising in characterise.EDGES}     # doublings known not to settle
    above = {rising: None for rising in characterise.EDGES}   # doublings known to settle
    while True:
        trials = {}
        for rising in characterise.EDGES:
            if above[rising] is None:
                if below[rising] >= doublings:
                    raise characterise.CharacteriseError(
                        f"{row.arc.key}: output not settled after {doublings} doublings of the hold "
                        f"({'rising' if rising else 'falling'} input); see {folder}/{row.name}.log")
                trials[rising] = min(below[rising] + stride, doublings) if below[rising] >= 0 else 0
            elif above[rising] - below[rising] > 1:
                trials[rising] = (below[rising] + above[rising]) // 2
        if not trials:
            return tuple(first[number] * 2 ** above[rising] for number, rising in enumerate(characterise.EDGES))

        runs = [(row, row.loads[0], rising, first[characterise.EDGES.index(rising)] * 2 ** doubling)
                for rising, doubling in trials.items()]
        outputs = [characterise.run_output(row, position) for position in range(len(runs))]
        ngspice.run(deck(runs), folder, row.name, outputs)
        for output, (_, _, rising, hold) in zip(outputs, runs):
            settled = judge(ngspice.read_table(folder / output), row, rising, hold)
            if settled is None:
                below[rising] = trials[rising]
            else:
                above[rising] = trials[rising]


def solver_batches(runs, kit, device_set, index):
    """A record for each run, the solver running every group of runs with equal holds as one batch."""
    records = {}
    groups = {}
    for number, run in enumerate(runs):
        groups.setdefault(run.pair, []).append(number)
    for pair, members in groups.items():
        names = sorted({name for number in members for name in runs[number].shifts})
        shifts = {name: np.array([runs[number].shifts.get(name, 0.0) for number in members]) for name in names}
        started = time.perf_counter()
        try:
            results, iterations = solver_point(runs[members[0]].row, pair, kit, device_set, index, shifts or None,
                                               len(members))
        except (solver.SolverError, characterise.CharacteriseError) as error:
            for number in members:
                records[number] = failed_run(runs[number], f"solver: {error}")
            continue
        seconds = time.perf_counter() - started
        for number, result in zip(members, results):
            run = runs[number]
            if result is None:
                records[number] = failed_run(run, "solver: the output has not settled in the hold at which "
                                                  "ngspice's has")
                continue
            errors = {}
            for name in QUANTITIES:
                error = result[name] - run.reference[name]
                errors[name] = {"ngspice": run.reference[name], "solver": result[name], "error": error,
                                "share": share_of_bound(abs(error), run.reference[name])}
            records[number] = {"label": run.label, "errors": errors, "holds": list(pair),
                               "ngspice_seconds": run.ngspice_seconds, "solver_seconds": seconds,
                               "batch": len(members), "newton_iterations": iterations, **run.extra}
    return [records[number] for number in range(len(runs))]


def solver_point(row, pair, kit, device_set, index, shifts=None, batch=1, steps=characterise.STEPS_PER_EDGE):
    """Both edges of the row's first load in the solver, one result a batch member or None if unsettled.

    A latch's opening runs follow the sequence of its deck, and measure_opening judges them as it
    judges ngspice's, from the check that Q starts at the opposite rail on.
    """
    if len(pair) != len(characterise.EDGES):
        raise UnseenError(f"the solver needs a hold for the rising and the falling input, not {pair}")
    if row.arc.sequenced:
        waveforms_of, judge = solver.opening_waveforms, characterise.measure_opening
    else:
        waveforms_of, judge = solver.arc_waveforms, characterise.measure_edge
    results = [{} for _ in range(batch)]
    iterations = 0
    for rising, hold in zip(characterise.EDGES, pair):
        waveforms, run = waveforms_of(row, rising, hold, kit, device_set, index, shifts, batch, steps)
        iterations += run.newton_iterations
        for member, waveform in enumerate(waveforms):
            part = judge(waveform, row, rising, hold)
            results[member] = None if part is None or results[member] is None else results[member] | part
    return results, iterations


def failed(point, reason, label=None):
    """A point that could not be judged, which counts as a miss."""
    return {"point": point.__dict__, "label": label or point.label, "errors": {}, "failure": reason}


def failed_run(run, reason):
    return {"label": run.label, "errors": {}, "failure": reason, **run.extra}


# ---------------------------------------------------------------------------
# Aged points
# ---------------------------------------------------------------------------

MISSIONS     = ("default", "harsh")
HARSH_SUPPLY = 1.80        # V, of the stress corners that run the harsh mission


@dataclass(frozen=True)
class AgedPoint:
    point: Point
    mission: str           # whose shifts, the default or the harsh mission's
    corner: str            # the aged corner whose netlist holds them
    netlist: str

    @property
    def label(self):
        return f"{self.point.label}, {self.mission} shifts of {self.corner}"


def nearest_aged_corner(point, corners):
    """The aged corner of the list nearest in temperature and then in supply, the colder and lower on a tie.

    The CI set has one aged corner, whose shifts every CI point takes.
    """
    aged = [corner for corner in map(Corner.parse, corners) if corner.aged]
    if not aged:
        raise UnseenError(f"{point.label}: no aged corner among {', '.join(corners)}")
    return min(aged, key=lambda corner: (abs(corner.temp - point.temperature), corner.temp,
                                         round(abs(corner.vdd - point.supply), 6), corner.vdd)).name


def fresh_only(point):
    """Why the point runs fresh only, or an empty text where its cell has aged netlists."""
    from .ageing import unaged_cells

    if unaged_cells(load_cells(), [point.cell]):
        return f"{point.cell} has no aged netlist, since a stress vector of it is not built yet"
    return ""


def aged_points(point, corners, build):
    """The point at its nearest aged corner's shifts, and at the harsh mission's of the nearest 1.80 V one.

    The harsh mission's shifts of tens of millivolts move a delay well past the bound, where the
    default mission's move it by less than the bound below 1.80 V. A point of a cell with a stress
    vector not built yet has no aged netlist and none.
    """
    if fresh_only(point):
        return ()
    build = Path(build)
    default = nearest_aged_corner(point, corners)
    harsh = nearest_aged_corner(Point(**{**point.__dict__, "supply": HARSH_SUPPLY}), corners)
    chosen = []
    for mission, corner in zip(MISSIONS, (default, harsh)):
        root = build if mission == "default" else build / mission
        chosen.append(AgedPoint(point, mission, corner, str(root / "netlists" / corner / f"{point.cell}.spice")))
    return tuple(chosen)


# ---------------------------------------------------------------------------
# A point with its aged runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    point: Point
    aged: tuple = ()       # AgedPoint entries of the point


def run_group(group, cache, supplies):
    """The point fresh and with each aged netlist's shifts, in ngspice one by one and in the solver together.

    Each aged run starts from the holds at which the fresh run settled, so that the runs whose holds
    agree share one solver batch, whose time each of their records gives.
    """
    from .ageing import AgeingError, read_aged_netlist

    kit = Kit()
    point = group.point
    fresh = Run(point.label, {}, extra={"point": point.__dict__})
    reason = fresh_only(point)
    if reason:
        fresh.extra["fresh_only"] = reason
    runs, records = [], {}
    first = (FIRST_HOLD, FIRST_HOLD)
    try:
        reference_run(kit, point, fresh, first, "fresh")
        runs.append((0, fresh))
        first = tuple(hold / HOLD_MARGIN for hold in fresh.pair)
    except (characterise.CharacteriseError, ngspice.NgspiceError, fanout.FanoutError) as error:
        records[0] = failed(point, f"ngspice: {error}") | ({"fresh_only": reason} if reason else {})

    for number, aged in enumerate(group.aged, 1):
        extra = {"point": point.__dict__, "mission": aged.mission, "aged_corner": aged.corner}
        try:
            shifts = read_aged_netlist(aged.netlist, kit.subcircuit(point.cell))
        except AgeingError as error:
            records[number] = failed(point, f"aged netlist: {error}", aged.label) | extra
            continue
        run = Run(aged.label, shifts, extra=extra | {"largest_shift": max(shifts.values(), default=0.0)})
        try:
            reference_run(kit, point, run, first, f"{aged.mission}")
        except (characterise.CharacteriseError, ngspice.NgspiceError, fanout.FanoutError) as error:
            records[number] = failed_run(run, f"ngspice: {error}")
            continue
        runs.append((number, run))

    if runs:
        device_set, index = _device_set(kit, point.temperature, cache, supplies)
        for (number, _), record in zip(runs, solver_batches([run for _, run in runs], kit, device_set, index)):
            records[number] = record
    return [records[number] for number in range(1 + len(group.aged))]


# ---------------------------------------------------------------------------
# Every point of a set
# ---------------------------------------------------------------------------

def worst(records):
    """The judged record and figure with the largest share of the bound."""
    judged = [record for record in records if not record.get("failure")]
    if not judged:
        raise UnseenError("no unseen point was judged")
    return max(((record, name) for record in judged for name in QUANTITIES),
               key=lambda pair: pair[0]["errors"][pair[1]]["share"])


def run_groups(groups, cache, folder, jobs, supplies, log=print):
    """The fresh records in the order of the groups, and then their aged records.

    The groups go to the workers by temperature, so that each worker loads a temperature's tables once.
    """
    order = sorted(range(len(groups)), key=lambda number: groups[number].point.temperature)
    count = sum(1 + len(group.aged) for group in groups)
    found = {}
    done = 0
    try:
        task = functools.partial(run_group, cache=cache, supplies=supplies)
        for position, records in ngspice.in_pool(task, [groups[number] for number in order], jobs, folder):
            found[order[position]] = records
            for record in records:
                done += 1
                if record.get("fresh_only"):
                    log(f"unseen: {record['label']} runs fresh only; {record['fresh_only']}")
                if record.get("failure"):
                    log(f"unseen {done}/{count}: {record['label']} failed, {record['failure']}")
                    continue
                top = max(record["errors"].values(), key=lambda entry: entry["share"])
                log(f"unseen {done}/{count}: {record['label']}, worst {100 * top['share']:.0f} % of the bound, "
                    f"solver {record['solver_seconds']:.1f} s for {record['batch']}, "
                    f"ngspice {record['ngspice_seconds']:.1f} s")
    except ngspice.PoolError as error:
        raise UnseenError(f"{groups[order[error.position]].point.label}: {error}") from error
    fresh = [found[number][0] for number in range(len(groups))]
    aged = [record for number in range(len(groups)) for record in found[number][1:]]
    return fresh, aged


# ---------------------------------------------------------------------------
# Benchmark
# ---------------------------------------------------------------------------

BENCHMARK_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
BENCHMARK_CORNER = f"{PROCESS}_025C_1v80"
BENCHMARK_SAMPLES = 100
BENCHMARK_SIGMA = 0.02    # V of threshold shift on every transistor
BENCHMARK_SEED = 20261219

# The solver steps by its own truncation error with at most window/200 a step, as a Monte
# Carlo batch runs, while each ngspice deck keeps the row deck's window/2000.
BENCHMARK_STEPS = 200


def benchmark(cache, folder, supplies, samples=BENCHMARK_SAMPLES):
    """One batch of shifted samples in the solver against as many ngspice decks, on one thread."""
    from .kit import netlist_text

    kit = Kit()
    header = kit.header()
    spec = load_cells()[BENCHMARK_CELL]
    arc = combinational_arcs(spec)[0]
    slews, loads = kit.index_grids(BENCHMARK_CELL)[(arc.related, arc.pin)]
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    corner = Corner.parse(BENCHMARK_CORNER)
    subcircuit = kit.subcircuit(BENCHMARK_CELL)
    names = [device.name for device in subcircuit.transistors]
    draws = np.random.default_rng(BENCHMARK_SEED).normal(0.0, BENCHMARK_SIGMA, (samples, len(names)))
    ngspice.start_worker(folder)
    folder = ngspice.worker_folder()

    def row_of(netlist, pair, name):
        path = folder / f"{name}.spice"
        path.write_text(netlist)
        return Row(arc, 0, slew, [load], [pair], corner, str(path), subcircuit.ports, kit.model_lines(PROCESS),
                   header.thresholds(), name, header.time_scale, header.capacitance_scale)

    first = (FIRST_HOLD, FIRST_HOLD)
    _, holds = characterise.settle_row(row_of(subcircuit.text, first, "fresh"), retries=HOLD_DOUBLINGS)
    pair = holds[0]

    started = time.perf_counter()
    references = []
    for sample in range(samples):
        text = netlist_text(subcircuit, dict(zip(names, draws[sample])))
        references.append(characterise.simulate_row(row_of(text, pair, f"sample{sample:03d}"), retries=0)[0])
    ngspice_seconds = time.perf_counter() - started

    device_set, index = _device_set(kit, corner.temp, cache, supplies)
    row = row_of(subcircuit.text, pair, "batch")
    shifts = {name: draws[:, number] for number, name in enumerate(names)}
    started = time.perf_counter()
    results, iterations = solver_point(row, pair, kit, device_set, index, shifts, samples, BENCHMARK_STEPS)
    solver_seconds = time.perf_counter() - started
    if any(result is None for result in results):
        raise UnseenError("benchmark: a solver sample has not settled in the hold at which ngspice's has")

    shares = [share_of_bound(found[name] - reference[name], reference[name])
              for found, reference in zip(results, references) for name in QUANTITIES]
    return {"cell": BENCHMARK_CELL.removeprefix("sky130_fd_sc_hd__"), "related": arc.related,
            "corner": BENCHMARK_CORNER, "samples": samples, "sigma": BENCHMARK_SIGMA, "seed": BENCHMARK_SEED,
            "slew": slew, "load": load, "holds": list(pair), "ngspice_seconds": ngspice_seconds,
            "solver_seconds": solver_seconds, "worst_share": max(shares), "steps": BENCHMARK_STEPS,
            "newton_iterations": iterations}
