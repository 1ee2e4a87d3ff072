from __future__ import annotations

import argparse
import csv
import io
import itertools
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from cusp.check import chk
from cusp.check.constraint import (ConstraintCheckError, Header, Pins, _assignments, matched_subckt, models_of,
                                   netlist_of, next_value, read_header, read_pins, storage_pins)
from cusp.errors import CuspError
from cusp.liberty.errors import LibertyError
from cusp.liberty.model import Cell, Library, Table
from cusp.liberty.parse import parse_file
from cusp.liberty.units import VOLT, library_units

BOUND_V = 0.025        # V: the worst |table - direct| a table may have
AT = 1 / 3             # a width interval's point: this share of the interval in log width from its narrow end
BEYOND = 1.5           # point beyond: this many times the widest input_noise_width, at the lightest load
SAME_WIDTH = 1e-6      # relative: a point this close to a simulated width is refused
LISTED_V = 0.0035      # V: a pending row's worst stands for the measured one within one bisection step
SENSES = ("low", "high")
HALF = 0.5             # share of VPWR: a monitored node must not cross 50%
RAIL = 0.1             # share of VPWR: within 10% of its rail at the window's end
HALVINGS = 9           # after VDD and 0: resolution VDD / 2^9
KFULL = 2 ** HALVINGS  # heights are k * VDD / KFULL for whole k
SEED_STEPS = 4         # a point's first bracket: this many steps either side of the table's own k there

STEP_MAX = 10e-12      # s: a point's maximum time step is min(STEP_MAX, max(STEP_MIN, w / STEP_PER_WIDTH))
STEP_MIN = 1e-12       # s
STEP_PER_WIDTH = 40
TQ = 2.0 ** -50        # s: breakpoints are whole multiples of it
HOLD_END = 1.0         # s: the closing point of every piecewise-linear wave
TFAST = 20e-12         # s: full-swing time of a set-up edge
T_STORE = 0.1e-9       # s: 50% time of the storing CLK pulse's rise
T_STORE_END = 0.4e-9   # s: and of its fall
T_CLK_LEVEL = 0.8e-9   # s: CLK rises to a high idle level
T_FINAL = 1.0e-9       # s: the data pins go to their final levels, a noisy RESET_B idling low falls
T_SETTLED = 3.0e-9     # s: the glitch starts this + 3 R C after time 0, 2.0 ns after the data pins' last move
SETTLED = 0.005        # share of VPWR: at the glitch's start every judged node is this close to a rail, else an error
T_AFTER = 0.5e-9       # s: the window ends this + 3 R C after the glitch's end
RC_TIMES = 3
TIMEOUT_S = 3600       # one ngspice session

CELLS = resources.files("cusp.cells")
CSV_COLUMNS = ["cell", "netlist", "pin", "sense", "input_noise_width_ns", "total_output_net_capacitance_pf",
               "height_v", "rail", "also_in_liberty", "state"]
PLACED = ("yes", "no", "left_out")
PROBE_COLUMNS = ["cell", "netlist", "pin", "sense", "input_noise_width_ns", "level", "added", "miss_mv", "transients"]
LEVELS = (1, 2, 3)
PENDING_PREFIX = "cusp:playback:"
NETLISTS = ("plain", "extracted")
VERDICT_COLUMNS = ["cell", "netlist", "pin", "sense", "source", "points", "worst_mv", "verdict", "pending_row"]
_AXES = ("input_noise_width", "total_output_net_capacitance")


class NoiseCheckError(CuspError):
    """A library, noise CSV, cell file, netlist or kit the playback cannot use, a missing tool, or ngspice
    output it cannot read."""


@dataclass
class NoiseTable:
    cell: str
    pin: str               # the noisy pin
    sense: str             # low | high
    source: str            # liberty | csv
    widths: list[float]    # s: input_noise_width
    loads: list[float]     # F: total_output_net_capacitance
    values: list[list[float]]  # V: [width][load]
    where: str
    states: list[list[str]] | None = None  # [width][load]: the char run's winning pin state (its CSV), if given


@dataclass
class Point:
    table: NoiseTable
    label: str             # i0, i1, ...: the width interval | beyond | fixed
    width: float           # s
    load: float            # F
    expect: float          # V: the table's own value there
    tag: str = ""
    origin: str = ""       # a fixed point: its points file and line
    first: int = 0         # the pin state tried first, by its number in states()


# interpolation

def _bracket(axis: list[float], x: float, what: str) -> tuple[int, float]:
    if len(axis) == 1:
        if x != axis[0]:
            raise ValueError(f"{what} {x!r} is off a one-value axis {axis}")
        return 0, 0.0
    if not axis[0] <= x <= axis[-1]:
        raise ValueError(f"{what} {x!r} is outside the axis {axis[0]!r}..{axis[-1]!r}")
    i = next(k for k in range(len(axis) - 1) if x <= axis[k + 1])
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def table_height(widths: list[float], loads: list[float], values: list[list[float]], width: float,
                 load: float) -> float:
    """Bilinear interpolation of a noise table (values[width][load]) at (width, load); beyond the widest
    input_noise_width the widest width's values stand (clamp). A width below the narrowest or a load off the
    load axis is a ValueError."""
    i, u = _bracket(widths, min(width, widths[-1]), "input_noise_width")
    j, v = _bracket(loads, load, "total_output_net_capacitance")

    def at(a: int, b: int) -> float:
        return values[min(a, len(widths) - 1)][min(b, len(loads) - 1)]

    return ((1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j)
            + (1 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))


def points(t: NoiseTable) -> list[Point]:
    """The fixed off-grid points of a table: one in every width interval [w_lo, w_hi], at
    w_lo * (w_hi / w_lo) ** AT, at the midpoint of a load interval, the load intervals taken in turn from the
    end (the last width interval takes the last load interval, the one before it the one before, cycling);
    then BEYOND x the widest width at the lightest load (the table clamps there)."""
    w, c = t.widths, t.loads
    if len(w) < 2 or len(c) < 2:
        raise NoiseCheckError(f"{t.where}: {len(w)} widths and {len(c)} loads; the playback needs at least two "
                              "of each")
    nw, nc = len(w) - 1, len(c) - 1
    spots = []
    for i in range(nw):
        j = (nc - 1 - (nw - 1 - i)) % nc
        spots.append((f"i{i}", w[i] * (w[i + 1] / w[i]) ** AT, (c[j] + c[j + 1]) / 2))
    spots.append(("beyond", BEYOND * w[-1], c[0]))
    return [Point(t, label, x, y, table_height(w, c, t.values, x, y)) for label, x, y in spots]


def verdict(error: float) -> str:
    """'pass' when |table - direct| (V) is at most BOUND_V, else 'fail'."""
    return "pass" if abs(error) <= BOUND_V else "fail"


# tables

def _axis(xs: list[float], what: str, where: str, zero_ok: bool) -> list[float]:
    if not xs:
        raise NoiseCheckError(f"{where}: {what} is empty")
    for x in xs:
        if not math.isfinite(x) or x < 0 or (x == 0 and not zero_ok):
            raise NoiseCheckError(f"{where}: {what} holds {x!r}")
    for a, b in zip(xs, xs[1:]):
        if not b > a:
            raise NoiseCheckError(f"{where}: {what} {a!r} then {b!r} does not strictly increase")
    return xs


def _heights(rows: list[list[float]], vdd: float, where: str) -> list[list[float]]:
    for r in rows:
        for x in r:
            if not math.isfinite(x) or x < 0 or x > vdd * (1 + 1e-6):
                raise NoiseCheckError(f"{where}: height {x!r} V is not within 0..{vdd:g} V")
    return rows


def liberty_tables(lib: Library, head: Header, lib_path) -> list[NoiseTable]:
    """Every noise_immunity_low/_high of the library, in s, F and V."""
    volt = library_units(lib.group)[VOLT]
    out = []
    for cell in lib.cells():
        found = [(pin, t, sense, g) for pin in cell.pins() for t in pin.timings() for sense in SENSES
                 for g in t.group.groups(f"noise_immunity_{sense}")]
        if not found:
            continue
        pins = storage_pins(cell)
        arc = arc_types(pins, enable_open(cell, pins))
        for pin, t, sense, g in found:
            where = f"{lib_path}: cell {cell.name}, pin {pin.name}, noise_immunity_{sense} at line {g.line}"
            if pin.name != pins.out:
                raise NoiseCheckError(f"{where}: a noise table outside the output pin {pins.out}")
            if t.group.get("related_pin") is None:
                raise NoiseCheckError(f"{where}: its timing group has no related_pin")
            noisy = t.related_pin
            if noisy not in pins.inputs:
                raise NoiseCheckError(f"{where}: related_pin {noisy} is not an input pin of the cell")
            if noisy in arc and t.timing_type != arc[noisy]:
                raise NoiseCheckError(f"{where}: related_pin {noisy} in a {t.timing_type} timing group; expected "
                                      f"timing_type {arc[noisy]}")
            table = Table(g, lib)
            try:
                template = lib.table_template(g)
                names = [template.get(f"variable_{n}").as_str() for n in (1, 2)
                         if template.get(f"variable_{n}") is not None]
                rows = table.values
                i1, i2 = table.index_1, table.index_2
            except LibertyError as e:
                raise NoiseCheckError(f"{where}: {e}") from None
            if sorted(names) != sorted(_AXES) or i1 is None or i2 is None:
                raise NoiseCheckError(f"{where}: a table of {names}; expected variable_1 and variable_2 "
                                      f"{' and '.join(_AXES)} with index_1 and index_2")
            if names[0] == _AXES[1]:
                i1, i2 = i2, i1
                rows = [list(col) for col in zip(*rows)]
            widths = _axis([x * head.time for x in i1], "input_noise_width", where, False)
            loads = _axis([x * head.cap for x in i2], "total_output_net_capacitance", where, True)
            values = _heights([[x * float(volt.scale) for x in r] for r in rows], head.vdd, where)
            out.append(NoiseTable(cell.name, noisy, sense, "liberty", widths, loads, values, where))
    return out


