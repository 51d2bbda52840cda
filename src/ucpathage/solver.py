# ---------------------------------------------------------------------------
# solver.py    nodal trapezoidal Newton solver on the device tables
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field, replace

import numba
import numpy as np

from .devices import KICK, SWEPT
from .interpolate import OutsideGrid
from .ngspice import STEPS_PER_WINDOW

GROUND = "0"

NEWTON_LIMIT = 50          # iterations of one step or operating point
STEP_CUTS = 10             # shortenings of one step, for Newton or the truncation error
STEP_LIMIT = 200_000       # accepted time steps of one transient
SOURCE_STEPS = 16          # supply fractions of the source-stepped operating point
VOLTAGE_TOLERANCE = 1e-6   # V of the last Newton update
RELATIVE_TOLERANCE = 1e-3  # of a node's charge, for the local truncation error
CHARGE_TOLERANCE = 1e-18   # C, floor of the local truncation error
NEWTON_STEP = 0.3          # V, largest update of one node in one iteration
GROWTH = 2.0               # largest growth of the step from one step to the next


class SolverError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pwl:
    times: tuple
    values: tuple

    def __post_init__(self):
        times = np.asarray(self.times, dtype=float)
        if len(self.times) != len(self.values) or len(self.times) < 1:
            raise SolverError("a source needs as many times as values, and at least one")
        if np.any(np.diff(times) < 0):
            raise SolverError("source times run backwards")

    @classmethod
    def constant(cls, value):
        return cls((0.0,), (float(value),))

    def at(self, time):
        return float(np.interp(time, self.times, self.values))

    @property
    def corners(self):
        return [float(t) for t in self.times]


def edge_source(edge, rising, start, span, begin, end):
    """One driver edge from begin to end in V, leaving begin at start with span s between its slew thresholds."""
    times = [start + span * t for t in edge.times(rising)]
    return Pwl((0.0, *times), (float(begin), *(begin + (end - begin) * level for level in edge.levels)))


def in_series(sources, offset=0.0):
    """Sources in series over an offset, as one source on the union of their corners.

    Each source is linear between its own corners and flat outside them, so the sum is exact there.
    """
    times = np.unique(np.concatenate([np.asarray(source.times, dtype=float) for source in sources]))
    values = offset + sum(np.interp(times, source.times, source.values) for source in sources)
    return Pwl(tuple(times.tolist()), tuple(values.tolist()))


# ---------------------------------------------------------------------------
# Circuits
# ---------------------------------------------------------------------------

@dataclass
class Transistor:
    name: str
    nodes: tuple            # drain, gate, source, bulk
    table: int              # index into the device set
    polarity: int
    multiplier: float = 1.0
    shift: object = 0.0     # V, a number or one value for each circuit of the batch


@dataclass
class Circuit:
    names: list = field(default_factory=lambda: [GROUND])
    sources: dict = field(default_factory=lambda: {0: Pwl.constant(0.0)})
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def node(self, name):
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def source(self, name, waveform):
        index = self.node(name)
        if index in self.sources and index != 0:
            raise SolverError(f"node {name} has two sources")
        if index == 0:
            raise SolverError("the ground node takes no source")
        self.sources[index] = waveform

    def capacitor(self, a, b, value):
        if not value > 0:
            raise SolverError(f"capacitor between {a} and {b} is not positive")
        self.capacitors.append((self.node(a), self.node(b), float(value)))

    def resistor(self, a, b, value):
        if not value > 0:
            raise SolverError(f"resistor between {a} and {b} is not positive")
        self.resistors.append((self.node(a), self.node(b), float(value)))

    def transistor(self, name, drain, gate, source, bulk, table, polarity, multiplier=1.0, shift=0.0):
        nodes = tuple(self.node(net) for net in (drain, gate, source, bulk))
        self.transistors.append(Transistor(name, nodes, table, polarity, float(multiplier), shift))

    @property
    def free(self):
        return [index for index in range(len(self.names)) if index not in self.sources]


def merged(transistors, batch):
    """Parallel devices on the same four nets and table with the same shift, as one with a multiplier.

    Drain and source are put in one order first, since the tables read a device with its drain
    below its source as the same device exchanged.
    """
    groups = []
    for device in transistors:
        shift = np.broadcast_to(np.asarray(device.shift, dtype=float), (batch,))
        drain, gate, source, bulk = device.nodes
        if drain > source:
            device = Transistor(device.name, (source, gate, drain, bulk), device.table, device.polarity,
                                device.multiplier, device.shift)
        for group in groups:
            if (group.nodes == device.nodes and group.table == device.table
                    and group.polarity == device.polarity and np.array_equal(group.shift, shift)):
                group.multiplier += device.multiplier
                group.name += f"+{device.name}"
                break
        else:
            groups.append(Transistor(device.name, device.nodes, device.table, device.polarity,
                                     device.multiplier, shift.copy()))
    return groups


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

