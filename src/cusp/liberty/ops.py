"""Library operations: subset (named cells, or every cell but those, and what they use), merge and scale.

merge takes the first library's header and units, converts the others' values into
them, writes each library-level default that differs into the cells and pins that
inherited it, and refuses (MergeError naming the attribute, both values and both
files) whatever it cannot reconcile without changing what a cell means.
"""

from __future__ import annotations

import difflib
import math
from pathlib import Path

from .errors import LibertyLookupError, LibertyValueError, MergeError, UnitError
from .model import Attr, Cell, Complex, Group, Library, Value, is_template
from .parse import parse_file
from .units import UNIT_ATTRS, convert, library_units, unit_of_kind
from .write import write_file

# Header attributes that must be equal in every merged library.
MATCHED_ATTRS = tuple(f"{kind}_pct_{edge}" for kind in
                      ("input_threshold", "output_threshold", "slew_lower_threshold",
                       "slew_upper_threshold") for edge in ("rise", "fall")) + ("slew_derate_from_library", "delay_model")

# Library-level attributes that describe the file, not its cells: they may differ, the first file's kept.
METADATA_ATTRS = ("comment", "date", "revision", "version")

# Library defaults that can be written on the cell or pin that inherits them:
# default -> (attribute, "cell" or "pin", pin directions it applies to; None: every pin).
# default_max_transition goes on every pin, as the broadest reader applies it.
PUSHED_DEFAULTS = {
    "default_max_transition": ("max_transition", "pin", None),
    "default_input_pin_cap": ("capacitance", "pin", {"input"}),
    "default_output_pin_cap": ("capacitance", "pin", {"output"}),
    "default_inout_pin_cap": ("capacitance", "pin", {"inout"}),
    "default_fanout_load": ("fanout_load", "pin", {"input", "inout"}),
    "default_max_capacitance": ("max_capacitance", "pin", {"output", "inout"}),
    "default_max_fanout": ("max_fanout", "pin", {"output", "inout"}),
    "default_cell_leakage_power": ("cell_leakage_power", "cell", None),
}
_PIN_KINDS = ("pin", "bus", "bundle")


# ----------------------------------------------------------------- subset

def subset(lib: Group, cells: list[str], exclude: bool = False) -> Group:
    """A library with `lib`'s header, the named cells (full or short names, in library
    order), or with `exclude` every cell but the named ones, and only the templates that
    a kept table or header group references. Leaving out every cell is a LibertyValueError."""
    view = Library(lib)
    if not cells:
        raise LibertyValueError("subset needs at least one cell name" + (" to leave out" if exclude else ""))
    keep = {find_cell(view, name).name for name in cells}
    if exclude:
        keep = {c.name for c in view.cells()} - keep
        if not keep:
            raise LibertyValueError(f"every cell of library {view.name} is left out: no cell would be kept")
    kept = [it for it in lib.items
            if not (isinstance(it, Group) and (it.kind == "cell" and it.name not in keep or is_template(it)))]
    used = {id(it) for it in kept}
    for it in kept:
        if isinstance(it, Group):
            _templates_used(view, it, used)
    items = [it.copy() for it in lib.items if id(it) in used]
    return Group(lib.kind, list(lib.args), items, lib.line)


def subset_file(path, cells: list[str], exclude: bool = False) -> Group:
    """subset() of the Liberty file `path`; a lookup error names the file."""
    lib = parse_file(path)
    try:
        return subset(lib, cells, exclude)
    except LibertyLookupError as e:
        raise LibertyLookupError(f"{path}: {e}") from None


def find_cell(view: Library, name: str) -> Cell:
    """The cell `name` (full or short) as Library.cell finds it; an absent name is a
    LibertyLookupError naming the nearest cells by name (difflib), short names compared
    with a short name."""
    names = [c.name for c in view.cells()]
    if any(n == name or n.endswith("__" + name) for n in names):
        return view.cell(name)
    if not names:
        raise LibertyLookupError(f"library {view.name} has no cell {name!r}: it holds no cells")
    short = "__" not in name
    keys = {(n.split("__", 1)[-1] if short else n): n for n in reversed(names)}
    near = difflib.get_close_matches(name, list(keys), n=5, cutoff=0.0)
    raise LibertyLookupError(f"library {view.name} has no cell {name!r}; nearest: "
                             + ", ".join(keys[k] for k in near))


def _templates_used(view: Library, g: Group, used: set[int]) -> None:
    """Adds the id of every template that a table in `g` (or `g` itself) names."""
    if len(g.args) == 1 and g.name != "scalar" and g.complex("values") is not None:
        try:
            used.add(id(view.table_template(g)))
        except LibertyLookupError as e:
            raise LibertyLookupError(f"{g.label()} at line {g.line}: {e}") from None
    for sub in g.groups():
        _templates_used(view, sub, used)


