# ---------------------------------------------------------------------------
# test_device_sessions.py    device tables against ngspice itself
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ucpathage import devices, ngspice
from ucpathage.devices import Geometry, Grid, Segment

pytestmark = pytest.mark.ngspice

NFET = Geometry("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
PFET = Geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)

# a small grid around the biases these tests visit
SMALL = Grid(vds=(Segment(0.0, 0.02, 4), Segment(0.025, 0.5, 19)),
             vgs=(Segment(-0.5, 1.0, 60),),
             vbs=(Segment(-0.5, 0.2, 28),))

# (ps, Vg, Vd, Vb) in device polarity with the source at 0; two legs run at Vds < 0
PATH = [
    (0,   0.0,  0.0,   0.0),
    (100, 0.9,  0.0,   0.0),
    (200, 0.9,  0.45, -0.3),
    (300, 0.2,  0.45, -0.3),
    (400, 0.2, -0.3,  -0.4),
    (500, 0.6, -0.3,  -0.4),
    (600, -0.4, 0.3,   0.1),
    (700, 0.0,  0.0,   0.0),
]

# charge agreement along the path, as a share of each terminal's charge swing
PATH_SHARE = 0.02


@pytest.fixture(scope="module")
def tables(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sessions")
    built = {}
    for geometry in (NFET, PFET):
        session = devices.Session(geometry, 25.0, SMALL, kit.model_lines("tt"))
        path, cached = devices.build(session, folder / "cache", folder / "run")
        assert not cached
        built[geometry] = devices.load(path)
    return built


def device_lines(kit, geometry):
    return [f"* second simulation of {geometry.name}", *kit.model_lines("tt"), ".temp 25",
            f"Xdevice d g 0 b {geometry.model} w={geometry.width_um:g} l={geometry.length_um:g}"]


# ---------------------------------------------------------------------------
# Swept charges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("geometry", [NFET, PFET], ids=["nfet", "pfet"])
def test_terminal_charges_sum_to_zero(tables, geometry):
    arrays = tables[geometry].arrays
    total = sum(arrays[name] for name in devices.CHARGES)
    scale = np.max(np.abs(arrays["qg"]))
    assert scale > 1e-16

    # wrdata writes nine significant digits
    assert np.max(np.abs(total)) < 1e-7 * scale


def test_second_build_comes_from_the_cache(kit, tables, tmp_path):
    session = devices.Session(NFET, 25.0, SMALL, kit.model_lines("tt"))
    cache = tmp_path / "cache"
    first, cached = devices.build(session, cache, tmp_path / "run")
    assert not cached
    again, cached = devices.build(session, cache, tmp_path / "run")
    assert cached and again == first


def test_broken_entry_is_an_error(kit, tmp_path):
    session = devices.Session(NFET, 25.0, SMALL, kit.model_lines("tt"))
    entry = devices.entry_path(tmp_path / "cache", session.deck)
    entry.parent.mkdir(parents=True)
    entry.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(devices.DeviceError, match="does not load"):
        devices.build(session, tmp_path / "cache", tmp_path / "run")


# ---------------------------------------------------------------------------
# Exchange of drain and source
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("geometry", [NFET, PFET], ids=["nfet", "pfet"])
def test_exchange_against_operating_point(kit, tables, tmp_path, geometry):
    """A device with its drain below its source, run in ngspice from a deck written here."""
    vgs, vds, vbs = 0.55, -0.27, -0.33
    sign = geometry.polarity
    lines = device_lines(kit, geometry) + [
        f"Vd d 0 {sign * vds}", f"Vg g 0 {sign * vgs}", f"Vb b 0 {sign * vbs}",
        ".control", "op", "let drain = -i(vd)", "let bulk = -i(vb)", "print drain bulk", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", tmp_path, "exchange")
    values = ngspice.measured_values(log, ["drain", "bulk"])
    drain = sign * values["drain"]
    bulk = sign * values["bulk"]

    table = tables[geometry].evaluate(vgs, vds, vbs)
    assert drain < 0
    assert abs(table["id"][0][0] - drain) <= max(0.01 * abs(drain), 1e-12)
    assert abs(table["ib"][0][0] - bulk) <= max(0.01 * abs(bulk), 1e-12)


# ---------------------------------------------------------------------------
# Charges in a transient
# ---------------------------------------------------------------------------

def path_deck(kit, geometry):
    sign = geometry.polarity
    source = {terminal: " ".join(f"{row[0]}p {sign * row[column]:.4f}" for row in PATH)
              for column, terminal in ((1, "g"), (2, "d"), (3, "b"))}
    lines = device_lines(kit, geometry) + [
        f"Vg g 0 pwl({source['g']})", f"Vd d 0 pwl({source['d']})", f"Vb b 0 pwl({source['b']})",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 0.05p {PATH[-1][0]}p 0 0.05p",
        "wrdata path.txt v(g) v(d) v(b) i(vg) i(vd) i(vb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("geometry", [NFET, PFET], ids=["nfet", "pfet"])
def test_charges_along_a_transient(kit, tables, tmp_path, geometry):
    """Each terminal's current less the table's DC current integrates to the table's charge.

    The gate and bulk carry no channel current, so their check does not lean on the
    current table. Two legs of the path run with the drain below the source.
    """
    ngspice.run(path_deck(kit, geometry), tmp_path, "path", ("path.txt",))
    data = ngspice.read_table(tmp_path / "path.txt")
    sign = geometry.polarity
    time = data["time"]
    vg, vd, vb = (sign * data[f"v({n})"] for n in "gdb")
    into = {n: -sign * data[f"i(v{n})"] for n in "gdb"}

    table = tables[geometry].evaluate(vg, vd, vb)
    dc = {"g": 0.0, "d": table["id"][0], "b": table["ib"][0]}
    charge = {"g": table["qg"][0], "d": table["qd"][0], "b": table["qb"][0]}
    marks = [int(np.argmin(np.abs(time - t * 1e-12))) for t, *_ in PATH]

    for terminal in "gdb":
        displacement = into[terminal] - dc[terminal]
        integral = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(time) * (displacement[1:] + displacement[:-1]))])
        simulated = integral[marks]
        tabulated = charge[terminal][marks] - charge[terminal][0]
        swing = np.ptp(tabulated)
        assert swing > 1e-16, terminal
        print(f"{geometry.name} {terminal}: {np.max(np.abs(simulated - tabulated)) / swing:.4f} of a "
              f"{swing * 1e15:.3f} fC swing")
        assert np.max(np.abs(simulated - tabulated)) < PATH_SHARE * swing, terminal


def test_path_check_sees_a_missing_overlap(kit, tables, tmp_path):
    """The same comparison without the overlap charge misses by far, so the check has teeth."""
    geometry = NFET
    ngspice.run(path_deck(kit, geometry), tmp_path, "path", ("path.txt",))
    data = ngspice.read_table(tmp_path / "path.txt")
    time = data["time"]
    vg, vd = data["v(g)"], data["v(d)"]
    current = -data["i(vg)"]
    integral = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(time) * (current[1:] + current[:-1]))])

    table = tables[geometry]
    with_overlap = table.evaluate(vg, vd, data["v(b)"])["qg"][0]
    overlap = devices.curve_value(table.curves["overlap"], vg) + devices.curve_value(table.curves["overlap"], vg - vd)
    without = with_overlap - overlap
    marks = [int(np.argmin(np.abs(time - t * 1e-12))) for t, *_ in PATH]
    swing = np.ptp(with_overlap[marks])
    miss = np.max(np.abs(integral[marks] - (without[marks] - without[0])))
    print(f"{geometry.name} g without overlap: {miss / swing:.3f} of a {swing * 1e15:.3f} fC swing")
    assert miss > 5 * PATH_SHARE * swing
