# ---------------------------------------------------------------------------
# latch_stress.py    stress of the latch's enable vector over one cycle
# ---------------------------------------------------------------------------

import time
from dataclasses import dataclass, replace

import numpy as np

from . import ageing, characterise, edges, measure, ngspice, stress
from .characterise import START_SHARE, Corner
from .kit import Kit

VECTORS = ("v(enable)", "v(data)", "v(out)", "i(venable)")


# ---------------------------------------------------------------------------
# Cycle
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Transition:
    label: str
    enable: bool      # the enable moves, else the data
    rises: bool
    q_after: int      # Q's rail after the transition
    share: float      # of the mission's half period, from this edge to the cycle's next


# The cycle starts from a transparent latch with D and Q low, a state that its operating point
# holds (design review DR-4). D moves half way through each closed phase.
CYCLE = (
    Transition("close_low",  True,  False, 0, 0.5),
    Transition("data_rise",  False, True,  0, 0.5),
    Transition("open_rise",  True,  True,  1, 1.0),
    Transition("close_high", True,  False, 1, 0.5),
    Transition("data_fall",  False, False, 1, 0.5),
    Transition("open_fall",  True,  True,  0, 1.0),
)


class LatchStressError(ageing.AgeingError):
    pass


@dataclass
class Case:
    """The latch under its enable vector at one corner, its edges as far apart as the mission puts them.

    The latch's floating series nodes, kicked past the rails by an edge, relax over tens of
    microseconds at 25 C, so no operating point or settled window stands for the time between
    edges. The cycle runs in the mission's time instead, and each transition's integral covers
    everything up to the next edge. slew and load are in the library's units, and active is the
    span after each edge's start over which the steps are held fine, in s.
    """
    vector: ageing.Vector
    corner: Corner
    slew: float
    load: float
    netlist: str
    ports: list
    data_pin: str
    devices: list
    cards: dict
    models: tuple
    thresholds: dict
    name: str
    half_period: float
    time_scale: float = 1e-9
    cap_scale: float = 1e-12
    active: float = 0.0

    @property
    def edge(self):
        return edges.ramp(self.corner.name, self.thresholds)

    @property
    def span(self):
        return edges.span_seconds(self.slew, self.thresholds, self.time_scale)

    @property
    def lead(self):
        return characterise.window(self.edge, self.slew, self.thresholds, self.time_scale, 0.0)[1]

    def gap(self, number):
        return CYCLE[number].share * self.half_period

    def start(self, number):
        return self.lead + sum(self.gap(earlier) for earlier in range(number))

    @property
    def stop(self):
        return self.start(len(CYCLE)) + self.lead

    def settled_at(self, number):
        """A lead before the next edge starts, where the inputs are flat and the state that the next edge finds holds."""
        return self.start(number + 1) - self.lead

    @property
    def step(self):
        return min(self.gap(number) for number in range(len(CYCLE))) / ageing.STRESS_STEPS

    def nets(self):
        arc = self.vector.arc
        return characterise.latch_nets(self.ports, arc.related, self.data_pin, arc.pin, self.corner.vdd)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def source_pwl(case, enable):
    """pwl of the enable or the data over the cycle, which starts with the enable high and D low."""
    vdd = case.corner.vdd
    points = [(0.0, vdd if enable else 0.0)]
    for number, transition in enumerate(CYCLE):
        if transition.enable == enable:
            points += case.edge.points(transition.rises, case.span, case.start(number), vdd)
    words = [f"{at:.9e} {level:.9g}" for at, level in points]
    lines = ["pwl("] + ["+ " + " ".join(words[first:first + 4]) for first in range(0, len(words), 4)]
    return "\n".join(lines + ["+ )"])


def terminals(case, device, nets):
    return ageing.node(device.drain, case.ports, nets), ageing.node(device.source, case.ports, nets)


