"""Index grids of each arc: the kit's own table indices of the same arc, plus midpoints where linear
interpolation between the grid lines would miss the bound signoff holds between points.

Where a point is added is predicted from the shipped table of that arc, before any simulation: along
each axis, a quadratic through three neighbouring entries gives a value at an interval's midpoint;
its distance from the straight line between the interval's ends is the predicted interpolation error.
A midpoint is added where that error exceeds ADD_SHARE of the bound (5% of the value or 2 ps,
whichever is larger), in any of the arc's tables, on any line of the other axis.
"""
from __future__ import annotations

from cusp.char.corner import kit_cell
from cusp.char.plan import timing_arcs
from cusp.errors import KitError
from cusp.liberty.units import CAP, TIME, library_units

DEDUP = 1e-6             # index values equal within this share are one
BOUND_REL = 0.05         # signoff's bound between points: 5% or 2 ps, whichever is larger
BOUND_ABS = 2e-12        # s
ADD_SHARE = 0.5          # a midpoint is added when the predicted error exceeds this share of the bound

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# arc -> (the shipped timing_type, the cell file's role of its related pin, tables)
ARCS = {"clk2q": ("rising_edge", "clock", DELAY_TABLES),
        "clear": ("clear", "clear", ("cell_fall", "fall_transition")),
        "d2q": ("combinational", "data", DELAY_TABLES),
        "gate2q": ("falling_edge", "clock", DELAY_TABLES),
        "clk2gclk": ("combinational", "clock", DELAY_TABLES)}


def related_of(spec, arc: str) -> str:
    """The related_pin of an arc: the cell file's clock, clear or first data pin."""
    role = ARCS[arc][1]
    return spec.data[0] if role == "data" else getattr(spec, role)


def dedup(values: list[float]) -> list[float]:
    out: list[float] = []
    for v in sorted(values):
        if out and abs(v - out[-1]) <= DEDUP * max(abs(v), abs(out[-1])):
            continue
        out.append(v)
    return out


def shipped_tables(kit, corner, spec, arc: str, head) -> tuple[list[float], list[float], dict]:
    """(index_1 s, index_2 F, {table: values s}) of the shipped timing group of `arc` of the cell's output.
    The arc's tables must share one grid."""
    timing_type, _, names = ARCS[arc]
    related = related_of(spec, arc)
    units = library_units(head["library"])
    ts, cf = float(units[TIME].scale), float(units[CAP].scale)
    cell = kit_cell(kit, corner, spec.short)
    where = f"{spec.short} {related}->{spec.output} {timing_type} in the shipped {corner.name} Liberty"
    found = [t for t in cell.pin(spec.output).timings()
             if t.related_pin == related and t.timing_type == timing_type]
    if len(found) != 1:
        raise KitError(f"{where}: {len(found)} timing groups, not one")
    grid, tables = None, {}
    for name in names:
        t = found[0].table(name)
        g = ([v * ts for v in t.index_1], [v * cf for v in t.index_2])
        if grid is not None and g != grid:
            raise KitError(f"{where}: {name} has other indices than {names[0]}")
        grid = g
        tables[name] = [[v * ts for v in row] for row in t.values]
    return grid[0], grid[1], tables


def _quadratic(xs, ys, x):
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def midpoint_error(xs: list[float], ys: list[float], k: int) -> tuple[float, float]:
    """(predicted |quadratic - linear| at the midpoint of interval k, the quadratic's value there),
    the larger over the triples that hold the interval; (0, linear) when the axis has under 3 points."""
    xm = 0.5 * (xs[k] + xs[k + 1])
    lin = 0.5 * (ys[k] + ys[k + 1])
    best = (0.0, lin)
    for a in (k - 1, k):
        if a < 0 or a + 2 >= len(xs):
            continue
        q = _quadratic(xs[a:a + 3], ys[a:a + 3], xm)
        if abs(q - lin) > best[0]:
            best = (abs(q - lin), q)
    return best


def allowed(value: float) -> float:
    return max(BOUND_REL * abs(value), BOUND_ABS)


