# ---------------------------------------------------------------------------
# devices.py    I-V and charge tables of each device geometry
# ---------------------------------------------------------------------------

import functools
import hashlib
import json
import os
import re
import time
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numba
import numpy as np

from . import ngspice
from .interpolate import (Axes, Axis, GridError, Stack, Table, from_asinh, gather_line, gather_plane, gather_volume,
                          to_asinh, window)
from .project import UserError, read_text


# A cell's output kicks past its rails through its gate-drain charge when its load is small,
# by up to 0.52 V measured, so every node may sit KICK beyond a rail (design review DR-12).
KICK = 0.6                # V

# Vbs reaches a tenth of a volt past the kick. Its steps halve above 0.2 V and again in the
# last 50 mV, where the forward-biased junction bends the currents and charges most.
BODY_MARGIN = 0.1         # V
FORWARD_START = 0.2       # V
FORWARD_STEP = 0.0125     # V
TOP_SPAN = 0.05           # V
TOP_STEP = 0.00625        # V
FINE_STEP = 0.025         # V, at or below FINE_LIMIT in magnitude
FINE_LIMIT = 1.0
ORIGIN_STEP = 0.005       # V of the Vds steps up to ORIGIN_SPAN, where the current bends on the Vt scale
ORIGIN_SPAN = 0.025
COARSE_STEP = 0.1         # V above FINE_LIMIT, set by the playback
CURRENT_SCALE = 1e-12     # A, the I0 of asinh(I / I0)

# The bulk current changes sign where a forward-biased junction overtakes impact ionisation,
# and asinh of it is steep there at 1 pA, so it is read nearly linearly below 10 uA.
BULK_SCALE = 1e-5         # A
DIODE_STEP = 0.005        # V of the drain-junction sweep
RAMP_RATE = 1e9           # V/s of the overlap and junction ramps
RAMP_STEP = 2e-12         # s, largest step of those ramps
TABLE_FORMAT = 2          # part of the cache key, raised when the stored arrays change
NODE_TOLERANCE = 1e-6     # V between a row's bias and its grid node

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15

ASKED = ("qg", "qd", "qs", "qb", "vdsat")
SWEPT = ("id", "ib", "qg", "qd", "qs", "qb", "vdsat")
CHARGES = ("qg", "qd", "qs", "qb")


class DeviceError(RuntimeError):
    pass


class CacheError(DeviceError, UserError):
    pass


# ---------------------------------------------------------------------------
# Geometries
# ---------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Geometry:
    model: str
    width_um: float
    length_um: float

    @property
    def polarity(self):
        if "pfet" in self.model:
            return -1
        if "nfet" in self.model:
            return 1
        raise DeviceError(f"{self.model} is neither an nfet nor a pfet")

    @property
    def name(self):
        short = self.model.removeprefix("sky130_fd_pr__")
        return f"{short}_w{self.width_um:g}_l{self.length_um:g}".replace(".", "p")

    @property
    def label(self):
        return f"{self.model.removeprefix('sky130_fd_pr__')} W = {self.width_um:g} um, L = {self.length_um:g} um"

    @property
    def instance(self):
        """The BSIM4 instance inside the kit's device subcircuit, as ngspice names it."""
        return f"m.xdevice.m{self.model}"


def geometries(kit, cells):
    """Every (model, W, L) of the cells' netlists."""
    found = set()
    for cell in cells:
        for device in kit.subcircuit(cell).transistors:
            found.add(Geometry(device.model, device.width_um, device.length_um))
    if not found:
        raise DeviceError("the cells hold no transistor")
    return sorted(found)


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + ZERO_CELSIUS)


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """Evenly spaced nodes from start to stop, each included."""
    start: float
    stop: float
    intervals: int

    @property
    def step(self):
        return (self.stop - self.start) / self.intervals if self.intervals else 0.0

    @property
    def nodes(self):
        return np.linspace(self.start, self.stop, self.intervals + 1)


def axis_segments(low, high, fine_step=FINE_STEP, coarse_step=COARSE_STEP, fine_limit=FINE_LIMIT):
    """Segments covering [low, high], fine where |V| <= fine_limit and coarse beyond."""
    if not low < high:
        raise DeviceError(f"axis from {low} to {high} is empty")
    fine_low, fine_high = max(low, -fine_limit), min(high, fine_limit)
    segments = []
    if low < fine_low:
        count = int(np.ceil((fine_low - low) / coarse_step - 1e-9))
        step = (fine_low - low) / count
        segments.append(Segment(low, fine_low - step, count - 1) if count > 1 else Segment(low, low, 0))
    count = int(round((fine_high - fine_low) / fine_step))
    if count < 1 or abs(count * fine_step - (fine_high - fine_low)) > 1e-9:
        raise DeviceError(f"fine part {fine_low} to {fine_high} is not a whole number of {fine_step} V steps")
    segments.append(Segment(fine_low, fine_high, count))
    if high > fine_high:
        count = int(np.ceil((high - fine_high) / coarse_step - 1e-9))
        step = (high - fine_high) / count
        segments.append(Segment(fine_high + step, high, count - 1) if count > 1 else Segment(high, high, 0))
    return tuple(segments)


