# ---------------------------------------------------------------------------
# test_devices.py    device grid, tables, cache entries and playback
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from ucpathage import devices
from ucpathage.devices import DeviceError, DeviceTable, Geometry, Grid, Segment
from ucpathage.interpolate import OutsideGrid

DEVICE_PREFIX = "sky130_fd_pr__"
NFET = Geometry(DEVICE_PREFIX + "nfet_01v8", 0.42, 0.15)
PFET = Geometry(DEVICE_PREFIX + "pfet_01v8_hvt", 1.0, 0.15)
TEMPERATURE = 27.0
STEP = 1e-6    # V of the finite differences

# the corner supplies' grid, 1.80 V plus a kick of 0.6 V at each rail
VMAX = 3.0

# five Vds nodes, the fewest a table takes
TINY = Grid(vds=(Segment(0.0, 0.02, 4),),
            vgs=(Segment(0.0, 0.6, 3),),
            vbs=(Segment(-0.4, 0.0, 2),))

# 5 mV then 25 mV along Vds, as the standard grid starts
SMALL = Grid(vds=(Segment(0.0, 0.02, 4), Segment(0.025, 0.3, 11)),
             vgs=(Segment(-0.2, 0.4, 12),),
             vbs=(Segment(-0.3, 0.0, 6),))


# ---------------------------------------------------------------------------
# Synthetic device
# ---------------------------------------------------------------------------

def smooth_device(vgs, vds, vbs):
    """A smooth analytic device in device polarity, its drain current bent on the Vt scale."""
    vt = devices.thermal_voltage(TEMPERATURE)
    offset = 1e-12 * (2 + vgs - vbs)
    channel = 1e-7 * -np.expm1(-vds / vt) * np.exp((vgs + 0.3 * vbs) / 0.1) + 1e-6 * vds
    qg = 1e-15 * (1.5 * vgs - 0.4 * vds - 0.2 * vbs)
    qd = 1e-15 * (-0.5 * vgs + 0.8 * vds + 0.1 * vbs)
    qs = 1e-15 * (-0.7 * vgs - 0.3 * vds + 0.15 * vbs)
    return {"id": offset + channel,
            "ib": -1e-11 * (1 + 2 * vds - vbs),
            "qg": qg, "qd": qd, "qs": qs, "qb": -(qg + qd + qs),
            "vdsat": 0.1 + 0.5 * vgs + 0.05 * vds - 0.1 * vbs}


def smooth_arrays(grid):
    vbs, vgs, vds = np.meshgrid(grid.nodes("vbs"), grid.nodes("vgs"), grid.nodes("vds"), indexing="ij")
    return smooth_device(vgs, vds, vbs)


def smooth_curves():
    volts = np.linspace(-2.3, 1.98, 41)
    diode = np.linspace(-6.0, 0.7, 1341)
    return {"overlap": (volts, 1e-16 * volts), "junction": (volts, 2e-16 * np.tanh(volts)),
            "diode": (diode, 1e-12 * diode + 1e-17 * np.expm1(diode / 0.0257))}


def smooth_table():
    axes = (SMALL.nodes("vbs"), SMALL.nodes("vgs"), SMALL.nodes("vds"))
    return DeviceTable(NFET, TEMPERATURE, axes, smooth_arrays(SMALL), smooth_curves())


def exact_diode(vbd):
    return devices.CURRENT_SCALE * np.sinh(1 + 6 * vbd + 4 * vbd**2)


