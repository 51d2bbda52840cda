# ---------------------------------------------------------------------------
# stage.py    stage check of input capacitance and two-stage paths
# ---------------------------------------------------------------------------

import dataclasses
import json
import time
from dataclasses import dataclass

import numpy as np

from . import characterise, edges, measure, ngspice
from .characterise import Arc, CharacteriseError, Corner, combinational_arcs, output_edge, pin_capacitance
from .project import write_text

# The drivers are a weak clock buffer and an isolation buffer's negative SLEEP arc, so that each
# pin edge is driven both by a rising and by a falling driver input.
DRIVERS = (
    ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "A"),
    ("sky130_fd_sc_hd__lpflow_isobufsrc_4",   "SLEEP"),
)
DRIVER_SLEW_POSITIONS = (2, 5)   # of the driver arc's starting slew index
START_FRACTION = 0.1             # of the supply, from the rail a net starts at
NETS = ("in", "pin", "load", "crise", "cfall")
PATH_BOUND = 0.10                # of the whole two-stage delay


class StageError(CharacteriseError):
    pass


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclass
class Stage:
    """One driver and slew into one input pin, its real cell and two capacitors.

    Slew and load are in the library's units, capacitances and hold in F and s.
    """
    receiver: Arc
    side: int
    receiver_ports: list
    load: float
    driver: Arc
    driver_ports: list
    slew: float
    cap_rise: float
    cap_fall: float
    hold: float
    corner: Corner
    models: tuple
    netlists: tuple
    thresholds: dict
    name: str
    time_scale: float = 1e-9
    cap_scale: float = 1e-12
    edge: edges.Edge = None
    data_pin: str = ""
    data_edge: edges.Edge = None
    data_slew: float = 0.0
    settle: float = 0.0

    @property
    def input_edge(self):
        return self.edge or edges.ramp(self.corner.name, self.thresholds)

    @property
    def first_rising(self):
        """Whether the driver's input rises first. Into a latch's enable the pin must fall first, so
        that the run starts from the open latch (design review DR-4)."""
        return not (self.receiver.sequenced and follows(self.driver, True))


