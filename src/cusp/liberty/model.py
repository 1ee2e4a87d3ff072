"""The Liberty tree (Value, Attr, Complex, Group) and typed views over it.

The tree keeps every value's source text. The views (Library, Cell, Pin, Timing,
Table) wrap groups of the tree and read numbers from it when asked; they hold no
copy of the data.
"""

from __future__ import annotations

from .errors import LibertyLookupError, LibertyValueError


def _fmt(x: float) -> str:
    return "%.10g" % float(x)


def _escape(s: str) -> str:
    return s.replace("\\", "\\\\").replace('"', '\\"')


def _unescape(s: str) -> str:
    if "\\" not in s:
        return s
    out, i = [], 0
    while i < len(s):
        c = s[i]
        if c == "\\" and i + 1 < len(s):
            nxt = s[i + 1]
            if nxt == "\n":                 # backslash-newline continuation
                i += 2
                continue
            out.append({"n": "\n", "t": "\t"}.get(nxt, nxt))
            i += 2
        else:
            out.append(c)
            i += 1
    return "".join(out)


class Value:
    """One attribute or argument value: its source text and whether it was quoted.

    `text` is the source text (inside the quotes for a quoted value). A number is
    read only when as_float()/as_floats() is called.
    """

    __slots__ = ("text", "quoted")

    def __init__(self, text: str, quoted: bool = False):
        self.text = text
        self.quoted = quoted

    @classmethod
    def number(cls, x: float) -> "Value":
        """A bare number written %.10g."""
        return cls(_fmt(x), False)

    @classmethod
    def string(cls, s: str) -> "Value":
        """A quoted string (quotes and backslashes escaped)."""
        return cls(_escape(s), True)

    @classmethod
    def floats(cls, xs) -> "Value":
        """A quoted comma-separated list of numbers, each %.10g ("0.01, 0.02")."""
        return cls(", ".join(_fmt(x) for x in xs), True)

    @classmethod
    def of(cls, v) -> "Value":
        """A Value from a Value, a number (%.10g) or a str (quoted)."""
        if isinstance(v, Value):
            return v
        if isinstance(v, bool):
            return cls.string("true" if v else "false")
        if isinstance(v, (int, float)):
            return cls.number(v)
        if isinstance(v, str):
            return cls.string(v)
        raise LibertyValueError(f"cannot make a Liberty value of {type(v).__name__} {v!r}")

    def as_str(self) -> str:
        """The value as a string (escapes resolved for a quoted value)."""
        return _unescape(self.text) if self.quoted else self.text

    def as_float(self) -> float:
        """The value as one number; LibertyValueError if it is not one."""
        try:
            return float(self.as_str())
        except ValueError:
            raise LibertyValueError(f"not a number: {self.source()}") from None

    def as_floats(self) -> list[float]:
        """The value as a comma-separated list of numbers ("0.01, 0.02, ...")."""
        parts = self.as_str().split(",")
        try:
            return [float(p) for p in parts]
        except ValueError:
            raise LibertyValueError(f"not a list of numbers: {self.source()}") from None

    def is_number_list(self) -> bool:
        """True when as_floats() would succeed."""
        try:
            self.as_floats()
        except LibertyValueError:
            return False
        return True

    def source(self) -> str:
        """The value as written in Liberty (with its quotes)."""
        return f'"{self.text}"' if self.quoted else self.text

    def __eq__(self, other):
        return isinstance(other, Value) and self.text == other.text and self.quoted == other.quoted

    __hash__ = None

    def __repr__(self):
        return f"Value({self.source()})"


class Attr:
    """A simple attribute `name : value ;`."""

    __slots__ = ("name", "value", "line")

    def __init__(self, name: str, value: Value, line: int = 0):
        self.name = name
        self.value = value
        self.line = line

    @classmethod
    def new(cls, name: str, value) -> "Attr":
        """A new attribute; numbers are written %.10g, str values quoted."""
        return cls(name, Value.of(value))

    def copy(self) -> "Attr":
        return Attr(self.name, self.value, self.line)

    def __eq__(self, other):
        return isinstance(other, Attr) and self.name == other.name and self.value == other.value

    __hash__ = None

    def __repr__(self):
        return f"Attr({self.name} : {self.value.source()})"


class Complex:
    """A complex attribute `name (args) ;` (index_1, values, voltage_map, define, ...)."""

    __slots__ = ("name", "args", "line")

    def __init__(self, name: str, args: list, line: int = 0):
        self.name = name
        self.args = args
        self.line = line

    @classmethod
    def new(cls, name: str, args) -> "Complex":
        """A new complex attribute; numbers are written %.10g, str values quoted."""
        return cls(name, [Value.of(a) for a in args])

    def copy(self) -> "Complex":
        return Complex(self.name, list(self.args), self.line)

    def __eq__(self, other):
        return isinstance(other, Complex) and self.name == other.name and self.args == other.args

    __hash__ = None

    def __repr__(self):
        return f"Complex({self.name}({', '.join(a.source() for a in self.args)}))"