def exact_device(vgs, vds, vbs):
    """A device whose tabulated forms are quadratic in each bias, which the tables reproduce exactly."""
    vt = devices.thermal_voltage(TEMPERATURE)
    junction = 1e-12 * (2 + vgs - vbs + vgs * vbs) - exact_diode(vbs) + exact_diode(vbs - vds)
    reduced = devices.CURRENT_SCALE * np.sinh(3 + 8 * vgs + 2 * vbs - 5 * vgs**2 + 4 * vds - 6 * vds**2 + vgs * vds)
    qg = 1e-15 * (1.5 * vgs - 0.4 * vds - 0.2 * vbs + 0.3 * vgs * vds)
    qd = 1e-15 * (-0.5 * vgs + 0.8 * vds + 0.1 * vbs - 0.2 * vds**2)
    qs = 1e-15 * (-0.7 * vgs - 0.3 * vds + 0.45 * vbs + 0.1 * vgs * vbs)
    return {"id": junction + reduced * -np.expm1(-vds / vt),
            "ib": devices.BULK_SCALE * np.sinh(1e-6 * (1 + 2 * vds - vbs + vgs * vds)),
            "qg": qg, "qd": qd, "qs": qs, "qb": -(qg + qd + qs),
            "vdsat": 0.1 + 0.5 * vgs + 0.05 * vds - 0.1 * vbs + 0.2 * vgs**2}


def exact_table():
    vbs, vgs, vds = np.meshgrid(SMALL.nodes("vbs"), SMALL.nodes("vgs"), SMALL.nodes("vds"), indexing="ij")
    diode = np.linspace(-0.7, 0.1, 33)
    curves = dict(smooth_curves(), diode=(diode, exact_diode(diode)))
    axes = (SMALL.nodes("vbs"), SMALL.nodes("vgs"), SMALL.nodes("vds"))
    return DeviceTable(NFET, TEMPERATURE, axes, exact_device(vgs, vds, vbs), curves)


def central_difference(function, point, axis):
    """Derivative of function(vgs, vds, vbs) along one argument."""
    above, below = list(point), list(point)
    above[axis] += STEP
    below[axis] -= STEP
    return (function(*above) - function(*below)) / (2 * STEP)


# ---------------------------------------------------------------------------
# Geometries
# ---------------------------------------------------------------------------

def test_geometries_of_the_six_cells(kit, specs):
    assert len(specs) == 6
    assert devices.geometries(kit, list(specs)) == [
        Geometry(DEVICE_PREFIX + "nfet_01v8",         0.42, 0.15),
        Geometry(DEVICE_PREFIX + "nfet_01v8",         0.65, 0.15),
        Geometry(DEVICE_PREFIX + "pfet_01v8_hvt",     0.42, 0.15),
        Geometry(DEVICE_PREFIX + "pfet_01v8_hvt",     0.55, 0.15),
        Geometry(DEVICE_PREFIX + "pfet_01v8_hvt",     0.64, 0.15),
        Geometry(DEVICE_PREFIX + "pfet_01v8_hvt",     1.0,  0.15),
        Geometry(DEVICE_PREFIX + "special_nfet_01v8", 0.36, 0.15),
    ]


@pytest.mark.parametrize("model, polarity", [
    (DEVICE_PREFIX + "nfet_01v8",          1),
    (DEVICE_PREFIX + "special_nfet_01v8",  1),
    (DEVICE_PREFIX + "pfet_01v8_hvt",     -1),
])
def test_polarity(model, polarity):
    assert Geometry(model, 0.42, 0.15).polarity == polarity


def test_polarity_of_neither_fails():
    with pytest.raises(DeviceError):
        Geometry("nokit_res", 1.0, 1.0).polarity


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

def test_standard_grid_vds_axis():
    vds = Grid.standard(VMAX).nodes("vds")

    assert vds[0] == 0.0
    np.testing.assert_allclose(vds[:6], [0.0, 0.005, 0.01, 0.015, 0.02, 0.025], rtol=0, atol=1e-12)

    fine = vds[(vds >= 0.025 - 1e-9) & (vds <= 1.0 + 1e-9)]
    assert fine[-1] == pytest.approx(1.0, abs=1e-12)
    np.testing.assert_allclose(np.diff(fine), 0.025, rtol=0, atol=1e-9)

    coarse = vds[vds >= 1.0 - 1e-9]
    assert len(coarse) > 2
    assert np.all(np.diff(coarse) <= devices.COARSE_STEP + 1e-9)
    assert coarse[-1] == pytest.approx(VMAX, abs=1e-12)


