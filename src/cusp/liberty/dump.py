"""The lines `cusp read` prints: one item a line, the item's kind first (library, unit,
threshold, voltage_map, operating_conditions, template, cell, pin, pg_pin, arc, table), its
path next, then key=value words in a fixed order for each kind.

A path joins names with `/`: a cell, pin, bus, bundle or pg_pin by its name, any other
group by its kind, with #N (from 1, in file order) when its parent holds more than one group
of that kind; a table of the library itself (normalized_driver_waveform) has a path that
starts with `/`. A value is the file's own text: numbers as written, strings without their
quotes. An absent attribute prints `-` and no Liberty default is filled in (an absent
timing_type prints `-`, not combinational; a header unit line gives the unit in effect beside
what the file says). A value that is empty, is `-`, or holds a blank, `=`,
`"` or a backslash is printed in double quotes with `"` and backslash escaped by a backslash.
Lists (pins, tables, variables) are joined by `,` and print `-` when empty. A table's size is
the length of each index, index_N of the table or else of its template, joined by `x` (`-`
without indices); `values` counts its numbers.
"""

from __future__ import annotations

import re
from collections import Counter

from .errors import LibertyError, LibertyValueError
from .model import Complex, Group, Library, Value, is_template
from .ops import find_cell
from .units import UNIT_ATTRS, CachedLibrary, library_units

KINDS = ("cells", "pins", "arcs", "tables", "header")
PIN_KINDS = ("pin", "bus", "bundle")
PIN_KEYS = ("direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
            "max_transition")
THRESHOLDS = tuple(f"{kind}_pct_{edge}" for kind in ("input_threshold", "output_threshold",
                                                     "slew_lower_threshold", "slew_upper_threshold")
                   for edge in ("rise", "fall")) + ("slew_derate_from_library",)
UNIT_ORDER = ("time", "capacitance", "voltage", "current", "resistance", "leakage_power")
LIBRARY_KEYS = ("delay_model", "default_operating_conditions", "nom_process", "nom_temperature",
                "nom_voltage")
OPCOND_KEYS = ("process", "temperature", "voltage", "tree_type")
_QUOTE = re.compile(r'[\s="\\]')


def summary(lib: Group) -> str:
    """`library NAME cells=N templates=M`."""
    view = Library(lib)
    templates = sum(1 for g in lib.groups() if is_template(g))
    return f"library {_word(view.name or '')} cells={len(lib.groups('cell'))} templates={templates}"


def lines(lib: Group, kind: str, cell: str | None = None) -> list[str]:
    """The --dump lines of `kind` (cells, pins, arcs, tables, header), of every cell or of
    the one named `cell` (full or short name)."""
    if kind not in KINDS:
        raise LibertyValueError(f"unknown dump kind {kind!r}; expected one of {', '.join(KINDS)}")
    view = CachedLibrary(lib)
    if kind == "header":
        if cell is not None:
            raise LibertyValueError("--cell narrows cells, pins, arcs and tables, not the header")
        return header_lines(view)
    cells = [find_cell(view, cell).group] if cell is not None else lib.groups("cell")
    out: list[str] = []
    if kind == "tables" and cell is None:
        out += table_lines(view, lib, "")
    for g in cells:
        out += {"cells": cell_lines, "pins": pin_lines, "arcs": arc_lines,
                "tables": table_lines}[kind](view, g, g.name)
    return out


def header_lines(view: Library) -> list[str]:
    lib = view.group
    out = [summary(lib) + "".join(f" {k}={_value(lib.get(k))}" for k in LIBRARY_KEYS)]
    units = library_units(lib)
    for dim in UNIT_ORDER:
        name = UNIT_ATTRS[dim]
        if name == "capacitive_load_unit":
            c = lib.complex(name)
            given = "-" if c is None else _word(",".join(a.as_str() for a in c.args))
        else:
            given = _value(lib.get(name))
        out.append(f"unit {name} value={given} in_effect={_unit(units[dim])}")
    out += [f"threshold {name} value={_value(lib.get(name))}" for name in THRESHOLDS]
    for c in lib.items:
        if isinstance(c, Complex) and c.name == "voltage_map" and len(c.args) == 2:
            out.append(f"voltage_map {_word(c.args[0].as_str())} value={_word(c.args[1].as_str())}")
    for g in lib.groups("operating_conditions"):
        out.append(f"operating_conditions {_word(g.name or '')}"
                   + "".join(f" {k}={_value(g.get(k))}" for k in OPCOND_KEYS))
    for g in lib.groups():
        if is_template(g):
            variables = [g.get(f"variable_{n}") for n in range(1, 10)]
            names = [v.as_str() for v in variables if v is not None]
            out.append(f"template {_word(g.name or '')} group={g.kind} variables={_list(names)} "
                       f"size={_size(g, None)}")
    return out


