# ---------------------------------------------------------------------------
# test_liberty.py    hand-built tables written and read back
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import PREFIX
from ucpathage import latch, liberty
from ucpathage.characterise import ArcTables, combinational_arcs, delay_arcs

NS = 1e-9
PS = 1e-12
FF = 1e-15
ISOBUFSRC_4 = PREFIX + "lpflow_isobufsrc_4"
CLKINVKAPWR_8 = PREFIX + "lpflow_clkinvkapwr_8"
CELLS = [ISOBUFSRC_4, CLKINVKAPWR_8]

SLEWS_NS = [0.05, 0.4]
LOADS_PF = [0.002, 0.01, 0.05]

# every arc gets its own offset, so a table written under the wrong arc shows
OFFSETS_PS = {"A": 0.0, "SLEEP": 7.0}


def point_values(related, slew, load, cell_offset):
    offset = (OFFSETS_PS[related] + cell_offset) * PS
    return {
        "delay_rise": offset + 100 * PS + 90 * PS * slew + 4000 * PS * load,
        "delay_fall": offset + 80 * PS + 70 * PS * slew + 3000 * PS * load,
        "slew_rise":  offset + 30 * PS + 120 * PS * slew + 6000 * PS * load,
        "slew_fall":  offset + 20 * PS + 110 * PS * slew + 5000 * PS * load,
        "cap_rise":   (2.0 + slew + 10 * load + cell_offset / 100) * FF,
        "cap_fall":   (2.5 + slew + 20 * load + cell_offset / 100) * FF,
    }


def hand_tables(specs):
    tables = {}
    for cell_offset, cell in enumerate(CELLS):
        for arc in combinational_arcs(specs[cell]):
            entry = ArcTables(arc, list(SLEWS_NS), list(LOADS_PF))
            entry.values = {(s, l): point_values(arc.related, s, l, 50 * cell_offset)
                            for s in SLEWS_NS for l in LOADS_PF}
            tables[arc.key] = entry
    return tables


def text(value):
    return str(value).strip().strip('"')


def pins_of(library, cell):
    group = next(g for g in library.get_groups("cell") if text(g.args[0]) == cell)
    return {text(pin.args[0]): pin for pin in group.get_groups("pin")}


@pytest.fixture(scope="module")
def written(kit, specs, tmp_path_factory):
    tables = hand_tables(specs)
    path = tmp_path_factory.mktemp("liberty") / "tt_025C_1v80.lib"
    liberty.write(path, "tt_025C_1v80", CELLS, specs, tables, kit.header(), kit, "pytest")
    return parse_liberty(path.read_text()), tables


# ---------------------------------------------------------------------------
# Library and cells
# ---------------------------------------------------------------------------

def test_library_header(written, kit):
    library, _ = written
    header = kit.header()

    assert text(library.args[0]) == "ucpathage_lpflow_tt_025C_1v80"
    assert text(library["time_unit"]) == header.attributes["time_unit"]
    assert float(library["slew_derate_from_library"]) == header.number("slew_derate_from_library")
    assert text(library["default_operating_conditions"]) == "tt_025C_1v80"
    assert sorted(text(g.args[0]) for g in library.get_groups("cell")) == sorted(CELLS)


@pytest.mark.parametrize("cell, power, pins", [
    (ISOBUFSRC_4,   "VPWR",  {"A": "input", "SLEEP": "input", "X": "output"}),
    (CLKINVKAPWR_8, "KAPWR", {"A": "input", "Y": "output"}),
])
def test_pins(written, specs, cell, power, pins):
    library, _ = written
    written_pins = pins_of(library, cell)

    assert {name: text(pin["direction"]) for name, pin in written_pins.items()} == pins
    for pin in written_pins.values():
        assert text(pin["related_power_pin"]) == power
        assert text(pin["related_ground_pin"]) == "VGND"
    output = next(name for name, direction in pins.items() if direction == "output")
    function = next(p["function"] for p in specs[cell]["pin"] if p["name"] == output)
    assert text(written_pins[output]["function"]) == function


