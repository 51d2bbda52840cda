# ---------------------------------------------------------------------------
# test_solver.py    transient solver against exact answers and ngspice
# ---------------------------------------------------------------------------

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, PREFIX, SUPPLIES, data_already_final
from ucpathage import characterise, devices, edges, ngspice, solver, unseen
from ucpathage.characterise import EDGES, CharacteriseError, Corner, Row, combinational_arcs, delay_arcs, share_of_bound
from ucpathage.devices import Geometry
from ucpathage.kit import KitError, netlist_text
from ucpathage.solver import Circuit, Pwl, Solver, SolverError

# the shared cache, so that a table built here serves ucpathage tables too
CACHE = Path(__file__).resolve().parents[1] / "build" / "cache" / "devices"
INVERTER = PREFIX + "lpflow_clkinvkapwr_8"
LATCH = PREFIX + "lpflow_inputisolatch_1"
NFET = Geometry("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
PFET = Geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
TEMPERATURE = 25.0

# DR-3 draws, sigma 55.4 mV on each of the eight NMOS
MISMATCH_SIGMA = 0.0554
MISMATCH_SEED = 20261219


# ---------------------------------------------------------------------------
# Linear circuits
# ---------------------------------------------------------------------------

def ramp_response(time, ramp, tau):
    """Exact output of an RC low-pass driven by a 0 to 1 V ramp of length ramp starting at 0."""
    during = (time - tau * (1 - np.exp(-time / tau))) / ramp
    end = (ramp - tau * (1 - np.exp(-ramp / tau))) / ramp
    after = 1 - (1 - end) * np.exp(-(time - ramp) / tau)
    return np.where(time <= 0, 0.0, np.where(time <= ramp, during, after))


def low_pass(start, ramp, tau):
    """A 1 kOhm resistor into a capacitor, driven by a 0 to 1 V ramp."""
    circuit = Circuit()
    circuit.source("in", Pwl((0.0, start, start + ramp), (0.0, 0.0, 1.0)))
    circuit.resistor("in", "out", 1e3)
    circuit.capacitor("out", "0", tau / 1e3)
    return circuit


def test_rc_step_against_exact_exponential():
    start, ramp, tau = 1e-9, 10e-12, 1e-9
    circuit = low_pass(start, ramp, tau)

    times, voltages, _ = Solver(circuit, None).transient(8e-9, 2e-11)
    out = voltages[0, :, circuit.names.index("out")]
    exact = ramp_response(times - start, ramp, tau)
    assert np.max(np.abs(out - exact)) < 1e-3
    assert out[-1] == pytest.approx(1 - np.exp(-7e-9 / tau) * 1.0, abs=2e-3)


def test_step_restarts_small_after_a_source_corner():
    """A fast edge after a long flat lead, where the largest step is many time constants."""
    start, ramp, tau = 10e-9, 100e-12, 20e-12
    circuit = low_pass(start, ramp, tau)

    times, voltages, _ = Solver(circuit, None).transient(start + 1e-9, 1e-9)
    out = voltages[0, :, circuit.names.index("out")]
    after = times > start
    assert np.sum(after & (times < start + ramp)) >= 3
    exact = ramp_response(times[after] - start, ramp, tau)
    assert np.max(np.abs(out[after] - exact)) < 1e-2


def test_truncation_bound_unmet_within_the_step_cuts_raises(monkeypatch):
    circuit = low_pass(10e-9, 100e-12, 20e-12)
    monkeypatch.setattr(solver, "STEP_CUTS", 0)
    with pytest.raises(SolverError, match="truncation error"):
        Solver(circuit, None).transient(10e-9 + 1e-9, 1e-9)


def test_capacitor_divider_conserves_charge():
    """Trapezoidal steps on charges keep C1 (Vin - Vx) = C2 Vx at every time point."""
    first, second = 3e-15, 7e-15
    circuit = Circuit()
    circuit.source("in", Pwl((0.0, 1e-10, 3e-10, 5e-10), (0.0, 0.0, 1.2, 0.3)))
    circuit.capacitor("in", "x", first)
    circuit.capacitor("x", "0", second)

    # a node of capacitors alone has no operating point, so bleed it; 10 s of time constant
    circuit.resistor("x", "0", 1e15)

    times, voltages, currents = Solver(circuit, None).transient(6e-10, 1e-11)
    vin = voltages[0, :, circuit.names.index("in")]
    vx = voltages[0, :, circuit.names.index("x")]
    assert np.max(np.abs(first * (vin - vx) - second * vx)) < 1e-6 * first
    assert vx[-1] == pytest.approx(0.3 * first / (first + second), rel=1e-6, abs=0)

    # charge delivered by the source equals the charge on the series pair
    source = list(Solver(circuit, None).fixed).index(circuit.names.index("in"))
    delivered = -np.sum(0.5 * np.diff(times) * (currents[0, 1:, source] + currents[0, :-1, source]))
    assert delivered == pytest.approx(0.3 * first * second / (first + second), rel=1e-6, abs=0)


def test_newton_limit_just_past_its_count():
    circuit = Circuit()
    circuit.source("in", Pwl.constant(1.0))
    circuit.resistor("in", "x", 2e3)
    circuit.resistor("x", "0", 1e3)

    # a linear circuit needs one update and one check
    voltages = Solver(circuit, None, newton_limit=2).operating_point()
    assert voltages[0, circuit.names.index("x")] == pytest.approx(1 / 3, rel=1e-9, abs=0)
    with pytest.raises(SolverError, match="operating point not found"):
        Solver(circuit, None, newton_limit=1).operating_point()


def test_bad_circuits_fail():
    circuit = Circuit()
    with pytest.raises(SolverError):
        circuit.capacitor("a", "0", 0.0)
    with pytest.raises(SolverError):
        circuit.resistor("a", "0", -1.0)
    circuit.source("a", Pwl.constant(1.0))
    with pytest.raises(SolverError, match="two sources"):
        circuit.source("a", Pwl.constant(2.0))
    with pytest.raises(SolverError, match="no free node"):
        Solver(circuit, None)
    with pytest.raises(SolverError):
        Pwl((0.0, 2.0, 1.0), (0.0, 1.0, 0.0))
    with pytest.raises(SolverError):
        solver.source_level("VVPWR VPWR 0 one")
    with pytest.raises(SolverError):
        solver.source_level("VVPWR VPWR VGND 1.8")


# ---------------------------------------------------------------------------
# Cells on the tables
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tables(kit, tmp_path_factory):
    grid = devices.Grid.standard(devices.vmax_of(SUPPLIES))
    models = kit.model_lines("tt")
    run = tmp_path_factory.mktemp("tables")
    sessions = [devices.Session(geometry, TEMPERATURE, grid, models) for geometry in (NFET, PFET)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda pair: devices.build(pair[1], CACHE, run / str(pair[0])), enumerate(sessions)))
    device_set = devices.load_set([NFET, PFET], TEMPERATURE, models, CACHE, grid)
    index = {(g.model, g.width_um, g.length_um): n for n, g in enumerate([NFET, PFET])}
    return device_set, index