def cell_lines(view: Library, cell: Group, path: str) -> list[str]:
    pins = [g.name or "" for g in cell.groups() if g.kind in PIN_KINDS]
    pg_pins = [g.name or "" for g in cell.groups("pg_pin")]
    return [f"cell {_word(path)} area={_value(cell.get('area'))} pins={_list(pins)} pg_pins={_list(pg_pins)}"]


def pin_lines(view: Library, g: Group, path: str) -> list[str]:
    out = []
    for sub, here in _children(g, path):
        if sub.kind in PIN_KINDS:
            out.append(f"pin {_word(here)} group={sub.kind}"
                       + "".join(f" {k}={_value(sub.get(k))}" for k in PIN_KEYS))
            out += pin_lines(view, sub, here)
        elif sub.kind == "pg_pin":
            out.append(f"pg_pin {_word(here)} pg_type={_value(sub.get('pg_type'))} "
                       f"voltage_name={_value(sub.get('voltage_name'))}")
    return out


def arc_lines(view: Library, g: Group, path: str) -> list[str]:
    out = []
    for sub, here in _children(g, path):
        if sub.kind in PIN_KINDS:
            out += arc_lines(view, sub, here)
        elif sub.kind == "timing":
            tables = [t.kind for t in sub.groups() if t.complex("values") is not None]
            out.append(f"arc {_word(here)}"
                       + "".join(f" {k}={_value(sub.get(k))}"
                                 for k in ("related_pin", "timing_type", "timing_sense", "when"))
                       + f" tables={_list(tables)}")
    return out


def table_lines(view: Library, g: Group, path: str) -> list[str]:
    out = []
    for sub, here in _children(g, path):
        if sub.kind == "cell" or is_template(sub):
            continue
        values = sub.complex("values")
        if values is not None:
            count = sum(len(v.as_str().split(",")) for v in values.args)
            template = _word(sub.name) if len(sub.args) == 1 else "-"
            out.append(f"table {_word(here)} group={sub.kind} template={template} "
                       f"size={_size(sub, view)} values={count}")
        out += table_lines(view, sub, here)
    return out


def _children(g: Group, path: str):
    """(group, path) of each subgroup of `g`, in file order."""
    counts = Counter(s.kind for s in g.groups())
    seen: Counter = Counter()
    for sub in g.groups():
        seen[sub.kind] += 1
        if sub.kind in PIN_KINDS + ("pg_pin", "cell"):
            name = sub.name or ""
        else:
            name = sub.kind + (f"#{seen[sub.kind]}" if counts[sub.kind] > 1 else "")
        yield sub, f"{path}/{name}"


def _size(table: Group, view: Library | None) -> str:
    template = None
    if view is not None and len(table.args) == 1 and table.name != "scalar":
        try:
            template = view.table_template(table)
        except LibertyError:
            template = None
    sizes = []
    for n in range(1, 10):
        c = table.complex(f"index_{n}")
        if c is None and template is not None:
            c = template.complex(f"index_{n}")
        if c is None:
            break
        sizes.append(sum(len(a.as_str().split(",")) for a in c.args))
    return "x".join(str(s) for s in sizes) or "-"


def _unit(u) -> str:
    if u is None:
        return "-"
    m = u.multiplier
    return (str(m.numerator) if m.denominator == 1 else str(float(m))) + u.symbol


def _value(v: Value | None) -> str:
    return "-" if v is None else _word(v.as_str())


def _list(names: list[str]) -> str:
    return _word(",".join(names)) if names else "-"


def _word(text: str) -> str:
    if text in ("", "-") or _QUOTE.search(text):
        return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return text
