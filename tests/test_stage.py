# ---------------------------------------------------------------------------
# test_stage.py    stage check of the written input capacitance
# ---------------------------------------------------------------------------

import dataclasses
import re

import numpy as np
import pytest

from conftest import InlinePool, PREFIX, SUPPLIES
from ucpathage import characterise, ngspice, stage
from ucpathage.characterise import ArcTables, Characteriser, CharacteriseError, Corner, combinational_arcs
from ucpathage.stage import Stage, StageError

NS = 1e-9
PS = 1e-12
FF = 1e-15
VDD = 1.8
CLKBUF_2 = PREFIX + "lpflow_clkbufkapwr_2"
CLKINV_8 = PREFIX + "lpflow_clkinvkapwr_8"
ISOBUFSRC_4 = PREFIX + "lpflow_isobufsrc_4"
DRIVEN_NETS = ("pin", "load", "crise", "cfall")

# the receiver's middle index load, and capacitors unequal on the two edges
LOAD_PF  = 0.0266887
CAP_RISE = 18.0 * FF
CAP_FALL = 13.0 * FF


def arc_of(specs, cell, related):
    return next(arc for arc in combinational_arcs(specs[cell]) if arc.related == related)


def make_stage(specs, thresholds, driver=(CLKBUF_2, "A"), receiver=(CLKINV_8, "A"), **changes):
    case = Stage(arc_of(specs, *receiver), 0, [], LOAD_PF, arc_of(specs, *driver), [], 0.6, CAP_RISE, CAP_FALL,
                 2 * NS, Corner.parse("tt_025C_1v80"), ("* kit models of process tt",),
                 ("/kit/driver.spice", "/kit/receiver.spice"), thresholds, "stage")
    return dataclasses.replace(case, **changes)


# ---------------------------------------------------------------------------
# Bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("real_ps, error_ps, passed", [
    (100.0, 4.99, True),
    (100.0, 5.01, False),
    (20.0,  1.99, True),
    (20.0,  2.01, False),
    (-15.0, 1.99, True),
    (-15.0, 2.01, False),
])
def test_judge(real_ps, error_ps, passed, sign):
    real = real_ps * PS
    error = sign * error_ps * PS

    result = stage.judge("rise", real, real + error)

    bound = max(0.05 * abs(real), 2 * PS)
    assert result["edge"] == "rise"
    assert result["error"] == pytest.approx(error, rel=1e-9, abs=0)
    assert result["share"] == pytest.approx(error_ps * PS / bound, rel=1e-9)
    assert result["passed"] == passed


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def record(cell, pin, edge, share):
    return {"cell": cell, "pin": pin, "edge": edge, "share": share, "passed": share <= 1.0, "path_passed": True}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_by_pin(reverse):
    rows = [record(CLKINV_8, "A", "rise", 0.4), record(CLKINV_8, "A", "fall", 0.9),
            record(ISOBUFSRC_4, "A", "fall", 1.3), record(ISOBUFSRC_4, "SLEEP", "rise", 0.2)]
    if reverse:
        rows.reverse()

    worst = stage.worst_by_pin(rows)

    assert worst == {
        (CLKINV_8, "A"):        record(CLKINV_8, "A", "fall", 0.9),
        (ISOBUFSRC_4, "A"):     record(ISOBUFSRC_4, "A", "fall", 1.3),
        (ISOBUFSRC_4, "SLEEP"): record(ISOBUFSRC_4, "SLEEP", "rise", 0.2),
    }


def test_missed_cells():
    rows = [record(CLKINV_8, "A", "rise", 0.4), record(CLKINV_8, "A", "fall", 0.9),
            record(ISOBUFSRC_4, "A", "rise", 0.3), record(ISOBUFSRC_4, "A", "fall", 1.3),
            record(ISOBUFSRC_4, "SLEEP", "fall", 1.1)]

    assert stage.missed_cells(rows) == [ISOBUFSRC_4]
    assert stage.missed_cells(rows[:3]) == []


# ---------------------------------------------------------------------------
# Stages of a corner
# ---------------------------------------------------------------------------

CI_CELLS = [PREFIX + name for name in ("lpflow_inputiso1p_1", "lpflow_isobufsrc_4", "lpflow_isobufsrc_16",
                                       "lpflow_clkbufkapwr_2", "lpflow_clkinvkapwr_8")]
