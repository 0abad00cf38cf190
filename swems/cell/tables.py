"""Sigma tables of an arc and the one bilinear interpolation that reads them."""

import bisect
import math

import numpy as np

from swems.cell.description import CellError

EDGE = 1e-9


def _axis(values, name):
    values = [float(value) for value in values]
    if len(values) < 2 or any(not math.isfinite(value) for value in values) or any(
            b <= a for a, b in zip(values, values[1:])):
        raise CellError(f"{name} must hold two or more rising finite values, not {values}")
    return values


def _interval(axis, x, name):
    """(lower index, share of the way to the next) of x on a rising axis; outside the axis is refused."""
    span = axis[-1] - axis[0]
    if not math.isfinite(x) or x < axis[0] - EDGE * span or x > axis[-1] + EDGE * span:
        raise CellError(f"{name} {x:g} is outside the table's {axis[0]:g} to {axis[-1]:g}, and tables are not "
                        "extrapolated")
    x = min(max(x, axis[0]), axis[-1])
    low = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return low, (x - axis[low]) / (axis[low + 1] - axis[low])


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at (index_1[i], index_2[j]), read at (x, y) between the four neighbours."""
    index_1, index_2 = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CellError("a table must be rows of numbers of one length") from None
    if table.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(table)):
        raise CellError(f"a table on a {len(index_1)} by {len(index_2)} grid needs as many finite values, "
                        f"not the shape {table.shape}")
    i, a = _interval(index_1, x, "index_1")
    j, b = _interval(index_2, y, "index_2")
    return float((1 - a) * (1 - b) * table[i, j] + a * (1 - b) * table[i + 1, j]
                 + (1 - a) * b * table[i, j + 1] + a * b * table[i + 1, j + 1])


def sigma_at(record, table, slew_ns, load_pf):
    """Interpolated sigma in seconds of one table of a sensitivity record."""
    return bilinear(record["index_1_ns"], record["index_2_pf"], record["tables"][table]["sigma"], slew_ns, load_pf)


def nominal_at(record, table, slew_ns, load_pf):
    return bilinear(record["index_1_ns"], record["index_2_pf"], record["tables"][table]["nominal"], slew_ns, load_pf)
