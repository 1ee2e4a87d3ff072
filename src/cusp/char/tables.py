"""RES values of a cell's session -> Liberty tables (seconds and farads), with every check of a point.

Delay and transition tables: each point's precondition and end checks must hold; the table is the
largest over the side states, per point, and the winning state of each point is kept.
Constraints: a search must close (bracket 0); a min_pulse_width whose narrowest applicable pulse
(the pin's own ramps, lo) already passes is slew-limited and written as that pulse (bracket 1);
another check whose full range's low end passes has no limit in that side state (None), and the
largest value over the states that have one is written.
Pin capacitance: charge over swing, rise and fall, with the output held within 10% of its rail.
Anything else is SimError naming cell, table and point; no value is ever filled in.
"""
from __future__ import annotations

import math

from cusp.char.benches import NOISE_KFULL, RES_ABS, RES_REL
from cusp.errors import SimError


def worst(values: list[float]) -> tuple[float, int]:
    """The greatest value and the position of the first that holds it."""
    if not values:
        raise ValueError("worst() of no values")
    k = max(range(len(values)), key=lambda n: (values[n], -n))
    return values[k], k


def _point(cell, table, res, i, j, names):
    try:
        got = res[(i, j)]
    except KeyError:
        raise SimError(cell, table, (i, j), "no RES lines for this point") from None
    for n in names:
        if n not in got:
            raise SimError(cell, table, (i, j), f"RES line {n} missing")
        if not math.isfinite(got[n]):
            raise SimError(cell, table, (i, j), f"{n} = {got[n]} is not a number")
    return got


def _check(cell, table, ij, got, checks):
    for name, (how, limit) in checks.items():
        v = got[name]
        if (how == "max" and v > limit) or (how == "min" and v < limit):
            raise SimError(cell, table, ij, f"{name} = {v:.6g} breaks its bound ({how} {limit:.6g})")


def sweep_table(cell: str, section, res: dict) -> dict:
    """One sweep section -> {figure: 2-D list} after its checks."""
    n1, n2 = section.shape
    out = {f: [[0.0] * n2 for _ in range(n1)] for f in section.meta["figures"]}
    for i in range(n1):
        for j in range(n2):
            got = _point(cell, section.table, res, i, j, section.names)
            _check(cell, section.table, (i, j), got, section.meta["checks"])
            for f in section.meta["figures"]:
                if got[f] <= 0:
                    raise SimError(cell, section.table, (i, j), f"{f} = {got[f]:.6g} s is not positive")
                out[f][i][j] = got[f]
    return out


def search_table(cell: str, section, res: dict) -> dict:
    """One search section -> {'value': 2-D list (None where the state has no limit), 'slew_limited': count,
    'no_limit': count, 'steps', 'span0', 'widen'}."""
    n1, n2 = section.shape
    vals = [[None] * n2 for _ in range(n1)]
    limited = free = 0
    steps, spans, widen = [], [], []
    for i in range(n1):
        for j in range(n2):
            got = _point(cell, section.table, res, i, j, section.names)
            b = int(round(got["bracket"]))
            if b == 0:
                vals[i][j] = got["value"]
            elif b == 1 and section.meta.get("slew_limited_ok"):
                vals[i][j] = got["lo"]
                limited += 1
            elif b == 1:
                free += 1
            elif b == 2:
                raise SimError(cell, section.table, (i, j), "the high end of the full range fails")
            elif b == 3:
                raise SimError(cell, section.table, (i, j), "the bisection did not close within its step limit")
            else:
                raise SimError(cell, section.table, (i, j), f"unknown bracket code {got['bracket']}")
            if b == 0 and section.meta.get("relaxed") and got["relaxed"] <= 0:
                raise SimError(cell, section.table, (i, j), f"relaxed clock-to-Q {got['relaxed']:.6g} s")
            steps.append(got["steps"])
            spans.append(got["span0"])
            widen.append(got["widen"])
    return {"value": vals, "slew_limited": limited, "no_limit": free, "steps": steps, "span0": spans, "widen": widen}


def full_bisection_count(span0: float, value: float, relaxed: bool) -> int:
    """Transients a fixed full-range bisection spends on one point: the relaxed probe, both ends, and the
    halvings of span0 down to the resolution at `value`."""
    res = max(RES_ABS, RES_REL * abs(value))
    return int(relaxed) + 2 + max(0, math.ceil(math.log2(span0 / res)))