@dataclass(frozen=True)
class Grid:
    vds: tuple
    vgs: tuple
    vbs: tuple

    @classmethod
    def standard(cls, vmax, coarse_step=COARSE_STEP):
        """Vds to vmax, Vgs within vmax, and Vbs from a kick below the highest source level to past a kick above."""
        origin = Segment(0.0, ORIGIN_SPAN - ORIGIN_STEP, int(round(ORIGIN_SPAN / ORIGIN_STEP)) - 1)
        rest = axis_segments(ORIGIN_SPAN, vmax, coarse_step=coarse_step)
        top = KICK + BODY_MARGIN
        forward = (Segment(FORWARD_START + FORWARD_STEP, top - TOP_SPAN,
                           int(round((top - TOP_SPAN - FORWARD_START) / FORWARD_STEP)) - 1),
                   Segment(top - TOP_SPAN + TOP_STEP, top, int(round(TOP_SPAN / TOP_STEP)) - 1))
        return cls((origin,) + rest,
                   axis_segments(-vmax, vmax, coarse_step=coarse_step),
                   axis_segments(-(vmax - KICK), FORWARD_START, coarse_step=coarse_step) + forward)

    def nodes(self, name):
        return np.concatenate([segment.nodes for segment in getattr(self, name)])

    @property
    def shape(self):
        return tuple(len(self.nodes(name)) for name in ("vbs", "vgs", "vds"))

    def check(self):
        for name in ("vds", "vgs", "vbs"):
            nodes = self.nodes(name)
            if np.any(np.diff(nodes) <= 0):
                raise DeviceError(f"grid axis {name} is not strictly increasing")
        if self.nodes("vds")[0] != 0.0:
            raise DeviceError("the Vds axis must start at 0")
        if len(self.nodes("vds")) < 5:
            raise DeviceError("the Vds axis needs at least five nodes")


def vmax_of(supplies):
    """The largest Vds and Vgs, between a node a kick above the highest supply and one a kick below 0."""
    return round(max(supplies) + 2 * KICK, 6)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def ramp_points(low, high, start=0.0):
    """0 to low, low to high and back to 0, at RAMP_RATE, with its end time."""
    points = [(start, 0.0)]
    now = start
    for level in (low, high, 0.0):
        now += abs(level - points[-1][1]) / RAMP_RATE
        points.append((now, level))
    return points, now


def ramp_plan(grid):
    """Gate ramp for the overlap charge, then bulk ramp for the junction charge."""
    vds_max = grid.nodes("vds")[-1]
    vgs, vbs = grid.nodes("vgs"), grid.nodes("vbs")
    gate, gate_end = ramp_points(vgs[0] - vds_max, vgs[-1])
    bulk, bulk_end = ramp_points(vbs[0] - vds_max, vbs[-1], gate_end)
    return gate, bulk, bulk_end


def deck_text(geometry, temperature, models, process, runs, kind, grid=None):
    if grid is None:
        gate, bulk = [(0.0, 0.0), (1e-9, 0.0)], [(0.0, 0.0)]
    else:
        gate, bulk, _ = ramp_plan(grid)
    reversed_sources = geometry.polarity < 0
    nodes = (lambda net: f"0 {net}") if reversed_sources else (lambda net: f"{net} 0")
    asked = " ".join(f"@{geometry.instance}[{name}]" for name in ASKED)
    return ngspice.deck(
        "device_sweep.sp", kind=kind, model=geometry.model, width=f"{geometry.width_um:g}", length=f"{geometry.length_um:g}",
        temp=f"{temperature:g}", process=process, models="\n".join(models),
        drain_nodes=nodes("d"), gate_nodes=nodes("g"), bulk_nodes=nodes("b"),
        gate_ramp=_pwl(gate), bulk_ramp=_pwl(bulk + [(bulk[-1][0] + 1e-9, 0.0)]),
        asked=asked, runs="\n".join(runs))


def columns(geometry):
    return ["v(g)", "v(b)", "i(vd)", "i(vb)"] + [f"@{geometry.instance}[{name}]" for name in ASKED]


def sweep_runs(geometry, grid):
    _, _, stop = ramp_plan(grid)
    low, high = diode_range(grid)
    runs = [f"tran {RAMP_STEP:.3e} {stop + 1e-9:.6e} 0 {RAMP_STEP:.3e}",
            f"wrdata ramps.txt v(g) v(b) i(vg) i(vb) @{geometry.instance}[qg] @{geometry.instance}[qb]",
            "destroy all",
            f"dc vb {low:.6f} {high:.6f} {DIODE_STEP:.6f}",
            "wrdata diode.txt i(vd)",
            "destroy all"]
    wanted = " ".join(columns(geometry))
    for vbs in grid.nodes("vbs"):
        runs.append(f"alter vb dc = {vbs:.6f}")
        for gate in grid.vgs:
            for drain in grid.vds:
                runs.append(f"dc vd {drain.start:.6f} {drain.stop:.6f} {max(drain.step, 1e-3):.6f} "
                            f"vg {gate.start:.6f} {gate.stop:.6f} {max(gate.step, 1e-3):.6f}")
                runs.append(f"write sweep.raw {wanted}")
                runs.append("destroy all")
    return runs


def diode_range(grid):
    """Every bulk-to-drain voltage of the grid, on whole steps of the diode sweep."""
    low = grid.nodes("vbs")[0] - grid.nodes("vds")[-1]
    high = grid.nodes("vbs")[-1]
    count = int(round((high - low) / DIODE_STEP))
    if abs(count * DIODE_STEP - (high - low)) > 1e-9:
        raise DeviceError(f"the diode sweep from {low} to {high} V is not a whole number of {DIODE_STEP} V steps")
    return low, high


def sweep_deck(geometry, temperature, grid, models, process="tt"):
    return deck_text(geometry, temperature, models, process, sweep_runs(geometry, grid), "sweep", grid)


_INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+(\S+)|^\s*\.lib\s+(\S+)\s+\S+", re.I)


