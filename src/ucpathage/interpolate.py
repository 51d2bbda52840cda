# ---------------------------------------------------------------------------
# interpolate.py    tensor-product cubic Hermite tables with gradients
# ---------------------------------------------------------------------------

import numba
import numpy as np

STENCIL = 4
EDGE_TOLERANCE = 1e-9   # of the axis span, so that a grid end itself is inside


class OutsideGrid(ValueError):
    pass


class GridError(ValueError):
    pass


# ---------------------------------------------------------------------------
# One axis
# ---------------------------------------------------------------------------

class Axis:
    """Node positions of one axis and the slope of each node as weights of its neighbours.

    The slope at a node is the derivative of the parabola through it and its two
    neighbours (one-sided at the ends), so a quadratic is reproduced exactly.
    """

    def __init__(self, name, nodes):
        nodes = np.asarray(nodes, dtype=float)
        if nodes.ndim != 1 or len(nodes) < STENCIL:
            raise GridError(f"axis {name} needs at least {STENCIL} nodes")
        if not np.all(np.isfinite(nodes)) or np.any(np.diff(nodes) <= 0):
            raise GridError(f"axis {name} is not finite and strictly increasing")
        self.name = name
        self.nodes = nodes
        self.slopes = self._slope_matrix(nodes)
        span = nodes[-1] - nodes[0]
        self.low = nodes[0] - EDGE_TOLERANCE * span
        self.high = nodes[-1] + EDGE_TOLERANCE * span
        self.starts, self.widths, self.matrices = self._interval_matrices()

    @staticmethod
    def _slope_matrix(x):
        count = len(x)
        matrix = np.zeros((count, count))
        for i in range(count):
            if i == 0:
                a, b, c = 0, 1, 2
            elif i == count - 1:
                a, b, c = count - 3, count - 2, count - 1
            else:
                a, b, c = i - 1, i, i + 1

            # derivative at x[i] of the Lagrange parabola through a, b, c
            xa, xb, xc, xi = x[a], x[b], x[c], x[i]
            matrix[i, a] = ((xi - xb) + (xi - xc)) / ((xa - xb) * (xa - xc))
            matrix[i, b] = ((xi - xa) + (xi - xc)) / ((xb - xa) * (xb - xc))
            matrix[i, c] = ((xi - xa) + (xi - xb)) / ((xc - xa) * (xc - xb))
        return matrix

    def _interval_matrices(self):
        """For each interval, the window's first node and the weights as a cubic in t."""
        count = len(self.nodes)
        starts = np.clip(np.arange(count - 1) - 1, 0, count - STENCIL)
        widths = np.diff(self.nodes)

        # Hermite basis h00, h10, h01, h11 by powers t^3, t^2, t, 1
        powers = np.array([[2, 1, -2, 1], [-3, -2, 3, -1], [0, 1, 0, 0], [1, 0, 0, 0]], dtype=float)
        matrices = np.zeros((count - 1, 4, STENCIL))
        for interval in range(count - 1):
            window = slice(starts[interval], starts[interval] + STENCIL)
            basis = np.zeros((4, STENCIL))
            basis[0, interval - starts[interval]] = 1.0
            basis[1] = widths[interval] * self.slopes[interval, window]
            basis[2, interval + 1 - starts[interval]] = 1.0
            basis[3] = widths[interval] * self.slopes[interval + 1, window]
            matrices[interval] = powers @ basis
        return starts, widths, matrices

    def weights(self, values):
        """First node of each point's four-node window, its weights and their derivatives."""
        values = np.ascontiguousarray(np.ravel(values), dtype=float)
        if not (np.all(values >= self.low) and np.all(values <= self.high)):
            outside = ~((values >= self.low) & (values <= self.high))
            raise self.outside(values[outside].flat[0])
        start = np.empty(values.shape[0], dtype=np.int64)
        weight = np.empty((values.shape[0], STENCIL))
        slope = np.empty((values.shape[0], STENCIL))
        _weights(self.nodes, self.starts, self.widths, self.matrices, values, start, weight, slope)
        return start, weight, slope

    def outside(self, value):
        """The error for a point at value, which lies off this axis."""
        return OutsideGrid(f"{self.name} = {value:.6g} lies outside the grid "
                           f"[{self.nodes[0]:.6g}, {self.nodes[-1]:.6g}]")