@pytest.mark.parametrize("cell, pin, cell_offset", [
    (ISOBUFSRC_4,   "A",     0),
    (ISOBUFSRC_4,   "SLEEP", 0),
    (CLKINVKAPWR_8, "A",     50),
])
def test_input_capacitance_in_pf(written, cell, pin, cell_offset):
    library, _ = written
    group = pins_of(library, cell)[pin]

    # the middle of an index of two is its second point, and of three its second too
    expected = point_values(pin, SLEWS_NS[1], LOADS_PF[1], cell_offset)
    rise, fall = expected["cap_rise"] / 1e-12, expected["cap_fall"] / 1e-12

    assert float(group["rise_capacitance"]) == pytest.approx(rise, abs=1e-9)
    assert float(group["fall_capacitance"]) == pytest.approx(fall, abs=1e-9)
    assert float(group["capacitance"]) == pytest.approx((rise + fall) / 2, abs=1e-9)


# ---------------------------------------------------------------------------
# Timing groups
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, output, related, sense, cell_offset", [
    (ISOBUFSRC_4,   "X", "A",     "positive_unate", 0),
    (ISOBUFSRC_4,   "X", "SLEEP", "negative_unate", 0),
    (CLKINVKAPWR_8, "Y", "A",     "negative_unate", 50),
])
def test_timing_group(written, cell, output, related, sense, cell_offset):
    library, _ = written
    timings = {text(t["related_pin"]): t for t in pins_of(library, cell)[output].get_groups("timing")}
    timing = timings[related]

    assert text(timing["timing_sense"]) == sense
    assert text(timing["timing_type"]) == "combinational"
    for quantity, group in liberty.TABLE_GROUPS.items():
        table = timing.get_groups(group)
        assert len(table) == 1, group
        assert text(table[0].args[0]) == "del_1_2_3"
        assert np.asarray(table[0].get_array("index_1")).flatten().tolist() == SLEWS_NS
        assert np.asarray(table[0].get_array("index_2")).flatten().tolist() == LOADS_PF

        values = np.asarray(table[0].get_array("values"))
        expected = point_values(related, SLEWS_NS[1], LOADS_PF[2], cell_offset)[quantity] / NS
        assert values.shape == (2, 3)
        assert values[1][2] == pytest.approx(expected, abs=1e-9)


def test_cell_without_tables_fails(kit, specs, tmp_path):
    tables = {key: entry for key, entry in hand_tables(specs).items() if entry.arc.cell == ISOBUFSRC_4}
    with pytest.raises(liberty.LibertyError):
        liberty.write(tmp_path / "x.lib", "tt_025C_1v80", CELLS, specs, tables, kit.header(), kit, "pytest")


def test_tables_follow_header_time_unit(kit, specs, tmp_path):
    header = kit.header()
    picoseconds = dataclasses.replace(header, attributes={**header.attributes, "time_unit": "1ps"})
    tables = {key: entry for key, entry in hand_tables(specs).items() if entry.arc.cell == CLKINVKAPWR_8}
    path = liberty.write(tmp_path / "ps.lib", "tt_025C_1v80", [CLKINVKAPWR_8], specs, tables, picoseconds,
                         kit, "pytest")

    library = parse_liberty(path.read_text())
    timing = pins_of(library, CLKINVKAPWR_8)["Y"].get_groups("timing")[0]
    values = np.asarray(timing.get_groups("cell_rise")[0].get_array("values"))

    # a header in ps must get its delays in ps
    expected = point_values("A", SLEWS_NS[1], LOADS_PF[2], 50)["delay_rise"] / PS
    assert text(library["time_unit"]) == "1ps"
    assert values[1][2] == pytest.approx(expected, rel=1e-6)


# ---------------------------------------------------------------------------
# Latch
# ---------------------------------------------------------------------------

LATCH = PREFIX + "lpflow_inputisolatch_1"
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]