def inverter_row(kit, specs, thresholds, netlist, vdd, slew, load):
    header = kit.header()
    arc = combinational_arcs(specs[INVERTER])[0]
    corner = Corner.parse(f"tt_025C_{int(vdd)}v{round(vdd * 100) % 100:02d}")
    return Row(arc, 0, slew, [load], [(2e-9, 2e-9)], corner, str(netlist), kit.subcircuit(INVERTER).ports,
               kit.model_lines("tt"), thresholds, "inverter", header.time_scale, header.capacitance_scale)


def solver_edge(kit, row, tables, rising, hold, shifts=None, batch=1):
    """Figures of one input edge of each batch member, none of them unsettled."""
    device_set, index = tables
    waveforms, _ = solver.arc_waveforms(row, rising, hold, kit, device_set, index, shifts=shifts, batch=batch)
    results = [characterise.measure_edge(waveform, row, rising, hold) for waveform in waveforms]
    assert all(result is not None for result in results), "solver output not settled"
    return results


def compare(kit, row, tables, shifts=None, worker=None):
    characterise.ngspice.start_worker(worker)
    _, holds = characterise.settle_row(row, retries=16)

    # Both engines run at the unseen points' margin over ngspice's settled holds. Each edge now
    # has its own hold, and a solver edge slower than ngspice's would not settle in it.
    pair = tuple(unseen.HOLD_MARGIN * hold for hold in holds[0])
    reference = characterise.simulate_row(dataclasses.replace(row, holds=[pair]), retries=0)[0]
    result = {}
    for rising, hold in zip(EDGES, pair):
        result |= solver_edge(kit, row, tables, rising, hold, shifts)[0]
    return {name: (reference[name], result[name], share_of_bound(result[name] - reference[name], reference[name]))
            for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}


