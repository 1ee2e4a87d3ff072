"""Liberty units: unit strings, a library's units, which names carry which dimension,
and conversion of a library tree from its units into others.

Dimensions: time (time_unit), capacitance (capacitive_load_unit), voltage
(voltage_unit), resistance (pulling_resistance_unit), current (current_unit),
leakage_power (leakage_power_unit) and energy, whose unit is capacitive_load_unit x
voltage_unit^2 (internal_power tables). Scale factors are exact fractions, so a
conversion and its inverse give back the same %.10g numbers.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from fractions import Fraction

from .errors import LibertyError, UnitError
from .model import Attr, Complex, Group, Library, Value, is_template

TIME, CAP, VOLT, RES, CUR, LEAK, ENERGY = ("time", "capacitance", "voltage", "resistance",
                                           "current", "leakage_power", "energy")
BASE_DIMENSIONS = (TIME, CAP, VOLT, RES, CUR, LEAK)

# Library attribute holding each base dimension's unit, its SI base, and Liberty's
# default when the attribute is absent (None: Liberty gives none).
UNIT_ATTRS = {TIME: "time_unit", CAP: "capacitive_load_unit", VOLT: "voltage_unit",
              RES: "pulling_resistance_unit", CUR: "current_unit", LEAK: "leakage_power_unit"}
_BASE = {"s": TIME, "f": CAP, "v": VOLT, "ohm": RES, "a": CUR, "w": LEAK}
_LIBERTY_DEFAULT = {TIME: "1ns", VOLT: "1V", CUR: "1mA", RES: "1kohm", CAP: None, LEAK: None}
_PREFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6}
_UNIT_RE = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)?\s*([fpnumkM]?)(s|f|F|v|V|ohm|a|A|w|W)\s*$")


@dataclass(frozen=True)
class Unit:
    """A unit: `scale` (exact, in SI base units), its dimension, and the text read."""
    scale: Fraction
    dimension: str
    text: str

    @property
    def multiplier(self) -> Fraction:
        """The leading number of the unit string ("10ps" -> 10)."""
        return self.scale / Fraction(10) ** _PREFIX[self.prefix]

    @property
    def prefix(self) -> str:
        return _UNIT_RE.match(self.text).group(2)

    @property
    def symbol(self) -> str:
        """The unit without its number ("ps", "ff", "kohm")."""
        m = _UNIT_RE.match(self.text)
        return m.group(2) + m.group(3)


def parse_unit(text: str, dimension: str | None = None) -> Unit:
    """Read a unit string ("1ns", "10ps", "1pf", "1V", "1mA", "1kohm", "1nW").

    With `dimension`, a unit of another dimension is a UnitError."""
    m = _UNIT_RE.match(text)
    if m is None:
        raise UnitError(f"cannot read unit {text!r} (expected e.g. 1ns, 1ps, 1pf, 1ff, 1V, 1mA, 1kohm, 1nW)")
    number, prefix, base = m.groups()
    dim = _BASE[base.lower()]
    mult = Fraction(number) if number else Fraction(1)
    if mult <= 0:
        raise UnitError(f"unit {text!r} has a non-positive multiplier")
    if dimension is not None and dim != dimension:
        raise UnitError(f"unit {text!r} is a {dim} unit, expected a {dimension} unit")
    return Unit(mult * Fraction(10) ** _PREFIX[prefix], dim, text.strip())


def library_units(lib: Group) -> dict[str, Unit | None]:
    """The library's unit of each base dimension: its attribute, else Liberty's
    default, else None (capacitive_load_unit and leakage_power_unit have no default)."""
    Library(lib)
    out: dict[str, Unit | None] = {}
    for dim, name in UNIT_ATTRS.items():
        if dim == CAP:
            c = lib.complex(name)
            if c is None:
                out[dim] = None
                continue
            if len(c.args) != 2:
                raise UnitError(f"line {c.line}: capacitive_load_unit needs (number, unit), "
                                f"found {len(c.args)} arguments")
            out[dim] = parse_unit(c.args[0].as_str() + c.args[1].as_str(), CAP)
        else:
            v = lib.get(name)
            text = v.as_str() if v is not None else _LIBERTY_DEFAULT[dim]
            out[dim] = parse_unit(text, dim) if text is not None else None
    return out


# ----------------------------------------------------------------- dimension map

_PLAIN = None        # a number that no unit change alters

# Simple attributes by name, wherever they stand.
ATTR_DIMENSIONS: dict[str, str | None] = {
    # time
    "max_transition": TIME, "min_transition": TIME, "default_max_transition": TIME,
    "min_pulse_width_high": TIME, "min_pulse_width_low": TIME, "min_period": TIME,
    "intrinsic_rise": TIME, "intrinsic_fall": TIME,
    "default_intrinsic_rise": TIME, "default_intrinsic_fall": TIME,
    # capacitance
    "capacitance": CAP, "rise_capacitance": CAP, "fall_capacitance": CAP,
    "max_capacitance": CAP, "min_capacitance": CAP, "miller_cap_rise": CAP, "miller_cap_fall": CAP,
    "default_input_pin_cap": CAP, "default_output_pin_cap": CAP, "default_inout_pin_cap": CAP,
    "default_max_capacitance": CAP, "default_wire_load_capacitance": CAP,
    # voltage
    "nom_voltage": VOLT, "vil": VOLT, "vih": VOLT, "vimin": VOLT, "vimax": VOLT,
    "vol": VOLT, "voh": VOLT, "vomin": VOLT, "vomax": VOLT,
    # resistance
    "resistance": RES, "pulling_resistance": RES, "default_wire_load_resistance": RES,
    # current
    "pulling_current": CUR, "drive_current": CUR,
    # leakage power
    "cell_leakage_power": LEAK, "default_cell_leakage_power": LEAK,
    "default_leakage_power_density": LEAK,
    # plain numbers
    "area": _PLAIN, "revision": _PLAIN, "slope": _PLAIN, "fanout_load": _PLAIN,
    "max_fanout": _PLAIN, "min_fanout": _PLAIN, "default_fanout_load": _PLAIN,
    "default_max_fanout": _PLAIN, "default_wire_load_area": _PLAIN,
    "nom_process": _PLAIN, "nom_temperature": _PLAIN, "process": _PLAIN, "temperature": _PLAIN,
    "slew_derate_from_library": _PLAIN, "violation_delay_degrade_pct": _PLAIN,
    "input_threshold_pct_rise": _PLAIN, "input_threshold_pct_fall": _PLAIN,
    "output_threshold_pct_rise": _PLAIN, "output_threshold_pct_fall": _PLAIN,
    "slew_lower_threshold_pct_rise": _PLAIN, "slew_lower_threshold_pct_fall": _PLAIN,
    "slew_upper_threshold_pct_rise": _PLAIN, "slew_upper_threshold_pct_fall": _PLAIN,
    # a string the ss corners define (clk_width : "0.0000000400"): 40 ns in seconds, as a
    # simulator setting is written, so no library unit scales it
    "clk_width": _PLAIN,
}

# Simple attributes whose dimension depends on the group they stand in.
CONTEXT_ATTR_DIMENSIONS: dict[tuple[str, str], str | None] = {
    ("operating_conditions", "voltage"): VOLT,
    ("leakage_power", "value"): LEAK,
    ("wire_load", "capacitance"): CAP,
    ("wire_load", "area"): _PLAIN,
}

# Simple attributes that hold names or logic, never a quantity (some read as numbers,
# such as function : "1").
NOT_QUANTITY = frozenset({
    "function", "three_state", "x_function", "state_function", "power_down_function",
    "next_state", "clocked_on", "clocked_on_also", "enable", "enable_also", "data_in",
    "clear", "preset", "clear_preset_var1", "clear_preset_var2", "when", "sdf_cond",
    "related_pin", "related_output_pin", "related_power_pin", "related_ground_pin",
    "related_bias_pin", "voltage_name", "internal_node", "table", "variable_1",
    "variable_2", "variable_3", "driver_waveform_name", "driver_waveform_rise",
    "driver_waveform_fall", "cell_footprint", "is_needed", "is_inverting", "stage_type",
})

# Complex attributes: dimension of each argument (None: not a quantity).
COMPLEX_DIMENSIONS: dict[str, tuple] = {
    "voltage_map": (None, VOLT),
    "input_voltage_range": (VOLT, VOLT),
    "output_voltage_range": (VOLT, VOLT),
    "rise_capacitance_range": (CAP, CAP),
    "fall_capacitance_range": (CAP, CAP),
    "fanout_length": (_PLAIN, _PLAIN),
}
# Complex attributes that hold names, not quantities.
NOT_QUANTITY_COMPLEX = frozenset({"define", "technology", "library_features",
                                  "capacitive_load_unit", "pg_function"})

# Table groups: dimension of `values`.
TABLE_DIMENSIONS: dict[str, str | None] = {
    "cell_rise": TIME, "cell_fall": TIME, "rise_transition": TIME, "fall_transition": TIME,
    "rise_propagation": TIME, "fall_propagation": TIME,
    "rise_constraint": TIME, "fall_constraint": TIME,
    "retaining_rise": TIME, "retaining_fall": TIME,
    "normalized_driver_waveform": TIME,
    "rise_power": ENERGY, "fall_power": ENERGY, "power": ENERGY,
    "receiver_capacitance1_rise": CAP, "receiver_capacitance1_fall": CAP,
    "receiver_capacitance2_rise": CAP, "receiver_capacitance2_fall": CAP,
    "noise_immunity_high": VOLT, "noise_immunity_low": VOLT,
    "noise_immunity_above_high": VOLT, "noise_immunity_below_low": VOLT,
    "propagated_noise_height_high": VOLT, "propagated_noise_height_low": VOLT,
    "propagated_noise_height_above_high": VOLT, "propagated_noise_height_below_low": VOLT,
    "propagated_noise_width_high": TIME, "propagated_noise_width_low": TIME,
    "propagated_noise_width_above_high": TIME, "propagated_noise_width_below_low": TIME,
    "propagated_noise_peak_time_ratio_high": _PLAIN, "propagated_noise_peak_time_ratio_low": _PLAIN,
    "steady_state_current_high": CUR, "steady_state_current_low": CUR,
    "steady_state_current_tristate": CUR,
    "dc_current": CUR,
}

# `vector` groups: dimension of `values`, by the kind of the group that holds them
# (ccsn_first_stage and ccsn_last_stage of the ccsnoise corners).
VECTOR_DIMENSIONS: dict[str, str | None] = {
    "output_voltage_rise": VOLT, "output_voltage_fall": VOLT,
    "propagated_noise_high": VOLT, "propagated_noise_low": VOLT,
}

# Template variables: dimension of the index that a variable_N names.
VARIABLE_DIMENSIONS: dict[str, str | None] = {
    "input_net_transition": TIME, "input_transition_time": TIME,
    "related_pin_transition": TIME, "constrained_pin_transition": TIME,
    "output_pin_transition": TIME, "driver_slew": TIME, "connect_delay": TIME,
    "input_noise_width": TIME, "time": TIME,
    "total_output_net_capacitance": CAP, "related_out_total_output_net_capacitance": CAP,
    "fanout_pin_capacitance": CAP, "output_net_wire_cap": CAP, "output_net_pin_cap": CAP,
    "equal_or_opposite_output_net_capacitance": CAP,
    "input_noise_height": VOLT, "input_voltage": VOLT, "output_voltage": VOLT,
    "iv_output_voltage": VOLT,
    "normalized_voltage": _PLAIN, "fanout_number": _PLAIN,
}


# ----------------------------------------------------------------- conversion

def scale_factors(old: dict[str, Unit | None], new: dict[str, Unit | None]) -> dict[str, Fraction]:
    """Factor that turns a number in `old` units into `new` units, per dimension
    (energy included); a dimension with no unit on either side is absent."""
    out: dict[str, Fraction] = {}
    for dim in BASE_DIMENSIONS:
        if old.get(dim) is not None and new.get(dim) is not None:
            out[dim] = old[dim].scale / new[dim].scale
    if CAP in out and VOLT in out:
        out[ENERGY] = out[CAP] * out[VOLT] ** 2
    return out


def target_units(lib: Group, to_units: dict[str, str]) -> dict[str, Unit | None]:
    """The library's units with those of `to_units` replaced. Keys are dimensions
    (time, capacitance, ...) or unit attribute names (time_unit, ...)."""
    new = dict(library_units(lib))
    for key, text in to_units.items():
        unit = unit_of_kind(key, text)
        new[unit.dimension] = unit
    return new


def unit_of_kind(key: str, text: str) -> Unit:
    """Unit `text` read as one of kind `key`, a dimension (time, capacitance, ...) or a
    unit attribute name (time_unit, ...); a unit of another dimension is a UnitError."""
    by_attr = {a: d for d, a in UNIT_ATTRS.items()}
    dim = by_attr.get(key, key)
    if dim not in UNIT_ATTRS:
        raise UnitError(f"unknown unit kind {key!r}; expected one of "
                        + ", ".join(list(UNIT_ATTRS) + list(UNIT_ATTRS.values())))
    return parse_unit(text, dim)


def convert(lib: Group, to_units: dict[str, str]) -> Group:
    """A copy of library `lib` with every value in the units `to_units` names and the
    unit attributes rewritten; `lib` is left as it was.

    A changed number is written %.10g; an untouched one keeps its source text. A
    numeric value whose dimension is not known is a UnitError as soon as any unit
    changes, and so is a quantity written as an expression in a dimension that changes."""
    old = library_units(lib)
    new = target_units(lib, to_units)
    for dim in BASE_DIMENSIONS:
        if (old[dim] is None) != (new[dim] is None):
            raise UnitError(f"library {lib.name} has no {UNIT_ATTRS[dim]}; "
                            f"cannot convert its {dim} values to {new[dim].text}")
    factors = scale_factors(old, new)
    out = _Converter(lib, factors).group(lib, None)
    _write_unit_attrs(out, old, new)
    return out


def _write_unit_attrs(lib: Group, old, new) -> None:
    """Rewrites (or adds, when Liberty's default applied) each unit whose scale changed."""
    for dim, name in UNIT_ATTRS.items():
        if new[dim] is None or old[dim].scale == new[dim].scale:
            continue
        if dim == CAP:      # present: convert() refuses a capacitance change without it
            c = lib.complex(name)
            c.args = [Value.number(float(new[dim].multiplier)), Value(new[dim].symbol.lower(), c.args[1].quoted)]
        elif lib.attr(name) is None:
            lib.items.insert(_unit_position(lib), Attr(name, Value.string(new[dim].text)))
        else:
            lib.set(name, Value.string(new[dim].text))


def _unit_position(lib: Group) -> int:
    """Where a missing unit attribute goes: after the last unit attribute, else first."""
    names = set(UNIT_ATTRS.values())
    last = [i for i, it in enumerate(lib.items) if getattr(it, "name", None) in names
            and not isinstance(it, Group)]
    return last[-1] + 1 if last else 0


class CachedLibrary(Library):
    """A Library view whose templates are gathered once, for code that looks one up for
    every table it meets; the library must not gain or lose templates meanwhile."""

    def __init__(self, group: Group):
        super().__init__(group)
        self._templates = Library.templates(self)

    def templates(self) -> dict[str, list[Group]]:
        return self._templates


class _Converter:
    """Walks a library tree and returns a converted copy."""

    def __init__(self, lib: Group, factors: dict[str, Fraction]):
        self.lib = CachedLibrary(lib)
        self.factors = factors
        self.ratios = {d: (f.numerator, f.denominator) for d, f in factors.items() if f != 1}
        self.changing = bool(self.ratios)

    def group(self, g: Group, parent: Group | None) -> Group:
        items = []
        for it in g.items:
            if isinstance(it, Group):
                items.append(self.group(it, g))
            elif isinstance(it, Attr):
                items.append(self.attr(it, g))
            else:
                items.append(self.complex(it, g, parent))
        return Group(g.kind, list(g.args), items, g.line)

    # simple attributes
    def attr(self, a: Attr, g: Group) -> Attr:
        if a.name in UNIT_ATTRS.values() or a.name in NOT_QUANTITY:
            return a.copy()
        key = (g.kind, a.name)
        if key in CONTEXT_ATTR_DIMENSIONS:
            dim = CONTEXT_ATTR_DIMENSIONS[key]
        elif a.name in ATTR_DIMENSIONS:
            dim = ATTR_DIMENSIONS[a.name]
        else:
            if self.changing and _is_number(a.value):
                raise UnitError(f"line {a.line}: {a.name} : {a.value.source()} in {g.label()} has no "
                                "known dimension; a unit change might alter it")
            return a.copy()
        return Attr(a.name, self.scaled(a.value, dim, f"{a.name} at line {a.line}"), a.line)

    # complex attributes
    def complex(self, c: Complex, g: Group, parent: Group | None) -> Complex:
        if c.name in NOT_QUANTITY_COMPLEX:
            return c.copy()
        where = f"{c.name} at line {c.line} in {g.label()}"
        index = re.fullmatch(r"index_([1-9])", c.name)
        if c.name == "values":
            dims = [self.table_dimension(g, parent, where)] * len(c.args)
        elif index:
            dims = [self.index_dimension(g, int(index.group(1)), where)] * len(c.args)
        elif c.name in COMPLEX_DIMENSIONS:
            dims = COMPLEX_DIMENSIONS[c.name]
            if len(dims) != len(c.args):
                raise UnitError(f"{where}: expected {len(dims)} arguments, found {len(c.args)}")
        else:
            if self.changing and any(_is_number(v) for v in c.args):
                raise UnitError(f"{where} has no known dimension; a unit change might alter it")
            return c.copy()
        if not self.changing:
            return c.copy()
        args = [v if d is None else self.scaled(v, d, where) for v, d in zip(c.args, dims)]
        return Complex(c.name, args, c.line)

    def table_dimension(self, g: Group, parent: Group | None, where: str):
        if g.kind == "vector":
            holder = parent.kind if parent is not None else None
            if holder in VECTOR_DIMENSIONS:
                return VECTOR_DIMENSIONS[holder]
            if self.changing:
                raise UnitError(f"{where}: a vector in {holder or 'no group'} has no known dimension; "
                                "a unit change might alter it")
            return None
        if g.kind in TABLE_DIMENSIONS:
            return TABLE_DIMENSIONS[g.kind]
        if self.changing:
            raise UnitError(f"{where}: table kind {g.kind} has no known dimension; "
                            "a unit change might alter it")
        return None

    def index_dimension(self, g: Group, n: int, where: str):
        if not self.changing:
            return None
        if is_template(g):
            template = g
        else:
            try:
                template = self.lib.table_template(g)
            except LibertyError as e:
                raise UnitError(f"{where}: cannot tell the index dimension: {e}") from None
        var = template.get(f"variable_{n}")
        if var is None:
            raise UnitError(f"{where}: template {template.label()} has no variable_{n}")
        name = var.as_str()
        if name in VARIABLE_DIMENSIONS:
            return VARIABLE_DIMENSIONS[name]
        raise UnitError(f"{where}: template variable {name} has no known dimension; "
                        "a unit change might alter it")

    # values
    def scaled(self, v: Value, dim: str | None, where: str) -> Value:
        if dim is None:
            return v
        ratio = self.ratios.get(dim)
        if ratio is None and dim == ENERGY and ENERGY not in self.factors and VOLT in self.ratios:
            raise UnitError(f"{where}: an internal energy value (capacitive_load_unit x voltage_unit^2) "
                            "under a voltage change, in a library with no capacitive_load_unit")
        if ratio is None:
            return v
        num, den = ratio
        try:
            xs = v.as_floats()
        except LibertyError:
            raise UnitError(f"{where}: {v.source()} is a {dim} value that is not a number; "
                            "cannot convert it") from None
        texts = ["%.10g" % (x * num / den) for x in xs]
        if "," in v.text:               # a quoted list ("0.01, 0.02")
            return Value(", ".join(texts), True)
        return Value(texts[0], v.quoted)


def _is_number(v: Value) -> bool:
    return v.is_number_list()
