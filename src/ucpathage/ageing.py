# ---------------------------------------------------------------------------
# ageing.py    stress decks, second simulation and aged netlists
# ---------------------------------------------------------------------------

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, ngspice, stress
from .characterise import EDGES, Arc, Corner, Row
from .kit import Kit, KitError, netlist_text
from .project import read_text, write_text

FANOUT         = 4          # stress load, in the toggled pin's own capacitances
PROBE_LOAD     = 0.0005     # pF, the kit's smallest index load, for the pin's own capacitance
FIRST_HOLD     = 1e-9       # s, doubled until the output settles
HOLD_DOUBLINGS = 20
STRESS_STEPS   = 2000       # largest step is each edge's window over this
GRID_POINTS    = 2000       # breakpoints over the active span after the input edge
ACTIVE_SLEWS   = 4          # output slews past the output delay that the active span covers
AGREEMENT      = 0.02       # of the larger integral, between stress.py and ngspice
STATES         = (("low", 0.0), ("high", 1.0))
LABELS         = ("rise", "fall", "static_low", "static_high")
EDGE_LABELS    = ("rise", "fall")

# An integral below a millionth of its vector's largest gives a shift under 1.6 % of the largest
# one, and ngspice's printed waveforms carry too few digits to judge it.
NEGLIGIBLE = 1e-6

# Where the field is zero the deck adds 1 mV/m, so that ngspice's division sees no zero. Beside
# the fields near 1e7 V/m that carry the stress it moves nothing.
FIELD_FLOOR = 1e-3


class AgeingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Stress vectors
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    cell: str
    number: int
    arc: Arc          # the toggled pin to the output, the vector's levels its one side state


# A latch's enable vector clocks its enable with the data set opposite to Q before each opening,
# as the kapwr_clock path runs it (architecture 7.2), so that the enable inverter ages.
ENABLE_DATA = "opposite of Q before each opening"


def stress_vectors(spec):
    """A cell's built vectors, each a toggled input with fixed side levels or a latch's enable vector, and the rest."""
    built, other = [], []
    for number, entry in enumerate(spec.get("stress", [])):
        enable = entry.get("data") == ENABLE_DATA and "latch" in spec
        if set(entry) - {"toggle", "levels"} - ({"data"} if enable else set()):
            other.append((number, entry))
            continue
        kind = "rising_edge" if enable else "combinational"
        matches = [a for a in spec["arc"] if a["related"] == entry["toggle"] and a["type"] == kind]
        if not matches:
            raise AgeingError(f"{spec['name']}: stress vector {number} toggles {entry['toggle']}, "
                              f"which drives no {kind} arc")
        arc = matches[0]
        if enable and (entry["levels"] or entry["toggle"] != spec["latch"]["enable"]):
            raise AgeingError(f"{spec['name']}: stress vector {number} sets D before each opening, so it toggles "
                              f"the enable {spec['latch']['enable']} and fixes no other level")
        levels = tuple(sorted(entry["levels"].items()))
        built.append(Vector(spec["name"], number,
                            Arc(spec["name"], arc["related"], arc["pin"], arc["sense"], arc["type"], (levels,))))
    if not built and not other:
        raise AgeingError(f"{spec['name']} names no stress vector")
    return built, other


def unaged_cells(specs, cells):
    """The cells among cells with a stress vector not built yet, which get no aged netlist."""
    return [cell for cell in cells if stress_vectors(specs[cell])[1]]


def device_path(device):
    """ngspice's name of the BSIM4 instance inside the kit's device subcircuit."""
    return f"@m.xcell.{device.name.lower()}.m{device.model}"


def node(net, ports, nets):
    """Deck vector of a subcircuit net: a port's deck net, or the net inside the cell instance."""
    mapping = dict(zip(ports, nets))
    return f"v({mapping[net].lower()})" if net in mapping else f"v(xcell.{net.lower()})"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@dataclass