@pytest.mark.parametrize("name, low, high", [
    ("vds",  0.0,  3.0),
    ("vgs", -3.0,  3.0),
    ("vbs", -2.4,  0.7),
])
def test_standard_grid_axis(name, low, high):
    grid = Grid.standard(VMAX)
    nodes = grid.nodes(name)
    steps = np.diff(nodes)

    assert (nodes[0], nodes[-1]) == (pytest.approx(low, abs=1e-12), pytest.approx(high, abs=1e-12))

    # a node repeated at a segment join would show as a step near zero
    assert np.all(steps > 1e-3)
    assert np.all(steps <= devices.COARSE_STEP + 1e-9)
    inner = np.maximum(np.abs(nodes[:-1]), np.abs(nodes[1:])) <= 1.0 + 1e-9
    assert np.any(inner)
    assert np.all(steps[inner] <= 0.025 + 1e-9)
    grid.check()


def test_vmax_of_corner_supplies():
    assert devices.vmax_of([0.6, 0.75, 0.9, 1.8]) == VMAX


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------

def include_deck(path, temperature=TEMPERATURE):
    return devices.sweep_deck(NFET, temperature, TINY, (f".include {path}",))


def test_cache_key(tmp_path):
    models = tmp_path / "models.spice"
    models.write_bytes(b"* nokit models\n.param corner=1\n")
    deck = include_deck(models)
    key = devices.cache_key(deck)

    assert [Path(name) for name in devices.included_files(deck)] == [models.resolve()]
    assert devices.cache_key(include_deck(models)) == key
    assert devices.cache_key(deck + "* one more line\n") != key
    assert devices.cache_key(include_deck(models, TEMPERATURE + 1)) != key

    models.write_bytes(b"* nokit models\n.param corner=2\n")
    assert devices.cache_key(deck) != key


def test_cache_key_follows_nested_includes(tmp_path):
    inner = tmp_path / "corner" / "inner.spice"
    inner.parent.mkdir()
    inner.write_bytes(b"* nokit inner\n.param inner=1\n")
    outer = tmp_path / "outer.spice"
    outer.write_bytes(b'* nokit outer\n.include "corner/inner.spice"\n')
    deck = include_deck(outer)
    key = devices.cache_key(deck)

    assert devices.included_files(deck) == [outer.resolve(), inner.resolve()]
    inner.write_bytes(b"* nokit inner\n.param inner=2\n")
    assert devices.cache_key(deck) != key


def test_cache_key_of_missing_include_fails(tmp_path):
    with pytest.raises(DeviceError, match="cannot be read"):
        devices.cache_key(include_deck(tmp_path / "absent.spice"))


# ---------------------------------------------------------------------------
# Reading wrdata blocks
# ---------------------------------------------------------------------------

HEADER = " v-sweep          v(g)             i(vd)\n"
FIRST  = (" 0.000000000e+00  1.000000000e-01 -2.000000000e-06\n"
          " 5.000000000e-03  1.000000000e-01 -3.000000000e-06\n")
SECOND = (" 0.000000000e+00  2.000000000e-01 -4.000000000e-06\n"
          " 5.000000000e-03  2.000000000e-01 -5.000000000e-06\n")
BLOCKS = HEADER + FIRST + HEADER + SECOND