@pytest.mark.ngspice
def test_inverter_against_ngspice(kit, specs, thresholds, tables, tmp_path):
    netlist = tmp_path / "inverter.spice"
    netlist.write_text(kit.subcircuit(INVERTER).text)
    row = inverter_row(kit, specs, thresholds, netlist, 1.8, 0.1, 0.01)

    figures = compare(kit, row, tables, worker=tmp_path)
    for name, (reference, found, share) in figures.items():
        print(f"{name}: ngspice {reference * 1e12:.2f} ps, solver {found * 1e12:.2f} ps, {100 * share:.1f} %")
        assert share <= 1.0, name


@pytest.mark.ngspice
def test_eight_parallel_nmos_with_unequal_shifts(kit, specs, thresholds, tables, tmp_path):
    """Design review DR-3: each pull-down NMOS keeps its own draw, at 0.60 V."""
    subcircuit = kit.subcircuit(INVERTER)
    nmos = [device.name for device in subcircuit.transistors if device.is_nmos]
    assert len(nmos) == 8
    draws = np.random.default_rng(MISMATCH_SEED).normal(0.0, MISMATCH_SIGMA, len(nmos))
    shifts = dict(zip(nmos, draws))
    assert len({round(value, 6) for value in draws}) == 8

    netlist = tmp_path / "shifted.spice"
    netlist.write_text(netlist_text(subcircuit, shifts))
    row = inverter_row(kit, specs, thresholds, netlist, 0.6, 0.1, 0.01)
    figures = compare(kit, row, tables, shifts=shifts, worker=tmp_path)
    for name, (reference, found, share) in figures.items():
        print(f"{name}: ngspice {reference * 1e9:.4f} ns, solver {found * 1e9:.4f} ns, {100 * share:.1f} %")
        assert share <= 1.0, name

    # one merged device at the mean shift, the error that DR-3 names
    mean = {name: float(np.mean(draws)) for name in nmos}
    merged = compare(kit, row, tables, shifts=mean, worker=tmp_path)
    assert merged["delay_fall"][2] > 1.0


def test_parallel_devices_merge_only_with_equal_shifts():
    first = solver.Transistor("X1", (1, 2, 0, 0), 0, 1, 1.0, 0.01)
    flipped = solver.Transistor("X2", (0, 2, 1, 0), 0, 1, 1.0, 0.01)
    other = solver.Transistor("X3", (1, 2, 0, 0), 0, 1, 1.0, 0.02)
    groups = solver.merged([first, flipped, other], batch=1)
    assert [group.multiplier for group in groups] == [2.0, 1.0]

    batch = solver.merged([solver.Transistor("X1", (1, 2, 0, 0), 0, 1, 1.0, np.array([0.0, 0.01])),
                           solver.Transistor("X2", (1, 2, 0, 0), 0, 1, 1.0, np.array([0.0, 0.02]))], batch=2)
    assert len(batch) == 2


@pytest.mark.parametrize("geometry, polarity", [(NFET, 1), (PFET, -1)], ids=["nmos", "pmos"])
def test_shifted_device_reads_its_table_at_the_lowered_gate_voltage(tables, geometry, polarity):
    device_set, index = tables
    table = index[(geometry.model, geometry.width_um, geometry.length_um)]

    # 0.6 V of gate drive and 0.9 V across the channel in the device's own polarity, the drain free
    source = 0.0 if polarity > 0 else 1.8
    circuit = Circuit()
    circuit.source("g", Pwl.constant(source + polarity * 0.6))
    circuit.source("s", Pwl.constant(source))
    circuit.transistor("X1", "d", "g", "s", "s", table, polarity, shift=np.array([0.0, 0.03]))
    voltages = np.zeros((2, len(circuit.names)))
    voltages[:, circuit.names.index("g")] = source + polarity * 0.6
    voltages[:, circuit.names.index("s")] = source
    voltages[:, circuit.names.index("d")] = source + polarity * 0.9
    current, _, _, _ = Solver(circuit, device_set, batch=2).stamps(voltages)
    drain = current[:, circuit.names.index("d")]

    # the drain current in the device's own polarity, read from the table by hand at Vgs less the shift
    for member, gate_drive in enumerate((0.6, 0.57)):
        expected = device_set.evaluate(np.array([table]), gate_drive, 0.9, 0.0)["id"][0][0]
        assert polarity * drain[member] == pytest.approx(expected, rel=1e-12, abs=0)

    # a positive shift takes current away, from an NMOS and a PMOS alike
    assert polarity * drain[1] < 0.9 * polarity * drain[0]
    if polarity > 0:
        assert drain[1] < drain[0]