class Case:
    vector: Vector
    corner: Corner
    slew: float           # library time unit
    load: float           # library capacitance unit
    holds: tuple          # s, after the rising and the falling input
    netlist: str
    ports: list
    devices: list         # NMOS of the cell
    cards: dict           # device name to (toxe, xj) in m
    models: tuple
    thresholds: dict
    name: str
    time_scale: float = 1e-9
    cap_scale: float = 1e-12
    half_period: float = math.inf    # s, from an edge to the next at the mission's toggle rate
    active: float = 0.0              # s after the input edge's start that the breakpoints cover

    @property
    def row(self):
        return Row(self.vector.arc, 0, self.slew, [self.load], [self.holds], self.corner, self.netlist, self.ports,
                   self.models, self.thresholds, self.name, self.time_scale, self.cap_scale, STRESS_STEPS)

    def until(self, hold):
        """Start of the input edge and the end of its integral, the run's end or the next edge."""
        _, lead, stop = characterise.edge_times(self.row, hold)
        return lead, min(stop, lead + self.half_period)


def constant_lines(temperature):
    """The lucky-electron constants and mean free path, written apart from stress.py."""
    return [
        "let barrier = 3.1",
        "let phonon = 0.063",
        "let boltzmann = 8.617333e-5",
        f"let path = 12e-9 * tanh(phonon / (2 * boltzmann * ({temperature} + 273.15)))"
        " / tanh(phonon / (2 * boltzmann * 298.15))",
    ]


def rate_lines(tag, path, first, second, width, toxe, xj):
    """Integrand of one NMOS as ngspice vectors, the drain taken as the higher of its two terminals."""
    return [
        f"let pinch_{tag} = sqrt(3 * {toxe:.6e} * {xj:.6e})",
        f"let vds_{tag} = abs({first} - {second})",
        f"let field_{tag} = (vds_{tag} - {path}[vdsat]) / pinch_{tag}",
        f"let field_{tag} = field_{tag} * (field_{tag} gt 0) + {FIELD_FLOOR:g}",
        f"let rate_{tag} = abs({path}[id]) / {width:.6e} * exp(-barrier / (path * field_{tag}))",
    ]


def deck_text(case):
    row = case.row
    nets, supplies = characterise.port_nets(row)
    corner = case.corner
    saves = ["save all"] + [f"save {device_path(d)}[id] {device_path(d)}[vdsat]" for d in case.devices]

    def terminals(device):
        return node(device.drain, case.ports, nets), node(device.source, case.ports, nets)

    vectors = ["v(in)", "v(out)", "i(vin)"]
    for device in case.devices:
        vectors += [*terminals(device), f"{device_path(device)}[id]", f"{device_path(device)}[vdsat]"]
    vectors = list(dict.fromkeys(vectors))

    lines = []
    for label, level in STATES:
        value = level * corner.vdd
        lines += [*ngspice.restart_lines({"vstart": f"{value:g}", "vend": f"{value:g}"}, saves), "op"]
        lines += constant_lines(corner.temp)
        printed = []
        for device in case.devices:
            tag = f"{label}_{device.name.lower()}"
            first, second = terminals(device)
            lines += rate_lines(tag, device_path(device), first, second, device.width_um * 1e-6,
                                *case.cards[device.name])
            lines += [f"let current_{tag} = {device_path(device)}[id]", f"let vdsat_{tag} = {device_path(device)}[vdsat]",
                      f"let first_{tag} = {first}", f"let second_{tag} = {second}"]
            printed += [f"rate_{tag}", f"current_{tag}", f"vdsat_{tag}", f"first_{tag}", f"second_{tag}"]
        lines += [f"print {name}" for name in printed]

    for rising, hold in zip(EDGES, case.holds):
        label = "rise" if rising else "fall"
        _, lead, stop = characterise.edge_times(row, hold)
        _, until = case.until(hold)
        start, end = (0, corner.vdd) if rising else (corner.vdd, 0)
        lines += ngspice.transient_lines({"vstart": start, "vend": end}, stop, STRESS_STEPS,
                                         f"{case.name}.{label}.dat", vectors, saves)
        lines += constant_lines(corner.temp)
        for device in case.devices:
            tag = f"{label}_{device.name.lower()}"
            first, second = terminals(device)
            lines += rate_lines(tag, device_path(device), first, second, device.width_um * 1e-6,
                                *case.cards[device.name])
            lines.append(f"meas tran integral_{tag} integ rate_{tag} from={lead:.9e} to={until:.9e}")

    ramp, lead, _ = characterise.edge_times(row, case.holds[0])
    return ngspice.deck(
        "stress.sp", cell=row.arc.cell, toggle=row.arc.related, corner=corner.name, process=corner.process,
        models="\n".join(case.models), netlist=case.netlist, temp=corner.temp, lead=f"{lead:.9e}",
        ramp=f"{ramp:.9e}", cload=f"{case.load * case.cap_scale:.9e}", vdd=corner.vdd,
        supplies="\n".join(supplies), grid=grid_source(lead, case.active), ports=" ".join(nets),
        runs="\n".join(lines))


