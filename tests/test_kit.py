# ---------------------------------------------------------------------------
# test_kit.py    kit netlists, model sections and Liberty header
# ---------------------------------------------------------------------------

import re

import pytest

from conftest import PREFIX
from ucpathage import kit as kitmodule
from ucpathage.kit import Kit, KitError, spice_number

GOOD_CELL = """\
.subckt good_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def write_netlist(root, text):
    path = root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def write_models(root, text):
    path = root / "libs.tech" / "combined" / "sky130.lib.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def test_small_netlist_parses(tmp_path):
    write_netlist(tmp_path, GOOD_CELL)
    cell = Kit(root=tmp_path).subcircuit("good_inv")

    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(d.width_um, d.length_um) for d in cell.transistors] == [(0.42, 0.15), (1.0, 0.15)]


GARBLED = {
    "device_without_w": GOOD_CELL.replace(" w=420000u", ""),
    "subckt_without_ends": GOOD_CELL.replace(".ends\n", ""),
    "stray_ends": GOOD_CELL + ".ends\n",
    "garbled_width": GOOD_CELL.replace("w=420000u", "w=0.42.0u"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, case):
    write_netlist(tmp_path, GARBLED[case])
    with pytest.raises(KitError):
        Kit(root=tmp_path).subcircuit("good_inv")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KitError):
        Kit(root=tmp_path).subcircuit(PREFIX + "lpflow_isobufsrc_4")


def test_cell_not_in_netlist_fails(tmp_path):
    write_netlist(tmp_path, GOOD_CELL)
    with pytest.raises(KitError):
        Kit(root=tmp_path).subcircuit(PREFIX + "lpflow_isobufsrc_4")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError):
        Kit(root=tmp_path / "absent")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError):
        Kit("nokit")


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("token, value", [
    ("420000u", 0.42),
    ("1e+06u",  1.0),
    ("0.5p",    0.5e-12),
    ("150000U", 0.15),
])
def test_spice_number(token, value):
    assert spice_number(token) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("token", ["", "w", "u420", "0.42.0u"])
def test_garbled_spice_number_fails(token):
    with pytest.raises(KitError):
        spice_number(token)


# ---------------------------------------------------------------------------
# Model sections
# ---------------------------------------------------------------------------

def test_model_section_reads_includes(tmp_path):
    (tmp_path / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "libs.tech" / "combined" / "fet_ff.spice").write_text("* models\n")
    path = write_models(tmp_path, ".lib ff\n.param corner_factor=1\n.include fet_ff.spice\n.endl ff\n")

    lines = Kit(root=tmp_path).model_lines("ff")

    assert lines == (".param corner_factor=1", f".include {path.parent / 'fet_ff.spice'}")


def test_missing_process_section_fails(tmp_path):
    (tmp_path / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "libs.tech" / "combined" / "fet_ff.spice").write_text("* models\n")
    write_models(tmp_path, ".lib ff\n.include fet_ff.spice\n.endl ff\n")

    with pytest.raises(KitError):
        Kit(root=tmp_path).model_lines("tt")


def test_section_with_missing_include_fails(tmp_path):
    write_models(tmp_path, ".lib tt\n.include fet_tt.spice\n.endl tt\n")
    with pytest.raises(KitError):
        Kit(root=tmp_path).model_lines("tt")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(KitError):
        Kit(root=tmp_path).model_lines("tt")


# ---------------------------------------------------------------------------
# Real kit
# ---------------------------------------------------------------------------

def test_isobufsrc_4_devices(kit):
    cell = kit.subcircuit(PREFIX + "lpflow_isobufsrc_4")
    nmos = [d for d in cell.transistors if d.is_nmos]
    pmos = [d for d in cell.transistors if not d.is_nmos]

    assert len(cell.transistors) == 18
    assert {d.width_um for d in nmos} == {0.65}
    assert {d.width_um for d in pmos} == {1.0}
    assert {d.length_um for d in cell.transistors} == {0.15}
    assert cell.ports == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_isobufsrc_4_index_grids(kit):
    grids = kit.index_grids(PREFIX + "lpflow_isobufsrc_4")

    assert set(grids) == {("A", "X"), ("SLEEP", "X")}
    for slews, loads in grids.values():
        assert (len(slews), len(loads)) == (7, 7)
        assert slews == sorted(slews) and loads == sorted(loads)


def test_latch_constraint_grids(kit):
    grids = kit.constraint_grids(PREFIX + "lpflow_inputisolatch_1")

    assert set(grids) == {("setup_falling", "D", "SLEEP_B"), ("hold_falling", "D", "SLEEP_B"),
                          ("min_pulse_width", "SLEEP_B", "SLEEP_B")}
    (enable_slews, data_slews), degrade = grids[("setup_falling", "D", "SLEEP_B")]
    assert len(enable_slews) == len(data_slews) == 3 and degrade == 10.0
    assert len(grids[("min_pulse_width", "SLEEP_B", "SLEEP_B")][0]) == 1


def test_constraint_grids_of_a_cell_without_constraints_fail(kit):
    with pytest.raises(kitmodule.KitError, match="has no constraint table"):
        kit.constraint_grids(PREFIX + "lpflow_isobufsrc_4")


def test_kit_header_thresholds(kit, thresholds):
    assert kit.header().thresholds() == thresholds


# ---------------------------------------------------------------------------
# Liberty header
# ---------------------------------------------------------------------------

REQUIRED = kitmodule.HEADER_ATTRIBUTES + ("capacitive_load_unit", "driver_waveform_name")


def test_header_case_parses(cases):
    header = kitmodule.parse_header((cases / "liberty_header.lib").read_text(), "liberty_header.lib")

    assert header.attributes["delay_model"] == "table_lookup"
    assert header.attributes["leakage_power_unit"] == "1pW"
    value, unit = header.capacitive_load_unit
    assert (float(value), unit) == (1.0, "ff")
    assert header.driver_waveform_name == "ramp"
    assert header.delay_template_prefix == "del_1"
    assert header.time_scale == 1e-9
    assert header.capacitance_scale == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert header.thresholds() == pytest.approx({
        "input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
        "slew_lower_rise": 0.3, "slew_upper_rise": 0.7, "slew_lower_fall": 0.3, "slew_upper_fall": 0.7,
        "derate": 0.4,
    })


@pytest.mark.parametrize("name", REQUIRED)
def test_header_without_attribute_fails(cases, name):
    lines = (cases / "liberty_header.lib").read_text().splitlines(keepends=True)
    pattern = re.compile(rf"^\s*{name}\s*[:(]")
    kept = [line for line in lines if not pattern.match(line)]
    assert len(kept) == len(lines) - 1

    with pytest.raises(KitError):
        kitmodule.parse_header("".join(kept), "liberty_header.lib")
