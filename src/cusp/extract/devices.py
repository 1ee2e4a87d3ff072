from collections import Counter

from cusp.errors import ExtractError
from cusp.extract.netlist import Mos, Subckt, spice_number

DIGITS = 6      # W and L compared after rounding to 1e-6 of the netlist's unit (microns here)


def device_key(m: Mos, where: str = "") -> tuple:
    """(model, W, L, gate, bulk, {drain, source}): a MOS transistor is symmetric, so drain and source
    form an unordered pair; every other terminal keeps its role."""
    w = round(spice_number(m.params["w"], where), DIGITS)
    ln = round(spice_number(m.params["l"], where), DIGITS)
    return (m.model.lower(), w, ln, m.g, m.b, tuple(sorted((m.d, m.s))))


def _show(key: tuple) -> str:
    model, w, ln, g, b, ds = key
    return f"{model} W={w:g} L={ln:g} gate {g} bulk {b} drain/source {ds[0]} {ds[1]}"


def compare_devices(cell: str, plain: Subckt, extracted: Subckt) -> int:
    """Same transistor count and the same multiset of device_key in both netlists, else ExtractError
    naming the cell and every device found in one only. Returns the transistor count."""
    a = Counter(device_key(m, f"{cell} plain") for m in plain.mos)
    b = Counter(device_key(m, f"{cell} extracted") for m in extracted.mos)
    if a == b:
        return len(plain.mos)
    lines = [f"{cell}: the extracted netlist's transistors differ from the plain netlist's "
             f"({len(extracted.mos)} extracted, {len(plain.mos)} plain)"]
    for key, n in sorted((a - b).items()):
        lines.append(f"  plain only ({n}x): {_show(key)}")
    for key, n in sorted((b - a).items()):
        lines.append(f"  extracted only ({n}x): {_show(key)}")
    raise ExtractError("\n".join(lines))
