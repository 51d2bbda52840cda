# ---------------------------------------------------------------------------
# test_merge.py    parallel transistors as one instance with m
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from conftest import PREFIX, ROOT, sample_table
from ucpathage import characterise, ngspice
from ucpathage.characterise import Corner, Row, combinational_arcs
from ucpathage.kit import Kit, KitError, netlist_text, parallel_groups, parse_subcircuits

CELLS = [PREFIX + name for name in ("lpflow_inputiso1p_1", "lpflow_isobufsrc_4", "lpflow_isobufsrc_16",
                                    "lpflow_clkbufkapwr_2", "lpflow_clkinvkapwr_8")]
LOW_SAMPLE = "lib/tt_n40C_0v60.lib"

# X0 and X1 are one device with drain and source exchanged; each other one differs from X0 in one way
PARALLEL = """\
.subckt parallel A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y A VGND VPB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def parallel_cell():
    return parse_subcircuits(PARALLEL, "parallel.spice")["parallel"]


def names(groups):
    return [[device.name for device in group] for group in groups]


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

def test_devices_differing_in_one_way_stay_apart():
    assert names(parallel_groups(parallel_cell().transistors)) == [["X0", "X1", "X5"], ["X2"], ["X3"], ["X4"],
                                                                   ["X6"]]


def test_device_differing_only_in_shift_stays_apart():
    groups = parallel_groups(parallel_cell().transistors, {"X5": 0.01})
    assert names(groups)[0] == ["X0", "X1"]
    assert ["X5"] in names(groups)


def test_equal_shifts_merge():
    groups = parallel_groups(parallel_cell().transistors, {"X0": 0.01, "X1": 0.01, "X5": 0.01})
    assert names(groups)[0] == ["X0", "X1", "X5"]


def test_unequal_shifts_stay_apart_in_both_orders():
    for shifts in ({"X0": 0.01, "X1": 0.02}, {"X0": 0.02, "X1": 0.01}):
        groups = names(parallel_groups(parallel_cell().transistors, shifts))
        assert ["X0"] in groups and ["X1", "X5"] not in groups and ["X0", "X1", "X5"] not in groups


def test_zero_shift_does_not_join_an_unshifted_device():
    groups = names(parallel_groups(parallel_cell().transistors, {"X5": 0.0}))
    assert groups[0] == ["X0", "X1"] and ["X5"] in groups


@pytest.mark.parametrize("cell, instances", [
    ("lpflow_isobufsrc_16", 6),
    ("lpflow_clkinvkapwr_8", 2),
    ("lpflow_isobufsrc_4", 6),
    ("lpflow_clkbufkapwr_2", 4),
    ("lpflow_inputiso1p_1", 6),
])
def test_kit_cells_merge_to_their_groups(kit, cell, instances):
    subcircuit = kit.subcircuit(PREFIX + cell)
    groups = parallel_groups(subcircuit.transistors)
    assert len(groups) == instances
    assert sum(len(group) for group in groups) == len(subcircuit.transistors)


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

def test_merged_text_of_the_inverter(kit):
    text = netlist_text(kit.subcircuit(PREFIX + "lpflow_clkinvkapwr_8"), merge=True)
    assert text.splitlines()[1:] == [
        "X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=12",
        "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8",
        ".ends sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
    ]


def test_equal_shifts_share_one_gate_source(kit):
    subcircuit = kit.subcircuit(PREFIX + "lpflow_clkinvkapwr_8")
    shifts = {device.name: 0.0264 for device in subcircuit.transistors if device.is_nmos}
    lines = netlist_text(subcircuit, shifts, merge=True).splitlines()
    assert lines[2:4] == ["Vshift_X1 A X1_gate dc 0.0264",
                          "X1 VGND X1_gate Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8"]
    assert sum(line.startswith("Vshift_") for line in lines) == 1


def test_unmerged_text_keeps_every_transistor(kit):
    subcircuit = kit.subcircuit(PREFIX + "lpflow_clkinvkapwr_8")
    text = netlist_text(subcircuit)
    assert sum(line.startswith("X") for line in text.splitlines()) == 20
    assert " m=" not in text


@pytest.mark.parametrize("line", [
    "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=2",
    "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1",
    "X1 VGND A Y sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
    "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u",
])
def test_unparsed_transistor_line_fails_with_its_number(line):
    text = PARALLEL.replace("X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u", line)
    with pytest.raises(KitError, match=r"parallel\.spice:3: "):
        parse_subcircuits(text, "parallel.spice")


# ---------------------------------------------------------------------------
# Second simulation of the merge in ngspice
# ---------------------------------------------------------------------------

def sample_index(cell, related, pin):
    """The middle slew and load of one arc's index in the committed low-supply sample."""
    slews, loads, _ = sample_table(ROOT / LOW_SAMPLE, cell, related, pin, "cell_rise")
    return slews[len(slews) // 2], loads[len(loads) // 2]


def row_point(kit, cell, corner_name, tmp_path, merge):
    header = kit.header()
    arc = combinational_arcs(characterise.load_cells()[cell])[0]
    if corner_name == "tt_025C_1v80":
        slews, loads = kit.index_grids(cell)[(arc.related, arc.pin)]
        slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    else:
        slew, load = sample_index(cell, arc.related, arc.pin)
    subcircuit = kit.subcircuit(cell)
    netlist = tmp_path / ("merged" if merge else "kit") / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text(subcircuit, merge=merge))

    # eight input ramps are a first hold of the right order at both supplies
    ramp = characterise.ramp_seconds(slew, header.thresholds(), header.time_scale)
    return Row(arc, 0, slew, [load], [(8 * ramp, 8 * ramp)], Corner.parse(corner_name), str(netlist),
               subcircuit.ports, kit.model_lines("tt"), header.thresholds(), "merged" if merge else "kit",
               header.time_scale, header.capacitance_scale)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_n40C_0v60"])
@pytest.mark.parametrize("cell", CELLS)
def test_merged_deck_agrees_with_the_kit_netlist(kit, tmp_path, cell, corner):
    ngspice.start_worker(tmp_path / "run")
    results, holds = characterise.settle_row(row_point(kit, cell, corner, tmp_path, merge=True), retries=24)
    unmerged = dataclasses.replace(row_point(kit, cell, corner, tmp_path, merge=False), holds=holds)

    ours = results[0]
    theirs = characterise.simulate_row(unmerged, retries=0)[0]

    differences = {quantity: ours[quantity] / theirs[quantity] - 1 for quantity in characterise.QUANTITIES}
    print(f"{cell} at {corner}: " + ", ".join(f"{name} {100 * value:+.5f} %" for name, value in differences.items()))
    for quantity in characterise.QUANTITIES:
        assert ours[quantity] == pytest.approx(theirs[quantity], rel=5e-4, abs=0), quantity