def _include_targets(text, folder):
    targets = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if match:
            name = (match.group(1) or match.group(2)).strip("'\"")
            targets.append((Path(folder) / name).resolve())
    return targets


def included_files(deck):
    """Every file the deck includes, and every file those include in turn."""
    found = []
    waiting = _include_targets(deck, Path.cwd())
    while waiting:
        path = waiting.pop(0)
        if path in found:
            continue
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise DeviceError(f"deck includes {path}, which cannot be read: {error}") from error
        found.append(path)
        waiting += _include_targets(text, path.parent)
    return found


def cache_key(deck):
    """SHA-256 of the table format, the deck and the content of every file it includes."""
    digest = hashlib.sha256(f"table format {TABLE_FORMAT}\n".encode())
    digest.update(deck.encode())
    for path in included_files(deck):
        digest.update(f"\n{path}\n".encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

_NUMBER_START = re.compile(rb"^\s*[-+0-9.]")


def read_blocks(path, wanted):
    """Named columns of a wrdata file written in appended blocks, each with its own header."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}") from error
    lines = raw.splitlines()
    names = None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if _NUMBER_START.match(line):
            if names is None:
                raise DeviceError(f"{path}:{number}: data before the first header")
            rows.append(line)
            continue
        header = line.decode(errors="replace").split()
        if names is None:
            names = header
        elif header != names:
            raise DeviceError(f"{path}:{number}: header differs from the first one")
    if names is None or not rows:
        raise DeviceError(f"{path}: no data")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise DeviceError(f"{path}: no column {', '.join(missing)}")
    try:
        values = np.array(b" ".join(rows).split(), dtype=float)
    except ValueError as error:
        raise DeviceError(f"{path}: garbled number: {error}") from error
    if values.size != len(rows) * len(names):
        raise DeviceError(f"{path}: rows do not all have {len(names)} columns")
    values = values.reshape(len(rows), len(names))
    if not np.all(np.isfinite(values)):
        raise DeviceError(f"{path}: a value is not finite")
    return {name: values[:, names.index(name)] for name in wanted}


RAW_END = b"Binary:\n"


def read_raw(path, wanted):
    """Named columns of a binary rawfile written in appended real plots, each with its own header.

    ngspice names the sweep v(v-sweep) and a device's voltage parameter v(@m...[vdsat]) there, so a
    wanted name is also found inside v( ).
    """
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}") from error
    names, blocks, position, plot = None, [], 0, 0
    while position < len(raw):
        plot += 1
        end = raw.find(RAW_END, position)
        if end < 0:
            raise DeviceError(f"{path}: plot {plot} has no binary data")
        header = raw[position:end].decode(errors="replace").splitlines()
        fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
        variables = [line.split("\t")[2] for line in header if line.startswith("\t")]
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise DeviceError(f"{path}: plot {plot} has a garbled header ({error})") from error
        if fields.get("Flags", "").strip() != "real" or len(variables) != count:
            raise DeviceError(f"{path}: plot {plot} is not {count} real variables")
        if names is None:
            names = variables
        elif variables != names:
            raise DeviceError(f"{path}: plot {plot} names other variables than the first")
        start = end + len(RAW_END)
        position = start + 8 * count * points
        if position > len(raw):
            raise DeviceError(f"{path}: plot {plot} is cut short")
        blocks.append(np.frombuffer(raw, dtype="<f8", count=count * points, offset=start).reshape(points, count))
    if not blocks:
        raise DeviceError(f"{path}: no data")
    values = np.concatenate(blocks)
    if not np.all(np.isfinite(values)):
        raise DeviceError(f"{path}: a value is not finite")
    columns = {}
    for name in wanted:
        found = [n for n, variable in enumerate(names) if variable in (name, f"v({name})")]
        if not found:
            raise DeviceError(f"{path}: no column {name}")
        columns[name] = values[:, found[0]]
    return columns


def node_index(nodes, values, name, source):
    index = np.clip(np.searchsorted(nodes, values - NODE_TOLERANCE), 0, len(nodes) - 1)
    if np.any(np.abs(nodes[index] - values) > NODE_TOLERANCE):
        bad = values[np.abs(nodes[index] - values) > NODE_TOLERANCE][0]
        raise DeviceError(f"{source}: {name} = {bad:.6g} is not a grid node")
    return index


def assemble(data, geometry, grid, source):
    """3-D arrays over (vbs, vgs, vds), each node filled exactly once."""
    polarity = geometry.polarity
    shape = grid.shape
    index = (node_index(grid.nodes("vbs"), polarity * data["v(b)"], "vbs", source),
             node_index(grid.nodes("vgs"), polarity * data["v(g)"], "vgs", source),
             node_index(grid.nodes("vds"), data["v-sweep"], "vds", source))
    flat = np.ravel_multi_index(index, shape)
    counts = np.bincount(flat, minlength=int(np.prod(shape)))
    if np.any(counts != 1):
        missing, repeated = int(np.sum(counts == 0)), int(np.sum(counts > 1))
        raise DeviceError(f"{source}: {missing} grid nodes missing and {repeated} repeated; the session is partial")
    arrays = {}
    order = np.argsort(flat)
    swept = {"id": -data["i(vd)"], "ib": -data["i(vb)"]}
    for name in ASKED:
        swept[name] = data[f"@{geometry.instance}[{name}]"]
    for name in SWEPT:
        arrays[name] = swept[name][order].reshape(shape)
    return arrays


def ramp_charges(data, geometry, grid):
    """Overlap charge of one gate side and junction charge of one diffusion, as functions of voltage.

    Each is half of the terminal charge that the intrinsic charge leaves, measured by
    integrating the terminal current over a ramp with the other three terminals at 0.
    """
    polarity = geometry.polarity
    time_points = data["time"]
    gate, bulk, _ = ramp_plan(grid)
    curves = {}
    for name, voltage, current, asked, plan in (
            ("overlap", "v(g)", "i(vg)", "qg", gate), ("junction", "v(b)", "i(vb)", "qb", bulk)):
        value = polarity * data[voltage]
        charge = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(time_points)
                                                  * (-data[current][1:] - data[current][:-1]))])
        intrinsic = data[f"@{geometry.instance}[{asked}]"]

        # the rising leg from the lowest to the highest voltage
        start, stop = plan[1][0], plan[2][0]
        leg = (time_points >= start) & (time_points <= stop)
        first = np.flatnonzero(leg)[0]
        rest = (charge[leg] - charge[first]) - (intrinsic[leg] - intrinsic[first])
        volts = value[leg]
        if np.any(np.diff(volts) <= 0):
            raise DeviceError(f"{geometry.name}: the {name} ramp is not monotonic")
        half = 0.5 * rest
        half -= np.interp(0.0, volts, half)
        curves[name] = (volts, half)
    return curves


def terminal_charges(arrays, curves, grid):
    """Intrinsic charges with the overlap and junction charges of both sides added."""
    vbs = grid.nodes("vbs")[:, None, None]
    vgs = grid.nodes("vgs")[None, :, None]
    vds = grid.nodes("vds")[None, None, :]
    overlap = lambda v: curve_value(curves["overlap"], v)
    junction = lambda v: curve_value(curves["junction"], v)
    gate_source, gate_drain = overlap(vgs + 0 * vds + 0 * vbs), overlap(vgs - vds + 0 * vbs)
    bulk_source, bulk_drain = junction(vbs + 0 * vgs + 0 * vds), junction(vbs - vds + 0 * vgs)
    totals = dict(arrays)
    totals["qg"] = arrays["qg"] + gate_source + gate_drain
    totals["qd"] = arrays["qd"] - gate_drain - bulk_drain
    totals["qs"] = arrays["qs"] - gate_source - bulk_source
    totals["qb"] = arrays["qb"] + bulk_source + bulk_drain
    return totals


def curve_value(curve, values):
    volts, charge = curve
    values = np.asarray(values, dtype=float)
    if np.any(values < volts[0] - NODE_TOLERANCE) or np.any(values > volts[-1] + NODE_TOLERANCE):
        raise DeviceError(f"a ramp from {volts[0]:.3f} to {volts[-1]:.3f} V does not cover {values.min():.3f} "
                          f"to {values.max():.3f} V")
    return np.interp(values, volts, charge)


# ---------------------------------------------------------------------------
# Sessions and the cache
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Session:
    geometry: Geometry
    temperature: float
    grid: Grid
    models: tuple
    process: str = "tt"

    @property
    def name(self):
        degrees = f"n{-self.temperature:g}" if self.temperature < 0 else f"{self.temperature:g}"
        return f"{self.geometry.name}_{degrees}C"

    @property
    def deck(self):
        return sweep_deck(self.geometry, self.temperature, self.grid, self.models, self.process)


def entry_path(cache, deck):
    return Path(cache) / f"{cache_key(deck)}.npz"


def build(session, cache, folder):
    """The cache entry of one session, made by ngspice unless it is there already."""
    deck = session.deck
    path = entry_path(cache, deck)
    if path.exists():
        load(path)
        return path, True
    session.grid.check()

    started = time.perf_counter()
    folder = Path(folder)
    outputs = ("ramps.txt", "diode.txt", "sweep.raw")
    ngspice.run(deck, folder, session.name, outputs)
    seconds = time.perf_counter() - started
    source = folder / f"{session.name}.log"

    ramps = read_blocks(folder / "ramps.txt", ["time", "v(g)", "v(b)", "i(vg)", "i(vb)",
                                               f"@{session.geometry.instance}[qg]",
                                               f"@{session.geometry.instance}[qb]"])
    curves = ramp_charges(ramps, session.geometry, session.grid)
    diode = read_blocks(folder / "diode.txt", ["v-sweep", "i(vd)"])
    curves["diode"] = (diode["v-sweep"], -diode["i(vd)"])
    data = read_raw(folder / "sweep.raw", ["v-sweep"] + columns(session.geometry))
    arrays = terminal_charges(assemble(data, session.geometry, session.grid, source), curves, session.grid)
    for output in outputs:
        (folder / output).unlink()

    meta = {"model": session.geometry.model, "width_um": session.geometry.width_um,
            "length_um": session.geometry.length_um, "temperature": session.temperature,
            "process": session.process, "seconds": round(seconds, 2), "points": int(np.prod(session.grid.shape)),
            "format": TABLE_FORMAT, "name": session.name}
    save(path, session.grid, arrays, curves, meta)
    return path, False


def save(path, grid, arrays, curves, meta):
    """Write through a temporary file, so that a failed write leaves no entry."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.npz")
    np.savez(temporary, vds=grid.nodes("vds"), vgs=grid.nodes("vgs"), vbs=grid.nodes("vbs"),
             overlap_v=curves["overlap"][0], overlap_q=curves["overlap"][1],
             junction_v=curves["junction"][0], junction_q=curves["junction"][1],
             diode_v=curves["diode"][0], diode_i=curves["diode"][1],
             meta=np.array(json.dumps(meta)), **arrays)
    os.replace(temporary, path)