def write_blocks(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


def test_read_blocks(tmp_path):
    data = devices.read_blocks(write_blocks(tmp_path, BLOCKS), ["v-sweep", "i(vd)"])

    assert list(data) == ["v-sweep", "i(vd)"]
    np.testing.assert_array_equal(data["v-sweep"], [0.0, 0.005, 0.0, 0.005])
    np.testing.assert_array_equal(data["i(vd)"], [-2e-6, -3e-6, -4e-6, -5e-6])


@pytest.mark.parametrize("text, wanted, message", [
    (BLOCKS.replace("-3.000000000e-06", "-3.0000x0000e-06"), ["i(vd)"],  "garbled number"),
    (BLOCKS.replace(" -5.000000000e-06", ""),                ["i(vd)"],  "columns"),
    (HEADER + FIRST + HEADER.replace("i(vd)", "i(vb)") + SECOND, ["i(vd)"], "header differs"),
    (BLOCKS,                                                 ["i(vb)"],  r"no column i\(vb\)"),
    (FIRST + HEADER + SECOND,                                ["i(vd)"],  "before the first header"),
    ("",                                                     ["i(vd)"],  "no data"),
    (HEADER,                                                 ["i(vd)"],  "no data"),
    (BLOCKS.replace("-4.000000000e-06", "nan"),              ["i(vd)"],  "not finite"),
])
def test_bad_blocks_fail(tmp_path, text, wanted, message):
    with pytest.raises(DeviceError, match=message):
        devices.read_blocks(write_blocks(tmp_path, text), wanted)


# ---------------------------------------------------------------------------
# Assembly of the sweep
# ---------------------------------------------------------------------------

SCALES = {"id": 1e-9, "ib": 1e-12, "qg": 1e-15, "qd": 2e-15, "qs": 3e-15, "qb": 4e-15, "vdsat": 1e-3}


def node_codes(grid):
    """One distinct number per (vbs, vgs, vds) node."""
    k, j, i = np.indices(grid.shape)
    return 100 * k + 10 * j + i


def sweep_columns(geometry, grid):
    """Columns as read_blocks gives them, rows in a shuffled order."""
    vbs, vgs, vds = np.meshgrid(grid.nodes("vbs"), grid.nodes("vgs"), grid.nodes("vds"), indexing="ij")
    codes = node_codes(grid).ravel()
    order = np.random.default_rng(7).permutation(codes.size)
    polarity = geometry.polarity
    data = {"v-sweep": vds.ravel()[order],
            "v(g)": polarity * vgs.ravel()[order],
            "v(b)": polarity * vbs.ravel()[order],
            "i(vd)": -SCALES["id"] * codes[order],
            "i(vb)": -SCALES["ib"] * codes[order]}
    for name in devices.ASKED:
        data[f"@{geometry.instance}[{name}]"] = SCALES[name] * codes[order]
    return data


@pytest.mark.parametrize("geometry", [NFET, PFET], ids=["nfet", "pfet"])
def test_assemble(geometry):
    arrays = devices.assemble(sweep_columns(geometry, TINY), geometry, TINY, "sweep.log")
    codes = node_codes(TINY)

    assert set(arrays) == set(devices.SWEPT)
    for name in devices.SWEPT:
        np.testing.assert_array_equal(arrays[name], SCALES[name] * codes, err_msg=name)


def drop_row(data):
    return {name: values[1:] for name, values in data.items()}


def repeat_row(data):
    return {name: np.append(values, values[3]) for name, values in data.items()}


def shift_gate(data):
    data = dict(data)
    data["v(g)"] = data["v(g)"].copy()
    data["v(g)"][5] += 0.003
    return data


@pytest.mark.parametrize("geometry", [NFET, PFET], ids=["nfet", "pfet"])
@pytest.mark.parametrize("spoil, message", [
    (drop_row,   "1 grid nodes missing and 0 repeated; the session is partial"),
    (repeat_row, "0 grid nodes missing and 1 repeated; the session is partial"),
    (shift_gate, "vgs = .* is not a grid node"),
])
def test_assemble_of_bad_sweep_fails(geometry, spoil, message):
    data = spoil(sweep_columns(geometry, TINY))
    with pytest.raises(DeviceError, match=message):
        devices.assemble(data, geometry, TINY, "sweep.log")


# ---------------------------------------------------------------------------
# Cache entries
# ---------------------------------------------------------------------------

META = {"model": NFET.model, "width_um": NFET.width_um, "length_um": NFET.length_um,
        "temperature": TEMPERATURE, "process": "tt", "seconds": 12.5, "points": 1365,
        "format": devices.TABLE_FORMAT, "name": "nfet_01v8_w0p42_l0p15_27C"}


def saved_entry(folder):
    path = folder / "entry.npz"
    devices.save(path, SMALL, smooth_arrays(SMALL), smooth_curves(), META)
    return path


def test_entry_round_trip(tmp_path):
    path = saved_entry(tmp_path)
    table = devices.load(path)

    assert [entry.name for entry in tmp_path.iterdir()] == ["entry.npz"]
    assert table.geometry == NFET
    assert table.temperature == TEMPERATURE
    assert table.meta == META
    for axis, name in zip(table.axes, ("vbs", "vgs", "vds")):
        np.testing.assert_array_equal(axis.nodes, SMALL.nodes(name))
    for name, values in smooth_arrays(SMALL).items():
        np.testing.assert_array_equal(table.arrays[name], values, err_msg=name)
    for name, (volts, charge) in smooth_curves().items():
        np.testing.assert_array_equal(table.curves[name][0], volts)
        np.testing.assert_array_equal(table.curves[name][1], charge)


def test_truncated_entry_fails(tmp_path):
    path = saved_entry(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])

    with pytest.raises(DeviceError, match=re.escape(str(path))):
        devices.load(path)