EDGE_TIME = 50 * PS
LATE_EDGE_TIME = 80 * PS
TABLE_DELAY = 40 * PS
TABLE_SLEW = 30 * PS


def corner_stages(kit, tmp_path, cells=CI_CELLS, times=(EDGE_TIME, EDGE_TIME)):
    """Stages of a corner whose arcs settle in times after the rising and the falling input, drivers reversed."""
    characteriser = Characteriser("tt_025C_1v80", cells, SUPPLIES, kit=kit, build=tmp_path, jobs=1,
                                  log=lambda text: None)
    characteriser.use_ramp()
    drivers = set(stage.DRIVERS)
    tables = {}
    for number, arc in enumerate(arc for cell in cells for arc in combinational_arcs(characteriser.specs[cell])):
        slews, loads = kit.index_grids(arc.cell)[(arc.related, arc.pin)]
        characteriser.starting_grids[arc.key] = (slews, loads)
        pair = times[::-1] if (arc.cell, arc.related) in drivers else times
        characteriser.estimates[arc.key] = {(s, l): pair for s in (slews[0], slews[-1])
                                            for l in (loads[0], loads[-1])}
        entry = ArcTables(arc, list(slews), list(loads))

        # flat delay and slew tables, which the two-stage paths read
        entry.values = {(s, l): {"delay_rise": TABLE_DELAY, "delay_fall": TABLE_DELAY, "slew_rise": TABLE_SLEW,
                                 "slew_fall": TABLE_SLEW} for s in slews for l in loads}
        entry.values[entry.capacitance_point] |= {"cap_rise": (10 + number) * FF, "cap_fall": (5 + number) * FF,
                                                  "swing_cap_rise": (12 + number) * FF,
                                                  "swing_cap_fall": (7 + number) * FF}
        tables[arc.key] = entry
    return characteriser, tables, stage.stages(characteriser, tables)


def inverter_stage(stages):
    return next(case for case in stages if case.receiver.cell == CLKINV_8 and case.slew == 0.650743
                and case.driver.cell == CLKBUF_2)


def test_stages_of_a_corner(kit, tmp_path):
    characteriser, tables, stages = corner_stages(kit, tmp_path)

    # eight pins, two drivers, two slews
    assert len(stages) == 8 * 2 * 2
    assert {(case.driver.cell, case.driver.related) for case in stages} == set(stage.DRIVERS)
    assert {case.slew for case in stages} == {0.0531329, 0.650743}

    case = inverter_stage(stages)
    rise, fall = characterise.pin_capacitance(tables, CLKINV_8, "A", 1e-15)
    assert (case.cap_rise, case.cap_fall) == pytest.approx((rise * FF, fall * FF), rel=1e-9, abs=0)
    assert case.load == 0.0266887
    assert case.netlists == tuple(sorted({characteriser.netlist(CLKINV_8), characteriser.netlist(CLKBUF_2)}))

    # both holds are three edge times, each from its input's delay threshold
    assert case.hold == pytest.approx(6 * EDGE_TIME, rel=1e-9, abs=0)


@pytest.mark.parametrize("times", [(EDGE_TIME, LATE_EDGE_TIME), (LATE_EDGE_TIME, EDGE_TIME)])
def test_stage_hold_takes_the_slower_input_edge(kit, tmp_path, times):
    _, _, stages = corner_stages(kit, tmp_path, times=times)
    case = inverter_stage(stages)

    # driver and receiver each settle later after opposite input edges
    assert case.hold == pytest.approx(6 * LATE_EDGE_TIME, rel=1e-9, abs=0)


def test_stages_without_a_driver_fails(kit, tmp_path):
    with pytest.raises(StageError, match="driver"):
        corner_stages(kit, tmp_path, [cell for cell in CI_CELLS if cell != CLKBUF_2])


def test_check_counts_worker_seconds_by_receiver(kit, tmp_path, monkeypatch):
    characteriser, tables, stages = corner_stages(kit, tmp_path)
    edge = {"edge": "rise", "real_delay": 40 * PS, "capacitor_delay": 41 * PS, "error": 1 * PS, "share": 0.5,
            "passed": True, "path_delay": 2 * TABLE_DELAY, "receiver_delay": TABLE_DELAY}
    monkeypatch.setattr(characterise.ngspice, "pool_of", InlinePool)
    monkeypatch.setattr(stage, "simulate_stage", lambda case: [edge])

    result = stage.check(characteriser, tables)

    assert len(result["stages"]) == len(stages)
    assert set(characteriser.seconds) == {("stage", cell) for cell in CI_CELLS}
    assert all(seconds >= 0 for seconds in characteriser.seconds.values())