REBUILD = "delete it and run `ucpathage tables --set SET` again"


def load(path):
    """A DeviceTable from a cache entry. An entry that does not load is an error, never a rebuild."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as stored:
            content = {name: stored[name] for name in stored.files}
    except Exception as error:
        raise CacheError(f"cache entry {path} does not load ({error}); {REBUILD}") from error
    wanted = ["vds", "vgs", "vbs", "overlap_v", "overlap_q", "junction_v", "junction_q", "diode_v", "diode_i",
              "meta", *SWEPT]
    missing = [name for name in wanted if name not in content]
    if missing:
        raise CacheError(f"cache entry {path} has no {', '.join(missing)}; {REBUILD}")
    try:
        meta = json.loads(str(content["meta"]))
        geometry = Geometry(meta["model"], float(meta["width_um"]), float(meta["length_um"]))
        curves = {"overlap": (content["overlap_v"], content["overlap_q"]),
                  "junction": (content["junction_v"], content["junction_q"]),
                  "diode": (content["diode_v"], content["diode_i"])}
        return DeviceTable(geometry, float(meta["temperature"]),
                           (content["vbs"], content["vgs"], content["vds"]),
                           {name: content[name] for name in SWEPT}, curves, meta)
    except (KeyError, ValueError, TypeError, GridError) as error:
        raise CacheError(f"cache entry {path} is garbled ({error}); {REBUILD}") from error


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def zero_bias_weights(vds_nodes, vt):
    """Weights on Id - Id(0) at the first three nodes above Vds = 0 that give the reduced current at 0.

    Near Vds = 0 the current is fitted as A (1 - exp(-Vds / Vt)) + B Vds + C Vds^2, which holds
    in subthreshold (A) and in the linear region (B, C). Its reduced value at 0 is A + B Vt.
    """
    x = np.asarray(vds_nodes[1:4], dtype=float)
    basis = np.column_stack([-np.expm1(-x / vt), x, x**2])
    inverse = np.linalg.inv(basis)
    return inverse[0] + vt * inverse[1]


VOLUME = ("id_reduced", "ib", *CHARGES, "vdsat")


class DeviceTable:
    """Terminal currents and charges of one geometry at one temperature, in device polarity.

    The drain current less its junction term J is tabulated as asinh of that difference over
    1 - exp(-Vds / Vt), which stays smooth through the first Vds interval where asinh(Id)
    alone does not. J is the current at Vds = 0, moved along the drain junction's own curve
    D to the bulk-drain voltage, J = Id(Vds = 0) - D(Vbs) + D(Vbs - Vds). A forward-biased
    drain junction thus never cancels against the channel current. The reduced value at
    Vds = 0 is extrapolated from the swept current above it.
    """

    def __init__(self, geometry, temperature, axes, arrays, curves, meta=None):
        self.geometry = geometry
        self.temperature = temperature
        self.meta = meta or {}
        self.curves = curves
        vbs, vgs, vds = (np.asarray(a, dtype=float) for a in axes)
        self.axes = [Axis("vbs", vbs), Axis("vgs", vgs), Axis("vds", vds)]
        if vds[0] != 0.0:
            raise GridError("the Vds axis must start at 0")
        shape = (len(vbs), len(vgs), len(vds))
        for name in SWEPT:
            if np.shape(arrays[name]) != shape:
                raise GridError(f"{name} has shape {np.shape(arrays[name])}, not {shape}")
        self.arrays = {name: np.asarray(arrays[name], dtype=float) for name in SWEPT}
        self.vt = thermal_voltage(temperature)

        volts, diode = (np.asarray(a, dtype=float) for a in curves["diode"])
        self.diode_axis = Axis("vbd", volts)
        self.diode = to_asinh(diode, CURRENT_SCALE)
        diode_table = Table([self.diode_axis], self.diode)
        at_source = from_asinh(diode_table(vbs)[0], CURRENT_SCALE)[0]
        at_drain = from_asinh(diode_table(vbs[:, None] - vds[None, :])[0], CURRENT_SCALE)[0]

        current = self.arrays["id"]
        self.zero_bias = current[:, :, 0]
        junction = self.zero_bias[:, :, None] - at_source[:, None, None] + at_drain[:, None, :]
        divisor = -np.expm1(-vds[1:] / self.vt)
        reduced = np.empty_like(current)
        reduced[:, :, 1:] = (current[:, :, 1:] - junction[:, :, 1:]) / divisor
        reduced[:, :, 0] = (current[:, :, 1:4] - junction[:, :, 1:4]) @ zero_bias_weights(vds, self.vt)
        prepared = {"id_reduced": to_asinh(reduced, CURRENT_SCALE), "ib": to_asinh(self.arrays["ib"], BULK_SCALE)}
        prepared.update({name: self.arrays[name] for name in (*CHARGES, "vdsat")})
        self.volume = np.stack([prepared[name] for name in VOLUME], axis=-1)
        self._set = None

    def lookup(self, vgs, vds, vbs):
        """Values and gradients (d/dVgs, d/dVds, d/dVbs) at Vds >= 0; a point off the grid raises."""
        return self._own_set().lookup(0, vgs, vds, vbs)

    def evaluate(self, vgs, vds, vbs):
        """As lookup, for any sign of Vds: below zero the drain and source exchange roles."""
        return self._own_set().evaluate(0, vgs, vds, vbs)

    def shrink(self):
        """Drop the swept arrays and keep the volume in single precision, as a released set needs."""
        self.arrays = None
        self.volume = self.volume.astype(np.float32, copy=False)

    def _own_set(self):
        if self._set is None:
            self._set = DeviceSet([self])
        return self._set


class DeviceSet:
    """Tables of one grid read together, each point from the table its index names.

    With release, each table gives up what the set has stacked, and the volume is kept in
    single precision, since seven tables in double precision fill 0.7 GB a copy. The solver's
    5 % bound leaves room for that.
    """

    def __init__(self, tables, release=False):
        if not tables:
            raise DeviceError("a device set needs a table")
        first = tables[0].axes
        for table in tables[1:]:
            if any(not np.array_equal(a.nodes, b.nodes) for a, b in zip(first, table.axes)):
                raise DeviceError(f"{table.geometry.name} at {table.temperature:g} C has another grid")
        self.tables = list(tables)
        diode = tables[0].diode_axis
        for table in tables[1:]:
            if not np.array_equal(diode.nodes, table.diode_axis.nodes):
                raise DeviceError(f"{table.geometry.name} at {table.temperature:g} C has another diode sweep")
        if release:
            for table in tables:
                table.shrink()
        self.volume = Stack(first, np.stack([table.volume for table in tables]),
                            dtype=np.float32 if release else float)
        self.plane = Stack(first[:2], np.stack([table.zero_bias[..., None] for table in tables]))
        self.diode = Stack([diode], np.stack([table.diode[:, None] for table in tables]))
        self.vt = np.array([table.vt for table in tables])
        self.axes = Axes([*first, diode])
        sizes = np.array([stack.table_size for stack in (self.volume, self.plane, self.diode)], dtype=np.int64)
        self._kernel_arrays = (self.volume.flat, self.plane.flat, self.diode.flat, self.volume.strides,
                               self.plane.strides, sizes, self.vt, self.axes.nodes, self.axes.sizes,
                               self.axes.starts, self.axes.widths, self.axes.matrices, self.axes.bounds)
        if release:
            for table in tables:
                table.volume = None
                table.zero_bias = None

    def read(self, index, vgs, vds, vbs, exchange=True):
        """Each quantity of SWEPT with its gradient, as an array (quantity, 4, *shape) of the points.

        The second axis holds the value, d/dVgs, d/dVds and d/dVbs. With exchange, a point below
        Vds = 0 is read with its drain and source exchanged, and without, it lies off the grid.
        """
        points = np.broadcast_arrays(np.asarray(index, dtype=np.int64),
                                     *(np.atleast_1d(np.asarray(v, dtype=float)) for v in (vgs, vds, vbs)))
        shape = points[0].shape
        points = [array.flatten() for array in points]
        values = np.empty((len(SWEPT), 4, points[0].size))
        axis, coordinate = _read_points(*self._kernel_arrays, *points, exchange, values)
        if axis >= 0:
            raise self.axes.axes[axis].outside(coordinate)
        return values.reshape(len(SWEPT), 4, *shape)

    def lookup(self, index, vgs, vds, vbs):
        """Values and gradients (d/dVgs, d/dVds, d/dVbs) at Vds >= 0; a point off the grid raises."""
        return _named(self.read(index, vgs, vds, vbs, exchange=False))

    def evaluate(self, index, vgs, vds, vbs):
        """As lookup, for any sign of Vds: below zero the drain and source exchange roles."""
        return _named(self.read(index, vgs, vds, vbs))


def _named(values):
    return {name: (values[row, 0], [values[row, 1], values[row, 2], values[row, 3]])
            for row, name in enumerate(SWEPT)}


# ---------------------------------------------------------------------------
# Device kernel
# ---------------------------------------------------------------------------

# Rows of the kernel's output follow SWEPT and columns of the volume follow VOLUME, the drain
# current first in both. An exchanged device takes each row from its partner row.
PARTNERS = np.array([0, 1, 2, 4, 3, 5, 6])


@numba.njit(cache=True)
def _read_bias(vgs, vds, vbs, exchange):
    if not exchange:
        return vgs, vds, vbs
    if vds >= 0:
        return vgs, abs(vds), vbs
    return vgs - vds, abs(vds), vbs - vds


@numba.njit(cache=True)
def _read_points(volume, plane, diode, volume_strides, plane_strides, table_sizes, vt,
                 nodes, sizes, starts, widths, matrices, bounds, index, vgs, vds, vbs, exchange, out):
    """DeviceSet.read of every point into out (quantity, 4, points).

    Returns -1, or the first axis that a point leaves and its coordinate there. The axes are
    vbs, vgs, vds and the diode's vbd, which is read at Vbs and at Vbs - Vds.
    """
    count = index.shape[0]

    # the first point off an axis, in the order of the reads
    for read in range(5):
        axis = min(read, 3)
        for point in range(count):
            gs, ds, bs = _read_bias(vgs[point], vds[point], vbs[point], exchange)
            coordinate = (bs, gs, ds, bs, bs - ds)[read]
            if not (coordinate >= bounds[axis, 0] and coordinate <= bounds[axis, 1]):
                return axis, coordinate

    start = np.empty(5, dtype=np.int64)
    weight = np.empty((5, 4))
    slope = np.empty((5, 4))
    sums = np.empty((4, volume.shape[1]))
    zero_bias = np.empty((3, 1))
    source = np.empty((2, 1))
    drain = np.empty((2, 1))
    forward = np.empty((len(PARTNERS), 4))
    for point in range(count):
        table = index[point]
        gs, ds, bs = _read_bias(vgs[point], vds[point], vbs[point], exchange)
        for read in range(5):
            axis = min(read, 3)
            coordinate = (bs, gs, ds, bs, bs - ds)[read]
            start[read] = window(nodes[axis, :sizes[axis]], starts[axis], widths[axis], matrices[axis],
                                 coordinate, weight[read], slope[read])

        # sums and zero_bias hold the value and then the gradient along vbs, vgs and vds in turn
        sums[:] = 0.0
        base = (table * table_sizes[0] + start[0] * volume_strides[0] + start[1] * volume_strides[1]
                + start[2] * volume_strides[2])
        gather_volume(volume, base, volume_strides, weight[0], weight[1], weight[2], slope[0], slope[1], slope[2],
                      sums)
        zero_bias[:] = 0.0
        base = table * table_sizes[1] + start[0] * plane_strides[0] + start[1] * plane_strides[1]
        gather_plane(plane, base, plane_strides, weight[0], weight[1], slope[0], slope[1], zero_bias)
        source[:] = 0.0
        gather_line(diode, table * table_sizes[2] + start[3], weight[3], slope[3], source)
        drain[:] = 0.0
        gather_line(diode, table * table_sizes[2] + start[4], weight[4], slope[4], drain)

        # junction term J = Id(Vds = 0) - D(Vbs) + D(Vbs - Vds)
        source_current = CURRENT_SCALE * np.sinh(source[0, 0])
        source_slope = CURRENT_SCALE * np.cosh(source[0, 0]) * source[1, 0]
        drain_current = CURRENT_SCALE * np.sinh(drain[0, 0])
        drain_slope = CURRENT_SCALE * np.cosh(drain[0, 0]) * drain[1, 0]
        junction = zero_bias[0, 0] - source_current + drain_current

        thermal = vt[table]
        current = CURRENT_SCALE * np.sinh(sums[0, 0])
        growth = CURRENT_SCALE * np.cosh(sums[0, 0])
        factor = -np.expm1(-ds / thermal)
        factor_ds = np.exp(-ds / thermal) / thermal
        forward[0, 0] = junction + current * factor
        forward[0, 1] = zero_bias[2, 0] + growth * sums[2, 0] * factor
        forward[0, 2] = -drain_slope + growth * sums[3, 0] * factor + current * factor_ds
        forward[0, 3] = zero_bias[1, 0] - source_slope + drain_slope + growth * sums[1, 0] * factor

        current = BULK_SCALE * np.sinh(sums[0, 1])
        growth = BULK_SCALE * np.cosh(sums[0, 1])
        forward[1, 0] = current
        forward[1, 1] = growth * sums[2, 1]
        forward[1, 2] = growth * sums[3, 1]
        forward[1, 3] = growth * sums[1, 1]

        for row in range(2, len(PARTNERS)):
            forward[row, 0] = sums[0, row]
            forward[row, 1] = sums[2, row]
            forward[row, 2] = sums[3, row]
            forward[row, 3] = sums[1, row]

        if not (exchange and vds[point] < 0):
            out[:, :, point] = forward
            continue

        # Vgs' = Vgs - Vds, Vds' = -Vds and Vbs' = Vbs - Vds, and the source current of the
        # exchanged device is what flows into its drain
        for row in range(len(PARTNERS)):
            partner = PARTNERS[row]
            out[row, 0, point] = forward[partner, 0]
            out[row, 1, point] = forward[partner, 1]
            out[row, 2, point] = -(forward[partner, 1] + forward[partner, 2] + forward[partner, 3])
            out[row, 3, point] = forward[partner, 3]
        out[0, 0, point] = -(forward[0, 0] + forward[1, 0])
        out[0, 1, point] = -(forward[0, 1] + forward[1, 1])
        out[0, 2, point] = -(out[0, 2, point] + out[1, 2, point])
        out[0, 3, point] = -(forward[0, 3] + forward[1, 3])
    return -1, 0.0


# ---------------------------------------------------------------------------
# Playback
# ---------------------------------------------------------------------------

CURRENT_SHARE = 0.01
CURRENT_FLOOR = 1e-12
CHARGE_SHARE = 0.01
CHARGE_FLOOR = 1e-17
PLAYED = ("id", "ib", *CHARGES)


def load_points(path=None):
    if path is None:
        text = resources.files("ucpathage").joinpath("playback.toml").read_text()
    else:
        text = read_text(path, DeviceError, "playback points")
    try:
        points = tomllib.loads(text)["point"]
        return [(float(p["vgs"]), float(p["vds"]), float(p["vbs"]), str(p["why"])) for p in points]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DeviceError(f"playback points: {error}") from error


def table_bias(vgs, vds, vbs):
    """The bias at which the table is read, with drain and source exchanged below Vds = 0."""
    if vds < 0:
        return vgs - vds, -vds, vbs - vds
    return vgs, vds, vbs


def check_off_grid(points, axes, margin=1e-4):
    """Every coordinate of every point, as the table reads it, lies strictly between two nodes."""
    for vgs, vds, vbs, why in points:
        read_gs, read_ds, read_bs = table_bias(vgs, vds, vbs)
        for name, value in (("vbs", read_bs), ("vgs", read_gs), ("vds", read_ds)):
            nodes = axes[name]
            if value < nodes[0] or value > nodes[-1]:
                raise DeviceError(f"playback point {why}: {name} = {value} lies outside the grid")
            if np.min(np.abs(nodes - value)) < margin:
                raise DeviceError(f"playback point {why}: {name} = {value} lies on a grid node")


def playback_deck(table, points, models, process="tt"):
    geometry = table.geometry
    runs = []
    for vgs, vds, vbs, _ in points:
        runs += [f"alter vg dc = {vgs:.6f}", f"alter vd dc = {vds:.6f}", f"alter vb dc = {vbs:.6f}", "op",
                 "wrdata playback.txt v(d) " + " ".join(columns(geometry)), "destroy all"]
    return deck_text(geometry, table.temperature, models, process, runs, "playback")


def reference_values(data, table):
    """Currents and terminal charges of ngspice's operating points, in device polarity."""
    geometry = table.geometry
    polarity = geometry.polarity
    vgs, vds, vbs = polarity * data["v(g)"], polarity * data["v(d)"], polarity * data["v(b)"]
    asked = {name: data[f"@{geometry.instance}[{name}]"] for name in ASKED}

    # ngspice reports the intrinsic charges of a reversed device in the reversed roles
    reversed_roles = vds < 0
    asked["qd"], asked["qs"] = (np.where(reversed_roles, asked["qs"], asked["qd"]),
                                np.where(reversed_roles, asked["qd"], asked["qs"]))
    overlap = lambda v: curve_value(table.curves["overlap"], v)
    junction = lambda v: curve_value(table.curves["junction"], v)
    return (vgs, vds, vbs), {
        "id": -data["i(vd)"], "ib": -data["i(vb)"],
        "qg": asked["qg"] + overlap(vgs) + overlap(vgs - vds),
        "qd": asked["qd"] - overlap(vgs - vds) - junction(vbs - vds),
        "qs": asked["qs"] - overlap(vgs) - junction(vbs),
        "qb": asked["qb"] + junction(vbs) + junction(vbs - vds),
        "vdsat": asked["vdsat"]}