def csv_tables(path, lib: Library, head: Header, netlist_kind: str,
               lib_tables: list[NoiseTable] = ()) -> list[NoiseTable]:
    """The tables of one CELL.noise.csv (ns, pF, V), in s, F and V, with the winning pin state of every point; a
    missing or garbled file is an error. A table marked also_in_liberty yes must equal the library's own group
    (lib_tables), and is not returned: it is played back from the library, and its states go to that table. One
    marked no or left_out (measured, but left out of the library after it missed the playback) is returned, and
    the library must not hold its group."""
    path = Path(path)
    if not path.is_file():
        raise NoiseCheckError(f"noise CSV {path} is not there")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != CSV_COLUMNS:
        raise NoiseCheckError(f"noise CSV {path}: the header is {','.join(rows[0]) if rows else 'missing'!r}; "
                              f"expected {','.join(CSV_COLUMNS)}")
    if len(rows) == 1:
        raise NoiseCheckError(f"noise CSV {path} holds no rows")
    cells = {c.name for c in lib.cells()}
    pins_of: dict[str, Pins] = {}
    open_of: dict[str, int | None] = {}
    grids: dict[tuple[str, str, str], dict[tuple[float, float], tuple[float, str]]] = {}
    placed_of: dict[tuple[str, str, str], str] = {}
    for n, row in enumerate(rows[1:], 2):
        where = f"noise CSV {path} line {n}"
        if len(row) != len(CSV_COLUMNS):
            raise NoiseCheckError(f"{where}: {len(row)} fields, expected {len(CSV_COLUMNS)}")
        cell, netlist, pin, sense, w, c, h, rail, placed, state = row
        if cell not in cells:
            raise NoiseCheckError(f"{where}: cell {cell!r} is not in the library")
        if netlist != netlist_kind:
            raise NoiseCheckError(f"{where}: netlist {netlist!r}, but the library's netlist is {netlist_kind}")
        if sense not in SENSES:
            raise NoiseCheckError(f"{where}: sense {sense!r} is neither low nor high")
        if cell not in pins_of:
            pins_of[cell] = storage_pins(lib.cell(cell))
            open_of[cell] = enable_open(lib.cell(cell), pins_of[cell])
        if pin not in pins_of[cell].inputs:
            raise NoiseCheckError(f"{where}: pin {pin!r} is not an input pin of the cell")
        if rail not in ("yes", "no"):
            raise NoiseCheckError(f"{where}: rail {rail!r} is neither yes nor no")
        if placed not in PLACED:
            raise NoiseCheckError(f"{where}: also_in_liberty {placed!r} is not one of {', '.join(PLACED)}")
        try:
            names = [state_name(st) for st in states(pins_of[cell], pin, sense, open_of[cell])]
        except NoiseCheckError as e:
            raise NoiseCheckError(f"{where}: cell {cell}: {e}") from None
        if state not in names:
            raise NoiseCheckError(f"{where}: state {state!r} is not a pin state of {pin} noise_immunity_{sense} "
                                  f"({', '.join(names)})")
        try:
            w, c, h = float(w), float(c), float(h)
        except ValueError:
            raise NoiseCheckError(f"{where}: width, load or height is not a number: {row[4:7]}") from None
        if not (math.isfinite(w) and w > 0 and math.isfinite(c) and c >= 0):
            raise NoiseCheckError(f"{where}: input_noise_width {w} ns or total_output_net_capacitance {c} pF "
                                  "is out of range")
        _heights([[h]], head.vdd, where)
        if rail == "yes" and abs(h - head.vdd) > 1e-6 * head.vdd:
            raise NoiseCheckError(f"{where}: rail yes with a height of {h} V, not {head.vdd:g} V")
        if placed_of.setdefault((cell, pin, sense), placed) != placed:
            raise NoiseCheckError(f"{where}: also_in_liberty {placed} differs from the table's earlier rows")
        grid = grids.setdefault((cell, pin, sense), {})
        if (w, c) in grid:
            raise NoiseCheckError(f"{where}: a second row at {w} ns, {c} pF")
        grid[w, c] = (h, state)
    out = []
    for (cell, pin, sense), grid in grids.items():
        where = f"noise CSV {path}: cell {cell}, pin {pin}, noise_immunity_{sense}"
        ws = sorted({w for w, _ in grid})
        cs = sorted({c for _, c in grid})
        if len(grid) != len(ws) * len(cs):
            raise NoiseCheckError(f"{where}: {len(grid)} rows do not fill the {len(ws)} x {len(cs)} grid")
        table = NoiseTable(cell, pin, sense, "csv", [w * 1e-9 for w in ws], [c * 1e-12 for c in cs],
                           [[grid[w, c][0] for c in cs] for w in ws], where, [[grid[w, c][1] for c in cs] for w in ws])
        placed = placed_of[(cell, pin, sense)]
        if placed == "yes":
            _same_as_liberty(table, lib_tables).states = table.states
            continue
        held = [u for u in lib_tables if (u.cell, u.pin, u.sense) == (cell, pin, sense)]
        if held:
            raise NoiseCheckError(f"{where}: marked also_in_liberty {placed}, but the library holds its group "
                                  f"({held[0].where})")
        out.append(table)
    return out


def _same_as_liberty(t: NoiseTable, lib_tables) -> NoiseTable:
    """The library's group of the same cell, pin and sense as a CSV table marked also_in_liberty, which it must
    equal."""
    got = [u for u in lib_tables if (u.cell, u.pin, u.sense) == (t.cell, t.pin, t.sense)]
    if len(got) != 1:
        raise NoiseCheckError(f"{t.where}: marked also_in_liberty, but the library holds {len(got)} such groups")
    u = got[0]
    close = (len(u.widths) == len(t.widths) and len(u.loads) == len(t.loads)
             and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(u.widths + u.loads, t.widths + t.loads))
             and all(abs(a - b) <= 1e-6 for ra, rb in zip(u.values, t.values) for a, b in zip(ra, rb)))
    if not close:
        raise NoiseCheckError(f"{t.where}: differs from the library's group ({u.where})")
    return u


def _nearest(axis: list[float], x: float, log: bool) -> int:
    """The index of the axis value nearest x (in log scale with `log`); on a tie, the lower."""
    d = [abs(math.log(x / a)) if log else abs(x - a) for a in axis]
    tie = 1e-9 * (1.0 if log else max(abs(a) for a in axis))
    return next(i for i, v in enumerate(d) if v <= min(d) + tie)


def first_state(p: Point, sts: list[dict[str, int]]) -> int:
    """The pin state a point is searched in first, by its number in sts: the one the char run's CSV names at the
    table's grid point nearest the point (nearest input_noise_width in log scale, so the widest beyond it;
    nearest total_output_net_capacitance; the lower on a tie); the first of sts where no CSV gave the table's
    states."""
    t = p.table
    if t.states is None:
        return 0
    name = t.states[_nearest(t.widths, p.width, True)][_nearest(t.loads, p.load, False)]
    names = [state_name(st) for st in sts]
    if name not in names:
        raise NoiseCheckError(f"{t.where}: state {name!r} is not a pin state of {t.pin} noise_immunity_{t.sense}")
    return names.index(name)


# table filters

@dataclass(frozen=True)
class TableFilter:
    spec: str              # as given: CELL:PIN or CELL:PIN:SENSE
    cell: str              # short (dfxtp_4) or full (sky130_fd_sc_hd__dfxtp_4)
    pin: str
    sense: str | None      # low | high; None: both

    def matches(self, t: NoiseTable) -> bool:
        return (self.cell in (t.cell, t.cell.split("__")[-1]) and self.pin == t.pin
                and self.sense in (None, t.sense))


def table_filter(spec: str, where: str = "") -> TableFilter:
    """CELL:PIN or CELL:PIN:SENSE as a TableFilter; any other number of fields, an empty field, a field with
    blanks or a sense other than low or high is an error."""
    at = f"{where}: " if where else ""
    fields = spec.split(":")
    if len(fields) not in (2, 3) or any(not f or f.split() != [f] for f in fields):
        raise NoiseCheckError(f"{at}table filter {spec!r} is not CELL:PIN or CELL:PIN:SENSE")
    if len(fields) == 3 and fields[2] not in SENSES:
        raise NoiseCheckError(f"{at}table filter {spec!r}: sense {fields[2]!r} is neither low nor high")
    return TableFilter(spec, fields[0], fields[1], fields[2] if len(fields) == 3 else None)