# ----------------------------------------------------------------- merge

def merge(libs: list[Group], files: list[str]) -> Group:
    """One library from `libs` (read from `files`, named in messages): the first
    library's header and units; cells in the first library's order, then each new
    cell in file order; a cell found again with the same content kept once."""
    if not libs or len(libs) != len(files):
        raise LibertyValueError(f"merge needs one file name per library ({len(libs)} libraries, "
                                f"{len(files)} names)")
    for lib, f in zip(libs, files):
        Library(lib)
        _unique_cells(lib, f)
    out = libs[0].copy()
    origin = {g.name: files[0] for g in out.groups("cell")}
    for lib, f in zip(libs[1:], files[1:]):
        _merge_one(out, files[0], origin, _in_units_of(libs[0], files[0], lib, f), f)
    return out


def merged_files(paths) -> Group:
    """merge() of the Liberty files `paths`, named in messages as given."""
    paths = [Path(p) for p in paths]
    return merge([parse_file(p) for p in paths], [str(p) for p in paths])


def merge_files(paths, out_path) -> Group:
    """Read the Liberty files `paths`, merge them, write `out_path` (through a
    temporary file; nothing is written when reading or merging fails)."""
    merged = merged_files(paths)
    write_file(merged, out_path)
    return merged


def _unique_cells(lib: Group, f: str) -> None:
    seen: set[str] = set()
    for g in lib.groups("cell"):
        if g.name in seen:
            raise MergeError(f"cell {g.name} is defined twice in {f}")
        seen.add(g.name)


def _in_units_of(base: Group, fa: str, lib: Group, fb: str) -> Group:
    """`lib` converted into the units of `base`."""
    ua, ub = library_units(base), library_units(lib)
    for dim, name in UNIT_ATTRS.items():
        if (ua[dim] is None) != (ub[dim] is None):
            raise MergeError(f"{name}: {_unit_text(ua[dim])} in {fa}, {_unit_text(ub[dim])} in {fb}")
    try:
        return convert(lib, {d: u.text for d, u in ua.items() if u is not None})
    except UnitError as e:
        raise UnitError(f"{fb}: {e}") from None


def _unit_text(u) -> str:
    return "absent" if u is None else u.text


def _merge_one(out: Group, fa: str, origin: dict[str, str], lib: Group, fb: str) -> None:
    """Merges converted library `lib` (from fb) into `out` (header from fa), in place."""
    _check_header(out, fa, lib, fb)
    pushed = _differing_defaults(out, fa, lib, fb)
    _check_other_attrs(out, fa, lib, fb)
    _merge_header_groups(out, fa, lib, fb)
    _merge_keyed_complexes(out, fa, lib, fb, "voltage_map", 1)
    _merge_keyed_complexes(out, fa, lib, fb, "define", 2)
    cells = {g.name: g for g in out.groups("cell")}
    for cell in lib.groups("cell"):
        cell = cell.copy()
        _write_defaults(cell, {n: lib.get(n) for n in pushed}, fb)
        if cell.name in cells:
            mine = cells[cell.name].copy()
            _write_defaults(mine, {n: out.get(n) for n in pushed if out.get(n) is not None}, origin[cell.name])
            d = _difference(mine, cell, "")
            if d is not None:
                where, va, vb = d
                raise MergeError(f"cell {cell.name} differs: {where}: {va} in {origin[cell.name]}, "
                                 f"{vb} in {fb}")
            continue
        out.items.insert(_after_last(out, "cell"), cell)
        cells[cell.name] = cell
        origin[cell.name] = fb


def _check_header(out: Group, fa: str, lib: Group, fb: str) -> None:
    nom = sorted({a.name for g in (out, lib) for a in g.attrs() if a.name.startswith("nom_")})
    _refuse_unequal(MATCHED_ATTRS + tuple(nom), out, fa, lib, fb)


def _refuse_unequal(names, out: Group, fa: str, lib: Group, fb: str) -> None:
    """MergeError naming the first of `names` whose value differs, both values and both files."""
    for name in names:
        va, vb = out.get(name), lib.get(name)
        if not _same_value(va, vb):
            raise MergeError(f"{name}: {_show(va)} in {fa}, {_show(vb)} in {fb}")


def _check_other_attrs(out: Group, fa: str, lib: Group, fb: str) -> None:
    """Every other library-level simple attribute (driver_model, *_mode, bus_naming_style, simulation, ...) must
    be equal, both absent or the same value: the merged library keeps one, and the other file's cells were
    written under theirs. Units are converted, defaults checked above, METADATA_ATTRS not compared."""
    skip = set(UNIT_ATTRS.values()) | set(METADATA_ATTRS) | set(MATCHED_ATTRS)
    names = []
    for g in (out, lib):
        for a in g.attrs():
            if a.name not in skip and not a.name.startswith(("default_", "nom_")) and a.name not in names:
                names.append(a.name)
    _refuse_unequal(names, out, fa, lib, fb)