def test_entry_of_random_bytes_fails(tmp_path):
    path = tmp_path / "entry.npz"
    path.write_bytes(np.random.default_rng(11).bytes(4096))

    with pytest.raises(DeviceError, match=re.escape(str(path))):
        devices.load(path)


# ---------------------------------------------------------------------------
# Zero-bias extrapolation
# ---------------------------------------------------------------------------

VT = 0.025693


@pytest.mark.parametrize("a, b, c", [
    (2e-8, 3e-7, -1e-6),
    (2e-8, 0.0,   0.0),
])
def test_zero_bias_weights(a, b, c):
    nodes = Grid.standard(VMAX).nodes("vds")
    v = nodes[1:4]
    current = a * -np.expm1(-v / VT) + b * v + c * v**2

    weights = devices.zero_bias_weights(nodes, VT)

    assert weights @ current == pytest.approx(a + b * VT, rel=1e-9, abs=0)


# ---------------------------------------------------------------------------
# Table lookup
# ---------------------------------------------------------------------------

def test_lookup_at_nodes():
    table = smooth_table()
    vbs, vgs, vds = np.meshgrid(SMALL.nodes("vbs"), SMALL.nodes("vgs"), SMALL.nodes("vds"), indexing="ij")

    found = table.lookup(vgs, vds, vbs)

    expected = smooth_arrays(SMALL)["id"]
    np.testing.assert_allclose(found["id"][0], expected, rtol=1e-9, atol=0)
    np.testing.assert_allclose(found["id"][0][:, :, 0], table.zero_bias, rtol=1e-9, atol=0)


@pytest.mark.parametrize("point", [
    (0.137, 0.0031, -0.071),
    (0.137, 0.0137, -0.071),
    (0.263, 0.187,  -0.213),
])
def test_lookup_gradient(point):
    assert_gradient_of_current(smooth_table().lookup, point)


def assert_gradient_of_current(read, point):
    current = lambda vgs, vds, vbs: float(read(vgs, vds, vbs)["id"][0][0])
    gradient = read(*point)["id"][1]

    for axis in range(3):
        expected = central_difference(current, point, axis)
        assert float(gradient[axis][0]) == pytest.approx(expected, rel=1e-6, abs=0), axis


@pytest.mark.parametrize("point", [
    (0.45,  0.1,    -0.1),
    (-0.25, 0.1,    -0.1),
    (0.1,   0.31,   -0.1),
    (0.1,   -0.001, -0.1),
    (0.1,   0.1,     0.01),
    (0.1,   0.1,    -0.35),
])
def test_lookup_outside_fails(point):
    with pytest.raises(OutsideGrid):
        smooth_table().lookup(*point)


# ---------------------------------------------------------------------------
# Drain and source exchange
# ---------------------------------------------------------------------------

EXCHANGED = [
    (0.131, -0.0031, -0.171),
    (0.131, -0.113,  -0.171),
    (0.071, -0.26,   -0.271),
]


