# ---------------------------------------------------------------------------
# test_interpolate.py    cubic Hermite tables, grid checks and asinh transform
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ucpathage.interpolate import Axis, GridError, OutsideGrid, Table, from_asinh, to_asinh

SCALE = 1e-12   # A, as devices.CURRENT_SCALE


# ---------------------------------------------------------------------------
# Two axes
# ---------------------------------------------------------------------------

X_NODES = [0.5, 1.0, 2.5, 3.0, 6.0]
Y_NODES = [-1.0, 0.0, 0.4, 2.0, 2.5]

# first, interior and last interval of each axis, none on a node
X_POINTS = [0.7, 1.9, 4.4]
Y_POINTS = [-0.3, 1.1, 2.3]


def quadratic(x, y):
    return 1.5 - 2.0 * x + 0.75 * x**2 + 3.0 * y - 0.5 * y**2 + 1.25 * x * y


def quadratic_gradient(x, y):
    return [-2.0 + 1.5 * x + 1.25 * y, 3.0 - 1.0 * y + 1.25 * x]


def table_of(function, *nodes):
    grids = np.meshgrid(*nodes, indexing="ij")
    return Table([Axis(f"axis{i}", n) for i, n in enumerate(nodes)], function(*grids))


def test_quadratic_off_grid_2d():
    table = table_of(quadratic, X_NODES, Y_NODES)
    corners = [table.values[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4

    x, y = np.meshgrid(X_POINTS, Y_POINTS, indexing="ij")
    value, gradient = table(x, y)

    np.testing.assert_allclose(value, quadratic(x, y), rtol=1e-12, atol=1e-12)
    for found, expected in zip(gradient, quadratic_gradient(x, y)):
        np.testing.assert_allclose(found, expected, rtol=1e-12, atol=1e-12)


# x * y on a 4 by 4 grid, corners 3, 10, 21 and 70
@pytest.mark.parametrize("x, y, value, along_x, along_y", [
    (5.5, 8.0, 44.0,  8.0, 5.5),
    (3.0, 5.5, 16.5,  5.5, 3.0),
    (1.5, 9.0, 13.5,  9.0, 1.5),
    (6.0, 3.5, 21.0,  3.5, 6.0),
])
def test_product_off_grid_2d(x, y, value, along_x, along_y):
    table = table_of(np.multiply, [1.0, 2.0, 4.0, 7.0], [3.0, 5.0, 6.0, 10.0])

    found, gradient = table(x, y)

    assert found == pytest.approx(value, rel=1e-12)
    assert gradient[0] == pytest.approx(along_x, rel=1e-12)
    assert gradient[1] == pytest.approx(along_y, rel=1e-12)


# ---------------------------------------------------------------------------
# Three axes
# ---------------------------------------------------------------------------

Z_NODES = [0.1, 0.2, 0.5, 0.9]
Z_POINTS = [0.15, 0.3, 0.75]


def triquadratic(x, y, z):
    return (0.5 + 1.5 * x - 0.25 * x**2 + 2.0 * y + 0.75 * y**2 - z + 1.25 * z**2
            + 0.5 * x * y * z - 0.3 * x**2 * z + 0.1 * x**2 * y**2 * z**2)


def triquadratic_gradient(x, y, z):
    return [1.5 - 0.5 * x + 0.5 * y * z - 0.6 * x * z + 0.2 * x * y**2 * z**2,
            2.0 + 1.5 * y + 0.5 * x * z + 0.2 * x**2 * y * z**2,
            -1.0 + 2.5 * z + 0.5 * x * y - 0.3 * x**2 + 0.2 * x**2 * y**2 * z]


def test_triquadratic_off_grid_3d():
    table = table_of(triquadratic, X_NODES, Y_NODES, Z_NODES)
    corners = [table.values[i, j, k] for i in (0, -1) for j in (0, -1) for k in (0, -1)]
    assert len(set(corners)) == 8

    x, y, z = np.meshgrid(X_POINTS, Y_POINTS, Z_POINTS, indexing="ij")
    value, gradient = table(x, y, z)

    np.testing.assert_allclose(value, triquadratic(x, y, z), rtol=1e-12, atol=1e-12)
    for found, expected in zip(gradient, triquadratic_gradient(x, y, z)):
        np.testing.assert_allclose(found, expected, rtol=1e-12, atol=1e-11)


# ---------------------------------------------------------------------------
# One axis
# ---------------------------------------------------------------------------

def test_cubic_is_close_but_not_exact():
    step = 0.025
    nodes = np.linspace(0.0, 1.0, 41)
    table = Table([Axis("x", nodes)], nodes**3)

    # midpoints of a uniform interior interval happen to be exact, so sample densely
    points = np.linspace(0.0, 1.0, 4001)
    value, _ = table(points)
    worst = np.max(np.abs(value - points**3))

    assert step**3 / 10 < worst < step**3


# ---------------------------------------------------------------------------
# Grid nodes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("nodes", [
    [X_NODES],
    [X_NODES, Y_NODES],
    [X_NODES, Y_NODES, Z_NODES],
])
def test_nodes_reproduced_exactly(nodes):
    values = np.random.default_rng(7).normal(size=[len(n) for n in nodes])
    table = Table([Axis(f"axis{i}", n) for i, n in enumerate(nodes)], values)

    found, _ = table(*np.meshgrid(*nodes, indexing="ij"))

    assert np.array_equal(found, values)