def grid_source(starts, active, points=GRID_POINTS):
    """A zero-volt source whose pwl corners set a breakpoint every active/points after each start.

    Below 1.80 V ngspice's own steps leave the stress pulse a few points wide, and both integrals
    miss it (design review DR-34), so the steps are held fine while the cell switches. A span that
    would run past the next start stops short of it.
    """
    if not (math.isfinite(active) and active > 0):
        raise AgeingError(f"active span {active!r} s is not a positive time")
    starts = [float(starts)] if np.ndim(starts) == 0 else [float(start) for start in starts]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise AgeingError("the starts of the active spans do not increase")

    corners = ["0 0"]
    for start, following in zip(starts, [*starts[1:], math.inf]):
        corners += [f"{start + active * number / points:.9e} 0" for number in range(points + 1)
                    if start + active * number / points < following]
    lines = ["Vgrid GRID 0 pwl("]
    for first in range(0, len(corners), 8):
        lines.append("+ " + " ".join(corners[first:first + 8]))
    return "\n".join(lines + ["+ )"])


def active_span(row, holds, results):
    """Time from the input edge's start to ACTIVE_SLEWS output slews past the later output delay."""
    spans = []
    for rising, hold in zip(EDGES, holds):
        ramp, _, _ = characterise.edge_times(row, hold)
        edge = characterise.output_edge(row.arc, rising)
        spans.append(ramp + max(results[f"delay_{edge}"], 0.0) + ACTIVE_SLEWS * results[f"slew_{edge}"])
    return max(spans)


# ---------------------------------------------------------------------------
# Both integrals of one case
# ---------------------------------------------------------------------------

def window(data, start, stop=math.inf):
    """The columns from time start to stop, the points at both ends interpolated."""
    times = data["time"]
    inside = stop < times[-1]
    keep = (times > start) & (times < stop) if inside else times > start
    ends = [start, stop] if inside else [start]
    result = {}
    for name, values in data.items():
        pieces = [float(np.interp(at, times, values)) if name != "time" else at for at in ends]
        result[name] = np.concatenate((pieces[:1], values[keep], pieces[1:]))
    return result


def integrals(case, log, folder):
    """stress.py's and ngspice's integral of every NMOS for both edges and both static states."""
    row = case.row
    nets, _ = characterise.port_nets(row)
    names = []
    for device in case.devices:
        for label, _ in STATES:
            tag = f"{label}_{device.name.lower()}"
            names += [f"rate_{tag}", f"current_{tag}", f"vdsat_{tag}", f"first_{tag}", f"second_{tag}"]
        for rising in EDGES:
            names.append(f"integral_{'rise' if rising else 'fall'}_{device.name.lower()}")
    printed = ngspice.measured_values(log, names, folder / f"{case.name}.log")

    result = {}
    for device in case.devices:
        toxe, xj = case.cards[device.name]
        length = stress.pinch_off_length(toxe, xj)
        width = device.width_um * 1e-6
        entry = result[device.name] = {}
        for label, _ in STATES:
            tag = f"{label}_{device.name.lower()}"
            ours = stress.static_stress(printed[f"current_{tag}"], width,
                                        stress.channel_voltage(printed[f"first_{tag}"], printed[f"second_{tag}"]),
                                        printed[f"vdsat_{tag}"], case.corner.temp, length)
            entry[f"static_{label}"] = {"stress": float(ours), "ngspice": printed[f"rate_{tag}"]}

        first, second = (node(device.drain, case.ports, nets), node(device.source, case.ports, nets))
        path = device_path(device)
        for rising, hold in zip(EDGES, case.holds):
            label = "rise" if rising else "fall"
            _, lead, stop = characterise.edge_times(row, hold)
            _, until = case.until(hold)
            data = ngspice.read_table(folder / f"{case.name}.{label}.dat")
            missing = [n for n in (first, second, f"{path}[id]", f"{path}[vdsat]") if n not in data]
            if missing:
                raise AgeingError(f"{case.name}: no column {', '.join(missing)} in {label} waveforms")
            part = window(data, lead, until)
            ours = stress.waveform_stress(part["time"], part[f"{path}[id]"], width, part[first], part[second],
                                          part[f"{path}[vdsat]"], case.corner.temp, length)
            entry[label] = {"stress": ours, "ngspice": printed[f"integral_{label}_{device.name.lower()}"],
                            "window": stop - lead, "span": until - lead}
    return result