class Solver:
    """A batch of circuits of one topology, each with its own shifts, advanced together."""

    def __init__(self, circuit, devices, batch=1, newton_limit=NEWTON_LIMIT):
        self.circuit = circuit
        self.devices = devices
        self.batch = batch
        self.newton_limit = newton_limit
        self.size = len(circuit.names)
        self.free = np.array(circuit.free, dtype=int)
        if self.free.size == 0:
            raise SolverError("the circuit has no free node")
        self.fixed = np.array(sorted(circuit.sources), dtype=int)

        transistors = merged(circuit.transistors, batch)
        count = len(transistors)
        self.count = count
        self.terminals = np.array([t.nodes for t in transistors], dtype=int).reshape(count, 4)
        self.tables = np.array([t.table for t in transistors], dtype=int)
        self.polarity = np.array([t.polarity for t in transistors], dtype=float)
        self.multiplier = np.array([t.multiplier for t in transistors], dtype=float)
        self.shift = np.array([t.shift for t in transistors], dtype=float).reshape(count, batch).T
        for table in set(self.tables.tolist()):
            if devices is None or not 0 <= table < len(devices.tables):
                raise SolverError(f"a transistor names table {table}, which the device set does not hold")

        self.conductance = np.zeros((self.size, self.size))
        for a, b, value in circuit.resistors:
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                self.conductance[i, j] += sign / value
        self.capacitance = np.zeros((self.size, self.size))
        for a, b, value in circuit.capacitors:
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                self.capacitance[i, j] += sign * value

        self.corners = sorted({t for index in self.fixed for t in circuit.sources[index].corners})
        self.newton_iterations = 0

    # -----------------------------------------------------------------------
    # Stamps
    # -----------------------------------------------------------------------

    def fixed_voltages(self, time, scale=1.0):
        return np.array([scale * self.circuit.sources[index].at(time) for index in self.fixed])

    def stamps(self, voltages):
        """Currents and charges leaving each node, and their derivatives, for every circuit of the batch."""
        batch, size = voltages.shape
        current = np.zeros((batch, size))
        charge = np.zeros((batch, size))
        conductance = np.zeros((batch, size, size))
        capacitance = np.zeros((batch, size, size))
        if self.count:
            terminal = voltages[:, self.terminals]
            vd, vg, vs, vb = (terminal[..., k] for k in range(4))
            polarity = self.polarity
            vgs = polarity * (vg - vs) - self.shift
            vds = polarity * (vd - vs)
            vbs = polarity * (vb - vs)
            try:
                values = self.devices.read(self.tables, vgs, vds, vbs)
            except OutsideGrid as error:
                raise SolverError(f"a device left its table: {error}") from error
            _scatter(values, self.terminals, polarity, self.multiplier, current, charge, conductance, capacitance)

        current = current + voltages @ self.conductance.T
        charge = charge + voltages @ self.capacitance.T
        return current, charge, conductance + self.conductance, capacitance + self.capacitance

    # -----------------------------------------------------------------------
    # Newton iteration
    # -----------------------------------------------------------------------

    def _limits(self, fixed):
        low = min(0.0, float(np.min(fixed))) - KICK
        high = max(0.0, float(np.max(fixed))) + KICK
        return low, high

    def newton(self, voltages, residual_of, fixed):
        """Free node voltages whose Newton update is below tolerance, with the stamps there.

        Returns None when the count runs out or a device leaves its table. The last update,
        below tolerance, is not applied, so that the stamps belong to the voltages returned.
        """
        voltages = voltages.copy()
        voltages[:, self.fixed] = fixed
        low, high = self._limits(fixed)
        free = self.free
        for _ in range(self.newton_limit):
            self.newton_iterations += 1
            try:
                residual, jacobian, stamps = residual_of(voltages)
            except SolverError:
                return None
            try:
                update = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
            except np.linalg.LinAlgError:
                return None
            if not np.all(np.isfinite(update)):
                return None
            largest = np.max(np.abs(update), axis=1, keepdims=True)
            tolerance = VOLTAGE_TOLERANCE + 1e-6 * np.max(np.abs(voltages[:, free]), axis=1, keepdims=True)
            if np.all(largest <= tolerance):
                return voltages, stamps
            update *= np.minimum(1.0, NEWTON_STEP / np.maximum(largest, 1e-300))
            voltages[:, free] = np.clip(voltages[:, free] + update, low, high)
        return None

    def operating_point(self, time=0.0, guess=None):
        """DC solution at one time, stepping the sources up from zero when direct Newton fails."""
        free = self.free

        def residual_of(voltages):
            stamps = self.stamps(voltages)
            current, _, conductance, _ = stamps
            return current[:, free], conductance[:, free][:, :, free], stamps

        start = np.zeros((self.batch, self.size)) if guess is None else guess.copy()
        solved = self.newton(start, residual_of, self.fixed_voltages(time))
        if solved is not None:
            return solved[0]
        voltages = np.zeros((self.batch, self.size))
        for step in range(1, SOURCE_STEPS + 1):
            solved = self.newton(voltages, residual_of, self.fixed_voltages(time, step / SOURCE_STEPS))
            if solved is None:
                raise SolverError(f"operating point not found at {step} of {SOURCE_STEPS} source steps")
            voltages = solved[0]
        return voltages

    # -----------------------------------------------------------------------
    # Transient
    # -----------------------------------------------------------------------

    def transient(self, stop, max_step, first_step=None):
        """Node voltages of every circuit at every accepted time point, and the source currents."""
        free = self.free
        first_step = first_step or max_step / 100
        voltages = self.operating_point(0.0)
        current, charge, _, _ = self.stamps(voltages)
        times = [0.0]
        history = [voltages]
        source_currents = [np.zeros((self.batch, self.fixed.size))]
        charges = [(0.0, charge[:, free])]
        displacement = np.zeros_like(charge)
        corners = [t for t in self.corners if 0.0 < t < stop] + [stop]
        time = 0.0
        step = first_step
        accepted = 0

        while time < stop * (1 - 1e-12):
            corner = next(t for t in corners if t > time * (1 + 1e-12) + 1e-30)
            step = min(step, max_step, corner - time)
            cuts = 0
            while True:
                target = time + step
                if corner - target < 1e-3 * step:
                    target = corner
                fixed = self.fixed_voltages(target)
                width = target - time
                previous_current, previous_charge = current, charge

                def residual_of(trial):
                    stamps = self.stamps(trial)
                    now_current, now_charge, now_conductance, now_capacitance = stamps
                    residual = (now_charge - previous_charge) + 0.5 * width * (now_current + previous_current)
                    jacobian = now_capacitance + 0.5 * width * now_conductance
                    return residual[:, free], jacobian[:, free][:, :, free], stamps

                result = self.newton(history[-1], residual_of, fixed)
                if result is None:
                    cuts += 1
                    if cuts > STEP_CUTS:
                        raise SolverError(f"Newton iteration failed at {time:.4e} s after {STEP_CUTS} step cuts")
                    step = width / 4
                    continue

                solved, (new_current, new_charge, _, _) = result
                error = self._truncation(charges, target, new_charge[:, free])
                if error > 1.0:
                    cuts += 1
                    if cuts > STEP_CUTS:
                        raise SolverError(f"truncation error {error:.2f} times its bound at {time:.4e} s after "
                                          f"{STEP_CUTS} step cuts")
                    step = width * max(0.25, 0.9 * error ** (-1 / 3))
                    continue
                break

            # currents of the fixed nodes' sources, signed as ngspice's i(v)
            displacement = 2 * (new_charge - previous_charge) / width - displacement
            source_currents.append(-(new_current + displacement)[:, self.fixed])

            time = target
            times.append(time)
            history.append(solved)
            current, charge = new_current, new_charge
            charges.append((time, new_charge[:, free]))
            accepted += 1
            if accepted > STEP_LIMIT:
                raise SolverError(f"more than {STEP_LIMIT} time steps")
            grow = GROWTH if error <= 0 else min(GROWTH, 0.9 * error ** (-1 / 3))
            step = width * max(grow, 0.25)

            # A source corner starts the charge history again, and the step with it, since the
            # truncation error cannot be judged until four points lie past the corner.
            if any(abs(time - c) <= 1e-12 * max(1.0, abs(c)) + 1e-30 for c in corners):
                charges = [(time, new_charge[:, free])]
                step = first_step

        return np.array(times), np.stack(history, axis=1), np.stack(source_currents, axis=1)

    def _truncation(self, charges, time, charge):
        """Worst local truncation error of the node charges over its tolerance, from divided differences."""
        points = charges[-3:] + [(time, charge)]
        if len(points) < 4:
            return 0.0
        t = [p[0] for p in points]
        q = [p[1] for p in points]
        first = [(q[k + 1] - q[k]) / (t[k + 1] - t[k]) for k in range(3)]
        second = [(first[k + 1] - first[k]) / (t[k + 2] - t[k]) for k in range(2)]
        third = (second[1] - second[0]) / (t[3] - t[0])
        width = t[3] - t[2]
        error = width ** 3 / 12 * np.abs(6 * third)
        scale = np.maximum(np.abs(q[3]), np.abs(q[2]))
        return float(np.max(error / (RELATIVE_TOLERANCE * scale + CHARGE_TOLERANCE)))


