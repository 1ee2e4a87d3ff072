"""Errors raised by the Liberty layer."""


class LibertyError(Exception):
    """Base class of every Liberty-layer error."""


class LibertySyntaxError(LibertyError):
    """Garbled Liberty text; str() is `file:line:col: what was expected`."""

    def __init__(self, filename, line, column, message):
        self.filename = filename
        self.line = line
        self.column = column
        self.message = message
        super().__init__(f"{filename}:{line}:{column}: {message}")


class LibertyValueError(LibertyError):
    """A value that cannot be read as asked (a number, a list, a table)."""


class LibertyLookupError(LibertyError):
    """A cell, pin, template or attribute that is absent or ambiguous."""


class UnitError(LibertyError):
    """A unit string that cannot be read, or a value whose dimension is unknown."""


class MergeError(LibertyError):
    """Libraries that cannot be merged without changing what a cell means."""