def settled_output(case, folder):
    """Whether the output of each run lies within 1 % of its rail at the end of its hold."""
    row = case.row
    for rising, hold in zip(EDGES, case.holds):
        label = "rise" if rising else "fall"
        data = ngspice.read_table(folder / f"{case.name}.{label}.dat")
        if characterise.measure_edge(data, row, rising, hold) is None:
            return False
    return True


def agreement(ours, theirs):
    """Difference of two integrals as a share of the larger, zero where both are zero."""
    larger = max(abs(ours), abs(theirs))
    return 0.0 if larger == 0 else abs(ours - theirs) / larger


# ---------------------------------------------------------------------------
# One vector of one cell at one corner
# ---------------------------------------------------------------------------

def stress_case(job):
    """Pin capacitance, settled holds at the stress load, and both integrals of one vector.

    Each transition's integral stops at the mission's next edge where its window runs longer.
    """
    vector, corner_name, slew_ns, netlist, half_period = job
    if vector.arc.sequenced:
        # imported here, since the latch's cycle builds on this module's deck lines
        from . import latch_stress
        return latch_stress.stress_case(job)

    folder = ngspice.worker_folder()
    started = time.perf_counter()
    kit = Kit()
    header = kit.header()
    corner = Corner.parse(corner_name)
    subcircuit = kit.subcircuit(vector.cell)
    models = kit.model_lines(corner.process)
    tag = f"{vector.cell.split('__')[-1]}_v{vector.number}_{corner.name}"

    probe = Row(vector.arc, 0, slew_ns, [PROBE_LOAD], [(FIRST_HOLD, FIRST_HOLD)], corner, netlist,
                subcircuit.ports, models, header.thresholds(), f"pin_{tag}", header.time_scale,
                header.capacitance_scale)
    own = characterise.simulate_row(probe, HOLD_DOUBLINGS)[0]
    capacitance = max(own["swing_cap_rise"], own["swing_cap_fall"])
    load = FANOUT * capacitance / header.capacitance_scale

    loaded = Row(**{**probe.__dict__, "loads": [load], "name": f"load_{tag}"})
    settled, holds = characterise.settle_row(loaded, HOLD_DOUBLINGS)
    active = active_span(loaded, holds[0], settled[0])

    nmos = [d for d in subcircuit.transistors if d.is_nmos]
    cards = model_cards(kit, nmos, corner.temp, folder)

    case = Case(vector, corner, slew_ns, load, holds[0], netlist, subcircuit.ports, nmos, cards, models,
                header.thresholds(), f"stress_{tag}", header.time_scale, header.capacitance_scale, half_period,
                active)
    log = ngspice.run(deck_text(case), folder, case.name,
                      [f"{case.name}.{'rise' if r else 'fall'}.dat" for r in EDGES])
    if not settled_output(case, folder):
        raise AgeingError(f"{case.name}: output not within 1 % of its rail at the settled holds; "
                          f"see {folder / case.name}.log")
    return {"cell": vector.cell, "vector": vector.number, "toggle": vector.arc.related, "output": vector.arc.pin,
            "sense": vector.arc.sense, "corner": corner.name, "pin_capacitance": capacitance,
            "load": load * header.capacitance_scale, "holds": list(holds[0]),
            "devices": integrals(case, log, folder), "cards": cards,
            "seconds": time.perf_counter() - started}


