"""Table indices, bilinear interpolation and the check at grid-cell centres."""
import bisect
import math

import numpy as np

from lutrim.errors import DataError


def spaced(low, high, count):
    """count points from low to high in a geometric series, rounded to 6 significant digits."""
    if not 0 < low < high or count < 2:
        raise DataError(f"no index of {count} points from {low} to {high}")
    points = [low * (high / low) ** (k / (count - 1)) for k in range(count)]
    points[0], points[-1] = low, high
    return [float(f"{p:.6g}") for p in points]


def midpoint(low, high):
    return float(f"{(low + high) / 2:.6g}")


def interval(axis, value):
    """Index k of the interval axis[k] <= value <= axis[k + 1]; the last one takes its end."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise DataError(f"index {axis} is not increasing")
    if not axis[0] <= value <= axis[-1]:
        raise DataError(f"{value} lies outside the index {axis[0]} to {axis[-1]}")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def bilinear(index_1, index_2, table, x, y):
    """Linear interpolation in both axes, as a timer reads a Liberty table."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise DataError(f"table of shape {table.shape} for indices of "
                        f"{len(index_1)} by {len(index_2)}")
    i, j = interval(index_1, x), interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def centres(index_1, index_2):
    """The centre of every grid cell, with its interval numbers."""
    return [((i, j), (midpoint(index_1[i], index_1[i + 1]), midpoint(index_2[j], index_2[j + 1])))
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def off(simulated, interpolated, pct, ps):
    """How far past the bound interpolation lies, as a ratio (over 1 is off).

    The bound is pct of the simulated value or ps, whichever is larger. Times are in ns."""
    if not (math.isfinite(simulated) and math.isfinite(interpolated)):
        raise DataError(f"centre check on a value that is not finite "
                        f"({simulated}, {interpolated})")
    bound = max(abs(simulated) * pct / 100, ps * 1e-3)
    return abs(interpolated - simulated) / bound


def grow(axis, marked, most):
    """The axis with the midpoints of the worst marked intervals. The midpoint is the
    centre that the check simulated, so the point added is the point that failed. A
    round takes at most half the room left (at least one point), so later rounds still
    have points to place where the first ones did not help.

    marked maps an interval number to its worst ratio."""
    room = most - len(axis)
    chosen = sorted(marked, key=lambda k: (-marked[k], k))[:max(room // 2, min(room, 1))]
    return sorted(set(axis) | {midpoint(axis[k], axis[k + 1]) for k in chosen})
