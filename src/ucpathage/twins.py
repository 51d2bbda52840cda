# ---------------------------------------------------------------------------
# twins.py    fresh, aged and reference twins of aged arcs
# ---------------------------------------------------------------------------

import json
import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import characterise, edges, fanout, measure, ngspice
from .characterise import EDGES, EDGES_TO_HOLD, Arc, Corner, Row, output_edge
from .kit import Kit
from .project import read_text, write_text

NEVER_FASTER_SHARE = 0.05    # of the fresh delay or slew
NEVER_FASTER_FLOOR = 2e-12   # s
SHIFT_SHARE        = 0.10    # of the reference delay shift
HOLD_DOUBLINGS     = 4
FLOOR_CELL         = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
MISSIONS           = ("default", "harsh")
PENDING_PREFIX     = "ucpathage:ageing:"
OUTPUTS            = ("rise", "fall")

# Below 1.80 V an aged arc is checked at the middle of its table alone, where its pin capacitance
# is read, since the default mission shifts the threshold there by well under a millivolt.
WHOLE_TABLE_SUPPLY = 1.80    # V

# Restated from architecture 5.1 and 5.2 rather than imported, so that the reference shares no
# code with stress.py and the aged-netlist writer that it judges.
YEAR_SECONDS       = 3.156e7
POWER_LAW          = 0.3
CALIBRATION_SHIFT  = 0.1     # V in CALIBRATION_YEARS of the reference stress
CALIBRATION_YEARS  = 10.0

# transition, static state after it, share of the half period
COMBINATIONAL      = (("rise", "static_high", 1.0), ("fall", "static_low", 1.0))
LATCH_TRANSITIONS  = ("close_low", "data_rise", "open_rise", "close_high", "data_fall", "open_fall")


class TwinError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Reference shifts from the second simulation
# ---------------------------------------------------------------------------

def reference_shifts(stress_result, corner, cell, mission):
    """Threshold shift of every NMOS from ngspice's own integrals, the larger over the cell's vectors.

    A record without a cycle is a combinational vector, one rising and one falling transition a period.
    """
    where = f"{cell} at {corner}"
    try:
        profile = stress_result["missions"][mission]
        rate = float(stress_result["reference"]["ngspice"])
        records = [r for r in stress_result["records"]
                   if (r["corner"], r["cell"], r["mission"]) == (corner, cell, mission)]
    except (KeyError, TypeError) as error:
        raise TwinError(f"{where}: the stress result lacks {error}") from error
    if profile is None or not records:
        raise TwinError(f"{where}: the stress result holds no case at the {mission} mission")
    if not (math.isfinite(rate) and rate > 0):
        raise TwinError(f"reference stress rate {rate!r} from ngspice is not positive")
    constant = CALIBRATION_SHIFT ** (1 / POWER_LAW) / (rate * CALIBRATION_YEARS * YEAR_SECONDS)

    toggle_rate = profile["toggle_rate"]
    shifts = {}
    for record in records:
        cycle = cycle_of(record, where)
        cycles = profile["years"] * YEAR_SECONDS * toggle_rate / sum(share for _, _, share in cycle)
        for device, entry in record["devices"].items():
            per_cycle = 0.0
            for label, static, share in cycle:
                transition, stress = integral(entry, label, device, where)
                _, static_stress = integral(entry, static, device, where)
                window, span = transition.get("window"), transition.get("span")
                if not (positive(window) and positive(span)):
                    raise TwinError(f"{where}: {device}'s {label} transition has the window {window!r} s "
                                    f"and the span {span!r} s")

                # ngspice integrated each transition up to the next edge where its window runs longer
                gap = share / toggle_rate
                expected = min(window, gap)
                if not math.isclose(span, expected, rel_tol=1e-9, abs_tol=0.0):
                    raise TwinError(f"{where}: {device}'s {label} integral spans {span!r} s, "
                                    f"not the {expected!r} s up to the next edge or its window's end")
                per_cycle += stress + static_stress * (gap - expected)

            if not (math.isfinite(per_cycle) and per_cycle >= 0):
                raise TwinError(f"{where}: {device}'s stress a cycle is {per_cycle!r}")
            value = (constant * cycles * per_cycle) ** POWER_LAW
            shifts[device] = max(shifts.get(device, 0.0), value)
    return shifts


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def cycle_of(record, where):
    """(transition, static state, share) of each transition of a record's cycle, in order."""
    if "cycle" not in record:
        return COMBINATIONAL
    cycle = record["cycle"]
    if not (isinstance(cycle, list) and cycle):
        raise TwinError(f"{where}: the cycle {cycle!r} is not a list of transitions")

    steps = []
    for step in cycle:
        label, share = (step.get("transition"), step.get("share")) if isinstance(step, dict) else (None, None)
        if label not in LATCH_TRANSITIONS:
            raise TwinError(f"{where}: the cycle's step {step!r} names no known transition")
        if label in [known for known, _, _ in steps]:
            raise TwinError(f"{where}: the cycle names {label} twice")
        if not positive(share):
            raise TwinError(f"{where}: the {label} transition's share {share!r} is not a positive finite number")
        steps.append((label, f"static_{label}", float(share)))
    return steps