def model_cards(kit, devices, temperature, folder):
    """toxe and xj in m of each device's bin, one showmod a geometry."""
    bins = {}
    for geometry in sorted({(d.model, d.width_um, d.length_um) for d in devices}):
        parameters = stress.model_parameters(kit, *geometry, temperature, folder)
        bins[geometry] = (parameters["toxe"], parameters["xj"])
    return {d.name: bins[(d.model, d.width_um, d.length_um)] for d in devices}


# ---------------------------------------------------------------------------
# Reference stress and calibration
# ---------------------------------------------------------------------------

def reference_case(folder):
    """The reference DC stress per second, from stress.py and from the deck's own integrand."""
    kit = Kit()
    model = stress.REFERENCE_MODEL
    width_um, length_um = stress.REFERENCE_WIDTH * 1e6, stress.REFERENCE_LENGTH * 1e6
    temperature = stress.REFERENCE_TEMPERATURE
    parameters = stress.model_parameters(kit, model, width_um, length_um, temperature, folder)
    path = f"@m.x1.m{model}"
    lines = constant_lines(temperature)
    lines += rate_lines("reference", path, "v(d)", "0", stress.REFERENCE_WIDTH, parameters["toxe"], parameters["xj"])
    lines += [f"let current_reference = {path}[id]", f"let vdsat_reference = {path}[vdsat]"]
    names = ["rate_reference", "current_reference", "vdsat_reference"]
    deck = ngspice.deck("reference_stress.sp", model=model, width=f"{width_um:g}", length=f"{length_um:g}",
                        process="tt", models="\n".join(kit.model_lines("tt")), temp=temperature,
                        vds=stress.REFERENCE_VDS, vgs=stress.REFERENCE_VGS, device=path,
                        lets="\n".join(lines), printed=" ".join(names))
    folder = Path(folder)
    log = ngspice.run(deck, folder, "reference_stress")
    printed = ngspice.measured_values(log, names, folder / "reference_stress.log")
    ours = stress.static_stress(printed["current_reference"], stress.REFERENCE_WIDTH, stress.REFERENCE_VDS,
                                printed["vdsat_reference"], temperature,
                                stress.pinch_off_length(parameters["toxe"], parameters["xj"]))
    return {"stress": float(ours), "ngspice": printed["rate_reference"], "current": printed["current_reference"],
            "vdsat": printed["vdsat_reference"], "toxe": parameters["toxe"], "xj": parameters["xj"]}


# ---------------------------------------------------------------------------
# Mission shifts and aged netlists
# ---------------------------------------------------------------------------

# one period of a combinational vector, each transition with the static state after it
PERIOD = (("rise", "static_high", 1.0), ("fall", "static_low", 1.0))


def cycle_of(record):
    """(transition, static state, share of the half period to the next edge) of each transition of a record."""
    if "cycle" not in record:
        return PERIOD
    cycle = record["cycle"]
    where = f"{record.get('cell')} at {record.get('corner')}"
    if not isinstance(cycle, list) or not cycle:
        raise AgeingError(f"{where}: the cycle {cycle!r} is not a list of transitions")
    found = []
    for entry in cycle:
        label = entry.get("transition") if isinstance(entry, dict) else None
        share = entry.get("share") if isinstance(entry, dict) else None
        if not isinstance(label, str) or isinstance(share, bool) or not isinstance(share, (int, float)) \
                or not (math.isfinite(share) and share > 0):
            raise AgeingError(f"{where}: garbled transition {entry!r} of the cycle")
        found.append((label, f"static_{label}", float(share)))
    return tuple(found)


def labels_of(record):
    """Every transition and static state of a record."""
    return [label for transition, static, _ in cycle_of(record) for label in (transition, static)]


