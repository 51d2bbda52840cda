# ---------------------------------------------------------------------------
# characterise.py    delay, slew and capacitance tables from ngspice
# ---------------------------------------------------------------------------

import functools
import json
import os
import re
import string
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .kit import Kit, KitError

ARCS_BOUND_SHARE = 0.05   # 5 % or 2 ps, whichever is larger
ARCS_BOUND_FLOOR = 2e-12
REFINE_LIMIT = ARCS_BOUND_SHARE / 2
REFINE_FLOOR = ARCS_BOUND_FLOOR / 2
REFINE_PASSES = 4
SETTLE_RETRIES = 4
PROBE_DOUBLINGS = 24
SETTLED_FRACTION = 0.01   # of the supply, at the end of each hold
EDGES_TO_HOLD = 3.0       # hold is the ramp plus this many estimated edge times

SUPPLY_PINS = {"VPWR", "KAPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}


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
    def output_rises_first(self):
        """The output edge that follows the input's rising edge."""
        if self.sense == "positive_unate":
            return True
        if self.sense == "negative_unate":
            return False
        raise CharacteriseError(f"{self.key}: sense {self.sense} has no single output edge")


def load_cells(path=None):
    if path is None:
        text = resources.files("ucpathage").joinpath("cells.toml").read_text()
    else:
        text = Path(path).read_text()
    try:
        cells = tomllib.loads(text)["cell"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise CharacteriseError(f"cells description: {error}") from error
    return {cell["name"]: cell for cell in cells}


def combinational_arcs(cell):
    arcs = []
    for entry in cell["arc"]:
        if entry["type"] != "combinational" or "latch" in cell:
            raise CharacteriseError(f"{cell['name']}: arc type {entry['type']} of a sequential cell is not built")
        sides = tuple(tuple(sorted(side.items())) for side in entry["sides"])
        arcs.append(Arc(cell["name"], entry["related"], entry["pin"], entry["sense"], entry["type"], sides))
    return arcs


# ---------------------------------------------------------------------------
# Row decks
# ---------------------------------------------------------------------------

@dataclass
class Row:
    """One slew of one arc and side state, with the loads still to simulate.

    Slew and loads are in the library's units, which time_scale and cap_scale give in s and F.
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
    steps: int = ngspice.STEPS_PER_WINDOW


def ramp_seconds(slew, thresholds, time_scale=1e-9):
    """Full 0 to 100 % time of a straight ramp whose lower-to-upper time is the slew."""
    fraction = thresholds["slew_upper_rise"] - thresholds["slew_lower_rise"]
    return slew * time_scale * thresholds["derate"] / fraction


def stimulus_times(row, hold):
    """Ramp, start of the rising edge, start of the falling edge and end of one run, in s.

    A row or a stage serves, as both carry slew, thresholds and time_scale.
    """
    ramp = ramp_seconds(row.slew, row.thresholds, row.time_scale)
    lead = max(ramp, 1e-12)
    middle = lead + ramp + hold
    return ramp, lead, middle, middle + ramp + hold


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
        elif port in SUPPLY_PINS:
            nets.append(port)
            sources.append(f"V{port} {port} 0 {vdd}")
        elif port in GROUND_PINS:
            nets.append(port)
            sources.append(f"V{port} {port} 0 0")
        elif port in levels:
            net = prefix + port
            nets.append(net)
            sources.append(f"Vside_{net} {net} 0 {vdd if levels[port] else 0}")
        else:
            raise CharacteriseError(f"{arc.key}: port {port} has no level")
    return nets, sources


def deck_text(row, holds):
    arc, corner = row.arc, row.corner
    ramp, lead, _, _ = stimulus_times(row, holds[0])
    nets, supplies = port_nets(row)

    runs = []
    for index, (load, hold) in enumerate(zip(row.loads, holds)):
        _, _, _, stop = stimulus_times(row, hold)
        step = stop / row.steps
        runs += [
            f"alterparam cload={load * row.cap_scale:.9e}",
            f"alterparam hold={hold:.9e}",
            "reset",
            f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
            f"wrdata {row.name}.{index}.dat v(in) v(out) i(vin)",
        ]
    template = string.Template(resources.files("ucpathage").joinpath("decks/arc.sp").read_text())
    return template.substitute(
        cell=arc.cell, related=arc.related, pin=arc.pin, corner=corner.name, slew=f"{row.slew:g}",
        process=corner.process, models="\n".join(row.models), netlist=row.netlist, temp=corner.temp,
        lead=f"{lead:.9e}", ramp=f"{ramp:.9e}", hold=f"{holds[0]:.9e}",
        cload=f"{row.loads[0] * row.cap_scale:.9e}", supplies="\n".join(supplies),
        vdd=corner.vdd, ports=" ".join(nets), runs="\n".join(runs))


def measure_point(data, row, hold):
    """Delays, slews and input charges of both edges of one load."""
    vdd = row.corner.vdd
    thresholds = row.thresholds
    _, lead, middle, stop = stimulus_times(row, hold)
    missing = [name for name in ("time", "v(in)", "v(out)", "i(vin)") if name not in data]
    if missing:
        raise CharacteriseError(f"{row.name}: no column {', '.join(missing)} in the row's waveforms")
    time, vin, vout, iin = data["time"], data["v(in)"], data["v(out)"], data["i(vin)"]
    first_rises = row.arc.output_rises_first
    tolerance = SETTLED_FRACTION * vdd

    start_level = 0.0 if first_rises else vdd
    if not measure.settled(time, vout, start_level, 0.1 * vdd, 0.0):
        raise CharacteriseError(f"{row.arc.key}: output does not start at {start_level} V; the arc is not sensitised")
    if not (measure.settled(time, vout, vdd - start_level, tolerance, middle)
            and measure.settled(time, vout, start_level, tolerance, stop)):
        return None

    result = {}
    for rising_input, start, end in ((True, lead, middle), (False, middle, stop)):
        output_rises = first_rises if rising_input else not first_rises
        t_in, _ = measure.edge(time, vin, vdd, rising_input, thresholds, start=start, stop=end, output=False)
        t_out, slew = measure.edge(time, vout, vdd, output_rises, thresholds, start=start, stop=end)
        edge = "rise" if output_rises else "fall"
        result[f"delay_{edge}"] = t_out - t_in
        result[f"slew_{edge}"] = slew

        # the source current is negative while it charges the pin
        sign, pin_edge = (-1.0, "rise") if rising_input else (1.0, "fall")
        result[f"cap_{pin_edge}"] = sign * measure.charge(time, iin, start, t_in) / threshold_swing(
            thresholds, rising_input, vdd)
        result[f"swing_cap_{pin_edge}"] = sign * measure.charge(time, iin, start, end) / vdd
    return result


def threshold_swing(thresholds, rising, vdd):
    """Voltage an input moves from its rail to its delay threshold."""
    if rising:
        return thresholds["input_rise"] * vdd
    return (1.0 - thresholds["input_fall"]) * vdd


_worker_folder = None


def _start_worker(folder):
    global _worker_folder
    _worker_folder = Path(folder) / f"worker-{os.getpid()}"
    _worker_folder.mkdir(parents=True, exist_ok=True)


def simulate_row(row, retries=SETTLE_RETRIES):
    """Run one row deck, and again with a doubled hold for each load that has not settled."""
    return settle_row(row, retries)[0]


def settle_row(row, retries=SETTLE_RETRIES):
    """As simulate_row, with the hold at which each load settled."""
    folder = _worker_folder
    if folder is None:
        raise CharacteriseError("no run folder: a row runs in a worker started by _start_worker")
    holds = list(row.holds)
    results = [None] * len(row.loads)
    pending = list(range(len(row.loads)))
    for _ in range(retries + 1):
        sub = Row(**{**row.__dict__, "loads": [row.loads[i] for i in pending]})
        sub_holds = [holds[i] for i in pending]
        outputs = [f"{row.name}.{n}.dat" for n in range(len(pending))]
        ngspice.run(deck_text(sub, sub_holds), folder, row.name, outputs)
        still = []
        for n, index in enumerate(pending):
            data = ngspice.read_table(folder / outputs[n])
            point = measure_point(data, sub, sub_holds[n])
            if point is None:
                holds[index] *= 2
                still.append(index)
            else:
                results[index] = point
        pending = still
        if not pending:
            return results, holds
    raise CharacteriseError(f"{row.arc.key} slew {row.slew}: output not settled after "
                            f"{retries} doublings of the hold at loads "
                            f"{[row.loads[i] for i in pending]}; see {folder}/{row.name}.log")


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


def bilinear(slews, loads, table, slew, load):
    """Table value at one point, linear in both axes as OpenSTA reads a table."""
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    if not (-1e-9 <= x <= 1 + 1e-9 and -1e-9 <= y <= 1 + 1e-9):
        raise CharacteriseError(f"point ({slew}, {load}) lies outside the table")
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j]
            + (1 - x) * y * table[i][j + 1] + x * y * table[i + 1][j + 1])


def check_points(slews, loads):
    """Grid points and the midpoints of each index interval along the other index's points."""
    points = {(s, l) for s in slews for l in loads + midpoints(loads)}
    points |= {(m, l) for m in midpoints(slews) for l in loads}
    return points


def refinement(slews, loads, values, limit=REFINE_LIMIT, floor=REFINE_FLOOR):
    """Midpoints to add to each index, and the worst midpoint error as a share of its bound."""
    add_slews, add_loads = set(), set()
    worst = 0.0
    for quantity in QUANTITIES:
        for i, middle in enumerate(midpoints(slews)):
            for load in loads:
                interpolated = (values[(slews[i], load)][quantity] + values[(slews[i + 1], load)][quantity]) / 2
                miss = _miss(values[(middle, load)][quantity], interpolated, limit, floor)
                worst = max(worst, miss)
                if miss > 1:
                    add_slews.add(middle)
        for j, middle in enumerate(midpoints(loads)):
            for slew in slews:
                interpolated = (values[(slew, loads[j])][quantity] + values[(slew, loads[j + 1])][quantity]) / 2
                miss = _miss(values[(slew, middle)][quantity], interpolated, limit, floor)
                worst = max(worst, miss)
                if miss > 1:
                    add_loads.add(middle)
    return sorted(add_slews), sorted(add_loads), worst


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
            "worst_midpoint_miss": self.worst_midpoint_miss, "within_bound": self.within_bound,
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
    def __init__(self, corner, cells, kit=None, build="build", jobs=None, log=print):
        self.corner = Corner.parse(corner) if isinstance(corner, str) else corner
        if self.corner.aged:
            raise CharacteriseError(f"{self.corner.name}: aged corners are not built yet")
        self.kit = kit or Kit()
        self.specs = load_cells()
        self.cells = cells
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        self.log = log
        header = self.kit.header()
        self.thresholds = header.thresholds()
        self.time_scale = header.time_scale
        self.cap_scale = header.capacitance_scale
        self.models = self.kit.model_lines(self.corner.process)
        self.netlist_folder = self.build / "netlists" / self.corner.name
        self.run_folder = self.build / "run" / self.corner.name
        self.starting_grids = {}
        self.estimates = {}

    def write_netlists(self):
        self.netlist_folder.mkdir(parents=True, exist_ok=True)
        for cell in self.cells:
            (self.netlist_folder / f"{cell}.spice").write_text(self.kit.subcircuit(cell).text)

    def netlist(self, cell):
        return str((self.netlist_folder / f"{cell}.spice").resolve())

    def _row(self, arc, side, slew, loads, holds, counter):
        cell = self.kit.subcircuit(arc.cell)
        name = f"{arc.cell.split('__')[-1]}_{arc.related}_s{side}_{counter:04d}"
        return Row(arc, side, slew, loads, holds, self.corner, self.netlist(arc.cell), cell.ports, self.models,
                   self.thresholds, name, self.time_scale, self.cap_scale)

    def run(self):
        self.write_netlists()
        arcs = [arc for cell in self.cells for arc in combinational_arcs(self.specs[cell])]
        tables = {}
        for arc in arcs:
            grids = self.kit.index_grids(arc.cell)
            if (arc.related, arc.pin) not in grids:
                raise KitError(f"{arc.key}: the kit has no index grid for this arc")
            slews, loads = grids[(arc.related, arc.pin)]
            self.starting_grids[arc.key] = (self.grid_slews(slews), list(loads))
            tables[arc.key] = ArcTables(arc, *(list(index) for index in self.starting_grids[arc.key]))

        with ProcessPoolExecutor(self.jobs, initializer=_start_worker, initargs=(str(self.run_folder),)) as pool:
            self.log(f"{self.corner.name}: probing {len(arcs)} arcs for their settling times")
            estimates = self.estimates = self.probe(pool, arcs, tables)
            done = {key: {} for key in tables}
            for number in range(1, REFINE_PASSES + 1):
                self.simulate(pool, tables, done, estimates, check_points, f"pass {number}")
                added = 0
                for entry in tables.values():
                    if entry.within_bound:
                        continue
                    add_slews, add_loads, worst = refinement(entry.slews, entry.loads, entry.values)
                    entry.passes = number
                    entry.worst_midpoint_miss = worst
                    entry.within_bound = not (add_slews or add_loads)
                    entry.slews = sorted(entry.slews + add_slews)
                    entry.loads = sorted(entry.loads + add_loads)
                    added += len(add_slews) + len(add_loads)
                self.log(f"{self.corner.name}: pass {number} added {added} index points")
                if added == 0:
                    break
            else:
                grid = lambda slews, loads: {(s, l) for s in slews for l in loads}
                self.simulate(pool, tables, done, estimates, grid, "grid points of the last pass")
        return tables

    def simulate(self, pool, tables, done, estimates, points_of, label):
        """Row decks for every wanted point not yet simulated, then each table from the slowest side state."""
        rows = []
        for key, entry in tables.items():
            wanted = points_of(entry.slews, entry.loads)
            for side in range(len(entry.arc.sides)):
                for slew in sorted({s for s, _ in wanted}):
                    loads = sorted(l for s, l in wanted if s == slew and (side, s, l) not in done[key])
                    if loads:
                        holds = [self.hold(estimates[key], slew, l) for l in loads]
                        rows.append(self._row(entry.arc, side, slew, loads, holds, len(rows)))

        # longest decks first, so that no worker is left with one at the end
        size = {cell: len(self.kit.subcircuit(cell).transistors) for cell in self.cells}
        rows.sort(key=lambda row: -len(row.loads) * size[row.arc.cell])
        self.log(f"{self.corner.name}: {label}, {len(rows)} row decks")
        for row, results in zip(rows, pool.map(simulate_row, rows)):
            for load, result in zip(row.loads, results):
                done[row.arc.key][(row.side, row.slew, load)] = result

        for key, entry in tables.items():
            sides = range(len(entry.arc.sides))
            entry.values = {point: slowest([done[key][(side, *point)] for side in sides])
                            for point in points_of(entry.slews, entry.loads)}

    def grid_slews(self, kit_slews):
        if abs(self.corner.vdd - 1.8) < 1e-9:
            return list(kit_slews)
        raise CharacteriseError(f"{self.corner.name}: the slew index of a supply below 1.80 V "
                                "needs the fanout-of-four scale, which is not built yet")

    # ------------------------------------------------------------------
    # Settling estimate
    # ------------------------------------------------------------------

    def probe(self, pool, arcs, tables):
        """Edge times at the four corners of each arc's index, from decks whose hold doubles until settled."""
        rows = []
        for arc in arcs:
            entry = tables[arc.key]
            loads = [entry.loads[0], entry.loads[-1]]
            for side in range(len(arc.sides)):
                for slew in (entry.slews[0], entry.slews[-1]):
                    rows.append(self._row(arc, side, slew, loads, [1e-9, 1e-9], 8000 + len(rows)))
        results = list(pool.map(functools.partial(simulate_row, retries=PROBE_DOUBLINGS), rows))
        estimates = {}
        for row, points in zip(rows, results):
            corner_times = estimates.setdefault(row.arc.key, {})
            for load, point in zip(row.loads, points):
                edge = max(point[f"delay_{e}"] + 2 * point[f"slew_{e}"] for e in ("rise", "fall"))
                corner_times[(row.slew, load)] = max(corner_times.get((row.slew, load), 0.0), edge)
        return estimates

    def hold(self, estimate, slew, load):
        slews = sorted({s for s, _ in estimate})
        loads = sorted({l for _, l in estimate})
        table = [[estimate[(s, l)] for l in loads] for s in slews]
        edge = bilinear(slews, loads, table, slew, load)
        return ramp_seconds(slew, self.thresholds, self.time_scale) + EDGES_TO_HOLD * max(edge, 1e-12)


def write_tables(tables, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({key: entry.to_json() for key, entry in tables.items()}, indent=1))