def integral(entry, key, device, where):
    """One entry of a device and ngspice's integral in it."""
    part = entry.get(key)
    if not isinstance(part, dict):
        raise TwinError(f"{where}: {device} has no {key} entry")
    value = part.get("ngspice")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TwinError(f"{where}: {device}'s {key} entry holds the ngspice integral {value!r}")
    return part, float(value)


# ---------------------------------------------------------------------------
# Subcircuits of the instances
# ---------------------------------------------------------------------------

def folded(text):
    """Lines with their + continuations folded in."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def renamed(text, cell, name):
    """A netlist's one subcircuit of the cell, under another name."""
    lines = []
    found = 0
    for line in folded(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            if words[1] != cell:
                raise TwinError(f"{cell}: the netlist defines {words[1]}")
            words[1] = name
            found += 1
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        lines.append(line)
    if found != 1:
        raise TwinError(f"{cell}: the netlist holds {found} subcircuits, not one")
    return "\n".join(lines) + "\n"


def reference_text(text, cell, name, shifts):
    """The kit's subcircuit under name, with a gate source in series with each shifted transistor.

    An NMOS gate sits the shift below its net and a PMOS gate the shift above it.
    """
    remaining = dict(shifts)
    lines = []
    for line in folded(text):
        words = line.split()
        if words and words[0] in remaining:
            if len(words) < 6:
                raise TwinError(f"{cell}: {words[0]} is not a four-terminal device: {line}")
            device, gate, model = words[0], words[2], words[5]
            net = f"{device}_reference"
            value = float(remaining.pop(device))
            if "nfet" in model:
                lines.append(f"Vreference_{device} {gate} {net} dc {value:.9g}")
            elif "pfet" in model:
                lines.append(f"Vreference_{device} {net} {gate} dc {value:.9g}")
            else:
                raise TwinError(f"{cell}: {device} of model {model} is not a transistor")
            words[2] = net
            line = " ".join(words)
        lines.append(line)
    if remaining:
        raise TwinError(f"{cell}: its netlist holds no transistor {', '.join(sorted(remaining))}")
    return renamed("\n".join(lines), cell, name)


# ---------------------------------------------------------------------------
# Deck of one point
# ---------------------------------------------------------------------------

@dataclass
class Point:
    """One slew and load of one arc, with the instances that share its deck.

    instances maps each label to the name of its subcircuit, all of which subcircuits defines.
    Slew and load are in the library's units, holds in s after the rising and the falling input.
    """
    arc: Arc
    side: int
    slew: float
    load: float
    holds: tuple
    corner: Corner
    instances: dict
    subcircuits: str
    ports: list
    models: tuple
    thresholds: dict
    edge: edges.Edge
    name: str
    mission: str = "default"
    inputs: tuple = EDGES
    time_scale: float = 1e-9
    cap_scale: float = 1e-12
    data_pin: str = ""
    data_edge: edges.Edge = None
    settle: float = 0.0

    @property
    def row(self):
        return Row(self.arc, self.side, self.slew, [self.load], [self.holds], self.corner, "", self.ports,
                   self.models, self.thresholds, self.name, self.time_scale, self.cap_scale, edge=self.edge,
                   data_pin=self.data_pin, data_edge=self.data_edge, settle=self.settle)


def output_net(label):
    return f"OUT_{label.upper()}"


def run_output(point, number):
    return f"{point.name}.{number}.dat"


def deck_text(point, runs):
    """One transient a (rising input, hold) run, every instance on the one input source."""
    if point.arc.sequenced:
        return latch_deck_text(point, runs)
    row = point.row
    corner = point.corner
    sources, instances = [], []
    for label, subcircuit in point.instances.items():
        nets, lines = characterise.instance_nets(point.ports, point.arc, point.side, corner.vdd, "IN",
                                                 output_net(label))
        sources += lines
        instances += [f"X{label} {' '.join(nets)} {subcircuit}", f"C{label} {output_net(label)} 0 {{cload}}"]

    vectors = ["v(in)"] + [f"v({output_net(label).lower()})" for label in point.instances]
    span = edges.span_seconds(point.slew, point.thresholds, point.time_scale)
    lines = []
    for number, (rising, hold) in enumerate(runs):
        _, lead, stop = characterise.edge_times(row, hold)
        start, end = (0, corner.vdd) if rising else (corner.vdd, 0)
        parameters = {"lead": f"{lead:.9e}", "span": f"{span:.9e}", "rise": int(rising),
                      "cload": f"{point.load * point.cap_scale:.9e}", "vstart": start, "vend": end}
        lines += ngspice.transient_lines(parameters, stop, characterise.STEPS_PER_EDGE, run_output(point, number),
                                         vectors)

    _, lead, _ = characterise.edge_times(row, runs[0][1])
    return ngspice.deck(
        "twins.sp", cell=point.arc.cell, related=point.arc.related, pin=point.arc.pin, corner=corner.name,
        slew=f"{point.slew:g}", load=f"{point.load:g}", process=corner.process, models="\n".join(point.models),
        subcircuits=point.subcircuits.strip(), temp=corner.temp, lead=f"{lead:.9e}", span=f"{span:.9e}",
        cload=f"{point.load * point.cap_scale:.9e}", vdd=corner.vdd, supplies="\n".join(dict.fromkeys(sources)),
        edge=point.edge.name, pwl=characterise.pwl_text(point.edge), instances="\n".join(instances),
        runs="\n".join(lines))


def latch_deck_text(point, runs):
    """One opening run a (Q rising, hold) run, every latch instance on the one enable and data source.

    Each run sets the state of every instance before the opening, as the latch's row decks do (design
    review DR-4).
    """
    row = point.row
    corner = point.corner
    enable, data = point.arc.related, point.data_pin
    sources, instances = [], []
    for label, subcircuit in point.instances.items():
        nets = []
        roles = {enable: "ENABLE", data: "DATA", point.arc.pin: output_net(label)}
        for port in point.ports:
            supply = characterise.supply_source(port, corner.vdd)
            if supply:
                sources.append(supply)
            if port not in roles and not supply:
                raise TwinError(f"{point.name}: latch port {port} is neither enable, data, output nor supply")
            nets.append(roles.get(port, port))
        instances += [f"X{label} {' '.join(nets)} {subcircuit}", f"C{label} {output_net(label)} 0 {{cload}}"]

    vectors = ["v(enable)"] + [f"v({output_net(label).lower()})" for label in point.instances]
    load = point.load * point.cap_scale
    lines = []
    for number, (rising, hold) in enumerate(runs):
        lines += characterise.sequence_lines(characterise.opening_sequence(row, rising, hold), load, corner.vdd,
                                             run_output(point, number), vectors)

    first = characterise.sequence_parameters(characterise.opening_sequence(row, runs[0][0], runs[0][1]), load,
                                             corner.vdd)
    enable_edge = point.edge
    return ngspice.deck(
        "twins_latch.sp", cell=point.arc.cell, related=point.arc.related, pin=point.arc.pin, corner=corner.name,
        slew=f"{point.slew:g}", load=f"{point.load:g}", process=corner.process, models="\n".join(point.models),
        subcircuits=point.subcircuits.strip(), temp=corner.temp, vdd=corner.vdd,
        **{name: first[name] for name in ("close", "open", "reclose", "espan", "data", "dspan", "cload")},
        supplies="\n".join(dict.fromkeys(sources)),
        close_pwl=characterise.edge_pwl(enable_edge, False, "close", corner.vdd),
        open_pwl=characterise.edge_pwl(enable_edge, True, "open", corner.vdd),
        reclose_pwl=characterise.edge_pwl(enable_edge, False, "reclose", corner.vdd), offset=f"{-corner.vdd:g}",
        data_pwl=characterise.pwl_text(point.data_edge, "data", "dspan", "drise", "dstart", "dend"),
        instances="\n".join(instances), runs="\n".join(lines))


def measure_latch_run(data, point, rising, hold):
    """Delay and slew of every latch instance's Q after the opening, or None if one has not settled.

    Every Q must sit at the rail opposite to its final one at the start and as the enable opens.
    """
    vdd = point.corner.vdd
    sequence = characterise.opening_sequence(point.row, rising, hold)
    names = ["time", "v(enable)"] + [f"v({output_net(label).lower()})" for label in point.instances]
    missing = [name for name in names if name not in data]
    if missing:
        raise TwinError(f"{point.name}: no column {', '.join(missing)} in the twins' waveforms")
    times = data["time"]
    start_level = 0.0 if rising else vdd

    outputs = {}
    for label in point.instances:
        values = data[f"v({output_net(label).lower()})"]
        for at, what in ((0.0, "at the start"), (sequence.open, "as the enable opens")):
            if not measure.settled(times, values, start_level, characterise.START_SHARE * vdd, at):
                raise TwinError(f"{point.name}: the {label} Q is not at {start_level:g} V {what}; the deck did not "
                                "set the latch's state")
        if not measure.settled(times, values, vdd - start_level, measure.SETTLED_FRACTION * vdd, sequence.stop):
            return None
        outputs[label] = values

    t_in, _ = measure.edge(times, data["v(enable)"], vdd, True, point.thresholds, start=sequence.open,
                           stop=sequence.stop, output=False)
    result = {}
    for label, values in outputs.items():
        t_out, slew = measure.edge(times, values, vdd, rising, point.thresholds, start=sequence.open,
                                   stop=sequence.stop)
        result[label] = {"delay": t_out - t_in, "slew": slew}
    return result


def measure_run(data, point, rising, hold):
    """Delay and slew of every instance's output after one input edge, or None if one has not settled."""
    if point.arc.sequenced:
        return measure_latch_run(data, point, rising, hold)
    vdd = point.corner.vdd
    _, lead, stop = characterise.edge_times(point.row, hold)
    names = ["time", "v(in)"] + [f"v({output_net(label).lower()})" for label in point.instances]
    missing = [name for name in names if name not in data]
    if missing:
        raise TwinError(f"{point.name}: no column {', '.join(missing)} in the twins' waveforms")
    times = data["time"]
    edge = output_edge(point.arc, rising)
    start_level = 0.0 if edge == "rise" else vdd

    outputs = {}
    for label in point.instances:
        values = data[f"v({output_net(label).lower()})"]
        if not measure.settled(times, values, start_level, 0.1 * vdd, 0.0):
            raise TwinError(f"{point.name}: the {label} output does not start at {start_level} V")
        if not measure.settled(times, values, vdd - start_level, measure.SETTLED_FRACTION * vdd, stop):
            return None
        outputs[label] = values

    t_in, _ = measure.edge(times, data["v(in)"], vdd, rising, point.thresholds, start=lead, stop=stop, output=False)
    result = {}
    for label, values in outputs.items():
        t_out, slew = measure.edge(times, values, vdd, edge == "rise", point.thresholds, start=lead, stop=stop)
        result[label] = {"delay": t_out - t_in, "slew": slew}
    return result


def simulate(point, retries=HOLD_DOUBLINGS):
    """Every instance's delay and slew for each input edge of the point, by output edge, and the seconds.

    An input edge whose outputs have not all settled runs again with its hold doubled.
    """
    started = time.perf_counter()
    folder = ngspice.worker_folder()
    if point.arc.sequenced and not point.settle > 0:
        point = replace(point, settle=settle_time(point))
    holds = dict(zip(EDGES, point.holds))
    pending = list(point.inputs)
    results = {}
    for _ in range(retries + 1):
        runs = [(rising, holds[rising]) for rising in pending]
        outputs = [run_output(point, number) for number in range(len(runs))]
        ngspice.run(deck_text(point, runs), folder, point.name, outputs)
        still = []
        for output, (rising, hold) in zip(outputs, runs):
            measured = measure_run(ngspice.read_table(folder / output), point, rising, hold)
            if measured is None:
                holds[rising] *= 2
                still.append(rising)
            else:
                results[output_edge(point.arc, rising)] = measured
        pending = still
        if not pending:
            return results, time.perf_counter() - started
    raise TwinError(f"{point.name}: outputs not settled after {retries} doublings of the hold; "
                    f"see {folder / point.name}.log")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def never_faster(fresh, aged, share=NEVER_FASTER_SHARE, floor=NEVER_FASTER_FLOOR):
    """An aged delay or slew may be faster than its fresh twin by share of the fresh value or floor."""
    bound = max(share * abs(fresh), floor)
    margin = aged - fresh
    return {"margin": margin, "bound": bound, "passed": margin >= -bound}


def delay_shift(fresh, aged, reference, floor, share=SHIFT_SHARE):
    """The aged shift against the reference shift, within share of the reference shift or the floor."""
    if not (math.isfinite(floor) and floor >= 0):
        raise TwinError(f"shift floor {floor!r} is not a finite value of zero or more")
    aged_shift = aged - fresh
    reference_shift = reference - fresh
    difference = aged_shift - reference_shift
    bound = max(share * abs(reference_shift), floor)
    return {"aged": aged_shift, "reference": reference_shift, "difference": difference, "bound": bound,
            "floor": floor, "passed": abs(difference) <= bound}


def floor_of(measured):
    """The largest difference of a zero-shift twin's delay from the fresh instance's, and where."""
    worst = None
    for place, instances in measured:
        if "zero" not in instances or "fresh" not in instances:
            raise TwinError(f"{place}: no zero-shift twin beside the fresh instance")
        value = abs(instances["zero"]["delay"] - instances["fresh"]["delay"])
        if worst is None or value > worst[0]:
            worst = (value, place)
    if worst is None:
        raise TwinError("no zero-shift twin was measured")
    return worst


def item_name(corner, arc, output, mission):
    name = f"{arc.cell}/{corner}/{arc.related}-{arc.pin}/{output}"
    return name if mission == "default" else f"{name} at the {mission} mission"


def pending_key(record):
    """The key under which a miss of one record stands in signoff/pending."""
    return f"{PENDING_PREFIX}{record['cell']}/{record['corner']}/{record['arc']}/{record['output']}/{record['mission']}"


def sorted_misses(misses, listed, records):
    """Misses that stand in the pending list, those that do not, and listed rows of judged records that passed."""
    open_misses = [miss for miss in misses if miss[0] in listed]
    failed = [miss for miss in misses if miss[0] not in listed]
    missed = {key for key, _ in misses}
    judged = {pending_key(record) for record in records}
    stale = sorted(key for key in listed & judged if key not in missed)
    return open_misses, failed, stale


def judge(records, floors):
    """Both checks on every record, and the misses as [pending key, text]."""
    misses = []
    for record in records:
        fresh, aged = record["fresh"], record["aged"]
        record["never_faster"] = {quantity: never_faster(fresh[quantity], aged[quantity])
                                  for quantity in ("delay", "slew")}
        record["shift"] = delay_shift(fresh["delay"], aged["delay"], record["reference"]["delay"],
                                      floors[record["corner"]]["floor"])
        item = record["item"]
        where = f"slew {record['slew']:g} load {record['load']:g}"
        for quantity, check in record["never_faster"].items():
            if not check["passed"]:
                misses.append([pending_key(record),
                               f"never faster missed at {item}: aged {quantity} {check['margin'] * 1e12:+.3f} ps "
                               f"from fresh, past {check['bound'] * 1e12:.3f} ps at {where}"])
        check = record["shift"]
        if not check["passed"]:
            misses.append([pending_key(record),
                           f"delay shift missed at {item}: aged {check['aged'] * 1e12:+.4f} ps against reference "
                           f"{check['reference'] * 1e12:+.4f} ps, bound {check['bound'] * 1e12:.4f} ps at {where}"])
    return misses


# ---------------------------------------------------------------------------
# Points of a run
# ---------------------------------------------------------------------------

def check_points(entry, whole=True):
    """The four corners of a table's grid and its capacitance point, or the capacitance point alone."""
    if not whole:
        return [tuple(entry["capacitance_point"])]
    slews, loads = entry["slews"], entry["loads"]
    chosen = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
              tuple(entry["capacitance_point"])]
    return list(dict.fromkeys(chosen))


