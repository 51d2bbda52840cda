# ---------------------------------------------------------------------------
# interpolate.py    tensor-product cubic Hermite tables with gradients
# ---------------------------------------------------------------------------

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
        self._intervals = self._interval_matrices()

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
        values = np.asarray(values, dtype=float)
        if not (np.all(values >= self.low) and np.all(values <= self.high)):
            outside = ~((values >= self.low) & (values <= self.high))
            worst = values[outside].flat[0]
            raise OutsideGrid(f"{self.name} = {worst:.6g} lies outside the grid "
                              f"[{self.nodes[0]:.6g}, {self.nodes[-1]:.6g}]")
        starts, widths, matrices = self._intervals
        interval = np.searchsorted(self.nodes, values, side="right") - 1
        interval = np.minimum(np.maximum(interval, 0), len(self.nodes) - 2)
        width = widths[interval]
        t = (values - self.nodes[interval]) / width
        square = t * t
        one = np.ones_like(t)
        cubic = np.stack([square * t, square, t, one], axis=-1)
        slope = np.stack([3 * square, 2 * t, one, 0 * t], axis=-1) / width[..., None]
        matrix = matrices[interval]
        w = np.einsum("nk,nkj->nj", cubic, matrix)
        dw = np.einsum("nk,nkj->nj", slope, matrix)
        return starts[interval], w, dw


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
        self._flat = values.reshape(-1, values.shape[-1])
        self._table_size = int(np.prod(shape))
        self._strides = [int(np.prod(shape[axis + 1:])) for axis in range(len(shape))]
        offsets = np.zeros(1, dtype=int)
        for stride in self._strides:
            offsets = (offsets[:, None] + np.arange(STENCIL) * stride).ravel()
        self._offsets = offsets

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

        # flat position of every node of every point's window, first axis slowest
        base = index * self._table_size
        for start, stride in zip(starts, self._strides):
            base = base + start * stride
        block = np.take(self._flat, base[:, None] + self._offsets, axis=0)

        # The value's weights and each gradient's, as one outer product a point. Points run
        # along the last axis here, since numpy is slow over short inner loops.
        dimensions = len(self.axes)
        weights = [np.ascontiguousarray(w.T) for w in weights]
        slopes = [np.ascontiguousarray(d.T) for d in slopes]
        rows = np.empty((dimensions + 1, STENCIL ** dimensions, count), dtype=self.values.dtype)
        for row in range(dimensions + 1):
            product = slopes[0] if row == 1 else weights[0]
            for axis in range(1, dimensions):
                factor = slopes[axis] if row == axis + 1 else weights[axis]
                product = (product[:, None, :] * factor[None, :, :]).reshape(-1, count)
            rows[row] = product
        combined = np.matmul(rows.transpose(2, 0, 1), block).astype(float)
        return combined[:, 0], [combined[:, 1 + axis] for axis in range(dimensions)]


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