def added_points(index_1, index_2, tables: dict) -> tuple[list[float], list[float], list[str]]:
    """Midpoints to add on each axis, with one reason line per added point."""
    add1, add2, why = {}, {}, []
    for name, values in tables.items():
        for axis, xs, lines in ((1, index_1, range(len(index_2))), (2, index_2, range(len(index_1)))):
            for k in range(len(xs) - 1):
                for line in lines:
                    ys = [values[i][line] for i in range(len(xs))] if axis == 1 else list(values[line])
                    err, val = midpoint_error(xs, ys, k)
                    if err > ADD_SHARE * allowed(val):
                        target = add1 if axis == 1 else add2
                        xm = 0.5 * (xs[k] + xs[k + 1])
                        if xm not in target or err > target[xm][0]:
                            target[xm] = (err, val, name, line)
    for axis, target, unit, scale in ((1, add1, "ns", 1e9), (2, add2, "pF", 1e12)):
        for xm in sorted(target):
            err, val, name, line = target[xm]
            why.append(f"index_{axis} {xm * scale:.6g} {unit}: shipped {name} predicts {err * 1e12:.2f} ps off the "
                       f"straight line ({100 * err / abs(val):.1f}% of {val * 1e12:.1f} ps) on line {line} of the "
                       f"other axis, above {ADD_SHARE:g} x the bound ({allowed(val) * 1e12:.2f} ps)")
    return sorted(add1), sorted(add2), why


def arc_grid(kit, corner, spec, arc: str, head) -> dict:
    """{index_1, index_2 (s, F, with added points), kit_index_1, kit_index_2, added: [reason]}."""
    i1, i2, tables = shipped_tables(kit, corner, spec, arc, head)
    a1, a2, why = added_points(i1, i2, tables)
    return {"index_1": dedup(i1 + a1), "index_2": dedup(i2 + a2), "kit_index_1": dedup(i1),
            "kit_index_2": dedup(i2), "added": why}


def cell_grids(kit, corner, spec, head) -> dict:
    arcs = timing_arcs(spec)
    return {arc: arc_grid(kit, corner, spec, arc, head) for arc in arcs}


CONSTRAINTS = {"setup": ("data", "setup_rising", ("rise_constraint", "fall_constraint")),
               "hold": ("data", "hold_rising", ("rise_constraint", "fall_constraint")),
               "recovery": ("clear", "recovery_rising", ("rise_constraint",)),
               "removal": ("clear", "removal_rising", ("rise_constraint",)),
               "mpw_clock": ("clock", "min_pulse_width", ("rise_constraint", "fall_constraint")),
               "mpw_clear": ("clear", "min_pulse_width", ("fall_constraint",))}


def constraint_grid(kit, corner, spec, check: str, head, pin: str | None = None) -> dict:
    """{pin, related_pin, timing_type, tables, index_1 (s), index_2 (s, or None for a one-axis table), kit} of
    the shipped constraint group of `check` (of data pin `pin` for setup and hold; default the first); its tables must share one grid. kit: {table: values (s)}, one
    row an index_1 value, which places the searches' seeded brackets and is never written. A table the cell
    file lists under kit_lacks of the check's arc (a min_pulse_width high pulse the kit does not ship) takes the
    grid of the group's other table and no shipped values (its brackets start unseeded)."""
    role, timing_type, names = CONSTRAINTS[check]
    if role == "data":
        pin = pin or spec.data[0]
    elif pin is not None and pin != getattr(spec, role):
        raise KitError(f"{spec.short}: {check} is a table of {getattr(spec, role)}, not {pin}")
    else:
        pin = getattr(spec, role)
    related = pin if timing_type == "min_pulse_width" else spec.clock
    units = library_units(head["library"])
    ts = float(units[TIME].scale)
    cell = kit_cell(kit, corner, spec.short)
    where = f"{spec.short} {pin} {timing_type} related to {related} in the shipped {corner.name} Liberty"
    found = [t for t in cell.pin(pin).timings() if t.related_pin == related and t.timing_type == timing_type]
    if len(found) != 1:
        raise KitError(f"{where}: {len(found)} timing groups, not one")
    lacks = spec.arcs.get(f"min_pulse_width_{pin}", {}).get("kit_lacks", []) if timing_type == "min_pulse_width" else []
    unknown = sorted(set(lacks) - set(names))
    if unknown:
        raise KitError(f"{where}: kit_lacks names {', '.join(unknown)}, not a table of the group ({', '.join(names)})")
    grid, kit = None, {}
    for name in [n for n in names if n not in lacks]:
        t = found[0].table(name)
        g = (t.index_1, t.index_2)
        if grid is not None and g != grid:
            raise KitError(f"{where}: {name} has other indices than {names[0]}")
        grid = g
        rows = [[v * ts for v in row] for row in t.values]
        kit[name] = [[v] for v in rows[0]] if t.index_2 is None else rows
    i1, i2 = grid
    if len(set(i1)) != len(i1) or (i2 is not None and len(set(i2)) != len(i2)):
        raise KitError(f"{where}: repeated index values")
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": names,
            "index_1": [v * ts for v in i1], "index_2": None if i2 is None else [v * ts for v in i2], "kit": kit}