def first_holds(entry, arc, slew, load):
    """Holds after the rising and the falling input, three output edge times of the table at the point."""
    i, j = entry["slews"].index(slew), entry["loads"].index(load)
    holds = []
    for rising in EDGES:
        edge = output_edge(arc, rising)
        estimate = entry["tables_s"][f"delay_{edge}"][i][j] + 2 * entry["tables_s"][f"slew_{edge}"][i][j]
        holds.append(EDGES_TO_HOLD * max(estimate, 1e-12))
    return tuple(holds)


def read_json(path, what, command):
    path = Path(path)
    try:
        if not path.is_file():
            raise TwinError(f"no {what} {path}; run {command} first")
        return json.loads(read_text(path, TwinError, what))
    except json.JSONDecodeError as error:
        raise TwinError(f"{what} {path} cannot be read: {error}") from error


@dataclass
class Plan:
    """What one run of the checks simulates."""
    build: Path
    stress: dict
    kit: object
    header: object
    specs: dict


def table_entry(tables, arc, corner):
    if arc.key not in tables:
        raise TwinError(f"{arc.key}: no table at {corner}")
    return tables[arc.key]


def aged_points(plan, corner, cells, mission, outputs):
    """Points of every arc of the aged corner's cells, aged, fresh, reference and zero-shift instances."""
    fresh_corner = corner.removesuffix("_aged")
    parsed = Corner.parse(corner)
    folder = plan.build / ("netlists" if mission == "default" else f"{mission}/netlists") / corner
    tables = read_json(plan.build / "tables" / f"{corner}.json", "table", f"ucpathage characterise --corner {corner}")
    pin_edges = edges.load(plan.build / "edges" / f"{corner}.json", corner)
    points = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise TwinError(f"{cell}: no aged netlist {path}; run ucpathage stress first")
        subcircuit = plan.kit.subcircuit(cell)
        shifts = reference_shifts(plan.stress, fresh_corner, cell, mission)
        zero = {device: 0.0 for device in shifts}
        text = "\n".join([subcircuit.text.strip(), renamed(read_text(path, TwinError, f"{cell}: aged netlist"), cell, f"{cell}_aged").strip(),
                          reference_text(subcircuit.text, cell, f"{cell}_reference", shifts).strip(),
                          reference_text(subcircuit.text, cell, f"{cell}_zero", zero).strip()])
        instances = {"fresh": cell, "aged": f"{cell}_aged", "reference": f"{cell}_reference", "zero": f"{cell}_zero"}
        points += arc_points(plan, parsed, cell, tables, pin_edges, instances, text, mission, outputs,
                             parsed.vdd >= WHOLE_TABLE_SUPPLY)
    return points