# ---------------------------------------------------------------------------
# Stamp kernels
# ---------------------------------------------------------------------------

DRAIN_CURRENT    = SWEPT.index("id")
BULK_CURRENT     = SWEPT.index("ib")
TERMINAL_CHARGES = np.array([SWEPT.index(name) for name in ("qd", "qg", "qs", "qb")])


@numba.njit(cache=True)
def _scatter(values, terminals, polarity, multiplier, current, charge, conductance, capacitance):
    """Every device's terminal currents and charges, with their derivatives, added into its nodes.

    values is the device set's read, (quantity, 4, batch, device). Each terminal's row in terms
    holds its value, d/dVgs, d/dVds and d/dVbs, the terminals in the order drain, gate, source, bulk.
    """
    terms = np.empty((4, 4))
    for member in range(values.shape[2]):
        for device in range(values.shape[3]):
            nodes = terminals[device]
            scale = polarity[device] * multiplier[device]

            # the drain current and the bulk current leave through the source, none through the gate
            for column in range(4):
                drain = values[DRAIN_CURRENT, column, member, device]
                bulk = values[BULK_CURRENT, column, member, device]
                terms[0, column] = drain
                terms[1, column] = 0.0
                terms[2, column] = -(drain + bulk)
                terms[3, column] = bulk
            _add(terms, nodes, scale, multiplier[device], member, current, conductance)

            for terminal in range(4):
                for column in range(4):
                    terms[terminal, column] = values[TERMINAL_CHARGES[terminal], column, member, device]
            _add(terms, nodes, scale, multiplier[device], member, charge, capacitance)