# ---------------------------------------------------------------------------
# Measurement of one stage
# ---------------------------------------------------------------------------

# Slew 0.6 ns is a 1 ns ramp with a 0.1 ns lead and its delay threshold 0.5 ns in, so a 3.4 ns hold
# puts the middle at 0.1 + 0.5 + 3.4 = 4 ns and the stop 3.9 ns later at 7.9 ns. The waveforms
# start their input at 1 ns, inside the window, and its falling edge at the middle.
STAGE_HOLD = 3.4 * NS
TIME = np.linspace(0.0, 7.9, 7901) * NS
INPUT = [(0, 0), (1, 0), (2, VDD), (4, VDD), (5, 0), (7.9, 0)]


def test_stimulus_times(specs, thresholds):
    times = stage.stimulus_times(make_stage(specs, thresholds), STAGE_HOLD)
    assert times == pytest.approx((1 * NS, 0.1 * NS, 4 * NS, 7.9 * NS), rel=1e-9, abs=0)


def pwl(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * NS, values)


def swing(start, first, second):
    """A net that leaves its starting rail over the first edge and comes back over the second, in ns."""
    other = VDD - start
    return pwl([(0, start), (first[0], start), (first[1], other), (second[0], other), (second[1], start),
                (7.9, start)])


def waveforms(pin, load, crise, cfall):
    """Nets of a positive driver into an inverting receiver, each edge given by its start and end."""
    return {
        "time": TIME,
        "v(in)": pwl(INPUT),
        "v(pin)": swing(0.0, *pin),
        "v(load)": swing(VDD, *load),
        "v(crise)": swing(0.0, *crise),
        "v(cfall)": swing(0.0, *cfall),
    }


# pin 50 % at 1.9 and 4.7 ns against input 50 % at 1.5 and 4.5 ns
PIN = ((1.6, 2.2), (4.5, 4.9))
LOAD = ((1.9, 2.5), (4.8, 5.3))


def delays(edges):
    return [(edge["edge"], edge["real_delay"] / NS, edge["capacitor_delay"] / NS) for edge in edges]


def disturb(data, net, at, size):
    """Move one net by size toward mid-supply, peaking at time at in ns."""
    column = f"v({net})"
    toward = 1.0 if np.interp(at * NS, TIME, data[column]) < VDD / 2 else -1.0
    data[column] = data[column] + toward * size * pwl([(at - 0.2, 0.0), (at, 1.0), (at + 0.2, 0.0)])


def test_measure_stage(specs, thresholds):
    case = make_stage(specs, thresholds)

    # both capacitor nets 50 % at 1.91 and 4.695 ns
    capacitor = ((1.61, 2.21), (4.495, 4.895))
    edges = stage.measure_stage(waveforms(PIN, LOAD, capacitor, capacitor), case, STAGE_HOLD)

    assert delays(edges) == [("rise", pytest.approx(0.4), pytest.approx(0.41)),
                             ("fall", pytest.approx(0.2), pytest.approx(0.195))]
    assert [edge["error"] / PS for edge in edges] == pytest.approx([10.0, -5.0])
    assert [edge["share"] for edge in edges] == pytest.approx([0.5, 0.5])
    assert [edge["passed"] for edge in edges] == [True, True]


def test_measure_stage_takes_capacitor_of_pin_edge(specs, thresholds):
    case = make_stage(specs, thresholds)

    # the other edge's capacitor net crosses 0.1 ns after the input on both edges, so a swap shows
    crise = ((1.6, 2.3), (4.4, 4.8))
    cfall = ((1.4, 1.8), (4.6, 5.1))
    edges = stage.measure_stage(waveforms(PIN, LOAD, crise, cfall), case, STAGE_HOLD)

    assert delays(edges) == [("rise", pytest.approx(0.4), pytest.approx(0.45)),
                             ("fall", pytest.approx(0.2), pytest.approx(0.35))]