def deck_text(case, stressed):
    """The cycle in one transient, with each NMOS's integrals and static integrands where stressed."""
    corner = case.corner
    nets, supplies = case.nets()
    vectors, saves = list(VECTORS), ["save all"]
    if stressed:
        for device in case.devices:
            path = ageing.device_path(device)
            saves.append(f"save {path}[id] {path}[vdsat]")
            vectors += [*terminals(case, device, nets), f"{path}[id]", f"{path}[vdsat]"]
    vectors = list(dict.fromkeys(vectors))

    lines = [*saves, f"tran {case.step:.9e} {case.stop:.9e} 0 {case.step:.9e}",
             f"wrdata {case.name}.dat {' '.join(vectors)}"]
    grid = ""
    if stressed:
        lines += ageing.constant_lines(corner.temp)
        for device in case.devices:
            tag = device.name.lower()
            lines += ageing.rate_lines(tag, ageing.device_path(device), *terminals(case, device, nets),
                                       device.width_um * 1e-6, *case.cards[device.name])
            for number, transition in enumerate(CYCLE):
                lines += [f"meas tran integral_{transition.label}_{tag} integ rate_{tag} "
                          f"from={case.start(number):.9e} to={case.start(number + 1):.9e}",
                          f"meas tran static_{transition.label}_{tag} find rate_{tag} "
                          f"at={case.settled_at(number):.9e}"]
        grid = ageing.grid_source([case.start(number) for number in range(len(CYCLE))], case.active)

    return ngspice.deck(
        "stress_latch.sp", cell=case.vector.cell, toggle=case.vector.arc.related, corner=corner.name,
        process=corner.process, models="\n".join(case.models), netlist=case.netlist, temp=corner.temp,
        cload=f"{case.load * case.cap_scale:.9e}", supplies="\n".join(supplies),
        enable_pwl=source_pwl(case, True), data_pwl=source_pwl(case, False), grid=grid, ports=" ".join(nets),
        runs="\n".join(lines))


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def check_states(case, data):
    """Refuse a cycle whose Q does not start low or does not sit at its rail before each next edge.

    An opening that does not move Q fails here (design review DR-4), and so does a corner at
    which the latch has not settled by the mission's next edge.
    """
    missing = [name for name in ("time", *VECTORS) if name not in data]
    if missing:
        raise LatchStressError(f"{case.name}: no column {', '.join(missing)} in the cycle's waveforms")
    vdd = case.corner.vdd
    times, out = data["time"], data["v(out)"]
    found = float(np.interp(0.0, times, out))
    if abs(found) > START_SHARE * vdd:
        raise LatchStressError(f"{case.vector.cell} at {case.corner.name}: Q starts at {found:.3f} V, not at 0 V; "
                               "the deck did not set the latch's state")
    for number, transition in enumerate(CYCLE):
        at = case.settled_at(number)
        level = transition.q_after * vdd
        if not measure.settled(times, out, level, measure.SETTLED_FRACTION * vdd, at):
            found = float(np.interp(at, times, out))
            raise LatchStressError(f"{case.vector.cell} at {case.corner.name}: Q is at {found:.3f} V at the end of "
                                   f"{transition.label}, not within 1 % of {level:g} V; see {case.name}.log")


def measured(case, data):
    """The enable's pin capacitance, the larger of its edges' charges over the swing, and the active span.

    Each charge runs from the edge's start over the case's active span, or over the one that this
    run measures where the case has none yet.
    """
    vdd, thresholds = case.corner.vdd, case.thresholds
    times = data["time"]
    charges, spans = [], []
    for number, transition in enumerate(CYCLE):
        if not transition.enable:
            continue
        start, end = case.start(number), case.start(number + 1)
        if transition.rises:
            t_in, _ = measure.edge(times, data["v(enable)"], vdd, True, thresholds, start=start, stop=end,
                                   output=False)
            t_out, slew = measure.edge(times, data["v(out)"], vdd, bool(transition.q_after), thresholds, start=start,
                                       stop=end)
            spans.append(case.span * case.edge.duration() + max(t_out - t_in, 0.0) + ageing.ACTIVE_SLEWS * slew)

    for number, transition in enumerate(CYCLE):
        if not transition.enable:
            continue
        start = case.start(number)
        end = start + (max(spans) if case.active == 0 else case.active)

        # the enable's source current is negative while it charges the pin
        sign = -1.0 if transition.rises else 1.0
        charges.append(sign * measure.charge(times, data["i(venable)"], start, min(end, case.start(number + 1))) / vdd)
    return {"capacitance": max(charges), "active": max(spans)}