def middle(values):
    return values[len(values) // 2]


def driver_arcs(specs, cells):
    arcs = []
    for cell, related in DRIVERS:
        if cell not in cells:
            raise StageError(f"driver {cell} is not among the corner's cells")
        arcs.append(next(arc for arc in combinational_arcs(specs[cell]) if arc.related == related))
    return arcs


def stages(characteriser, tables):
    """Every stage of every input pin, two drivers at two slews each."""
    grids = characteriser.starting_grids
    estimates = characteriser.estimates
    scale = characteriser.cap_scale
    result = []
    for driver in driver_arcs(characteriser.specs, characteriser.cells):
        for position in DRIVER_SLEW_POSITIONS:
            slew = grids[driver.key][0][position]
            for key, entry in sorted(tables.items()):
                receiver = entry.arc
                rise, fall = pin_capacitance(tables, receiver.cell, receiver.related, scale)
                receiver_slews, receiver_loads = grids[key]
                load = middle(receiver_loads)

                # the pin's slower edge and then the receiver's; a short hold doubles until settled
                hold = (max(characteriser.hold(estimates[driver.key], slew, max(rise, fall)))
                        + max(characteriser.hold(estimates[key], receiver_slews[0], load)))
                latch = {}
                if receiver.sequenced:
                    # the closed latch takes its new D between the two pin edges, at D's first index slew
                    data = characteriser.specs[receiver.cell]["latch"]["data_in"]
                    latch = {"data_pin": data, "data_edge": characteriser.pin_edge(receiver.cell, data),
                             "data_slew": grids[f"{receiver.cell}/{data}/{receiver.pin}"][0][0],
                             "settle": characteriser.settle_time()}
                    hold += 2 * latch["settle"] + data_span(latch["data_edge"], latch["data_slew"],
                                                           characteriser.thresholds, characteriser.time_scale)

                netlists = tuple(sorted({characteriser.netlist(receiver.cell), characteriser.netlist(driver.cell)}))
                for side in range(len(receiver.sides)):
                    name = (f"stage_{receiver.cell.split('__')[-1]}_{receiver.related}_{receiver.pin}_s{side}_"
                            f"{driver.cell.split('__')[-1]}_{driver.related}_{position}")
                    result.append(Stage(
                        receiver, side, characteriser.kit.subcircuit(receiver.cell).ports, load,
                        driver, characteriser.kit.subcircuit(driver.cell).ports, slew, rise * scale, fall * scale,
                        hold, characteriser.corner, characteriser.models, netlists, characteriser.thresholds, name,
                        characteriser.time_scale, scale, characteriser.input_edge(driver), **latch))
    return result


def data_span(edge, slew, thresholds, time_scale):
    """Whole length of a latch's data edge at slew, in s."""
    return edges.span_seconds(slew, thresholds, time_scale) * edge.duration(True)


def check(characteriser, tables):
    """Every stage of the corner, one record for each stage and pin edge, and each pin's capacitances."""
    stage_list = stages(characteriser, tables)
    characteriser.log(f"{characteriser.corner.name}: stage check, {len(stage_list)} decks")
    with ngspice.pool_of(characteriser.jobs, characteriser.run_folder) as pool:
        results = []
        for case, (edge_results, seconds) in zip(stage_list, pool.map(timed_stage, stage_list)):
            results.append(edge_results)
            characteriser.seconds[("stage", case.receiver.cell)] += seconds
    return {"capacitance": capacitances(tables), "stages": records(stage_list, results, tables),
            "edge": characteriser.edge_source}


def capacitances(tables):
    """Each input pin's capacitances in fF, written and over the swing."""
    pins = sorted({(t.arc.cell, t.arc.related) for t in tables.values()})
    result = []
    for cell, pin in pins:
        values = pin_capacitance(tables, cell, pin, 1e-15, characterise.CAPACITANCES)
        result.append({"cell": cell, "pin": pin} | {f"{name}_ff": value
                                                     for name, value in zip(characterise.CAPACITANCES, values)})
    return result


# ---------------------------------------------------------------------------
# Deck and measurement
# ---------------------------------------------------------------------------

def stimulus_times(stage, hold):
    """Longer input edge, start of the rising edge, start of the falling edge and end of the run, in s."""
    duration, lead, middle_time = characterise.window(stage.input_edge, stage.slew, stage.thresholds,
                                                      stage.time_scale, hold)
    return duration, lead, middle_time, middle_time + (middle_time - lead)


def stimulus_pwl(stage, hold):
    """The driver input's pwl: its first edge at lead and the other a hold after it."""
    _, lead, middle_time, _ = stimulus_times(stage, hold)
    span = edges.span_seconds(stage.slew, stage.thresholds, stage.time_scale)
    first = stage.first_rising
    points = [(0.0, 0.0 if first else stage.corner.vdd)]
    points += stage.input_edge.points(first, span, lead, stage.corner.vdd)
    points += stage.input_edge.points(not first, span, middle_time, stage.corner.vdd)
    return "pwl(" + " ".join(f"{t:.12e} {v:.9g}" for t, v in points) + ")"


def data_pwl(stage, hold):
    """A latch's D, low until it rises a settling time before the second pin edge starts."""
    _, _, middle_time, _ = stimulus_times(stage, hold)
    span = edges.span_seconds(stage.data_slew, stage.thresholds, stage.time_scale)
    start = middle_time - stage.settle - span * stage.data_edge.duration(True)
    points = [(0.0, 0.0), *stage.data_edge.points(True, span, start, stage.corner.vdd)]
    return "pwl(" + " ".join(f"{t:.12e} {v:.9g}" for t, v in points) + ")"


def deck_text(stage, hold):
    vdd = stage.corner.vdd
    _, _, _, stop = stimulus_times(stage, hold)
    step = stop / ngspice.STEPS_PER_WINDOW

    sources = []
    ports = {}
    for copy, output in (("pin", "PIN"), ("rise", "CRISE"), ("fall", "CFALL")):
        nets, lines = characterise.instance_nets(stage.driver_ports, stage.driver, 0, vdd, "IN", output, "D_")
        ports[copy] = nets
        sources += lines
    receiver = stage.receiver
    if receiver.sequenced:
        receiver = dataclasses.replace(receiver, sides=(((stage.data_pin, 0),),))
    nets, lines = characterise.instance_nets(stage.receiver_ports, receiver, 0 if receiver.sequenced else stage.side,
                                             vdd, "PIN", "LOAD", "R_")
    if receiver.sequenced:
        held = f"Vside_R_{stage.data_pin} "
        lines = [f"Vdata R_{stage.data_pin} 0 {data_pwl(stage, hold)}" if line.startswith(held) else line
                 for line in lines]
    sources += lines

    return ngspice.deck(
        "stage.sp", driver=stage.driver.cell, related=stage.driver.related, receiver=stage.receiver.cell,
        pin=stage.receiver.related, corner=stage.corner.name, slew=f"{stage.slew:g}",
        process=stage.corner.process, models="\n".join(stage.models),
        includes="\n".join(f".include {path}" for path in stage.netlists), temp=stage.corner.temp,
        edge=stage.input_edge.name, pwl=stimulus_pwl(stage, hold),
        sources="\n".join(dict.fromkeys(sources)), vdd=vdd,
        driver_pin_ports=" ".join(ports["pin"]), driver_rise_ports=" ".join(ports["rise"]),
        driver_fall_ports=" ".join(ports["fall"]), receiver_ports=" ".join(nets),
        cload=f"{stage.load * stage.cap_scale:.9e}", cap_rise=f"{stage.cap_rise:.9e}",
        cap_fall=f"{stage.cap_fall:.9e}", step=f"{step:.9e}", stop=f"{stop:.9e}", name=stage.name)


def follows(arc, input_high):
    """Whether the arc's output is high for a given input level."""
    return input_high if arc.output_rises_first else not input_high


def measure_stage(data, stage, hold):
    """Driver delay into the real pin and into the capacitor of the same pin edge, the receiver's
    delay and the whole two-stage delay, for both edges.

    Returns None when a net has not settled at the end of a hold.
    """
    vdd = stage.corner.vdd
    thresholds = stage.thresholds
    _, lead, middle_time, stop = stimulus_times(stage, hold)
    columns = ["time"] + [f"v({name})" for name in NETS]
    missing = [name for name in columns if name not in data]
    if missing:
        raise StageError(f"{stage.name}: no column {', '.join(missing)} in the stage's waveforms")
    time = data["time"]
    nets = {name: data[f"v({name})"] for name in NETS}

    # Pin and capacitor nets follow the driver, the load net the receiver. A latch's Q holds its
    # low D through the closing and rises at the opening, after D has risen.
    first = stage.first_rising
    inputs = {"start": not first, "middle": first, "end": not first}

    def level(net, phase):
        pin_high = follows(stage.driver, inputs[phase])
        if net != "load":
            high = pin_high
        elif stage.receiver.sequenced:
            high = phase == "end"
        else:
            high = follows(stage.receiver, pin_high)
        return vdd if high else 0.0

    for net in ("pin", "load", "crise", "cfall"):
        if not measure.settled(time, nets[net], level(net, "start"), START_FRACTION * vdd, 0.0):
            raise StageError(f"{stage.name}: v({net}) does not start at {level(net, 'start')} V")
    tolerance = measure.SETTLED_FRACTION * vdd
    for net in ("pin", "load", "crise", "cfall"):
        if not (measure.settled(time, nets[net], level(net, "middle"), tolerance, middle_time)
                and measure.settled(time, nets[net], level(net, "end"), tolerance, stop)):
            return None

    results = []
    for rising_input, start, end in ((first, lead, middle_time), (not first, middle_time, stop)):
        pin_rises = follows(stage.driver, rising_input)
        t_in, _ = measure.edge(time, nets["in"], vdd, rising_input, thresholds, start=start, stop=end, output=False)
        t_pin, _ = measure.edge(time, nets["pin"], vdd, pin_rises, thresholds, start=start, stop=end)
        t_pin_input, _ = measure.edge(time, nets["pin"], vdd, pin_rises, thresholds, start=start, stop=end,
                                      output=False)
        t_cap, _ = measure.edge(time, nets["crise" if pin_rises else "cfall"], vdd, pin_rises, thresholds,
                                start=start, stop=end)
        result = judge("rise" if pin_rises else "fall", t_pin - t_in, t_cap - t_in)

        # a latch's closing moves no Q, so that pin edge has no two-stage path
        if stage.receiver.sequenced and not pin_rises:
            result |= {"path_delay": None, "receiver_delay": None}
        else:
            load_rises = pin_rises if stage.receiver.sequenced else follows(stage.receiver, pin_rises)
            t_load, _ = measure.edge(time, nets["load"], vdd, load_rises, thresholds, start=start, stop=end)
            result |= {"path_delay": t_load - t_in, "receiver_delay": t_load - t_pin_input}
        results.append(result)
    return results


def judge(edge, real, capacitor):
    """Error of the capacitor's delay against the real pin's, as a share of 5 % or 2 ps."""
    error = capacitor - real
    share = characterise.share_of_bound(error, real)
    return {"edge": edge, "real_delay": real, "capacitor_delay": capacitor, "error": error, "share": share,
            "passed": share <= 1.0}


def timed_stage(stage):
    """As simulate_stage, with the worker's seconds."""
    started = time.perf_counter()
    edge_results = simulate_stage(stage)
    return edge_results, time.perf_counter() - started


def simulate_stage(stage, retries=characterise.SETTLE_RETRIES):
    """Run one stage deck, and again with a doubled hold until every net has settled."""
    folder = ngspice.worker_folder()
    hold = stage.hold
    for _ in range(retries + 1):
        output = f"{stage.name}.dat"
        ngspice.run(deck_text(stage, hold), folder, stage.name, [output])
        edges = measure_stage(ngspice.read_table(folder / output), stage, hold)
        if edges is not None:
            return edges
        hold *= 2
    raise StageError(f"{stage.name}: not settled after {retries} doublings of the hold; "
                     f"see {folder}/{stage.name}.log")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def records(stage_list, results, tables):
    """One record for each stage and pin edge, in ps and fF, with its two-stage path."""
    rows = []
    for stage, edge_results in zip(stage_list, results):
        for edge in edge_results:
            path = dict.fromkeys(PATH_KEYS) if edge["path_delay"] is None else two_stage(stage, edge, tables)
            rows.append({
                "cell": stage.receiver.cell, "pin": stage.receiver.related, "side": stage.side,
                "driver": stage.driver.cell, "driver_pin": stage.driver.related,
                "slew": stage.slew, "edge": edge["edge"],
                "cap_rise_ff": stage.cap_rise / 1e-15, "cap_fall_ff": stage.cap_fall / 1e-15,
                "real_ps": edge["real_delay"] / 1e-12, "capacitor_ps": edge["capacitor_delay"] / 1e-12,
                "error_ps": edge["error"] / 1e-12, "share": edge["share"], "passed": edge["passed"],
            } | path)
    return rows


# ---------------------------------------------------------------------------
# Two-stage paths
# ---------------------------------------------------------------------------

def read(entry, quantity, slew, load):
    """One quantity of an arc's tables in s, at a slew and load in the library's units, read as OpenSTA
    reads a table, beyond the index too."""
    return characterise.bilinear(entry.slews, entry.loads, entry.table(quantity, 1.0), slew, load, extrapolate=True)


def path_sum(driver, receiver, pin_edge, receiver_edge, slew, capacitance, load, time_scale):
    """The sum that OpenSTA forms from the tables: the driver's delay into the pin's capacitance, and
    the receiver's delay at the slew that the driver's table gives there. Slews and loads are in the
    library's units, the delays in s."""
    driver_delay = read(driver, f"delay_{pin_edge}", slew, capacitance)
    pin_slew = read(driver, f"slew_{pin_edge}", slew, capacitance) / time_scale
    receiver_delay = read(receiver, f"delay_{receiver_edge}", pin_slew, load)
    return driver_delay, pin_slew, receiver_delay


def judge_path(whole, table_sum, bound=PATH_BOUND):
    """Error of the tables' sum against the whole two-stage delay, and whether it is within the bound."""
    if not (np.isfinite(whole) and np.isfinite(table_sum) and whole > 0):
        raise StageError(f"a two-stage delay of {whole!r} s against a sum of {table_sum!r} s cannot be judged")
    error = (table_sum - whole) / whole
    return error, abs(error) <= bound


PATH_KEYS = ("path_ps", "sum_ps", "table_driver_ps", "table_pin_slew", "table_receiver_ps", "receiver_ps",
             "path_error", "path_passed", "receiver_error")


def two_stage(stage, edge, tables):
    """The two-stage path of one stage and pin edge against its sum from the tables, in ps."""
    for arc in (stage.driver, stage.receiver):
        if arc.key not in tables:
            raise StageError(f"{stage.name}: no tables of {arc.key}")
    pin_edge = edge["edge"]
    capacitance = (stage.cap_rise if pin_edge == "rise" else stage.cap_fall) / stage.cap_scale
    receiver_edge = output_edge(stage.receiver, pin_edge == "rise")
    driver_delay, pin_slew, receiver_delay = path_sum(
        tables[stage.driver.key], tables[stage.receiver.key], pin_edge, receiver_edge, stage.slew, capacitance,
        stage.load, stage.time_scale)
    error, passed = judge_path(edge["path_delay"], driver_delay + receiver_delay)
    receiver_error = (receiver_delay - edge["receiver_delay"]) / edge["receiver_delay"]
    return {
        "path_ps": edge["path_delay"] / 1e-12, "sum_ps": (driver_delay + receiver_delay) / 1e-12,
        "table_driver_ps": driver_delay / 1e-12, "table_pin_slew": pin_slew,
        "table_receiver_ps": receiver_delay / 1e-12, "receiver_ps": edge["receiver_delay"] / 1e-12,
        "path_error": error, "path_passed": passed, "receiver_error": receiver_error,
    }


def paths(rows):
    """The records with a two-stage path, all but a latch's closing edges."""
    return [row for row in rows if row["path_error"] is not None]


def worst_path(rows, key="path_error"):
    """The record with the largest error in size, of those with a two-stage path."""
    judged = paths(rows)
    if not judged:
        raise StageError("no two-stage path to judge")
    return max(judged, key=lambda row: abs(row[key]))


def worst_by_pin(rows, by="share"):
    """The record of each pin with the largest share of the bound, or the largest error in size."""
    worst = {}
    for row in (rows if by == "share" else paths(rows)):
        key = (row["cell"], row["pin"])
        if key not in worst or abs(row[by]) > abs(worst[key][by]):
            worst[key] = row
    return worst


def missed_cells(rows):
    """Receivers with a pin that missed the capacitance check or a two-stage path that missed its bound."""
    return sorted({row["cell"] for row in rows if not row["passed"] or row["path_passed"] is False})


def write(path, result):
    write_text(path, json.dumps(result, indent=1))