def test_measure_stage_of_negative_driver(specs, thresholds):
    case = make_stage(specs, thresholds, driver=(ISOBUFSRC_4, "SLEEP"))

    # the pin falls first; crise and cfall each cross 0.1 ns after the input on the other edge
    data = {
        "time": TIME,
        "v(in)": pwl(INPUT),
        "v(pin)": swing(VDD, (1.6, 2.0), (4.6, 5.2)),
        "v(load)": swing(0.0, (1.8, 2.3), (4.9, 5.4)),
        "v(crise)": swing(VDD, (1.4, 1.8), (4.7, 5.3)),
        "v(cfall)": swing(VDD, (1.7, 2.1), (4.4, 4.8)),
    }
    edges = stage.measure_stage(data, case, STAGE_HOLD)

    assert delays(edges) == [("fall", pytest.approx(0.3), pytest.approx(0.4)),
                             ("rise", pytest.approx(0.4), pytest.approx(0.5))]


@pytest.mark.parametrize("net", DRIVEN_NETS)
@pytest.mark.parametrize("at", [4.0, 7.9])
@pytest.mark.parametrize("residual, settled", [(0.017, True), (0.019, False)])
def test_measure_stage_not_settled(specs, thresholds, net, at, residual, settled):
    case = make_stage(specs, thresholds)
    data = waveforms(PIN, LOAD, PIN, PIN)
    disturb(data, net, at, residual)

    result = stage.measure_stage(data, case, STAGE_HOLD)

    assert (result is not None) == settled


@pytest.mark.parametrize("net", DRIVEN_NETS)
@pytest.mark.parametrize("offset, at_rail", [(0.17, True), (0.19, False)])
def test_measure_stage_start_rail(specs, thresholds, net, offset, at_rail):
    case = make_stage(specs, thresholds)
    data = waveforms(PIN, LOAD, PIN, PIN)
    disturb(data, net, 0.0, offset)

    if at_rail:
        assert stage.measure_stage(data, case, STAGE_HOLD) is not None
    else:
        with pytest.raises(StageError, match=rf"v\({net}\) does not start"):
            stage.measure_stage(data, case, STAGE_HOLD)


@pytest.mark.parametrize("column", ["time", "v(in)", "v(cfall)"])
def test_measure_stage_missing_column_fails(specs, thresholds, column):
    case = make_stage(specs, thresholds)
    data = waveforms(PIN, LOAD, PIN, PIN)
    del data[column]

    with pytest.raises(StageError, match=re.escape(f"no column {column}")):
        stage.measure_stage(data, case, STAGE_HOLD)


# ---------------------------------------------------------------------------
# Settling retries
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("settles_on, retries, passes", [(3, 2, True), (4, 2, False)])
def test_settling_retries_are_counted(specs, thresholds, tmp_path, monkeypatch, settles_on, retries, passes):
    case = make_stage(specs, thresholds)
    runs = []
    monkeypatch.setattr(characterise.ngspice, "_worker_folder", tmp_path)
    monkeypatch.setattr(stage.ngspice, "run", lambda *arguments: runs.append(arguments))
    monkeypatch.setattr(stage.ngspice, "read_table", lambda path: None)
    monkeypatch.setattr(stage, "measure_stage",
                        lambda data, run_case, hold: [{"hold": hold}] if len(runs) >= settles_on else None)

    if passes:
        edges = stage.simulate_stage(case, retries=retries)
        assert edges[0]["hold"] == pytest.approx(case.hold * 2 ** (settles_on - 1), rel=1e-9, abs=0)
    else:
        with pytest.raises(StageError, match="not settled"):
            stage.simulate_stage(case, retries=retries)
    assert len(runs) == min(settles_on, retries + 1)


def test_simulate_stage_without_worker_folder_fails(specs, thresholds, monkeypatch):
    monkeypatch.setattr(characterise.ngspice, "_worker_folder", None)
    with pytest.raises(stage.ngspice.NgspiceError, match="no run folder"):
        stage.simulate_stage(make_stage(specs, thresholds))


# ---------------------------------------------------------------------------
# Stage deck
# ---------------------------------------------------------------------------