def _differing_defaults(out: Group, fa: str, lib: Group, fb: str) -> list[str]:
    """Names of library defaults that differ and that the merge writes into lib's
    cells; MergeError for a difference that cannot be written there."""
    names = sorted({a.name for g in (out, lib) for a in g.attrs() if a.name.startswith("default_")})
    pushed = []
    for name in names:
        va, vb = out.get(name), lib.get(name)
        if _same_value(va, vb):
            continue
        if name not in PUSHED_DEFAULTS:
            raise MergeError(f"{name}: {_show(va)} in {fa}, {_show(vb)} in {fb}; this default "
                             "cannot be written on a cell or pin, so the merged library cannot keep both")
        if vb is None:
            raise MergeError(f"{name}: {_show(va)} in {fa}, {_show(vb)} in {fb}; the cells of {fb} "
                             f"would inherit {fa}'s default, and 'no default' cannot be written on a pin")
        pushed.append(name)
    return pushed


def _write_defaults(cell: Group, defaults: dict[str, Value], f: str) -> None:
    """Writes each default's value on the cell or top-level pins of `cell` that lack
    the attribute it sets (a bus or bundle carries it for the pins inside)."""
    for name, value in defaults.items():
        attr, level, directions = PUSHED_DEFAULTS[name]
        if level == "cell":
            if cell.attr(attr) is None:
                cell.items.append(Attr(attr, value))
            continue
        for pin in (g for g in cell.groups() if g.kind in _PIN_KINDS):
            if pin.attr(attr) is not None:
                continue
            if directions is not None:
                d = pin.get("direction")
                if d is None:
                    raise MergeError(f"{name} differs between the merged files, and {pin.label()} of "
                                     f"cell {cell.name} in {f} has no direction to tell whether it applies")
                if d.as_str() not in directions:
                    continue
            pin.items.append(Attr(attr, value))


def _merge_header_groups(out: Group, fa: str, lib: Group, fb: str) -> None:
    """Library-level groups other than cells: same kind and name must match; a
    template or other group only in lib is added; operating_conditions must be the same set."""
    mine = _header_groups(out)
    theirs = _header_groups(lib)
    for key in list(mine) + [k for k in theirs if k not in mine]:
        kind, name = key
        if key not in theirs or key not in mine:
            if kind == "operating_conditions":
                va = "present" if key in mine else "absent"
                vb = "present" if key in theirs else "absent"
                raise MergeError(f"operating_conditions ({name}): {va} in {fa}, {vb} in {fb}")
            if key in theirs:
                for g in theirs[key]:
                    out.items.insert(_new_group_position(out, g), g.copy())
            continue
        ga, gb = mine[key], theirs[key]
        if len(ga) != len(gb):
            raise MergeError(f"{kind} ({name}): {len(ga)} groups in {fa}, {len(gb)} in {fb}")
        for a, b in zip(ga, gb):
            d = _difference(a, b, "")
            if d is not None:
                where, va, vb = d
                what = "template" if is_template(a) else "group"
                raise MergeError(f"{what} {kind} ({name}): {where}: {va} in {fa}, {vb} in {fb}")


def _header_groups(lib: Group) -> dict[tuple[str, str | None], list[Group]]:
    out: dict[tuple[str, str | None], list[Group]] = {}
    for g in lib.groups():
        if g.kind != "cell":
            out.setdefault((g.kind, g.name), []).append(g)
    return out


def _merge_keyed_complexes(out: Group, fa: str, lib: Group, fb: str, name: str, nkey: int) -> None:
    """Library-level complex attributes keyed by their first `nkey` arguments
    (voltage_map by supply name, define by attribute and group): the same key must
    hold the same remaining arguments; a key only in lib is added."""
    def keyed(g: Group) -> dict[tuple, Complex]:
        return {tuple(a.as_str() for a in c.args[:nkey]): c for c in g.items
                if isinstance(c, Complex) and c.name == name}
    mine = keyed(out)
    for key, c in keyed(lib).items():
        if key not in mine:
            out.items.insert(_after_last(out, name), c.copy())
            mine[key] = c
        elif not _same_args(mine[key].args, c.args):
            raise MergeError(f"{name} ({', '.join(key)}): {_show_args(mine[key].args[nkey:])} in {fa}, "
                             f"{_show_args(c.args[nkey:])} in {fb}")