def latch_constraints():
    """Setup, hold and pulse width whose every entry differs, by kind, edge and both slews."""
    tables = {}
    for number, kind in enumerate(latch.KINDS):
        pin, data_slews = ("SLEEP_B", []) if kind == "pulse" else ("D", list(CONSTRAINT_SLEWS))
        entry = latch.ConstraintTables(LATCH, kind, pin, "SLEEP_B", list(CONSTRAINT_SLEWS), data_slews)
        for i, enable_slew in enumerate(CONSTRAINT_SLEWS):
            for j, data_slew in enumerate(data_slews or [None]):
                for rising in (True, False):
                    entry.values[(enable_slew, data_slew, rising)] = (
                        (100 * number + 10 * i + j + (0 if rising or kind == "pulse" else 0.5)) * PS)
        tables[f"{LATCH}/{kind}"] = entry
    return tables


@pytest.fixture(scope="module")
def written_latch(kit, specs, tmp_path_factory):
    tables = {}
    for arc in delay_arcs(specs[LATCH]):
        entry = ArcTables(arc, list(SLEWS_NS), list(LOADS_PF))
        entry.values = {(s, l): point_values("A", s, l, 0) for s in SLEWS_NS for l in LOADS_PF}
        tables[arc.key] = entry
    path = tmp_path_factory.mktemp("latch") / "tt_025C_1v80.lib"
    liberty.write(path, "tt_025C_1v80", [LATCH], specs, tables, kit.header(), kit, "pytest",
                  constraints=latch_constraints())
    return parse_liberty(path.read_text())


def test_latch_group_and_clock_pin(written_latch):
    cell = next(g for g in written_latch.get_groups("cell") if text(g.args[0]) == LATCH)
    group = cell.get_groups("latch")[0]
    assert [text(name) for name in group.args] == ["IQ", "IQ_N"]
    assert (text(group["data_in"]), text(group["enable"])) == ("D", "SLEEP_B")

    pins = pins_of(written_latch, LATCH)
    assert text(pins["SLEEP_B"]["clock"]) == "true" and text(pins["D"]["clock"]) == "false"
    assert text(pins["Q"]["function"]) == "IQ"
    types = {text(t["related_pin"]): (text(t["timing_type"]), text(t["timing_sense"]))
             for t in pins["Q"].get_groups("timing")}
    assert types == {"D": ("combinational", "positive_unate"), "SLEEP_B": ("rising_edge", "non_unate")}


@pytest.mark.parametrize("kind, number", [("hold", 1), ("setup", 0)])
@pytest.mark.parametrize("group, half", [("rise_constraint", 0.0), ("fall_constraint", 0.5)])
def test_setup_and_hold_tables_by_edge_and_both_slews(written_latch, kind, number, group, half):
    pin = pins_of(written_latch, LATCH)["D"]
    timing = next(t for t in pin.get_groups("timing") if text(t["timing_type"]) == f"{kind}_falling")
    assert text(timing["related_pin"]) == "SLEEP_B"
    table = timing.get_groups(group)[0]
    assert text(table.args[0]) == "vio_3_3_1"
    values = table.get_array("values").reshape(3, 3).astype(float)

    # rows by the enable's slew, columns by the data's, in ns
    expected = [(100 * number + 10 * i + j + half) * 1e-3 for i in range(3) for j in range(3)]
    assert values.flatten().tolist() == pytest.approx(expected, abs=1e-9)


def test_pulse_width_is_one_row_by_enable_slew(written_latch):
    pin = pins_of(written_latch, LATCH)["SLEEP_B"]
    timing = next(t for t in pin.get_groups("timing") if text(t["timing_type"]) == "min_pulse_width")
    assert not timing.get_groups("fall_constraint")
    table = timing.get_groups("rise_constraint")[0]
    assert text(table.args[0]) == "constraint_3_0_1"
    assert table.get_array("values").flatten().astype(float).tolist() == pytest.approx([0.2, 0.21, 0.22], abs=1e-9)


def test_constraint_templates_name_their_variables(written_latch):
    templates = {text(g.args[0]): g for g in written_latch.get_groups("lu_table_template")}
    assert text(templates["vio_3_3_1"]["variable_1"]) == "related_pin_transition"
    assert text(templates["vio_3_3_1"]["variable_2"]) == "constrained_pin_transition"
    assert text(templates["constraint_3_0_1"]["variable_1"]) == "related_pin_transition"
    assert templates["constraint_3_0_1"]["variable_2"] is None
