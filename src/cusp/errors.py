from __future__ import annotations

class CuspError(Exception):
    """Base class of the characteriser's errors."""


class SimError(CuspError):
    """An ngspice session that failed, or printed results that cannot be used.

    cell: the cell the session was for; table: the arc's table (the one whose MARK was seen last,
    or None before the first); point: (i, j) of the table's grid, or None when the failure is not
    at one point; message: what failed. str() names all four.
    """

    def __init__(self, cell: str, table: str | None, point: tuple[int, int] | None, message: str):
        self.cell = cell
        self.table = table
        self.point = point
        self.message = message
        where = "none" if table is None else table
        at = "none" if point is None else f"({point[0]}, {point[1]})"
        super().__init__(f"cell {cell}, table {where}, point {at}: {message}")

    def __reduce__(self):
        return (SimError, (self.cell, self.table, self.point, self.message))


class KitError(CuspError):
    """The kit (PDK root, kit name, cell library, netlist, LEF) is absent or does not hold what was asked."""


class CornerError(CuspError):
    """A garbled corner name, or a corner that disagrees with the shipped Liberty header."""


class ExtractError(CuspError):
    """Magic missing or failing, a garbled extracted netlist, or one that does not match the plain netlist."""


class MedianError(CuspError):
    """A signoff reference CSV that is absent or garbled, or a kit median that cannot be taken."""
