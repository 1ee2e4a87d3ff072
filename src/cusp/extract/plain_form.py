from __future__ import annotations

from cusp.errors import ExtractError
from cusp.extract.netlist import GEOMETRY, Subckt, spice_number


def geometry_text(um: float) -> str:
    """A length in microns as the kit's plain netlist writes it (0.65 -> 650000u, 1 -> 1e+06u),
    which the combined models' .option scale=1.0u turns back into microns."""
    n = um * 1e6
    if abs(n - round(n)) < 1e-6 * max(1.0, abs(n)):
        n = round(n)
    return f"{n:g}u" if float(n).is_integer() and abs(n) < 1e15 else f"{n:.10g}u"


def check_ports(cell: str, ports: list[str], plain_ports: list[str]) -> None:
    missing = [p for p in plain_ports if p not in ports]
    extra = [p for p in ports if p not in plain_ports]
    if missing or extra:
        raise ExtractError(f"{cell}: the extracted subckt's ports do not match the plain netlist's "
                           f"({' '.join(plain_ports)}): missing {' '.join(missing) or 'none'}; "
                           f"extra {' '.join(extra) or 'none'}")
    if len(set(ports)) != len(ports):
        raise ExtractError(f"{cell}: the extracted subckt names a port twice: {' '.join(ports)}")


def check_models(cell: str, sub: Subckt, models: frozenset[str], section: str) -> None:
    unknown = sorted({m.model for m in sub.mos if m.model.lower() not in models})
    if unknown:
        raise ExtractError(f"{cell}: device models {', '.join(unknown)} are not defined by section "
                           f"{section} of the combined models")


def check_nodes(cell: str, sub: Subckt, names: list[str], what: str) -> None:
    missing = [n for n in names if n not in sub.nodes()]
    if missing:
        raise ExtractError(f"{cell}: {what} names nodes that the netlist lacks: {' '.join(missing)}")


def write(sub: Subckt, plain_ports: list[str], header: list[str]) -> str:
    """The subckt with the plain netlist's port order, W and L as the plain netlist writes them,
    transistors and capacitors in a fixed order (Magic's capacitor order changes from run to run)."""
    check_ports(sub.name, sub.ports, plain_ports)
    rows = []
    for m in sub.mos:
        params = dict(m.params)
        for k in GEOMETRY:
            v = params[k]
            if not _bare(v):
                raise ExtractError(f"{sub.name}: transistor {m.name} has {k}={v}; microns without a unit "
                                   "suffix are expected from extract style ngspice()")
            params[k] = geometry_text(spice_number(v))
        rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in GEOMETRY)
        rows.append((m.model, f"{m.d} {m.g} {m.s} {m.b} {m.model} w={params['w']} l={params['l']}"
                     + (f" {rest}" if rest else "")))
    rows.sort()
    caps = sorted((tuple(sorted((c.a, c.b))), c.value) for c in sub.caps)
    out = list(header)
    out.append(f".subckt {sub.name} {' '.join(plain_ports)}")
    out += [f"X{k} {line}" for k, (_, line) in enumerate(rows)]
    out += [f"C{k} {a} {b} {v}" for k, ((a, b), v) in enumerate(caps)]
    out.append(".ends")
    return "\n".join(out) + "\n"


def _bare(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