def _new_group_position(out: Group, g: Group) -> int:
    """After the last group of g's kind, else after the last template, else before
    the first cell, else at the end."""
    kinds = [i for i, it in enumerate(out.items) if isinstance(it, Group) and it.kind == g.kind]
    if kinds:
        return kinds[-1] + 1
    templates = [i for i, it in enumerate(out.items) if isinstance(it, Group) and is_template(it)]
    if templates:
        return templates[-1] + 1
    cells = [i for i, it in enumerate(out.items) if isinstance(it, Group) and it.kind == "cell"]
    return cells[0] if cells else len(out.items)


def _after_last(out: Group, name: str) -> int:
    """Index just after the last cell group (name "cell") or complex attribute `name`,
    else the end of the library (cells) or before the first group (complex attributes)."""
    found = [i for i, it in enumerate(out.items)
             if (name == "cell" and isinstance(it, Group) and it.kind == "cell")
             or (name != "cell" and isinstance(it, Complex) and it.name == name)]
    if found:
        return found[-1] + 1
    if name == "cell":
        return len(out.items)
    groups = [i for i, it in enumerate(out.items) if isinstance(it, Group)]
    return groups[0] if groups else len(out.items)


# ----------------------------------------------------------------- comparing content

def _same_value(a: Value | None, b: Value | None) -> bool:
    """Equal values: both absent, equal number lists (to 1e-9 relative, the %.10g
    of a conversion), or equal text."""
    if a is None or b is None:
        return a is None and b is None
    if a.is_number_list() and b.is_number_list():
        xa, xb = a.as_floats(), b.as_floats()
        return len(xa) == len(xb) and all(math.isclose(x, y, rel_tol=1e-9, abs_tol=0.0)
                                          for x, y in zip(xa, xb))
    return a.as_str() == b.as_str()


def _same_args(a: list[Value], b: list[Value]) -> bool:
    return len(a) == len(b) and all(_same_value(x, y) for x, y in zip(a, b))


def _show(v: Value | None) -> str:
    return "absent" if v is None else v.source()


def _show_args(args: list[Value]) -> str:
    return ", ".join(a.source() for a in args)


def _difference(x: Group, y: Group, path: str) -> tuple[str, str, str] | None:
    """The first place where groups x and y differ, as (where, x's value, y's value),
    or None. Simple attributes are compared by name; complex attributes and
    subgroups in order."""
    if x.kind != y.kind or not _same_args(x.args, y.args):
        return (path.rstrip(" /") or "group", x.label(), y.label())
    ax = {a.name: a.value for a in x.attrs()}
    ay = {a.name: a.value for a in y.attrs()}
    for name in list(ax) + [n for n in ay if n not in ax]:
        if not _same_value(ax.get(name), ay.get(name)):
            return (path + name, _show(ax.get(name)), _show(ay.get(name)))
    ox = [i for i in x.items if not isinstance(i, Attr)]
    oy = [i for i in y.items if not isinstance(i, Attr)]
    for i, j in zip(ox, oy):
        if isinstance(i, Group) and isinstance(j, Group):
            d = _difference(i, j, f"{path}{i.label()} / ")
            if d is not None:
                return d
        elif isinstance(i, Complex) and isinstance(j, Complex):
            if i.name != j.name or not _same_args(i.args, j.args):
                return (path + i.name, f"{i.name}({_show_args(i.args)})", f"{j.name}({_show_args(j.args)})")
        else:
            return (path.rstrip(" /") or "group", _label(i), _label(j))
    if len(ox) != len(oy):
        extra = (ox if len(ox) > len(oy) else oy)[min(len(ox), len(oy))]
        there = ("present", "absent") if len(ox) > len(oy) else ("absent", "present")
        return (path + _label(extra), *there)
    return None


def _label(item) -> str:
    if isinstance(item, Group):
        return item.label()
    return f"{item.name}({_show_args(item.args)})"


# ----------------------------------------------------------------- scale

def scale(lib: Group, units: dict[str, str]) -> Group:
    """A copy of `lib` in `units` (dimension or unit attribute name -> unit text, at
    least one), every value of a changed dimension converted (units.convert)."""
    _read_units(units)
    return convert(lib, units)


def scale_file(path, units: dict[str, str]) -> Group:
    """scale() of the Liberty file `path`; the units are read before the file, and a
    value that cannot be converted is a UnitError naming the file."""
    _read_units(units)
    lib = parse_file(path)
    try:
        return convert(lib, units)
    except UnitError as e:
        raise UnitError(f"{path}: {e}") from None


def _read_units(units: dict[str, str]) -> None:
    if not units:
        raise UnitError("scale needs at least one unit to convert to")
    for key, text in units.items():
        unit_of_kind(key, text)
