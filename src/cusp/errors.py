"""Errors of the characteriser: each names what failed."""


class CuspError(Exception):
    """Base class of the project's own errors."""


class SimError(CuspError):
    """An ngspice run that gives no value: an Error line, a failed measure, a missing RES line,
    a non-zero exit or a bracket end that does not behave. Names the cell, table (arc) and point."""

    def __init__(self, cell, table, point, message):
        self.cell, self.table, self.point, self.message = cell, table, point, message
        where = f"point {point}" if point is not None else "no point"
        super().__init__(f"{cell}: table {table}, {where}: {message}")


class KitError(CuspError):
    """The kit, a kit file or a cell in it is missing or ambiguous."""


class CornerError(CuspError):
    """A corner name that cannot be read, or one that disagrees with the shipped header."""
