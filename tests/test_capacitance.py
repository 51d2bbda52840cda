# ---------------------------------------------------------------------------
# test_capacitance.py    charge over swing against a quasi-static sweep
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import PREFIX, SUPPLIES
from ucpathage import characterise, ngspice
from ucpathage.characterise import Characteriser, combinational_arcs

CELL = PREFIX + "lpflow_clkinvkapwr_8"
HOLD = 2e-9
FREQUENCY = 1e6
PITCH = 0.005
AGREEMENT = 0.10
COARSE_AGREEMENT = 0.005


def quasi_static_deck(row):
    vdd = row.corner.vdd
    nets, supplies = characterise.port_nets(row)

    steps = round(vdd / PITCH)
    return "\n".join([
        f"* ucpathage quasi-static input capacitance of {row.arc.cell}",
        *row.models,
        f".include {row.netlist}",
        f".temp {row.corner.temp}",
        *supplies,
        "Vin IN 0 dc 0 ac 1",
        f"Xcell {' '.join(nets)} {row.arc.cell}",
        f"Cload OUT 0 {row.loads[0] * row.cap_scale:.9e}",
        ".control",
        "let step = 0",
        f"while step <= {steps}",
        f"  let level = step * {PITCH}",
        "  alter vin dc = $&level",
        f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"  let cap = -imag(i(vin)) / (2 * pi * {FREQUENCY:g})",
        "  echo quasistatic $&level $&cap",
        "  destroy",
        "  let step = step + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.ngspice
def test_input_capacitance_against_quasi_static(kit, tmp_path, monkeypatch):
    characteriser = Characteriser("tt_025C_1v80", [CELL], SUPPLIES, kit=kit, build=tmp_path, jobs=1)
    characteriser.use_ramp()
    characteriser.write_netlists()
    arc = combinational_arcs(characteriser.specs[CELL])[0]
    slews, loads = kit.index_grids(CELL)[(arc.related, arc.pin)]
    row = characteriser._row(arc, 0, slews[len(slews) // 2], [loads[0]], [(HOLD, HOLD)], 0)

    # simulate_row needs the run folder that a pool worker would have
    monkeypatch.setattr(characterise.ngspice, "_worker_folder", tmp_path / "run")
    point = characterise.simulate_row(row)[0]

    log = ngspice.run(quasi_static_deck(row), tmp_path / "quasistatic", "quasistatic")
    sweep = np.array([[float(word) for word in line.split()[1:]]
                      for line in log.splitlines() if line.startswith("quasistatic")])
    level, capacitance = sweep[:, 0], sweep[:, 1]
    vdd = row.corner.vdd
    assert len(level) == round(vdd / PITCH) + 1
    assert level[-1] == pytest.approx(vdd)

    quasi_static = np.trapezoid(capacitance, level) / vdd
    coarse = np.trapezoid(capacitance[::2], level[::2]) / vdd
    print(f"\n{CELL} A: charge over swing {point['swing_cap_rise'] / 1e-15:.3f} fF rising and "
          f"{point['swing_cap_fall'] / 1e-15:.3f} fF falling, quasi-static {quasi_static / 1e-15:.3f} fF")

    # half the points must give the same integral, or the Miller peak is not resolved
    assert coarse == pytest.approx(quasi_static, rel=COARSE_AGREEMENT, abs=0)
    assert point["swing_cap_rise"] == pytest.approx(quasi_static, rel=AGREEMENT, abs=0)
    assert point["swing_cap_fall"] == pytest.approx(quasi_static, rel=AGREEMENT, abs=0)
