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

    def weights(self, values):
        """First node of each point's four-node window, its weights and their derivatives."""
        values = np.asarray(values, dtype=float)
        outside = (values < self.low) | (values > self.high) | ~np.isfinite(values)
        if np.any(outside):
            worst = values[outside].flat[0]
            raise OutsideGrid(f"{self.name} = {worst:.6g} lies outside the grid "
                              f"[{self.nodes[0]:.6g}, {self.nodes[-1]:.6g}]")
        count = len(self.nodes)
        interval = np.clip(np.searchsorted(self.nodes, values, side="right") - 1, 0, count - 2)
        start = np.clip(interval - 1, 0, count - STENCIL)
        left = self.nodes[interval]
        width = self.nodes[interval + 1] - left
        t = (values - left) / width

        # Hermite basis and its derivative in t
        h00 = 2 * t**3 - 3 * t**2 + 1
        h10 = t**3 - 2 * t**2 + t
        h01 = -2 * t**3 + 3 * t**2
        h11 = t**3 - t**2
        d00 = 6 * t**2 - 6 * t
        d10 = 3 * t**2 - 4 * t + 1
        d01 = -6 * t**2 + 6 * t
        d11 = 3 * t**2 - 2 * t

        window = start[:, None] + np.arange(STENCIL)
        slope_left = self.slopes[interval[:, None], window]
        slope_right = self.slopes[interval[:, None] + 1, window]
        own_left = (window == interval[:, None]).astype(float)
        own_right = (window == interval[:, None] + 1).astype(float)

        w = (h00[:, None] * own_left + h01[:, None] * own_right
             + width[:, None] * (h10[:, None] * slope_left + h11[:, None] * slope_right))
        dw = (d00[:, None] * own_left + d01[:, None] * own_right) / width[:, None] \
            + d10[:, None] * slope_left + d11[:, None] * slope_right
        return start, w, dw


# ---------------------------------------------------------------------------
# Tables of one to three axes
# ---------------------------------------------------------------------------

class Table:
    """Values on a tensor grid; the last axis varies fastest in the array."""

    def __init__(self, axes, values):
        self.axes = list(axes)
        values = np.asarray(values, dtype=float)
        shape = tuple(len(axis.nodes) for axis in self.axes)
        if values.shape != shape:
            raise GridError(f"table of shape {values.shape} on axes of {shape}")
        if not np.all(np.isfinite(values)):
            raise GridError("table holds a value that is not finite")
        if not 1 <= len(shape) <= 3:
            raise GridError("tables have one to three axes")
        self.values = values

    def __call__(self, *coordinates):
        """Values at the points and the partial derivative along each axis."""
        points = np.broadcast_arrays(*[np.atleast_1d(np.asarray(c, dtype=float)) for c in coordinates])
        if len(points) != len(self.axes):
            raise GridError(f"{len(points)} coordinates for a table of {len(self.axes)} axes")
        shape = points[0].shape
        flat = [p.ravel() for p in points]
        starts, weights, slopes = zip(*(axis.weights(p) for axis, p in zip(self.axes, flat)))

        offsets = np.arange(STENCIL)
        if len(self.axes) == 1:
            block = self.values[starts[0][:, None] + offsets]
            value = np.einsum("na,na->n", block, weights[0])
            gradient = [np.einsum("na,na->n", block, slopes[0])]
        elif len(self.axes) == 2:
            block = self.values[(starts[0][:, None] + offsets)[:, :, None],
                                (starts[1][:, None] + offsets)[:, None, :]]
            value = np.einsum("nab,na,nb->n", block, weights[0], weights[1])
            gradient = [np.einsum("nab,na,nb->n", block, slopes[0], weights[1]),
                        np.einsum("nab,na,nb->n", block, weights[0], slopes[1])]
        else:
            block = self.values[(starts[0][:, None] + offsets)[:, :, None, None],
                                (starts[1][:, None] + offsets)[:, None, :, None],
                                (starts[2][:, None] + offsets)[:, None, None, :]]
            value = np.einsum("nabc,na,nb,nc->n", block, *weights)
            gradient = [np.einsum("nabc,na,nb,nc->n", block, slopes[0], weights[1], weights[2]),
                        np.einsum("nabc,na,nb,nc->n", block, weights[0], slopes[1], weights[2]),
                        np.einsum("nabc,na,nb,nc->n", block, weights[0], weights[1], slopes[2])]
        return value.reshape(shape), [g.reshape(shape) for g in gradient]


# ---------------------------------------------------------------------------
# Current transform
# ---------------------------------------------------------------------------

def to_asinh(current, scale):
    return np.arcsinh(np.asarray(current, dtype=float) / scale)


def from_asinh(transformed, scale):
    """Current and its derivative with respect to the transformed value."""
    transformed = np.asarray(transformed, dtype=float)
    return scale * np.sinh(transformed), scale * np.cosh(transformed)