@numba.njit(cache=True)
def _add(terms, nodes, scale, multiplier, member, quantities, derivatives):
    for terminal in range(4):
        node = nodes[terminal]
        d_gs, d_ds, d_bs = terms[terminal, 1], terms[terminal, 2], terms[terminal, 3]
        quantities[member, node] += scale * terms[terminal, 0]

        # d/dVd, d/dVg, d/dVs, d/dVb, with the polarity squared away
        derivatives[member, node, nodes[0]] += multiplier * d_ds
        derivatives[member, node, nodes[1]] += multiplier * d_gs
        derivatives[member, node, nodes[2]] += -multiplier * (d_gs + d_ds + d_bs)
        derivatives[member, node, nodes[3]] += multiplier * d_bs


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def source_level(line):
    """Node and level of a DC source line such as 'VVPWR VPWR 0 1.8'."""
    words = line.split()
    if len(words) != 4 or words[2] != GROUND:
        raise SolverError(f"not a grounded DC source: {line!r}")
    try:
        return words[1], float(words[3])
    except ValueError as error:
        raise SolverError(f"not a grounded DC source: {line!r}") from error


def add_subcircuit(circuit, subcircuit, nets, geometries, prefix="", shifts=None):
    """The kit subcircuit's transistors with its ports on nets and its inner nodes under prefix.

    geometries maps each (model, W, L) to its table index, and shifts each device name to its shift.
    """
    if len(nets) != len(subcircuit.ports):
        raise SolverError(f"{subcircuit.name} has {len(subcircuit.ports)} ports, not {len(nets)}")
    unknown = sorted(set(shifts or {}) - {device.name for device in subcircuit.devices})
    if unknown:
        raise SolverError(f"{subcircuit.name}: shift on {', '.join(unknown)}, which the netlist does not hold")
    mapping = dict(zip(subcircuit.ports, nets))
    for device in subcircuit.devices:
        if not hasattr(device, "width_um"):
            raise SolverError(f"{subcircuit.name}: {device.name} is not a transistor the solver knows")
        key = (device.model, device.width_um, device.length_um)
        if key not in geometries:
            raise SolverError(f"{subcircuit.name}: no table for {device.model} W = {device.width_um:g} um")
        polarity = -1 if "pfet" in device.model else 1
        terminals = [mapping.get(net, f"{prefix}{net}") for net in (device.drain, device.gate, device.source,
                                                                     device.bulk)]
        shift = 0.0 if shifts is None else shifts.get(device.name, 0.0)
        circuit.transistor(f"{prefix}{device.name}", *terminals, geometries[key], polarity, shift=shift)
    return circuit