class Axes:
    """Several axes padded to the longest, so that one kernel reads any of them by number."""

    def __init__(self, axes):
        self.axes = list(axes)
        count = len(self.axes)
        longest = max(len(axis.nodes) for axis in self.axes)
        self.sizes = np.array([len(axis.nodes) for axis in self.axes], dtype=np.int64)
        self.bounds = np.array([(axis.low, axis.high) for axis in self.axes])
        self.nodes = np.zeros((count, longest))
        self.starts = np.zeros((count, longest - 1), dtype=np.int64)
        self.widths = np.ones((count, longest - 1))
        self.matrices = np.zeros((count, longest - 1, 4, STENCIL))
        for number, axis in enumerate(self.axes):
            size = len(axis.nodes)
            self.nodes[number, :size] = axis.nodes
            self.starts[number, :size - 1] = axis.starts
            self.widths[number, :size - 1] = axis.widths
            self.matrices[number, :size - 1] = axis.matrices


@numba.njit(cache=True)
def window(nodes, starts, widths, matrices, value, weight, slope):
    """First node of the window at value, its weights and their derivatives written into weight and slope."""
    last = nodes.shape[0] - 2
    interval = np.searchsorted(nodes, value, side="right") - 1
    interval = min(max(interval, 0), last)
    width = widths[interval]
    t = (value - nodes[interval]) / width
    square = t * t
    for node in range(4):
        weight[node] = (matrices[interval, 0, node] * square * t + matrices[interval, 1, node] * square
                        + matrices[interval, 2, node] * t + matrices[interval, 3, node])
        slope[node] = (matrices[interval, 0, node] * 3 * square + matrices[interval, 1, node] * 2 * t
                       + matrices[interval, 2, node]) / width
    return starts[interval]


@numba.njit(cache=True)
def _weights(nodes, starts, widths, matrices, values, start, weight, slope):
    """Axis.weights for a line of points."""
    for point in range(values.shape[0]):
        start[point] = window(nodes, starts, widths, matrices, values[point], weight[point], slope[point])


# ---------------------------------------------------------------------------
# Tables of one to three axes
# ---------------------------------------------------------------------------

class Stack:
    """Several tables of one grid, each with several quantities, read in one gather.

    values has the shape (tables, *grid, quantities); the last grid axis varies fastest.
    """

    def __init__(self, axes, values, dtype=float):
        self.axes = list(axes)
        values = np.asarray(values, dtype=dtype)
        shape = tuple(len(axis.nodes) for axis in self.axes)
        if not 1 <= len(shape) <= 3:
            raise GridError("tables have one to three axes")
        if values.ndim != len(shape) + 2 or values.shape[1:-1] != shape:
            raise GridError(f"tables of shape {values.shape[1:-1]} on axes of {shape}")
        if not np.all(np.isfinite(values)):
            raise GridError("table holds a value that is not finite")
        self.values = values
        self.flat = values.reshape(-1, values.shape[-1])
        self.table_size = int(np.prod(shape))
        self.strides = np.array([int(np.prod(shape[axis + 1:])) for axis in range(len(shape))], dtype=np.int64)

    def __call__(self, index, *coordinates):
        """Values (points, quantities) of table index[i] at each point, and the gradient along each axis."""
        if len(coordinates) != len(self.axes):
            raise GridError(f"{len(coordinates)} coordinates for a table of {len(self.axes)} axes")
        points = [np.ravel(np.asarray(c, dtype=float)) for c in coordinates]
        return self.read(index, [axis.weights(p) for axis, p in zip(self.axes, points)])

    def read(self, index, axis_weights):
        """As a call, from the weights that Axis.weights gave for each axis."""
        starts, weights, slopes = zip(*axis_weights)
        count = starts[0].shape[0]
        index = np.broadcast_to(np.ravel(np.asarray(index, dtype=int)), (count,))
        dimensions = len(self.axes)
        combined = np.zeros((count, dimensions + 1, self.flat.shape[1]))
        arrays = [np.ascontiguousarray(a) for a in (*starts, *weights, *slopes)]
        index = np.ascontiguousarray(index, dtype=np.int64)
        if dimensions == 3:
            _read_volume(self.flat, self.table_size, self.strides, index, *arrays, combined)
        elif dimensions == 2:
            _read_plane(self.flat, self.table_size, self.strides, index, *arrays, combined)
        else:
            _read_line(self.flat, self.table_size, index, *arrays, combined)
        return combined[:, 0], [combined[:, 1 + axis] for axis in range(dimensions)]


# Each gather adds one point's window into sums, which start at zero. The Stack reads and
# the device kernel share them, so that both give the same numbers.

@numba.njit(cache=True)
def gather_line(flat, base, weight, slope, sums):
    """Value and gradient of a one-axis window into sums (2, quantities)."""
    quantities = flat.shape[1]
    for a in range(4):
        for quantity in range(quantities):
            node = flat[base + a, quantity]
            sums[0, quantity] += weight[a] * node
            sums[1, quantity] += slope[a] * node