def read_text(path: Path, kind: str) -> str:
    """The text of an input file; a missing file or one that is not text is an error naming its kind."""
    if not path.is_file():
        raise NoiseCheckError(f"{kind} {path} is not there")
    try:
        return path.read_text()
    except UnicodeDecodeError as e:
        raise NoiseCheckError(f"{kind} {path} is not text: {e}") from None


def read_selection(path) -> list[str]:
    """The table filters of a selection file, one CELL:PIN or CELL:PIN:SENSE a line; '#' starts a comment,
    blank lines are skipped. A missing file, one with no filter or a garbled line is an error."""
    path = Path(path)
    text = read_text(path, "selection file")
    specs = []
    for n, line in enumerate(text.splitlines(), 1):
        spec = line.split("#", 1)[0].strip()
        if spec:
            table_filter(spec, f"selection file {path} line {n}")
            specs.append(spec)
    if not specs:
        raise NoiseCheckError(f"selection file {path} holds no table filter")
    return specs


def select_tables(tables: list[NoiseTable], filters: list[TableFilter], source: str) -> list[NoiseTable]:
    """The tables that any filter matches, in their order; every table when there is no filter. A filter that
    matches no table is an error."""
    if not filters:
        return tables
    for f in filters:
        if not any(f.matches(t) for t in tables):
            raise NoiseCheckError(f"table filter {f.spec!r} matches no noise table of {source}")
    return [t for t in tables if any(f.matches(t) for f in filters)]


# refinement probes of the char run

@dataclass(frozen=True)
class Probe:
    cell: str
    pin: str
    sense: str
    width: float           # s: an input_noise_width the char run simulated
    level: int             # 1..3: the width-grid refinement level
    added: bool            # whether the width went into the grid
    where: str


def probes_path(noise_csv) -> Path:
    """CELL.noise_probes.csv beside CELL.noise.csv."""
    path = Path(noise_csv)
    if not path.name.endswith(".noise.csv"):
        raise NoiseCheckError(f"noise CSV {path}: the name does not end in .noise.csv, so its probes CSV "
                              "(CELL.noise_probes.csv) cannot be found beside it")
    return path.with_name(path.name[:-len(".noise.csv")] + ".noise_probes.csv")