def bound(name, reference):
    if name in ("id", "ib"):
        return np.maximum(CURRENT_SHARE * np.abs(reference), CURRENT_FLOOR)
    return np.maximum(CHARGE_SHARE * np.abs(reference), CHARGE_FLOOR)


def judge(points, biases, reference, table):
    """Every point's error on each played quantity as a share of its bound."""
    values = table.evaluate(*biases)
    records = []
    for index, (vgs, vds, vbs, why) in enumerate(points):
        for name in PLAYED:
            ref = float(reference[name][index])
            got = float(values[name][0][index])
            limit = float(bound(name, ref))
            records.append({"vgs": vgs, "vds": vds, "vbs": vbs, "why": why, "quantity": name,
                            "ngspice": ref, "table": got, "error": got - ref, "bound": limit,
                            "share": abs(got - ref) / limit})
    return records


def worst(records):
    if not records:
        raise DeviceError("the playback judged no point")
    return max(records, key=lambda record: record["share"])


def play(table, points, models, folder, name, process="tt"):
    """Operating points of ngspice at each playback point against the table."""
    axes = {"vbs": table.axes[0].nodes, "vgs": table.axes[1].nodes, "vds": table.axes[2].nodes}
    check_off_grid(points, axes)
    deck = playback_deck(table, points, models, process)
    ngspice.run(deck, folder, name, ("playback.txt",))
    data = read_blocks(Path(folder) / "playback.txt", ["v(d)"] + columns(table.geometry))
    if len(data["v(d)"]) != len(points):
        raise DeviceError(f"{folder}/{name}.log: {len(data['v(d)'])} operating points for {len(points)} points")
    biases, reference = reference_values(data, table)
    for (vgs, vds, vbs, why), got in zip(points, zip(*biases)):
        if max(abs(a - b) for a, b in zip((vgs, vds, vbs), got)) > NODE_TOLERANCE:
            raise DeviceError(f"{folder}/{name}.log: point {why} ran at {got}")
    return judge(points, biases, reference, table)