def arc_waveforms(row, rising_input, hold, kit, devices, geometries, shifts=None, batch=1, steps=STEPS_PER_WINDOW):
    """The row's first load after one input edge, as the columns that ngspice's wrdata gives."""
    from .characterise import edge_times, input_points, port_nets

    _, _, stop = edge_times(row, hold)
    circuit = Circuit()
    nets, sources = port_nets(row)
    for line in sources:
        node, level = source_level(line)
        circuit.source(node, Pwl.constant(level))
    times, voltages = zip(*input_points(row, rising_input, hold))
    circuit.source("IN", Pwl(times, voltages))
    add_subcircuit(circuit, kit.subcircuit(row.arc.cell), nets, geometries, "xcell.", shifts)
    circuit.capacitor("OUT", GROUND, row.loads[0] * row.cap_scale)

    solver = Solver(circuit, devices, batch)
    times, voltages, currents = solver.transient(stop, stop / steps, stop / steps / 100)
    names = circuit.names
    fixed = list(solver.fixed)
    return [{"time": times, "v(in)": voltages[member, :, names.index("IN")],
             "v(out)": voltages[member, :, names.index("OUT")],
             "i(vin)": currents[member, :, fixed.index(names.index("IN"))]} for member in range(batch)], solver


# ---------------------------------------------------------------------------
# Latch runs
# ---------------------------------------------------------------------------

def latch_waveforms(row, sequence, load, kit, devices, geometries, shifts=None, batch=1):
    """One latch run of the sequence into load in F, as the columns that the latch deck's wrdata gives.

    The sources take the deck's own parameters, as ngspice reads them, so that both engines run the
    same sequence. The enable is its three edges in series over the offset of the negative supply.
    """
    from .characterise import input_edge, latch_nets, sequence_parameters
    from .edges import ramp

    if row.settle <= 0 or not row.data_pin:
        raise SolverError(f"{row.name}: a latch row needs its data pin and a settling time")
    vdd = row.corner.vdd
    parameters = {name: float(value) for name, value in sequence_parameters(sequence, load, vdd).items()}
    enable = input_edge(row)
    data = row.data_edge or ramp(row.corner.name, row.thresholds)
    span = parameters["espan"]

    circuit = Circuit()
    nets, supplies = latch_nets(row.ports, row.arc.related, row.data_pin, row.arc.pin, vdd)
    for line in supplies:
        node, level = source_level(line)
        circuit.source(node, Pwl.constant(level))
    edges_in_series = [edge_source(enable, False, parameters["close"], span, vdd, 0.0),
                       edge_source(enable, True, parameters["open"], span, 0.0, vdd),
                       edge_source(enable, False, parameters["reclose"], span, vdd, 0.0)]
    circuit.source("ENABLE", in_series(edges_in_series, -vdd))
    circuit.source("DATA", edge_source(data, bool(parameters["drise"]), parameters["data"], parameters["dspan"],
                                       parameters["dstart"], parameters["dend"]))
    add_subcircuit(circuit, kit.subcircuit(row.arc.cell), nets, geometries, "xcell.", shifts)
    circuit.capacitor("OUT", GROUND, parameters["cload"])

    solver = Solver(circuit, devices, batch)
    times, voltages, currents = solver.transient(sequence.stop, sequence.step, sequence.step / 100)
    names = circuit.names
    fixed = list(solver.fixed)
    return [{"time": times, "v(enable)": voltages[member, :, names.index("ENABLE")],
             "v(data)": voltages[member, :, names.index("DATA")],
             "v(out)": voltages[member, :, names.index("OUT")],
             "i(vclose)": currents[member, :, fixed.index(names.index("ENABLE"))]} for member in range(batch)], solver


def opening_waveforms(row, rising, hold, kit, devices, geometries, shifts=None, batch=1, steps=None):
    """The latch row's run in which the opening enable moves Q up or down, its first load, as in its deck.

    steps, where given, takes the place of the row's own steps per window.
    """
    from .characterise import opening_sequence

    if steps:
        row = replace(row, steps=steps)
    return latch_waveforms(row, opening_sequence(row, rising, hold), row.loads[0] * row.cap_scale, kit, devices,
                           geometries, shifts, batch)
