"""RES values of a cell's session -> Liberty tables (seconds and farads), with every check of a point.

Delay and transition tables: each point's precondition and end checks must hold; the table is the
largest over the side states, per point, and the winning state of each point is kept.
Constraints: the deck writes the largest over the side states (winner first); every search must close; a
min_pulse_width whose narrowest applicable pulse (the pin's own ramps) already passes is slew-limited and
written as that pulse; a state of another check whose full range's low end passes has no limit there, and a
point where no state has one is an error.
Immunity: the deck writes the lowest over the pin states (winner first), a whole step k vdd / 512 each.
Pin capacitance: charge over swing, rise and fall, with the output held within 10% of its rail.
Anything else is SimError naming cell, table and point; no value is ever filled in.
"""
from __future__ import annotations

import math

from cusp.char.benches import NOISE_KFULL, REFINE_DEPTH, REFINE_TOL, RES_ABS, RES_REL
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
    """One search section (largest over its side states, winner first) -> {'value': 2-D list, 'win': 2-D state
    positions, 'slew_limited': points whose value is the narrowest pulse the pin's own ramps allow, 'no_limit':
    searched states whose full range's low end passes, 'steps', 'span0', 'widen', 'searches', 'probes': per point}."""
    n1, n2 = section.shape
    nstates = section.meta.get("nstates", 1)
    vals = [[0.0] * n2 for _ in range(n1)]
    win = [[0] * n2 for _ in range(n1)]
    limited = free = 0
    out = {k: [] for k in ("steps", "span0", "widen", "searches", "probes")}
    for i in range(n1):
        for j in range(n2):
            got = _point(cell, section.table, res, i, j, section.names)
            b = int(round(got["bracket"]))
            who = f"side state {int(got['errstate'])}"
            if b == 2:
                raise SimError(cell, section.table, (i, j), f"{who}: the high end of the full range fails")
            if b == 3:
                raise SimError(cell, section.table, (i, j), f"{who}: the bisection did not close within its step limit")
            if b != 0:
                raise SimError(cell, section.table, (i, j), f"unknown bracket code {got['bracket']}")
            if got["have"] != 1:
                raise SimError(cell, section.table, (i, j),
                               "no side state has a limit: the full range's low end passes in each")
            k = got["win"]
            if k != int(k) or not 0 <= k < nstates:
                raise SimError(cell, section.table, (i, j), f"state {k:g} is not one of the {nstates} side states")
            searches, probes = int(got["searches"]), int(got["probes"])
            if searches < 1 or searches + probes != nstates:
                raise SimError(cell, section.table, (i, j), f"{searches} searches and {probes} single probes for "
                               f"{nstates} side states")
            if got["slew"] == 1:
                if not section.meta.get("slew_limited_ok"):
                    raise SimError(cell, section.table, (i, j), "a slew-limited value in a table that takes none")
                limited += 1
            if section.meta.get("relaxed") and got["relaxed"] <= 0:
                raise SimError(cell, section.table, (i, j), f"relaxed delay {got['relaxed']:.6g} s")
            vals[i][j], win[i][j] = got["value"], int(k)
            free += int(got["nolimit"])
            for n in out:
                out[n].append(got[n])
    return {"value": vals, "win": win, "slew_limited": limited, "no_limit": free, **out}


def full_bisection_count(span0: float, value: float, relaxed: bool) -> int:
    """Transients a fixed full-range bisection spends on one point: the relaxed probe, both ends, and the
    halvings of span0 down to the resolution at `value`."""
    res = max(RES_ABS, RES_REL * abs(value))
    return int(relaxed) + 2 + max(0, math.ceil(math.log2(span0 / res)))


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
    """One immunity section (lowest over its pin states, winner first) -> {'value': 2-D heights (V), 'rail': 2-D
    bools, 'win': 2-D state positions, 'widen', 'searches', 'probes', 'runs': counts}. A point whose glitch-free run
    already fails, whose k is not a whole step, whose printed value (6 digits) is not k vdd / 512 or whose state is
    not one of the section's is SimError; a point that bisected no state or whose searches and probes do not make up
    its states is SimError too."""
    n1, n2 = section.shape
    nstates = section.meta.get("nstates", 1)
    vals = [[0.0] * n2 for _ in range(n1)]
    rail = [[False] * n2 for _ in range(n1)]
    win = [[0] * n2 for _ in range(n1)]
    count = {"widen": 0, "searches": 0, "probes": 0, "runs": 0}
    for i in range(n1):
        for j in range(n2):
            got = _probe_point(cell, section.table, res, (i, j), section.names, vdd, nstates)
            searches, probes = int(got["searches"]), int(got["probes"])
            if searches < 1 or searches + probes != nstates:
                raise SimError(cell, section.table, (i, j), f"{searches} searches and {probes} single probes for "
                               f"{nstates} pin states")
            vals[i][j] = got["k"] * vdd / NOISE_KFULL
            rail[i][j] = bool(got["rail"])
            win[i][j] = int(got["win"])
            for n in count:
                count[n] += int(got[n])
    return {"value": vals, "rail": rail, "win": win, **count}


ROW_NAMES = ("width", "level", "added", "miss", "runs", "widen")
POINT_NAMES = ("k", "value", "rail", "bad", "win")


