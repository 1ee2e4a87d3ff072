from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from cusp.errors import CornerError, KitError
from cusp.liberty.model import Cell, Complex, Group, is_template
from cusp.liberty.parse import parse_text
from cusp.spice.corner import Corner, parse_corner
from cusp.spice.kit import file_key

AGREE = 1e-6        # temperature (C) and voltage (V) of the name and the header agree within this

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
FIGURES = ("input_threshold_pct_rise", "input_threshold_pct_fall",
           "output_threshold_pct_rise", "output_threshold_pct_fall",
           "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
           "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
           "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")
WORDS = ("default_operating_conditions", "delay_model", "in_place_swap_mode")
# header groups no written cell uses: normalized_driver_waveform names driver_waveform_template
LEFT_OUT = ("normalized_driver_waveform",)


def _corner(corner) -> Corner:
    return corner if isinstance(corner, Corner) else parse_corner(corner)


def read_header(kit, corner) -> dict:
    """The header of the kit's shipped Liberty of `corner` (a Corner or its name); see header_of."""
    corner = _corner(corner)
    return header_of(kit.liberty(corner), corner)


def header_of(path, corner) -> dict:
    """The header of a Liberty file, checked against `corner`.

    Returns {"path", "library" (the library Group with every item before the first cell),
    "items" (those items, Attr/Complex/Group in file order, but the templates and the groups
    of LEFT_OUT, for assembly to copy), "figures" (thresholds in %, slew_derate_from_library,
    nom_* as floats), "units" ({name: text}; capacitive_load_unit: (float, unit)),
    "operating_conditions" ({name: {voltage, process, temperature}}), "default_operating_conditions",
    "voltage_map" ({name: V}), "delay_model", "in_place_swap_mode", "library_features", "technology"}.
    A missing attribute or a header that disagrees with the corner is CornerError.
    """
    corner = _corner(corner)
    path = Path(path)
    text = _liberty_text(str(path))
    cut = _first_cell(text)
    if cut is None:
        raise CornerError(f"{path}: no cell group found, so there is no header to cut")
    lib = parse_text(text[:cut] + "\n}\n", str(path))
    where = f"{path}"
    out: dict = {"path": path, "library": lib,
                 "items": [i for i in lib.items if not _left_out(i)]}
    out["units"] = {u: _need(lib, u, where).as_str() for u in UNITS}
    cap = lib.complex("capacitive_load_unit")
    if cap is None or len(cap.args) != 2:
        raise CornerError(f"{where}: capacitive_load_unit (scale, unit) is missing or garbled")
    out["units"]["capacitive_load_unit"] = (_float(cap.args[0], "capacitive_load_unit", where), cap.args[1].as_str())
    out["figures"] = {f: _float(_need(lib, f, where), f, where) for f in FIGURES}
    for w in WORDS:
        out[w] = _need(lib, w, where).as_str()
    ops = {}
    for g in lib.groups("operating_conditions"):
        ops[g.name] = {k: _float(_need(g, k, f"{where} operating_conditions {g.name}"), k, where)
                       for k in ("voltage", "process", "temperature")}
    if not ops:
        raise CornerError(f"{where}: no operating_conditions group")
    out["operating_conditions"] = ops
    vmap = {}
    for c in lib.items:
        if isinstance(c, Complex) and c.name == "voltage_map":
            if len(c.args) != 2:
                raise CornerError(f"{where} line {c.line}: voltage_map needs (name, volts)")
            vmap[c.args[0].as_str()] = _float(c.args[1], "voltage_map", where)
    if not vmap:
        raise CornerError(f"{where}: no voltage_map")
    out["voltage_map"] = vmap
    for name in ("library_features", "technology"):
        c = lib.complex(name)
        if c is None:
            raise CornerError(f"{where}: no {name}")
        out[name] = ", ".join(a.as_str() for a in c.args)
    _agree(corner, out, where)
    return out


