# ---------------------------------------------------------------------------
# fanout.py    fanout-of-four delay and the slew scale of a supply
# ---------------------------------------------------------------------------

import math
import time
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from . import measure, ngspice
from .kit import GROUND_PINS, REFERENCE_CORNER, SUPPLY_PINS, netlist_text

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
INPUT = "A"
OUTPUT = "Y"
STAGES = 4                # chain N0 to N4
FANOUT = 4
MEASURED_STAGE = 3        # N2 to N3, after two shaping stages
FIRST_HOLD = 1e-9         # s, grown until every node settles
HOLD_GROWTH = 4
GROWTHS = 12
SEARCH_STEPS = 200        # while the hold grows
STEPS = 2000              # largest time step is the window over this
INPUT_RAMP = 10e-12       # s, 0 to 100 %
DIGITS = 2                # significant digits of the slew scale
NOMINAL_SUPPLY = 1.8


class FanoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Receiver:
    """A cell whose input pin loads a node of the chain, its other inputs held and its output loaded."""
    subcircuit: object
    input: str
    output: str
    levels: dict
    capacitance: float   # F


@dataclass
class Fo4:
    corner: str
    rise: float          # s, output of the measured stage rising
    fall: float
    holds: tuple         # s, after the rising and the falling chain input
    seconds: float       # of ngspice, over every run of the deck
    runs: int

    @property
    def delay(self):
        return (self.rise + self.fall) / 2


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def edge_times(hold):
    """Ramp, start of the input edge and end of one run, in s."""
    return INPUT_RAMP, INPUT_RAMP, 2 * INPUT_RAMP + hold


def deck_text(corner, subcircuit, models, runs, name, steps=STEPS, input=INPUT, output=OUTPUT, levels=None,
              receivers=None):
    """Chain deck of one transient a (rising input, hold) run, each from its own operating point.

    levels holds the side inputs of the chain's cell, each at 0 or 1, and each stage takes its own.
    receivers maps a node to the cells that load it in place of the chain cell's copies, beside the
    next stage. Each is a Receiver, whose output drives its own capacitor.
    """
    levels = levels or {}
    receivers = receivers or {}
    ports = subcircuit.ports
    unknown = [p for p in ports if p not in {*SUPPLY_PINS, *GROUND_PINS, input, output, *levels}]
    if unknown:
        raise FanoutError(f"{subcircuit.name}: ports {unknown} have no role in the fanout-of-four chain")
    loads = [entry for entries in receivers.values() for entry in entries]
    for load in loads:
        unknown = [p for p in load.subcircuit.ports
                   if p not in {*SUPPLY_PINS, *GROUND_PINS, load.input, load.output, *load.levels}]
        if unknown:
            raise FanoutError(f"{load.subcircuit.name}: ports {unknown} have no role as a receiver in the chain")

    every_port = set(ports).union(*(load.subcircuit.ports for load in loads))
    supplies = [f"V{p} {p} 0 {corner.vdd}" for p in sorted(set(SUPPLY_PINS) & every_port)]
    supplies += [f"V{p} {p} 0 0" for p in sorted(set(GROUND_PINS) & every_port)]
    supplies += [f"Vside_{p} SIDE_{p} 0 {corner.vdd if levels[p] else 0}" for p in sorted(levels)]

    def instance(label, input_net, output_net, cell=subcircuit, cell_input=input, cell_output=output,
                 sides=levels, prefix="SIDE_"):
        nets = [input_net if p == cell_input else output_net if p == cell_output else f"{prefix}{p}" if p in sides
                else p for p in cell.ports]
        return f"X{label} {' '.join(nets)} {cell.name}"

    instances = []
    for stage in range(1, STAGES + 1):
        instances.append(instance(f"S{stage}", f"N{stage - 1}", f"N{stage}"))
        if stage in receivers:
            for number, load in enumerate(receivers[stage], start=1):
                label = f"R{stage}_{number}"
                supplies += [f"V{label}_{p} {label}_{p} 0 {corner.vdd if level else 0}"
                             for p, level in sorted(load.levels.items())]
                instances.append(instance(label, f"N{stage}", f"N{stage}_r{number}", load.subcircuit, load.input,
                                          load.output, load.levels, f"{label}_"))
                instances.append(f"C{label} N{stage}_r{number} 0 {load.capacitance:.9e}")
            continue
        copies = FANOUT - 1 if stage < STAGES else FANOUT
        instances += [instance(f"L{stage}_{copy}", f"N{stage}", f"N{stage}_{copy}") for copy in range(1, copies + 1)]

    lines = []
    vectors = [f"v(n{n})" for n in range(STAGES + 1)]
    for number, (rising, hold) in enumerate(runs):
        _, _, stop = edge_times(hold)
        start, end = (0, corner.vdd) if rising else (corner.vdd, 0)
        lines += ngspice.transient_lines({"vstart": start, "vend": end}, stop, steps, f"{name}.{number}.dat",
                                         vectors)

    ramp, lead, _ = edge_times(runs[0][1])
    return ngspice.deck(
        "fo4.sp", cell=subcircuit.name, corner=corner.name, process=corner.process, models="\n".join(models),
        subcircuit="\n".join(dict.fromkeys(netlist_text(cell, merge=True).strip()
                                            for cell in [subcircuit, *(load.subcircuit for load in loads)])),
        temp=corner.temp, lead=f"{lead:.9e}",
        ramp=f"{ramp:.9e}",
        supplies="\n".join(supplies), vdd=corner.vdd, instances="\n".join(instances),
        runs="\n".join(lines))


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def chain_settled(data, vdd, rising, hold, inverting=True):
    """Whether every node of a chain run lies at its rail at the end of the hold."""
    names = [f"v(n{n})" for n in range(STAGES + 1)]
    missing = [name for name in ["time"] + names if name not in data]
    if missing:
        raise FanoutError(f"no column {', '.join(missing)} in the chain's waveforms")
    _, _, stop = edge_times(hold)
    for n in range(1, STAGES + 1):
        # a rising input leaves the odd nodes of an inverting chain low
        high = rising if not inverting or n % 2 == 0 else not rising
        if not measure.settled(data["time"], data[names[n]], vdd if high else 0.0, measure.SETTLED_FRACTION * vdd,
                               stop):
            return False
    return True