def test_deck_text_of_isolation_stage(kit, specs, thresholds):
    ports = kit.subcircuit(ISOBUFSRC_4).ports
    case = make_stage(specs, thresholds, driver=(ISOBUFSRC_4, "SLEEP"), receiver=(ISOBUFSRC_4, "A"),
                      driver_ports=ports, receiver_ports=ports)

    lines = stage.deck_text(case, 2 * NS).splitlines()

    assert f"Xdriver_pin D_A IN VGND VNB VPB VPWR PIN {ISOBUFSRC_4}" in lines
    assert f"Xdriver_rise D_A IN VGND VNB VPB VPWR CRISE {ISOBUFSRC_4}" in lines
    assert f"Xdriver_fall D_A IN VGND VNB VPB VPWR CFALL {ISOBUFSRC_4}" in lines
    assert f"Xreceiver PIN R_SLEEP VGND VNB VPB VPWR LOAD {ISOBUFSRC_4}" in lines
    for source in ("Vside_D_A D_A 0 1.8", "Vside_R_SLEEP R_SLEEP 0 0",
                   "VVPWR VPWR 0 1.8", "VVPB VPB 0 1.8", "VVGND VGND 0 0", "VVNB VNB 0 0"):
        assert lines.count(source) == 1
    assert "Cload LOAD 0 2.668870000e-14" in lines
    assert "Crise CRISE 0 1.800000000e-14" in lines
    assert "Cfall CFALL 0 1.300000000e-14" in lines
    assert ".include /kit/driver.spice" in lines
    assert ".include /kit/receiver.spice" in lines
    assert "wrdata stage.dat v(in) v(pin) v(load) v(crise) v(cfall)" in lines


@pytest.mark.parametrize("side", ["driver", "receiver"])
def test_deck_text_with_port_without_level_fails(kit, specs, thresholds, side):
    ports = kit.subcircuit(ISOBUFSRC_4).ports
    case = make_stage(specs, thresholds, driver=(ISOBUFSRC_4, "SLEEP"), receiver=(ISOBUFSRC_4, "A"),
                      driver_ports=ports, receiver_ports=ports)
    case = dataclasses.replace(case, **{side: dataclasses.replace(getattr(case, side), sides=((),))})

    with pytest.raises(CharacteriseError, match="has no level"):
        stage.deck_text(case, 2 * NS)


# ---------------------------------------------------------------------------
# Two-stage reference
# ---------------------------------------------------------------------------

SLEW            = 0.0531329   # third slew of the driver's index
HOLD            = 1 * NS
AGREEMENT       = 0.005
AGREEMENT_FLOOR = 0.2 * PS


def stimulus_window():
    """Ramp, lead, middle and stop of the stage deck's straight ramp, in s.

    The hold runs from the 50 % crossing, half a ramp in, and the falling edge starts at the middle.
    """
    ramp = SLEW * NS / (0.8 - 0.2)
    lead = max(0.1 * ramp, 1 * PS)
    middle = lead + max(ramp + lead, ramp / 2 + HOLD)
    return ramp, lead, middle, middle + (middle - lead)


def two_stage_deck(kit, driver_netlist, receiver_netlist):
    ramp, lead, middle, stop = stimulus_window()
    step = stop / ngspice.STEPS_PER_WINDOW
    supplies = {"KAPWR": VDD, "VPWR": VDD, "VPB": VDD, "VGND": 0, "VNB": 0}
    driver_nets = {"A": "in", "X": "pin"} | {name: name for name in supplies}
    receiver_nets = {"A": "pin", "Y": "load"} | {name: name for name in supplies}
    driver_ports = " ".join(driver_nets[port] for port in kit.subcircuit(CLKBUF_2).ports)
    receiver_ports = " ".join(receiver_nets[port] for port in kit.subcircuit(CLKINV_8).ports)

    return "\n".join([
        f"* two-stage reference of {CLKINV_8} A driven by {CLKBUF_2} A",
        *kit.model_lines("tt"),
        f".include {driver_netlist}",
        f".include {receiver_netlist}",
        ".temp 25",
        *(f"Vsupply_{name} {name} 0 {level}" for name, level in supplies.items()),
        f"Vstimulus in 0 pwl(0 0 {lead:.9e} 0 {lead + ramp:.9e} {VDD} {middle:.9e} {VDD} {middle + ramp:.9e} 0)",
        f"Xdriver {driver_ports} {CLKBUF_2}",
        f"Xreceiver {receiver_ports} {CLKINV_8}",
        f"Cload load 0 {LOAD_PF * 1e-12:.9e}",
        f".tran {step:.9e} {stop:.9e} 0 {step:.9e}",
        f".meas tran delay_rise TRIG v(in) VAL={VDD / 2} RISE=1 TARG v(pin) VAL={VDD / 2} RISE=1",
        f".meas tran delay_fall TRIG v(in) VAL={VDD / 2} FALL=1 TARG v(pin) VAL={VDD / 2} FALL=1",
        ".end",
    ]) + "\n"


