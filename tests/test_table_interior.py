# ---------------------------------------------------------------------------
# test_table_interior.py    committed samples against ngspice inside a cell
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from conftest import PREFIX, ROOT, sample_edge, sample_table
from ucpathage import characterise, ngspice
from ucpathage.characterise import Corner, Row, combinational_arcs
from ucpathage.unseen import REFERENCE_STEPS

CLKBUF_2 = PREFIX + "lpflow_clkbufkapwr_2"

# Design review DR-14: inside a table cell whose edge midpoints passed the refinement, at
# 154,379 ns and 0.198946 pF, the committed sample once missed ngspice by 3.95 %.
INTERIOR_POINTS = [
    ("lib/tt_n40C_0v60.lib", "tt_n40C_0v60", CLKBUF_2, "A", "X", "fall_transition", "slew_fall",
     154379.0, 0.198946),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("sample, corner, cell, related, pin, group, quantity, slew, load", INTERIOR_POINTS)
def test_sample_inside_a_cell_within_the_refinement_limit(kit, tmp_path, sample, corner, cell, related, pin,
                                                          group, quantity, slew, load):
    slews, loads, values = sample_table(ROOT / sample, cell, related, pin, group)
    table = characterise.bilinear(slews, loads, values, slew, load)

    header = kit.header()
    arc = next(a for a in combinational_arcs(characterise.load_cells()[cell]) if a.related == related)
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(kit.subcircuit(cell).text)
    # the sample's own input edge, as signoff reads it from the Liberty
    edge = sample_edge(ROOT / sample, cell, related, corner)
    ramp = characterise.ramp_seconds(slew, header.thresholds(), header.time_scale)
    row = Row(arc, 0, slew, [load], [(ramp, ramp)], Corner.parse(corner), str(netlist), kit.subcircuit(cell).ports,
              kit.model_lines("tt"), header.thresholds(), "interior", header.time_scale, header.capacitance_scale,
              edge=edge)
    ngspice.start_worker(tmp_path / "run")
    _, holds = characterise.settle_row(row, retries=24)
    fine = dataclasses.replace(row, holds=holds, steps=REFERENCE_STEPS)
    simulated = characterise.simulate_row(fine, retries=0)[0][quantity] / header.time_scale

    miss = abs(table - simulated) / simulated
    print(f"{cell} {group} at {slew:g} ns and {load:g} pF: table {table:.6g} ns, ngspice {simulated:.6g} ns, "
          f"{100 * miss:.2f} %")
    assert miss <= characterise.REFINE_LIMIT