def device_shifts(record, constant, mission):
    """Threshold shift of every NMOS of one vector over the mission.

    Each transition's integral must span the time that the mission gives it, up to the next edge
    where its window runs longer.
    """
    cycle = cycle_of(record)
    half_period = 1 / mission.toggle_rate
    shifts = {}
    for name, entry in record["devices"].items():
        parts = []
        for label, static, share in cycle:
            if label not in entry or static not in entry:
                raise AgeingError(f"{record.get('cell')} {name}: no {label if label not in entry else static} entry")
            if "span" not in entry[label]:
                raise AgeingError(f"{record.get('cell')} {name}: the {label} integral names no span")
            gap = share * half_period
            window = entry[label].get("window")
            if isinstance(window, bool) or not isinstance(window, (int, float)) or not (
                    math.isfinite(window) and window > 0):
                raise AgeingError(f"{record.get('cell')} {name}: the {label} window {window!r} s is not a positive time")
            span = min(window, gap)
            if not math.isclose(entry[label]["span"], span, rel_tol=1e-9, abs_tol=0.0):
                raise AgeingError(f"{record.get('cell')} {name}: the {label} integral spans {entry[label]['span']:.6g} s "
                                  f"where the mission gives it {span:.6g} s")
            parts.append((entry[label]["stress"], entry[static]["stress"], gap - span, gap))

        if "cycle" in record:
            total = stress.cycle_stress(parts, mission)
        else:
            (rise, high, t_high, _), (fall, low, t_low, _) = parts
            total = stress.mission_stress(rise, fall, low, high, t_low, t_high, mission)
        shifts[name] = stress.shift(constant, total)
    return shifts


def cell_shifts(records, constant, mission):
    """Each cell's NMOS shifts, the larger over its vectors where a cell has several."""
    result = {}
    for record in records:
        shifts = device_shifts(record, constant, mission)
        cell = result.setdefault(record["cell"], {})
        for name, value in shifts.items():
            cell[name] = max(cell.get(name, 0.0), value)
    return result


def write_aged_netlists(build, corner, shifts, kit):
    """build/netlists/{corner}_aged/{cell}.spice, the kit subcircuit with a gate source on each shifted transistor.

    A shift may fall on any transistor that the netlist holds, NMOS or PMOS, since the delay-shift
    check judges which devices carry the hot-carrier shift (design review DR-18). Every cell is
    checked before any file is written.
    """
    texts = {}
    for cell, by_device in shifts.items():
        subcircuit = kit.subcircuit(cell)
        unknown = sorted(set(by_device) - {d.name for d in subcircuit.transistors})
        if unknown:
            raise AgeingError(f"{cell}: shift on {', '.join(unknown)}, which the netlist does not hold")
        texts[cell] = netlist_text(subcircuit, by_device)

    folder = Path(build) / "netlists" / f"{corner}_aged"
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
    return folder


def read_aged_netlist(path, subcircuit):
    """The shifts of an aged netlist by device name, in volts.

    The file must be the text that the writer makes of those shifts, so that no deck characterises
    a netlist other than the one signoff simulates.
    """
    path = Path(path)
    cell = subcircuit.name
    if not path.is_file():
        raise AgeingError(f"{cell}: no aged netlist {path}; `ucpathage stress` writes it")
    text = read_text(path, AgeingError, f"{cell}: aged netlist")

    shifts = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("vshift_"):
            continue
        value = None
        if len(words) == 5 and words[3].lower() == "dc":
            try:
                value = float(words[4])
            except ValueError:
                pass
        device = words[0][len("vshift_"):]
        if value is None or not math.isfinite(value) or not device or device in shifts:
            raise AgeingError(f"{cell}: {path}:{number}: garbled gate source: {line.strip()}")
        shifts[device] = value

    try:
        expected = netlist_text(subcircuit, shifts)
    except KitError as error:
        raise AgeingError(f"{cell}: {path}: {error}") from error
    if text != expected:
        lines, wanted = text.splitlines(), expected.splitlines()
        number = next((n for n, (a, b) in enumerate(zip(lines, wanted), 1) if a != b),
                      min(len(lines), len(wanted)) + 1)
        raise AgeingError(f"{cell}: {path}:{number} differs from the kit subcircuit with the gate sources of "
                          "its shifts")
    return shifts


