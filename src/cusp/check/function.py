"""A Liberty function (next_state, function) as a tree of tuples: ("pin", name), ("const", 0 | 1),
("not", a), ("and", a, b), ("or", a, b), ("xor", a, b).

Operators as Liberty writes them: ! (prefix) and ' (postfix) not, ^ xor, & and * and, + and | or, and two
operands side by side (a space, or "A(B)") an and. Binding from tightest: not, the side-by-side and, ^,
& and *, + and | (the order OpenSTA's reader uses); binary operators group from the left. Bus pins (A[0])
are not read.
"""
from __future__ import annotations

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])(?![\w\[])|([!'^&*+|()]))")
_STARTS = ("!", "(")


def _tokens(text: str, error) -> list[tuple[str, str, int]]:
    """(kind, text, column) of each token: kind name, const or op; anything else raises `error`."""
    out, i = [], 0
    while True:
        while i < len(text) and text[i].isspace():
            i += 1
        if i == len(text):
            return out
        m = _TOKEN.match(text, i)
        if m is None:
            raise error(f"{text!r}: unexpected {text[i]!r} at column {i + 1}")
        kind = "name" if m.group(1) else "const" if m.group(2) else "op"
        out.append((kind, m.group(m.lastindex), m.start(m.lastindex) + 1))
        i = m.end()


class _Reader:
    def __init__(self, text: str, error):
        self.text, self.error = text, error
        self.tokens = _tokens(text, error)
        self.k = 0

    def peek(self) -> tuple[str, str, int] | None:
        return self.tokens[self.k] if self.k < len(self.tokens) else None

    def take(self, *ops: str) -> bool:
        t = self.peek()
        if t is not None and t[0] == "op" and t[1] in ops:
            self.k += 1
            return True
        return False

    def fail(self, expected: str):
        t = self.peek()
        at = "the end" if t is None else f"{t[1]!r} at column {t[2]}"
        raise self.error(f"{self.text!r}: {expected} expected, found {at}")

    def any_or(self):
        e = self.any_and()
        while self.take("+", "|"):
            e = ("or", e, self.any_and())
        return e

    def any_and(self):
        e = self.any_xor()
        while self.take("&", "*"):
            e = ("and", e, self.any_xor())
        return e

    def any_xor(self):
        e = self.side_by_side()
        while self.take("^"):
            e = ("xor", e, self.side_by_side())
        return e

    def side_by_side(self):
        e = self.unary()
        while (t := self.peek()) is not None and (t[0] != "op" or t[1] in _STARTS):
            e = ("and", e, self.unary())
        return e

    def unary(self):
        if self.take("!"):
            return ("not", self.unary())
        e = self.operand()
        while self.take("'"):
            e = ("not", e)
        return e

    def operand(self):
        t = self.peek()
        if t is None or (t[0] == "op" and t[1] != "("):
            self.fail("a pin, 0, 1, ! or (")
        self.k += 1
        if t[0] == "name":
            return ("pin", t[1])
        if t[0] == "const":
            return ("const", int(t[1]))
        e = self.any_or()
        if not self.take(")"):
            self.fail("')'")
        return e


def parse(text: str, error) -> tuple:
    """The tree of `text`; an empty or garbled function raises `error` (an exception class)."""
    r = _Reader(text, error)
    if not r.tokens:
        raise error(f"{text!r}: an empty function")
    e = r.any_or()
    if r.peek() is not None:
        r.fail("an operator")
    return e


def names(e: tuple) -> set[str]:
    """The pins (and state variables) the tree names."""
    if e[0] == "pin":
        return {e[1]}
    if e[0] == "const":
        return set()
    return set().union(*(names(a) for a in e[1:]))


def value(e: tuple, levels: dict[str, int]) -> int:
    """0 or 1 with each named pin at its level in `levels` (a name missing there is a KeyError)."""
    kind = e[0]
    if kind == "pin":
        return 1 if levels[e[1]] else 0
    if kind == "const":
        return e[1]
    if kind == "not":
        return 1 - value(e[1], levels)
    a, b = value(e[1], levels), value(e[2], levels)
    if kind == "and":
        return a & b
    if kind == "or":
        return a | b
    return a ^ b