def read_probes(path, lib: Library, netlist_kind: str) -> list[Probe]:
    """The refinement probes of one CELL.noise_probes.csv: every input_noise_width the char run simulated for
    a table, whether added to its grid or not. A missing or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise NoiseCheckError(f"probes CSV {path} is not there")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != PROBE_COLUMNS:
        raise NoiseCheckError(f"probes CSV {path}: the header is {','.join(rows[0]) if rows else 'missing'!r}; "
                              f"expected {','.join(PROBE_COLUMNS)}")
    if len(rows) == 1:
        raise NoiseCheckError(f"probes CSV {path} holds no rows")
    cells = {c.name for c in lib.cells()}
    out = []
    for n, row in enumerate(rows[1:], 2):
        where = f"probes CSV {path} line {n}"
        if len(row) != len(PROBE_COLUMNS):
            raise NoiseCheckError(f"{where}: {len(row)} fields, expected {len(PROBE_COLUMNS)}")
        cell, netlist, pin, sense, w, level, added, miss, runs = row
        if cell not in cells:
            raise NoiseCheckError(f"{where}: cell {cell!r} is not in the library")
        if netlist != netlist_kind:
            raise NoiseCheckError(f"{where}: netlist {netlist!r}, but the library's netlist is {netlist_kind}")
        if pin not in storage_pins(lib.cell(cell)).inputs:
            raise NoiseCheckError(f"{where}: pin {pin!r} is not an input pin of the cell")
        if sense not in SENSES:
            raise NoiseCheckError(f"{where}: sense {sense!r} is neither low nor high")
        if added not in ("yes", "no"):
            raise NoiseCheckError(f"{where}: added {added!r} is neither yes nor no")
        try:
            w, miss = float(w), float(miss)
            level, runs = int(level), int(runs)
        except ValueError:
            raise NoiseCheckError(f"{where}: width, level, miss_mv or transients is not a number: "
                                  f"{row[4:6] + row[7:]}") from None
        if not (math.isfinite(w) and w > 0):
            raise NoiseCheckError(f"{where}: input_noise_width {w} ns is out of range")
        if level not in LEVELS:
            raise NoiseCheckError(f"{where}: level {level} is not one of {', '.join(map(str, LEVELS))}")
        if not (math.isfinite(miss) and miss >= 0):
            raise NoiseCheckError(f"{where}: miss_mv {miss} is not a finite figure of 0 mV or more")
        if runs < 0:
            raise NoiseCheckError(f"{where}: transients {runs} is negative")
        out.append(Probe(cell, pin, sense, w * 1e-9, level, added == "yes", where))
    return out


def table_name(t: NoiseTable) -> str:
    return f"cell {t.cell}, pin {t.pin}, noise_immunity_{t.sense}"


def recorded(tables: list[NoiseTable], probes: list[Probe], given: str) -> None:
    """Every table must have a probe row: the char run refines every table at level 1 on every interval."""
    for t in tables:
        if not any((p.cell, p.pin, p.sense) == (t.cell, t.pin, t.sense) for p in probes):
            raise NoiseCheckError(f"the char run's refinement of {table_name(t)} is not recorded: no row of "
                                  f"{given}")


def refuse_simulated(found: list[Point], probes: list[Probe]) -> None:
    """A point at an input_noise_width the char run simulated (a grid width of its table, or a refinement
    probe of the same cell, pin and sense, at any load) is an error: it would not be an unseen point."""
    for p in found:
        t = p.table
        at = f"{table_name(t)}: point {p.label}{p.origin} at input_noise_width {p.width * 1e9:.6g} ns"
        for g in t.widths:
            if math.isclose(p.width, g, rel_tol=SAME_WIDTH):
                raise NoiseCheckError(f"{at} is the table's grid width {g * 1e9:.6g} ns, simulated by the char run")
        for q in probes:
            if (q.cell, q.pin, q.sense) == (t.cell, t.pin, t.sense) and math.isclose(p.width, q.width,
                                                                                       rel_tol=SAME_WIDTH):
                raise NoiseCheckError(f"{at} is the width {q.width * 1e9:.6g} ns of a refinement probe at level "
                                      f"{q.level} (added {'yes' if q.added else 'no'}; {q.where}), simulated by "
                                      "the char run")


# fixed extra points

@dataclass(frozen=True)
class FixedPoint:
    table: TableFilter     # CELL:PIN:SENSE
    width: float           # s
    load: float            # F
    where: str             # its file and line


def read_points(path) -> list[FixedPoint]:
    """The fixed points of a points file, one `CELL:PIN:SENSE WIDTH_NS LOAD_PF` a line; '#' starts a comment,
    blank lines are skipped. A missing file, one with no point or a garbled line is an error."""
    path = Path(path)
    text = read_text(path, "points file")
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"points file {path} line {n}"
        if len(fields) != 3:
            raise NoiseCheckError(f"{where}: {line.strip()!r} is not CELL:PIN:SENSE WIDTH_NS LOAD_PF")
        spec = table_filter(fields[0], where)
        if spec.sense is None:
            raise NoiseCheckError(f"{where}: {fields[0]!r} names no sense; expected CELL:PIN:SENSE")
        try:
            w, c = float(fields[1]), float(fields[2])
        except ValueError:
            raise NoiseCheckError(f"{where}: width or load is not a number: {fields[1:]}") from None
        if not (math.isfinite(w) and w > 0 and math.isfinite(c) and c >= 0):
            raise NoiseCheckError(f"{where}: input_noise_width {w} ns or total_output_net_capacitance {c} pF "
                                  "is out of range")
        out.append(FixedPoint(spec, w * 1e-9, c * 1e-12, where))
    if not out:
        raise NoiseCheckError(f"points file {path} holds no point")
    return out


def fixed_points(fixed: list[FixedPoint], tables: list[NoiseTable]) -> list[Point]:
    """Each fixed point on its table among those played; one naming no such table, or off its table's
    width or load axis (below the narrowest width, off the loads), is an error."""
    out = []
    for f in fixed:
        got = [t for t in tables if f.table.matches(t)]
        if not got:
            raise NoiseCheckError(f"{f.where}: {f.table.spec} names no table among those played")
        if len(got) > 1:
            raise NoiseCheckError(f"{f.where}: {f.table.spec} names {len(got)} tables played, not one")
        t = got[0]
        if f.width < t.widths[0] or not t.loads[0] <= f.load <= t.loads[-1]:
            raise NoiseCheckError(
                f"{f.where}: {f.width * 1e9:g} ns, {f.load * 1e12:g} pF is off the table ({t.where}): below its "
                f"narrowest input_noise_width {t.widths[0] * 1e9:g} ns or outside its total_output_net_capacitance "
                f"{t.loads[0] * 1e12:g}..{t.loads[-1] * 1e12:g} pF")
        expect = table_height(t.widths, t.loads, t.values, f.width, f.load)
        out.append(Point(t, "fixed", f.width, f.load, expect, origin=f" ({f.where})"))
    return out


# pending list and verdicts

_LISTED = re.compile(r"worst \|table - direct\| (\d+(?:\.\d*)?) mV")


def pending_key(netlist: str, cell: str, pin: str, sense: str) -> str:
    return f"{PENDING_PREFIX}{netlist}/{cell}/{pin}/{sense}"


def read_pending(path) -> dict[str, float]:
    """The playback rows of a pending list (lines `KEY  reason`, '#' comments): key -> the worst
    |table - direct| (mV) its reason names. A missing file, a line with no reason, a key that is not
    NAME:CHECK[:ITEM], or a playback row that is garbled, given twice or names no single worst figure is an
    error; other rows are not this check's."""
    path = Path(path)
    text = read_text(path, "pending list")
    out: dict[str, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"pending list {path} line {n}"
        key, *rest = line.split(None, 1)
        reason = rest[0].strip() if rest else ""
        if ":" not in key or not reason:
            raise NoiseCheckError(f"{where}: {line.strip()!r} is not `KEY  reason` with KEY NAME:CHECK[:ITEM]")
        if not key.startswith(PENDING_PREFIX):
            continue
        item = key[len(PENDING_PREFIX):].split("/")
        if len(item) != 4 or item[0] not in NETLISTS or item[3] not in SENSES or not all(item):
            raise NoiseCheckError(f"{where}: {key} is not {PENDING_PREFIX}NETLIST/CELL/PIN/SENSE (NETLIST "
                                  f"{' or '.join(NETLISTS)}, SENSE low or high)")
        figures = _LISTED.findall(reason)
        if len(figures) != 1:
            raise NoiseCheckError(f"{where}: the reason of {key} names {len(figures)} figures "
                                  "`worst |table - direct| X mV`, not one")
        if key in out:
            raise NoiseCheckError(f"{where}: a second row {key}")
        out[key] = float(figures[0])
    return out


def table_verdicts(rows: list[dict], pending: dict[str, float] | None) -> list[dict]:
    """One verdict a table from its point rows: pass when every point is within BOUND_V; a table that missed
    is left_out only when every point ran and `pending` (read_pending) lists it with a worst within LISTED_V
    of the measured worst; else fail."""
    out: dict[tuple, dict] = {}
    for r in rows:
        key = (r["cell"], r["netlist"], r["pin"], r["sense"], r["source"])
        v = out.setdefault(key, dict(zip(VERDICT_COLUMNS, key)) | dict(points=0, worst=0.0, missed=False))
        v["points"] += 1
        v["worst"] = None if v["worst"] is None or r["error"] is None else max(v["worst"], abs(r["error"]))
        v["missed"] = v["missed"] or r["verdict"] != "pass"
    for v in out.values():
        row = pending_key(v["netlist"], v["cell"], v["pin"], v["sense"])
        listed = None if pending is None else pending.get(row)
        v["pending_row"] = ""
        if not v.pop("missed"):
            v["verdict"] = "pass"
            v["note"] = "" if listed is None else f"the pending row {row} lists a miss that did not occur"
        elif v["worst"] is None:
            v["verdict"], v["note"] = "fail", "a point did not run"
        elif listed is None:
            v["verdict"], v["note"] = "fail", "" if pending is None else "not on the pending list"
        elif abs(listed - v["worst"] * 1e3) <= LISTED_V * 1e3 + 1e-9:
            v["verdict"], v["pending_row"], v["note"] = "left_out", row, f"listed as {row} at {listed:g} mV"
        else:
            v["verdict"], v["note"] = "fail", (f"listed as {row} at {listed:g} mV, more than "
                                               f"{LISTED_V * 1e3:g} mV from the measured worst")
    return list(out.values())


def verdicts_csv(verdicts: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(VERDICT_COLUMNS)
    for v in verdicts:
        w.writerow([v["cell"], v["netlist"], v["pin"], v["sense"], v["source"], v["points"],
                    "" if v["worst"] is None else f"{v['worst'] * 1e3:.2f}", v["verdict"], v["pending_row"]])
    return buf.getvalue()


# cell file, netlist and kit

def cell_file(cell: str) -> tuple[list[str], float]:
    """(stored_nodes, window_kohm) from the cell file of `cell`'s short name."""
    short = cell.split("__")[-1]
    path = CELLS / f"{short}.toml"
    if not path.is_file():
        raise NoiseCheckError(f"cell {cell}: no cell file {short}.toml in cusp.cells")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise NoiseCheckError(f"cell file {short}.toml: {e}") from None
    nodes = data.get("stored_nodes")
    if not isinstance(nodes, list) or not nodes or not all(isinstance(n, str) and n for n in nodes):
        raise NoiseCheckError(f"cell file {short}.toml: stored_nodes is not a list of node names")
    kohm = data.get("window_kohm")
    if isinstance(kohm, bool) or not isinstance(kohm, (int, float)) or not kohm > 0:
        raise NoiseCheckError(f"cell file {short}.toml: window_kohm is not a positive number")
    return nodes, float(kohm)


# stimuli

def sides(pins: Pins, noisy: str, stored: int) -> list[dict[str, int]]:
    """The data pins' levels in each state of a noisy pin with the stored value `stored`, in
    itertools.product order over the data pins (0 before 1): for a data pin, the other data pins' levels under
    which next_state (the state variable at `stored`) follows it; for CLK or RESET_B, every data pin's, at the
    levels whose next_state is the other value. None is an error."""
    q = {pins.state: stored}
    if noisy in pins.data_pins:
        others = [p for p in pins.data_pins if p != noisy]
        got = [a for a in _assignments(others)
               if next_value(pins, a | q | {noisy: 0}) != next_value(pins, a | q | {noisy: 1})]
        what = (f"of {', '.join(others)} " if others else "") + f"under which next_state follows {noisy}"
    else:
        got = [a for a in _assignments(pins.data_pins) if next_value(pins, a | q) == 1 - stored]
        what = f"of {', '.join(pins.data_pins)} under which next_state is {1 - stored}"
    if not got:
        raise NoiseCheckError(f"no levels {what} with {pins.state} = {stored} (next_state {pins.next_state!r}): "
                              f"no pin state for noise on {noisy}")
    return got


def enable_open(cell: Cell, pins: Pins) -> int | None:
    """The level of the enable (pins.clock) at which a latch, or a clock gate's latch, is transparent: a latch's
    from its latch group's enable (0 for !PIN, 1 for PIN), a latch_posedge clock gate's 0 (CLK low); None for a
    flip-flop. Any other enable is an error."""
    where = f"cell {cell.name}"
    if pins.kind == "ff":
        return None
    if pins.kind == "clock_gate":
        kind = cell.group.get("clock_gating_integrated_cell")
        if kind is None or kind.as_str() != "latch_posedge":
            raise NoiseCheckError(f"{where}: clock_gating_integrated_cell "
                                  f"{None if kind is None else kind.as_str()!r} is not latch_posedge")
        return 0
    if pins.kind != "latch":
        raise NoiseCheckError(f"{where}: storage kind {pins.kind!r}; the playback knows ff, latch and clock_gate")
    found = cell.group.groups("latch")
    if len(found) != 1 or found[0].get("enable") is None:
        raise NoiseCheckError(f"{where}: no latch group with an enable to tell when the latch is transparent")
    text = found[0].get("enable").as_str()
    raw = text.replace(" ", "")
    if raw == pins.clock:
        return 1
    if raw == f"!{pins.clock}":
        return 0
    raise NoiseCheckError(f"{where}: latch enable {text!r} is not {pins.clock} or !{pins.clock}")


def arc_types(pins: Pins, open_at: int | None) -> dict[str, str]:
    """The timing_type of the output's timing group that holds a pin's noise groups, for the pins that have one:
    a flip-flop's CLK rising_edge and its clear clear; a latch's enable the edge that opens it (falling_edge
    for an enable open at 0) and its data pin combinational; a clock gate's CLK combinational."""
    if pins.kind == "ff":
        return {pins.clock: "rising_edge"} | ({pins.clear: "clear"} if pins.clear else {})
    if pins.kind == "latch":
        return {pins.clock: "falling_edge" if open_at == 0 else "rising_edge", pins.data_pins[0]: "combinational"}
    return {pins.clock: "combinational"}


def _open_at(pins: Pins, open_at: int | None) -> int:
    if open_at not in (0, 1):
        raise NoiseCheckError(f"a {pins.kind.replace('_', ' ')} of enable {pins.clock} needs the enable's open "
                              f"level (0 or 1), not {open_at!r}")
    return open_at


def _enable_states(pins: Pins, noisy: str, sense: str, open_at: int | None) -> list[dict]:
    op, idle = _open_at(pins, open_at), 0 if sense == "low" else 1
    if len(pins.data_pins) != 1:
        raise NoiseCheckError(f"a {pins.kind.replace('_', ' ')} with data pins {', '.join(pins.data_pins)}; the "
                              "playback's benches take one")
    d, base = pins.data_pins[0], {"clock": pins.clock}
    if noisy not in pins.inputs:
        raise NoiseCheckError(f"{noisy} is not an input pin ({', '.join(pins.inputs)})")
    if pins.kind == "clock_gate":
        if noisy != pins.clock:
            raise NoiseCheckError(f"{noisy} of a clock gate is judged across {pins.clock}'s rising edge by a bench "
                                  f"of its own, not at a level of {pins.clock}: no pin state here")
        stored = (0,) if idle == op else (0, 1)
        return [base | {"clk": idle, "stored": s, "side": {d: 0}, "named": {}} for s in stored]
    if noisy == pins.clock:
        # open: the data pin at the stored value; closed: opposite it
        out = []
        for s in (0, 1):
            v = s if idle == op else 1 - s
            out.append(base | {"clk": idle, "stored": s, "side": {d: v}, "named": {d: v}})
        return out
    closed = [base | {"clk": 1 - op, "stored": s, "side": {}, "named": {}} for s in (0, 1)]
    return closed + [base | {"clk": op, "stored": idle, "side": {}, "named": {}, "transparent": True}]


def states(pins: Pins, noisy: str, sense: str, open_at: int | None = None) -> list[dict]:
    """{clk: level, stored: value, side: the data pins' levels (sides), named: those the state name gives} of
    every state a point is judged in, in the char run's order: CLK at its idle level alone when it is the noisy
    pin, else at 0 and 1; then the stored value 0 and 1; then the sides. A noisy RESET_B idling low keeps
    stored 0 only. A cell with one data pin names no data level (it follows from the stored value).
    A latch or a clock gate (open_at: enable_open) also gives its enable pin (clock), and clk is the enable's
    level. Its enable noisy: at an idle level that closes the latch, stored 0 and 1 with the data pin opposite;
    at one that opens it, the data pin equal to the stored value. A latch's data pin noisy: the enable closed
    with stored 0 and 1, then open (transparent, judged on the output alone: state_nodes) with stored the
    pin's idle level. A clock gate's CLK, GATE low: idle open (low), stored 0; idle closed (high), stored 0 and
    1 (GATE high at the closing edge, falling at T_FINAL). A clock gate's GATE has no state here."""
    if pins.kind != "ff":
        return _enable_states(pins, noisy, sense, open_at)
    idle = 0 if sense == "low" else 1
    many = len(pins.data_pins) > 1
    clks = [idle] if noisy == pins.clock else [0, 1]
    out = [{"clk": c, "stored": s, "side": a, "named": dict(a) if many else {}}
           for c in clks for s in (0, 1) for a in sides(pins, noisy, s)]
    if noisy == pins.clear and idle == 0:
        out = [st for st in out if st["stored"] == 0]
    return out


def state_name(st: dict) -> str:
    name = f"{st.get('clock', 'CLK')}={st['clk']} stored={st['stored']}"
    name += "".join(f" {p}={v}" for p, v in st.get("named", {}).items())
    return name + (" transparent" if st.get("transparent") else "")


def state_nodes(st: dict, watched: list[str]) -> list[str]:
    """The watched nodes a state is judged on: the output (the first) alone in a transparent state, where the
    stored nodes follow the data pin; else all."""
    return watched[:1] if st.get("transparent") else list(watched)


def preset(pins: Pins, final: dict[str, int], stored: int) -> dict[str, int]:
    """The data pins' levels under which the storing CLK pulse stores `stored` whatever the state variable
    holds: the final levels with the fewest pins changed, the changed pins tried in the cell's pin order."""
    order = pins.data_pins
    for n in range(len(order) + 1):
        for flip in itertools.combinations(order, n):
            trial = {p: 1 - final[p] if p in flip else final[p] for p in order}
            if next_value(pins, trial | {pins.state: 0}) == next_value(pins, trial | {pins.state: 1}) == stored:
                return trial
    raise NoiseCheckError(f"no levels of {', '.join(order)} store {stored} whatever {pins.state} holds "
                          f"(next_state {pins.next_state!r})")


def _snap(t: float) -> float:
    return math.floor(t / TQ + 0.5) * TQ


def set_up(pins: Pins, noisy: str, sense: str, st: dict, vdd: float, open_at: int | None = None) -> dict[str, list]:
    """PWL points (s, V) of every input's set-up wave in one state; the glitch is a source of its own. The data
    pins start at preset's levels for the stored value and move at T_FINAL to their final ones: the idle level
    for the noisy pin, the state's side for the others. A latch or a clock gate (open_at: enable_open) stores
    by its enable: it starts open with the data pin at the stored value, closes at T_STORE_END and reopens at
    T_CLK_LEVEL where the state takes it open (an open state with the data pin's final level off the stored
    value is an error)."""
    idle = 0 if sense == "low" else 1
    s = st["stored"]
    final = {d: idle if d == noisy else st["side"][d] for d in pins.data_pins}
    if pins.kind == "ff":
        start = {pins.clock: 0} | preset(pins, final, s)
        edges = {pins.clock: [(T_STORE, 1), (T_STORE_END, 0)] + ([(T_CLK_LEVEL, 1)] if st["clk"] else [])}
    else:
        op, d = _open_at(pins, open_at), pins.data_pins[0]
        if st["clk"] == op and final[d] != s:
            raise NoiseCheckError(f"the latch is open ({pins.clock}={op}) with {d} at {final[d]}, not at the stored "
                                  f"value {s}")
        start = {pins.clock: op, d: s}
        edges = {pins.clock: [(T_STORE_END, 1 - op)] + ([(T_CLK_LEVEL, op)] if st["clk"] == op else [])}
    edges |= {d: [(T_FINAL, final[d])] for d in pins.data_pins}
    if pins.clear:
        start[pins.clear] = 1
        edges[pins.clear] = [(T_FINAL, 0)] if noisy == pins.clear and idle == 0 else []
    waves = {}
    for pin in pins.inputs:
        level = start[pin]
        wave = [(0.0, level * vdd)]
        for t50, lv in edges[pin]:
            if lv == level:
                continue
            wave += [(_snap(t50 - TFAST / 2), level * vdd), (_snap(t50 + TFAST / 2), lv * vdd)]
            level = lv
        if pin == noisy and level != idle:
            raise NoiseCheckError(f"the set-up leaves {pin} at {level}, not at its idle level {idle}")
        waves[pin] = wave + [(HOLD_END, level * vdd)]
    return waves


def set_up_note(pins: Pins, open_at: int | None = None) -> str:
    """The deck's comment on the set-up waves."""
    if pins.kind != "ff":
        op, d, en = _open_at(pins, open_at), pins.data_pins[0], pins.clock
        what = "its latch" if pins.kind == "clock_gate" else "the latch"
        return (f"* set-up: {en} starts at {op} ({what} open) with {d} at the stored value s, goes to {1 - op} at "
                f"0.4 ns (50% times,\n* 20 ps ramps) to close {what} on s and back to {op} at 0.8 ns where the state "
                f"takes it open; at 1.0 ns\n* {d} goes to its final level (the state's, or the idle level when {d} is "
                "the noisy pin)")
    if len(pins.data_pins) == 1:
        d = pins.data_pins[0]
        return (f"* set-up: {d} starts at the stored value s, RESET_B at 1, CLK pulses high 0.1 ns..0.4 ns (50% "
                f"times, 20 ps\n* ramps) to store s and rises at 0.8 ns when it idles high; at 1.0 ns {d} goes to "
                f"its final level (1 - s, or\n* the idle level when {d} is the noisy pin) and a noisy RESET_B idling "
                "low falls")
    data = ", ".join(pins.data_pins)
    clear = f", {pins.clear} at 1" if pins.clear else ""
    falls = f" and a noisy {pins.clear} idling low falls" if pins.clear else ""
    return (f"* set-up: {data} start at the levels that store s whatever {pins.state} holds (the final levels with "
            f"the\n* fewest pins changed){clear}, {pins.clock} pulses high 0.1 ns..0.4 ns (50% times, 20 ps ramps) "
            f"to store s and\n* rises at 0.8 ns when it idles high; at 1.0 ns {data} go to their final levels (the "
            f"state's, or\n* the idle level for the noisy pin){falls}")


def max_step(width: float) -> float:
    """The fixed maximum time step (s) of every run at input_noise_width `width` (s)."""
    return min(STEP_MAX, max(STEP_MIN, width / STEP_PER_WIDTH))


@dataclass
class Window:
    tg: float              # s: the glitch starts
    tp: float              # s: its peak
    te: float              # s: its end
    tz: float              # s: the window's end
    step: float            # s: the maximum time step
    tstop: float           # s: half a step or more past tz, off the step grid


def window(width: float, load: float, kohm: float) -> Window:
    rc3 = RC_TIMES * kohm * 1e3 * load
    tg = _snap(T_SETTLED + rc3)
    tp, te = _snap(tg + width), _snap(tg + 2 * width)
    tz = te + T_AFTER + rc3
    step = max_step(width)
    return Window(tg, tp, te, tz, step, step * (math.floor(tz / step) + 1.5))


# deck

def net(pin: str) -> str:
    return pin.lower()


def _g(x: float) -> str:
    return repr(float(x))


def _pwl(points) -> str:
    return "[ " + " ".join(f"{_g(t)} {_g(v)}" for t, v in points) + " ]"


def search_lines(n: int, first: int, set_ups: list[list[str]], run: list[str], seed: int | None = None) -> list[str]:
    """The control lines of one point's search over n pin states, winner first, at heights k * vdd / KFULL:
    state `first` is bisected alone, then each other state, in turn from first + 1, runs once at the lowest k so
    far: passing, it is done; failing, it is bisected below that k and holds the new lowest.
    Without a seed the first state's bracket is the full range (k = KFULL first, passing: done there; then k = 0,
    failing: bad; then HALVINGS halvings) and another state's is 0 up to the lowest k (at a lowest of 0, its one
    run is its k = 0 run). With `seed` (the table's own k there) the first state's bracket is SEED_STEPS either
    side of it and another state's SEED_STEPS below the lowest k, clipped to 0..KFULL: both ends are run (an end
    already known is not run again), an end that does not hold its side moves out by twice the bracket's span
    until it does (counted in widen; k = KFULL passing is the rail, k = 0 failing is bad), then halvings to one
    step; the seed decides where the search looks first, never the k it finds.
    set_ups[s]: the lines that set state s up; run: the lines that run it at height k and set ok (1: passes).
    Sets kmin (the lowest k), kwin (the state holding it; with bad, the state that failed at 0), rail, bad, runs,
    probes (single runs that passed), searches (states bisected) and widen."""
    if seed is None:
        top, bottom, down = KFULL, 0, KFULL
    else:
        if not 0 <= seed <= KFULL:
            raise NoiseCheckError(f"a search seed of k {seed!r} is not within 0..{KFULL}")
        top, bottom, down = min(KFULL, seed + SEED_STEPS), max(0, seed - SEED_STEPS), SEED_STEPS
        if bottom >= top:
            bottom = top - 1
    lines = [f"let kmin = {KFULL}", f"let first = {first}", f"let kwin = {first}", f"let so = {first}", "let t = 0",
             f"let kl = {bottom}", f"let kh = {top}", "let lok = 0", "let ph = 1", "let busy = 1", "let bad = 0",
             "let runs = 0", "let probes = 0", "let searches = 1", "let widen = 0", "let unsettled = 0",
             "* phases: 1 the first state's failing end, 2 a passing end, 3 halvings, 4 another state at kmin",
             "while busy gt 0",
             "  let ph0 = ph",
             "  if ph0 eq 1", "    let k = kh", "  end",
             "  if ph0 eq 2", "    let k = kl", "  end",
             "  if ph0 eq 3", "    let k = floor((kl + kh) / 2)", "  end",
             "  if ph0 eq 4", "    let k = kmin", "  end"]
    for k, body in enumerate(set_ups):
        lines += [f"  if so eq {k}"] + ["    " + b for b in body] + ["  end"]
    lines += ["  " + b for b in run]
    lines += ["  let runs = runs + 1",
              "* next: 5 bad, 6 closed at kl, 7 the state is done at kmin",
              "  if ph0 eq 1",
              "    if ok",
              f"      if kh ge {KFULL}", "        let ph = 7",
              "      else", "        let span = kh - kl", "        let kl = kh", "        let lok = 1",
              "        let kh = kh + 2 * span", f"        if kh gt {KFULL}", f"          let kh = {KFULL}", "        end",
              "        let widen = widen + 1", "      end",
              "    else",
              "      if lok", "        let ph = 3", "      else", "        let ph = 2", "      end",
              "    end",
              "  end",
              "  if ph0 eq 2",
              "    if ok", "      let ph = 3",
              "    else",
              "      if kl le 0", "        let ph = 5",
              "      else", "        let span = kh - kl", "        let kh = kl", "        let kl = kl - 2 * span",
              "        if kl lt 0", "          let kl = 0", "        end", "        let widen = widen + 1", "      end",
              "    end",
              "  end",
              "  if ph0 eq 3",
              "    if ok", "      let kl = k", "    else", "      let kh = k", "    end",
              "  end",
              "  if ph0 eq 4",
              "    if ok", "      let probes = probes + 1", "      let ph = 7",
              "    else", "      let searches = searches + 1", "      let kh = kmin", f"      let kl = kmin - {down}",
              "      if kl lt 0", "        let kl = 0", "      end", "      let ph = 2",
              "      if kmin eq 0", "        let ph = 5", "      end",
              "    end",
              "  end",
              "  if ph eq 3", "    if kh - kl le 1", "      let ph = 6", "    end", "  end",
              "  if ph eq 5", "    let bad = 1", "    let kwin = so", "    let busy = 0", "  end",
              "  if ph eq 6", "    let kmin = kl", "    let kwin = so", "  end",
              "  if ph ge 6",
              "    let t = t + 1",
              f"    if t ge {n}", "      let busy = 0",
              "    else", "      let so = first + t", f"      if so ge {n}", f"        let so = so - {n}", "      end",
              "      let lok = 0", "      let ph = 4",
              "    end",
              "  end",
              "end",
              f"let rail = (bad eq 0) * (kmin ge {KFULL})",
              f"let height = kmin * vdd / {KFULL}"]
    return lines


CHK_NAMES = ["height", "k", "rail", "bad", "state", "first", "runs", "probes", "searches", "widen", "unsettled"]
_CHK_VECTORS = dict(height="height", k="kmin", rail="rail", bad="bad", state="kwin", first="first", runs="runs",
                    probes="probes", searches="searches", widen="widen", unsettled="unsettled")
# made in the const plot before the points, so that `destroy all` keeps them
SEARCH_VECTORS = ("kmin", "first", "kwin", "so", "t", "kl", "kh", "k", "ph", "ph0", "busy", "rail", "bad", "runs",
                  "probes", "searches", "height", "h", "g", "ok", "fails", "lok", "span", "widen", "unsettled",
                  "off")


def result_lines(tag: str) -> list[str]:
    """`CHK <tag> <name> = <value>` of every figure of a point's search (CHK_NAMES)."""
    return [f'echo "CHK {tag} {name} = $&{_CHK_VECTORS[name]}"' for name in CHK_NAMES]


def point_lines(p: Point, pins: Pins, watched: list[str], kohm: float, vdd: float,
                open_at: int | None = None) -> list[str]:
    t = p.table
    sts = states(pins, t.pin, t.sense, open_at)
    judged = [state_nodes(st, watched) for st in sts]
    win = window(p.width, p.load, kohm)
    glitch = f"v_glitch_{net(t.pin)}"
    sign = "" if t.sense == "low" else "-1 * "
    lines = [f"* {p.tag}: noise_immunity_{t.sense} of {t.pin} ({t.source}), point ({p.label}), "
             f"input_noise_width {p.width * 1e12:.4g} ps, total_output_net_capacitance {p.load * 1e15:.4g} fF; "
             f"tg = {win.tg:.6g} s, window end {win.tz:.6g} s, maximum step {win.step:.4g} s",
             "* states: " + "; ".join(f"{k} {state_name(st)}" for k, st in enumerate(sts))
             + f"; first {p.first}" + (" (the char run's winner at the nearest grid point)" if t.states else ""),
             f"alter cload = {_g(p.load)}"]
    lines[2:2] = [f"* state {k} is judged on {', '.join(nodes)} alone" for k, nodes in enumerate(judged)
                  if nodes != watched]
    set_ups = [[f"alter @v_{net(pin)}[pwl] = {_pwl(wave)}"
                for pin, wave in set_up(pins, t.pin, t.sense, st, vdd, open_at).items()] for st in sts]
    run = [f"let h = k * vdd / {KFULL}",
           f"let g = {sign}h",
           f"alter @{glitch}[pwl] = [ 0 0 {_g(win.tg)} 0 {_g(win.tp)} $&g {_g(win.te)} 0 {_g(HOLD_END)} 0 ]",
           f"tran {_g(win.step)} {_g(win.tstop)} 0 {_g(win.step)}",
           "let fails = 0", "let off = 0"]
    for i, v in enumerate(watched):
        node = [f"meas tran na{i} find {v} at={_g(win.tg)}",
                f"meas tran nx{i} max {v} from={_g(win.tg)} to={_g(win.tz)}",
                f"meas tran nn{i} min {v} from={_g(win.tg)} to={_g(win.tz)}",
                f"meas tran ne{i} find {v} at={_g(win.tz)}",
                f"let fails = fails + (na{i} gt half) * ((nn{i} lt half) + (ne{i} lt near_high))"
                f" + (na{i} le half) * ((nx{i} gt half) + (ne{i} gt near_low))",
                f"let off = off + (na{i} gt settled_low) * (na{i} lt settled_high)"]
        # skipped in the states not judged on it
        for k in [k for k, nodes in enumerate(judged) if v not in nodes]:
            node = [f"if so ne {k}"] + ["  " + b for b in node] + ["end"]
        run += node
    run += ["let unsettled = unsettled + (off gt 0)", "let ok = fails eq 0", "destroy all"]
    seed = min(KFULL, max(0, round(p.expect * KFULL / vdd)))
    lines += search_lines(len(sts), p.first, set_ups, run, seed)
    lines.append(f"alter @{glitch}[pwl] = [ 0 0 {_g(HOLD_END)} 0 ]")
    return lines + result_lines(p.tag)


# ngspice output

def read_session(text: str, rc: int | None, tags: list[str]) -> dict[str, dict[str, float]]:
    """The figures of every point; a time-out, any trouble line, a non-zero exit, or a missing CHK line is an
    error."""
    return chk.read_session(text, rc, {tag: CHK_NAMES for tag in tags}, NoiseCheckError)


# one table

@dataclass
class TableRun:
    table: NoiseTable
    netlist: str           # plain | extracted
    pins: Pins
    points: list[Point]
    folder: Path
    vdd: float
    log: Path | None = None
    open_at: int | None = None  # a latch's or clock gate's: enable_open


@dataclass
class CellBench:
    cell: Cell
    netlist: Path
    ports: list[str]
    subckt: str
    nodes: list[str]       # stored nodes of the cell file
    kohm: float            # the cell file's window_kohm
    open_at: int | None = None  # a latch's or clock gate's: enable_open


def cell_bench(cell: Cell, netlist: Path) -> CellBench:
    pins = storage_pins(cell)
    ports, subckt = matched_subckt(netlist, cell.name, pins)
    nodes, kohm = cell_file(cell.name)
    words = set(subckt.split())
    absent = [n for n in nodes if n not in words]
    if absent:
        raise NoiseCheckError(f"cell {cell.name}: stored node(s) {', '.join(absent)} of its cell file are not in "
                              f".subckt {cell.name} of {netlist}")
    return CellBench(cell, netlist, ports, subckt, nodes, kohm, enable_open(cell, pins))


def plan_table(bench: CellBench, head: Header, found: list[Point], netlist_kind: str, models: Path,
               folder: Path, lib_name: str) -> TableRun:
    """The deck of one table's points in folder/deck.sp: one ngspice session."""
    t = found[0].table
    pins, op = storage_pins(bench.cell), bench.open_at
    watched = [f"v({net(pins.out)})"] + [f"v(xdut.{n.lower()})" for n in bench.nodes]
    try:
        sts = states(pins, t.pin, t.sense, op)
    except NoiseCheckError as e:
        raise NoiseCheckError(f"cell {t.cell}: {e}") from None
    body = []
    for k, p in enumerate(found):
        p.tag = f"p{k}"
        p.first = first_state(p, sts)
        body += point_lines(p, pins, watched, bench.kohm, head.vdd, op)
    alone = f"\n* ({pins.out} alone in a transparent state)" if any(st.get("transparent") for st in sts) else ""
    level = {1: head.vdd, 0: 0.0}
    sources = []
    for pin in pins.inputs:
        sources += [f"v_{net(pin)} {net(pin)}_set_up 0 pwl(0 0 {HOLD_END!r} 0)",
                    f"v_glitch_{net(pin)} {net(pin)} {net(pin)}_set_up pwl(0 0 {HOLD_END!r} 0)"]
    fields = dict(
        cell=t.cell, table=f"noise_immunity_{t.sense} of {t.pin} ({t.source})", corner=head.corner,
        library=lib_name, netlist=f"{netlist_kind}, {bench.netlist}",
        models=models, section=head.section, temp=repr(head.temp), subckt=bench.subckt,
        step_max=f"{STEP_MAX * 1e12:g} ps", step_min=f"{STEP_MIN * 1e12:g} ps", per_width=STEP_PER_WIDTH,
        seed_steps=SEED_STEPS, vdd=f"{head.vdd:.10g}", half=f"{HALF * head.vdd:.10g}", near_low=f"{RAIL * head.vdd:.10g}",
        near_high=f"{(1 - RAIL) * head.vdd:.10g}", kfull=KFULL,
        settled_low=f"{SETTLED * head.vdd:.10g}", settled_high=f"{(1 - SETTLED) * head.vdd:.10g}",
        vectors="\n".join(f"let {v} = 0" for v in SEARCH_VECTORS),
        nodes_note=", ".join([pins.out] + bench.nodes) + alone,
        supplies_note=", ".join(f"{p} at {level[v]:g} V" for p, v in pins.supplies.items()),
        supplies="\n".join(f"v_pg_{net(p)} {net(p)} 0 {level[v]!r}" for p, v in pins.supplies.items()),
        sources="\n".join(sources), set_up=set_up_note(pins, op), out_pin=pins.out, out=net(pins.out),
        ports=" ".join(net(p) for p in bench.ports),
        saved=" ".join([net(pins.out)] + [f"xdut.{n.lower()}" for n in bench.nodes]),
        points="\n".join(body))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(chk.render("playback", fields))
    return TableRun(t, netlist_kind, pins, found, folder, head.vdd, open_at=op)


def _row(p: Point, netlist: str) -> dict:
    t = p.table
    return dict(cell=t.cell, netlist=netlist, pin=t.pin, sense=t.sense, source=t.source, point=p.label,
                width=p.width, load=p.load, table=p.expect, direct=None, rail=None, error=None, verdict="fail",
                state=None, first=None, runs=None, probes=None, searches=None, widen=None, reason="")


def _whole(fig: dict[str, float], name: str, lo: int, hi: int) -> int:
    x = fig[name]
    if x != int(x) or not lo <= x <= hi:
        raise NoiseCheckError(f"ngspice gave {name} {x!r}, not a whole number in {lo}..{hi}")
    return int(x)


def judge_table(run: TableRun, rc: int | None, text: str) -> list[dict]:
    try:
        got = read_session(text, rc, [p.tag for p in run.points])
        failure = None
    except NoiseCheckError as e:
        got, failure = None, f"ngspice session failed: {e} (see {run.log or run.folder})"
    rows = []
    for p in run.points:
        row = _row(p, run.netlist)
        if failure:
            rows.append(row | dict(reason=failure))
            continue
        fig = got[p.tag]
        sts = states(run.pins, p.table.pin, p.table.sense, run.open_at)
        try:
            win, first = (_whole(fig, name, 0, len(sts) - 1) for name in ("state", "first"))
            k = _whole(fig, "k", 0, KFULL)
            runs, probes, searches, widen = (_whole(fig, name, 0, len(sts) * (2 + 2 * HALVINGS))
                                             for name in ("runs", "probes", "searches", "widen"))
            rail, bad = (_whole(fig, name, 0, 1) for name in ("rail", "bad"))
            unsettled = _whole(fig, "unsettled", 0, runs)
            if unsettled:
                raise NoiseCheckError(f"the set-up has not settled when the glitch starts: in {unsettled} of {runs} "
                                      f"runs a judged node was more than {SETTLED * run.vdd * 1e3:.3g} mV from both "
                                      "rails at tg")
            if not bad and rail != (k == KFULL):
                raise NoiseCheckError(f"ngspice gave rail {rail} with k {k} of {KFULL}")
            if first != p.first:
                raise NoiseCheckError(f"ngspice gave first state {first}; the deck's is {p.first}")
        except NoiseCheckError as e:
            rows.append(row | dict(reason=str(e)))
            continue
        row |= dict(first=state_name(sts[first]), runs=runs, probes=probes, searches=searches, widen=widen)
        if bad:
            rows.append(row | dict(state=state_name(sts[win]),
                                   reason=f"with no glitch the bench already fails in {state_name(sts[win])}"))
            continue
        rail = bool(rail)
        direct = k * run.vdd / KFULL
        error = p.expect - direct
        rows.append(row | dict(direct=direct, rail=rail, error=error, verdict=verdict(error),
                               state=None if rail else state_name(sts[win]),
                               reason="" if verdict(error) == "pass" else
                               f"table - direct = {error * 1e3:.1f} mV, beyond {BOUND_V * 1e3:g} mV"))
    return rows


# library

def _unique(tables: list[NoiseTable]) -> None:
    seen: dict[tuple, NoiseTable] = {}
    for t in tables:
        u = seen.setdefault((t.cell, t.pin, t.sense), t)
        if u is not t:
            raise NoiseCheckError(f"{t.where}: the same table as {u.where}")


def plan(lib_path, noise_csvs, out_dir, root=".", only=(), probes=(), fixed=()) -> list[TableRun]:
    """The deck of every selected table written to out_dir/CELL/PIN_SENSE/deck.sp, ready to run. `only` holds
    table filters (CELL:PIN or CELL:PIN:SENSE); with none, every table is selected. The char run's probes
    CSVs are read beside every noise CSV, and from `probes` (paths); `fixed` holds FixedPoints (read_points)
    played on their tables besides the points of each table."""
    lib_path = Path(lib_path)
    filters = [table_filter(spec) for spec in only]
    if not lib_path.is_file():
        raise NoiseCheckError(f"library {lib_path} is not there")
    try:
        lib = Library(parse_file(lib_path))
        head = read_header(lib, lib_path)
        kind, path_of = netlist_of(lib, lib_path, root)
        tables = liberty_tables(lib, head, lib_path)
        for path in noise_csvs:
            tables += csv_tables(path, lib, head, kind, [t for t in tables if t.source == "liberty"])
        if not tables:
            raise NoiseCheckError(f"{lib_path} holds no noise_immunity_low or noise_immunity_high table and no "
                                  "noise CSV was given: nothing to check")
        _unique(tables)
        given = f"{lib_path}" + (f" or of {', '.join(map(str, noise_csvs))}" if noise_csvs else "")
        tables = select_tables(tables, filters, given)
        probe_files = [probes_path(path) for path in noise_csvs] + [Path(path) for path in probes]
        if not probe_files:
            raise NoiseCheckError("no probes CSV: give the char run's CELL.noise_probes.csv files with --probes "
                                  "(or their noise CSVs with --noise), so that the playback knows which widths "
                                  "the char run simulated")
        seen = [q for path in probe_files for q in read_probes(path, lib, kind)]
        recorded(tables, seen, f"the probes CSVs {', '.join(map(str, probe_files))}")
        found = [p for t in tables for p in points(t)] + fixed_points(list(fixed), tables)
        refuse_simulated(found, seen)
        models = models_of(head)
        if shutil.which("ngspice") is None:
            raise NoiseCheckError("ngspice is not on PATH: the playback cannot run")
        benches: dict[str, CellBench] = {}
        runs = []
        for t in tables:
            if t.cell not in benches:
                benches[t.cell] = cell_bench(lib.cell(t.cell), path_of(t.cell))
            runs.append(plan_table(benches[t.cell], head, [p for p in found if p.table is t], kind, models,
                                   Path(out_dir) / t.cell / f"{t.pin}_{t.sense}", lib_path.name))
        return runs
    except LibertyError as e:
        raise NoiseCheckError(f"{lib_path}: {e}") from None
    except ConstraintCheckError as e:
        raise NoiseCheckError(str(e)) from None


def playback(lib_path, noise_csvs, out_dir, root=".", only=(), probes=(), fixed=()) -> list[dict]:
    """One row a point of every selected noise table (noise_immunity_low/_high groups of the library, tables
    of the noise CSVs; `only`, `probes` and `fixed` as in plan): the table's own value against the direct
    bisection there. One ngspice session a table, as many at once as there are cores; decks and logs go to
    out_dir/CELL/PIN_SENSE/. Bad input, a filter that matches no table, a point at a width the char run
    simulated, a missing probes CSV, netlist, kit or ngspice is NoiseCheckError."""
    runs = plan(lib_path, noise_csvs, out_dir, root, only, probes, fixed)
    results = chk.run_decks([run.folder for run in runs], TIMEOUT_S)
    rows = []
    for run, (rc, text) in zip(runs, results):
        run.log = run.folder / "ngspice.log"
        rows += judge_table(run, rc, text)
    return rows


# report

def _mv(x: float | None) -> str:
    return "-" if x is None else f"{x * 1e3:.1f}"


def _md(text: str) -> str:
    return text.replace("|", "\\|")


def search_line(rows: list[dict]) -> str:
    """The transients of the points that ran, how often a bracket moved out, and how often the state tried first
    held the lowest."""
    ran = [r for r in rows if r["runs"] is not None]
    below = [r for r in ran if r["direct"] is not None and not r["rail"]]
    held = sum(r["state"] == r["first"] for r in below)
    return (f"Search: {sum(r['runs'] for r in ran)} transients over {len(ran)} points run (the first state bisected "
            f"from {SEED_STEPS} steps either side of the table's own value, each other once at the lowest height so "
            f"far); {sum(r['widen'] for r in ran)} bracket ends moved out; {sum(r['searches'] - 1 for r in ran)} "
            f"other states failed there and were searched below it; the first state held the lowest at {held} of "
            f"{len(below)} points below the rail.")


def tables_line(only) -> str:
    return "Tables: " + (f"only {', '.join(dict.fromkeys(only))}." if only else "all tables.")


def markdown(lib_path, out_dir, rows: list[dict], verdicts: list[dict], only=(), pending=None,
             fixed_files=()) -> str:
    """The report of a playback: a row a point, then a verdict a table (table_verdicts)."""
    lines = [f"## Noise immunity playback of {lib_path} (run {out_dir})", "",
             "| cell | pin | table | source | point | input_noise_width (ps) | total_output_net_capacitance (fF) "
             "| table (mV) | direct (mV) | rail | error (mV) | limiting state | first state | transients | verdict "
             "| reason |",
             "| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- | ---: | --- | --- | ---: | --- | --- |"]
    for r in rows:
        rail = "-" if r["rail"] is None else ("yes" if r["rail"] else "no")
        lines.append(f"| {r['cell']} | {r['pin']} | noise_immunity_{r['sense']} | {r['source']} | {r['point']} | "
                     f"{r['width'] * 1e12:.2f} | {r['load'] * 1e15:.3f} | {_mv(r['table'])} | {_mv(r['direct'])} | "
                     f"{rail} | {_mv(r['error'])} | {r['state'] or '-'} | {r['first'] or '-'} | "
                     f"{'-' if r['runs'] is None else r['runs']} | {r['verdict']} | {_md(r['reason'])} |")
    lines += ["", f"Worst |table - direct| per table (bound {BOUND_V * 1e3:g} mV) and the table's verdict:", ""]
    for v in verdicts:
        worst = "not run" if v["worst"] is None else f"{v['worst'] * 1e3:.1f} mV"
        note = f" ({v['note']})" if v["note"] else ""
        lines.append(f"- {v['cell']} {v['pin']} noise_immunity_{v['sense']} ({v['source']}): {worst} over "
                     f"{v['points']} points: {v['verdict']}{note}")
    bad = sum(r["verdict"] != "pass" for r in rows)
    lines += ["", f"{len(rows)} points: {len(rows) - bad} pass, {bad} fail.", "", search_line(rows), "",
              tables_line(only)]
    if fixed_files:
        lines.append(f"Fixed points besides each table's own: {', '.join(map(str, fixed_files))}.")
    lines.append(f"Pending list: {pending}." if pending else "Pending list: none (every miss fails).")
    return "\n".join(lines)


def last_line(rows: list[dict], verdicts: list[dict], pending=None) -> str:
    """`playback: PASS (...)` when no table fails, else `playback: FAIL (...)`."""
    if not rows:
        return "playback: FAIL (no point was played back)"
    failed = sum(v["verdict"] == "fail" for v in verdicts)
    left = sum(v["verdict"] == "left_out" for v in verdicts)
    bad = sum(r["verdict"] != "pass" for r in rows)
    if failed:
        return (f"playback: FAIL ({failed} of {len(verdicts)} tables; {bad} of {len(rows)} points beyond "
                f"{BOUND_V * 1e3:g} mV or not run)")
    if left:
        return (f"playback: PASS ({len(rows)} points; {left} table{'s' if left > 1 else ''} left out and listed "
                f"in {pending})")
    return f"playback: PASS ({len(rows)} points)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cusp.check.playback",
                                 description="play the noise immunity tables written by cusp char back against "
                                             "direct runs between their grid points")
    ap.add_argument("lib", help="Liberty file")
    ap.add_argument("--noise", nargs="+", action="extend", default=[], metavar="CSV",
                    help="CELL.noise.csv files; the CELL.noise_probes.csv beside each is read too")
    ap.add_argument("--probes", nargs="+", action="extend", default=[], metavar="CSV",
                    help="CELL.noise_probes.csv files of the char run, for tables with no --noise CSV")
    ap.add_argument("-o", "--output", required=True, help="output folder (decks and ngspice logs)")
    ap.add_argument("--root", default=".", help="project root that lib/netlists is under (default: .)")
    ap.add_argument("--only", action="append", default=[], metavar="SPEC",
                    help="play back only the tables of CELL:PIN or CELL:PIN:SENSE (CELL short or full, SENSE low "
                         "or high); repeatable")
    ap.add_argument("--select", action="append", default=[], metavar="FILE",
                    help="a file of SPECs as for --only, one a line, '#' starts a comment")
    ap.add_argument("--points", action="append", default=[], metavar="FILE",
                    help="fixed points played besides each table's own, one `CELL:PIN:SENSE WIDTH_NS LOAD_PF` a "
                         "line; repeatable")
    ap.add_argument("--pending", metavar="FILE",
                    help="pending list (signoff/pending): a missed table listed as "
                         f"{PENDING_PREFIX}NETLIST/CELL/PIN/SENSE with its worst is left_out, not fail")
    ap.add_argument("--verdicts", metavar="CSV", help="write a verdict a table here")
    args = ap.parse_args(argv)
    try:
        if args.verdicts:
            Path(args.verdicts).unlink(missing_ok=True)
        only = args.only + [spec for path in args.select for spec in read_selection(path)]
        fixed = [f for path in args.points for f in read_points(path)]
        pending = read_pending(args.pending) if args.pending else None
        rows = playback(args.lib, args.noise, args.output, args.root, only=only, probes=args.probes, fixed=fixed)
        verdicts = table_verdicts(rows, pending)
        if args.verdicts:
            Path(args.verdicts).write_text(verdicts_csv(verdicts))
    except (NoiseCheckError, OSError) as e:
        print(f"## Noise immunity playback of {args.lib}\n\nerror: {e}\n\nplayback: FAIL (the check could not run)")
        return 1
    print(markdown(args.lib, args.output, rows, verdicts, only, args.pending, args.points) + "\n")
    line = last_line(rows, verdicts, args.pending)
    print(line)
    return 0 if line.startswith("playback: PASS") else 1


if __name__ == "__main__":
    sys.exit(main())