def _agree(corner: Corner, header: dict, where: str) -> None:
    """The corner name and the header's default operating_conditions (and nom_*) must agree."""
    name = header["default_operating_conditions"]
    ops = header["operating_conditions"]
    if name not in ops:
        raise CornerError(f"{where}: default_operating_conditions {name!r} names no operating_conditions group "
                          f"(groups: {', '.join(ops)})")
    try:
        named = parse_corner(name)
    except CornerError:
        raise CornerError(f"{where}: operating_conditions name {name!r} is not a corner name; "
                          f"cannot check it against corner {corner.name}") from None
    oc = ops[name]
    fig = header["figures"]
    wrong = []
    if named.process != corner.process:
        wrong.append(f"process {named.process} (operating_conditions {name}) against {corner.process}")
    if abs(oc["temperature"] - corner.temperature) > AGREE:
        wrong.append(f"temperature {oc['temperature']:.10g} C (operating_conditions {name}) against {corner.temperature:.10g} C")
    if abs(oc["voltage"] - corner.voltage) > AGREE:
        wrong.append(f"voltage {oc['voltage']:.10g} V (operating_conditions {name}) against {corner.voltage:.10g} V")
    if abs(fig["nom_temperature"] - corner.temperature) > AGREE:
        wrong.append(f"nom_temperature {fig['nom_temperature']:.10g} C against {corner.temperature:.10g} C")
    if abs(fig["nom_voltage"] - corner.voltage) > AGREE:
        wrong.append(f"nom_voltage {fig['nom_voltage']:.10g} V against {corner.voltage:.10g} V")
    if wrong:
        raise CornerError(f"corner {corner.name} disagrees with the header of {where} "
                          f"(operating_conditions {name}): " + "; ".join(wrong))


def _left_out(item) -> bool:
    return isinstance(item, Group) and (is_template(item) or item.kind in LEFT_OUT)


def _need(group: Group, name: str, where: str):
    v = group.get(name)
    if v is None:
        raise CornerError(f"{where}: header has no {name}")
    return v


def _float(value, name: str, where: str) -> float:
    try:
        return float(value.as_str())
    except ValueError:
        raise CornerError(f"{where}: {name} is not a number: {value.source()}") from None



def kit_cell(kit, corner, cell: str) -> Cell:
    """The shipped cell group of `corner`, cut out of the Liberty file and parsed alone.

    Cached: callers share the returned tree, so one that changes it works on group.copy().
    """
    corner = _corner(corner)
    return _kit_cell(*file_key(kit.liberty(corner), "shipped Liberty"), kit.resolve(cell))


@lru_cache(maxsize=64)
def _kit_cell(path: str, size: int, mtime_ns: int, full: str) -> Cell:
    text = _liberty_text(path)
    opener = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(full) + r'"?[ \t]*\)[ \t]*\{', re.M)
    found = [m.start() for m in opener.finditer(text)]
    if len(found) != 1:
        raise KitError(f"{path} has {len(found)} cell groups named {full}")
    start = found[0]
    end = _group_end(text, text.index("{", start), path)
    return Cell(parse_text(text[start:end], f"{path} (cell {full})"))



def _liberty_text(path: str) -> str:
    """The text of a Liberty file, read once while the file is unchanged (size and mtime)."""
    return _read_text(*file_key(path, "shipped Liberty"))


@lru_cache(maxsize=2)
def _read_text(path: str, size: int, mtime_ns: int) -> str:
    return Path(path).read_text()


# Tokens that matter for brace matching: strings (backslash escapes anything, as in liberty.lark),
# comments, braces, and the word `cell` with its `(`.
_TOKEN = re.compile(r'"(?:[^"\\\n]|\\(?:.|\n))*"|/\*.*?\*/|//[^\n]*|[{}]|\bcell\s*\(', re.S)


def _first_cell(text: str) -> int | None:
    """Offset of the first `cell (` group directly inside the library group, or None."""
    depth = 0
    for m in _TOKEN.finditer(text):
        tok = m.group(0)
        if tok == "{":
            depth += 1
        elif tok == "}":
            depth -= 1
        elif tok.startswith("cell") and depth == 1:
            return text.rfind("\n", 0, m.start()) + 1
    return None


def _group_end(text: str, brace: int, path: str) -> int:
    """Offset just past the '}' that closes the '{' at `brace`."""
    depth = 0
    for m in _TOKEN.finditer(text, brace):
        tok = m.group(0)
        if tok == "{":
            depth += 1
        elif tok == "}":
            depth -= 1
            if depth == 0:
                return m.end()
    raise KitError(f"{path}: the group opened at offset {brace} is not closed")
