"""Liberty table lookup as static timing analysis does it.

Inside the grid: linear (1-D) or bilinear (2-D) interpolation between the enclosing
grid lines. Outside: linear extrapolation from the first or last two grid lines of
that axis. An axis of one point is constant along it; a table with no index (a
`scalar` table) is its one value.
"""

from __future__ import annotations

import math
from bisect import bisect_right

from .errors import LibertyError, LibertyValueError
from .model import Table


def lookup(table: Table, x1: float, x2: float | None = None) -> float:
    """The table's value at index_1 = x1 (and index_2 = x2 for a 2-D table)."""
    where = f"table {table.group.label()} at line {table.group.line}"
    try:
        rows = table.values
        i1, i2 = table.index_1, table.index_2
    except LibertyError as e:
        raise LibertyValueError(f"{where}: {e}") from None
    for x, name in ((x1, "x1"), (x2, "x2")):
        if x is not None and not math.isfinite(x):
            raise LibertyValueError(f"{where}: {name} = {x} is not a finite number")
    if i1 is None:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyValueError(f"{where}: a table without index_1 must hold one value")
        return _checked(rows[0][0], where)
    _check_axis(i1, "index_1", where)
    if i2 is None:
        if x2 is not None:
            raise LibertyValueError(f"{where}: a 1-D table takes no second index (x2 = {x2})")
        return _along(i1, [_checked(v, where) for v in rows[0]], x1)
    _check_axis(i2, "index_2", where)
    if x2 is None:
        raise LibertyValueError(f"{where}: a 2-D table needs x2 (index_2)")
    # Interpolate each row along index_2, then the results along index_1.
    return _along(i1, [_along(i2, [_checked(v, where) for v in row], x2) for row in rows], x1)


def _along(axis: list[float], ys: list[float], x: float) -> float:
    """Piecewise-linear value at x through (axis, ys), extended linearly from the end
    intervals; constant for a one-point axis."""
    if len(axis) == 1:
        return ys[0]
    k = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    x0, x1 = axis[k], axis[k + 1]
    t = (x - x0) / (x1 - x0)
    return ys[k] + t * (ys[k + 1] - ys[k])


def _check_axis(axis: list[float], name: str, where: str) -> None:
    if not axis:
        raise LibertyValueError(f"{where}: {name} is empty")
    if any(not math.isfinite(a) for a in axis):
        raise LibertyValueError(f"{where}: {name} holds a value that is not finite: {axis}")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise LibertyValueError(f"{where}: {name} is not strictly increasing: {axis}")


def _checked(v: float, where: str) -> float:
    if not math.isfinite(v):
        raise LibertyValueError(f"{where}: values hold {v}")
    return v
