"""Liberty Boolean functions of a cell file (next_state), and the capture each side state gives a bench:
which data pin carries it, the value stored before the judged clock edge, the value captured at it, and
the input vector that stores a given value whatever the state variable holds."""
from __future__ import annotations

import itertools
import re

from cusp.errors import CuspError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+]))")


class FunctionError(CuspError):
    """A function text the parser cannot read, or a side state it cannot evaluate."""


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise FunctionError(f"function {text!r}: cannot read {text[pos:].strip()!r}")
        out.append(m.group(1) or m.group(2))
        pos = m.end()
    if not out:
        raise FunctionError("function is empty")
    return out


def parse(text: str):
    """The function as nested tuples: ('var', NAME), ('not', x), ('and'|'or'|'xor', a, b). Binding, tightest
    first: ' and !, ^, & * or a space, | +."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def orexpr():
        node = andexpr()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, andexpr())
        return node

    def andexpr():
        node = xorexpr()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(") or peek()[0].isalpha()
                                                                or peek()[0] == "_")):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, xorexpr())
        return node

    def xorexpr():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        t = peek()
        if t is None:
            raise FunctionError(f"function {text!r}: ends where an operand is expected")
        if t == "!":
            take()
            node = ("not", unary())
        elif t == "(":
            take()
            node = orexpr()
            if peek() != ")":
                raise FunctionError(f"function {text!r}: unclosed parenthesis")
            take()
        elif t[0].isalpha() or t[0] == "_":
            node = ("var", take())
        else:
            raise FunctionError(f"function {text!r}: {t!r} where an operand is expected")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    node = orexpr()
    if pos != len(toks):
        raise FunctionError(f"function {text!r}: {toks[pos]!r} after the end of the expression")
    return node


def names(node) -> set[str]:
    if node[0] == "var":
        return {node[1]}
    return set().union(*(names(n) for n in node[1:]))


def value(node, levels: dict) -> int:
    kind = node[0]
    if kind == "var":
        if node[1] not in levels:
            raise FunctionError(f"no level for {node[1]}")
        return 1 if levels[node[1]] else 0
    if kind == "not":
        return 1 - value(node[1], levels)
    a, b = value(node[1], levels), value(node[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def determined(node, levels: dict, state: str) -> int | None:
    """The function's value at `levels` whatever the state variable holds (levels may name it), or None
    where it depends on it."""
    if state in levels:
        return value(node, levels)
    got = {value(node, dict(levels, **{state: s})) for s in (0, 1)}
    return got.pop() if len(got) == 1 else None


def carrier(spec, state: dict) -> str:
    """The data pin a clock-to-Q or min_pulse_width bench toggles: the one the side state leaves unnamed, which
    the next state must follow (0 stores 0, 1 stores 1) in that state."""
    free = [p for p in spec.data if p not in state]
    if len(free) != 1:
        raise FunctionError(f"{spec.name}: side state {state} leaves {len(free)} data pins free ({', '.join(free)}), "
                            "not one to carry the capture")
    pin = free[0]
    node, iq = parse(spec.ff["next_state"]), spec.ff["states"][0]
    got = [determined(node, dict(state, **{pin: v}), iq) for v in (0, 1)]
    if got != [0, 1]:
        raise FunctionError(f"{spec.name}: in side state {state} next_state {spec.ff['next_state']!r} does not "
                            f"follow {pin} (gives {got} for {pin} = 0, 1)")
    return pin


def capture(spec, state: dict, pin: str, check: str, new: int) -> dict:
    """A setup or hold bench of data pin `pin` whose judged edge goes to `new`, in a side state naming every
    other data pin it needs (and the stored value IQ where the next state depends on it): {stored, captured,
    preset}. stored: Q before the judged clock edge; captured: the next state with the pin at its level at that
    edge (setup: the new one, hold: the old one); preset: the input levels under which a storing clock pulse stores `stored` whatever IQ holds
    (the side state's own where they do, else the fewest pins changed, in the cell file's pin order)."""
    node, iq = parse(spec.ff["next_state"]), spec.ff["states"][0]
    base = {k: v for k, v in state.items() if k != iq}
    swing = [determined(node, dict(state, **{pin: v}), iq) for v in (0, 1)]
    if None in swing or swing[0] == swing[1]:
        raise FunctionError(f"{spec.name}: in side state {state} {pin} does not change the captured value of "
                            f"{spec.ff['next_state']!r}")
    old = 1 - new
    captured = swing[new if check == "setup" else old]
    if iq in state:
        stored = stored_of(spec, state)
    else:
        stored = swing[old if check == "setup" else new]
    first = dict(base, **{pin: old if check == "setup" else new})
    missing = [p for p in spec.data if p not in first]
    if missing:
        raise FunctionError(f"{spec.name}: side state {state} gives no level to {', '.join(missing)}")
    order = list(spec.data)
    for n in range(len(order) + 1):
        for flip in itertools.combinations(order, n):
            trial = {p: (1 - first[p]) if p in flip else first[p] for p in order}
            if determined(node, trial, iq) == stored:
                return {"stored": stored, "captured": captured, "preset": trial}
    raise FunctionError(f"{spec.name}: no input levels store {stored} whatever {iq} holds")


def holding_levels(spec) -> list[tuple[str, int]]:
    """(pin, level) of each data pin level under which next_state is the stored value whatever the other data
    pins hold: a clock edge there changes no output."""
    node, iq = parse(spec.ff["next_state"]), spec.ff["states"][0]
    out = []
    for pin in spec.data:
        others = [p for p in spec.data if p != pin]
        for level in (0, 1):
            holds = True
            for bits in itertools.product((0, 1), repeat=len(others)):
                for q in (0, 1):
                    if value(node, dict(zip(others, bits), **{pin: level, iq: q})) != q:
                        holds = False
            if holds:
                out.append((pin, level))
    return out


def stored_of(spec, state: dict) -> int:
    """The value a side state stores before a min_pulse_width pulse: its IQ where it names one, else 0."""
    iq = spec.ff["states"][0]
    v = state.get(iq, 0)
    if v not in (0, 1):
        raise FunctionError(f"{spec.name}: side state {state} gives {iq} the level {v!r}, not 0 or 1")
    return v