# ---------------------------------------------------------------------------
# Grid edges
# ---------------------------------------------------------------------------

NODES_3D = [X_NODES, Y_NODES, Z_NODES]
INSIDE_3D = [1.9, 1.1, 0.3]


def table_3d():
    return table_of(triquadratic, *NODES_3D)


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("end, sign", [(0, -1), (-1, 1)])
def test_just_past_edge_fails(axis, end, sign):
    nodes = NODES_3D[axis]
    point = list(INSIDE_3D)
    point[axis] = nodes[end] + sign * 1e-6 * (nodes[-1] - nodes[0])

    with pytest.raises(OutsideGrid):
        table_3d()(*point)


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("end", [0, -1])
def test_edge_node_accepted(axis, end):
    point = list(INSIDE_3D)
    point[axis] = NODES_3D[axis][end]

    value, _ = table_3d()(*point)

    assert value == pytest.approx(triquadratic(*point), rel=1e-12)


@pytest.mark.parametrize("axis", [0, 1, 2])
def test_nan_coordinate_fails(axis):
    point = list(INSIDE_3D)
    point[axis] = np.nan

    with pytest.raises(OutsideGrid):
        table_3d()(*point)


# ---------------------------------------------------------------------------
# Garbled grids and calls
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("nodes", [
    [0.0, 1.0, 2.0],
    [0.0, 1.0, 1.0, 2.0],
    [0.0, 2.0, 1.0, 3.0],
    [3.0, 2.0, 1.0, 0.0],
    [0.0, 1.0, np.nan, 3.0],
    [0.0, 1.0, 2.0, np.inf],
])
def test_garbled_axis_fails(nodes):
    with pytest.raises(GridError):
        Axis("x", nodes)


def test_table_shape_mismatch_fails():
    axes = [Axis("x", X_NODES), Axis("z", Z_NODES)]
    with pytest.raises(GridError):
        Table(axes, np.zeros((len(Z_NODES), len(X_NODES))))


def test_table_nan_value_fails():
    values = np.zeros((len(X_NODES), len(Y_NODES)))
    values[2, 3] = np.nan
    with pytest.raises(GridError):
        Table([Axis("x", X_NODES), Axis("y", Y_NODES)], values)


def test_table_of_four_axes_fails():
    axes = [Axis(f"axis{i}", Z_NODES) for i in range(4)]
    with pytest.raises(GridError):
        Table(axes, np.zeros((len(Z_NODES),) * 4))


@pytest.mark.parametrize("coordinates", [(1.9,), (1.9, 1.1, 0.3)])
def test_wrong_coordinate_count_fails(coordinates):
    table = table_of(quadratic, X_NODES, Y_NODES)
    with pytest.raises(GridError):
        table(*coordinates)


# ---------------------------------------------------------------------------
# asinh current transform
# ---------------------------------------------------------------------------

MAGNITUDES = np.logspace(-18, -3, 61)


def test_asinh_of_zero():
    current, slope = from_asinh(0.0, SCALE)

    assert to_asinh(0.0, SCALE) == 0.0
    assert current == 0.0
    assert slope == SCALE


def test_asinh_is_odd():
    assert np.array_equal(to_asinh(-MAGNITUDES, SCALE), -to_asinh(MAGNITUDES, SCALE))


@pytest.mark.parametrize("sign", [1, -1])
def test_asinh_round_trip(sign):
    currents = sign * MAGNITUDES

    returned, _ = from_asinh(to_asinh(currents, SCALE), SCALE)

    np.testing.assert_allclose(returned, currents, rtol=1e-12, atol=0)


def test_asinh_slope_is_derivative():
    transformed = np.array([-25.0, -3.0, -0.5, 0.0, 0.7, 4.0, 20.0])
    step = 1e-6

    _, slope = from_asinh(transformed, SCALE)
    above, _ = from_asinh(transformed + step, SCALE)
    below, _ = from_asinh(transformed - step, SCALE)

    np.testing.assert_allclose(slope, (above - below) / (2 * step), rtol=1e-8)


# ---------------------------------------------------------------------------
# Broadcasting
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("coordinates", [
    (1.9, np.array([[-0.3, 0.2, 1.1], [2.3, 0.0, 2.5]])),
    (np.array([[0.7, 1.9, 4.4], [3.0, 0.5, 5.9]]), 1.1),
])
def test_scalar_with_array(coordinates):
    table = table_of(quadratic, X_NODES, Y_NODES)

    value, gradient = table(*coordinates)

    assert value.shape == (2, 3)
    assert [g.shape for g in gradient] == [(2, 3), (2, 3)]
    np.testing.assert_allclose(value, quadratic(*np.broadcast_arrays(*coordinates)), rtol=1e-12, atol=1e-12)