def _probe_point(cell, table, res, ij, names, vdd, nstates) -> dict:
    got = _point(cell, table, res, ij[0], ij[1], names)
    if got["bad"] != 0:
        raise SimError(cell, table, ij, "the run without a glitch already fails the criterion")
    k = got["k"]
    if k != int(k) or not 0 <= k <= NOISE_KFULL:
        raise SimError(cell, table, ij, f"k = {k:g} is not a whole step within 0..{NOISE_KFULL}")
    if abs(got["value"] - k * vdd / NOISE_KFULL) > 1e-5 * vdd:
        raise SimError(cell, table, ij, f"height {got['value']:.6g} V is not k vdd / {NOISE_KFULL} for k = {k:g}")
    if bool(got["rail"]) != (k == NOISE_KFULL):
        raise SimError(cell, table, ij, f"rail = {got['rail']:g} with k = {k:g}")
    if got["win"] != int(got["win"]) or not 0 <= got["win"] < nstates:
        raise SimError(cell, table, ij, f"state {got['win']:g} is not one of the {nstates} pin states")
    return got


def refine_table(cell: str, section, res: dict, vdd: float, base_k: list[tuple[int, int]], inner: bool,
                 nstates: int) -> dict:
    """The width grid's refinement (benches.immunity_refine) replayed from its RES points: the queue is rebuilt
    from the grid and each probe's own values, and every printed width, level, chord, miss and decision must
    agree with it. base_k: per grid width, the lowest k over the states at the lightest and heaviest load;
    inner: whether the inner loads ran (then every added width must have them). Returns
    {'rows': [probe dict], 'added': {width s: {'values', 'rail', 'win'} over every load of the section}}."""
    widths, loads = section.meta["index_1"], section.meta["loads"]
    table, last = section.table, len(loads) - 1
    if len(base_k) != len(widths):
        raise ValueError(f"{table}: {len(base_k)} grid values for {len(widths)} widths")
    queue = [(widths[i], widths[i + 1], 1, base_k[i], base_k[i + 1]) for i in range(len(widths) - 1)]
    rows, added = [], {}
    p = 0
    while p < len(queue):
        wa, wb, level, ka, kb = queue[p]
        w = math.sqrt(wa * wb)
        ends = [_probe_point(cell, table, res, (p, j), POINT_NAMES + ("chord",), vdd, nstates) for j in (0, last)]
        row = _point(cell, table, res, p, 0, ROW_NAMES)
        chord = [ka[n] + (kb[n] - ka[n]) * (w - wa) / (wb - wa) for n in (0, 1)]
        k = [int(e["k"]) for e in ends]
        miss = max(abs(k[n] - chord[n]) for n in (0, 1)) * vdd / NOISE_KFULL
        decided = miss > REFINE_TOL
        if abs(row["width"] - w) > 1e-5 * w or row["level"] != level:
            raise SimError(cell, table, (p, 0), f"probe at {row['width']:.6g} s, level {row['level']:g}; the replayed "
                           f"queue has {w:.6g} s, level {level}")
        for n, e in enumerate(ends):
            if abs(e["chord"] - chord[n]) > 2e-3:
                raise SimError(cell, table, (p, n * last), f"chord k {e['chord']:.6g}, replayed {chord[n]:.6g}")
        if abs(row["miss"] - miss) > 1e-5 * vdd or (bool(row["added"]) != decided
                                                     and abs(miss - REFINE_TOL) > 1e-9):
            raise SimError(cell, table, (p, 0), f"miss {row['miss']:.6g} V, added {row['added']:g}; replayed "
                           f"{miss:.6g} V against {REFINE_TOL:g} V")
        decided = bool(row["added"])
        runs, widen = int(row["runs"]), int(row["widen"])
        if decided:
            vals = {0: ends[0], last: ends[1]}
            for j in range(1, last):
                if inner:
                    got = _probe_point(cell, table, res, (p, j), POINT_NAMES + ("runs", "widen"), vdd, nstates)
                    runs += int(got["runs"])
                    widen += int(got["widen"])
                    vals[j] = got
                elif (p, j) in res:
                    raise SimError(cell, table, (p, j), "an inner load was run although the outer loads agree")
            cols = sorted(vals)
            added[w] = {"values": [vals[j]["k"] * vdd / NOISE_KFULL for j in cols],
                        "rail": [vals[j]["k"] == NOISE_KFULL for j in cols],
                        "win": [int(vals[j]["win"]) for j in cols], "loads": [loads[j] for j in cols]}
            if level < REFINE_DEPTH:
                queue.append((wa, w, level + 1, ka, tuple(k)))
                queue.append((w, wb, level + 1, tuple(k), kb))
        else:
            extra = [ij for ij in res if ij[0] == p and ij[1] not in (0, last)]
            if extra:
                raise SimError(cell, table, extra[0], "an inner load was run at a width that was not added")
        rows.append({"width": w, "level": level, "added": decided, "miss_v": miss, "runs": runs, "widen": widen,
                     "interval": (wa, wb), "depth_limit": decided and level == REFINE_DEPTH})
        p += 1
    beyond = sorted(ij for ij in res if ij[0] >= len(queue))
    if beyond:
        raise SimError(cell, table, beyond[0], f"a probe row beyond the {len(queue)} the replayed queue holds")
    return {"rows": rows, "added": added}