@pytest.mark.parametrize("vgs, vds, vbs", EXCHANGED)
def test_exchange_values(vgs, vds, vbs):
    table = smooth_table()

    found = table.evaluate(vgs, vds, vbs)
    mirror = table.lookup(vgs - vds, -vds, vbs - vds)

    value = {name: float(found[name][0][0]) for name in found}
    mirrored = {name: float(mirror[name][0][0]) for name in mirror}
    assert value["id"] == pytest.approx(-(mirrored["id"] + mirrored["ib"]), rel=1e-12, abs=0)
    assert value["qd"] == pytest.approx(mirrored["qs"], rel=1e-12, abs=0)
    assert value["qs"] == pytest.approx(mirrored["qd"], rel=1e-12, abs=0)
    for name in ("qg", "qb", "ib"):
        assert value[name] == pytest.approx(mirrored[name], rel=1e-12, abs=0), name


@pytest.mark.parametrize("point", EXCHANGED)
def test_exchange_gradient(point):
    assert_gradient_of_current(smooth_table().evaluate, point)


def test_exchange_against_exact_device():
    """A point with its drain below its source, off every node, on tables that hold the device exactly."""
    table = exact_table()
    corners = table.arrays["id"][np.ix_([0, -1], [0, -1], [0, -1])]
    assert len(set(corners.ravel())) == 8

    def exchanged(vgs, vds, vbs):
        forward = exact_device(vgs - vds, -vds, vbs - vds)
        return dict(forward, id=-(forward["id"] + forward["ib"]), qd=forward["qs"], qs=forward["qd"])

    # read at Vgs = 0.198 V, Vds = 0.137 V and Vbs = -0.076 V, clear of the extrapolated node at Vds = 0
    point = (0.061, -0.137, -0.213)
    found = table.evaluate(*point)

    expected = exchanged(*point)
    for name in devices.SWEPT:
        assert float(found[name][0][0]) == pytest.approx(expected[name], rel=1e-9, abs=0), name
        for axis in range(3):
            slope = central_difference(lambda *bias: exchanged(*bias)[name], point, axis)
            assert float(found[name][1][axis][0]) == pytest.approx(slope, rel=1e-6, abs=0), (name, axis)


# ---------------------------------------------------------------------------
# Playback points
# ---------------------------------------------------------------------------

def standard_axes():
    grid = Grid.standard(VMAX)
    return {name: grid.nodes(name) for name in ("vbs", "vgs", "vds")}


def test_packaged_points():
    points = devices.load_points()
    axes = standard_axes()
    read = [dict(zip(("vgs", "vds", "vbs"), devices.table_bias(*point[:3]))) for point in points]

    devices.check_off_grid(points, axes)
    assert any(0 < vds < 0.005 for _, vds, _, _ in points)
    assert any(vbs == -1.37 for _, _, vbs, _ in points)
    assert any(vgs < 0 for vgs, _, _, _ in points)
    assert any(vds < 0 for _, vds, _, _ in points)
    for name, nodes in axes.items():
        assert any(nodes[-2] < bias[name] < nodes[-1] for bias in read), name


@pytest.mark.parametrize("point, message", [
    ((0.5,   0.0021, -0.013), "vgs = 0.5 lies on a grid node"),
    ((0.612, 0.0021, -0.3),   "vbs = -0.3 lies on a grid node"),
    ((0.612, 0.025,  -0.013), "vds = 0.025 lies on a grid node"),
    ((3.1,   0.0021, -0.013), "vgs = 3.1 lies outside the grid"),
    ((0.612, 0.0021,  0.72),  "vbs = 0.72 lies outside the grid"),
    ((0.612, 3.05,   -0.013), "vds = 3.05 lies outside the grid"),
])
def test_off_grid_check_fails(point, message):
    with pytest.raises(DeviceError, match=message):
        devices.check_off_grid([(*point, "made up")], standard_axes())