@pytest.mark.ngspice
def test_real_pin_delay_against_two_stage_deck(kit, specs, thresholds, tmp_path, monkeypatch):
    driver_netlist = tmp_path / "driver.spice"
    receiver_netlist = tmp_path / "receiver.spice"
    driver_netlist.write_text(kit.subcircuit(CLKBUF_2).text)
    receiver_netlist.write_text(kit.subcircuit(CLKINV_8).text)

    log = ngspice.run(two_stage_deck(kit, driver_netlist, receiver_netlist), tmp_path / "reference", "reference")
    reference = ngspice.measured_values(log, ["delay_rise", "delay_fall"])

    case = make_stage(specs, thresholds, receiver_ports=kit.subcircuit(CLKINV_8).ports, load=LOAD_PF,
                      driver_ports=kit.subcircuit(CLKBUF_2).ports, slew=SLEW, cap_rise=CAP_RISE,
                      cap_fall=CAP_FALL, hold=HOLD, models=kit.model_lines("tt"),
                      netlists=(str(driver_netlist), str(receiver_netlist)), name="stage_clkinvkapwr_8_A")

    # simulate_stage needs the run folder that a pool worker would have
    monkeypatch.setattr(characterise.ngspice, "_worker_folder", tmp_path / "run")
    edges = {edge["edge"]: edge for edge in stage.simulate_stage(case)}

    # a doubled hold would change the time step, and the comparison with it
    stop = stimulus_window()[3]
    step = stop / ngspice.STEPS_PER_WINDOW
    assert f"tran {step:.9e} {stop:.9e} 0 {step:.9e}" in (tmp_path / "run" / f"{case.name}.sp").read_text()
    for name in ("rise", "fall"):
        product, expected = edges[name]["real_delay"], reference[f"delay_{name}"]
        print(f"\npin {name}: simulate_stage {product / PS:.3f} ps, .meas {expected / PS:.3f} ps, "
              f"capacitor {edges[name]['capacitor_delay'] / PS:.3f} ps")
        assert abs(product - expected) <= max(AGREEMENT * abs(expected), AGREEMENT_FLOOR)


@pytest.mark.ngspice
def test_charge_over_swing_misses_where_the_edge_charge_passes(kit, specs, thresholds, tmp_path, monkeypatch):
    characteriser = Characteriser("tt_025C_1v80", [CLKBUF_2, CLKINV_8], SUPPLIES, kit=kit, build=tmp_path, jobs=1)
    characteriser.use_ramp()
    characteriser.write_netlists()
    arc = arc_of(specs, CLKINV_8, "A")
    entry = ArcTables(arc, *kit.index_grids(CLKINV_8)[("A", "Y")])
    slew, load = entry.capacitance_point

    # simulate_row and simulate_stage need the run folder that a pool worker would have
    monkeypatch.setattr(characterise.ngspice, "_worker_folder", tmp_path / "run")
    point = characterise.simulate_row(characteriser._row(arc, 0, slew, [load], [(2 * NS, 2 * NS)], 0))[0]

    case = make_stage(specs, thresholds, receiver_ports=kit.subcircuit(CLKINV_8).ports, load=load,
                      driver_ports=kit.subcircuit(CLKBUF_2).ports, slew=SLEW, hold=HOLD,
                      models=characteriser.models,
                      netlists=(characteriser.netlist(CLKBUF_2), characteriser.netlist(CLKINV_8)))
    written = {edge["edge"]: edge for edge in stage.simulate_stage(
        dataclasses.replace(case, cap_rise=point["cap_rise"], cap_fall=point["cap_fall"], name="written"))}
    swing = {edge["edge"]: edge for edge in stage.simulate_stage(
        dataclasses.replace(case, cap_rise=point["swing_cap_rise"], cap_fall=point["swing_cap_fall"], name="swing"))}

    for name in ("rise", "fall"):
        print(f"\npin {name}: real {written[name]['real_delay'] / PS:.2f} ps, edge charge "
              f"{written[name]['capacitor_delay'] / PS:.2f} ps ({100 * written[name]['share']:.0f} % of the bound), "
              f"charge over swing {swing[name]['capacitor_delay'] / PS:.2f} ps "
              f"({100 * swing[name]['share']:.0f} % of the bound)")
        assert written[name]["passed"]
    assert not swing["fall"]["passed"]