def test_shift_on_a_device_that_the_netlist_does_not_hold_fails(kit):
    circuit = Circuit()
    nets = kit.subcircuit(INVERTER).ports
    geometries = {(d.model, d.width_um, d.length_um): 0 for d in kit.subcircuit(INVERTER).transistors}
    with pytest.raises(SolverError, match="shift on X99, which the netlist does not hold"):
        solver.add_subcircuit(circuit, kit.subcircuit(INVERTER), nets, geometries, shifts={"X1": 0.01, "X99": 0.02})


def test_device_without_table_fails(kit):
    circuit = Circuit()
    nets = kit.subcircuit(INVERTER).ports
    with pytest.raises(SolverError, match="no table"):
        solver.add_subcircuit(circuit, kit.subcircuit(INVERTER), nets, {})
    with pytest.raises(SolverError, match="ports"):
        solver.add_subcircuit(circuit, kit.subcircuit(INVERTER), nets[:-1], {})


def test_missing_table_fails(kit, tmp_path):
    grid = devices.Grid.standard(devices.vmax_of(SUPPLIES))
    with pytest.raises(devices.DeviceError, match="no table"):
        devices.load_set([NFET], 77.0, kit.model_lines("tt"), tmp_path, grid)


def test_shifted_netlist_of_unknown_device_fails(kit):
    with pytest.raises(KitError, match="no transistor"):
        netlist_text(kit.subcircuit(INVERTER), {"X99": 0.01})


@pytest.mark.ngspice
def test_batch_members_match_separate_runs(kit, specs, thresholds, tables, tmp_path):
    netlist = tmp_path / "inverter.spice"
    netlist.write_text(kit.subcircuit(INVERTER).text)
    row = inverter_row(kit, specs, thresholds, netlist, 1.8, 0.1, 0.01)
    nmos = [d.name for d in kit.subcircuit(INVERTER).transistors if d.is_nmos]
    shifts = {name: np.array([0.0, 0.03]) for name in nmos}

    for rising in EDGES:
        delay = f"delay_{characterise.output_edge(row.arc, rising)}"
        fresh, together = solver_edge(kit, row, tables, rising, 1e-9, shifts, batch=2)
        [alone] = solver_edge(kit, row, tables, rising, 1e-9, {n: 0.03 for n in nmos})
        assert together[delay] == pytest.approx(alone[delay], rel=2e-3, abs=0), delay

        # the NMOS pull the output down, so only the falling output slows with their shift
        if delay == "delay_fall":
            assert together[delay] > fresh[delay]


# ---------------------------------------------------------------------------
# Latch runs
# ---------------------------------------------------------------------------

def test_enable_edges_in_series_sum_inside_their_overlap(thresholds):
    """An opening that starts before the closing has ended, a runt, summed as ngspice sums the series sources."""
    vdd, span = 1.8, 100e-12
    ramp = edges.ramp("tt_025C_1v80", thresholds)
    full = span / (thresholds["slew_upper_rise"] - thresholds["slew_lower_rise"])
    close, opening, reclose = 1e-9, 1.05e-9, 5e-9
    enable = solver.in_series([solver.edge_source(ramp, False, close, span, vdd, 0.0),
                               solver.edge_source(ramp, True, opening, span, 0.0, vdd),
                               solver.edge_source(ramp, False, reclose, span, vdd, 0.0)], -vdd)

    # both edges are straight, the closing 60 % and the opening 30 % of the way at 1.1 ns
    at = 1.1e-9
    closing_part = vdd * (1 - (at - close) / full)
    opening_part = vdd * (at - opening) / full
    assert closing_part == pytest.approx(0.72, rel=1e-9, abs=0)
    assert opening_part == pytest.approx(0.54, rel=1e-9, abs=0)
    reclose_part, offset = vdd, -vdd
    assert enable.at(at) == pytest.approx(closing_part + opening_part + reclose_part + offset, rel=1e-12, abs=0)

    for time, level in ((0.0, vdd), (0.9e-9, vdd), (2e-9, vdd), (6e-9, 0.0)):
        assert enable.at(time) == pytest.approx(level, rel=0, abs=1e-15), time
    corners = sorted({0.0} | {start + full * level for start in (close, opening, reclose) for level in ramp.levels})
    assert enable.corners == pytest.approx(corners, rel=1e-12, abs=0)


