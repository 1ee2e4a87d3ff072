from __future__ import annotations

import re
from dataclasses import dataclass, field

from cusp.errors import ExtractError

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
GEOMETRY = ("w", "l")
JUNCTION = ("ad", "as", "pd", "ps")


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict[str, str]
    line: int = 0


@dataclass
class Cap:
    name: str
    a: str
    b: str
    value: str
    line: int = 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    mos: list[Mos] = field(default_factory=list)
    caps: list[Cap] = field(default_factory=list)

    def nodes(self) -> set[str]:
        out = set(self.ports)
        for m in self.mos:
            out |= {m.d, m.g, m.s, m.b}
        for c in self.caps:
            out |= {c.a, c.b}
        return out


def spice_number(text: str, where: str = "") -> float:
    """A SPICE number with its scale suffix (0.65, 650000u, 1e+06u, 0.135p, 1meg)."""
    m = _NUM.fullmatch(text.strip())
    if not m:
        raise ExtractError(f"{where}: {text!r} is not a SPICE number")
    return float(m.group(1)) * _SUFFIX[(m.group(2) or "").lower()]


def _lines(text: str, where: str) -> list[tuple[int, str]]:
    """Logical lines (continuations joined), with the number of the first physical line; comments dropped."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), start=1):
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not out:
                raise ExtractError(f"{where}:{no}: a continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + ln[1:].strip())
            continue
        out.append((no, ln))
    return out


def read_subckt(text: str, cell: str, where: str) -> Subckt:
    """The one subckt `cell` of a netlist holding X (four-terminal MOS) and C lines only.

    Anything else inside the subckt, a second subckt of that name, or none, is ExtractError naming
    the file and line.
    """
    found: Subckt | None = None
    current: Subckt | None = None
    for no, ln in _lines(text, where):
        words = ln.split()
        head = words[0].lower()
        at = f"{where}:{no}"
        if head == ".subckt":
            if current is not None:
                raise ExtractError(f"{at}: .subckt inside subckt {current.name}")
            if len(words) < 2:
                raise ExtractError(f"{at}: .subckt without a name")
            current = Subckt(words[1], [w for w in words[2:]])
            if any("=" in p for p in current.ports):
                raise ExtractError(f"{at}: subckt parameters are not expected: {ln}")
            continue
        if head == ".ends":
            if current is None:
                raise ExtractError(f"{at}: .ends with no .subckt open")
            if current.name == cell:
                if found is not None:
                    raise ExtractError(f"{where}: subckt {cell} is defined twice")
                found = current
            current = None
            continue
        if current is None:
            if head in (".end",):
                continue
            raise ExtractError(f"{at}: unexpected line outside any subckt: {ln}")
        if current.name != cell:
            continue
        if head.startswith("x"):
            current.mos.append(_mos(words, at, no))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractError(f"{at}: a capacitor needs name, two nodes and a value: {ln}")
            spice_number(words[3], at)
            current.caps.append(Cap(words[0], words[1], words[2], words[3], no))
        else:
            raise ExtractError(f"{at}: only transistors (X) and capacitors (C) are expected in {cell}: {ln}")
    if current is not None:
        raise ExtractError(f"{where}: subckt {current.name} is not closed by .ends")
    if found is None:
        raise ExtractError(f"{where}: no subckt {cell}")
    if not found.mos:
        raise ExtractError(f"{where}: subckt {cell} holds no transistor")
    return found


def _mos(words: list[str], at: str, no: int) -> Mos:
    plain = [w for w in words if "=" not in w]
    params = [w for w in words if "=" in w]
    if len(plain) != 6 or words[:6] != plain:
        raise ExtractError(f"{at}: a transistor needs name, drain, gate, source, bulk and model, then "
                           f"name=value parameters: {' '.join(words)}")
    out: dict[str, str] = {}
    for p in params:
        k, _, v = p.partition("=")
        k = k.lower()
        if not k or not v or k in out:
            raise ExtractError(f"{at}: garbled or repeated parameter {p!r}")
        out[k] = v
    for k in GEOMETRY:
        if k not in out:
            raise ExtractError(f"{at}: transistor {words[0]} has no {k}")
        if spice_number(out[k], at) <= 0:
            raise ExtractError(f"{at}: transistor {words[0]} has {k}={out[k]}, not positive")
    return Mos(words[0], *plain[1:5], model=plain[5], params=out, line=no)