def test_off_grid_check_reads_exchanged_bias():
    axes = standard_axes()

    # Vgs and Vbs on nodes as given, off them once drain and source exchange
    devices.check_off_grid([(0.5, -0.213, -0.3, "made up")], axes)

    # exchanged Vgs is 0.287 + 0.213 = 0.5, a node
    with pytest.raises(DeviceError, match="vgs = .* lies on a grid node"):
        devices.check_off_grid([(0.287, -0.213, -0.3, "made up")], axes)


@pytest.mark.parametrize("text", [
    '[[point]]\nwhy = "garbled"\nvgs = 0.612\nvds = = 0.0021\n',
    '[[point]]\nwhy = "no body bias"\nvgs = 0.612\nvds = 0.0021\n',
])
def test_bad_points_fail(tmp_path, text):
    path = tmp_path / "playback.toml"
    path.write_text(text)
    with pytest.raises(DeviceError):
        devices.load_points(path)


# ---------------------------------------------------------------------------
# Bounds and judging
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, reference, expected", [
    ("id",  2e-6,   2e-8),
    ("id", -2e-6,   2e-8),
    ("ib",  3e-11,  1e-12),
    ("id",  0.0,    1e-12),
    ("qg",  5e-14,  5e-16),
    ("qd", -5e-14,  5e-16),
    ("qs",  2e-16,  1e-17),
    ("qb",  0.0,    1e-17),
])
def test_bound(name, reference, expected):
    assert devices.bound(name, reference) == pytest.approx(expected, rel=1e-12, abs=0)


REFERENCE = {"id": 1e-5, "ib": -1e-11, "qg": 2e-15, "qd": -1e-15, "qs": -0.8e-15, "qb": -0.2e-15}


class StandIn:
    """A table that answers the chosen values at every bias."""

    def __init__(self, values):
        self.values = values

    def evaluate(self, vgs, vds, vbs):
        return {name: (np.array([value]), []) for name, value in self.values.items()}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name, reference, error, missed", [
    ("id", 1e-4,  1.01e-6,  True),
    ("id", 1e-4,  0.99e-6,  False),
    ("id", 1e-15, 1.01e-12, True),
    ("id", 1e-15, 0.99e-12, False),
    ("ib", -1e-4, 1.01e-6,  True),
    ("ib", -1e-4, 0.99e-6,  False),
    ("ib", 1e-15, 1.01e-12, True),
    ("ib", 1e-15, 0.99e-12, False),
    ("qg", 1e-13, 1.01e-15, True),
    ("qg", 1e-13, 0.99e-15, False),
    ("qd", 1e-20, 1.01e-17, True),
    ("qd", 1e-20, 0.99e-17, False),
    ("qs", -1e-13, 1.01e-15, True),
    ("qs", -1e-13, 0.99e-15, False),
    ("qb", 1e-20, 1.01e-17, True),
    ("qb", 1e-20, 0.99e-17, False),
])
def test_judge(name, reference, error, missed, sign):
    references = dict(REFERENCE, **{name: reference})
    values = dict(references, **{name: reference + sign * error})
    point = (0.612, 0.313, -0.013, "made up")
    biases = tuple(np.array([v]) for v in point[:3])

    records = devices.judge([point], biases, {key: np.array([v]) for key, v in references.items()}, StandIn(values))

    assert [record["quantity"] for record in records] == list(devices.PLAYED)
    record = next(record for record in records if record["quantity"] == name)
    assert record["bound"] == pytest.approx(devices.bound(name, reference), rel=1e-12, abs=0)
    assert record["error"] == pytest.approx(sign * error, rel=1e-9, abs=0)
    assert (record["share"] > 1) == missed
    assert all(other["share"] == 0 for other in records if other is not record)


@pytest.mark.parametrize("shares", [(0.3, 0.7), (0.7, 0.3)])
def test_worst(shares):
    records = [{"quantity": quantity, "share": share} for quantity, share in zip(("id", "qg"), shares)]
    assert devices.worst(records)["share"] == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(DeviceError):
        devices.worst([])