@pytest.fixture(scope="module")
def latch_tables(kit, tmp_path_factory):
    """The latch's seven geometries at 25 C, built into the shared cache where missing."""
    grid = devices.Grid.standard(devices.vmax_of(SUPPLIES))
    models = kit.model_lines("tt")
    geometries = devices.geometries(kit, [LATCH])
    run = tmp_path_factory.mktemp("latch_tables")
    sessions = [devices.Session(geometry, TEMPERATURE, grid, models) for geometry in geometries]
    with ThreadPoolExecutor(max_workers=4) as pool:
        list(pool.map(lambda pair: devices.build(pair[1], CACHE, run / str(pair[0])), enumerate(sessions)))
    device_set = devices.load_set(geometries, TEMPERATURE, models, CACHE, grid)
    return device_set, {(g.model, g.width_um, g.length_um): n for n, g in enumerate(geometries)}


def opening_row(kit, specs, thresholds, folder, slew=0.05, load=0.002, settle=0.3e-9):
    """The latch's SLEEP_B row at tt_025C_1v80 on its merged netlist, with the header's ramp on both pins."""
    header = kit.header()
    arc = next(arc for arc in delay_arcs(specs[LATCH]) if arc.sequenced)
    subcircuit = kit.subcircuit(LATCH)
    netlist = ngspice.cell_netlist(Path(folder) / "latch.spice", subcircuit)
    return Row(arc, 0, slew, [load], [(1e-9, 1e-9)], Corner.parse("tt_025C_1v80"), netlist, subcircuit.ports,
               kit.model_lines("tt"), thresholds, "latch", header.time_scale, header.capacitance_scale,
               data_pin="D", settle=settle)


@pytest.mark.ngspice
def test_latch_point_against_ngspice(latch_tables, tmp_path):
    """The list's SLEEP_B point at 1.80 V and 25 C, as ucpathage unseen runs it."""
    [point] = [p for p in unseen.load_points(CASES / "unseen_points.toml")
               if p.cell == LATCH and p.related == "SLEEP_B" and p.supply == 1.80 and p.temperature == TEMPERATURE]
    ngspice.start_worker(tmp_path)
    [record] = unseen.run_group(unseen.Group(point), CACHE, SUPPLIES)

    assert not record.get("failure"), record.get("failure")
    assert "fresh_only" not in record
    for name, entry in record["errors"].items():
        print(f"{name}: ngspice {entry['ngspice'] * 1e12:.2f} ps, solver {entry['solver'] * 1e12:.2f} ps, "
              f"{100 * entry['share']:.1f} %")
        assert entry["share"] <= 1.0, name


@pytest.mark.ngspice
def test_latch_run_whose_state_is_not_set_fails_as_in_ngspice(kit, specs, thresholds, latch_tables, tmp_path,
                                                              monkeypatch):
    """D already at its final value, so Q starts where it should end, in both engines alike."""
    row = opening_row(kit, specs, thresholds, tmp_path)
    data_already_final(monkeypatch)
    ngspice.start_worker(tmp_path)
    with pytest.raises(CharacteriseError) as from_ngspice:
        characterise.settle_row(row, retries=0)

    device_set, index = latch_tables
    waveforms, _ = solver.opening_waveforms(row, True, 1e-9, kit, device_set, index)
    with pytest.raises(CharacteriseError) as from_solver:
        characterise.measure_opening(waveforms[0], row, True, 1e-9)

    assert "Q is at 1.800 V at the start, not at 0 V" in str(from_ngspice.value)
    assert str(from_solver.value) == str(from_ngspice.value)