class Group:
    """A group `kind (args) { items }`; items are Attr, Complex and Group in file order."""

    __slots__ = ("kind", "args", "items", "line")

    def __init__(self, kind: str, args: list, items: list, line: int = 0):
        self.kind = kind
        self.args = args
        self.items = items
        self.line = line

    @classmethod
    def new(cls, kind: str, args=(), items=()) -> "Group":
        """A new group; args as for Value.of (str quoted, numbers %.10g)."""
        return cls(kind, [Value.of(a) for a in args], list(items))

    @property
    def name(self) -> str | None:
        """The first argument as a string, or None for a group without arguments."""
        return self.args[0].as_str() if self.args else None

    def groups(self, kind: str | None = None) -> list["Group"]:
        return [i for i in self.items if isinstance(i, Group) and (kind is None or i.kind == kind)]

    def attrs(self) -> list[Attr]:
        return [i for i in self.items if isinstance(i, Attr)]

    def attr(self, name: str) -> Attr | None:
        """The last simple attribute of that name, or None."""
        found = None
        for i in self.items:
            if isinstance(i, Attr) and i.name == name:
                found = i
        return found

    def get(self, name: str) -> Value | None:
        """The value of simple attribute `name`, or None when absent."""
        a = self.attr(name)
        return a.value if a is not None else None

    def complex(self, name: str) -> Complex | None:
        """The last complex attribute of that name, or None."""
        found = None
        for i in self.items:
            if isinstance(i, Complex) and i.name == name:
                found = i
        return found

    def set(self, name: str, value) -> Attr:
        """Set simple attribute `name` (replacing its value, or appending it)."""
        a = self.attr(name)
        if a is None:
            a = Attr.new(name, value)
            self.items.append(a)
        else:
            a.value = Value.of(value)
        return a

    def copy(self) -> "Group":
        """A deep copy (Values are shared: they are never changed in place)."""
        return Group(self.kind, list(self.args), [i.copy() for i in self.items], self.line)

    def label(self) -> str:
        return f"{self.kind}({self.name})" if self.args else f"{self.kind}()"

    def __eq__(self, other):
        return (isinstance(other, Group) and self.kind == other.kind
                and self.args == other.args and self.items == other.items)

    __hash__ = None

    def __repr__(self):
        return f"Group({self.label()}, {len(self.items)} items, line {self.line})"


# ----------------------------------------------------------------- views

def _float_attr(group: Group, name: str, where: str) -> float:
    v = group.get(name)
    if v is None:
        raise LibertyLookupError(f"{where} has no {name}")
    return v.as_float()


def _str_attr(group: Group, name: str, where: str) -> str:
    v = group.get(name)
    if v is None:
        raise LibertyLookupError(f"{where} has no {name}")
    return v.as_str()


def is_template(group: Group) -> bool:
    """True for a table template group (lu_table_template, power_lut_template, ...)."""
    return group.kind.endswith("_template")


class Library:
    """View of a `library` group."""

    def __init__(self, group: Group):
        if group.kind != "library":
            raise LibertyValueError(f"line {group.line}: expected a library group, found {group.kind}")
        self.group = group

    @property
    def name(self) -> str:
        return self.group.name

    def get(self, name: str) -> Value | None:
        """A header simple attribute's value, or None."""
        return self.group.get(name)

    def templates(self) -> dict[str, list[Group]]:
        """Template groups by name (a name may be used by more than one template kind)."""
        out: dict[str, list[Group]] = {}
        for g in self.group.items:
            if isinstance(g, Group) and is_template(g):
                out.setdefault(g.name, []).append(g)
        return out

    def template(self, name: str, kind: str | None = None) -> Group:
        """The one template of that name (and kind, when given)."""
        found = [t for t in self.templates().get(name, []) if kind is None or t.kind == kind]
        if len(found) != 1:
            what = "no" if not found else "more than one"
            raise LibertyLookupError(f"library {self.name} has {what} template {name!r}"
                                     + (f" of kind {kind}" if kind else ""))
        return found[0]

    def table_template(self, table: Group) -> Group:
        """The template a table group names; a name used by several template kinds
        resolves to power_lut_template for power tables and to the other kind otherwise."""
        found = self.templates().get(table.name, [])
        if len(found) > 1:
            power = table.kind in ("rise_power", "fall_power", "power")
            found = [t for t in found if (t.kind == "power_lut_template") == power]
        if len(found) != 1:
            raise LibertyLookupError(f"line {table.line}: {table.kind} names template {table.name!r}, "
                                     f"which library {self.name} defines {len(found)} times")
        return found[0]

    def cells(self) -> list["Cell"]:
        return [Cell(g) for g in self.group.groups("cell")]

    def cell(self, name: str) -> "Cell":
        """The cell named `name`, or the one whose name ends with `__name`."""
        names = [g.name for g in self.group.groups("cell")]
        exact = [n for n in names if n == name]
        found = exact or [n for n in names if n.endswith("__" + name)]
        if len(found) == 1:
            return Cell(next(g for g in self.group.groups("cell") if g.name == found[0]))
        if not found:
            near = sorted(n for n in names if name in n)[:10]
            raise LibertyLookupError(f"library {self.name} has no cell {name!r}"
                                     + (f"; cells containing it: {', '.join(near)}" if near else ""))
        raise LibertyLookupError(f"cell name {name!r} is ambiguous in library {self.name}: "
                                 + ", ".join(sorted(found)))


