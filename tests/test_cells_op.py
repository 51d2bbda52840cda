# ---------------------------------------------------------------------------
# test_cells_op.py    one ngspice operating point of each cell
# ---------------------------------------------------------------------------

import pytest

from conftest import PREFIX
from ucpathage import ngspice
from ucpathage.kit import GROUND_PINS, SUPPLY_PINS

VDD = 1.8
RAIL_SHARE = 0.1

# input levels and the output level that the cell's function gives for them
STATES = {
    "lpflow_inputiso1p_1":    [({"A": 0, "SLEEP": 0}, 0),     ({"A": 0, "SLEEP": 1}, 1)],
    "lpflow_isobufsrc_4":     [({"A": 1, "SLEEP": 0}, 1),     ({"A": 1, "SLEEP": 1}, 0)],
    "lpflow_isobufsrc_16":    [({"A": 1, "SLEEP": 0}, 1),     ({"A": 1, "SLEEP": 1}, 0)],
    "lpflow_clkbufkapwr_2":   [({"A": 1}, 1),                 ({"A": 0}, 0)],
    "lpflow_clkinvkapwr_8":   [({"A": 0}, 1),                 ({"A": 1}, 0)],
    "lpflow_inputisolatch_1": [({"D": 1, "SLEEP_B": 1}, 1),   ({"D": 0, "SLEEP_B": 1}, 0)],
}

# the latch's X2 is special_nfet_01v8 at W = 0.36 um (design review DR-1)
SPECIAL_DEVICE = "@m.xstate0.x2.msky130_fd_pr__special_nfet_01v8[w]"


def test_states_cover_every_cell(specs):
    assert {PREFIX + name for name in STATES} == set(specs)


def test_cells_name_kit_ports(kit, specs):
    for name, spec in specs.items():
        described = {pin["name"] for pin in spec["pin"]} | {pg["name"] for pg in spec["pg_pin"]}
        assert described == set(kit.subcircuit(name).ports), name


def operating_point_deck(kit, cell, output):
    subcircuit = kit.subcircuit(cell)
    lines = [f"* ucpathage operating point of {cell}", *kit.model_lines("tt"), subcircuit.text, ".temp 25"]
    for port in subcircuit.ports:
        if port in SUPPLY_PINS:
            lines.append(f"V{port} {port} 0 {VDD}")
        elif port in GROUND_PINS:
            lines.append(f"V{port} {port} 0 0")

    for number, (levels, _) in enumerate(STATES[cell.removeprefix(PREFIX)]):
        nets = []
        for port in subcircuit.ports:
            if port in SUPPLY_PINS or port in GROUND_PINS:
                nets.append(port)
            elif port == output:
                nets.append(f"out{number}")
            else:
                nets.append(f"{port}_{number}")
                lines.append(f"V{port}_{number} {port}_{number} 0 {VDD * levels[port]}")
        lines.append(f"Xstate{number} {' '.join(nets)} {cell}")

    lines += [".control", "op"]
    for number in range(len(STATES[cell.removeprefix(PREFIX)])):
        lines += [f"let out{number} = v(out{number})", f"print out{number}"]
    if "inputisolatch" in cell:
        lines += [f"let special_w = {SPECIAL_DEVICE}", "print special_w"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("name", sorted(STATES))
def test_operating_point(kit, specs, tmp_path, name):
    cell = PREFIX + name
    spec = specs[cell]
    output = next(pin["name"] for pin in spec["pin"] if pin["direction"] == "output")
    states = STATES[name]

    log = ngspice.run(operating_point_deck(kit, cell, output), tmp_path, name)

    names = [f"out{number}" for number in range(len(states))]
    if "inputisolatch" in cell:
        names.append("special_w")
    values = ngspice.measured_values(log, names)
    for number, (levels, level) in enumerate(states):
        rail = VDD * level
        assert abs(values[f"out{number}"] - rail) <= RAIL_SHARE * VDD, (levels, values[f"out{number}"])
    if "inputisolatch" in cell:
        assert values["special_w"] == pytest.approx(0.36e-6, rel=1e-9, abs=0)
