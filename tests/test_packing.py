# ---------------------------------------------------------------------------
# test_packing.py    rows of several slews in one ngspice deck
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from conftest import PREFIX
from ucpathage import characterise, ngspice
from ucpathage.characterise import Corner, Row, combinational_arcs

CLKINV_8 = PREFIX + "lpflow_clkinvkapwr_8"
SLEWS = (0.6, 0.0316)        # ns, the second far faster, so that a ramp left from the first would show
LOAD = 0.0197                # pF
FIRST_HOLD = 2e-9            # s


@pytest.mark.ngspice
def test_packed_deck_agrees_with_a_deck_a_row(kit, tmp_path):
    header = kit.header()
    arc = combinational_arcs(characterise.load_cells()[CLKINV_8])[0]
    subcircuit = kit.subcircuit(CLKINV_8)
    netlist = ngspice.cell_netlist(tmp_path / f"{CLKINV_8}.spice", subcircuit)
    rows = [Row(arc, 0, slew, [LOAD], [(FIRST_HOLD, FIRST_HOLD)], Corner.parse("tt_025C_1v80"), netlist,
                subcircuit.ports, kit.model_lines("tt"), header.thresholds(), f"row{number}", header.time_scale,
                header.capacitance_scale) for number, slew in enumerate(SLEWS)]
    ngspice.start_worker(tmp_path / "run")

    settled = characterise.settle_rows(rows)
    packed = [results[0] for results, _ in settled]
    alone = [characterise.simulate_row(dataclasses.replace(row, holds=holds), retries=0)[0]
             for row, (_, holds) in zip(rows, settled)]

    for together, apart in zip(packed, alone):
        for quantity in characterise.QUANTITIES:
            assert together[quantity] == pytest.approx(apart[quantity], rel=1e-6, abs=0), quantity
    assert packed[0]["delay_fall"] > 1.5 * packed[1]["delay_fall"]