# ---------------------------------------------------------------------------
# Sessions of a set
# ---------------------------------------------------------------------------

def run_session(session, cache, points):
    """Build or load one session's table and play it back."""
    folder = ngspice.worker_folder()
    path, cached = build(session, cache, folder)
    table = load(path)
    records = play(table, points, session.models, folder, f"{session.name}_playback", session.process)
    return {"session": session.name, "label": session.geometry.label, "geometry": session.geometry.name,
            "temperature": session.temperature, "cached": cached, "seconds": table.meta["seconds"],
            "points": table.meta["points"], "entry": str(path), "records": records}


def run_sessions(sessions, cache, folder, jobs, points, log=print):
    """Every session in a pool of one ngspice thread a worker, in the order given."""
    results = {}
    task = functools.partial(run_session, cache=cache, points=points)
    try:
        for done, (position, result) in enumerate(ngspice.in_pool(task, sessions, jobs, folder), 1):
            session = sessions[position]
            results[session.name] = result
            top = worst(result["records"])
            how = "from the cache" if result["cached"] else f"swept in {result['seconds']:.0f} s"
            log(f"tables {done}/{len(sessions)}: {result['label']} at {session.temperature:g} C {how}, "
                f"playback worst {100 * top['share']:.0f} % of its bound ({top['quantity']}, {top['why']})")
    except ngspice.PoolError as error:
        raise DeviceError(f"session {sessions[error.position].name}: {error}") from error
    return [results[session.name] for session in sessions]


# ---------------------------------------------------------------------------
# Tables of a corner
# ---------------------------------------------------------------------------

def load_set(geometries, temperature, models, cache, grid, process="tt"):
    """The device set of the geometries at one temperature, from the cache; a missing table is an error."""
    tables = []
    for geometry in geometries:
        session = Session(geometry, float(temperature), grid, tuple(models), process)
        path = entry_path(cache, session.deck)
        if not path.exists():
            raise CacheError(f"no table of {geometry.label} at {temperature:g} C in {cache}; "
                             f"run `ucpathage tables --set SET` for a set SET with this temperature")
        table = load(path)

        # before the next table loads
        table.shrink()
        tables.append(table)
    return DeviceSet(tables, release=True)