def floor_points(plan, corner):
    """Points of the floor cell at a fresh corner, its fresh instance beside a zero-shift twin."""
    parsed = Corner.parse(corner)
    tables = read_json(plan.build / "tables" / f"{corner}.json", "table", f"ucpathage characterise --corner {corner}")
    pin_edges = edges.load(plan.build / "edges" / f"{corner}.json", corner)
    subcircuit = plan.kit.subcircuit(FLOOR_CELL)
    zero = {device.name: 0.0 for device in subcircuit.transistors if device.is_nmos}
    text = "\n".join([subcircuit.text.strip(), reference_text(subcircuit.text, FLOOR_CELL, f"{FLOOR_CELL}_zero",
                                                              zero).strip()])
    instances = {"fresh": FLOOR_CELL, "zero": f"{FLOOR_CELL}_zero"}
    return arc_points(plan, parsed, FLOOR_CELL, tables, pin_edges, instances, text, "default", OUTPUTS)


def arc_points(plan, corner, cell, tables, pin_edges, instances, text, mission, outputs, whole=True):
    points = []
    spec = plan.specs[cell]
    ports = plan.kit.subcircuit(cell).ports
    for arc in characterise.delay_arcs(spec):
        entry = table_entry(tables, arc, corner.name)
        key = f"{cell}/{arc.related}"
        data_pin = spec["latch"]["data_in"] if arc.sequenced else ""
        for needed in [key] + ([f"{cell}/{data_pin}"] if data_pin else []):
            if needed not in pin_edges:
                raise TwinError(f"{corner.name}: no driver edge of {needed}")
        inputs = tuple(rising for rising in EDGES if output_edge(arc, rising) in outputs)
        for side in range(len(arc.sides)):
            for number, (slew, load) in enumerate(check_points(entry, whole)):
                name = f"twins_{cell.split('__')[-1]}_{arc.related}_s{side}_{mission}_{number}"
                points.append(Point(arc, side, slew, load, first_holds(entry, arc, slew, load), corner, instances,
                                    text, ports, plan.kit.model_lines(corner.process), plan.header.thresholds(),
                                    pin_edges[key], name, mission, inputs, plan.header.time_scale,
                                    plan.header.capacitance_scale, data_pin,
                                    pin_edges[f"{cell}/{data_pin}"] if data_pin else None))
    return points


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(plan, corners, cells, missions, outputs, jobs, log=print):
    """The twins of every chosen aged corner, cell and mission, and the floors at the chosen corners.

    missions picks "default" and "harsh"; the harsh mission runs at the stress run's harsh cases.
    Each chosen fresh corner measures its floor on the floor cell.
    """
    harsh_cases = {(r["corner"], r["cell"]) for r in plan.stress["records"] if r["mission"] == "harsh"}
    points = []
    for corner in corners:
        if not Corner.parse(corner).aged:
            points += floor_points(plan, corner)
            continue
        for mission in missions:
            chosen = [cell for cell in cells if mission == "default"
                      or (corner.removesuffix("_aged"), cell) in harsh_cases]
            if chosen:
                points += aged_points(plan, corner, chosen, mission, outputs)
    if not points:
        raise TwinError("the chosen corners, cells and missions give no point to simulate")

    log(f"ageing checks: {len(points)} decks on {jobs} workers")
    measured = [None] * len(points)
    seconds = 0.0
    for position, (results, spent) in ngspice.in_pool(simulate_in_worker, points, jobs, plan.build / "run" / "ageing"):
        seconds += spent
        measured[position] = (points[position], results)

    floors = {}
    for corner in corners:
        own = [({"cell": p.arc.cell, "arc": f"{p.arc.related}-{p.arc.pin}", "output": output, "slew": p.slew,
                 "load": p.load}, instances)
               for p, results in measured if p.corner.name == corner for output, instances in results.items()]
        value, place = floor_of(own)
        floors[corner] = {"floor": value, "points": len(own), "worst": place}

    records = []
    for point, results in measured:
        if "aged" not in point.instances:
            continue
        for output, instances in sorted(results.items()):
            records.append({"mission": point.mission, "corner": point.corner.name, "cell": point.arc.cell,
                            "arc": f"{point.arc.related}-{point.arc.pin}", "side": point.side, "output": output,
                            "slew": point.slew, "load": point.load,
                            "item": item_name(point.corner.name, point.arc, output, point.mission), **instances})
    misses = judge(records, floors)
    return {"records": records, "floors": floors, "misses": misses, "seconds": seconds}


def simulate_in_worker(point):
    return simulate(point)


_settles = {}


def settle_time(point):
    """Time for which each step of a latch sequence settles, four fanout-of-four delays of the corner.

    The chain runs once a worker and corner, on the kit's fresh cells as the characterisation's does.
    """
    name = point.corner.name
    if name not in _settles:
        measured = fanout.fo4_delay(point.corner, Kit(), ngspice.worker_folder(), point.thresholds)
        _settles[name] = characterise.SETTLE_FANOUTS * measured.delay
    return _settles[name]


def write(path, content):
    write_text(path, json.dumps(content, indent=1))