def largest_over_states(cell: str, table: str, tables: list) -> tuple[list, list]:
    """Per point, the largest value over the side states that have a limit there, and which state gave it;
    a point where no state has a limit is SimError."""
    n1, n2 = len(tables[0]), len(tables[0][0])
    val = [[0.0] * n2 for _ in range(n1)]
    win = [[0] * n2 for _ in range(n1)]
    for i in range(n1):
        for j in range(n2):
            got = [(t[i][j], k) for k, t in enumerate(tables) if t[i][j] is not None]
            if not got:
                raise SimError(cell, table, (i, j), "no side state has a limit: the full range's low end passes in each")
            best = worst([v for v, _ in got])
            val[i][j], win[i][j] = best[0], got[best[1]][1]
    return val, win


def pincap_value(cell: str, section, res: dict, vdd: float) -> dict:
    """rise_capacitance and fall_capacitance (F) of one pin; the output must not move."""
    got = _point(cell, section.table, res, 0, 0, section.names)
    if got["order_bad"] > 0:
        raise SimError(cell, section.table, (0, 0), "stimulus breakpoints out of order")
    if got["out_max"] > 0.1 * vdd or got["out_min"] < -0.1 * vdd:
        raise SimError(cell, section.table, (0, 0),
                       f"the output moved ({got['out_min']:.4g} V to {got['out_max']:.4g} V) while the pin switched")
    for n in ("c_first", "c_second"):
        if got[n] <= 0:
            raise SimError(cell, section.table, (0, 0), f"{n} = {got[n]:.6g} F is not positive")
    first, second = got["c_first"], got["c_second"]
    if section.meta["first"] == "rise":
        return {"rise_capacitance": first, "fall_capacitance": second}
    return {"rise_capacitance": second, "fall_capacitance": first}


def worst_over_states(tables: list[list[list[float]]]) -> tuple[list[list[float]], list[list[int]]]:
    """Per point, the largest value over side states, and which state gave it."""
    n1, n2 = len(tables[0]), len(tables[0][0])
    val = [[0.0] * n2 for _ in range(n1)]
    win = [[0] * n2 for _ in range(n1)]
    for i in range(n1):
        for j in range(n2):
            val[i][j], win[i][j] = worst([t[i][j] for t in tables])
    return val, win


def immunity_table(cell: str, section, res: dict, vdd: float) -> dict:
    """One immunity section -> {'value': 2-D heights (V), 'rail': 2-D bools, 'widen': count}. A point whose
    glitch-free run already fails, whose bracket did not close to one step, or whose printed value (6
    digits) is not its passing end is SimError; the height written is the passing end klo vdd / 512."""
    n1, n2 = section.shape
    kfull = NOISE_KFULL
    vals = [[0.0] * n2 for _ in range(n1)]
    rail = [[False] * n2 for _ in range(n1)]
    widen = 0
    for i in range(n1):
        for j in range(n2):
            got = _point(cell, section.table, res, i, j, section.names)
            if got["bad"] != 0:
                raise SimError(cell, section.table, (i, j), "the run without a glitch already fails the criterion")
            klo, khi = got["klo"], got["khi"]
            if got["rail"] == 1:
                if abs(got["value"] - vdd) > 1e-6 * vdd or klo != kfull:
                    raise SimError(cell, section.table, (i, j), f"rail point with value {got['value']:.6g} V")
                rail[i][j] = True
            elif not (0 <= klo < khi <= kfull and khi - klo == 1):
                raise SimError(cell, section.table, (i, j), f"the bracket ended at k {klo:g}..{khi:g}, not one step")
            elif abs(got["value"] - klo * vdd / kfull) > 1e-5 * vdd:
                raise SimError(cell, section.table, (i, j), f"height {got['value']:.6g} V is not the passing end "
                               f"{klo * vdd / kfull:.6g} V")
            vals[i][j] = vdd if got["rail"] == 1 else klo * vdd / kfull
            widen += int(got["widen"])
    return {"value": vals, "rail": rail, "widen": widen}


def lowest_over_states(tables: list) -> tuple[list, list]:
    """Per point, the lowest value over side states and the position of the first state that holds it."""
    n1, n2 = len(tables[0]), len(tables[0][0])
    val = [[0.0] * n2 for _ in range(n1)]
    win = [[0] * n2 for _ in range(n1)]
    for i in range(n1):
        for j in range(n2):
            col = [t[i][j] for t in tables]
            k = min(range(len(col)), key=lambda n: (col[n], n))
            val[i][j], win[i][j] = col[k], k
    return val, win