# ---------------------------------------------------------------------------
# Into a latch's enable
# ---------------------------------------------------------------------------

LATCH = PREFIX + "lpflow_inputisolatch_1"


def enable_stage(kit, specs, thresholds, driver=(CLKBUF_2, "A")):
    arc = next(arc for arc in characterise.delay_arcs(specs[LATCH]) if arc.sequenced)
    ramp = characterise.edges.ramp("tt_025C_1v80", thresholds)
    case = make_stage(specs, thresholds, driver=driver, driver_ports=kit.subcircuit(driver[0]).ports,
                      receiver_ports=kit.subcircuit(LATCH).ports, data_pin="D", data_edge=ramp, data_slew=0.01,
                      settle=0.3 * NS)
    return dataclasses.replace(case, receiver=arc)


@pytest.mark.parametrize("driver, first", [((CLKBUF_2, "A"), False), ((ISOBUFSRC_4, "SLEEP"), True)])
def test_enable_stage_starts_from_the_open_latch(kit, specs, thresholds, driver, first):
    case = enable_stage(kit, specs, thresholds, driver)
    assert case.first_rising is first

    lines = stage.deck_text(case, STAGE_HOLD).splitlines()
    start = float(next(line for line in lines if line.startswith("Vin IN 0")).split("pwl(")[1].split()[1])
    assert start == (0.0 if first else VDD)

    # D low at the start, and up a settling time before the second input edge starts at 4 ns
    data = next(line for line in lines if line.startswith("Vdata R_D 0 pwl("))
    points = [float(word) for word in data.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(VDD)
    assert times[-1] == pytest.approx(4 * NS - 0.3 * NS)
    assert f"Xreceiver R_D PIN VGND VNB VPB VPWR LOAD {LATCH}" in lines


def test_measure_stage_into_the_enable(kit, specs, thresholds):
    case = enable_stage(kit, specs, thresholds)

    # input high, then down at 1 to 2 ns and up at 4 to 5 ns; Q moves only at the opening
    data = {"time": TIME, "v(in)": pwl([(0, VDD), (1, VDD), (2, 0), (4, 0), (5, VDD), (7.9, VDD)]),
            "v(pin)": swing(VDD, *PIN), "v(crise)": swing(VDD, *PIN), "v(cfall)": swing(VDD, *PIN),
            "v(load)": pwl([(0, 0), (4.8, 0), (5.3, VDD), (7.9, VDD)])}
    edges = stage.measure_stage(data, case, STAGE_HOLD)

    assert [edge["edge"] for edge in edges] == ["fall", "rise"]
    assert edges[0]["path_delay"] is None and edges[0]["receiver_delay"] is None
    assert edges[1]["path_delay"] / NS == pytest.approx(5.05 - 4.5)
    assert edges[1]["receiver_delay"] / NS == pytest.approx(5.05 - 4.7)


@pytest.mark.parametrize("reverse", [False, True])
def test_closing_edges_have_no_path_and_are_judged_by_capacitance(reverse):
    closing = record(LATCH, "SLEEP_B", "fall", 0.5) | dict.fromkeys(stage.PATH_KEYS)
    opening = record(LATCH, "SLEEP_B", "rise", 0.2) | {"path_error": 0.04, "receiver_error": 0.01}
    other = record(CLKINV_8, "A", "rise", 0.3) | {"path_error": -0.06, "receiver_error": -0.02}
    rows = [closing, opening, other][::-1 if reverse else 1]

    assert stage.paths(rows) == [row for row in rows if row is not closing]
    assert stage.worst_path(rows) is other
    assert stage.worst_path(rows, "receiver_error") is other
    assert stage.worst_by_pin(rows, "path_error")[(LATCH, "SLEEP_B")] is opening
    assert stage.missed_cells(rows) == []
    assert stage.missed_cells([{**closing, "share": 1.2, "passed": False}]) == [LATCH]