@numba.njit(cache=True)
def gather_plane(flat, base, strides, weight_a, weight_b, slope_a, slope_b, sums):
    """Value and two gradients of a two-axis window into sums (3, quantities)."""
    quantities = flat.shape[1]
    for a in range(4):
        for b in range(4):
            position = base + a * strides[0] + b * strides[1]
            value = weight_a[a] * weight_b[b]
            first = slope_a[a] * weight_b[b]
            second = weight_a[a] * slope_b[b]
            for quantity in range(quantities):
                node = flat[position, quantity]
                sums[0, quantity] += value * node
                sums[1, quantity] += first * node
                sums[2, quantity] += second * node


@numba.njit(cache=True, fastmath=True)
def gather_volume(flat, base, strides, weight_a, weight_b, weight_c, slope_a, slope_b, slope_c, sums):
    """Value and three gradients of a three-axis window into sums (4, quantities).

    The window is gathered and weighted in one pass, which numpy cannot fuse.
    """
    quantities = flat.shape[1]
    for a in range(4):
        for b in range(4):
            both = weight_a[a] * weight_b[b]
            along_a = slope_a[a] * weight_b[b]
            along_b = weight_a[a] * slope_b[b]
            row = base + a * strides[0] + b * strides[1]
            for c in range(4):
                value = both * weight_c[c]
                first = along_a * weight_c[c]
                second = along_b * weight_c[c]
                third = both * slope_c[c]
                for quantity in range(quantities):
                    node = flat[row + c, quantity]
                    sums[0, quantity] += value * node
                    sums[1, quantity] += first * node
                    sums[2, quantity] += second * node
                    sums[3, quantity] += third * node


@numba.njit(cache=True)
def _read_line(flat, table_size, index, start, weight, slope, out):
    """Value and gradient of every point of a one-axis stack, into out (points, 2, quantities)."""
    for point in range(index.shape[0]):
        gather_line(flat, index[point] * table_size + start[point], weight[point], slope[point], out[point])


@numba.njit(cache=True)
def _read_plane(flat, table_size, strides, index, start_a, start_b, weight_a, weight_b, slope_a, slope_b, out):
    """Value and two gradients of every point of a two-axis stack, into out (points, 3, quantities)."""
    for point in range(index.shape[0]):
        base = index[point] * table_size + start_a[point] * strides[0] + start_b[point] * strides[1]
        gather_plane(flat, base, strides, weight_a[point], weight_b[point], slope_a[point], slope_b[point],
                     out[point])


@numba.njit(cache=True, fastmath=True)
def _read_volume(flat, table_size, strides, index, start_a, start_b, start_c, weight_a, weight_b, weight_c,
                 slope_a, slope_b, slope_c, out):
    """Value and three gradients of every point of a three-axis stack, into out (points, 4, quantities)."""
    sums = np.zeros((4, flat.shape[1]))
    for point in range(index.shape[0]):
        sums[:] = 0.0
        base = (index[point] * table_size + start_a[point] * strides[0] + start_b[point] * strides[1]
                + start_c[point] * strides[2])
        gather_volume(flat, base, strides, weight_a[point], weight_b[point], weight_c[point],
                      slope_a[point], slope_b[point], slope_c[point], sums)
        out[point] = sums


class Table:
    """Values on a tensor grid; the last axis varies fastest in the array."""

    def __init__(self, axes, values):
        self.axes = list(axes)
        values = np.asarray(values, dtype=float)
        shape = tuple(len(axis.nodes) for axis in self.axes)
        if values.shape != shape:
            raise GridError(f"table of shape {values.shape} on axes of {shape}")
        if not 1 <= len(shape) <= 3:
            raise GridError("tables have one to three axes")
        self.values = values
        self.stack = Stack(self.axes, values[None, ..., None])

    def __call__(self, *coordinates):
        """Values at the points and the partial derivative along each axis."""
        if len(coordinates) != len(self.axes):
            raise GridError(f"{len(coordinates)} coordinates for a table of {len(self.axes)} axes")
        points = np.broadcast_arrays(*[np.atleast_1d(np.asarray(c, dtype=float)) for c in coordinates])
        shape = points[0].shape
        value, gradient = self.stack(0, *points)
        return value[:, 0].reshape(shape), [g[:, 0].reshape(shape) for g in gradient]


# ---------------------------------------------------------------------------
# Current transform
# ---------------------------------------------------------------------------

def to_asinh(current, scale):
    return np.arcsinh(np.asarray(current, dtype=float) / scale)


def from_asinh(transformed, scale):
    """Current and its derivative with respect to the transformed value."""
    transformed = np.asarray(transformed, dtype=float)
    return scale * np.sinh(transformed), scale * np.cosh(transformed)