def judged(records):
    """(item, share) of every NMOS integral that the second simulation judges.

    An integral below a millionth of the largest of its vector and transition is not judged.
    """
    for record in records:
        for label in labels_of(record):
            largest = max(max(abs(e[label]["stress"]), abs(e[label]["ngspice"])) for e in record["devices"].values())
            for name, entry in record["devices"].items():
                ours, theirs = entry[label]["stress"], entry[label]["ngspice"]
                if max(abs(ours), abs(theirs)) >= NEGLIGIBLE * largest:
                    yield item_name(record, name, label), agreement(ours, theirs)


def misses(records, reference):
    """The reference and every judged integral whose two values differ by more than the agreement."""
    found = []
    share = agreement(reference["stress"], reference["ngspice"])
    if share > AGREEMENT:
        found.append(("reference stress", share))
    found += [(item, share) for item, share in judged(records) if share > AGREEMENT]
    return found


def item_name(record, device, label):
    """The aged falling arc whose pull-down NMOS the item covers, with the device and the transition."""
    name = f"{record['cell']}/{record['corner']}_aged/{record['toggle']}-{record['output']}/fall/{device}/{label}"
    mission = record.get("mission", "default")
    return name if mission == "default" else f"{name} at the {mission} mission"


def write(path, content):
    write_text(path, json.dumps(content, indent=1))


# ---------------------------------------------------------------------------
# Run of a corner set
# ---------------------------------------------------------------------------

def run(corners, specs, mission, harsh, harsh_cases, build, jobs, log=print):
    """Stress cases of every built vector, the calibration, the shifts and the aged netlists.

    harsh_cases lists the (corner, cell) pairs that also run at the harsh mission's input slew, where a
    cell of "*" stands for every cell. Their aged netlists go to build/harsh/netlists.
    """
    kit = Kit()
    header = kit.header()
    build = Path(build)
    folder = build / "run" / "stress"
    jobs_list, labels, unbuilt = [], [], []
    for corner in corners:
        netlists = build / "netlists" / corner
        netlists.mkdir(parents=True, exist_ok=True)
        for cell, spec in sorted(specs.items()):
            path = netlists / f"{cell}.spice"
            path.write_text(kit.subcircuit(cell).text)
            vectors, other = stress_vectors(spec)
            unbuilt += [(corner, cell, number) for number, _ in other]
            for vector in vectors:
                jobs_list.append((vector, corner, mission.input_slew / header.time_scale, str(path.resolve()),
                                  1 / mission.toggle_rate))
                labels.append("default")
                if harsh is not None and ((corner, cell) in harsh_cases or (corner, "*") in harsh_cases):
                    jobs_list.append((vector, corner, harsh.input_slew / header.time_scale, str(path.resolve()),
                                      1 / harsh.toggle_rate))
                    labels.append("harsh")

    log(f"stress: {len(jobs_list)} cases on {jobs} workers")
    records = [None] * len(jobs_list)
    for position, record in ngspice.in_pool(stress_case, jobs_list, jobs, folder):
        records[position] = record | {"mission": labels[position]}
        log(f"stress {record['cell'].split('__')[-1]} vector {record['vector']} at {record['corner']} "
            f"({labels[position]} slew) in {record['seconds']:.0f} s")

    reference = reference_case(folder / "reference")
    constant = stress.calibrate(reference["stress"])
    result = {"reference": reference, "constant": constant, "records": records, "unbuilt": unbuilt,
              "missions": {"default": mission.__dict__, "harsh": harsh.__dict__ if harsh else None}}

    result["shifts"] = {}
    for label, chosen in (("default", mission), ("harsh", harsh)):
        if chosen is None:
            continue
        for corner in corners:
            own = [r for r in records if r["corner"] == corner and r["mission"] == label]
            if own:
                result["shifts"].setdefault(label, {})[corner] = cell_shifts(own, constant, chosen)

    # a cell with a vector not built yet gets no aged netlist
    missing = {cell for _, cell, _ in unbuilt}
    roots = {"default": build, "harsh": build / "harsh"}
    result["netlists"] = {"default": None, "harsh": None}
    for label, by_corner in result["shifts"].items():
        for corner, shifts in by_corner.items():
            write_aged_netlists(roots[label], corner, {c: v for c, v in shifts.items() if c not in missing}, kit)
        result["netlists"][label] = str(roots[label] / "netlists")
    result["misses"] = misses(records, reference)
    return result