class Cell:
    """View of a `cell` group."""

    def __init__(self, group: Group):
        self.group = group

    @property
    def name(self) -> str:
        return self.group.name

    @property
    def area(self) -> float:
        return _float_attr(self.group, "area", f"cell {self.name}")

    def pins(self) -> list["Pin"]:
        return [Pin(g, self.name) for g in self.group.groups("pin")]

    def pin(self, name: str) -> "Pin":
        found = [p for p in self.pins() if p.name == name]
        if len(found) != 1:
            raise LibertyLookupError(f"cell {self.name} has {len(found)} pins named {name!r}; "
                                     f"pins: {', '.join(p.name for p in self.pins())}")
        return found[0]

    def storage(self) -> Group | None:
        """The ff, latch, ff_bank, latch_bank or statetable group, or None."""
        for g in self.group.groups():
            if g.kind in ("ff", "latch", "ff_bank", "latch_bank", "statetable"):
                return g
        return None


class Pin:
    """View of a `pin` group."""

    def __init__(self, group: Group, cell: str = "?"):
        self.group = group
        self.cell = cell

    @property
    def name(self) -> str:
        return self.group.name

    @property
    def where(self) -> str:
        return f"pin {self.name} of cell {self.cell}"

    @property
    def direction(self) -> str:
        return _str_attr(self.group, "direction", self.where)

    @property
    def capacitance(self) -> float:
        return _float_attr(self.group, "capacitance", self.where)

    def timings(self) -> list["Timing"]:
        return [Timing(g, self.where) for g in self.group.groups("timing")]


class Timing:
    """View of a `timing` group."""

    def __init__(self, group: Group, where: str = "?"):
        self.group = group
        self.where = f"timing group at line {group.line} of {where}"

    @property
    def related_pin(self) -> str:
        return _str_attr(self.group, "related_pin", self.where)

    @property
    def timing_type(self) -> str:
        """timing_type; Liberty's default `combinational` applies only when it is absent."""
        v = self.group.get("timing_type")
        return v.as_str() if v is not None else "combinational"

    @property
    def timing_sense(self) -> str | None:
        v = self.group.get("timing_sense")
        return v.as_str() if v is not None else None

    def tables(self, library: Library | None = None) -> dict[str, "Table"]:
        """Tables by kind (cell_rise, rise_transition, rise_constraint, ...)."""
        return {g.kind: Table(g, library) for g in self.group.groups()
                if g.complex("values") is not None}

    def table(self, kind: str, library: Library | None = None) -> "Table":
        g = self.group.groups(kind)
        if len(g) != 1:
            raise LibertyLookupError(f"{self.where} has {len(g)} {kind} tables")
        return Table(g[0], library)


class Table:
    """View of a table group: template name, indices and values as floats."""

    def __init__(self, group: Group, library: Library | None = None):
        self.group = group
        self.library = library

    @property
    def template(self) -> str | None:
        return self.group.name

    def index(self, n: int) -> list[float] | None:
        """index_n from the table, else from its template, else None."""
        c = self.group.complex(f"index_{n}")
        if c is None and self.library is not None and self.template not in (None, "scalar"):
            c = self.library.table_template(self.group).complex(f"index_{n}")
        if c is None:
            return None
        if len(c.args) != 1:
            raise LibertyValueError(f"line {c.line}: index_{n} must hold one string")
        return c.args[0].as_floats()

    @property
    def index_1(self) -> list[float] | None:
        return self.index(1)

    @property
    def index_2(self) -> list[float] | None:
        return self.index(2)

    @property
    def values(self) -> list[list[float]]:
        """Rows of values; a 1-D table is one row. Shape checked against the indices."""
        c = self.group.complex("values")
        if c is None:
            raise LibertyLookupError(f"table {self.group.label()} at line {self.group.line} has no values")
        rows = [v.as_floats() for v in c.args]
        i1, i2 = self.index_1, self.index_2
        where = f"table {self.group.label()} at line {self.group.line}"
        if i2 is not None and i1 is None:
            raise LibertyValueError(f"{where}: index_2 without index_1")
        if i2 is not None:
            if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                raise LibertyValueError(f"{where}: values are {len(rows)}x{[len(r) for r in rows]}, "
                                        f"indices {len(i1)}x{len(i2)}")
        elif i1 is not None:
            if len(rows) != 1 or len(rows[0]) != len(i1):
                raise LibertyValueError(f"{where}: values {[len(r) for r in rows]} do not match "
                                        f"index_1 of {len(i1)}")
        return rows