def measure_edge(data, vdd, rising, hold, thresholds):
    """Delay of the measured stage after one chain input edge, or None while a node has not settled.

    The stage's output falls after a rising chain input, since the measured stage is odd.
    """
    if not chain_settled(data, vdd, rising, hold):
        return None
    names = [f"v(n{n})" for n in range(STAGES + 1)]
    _, lead, stop = edge_times(hold)
    time_points = data["time"]

    stage_in = data[names[MEASURED_STAGE - 1]]
    stage_out = data[names[MEASURED_STAGE]]
    input_rises = (MEASURED_STAGE % 2 == 1) == rising
    t_in, _ = measure.edge(time_points, stage_in, vdd, input_rises, thresholds, lead, stop, output=False)
    t_out, _ = measure.edge(time_points, stage_out, vdd, not input_rises, thresholds, lead, stop)
    return t_out - t_in


def settle_chain(corner, kit, folder, judge, cell=CELL, input=INPUT, output=OUTPUT, levels=None,
                 first_hold=FIRST_HOLD, growths=GROWTHS, receivers=None):
    """judge's result of each chain input edge, at the holds where every node settles.

    judge(data, rising, hold) gives None while a node has not settled. Each edge's hold grows on
    coarse runs until it settles, and one run at the full step count then judges both edges at
    those holds. Returns the results by rising input, the holds, the ngspice seconds and the runs.
    """
    folder = Path(folder)
    subcircuit = kit.subcircuit(cell)
    models = kit.model_lines(corner.process)
    name = f"fo4_{corner.name}" if cell == CELL else f"fo4_{cell.split('__')[-1]}_{corner.name}"
    holds = {True: first_hold, False: first_hold}
    settled = set()
    seconds = 0.0
    runs = 0

    def run(pending, steps):
        nonlocal seconds, runs
        outputs = [f"{name}.{number}.dat" for number in range(len(pending))]
        started = time.perf_counter()
        deck = deck_text(corner, subcircuit, models, pending, name, steps, input, output, levels, receivers)
        ngspice.run(deck, folder, name, outputs)
        seconds += time.perf_counter() - started
        runs += 1
        return [judge(ngspice.read_table(folder / output_name), rising, hold)
                for output_name, (rising, hold) in zip(outputs, pending)]

    for _ in range(growths + 1):
        pending = [(rising, holds[rising]) for rising in (True, False) if rising not in settled]
        for (rising, _), result in zip(pending, run(pending, SEARCH_STEPS)):
            if result is None:
                holds[rising] *= HOLD_GROWTH
            else:
                settled.add(rising)
        if len(settled) == 2:
            break
    else:
        raise FanoutError(f"{corner.name}: fanout-of-four chain not settled after {growths} growths "
                          f"of the hold; see {folder / name}.log")

    rise_input, fall_input = run([(True, holds[True]), (False, holds[False])], STEPS)
    if rise_input is None or fall_input is None:
        raise FanoutError(f"{corner.name}: fanout-of-four chain settled at {SEARCH_STEPS} steps but not at "
                          f"{STEPS}; see {folder / name}.log")
    return {True: rise_input, False: fall_input}, (holds[True], holds[False]), seconds, runs


def fo4_delay(corner, kit, folder, thresholds, first_hold=FIRST_HOLD, growths=GROWTHS):
    """Fanout-of-four delays of the chain at one corner."""
    def judge(data, rising, hold):
        return measure_edge(data, corner.vdd, rising, hold, thresholds)

    delays, holds, seconds, runs = settle_chain(corner, kit, folder, judge, first_hold=first_hold, growths=growths)
    rise_input, fall_input = delays[True], delays[False]
    if not (rise_input > 0 and fall_input > 0):
        raise FanoutError(f"{corner.name}: fanout-of-four stage delays {rise_input} and {fall_input} s are not "
                          f"both positive; see {Path(folder) / f'fo4_{corner.name}'}.log")

    # the measured stage falls after a rising chain input
    return Fo4(corner.name, rise=fall_input, fall=rise_input, holds=holds, seconds=seconds, runs=runs)


# ---------------------------------------------------------------------------
# Slew scale
# ---------------------------------------------------------------------------

def significant(value, digits=DIGITS):
    """A positive value rounded half up to a number of significant digits."""
    if not (math.isfinite(value) and value > 0):
        raise FanoutError(f"cannot round {value!r}: a delay ratio is finite and positive")
    exact = Decimal(repr(value))
    quantum = Decimal(1).scaleb(exact.adjusted() - digits + 1)
    return float(exact.quantize(quantum, rounding=ROUND_HALF_UP))


def slew_scale(delay, reference_delay):
    """Ratio of a corner's fanout-of-four delay to the reference corner's, to two significant digits."""
    for label, value in (("corner", delay), (REFERENCE_CORNER, reference_delay)):
        if not (math.isfinite(value) and value > 0):
            raise FanoutError(f"fanout-of-four delay of the {label} is {value!r}, not a positive time")
    return significant(delay / reference_delay)


def is_nominal(corner):
    return abs(corner.vdd - NOMINAL_SUPPLY) < 1e-9
