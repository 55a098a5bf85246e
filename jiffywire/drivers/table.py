import bisect
import math


class TableError(ValueError):
    pass


def _interval(index, value, axis):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{axis} index {index} is not increasing with two or more points")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{axis} {value} lies outside the index {index[0]} to {index[-1]}")
    k = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, x, y):
    """A Liberty table read as OpenSTA reads an NLDM table inside its index:
    linear in each axis between the two nearest points. values[i][j] belongs
    to index_1[i] and index_2[j]."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"table is not {len(index_1)} by {len(index_2)}, as its index")
    i, u = _interval(index_1, x, "index_1")
    j, v = _interval(index_2, y, "index_2")
    corners = (values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1])
    if not all(math.isfinite(value) for value in corners):
        raise TableError(f"table value near ({x}, {y}) is not finite")
    return ((1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1]
            + (1 - u) * v * corners[2] + u * v * corners[3])


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]