def simulate(case, stressed):
    """Run the cycle once and return its log and waveforms, its states checked."""
    folder = ngspice.worker_folder()
    log = ngspice.run(deck_text(case, stressed), folder, case.name, [f"{case.name}.dat"])
    data = ngspice.read_table(folder / f"{case.name}.dat")
    check_states(case, data)
    return log, data


def integrals(case, log, data, folder):
    """stress.py's and ngspice's integral of every NMOS over each transition up to the next edge."""
    names = [f"{kind}_{transition.label}_{device.name.lower()}" for device in case.devices
             for transition in CYCLE for kind in ("integral", "static")]
    printed = ngspice.measured_values(log, names, folder / f"{case.name}.log")
    nets, _ = case.nets()

    result = {}
    for device in case.devices:
        toxe, xj = case.cards[device.name]
        length = stress.pinch_off_length(toxe, xj)
        width = device.width_um * 1e-6
        first, second = terminals(case, device, nets)
        path = ageing.device_path(device)
        columns = (first, second, f"{path}[id]", f"{path}[vdsat]")
        missing = [name for name in columns if name not in data]
        if missing:
            raise LatchStressError(f"{case.name}: no column {', '.join(missing)} in the cycle's waveforms")

        entry = result[device.name] = {}
        tag = device.name.lower()
        for number, transition in enumerate(CYCLE):
            start, until = case.start(number), case.start(number + 1)
            part = ageing.window(data, start, until)
            ours = stress.waveform_stress(part["time"], part[f"{path}[id]"], width, part[first], part[second],
                                          part[f"{path}[vdsat]"], case.corner.temp, length)
            entry[transition.label] = {"stress": ours, "ngspice": printed[f"integral_{transition.label}_{tag}"],
                                       "window": until - start, "span": until - start}

            # the integrand just before the next edge, which dwells for no time of its own
            at = case.settled_at(number)
            current, drain, source, vdsat = (float(np.interp(at, data["time"], data[name]))
                                             for name in (f"{path}[id]", first, second, f"{path}[vdsat]"))
            static = stress.static_stress(current, width, stress.channel_voltage(drain, source), vdsat,
                                          case.corner.temp, length)
            entry[f"static_{transition.label}"] = {"stress": static,
                                                   "ngspice": printed[f"static_{transition.label}_{tag}"]}
    return result


# ---------------------------------------------------------------------------
# One enable vector at one corner
# ---------------------------------------------------------------------------

def stress_case(job):
    """Pin capacitance at the probe load, active span at the stress load, and both integrals of the cycle."""
    vector, corner_name, slew_ns, netlist, half_period = job
    folder = ngspice.worker_folder()
    started = time.perf_counter()
    kit = Kit()
    header = kit.header()
    corner = Corner.parse(corner_name)
    subcircuit = kit.subcircuit(vector.cell)
    spec = characterise.load_cells()[vector.cell]
    tag = f"{vector.cell.split('__')[-1]}_v{vector.number}_{corner.name}"
    nmos = [device for device in subcircuit.transistors if device.is_nmos]

    probe = Case(vector, corner, slew_ns, ageing.PROBE_LOAD, netlist, subcircuit.ports, spec["latch"]["data_in"],
                 nmos, {}, kit.model_lines(corner.process), header.thresholds(), f"pin_{tag}", half_period,
                 header.time_scale, header.capacitance_scale)
    capacitance = measured(probe, simulate(probe, False)[1])["capacitance"]

    loaded = replace(probe, load=ageing.FANOUT * capacitance / header.capacitance_scale, name=f"load_{tag}")
    active = measured(loaded, simulate(loaded, False)[1])["active"]

    case = replace(loaded, cards=ageing.model_cards(kit, nmos, corner.temp, folder), active=active,
                   name=f"stress_{tag}")
    log, data = simulate(case, True)
    return {"cell": vector.cell, "vector": vector.number, "toggle": vector.arc.related, "output": vector.arc.pin,
            "sense": vector.arc.sense, "corner": corner.name, "pin_capacitance": capacitance,
            "load": case.load * header.capacitance_scale, "active": active,
            "cycle": [{"transition": transition.label, "share": transition.share} for transition in CYCLE],
            "devices": integrals(case, log, data, folder), "cards": case.cards,
            "seconds": time.perf_counter() - started}
