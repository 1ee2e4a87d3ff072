"""Leakage power per state: the bench that sets each state of the kit's leakage_power groups and holds it, and
the reading of its results.

A state is the kit cell's `when`, a conjunction of every input and the output (Q, or GCLK of the clock gate).
The bench reaches it from the inputs alone, in four phases: the value the output must hold is stored first
(a clock edge, the latch or clock-gate latch open), then the inputs move to the state's levels in an order
that keeps it (the clock or enable first, the data pins last). A state the inputs cannot reach (Q high with
RESET_B low) is an error. The figure is the power drawn from every source at the end of the hold, which must
have settled: the reading a tenth of the hold earlier is within LEAK_SETTLE of it.
"""
from __future__ import annotations

import itertools

from cusp.char import logic
from cusp.char.benches import TFAST, Env, Section, _inputs, _net
from cusp.errors import CuspError, SimError
from cusp.spice.deck import indent, pwl_lines, render

TABLE = "leakage"
PHASES = ("1e-9", "2e-9", "3e-9")   # s: the three edges after the starting levels
LEAK_HOLD = 10e-3                   # s: each state is held this long
LEAK_MID = 1e-3                     # s: the settle reading
LEAK_SETTLE = 0.01                  # the two readings agree within this share
LEAK_GMIN = 1e-15                   # S: gmin of the leakage transients
LEAK_TSTEP = 10e-12                 # s: the transient's first step
NAMES = ["p_end", "p_mid", "out_end", "order_bad"]


class LeakageError(CuspError):
    """A kit state the cell file cannot set: a garbled `when`, a pin it does not name, or a state the inputs cannot
    reach."""


def kit_states(cell_group) -> list[str]:
    """The `when` of each leakage_power group of the kit's cell (a cell Group or its Cell view), in its order."""
    cell_group = getattr(cell_group, "group", cell_group)
    out = []
    for g in cell_group.groups("leakage_power"):
        w = g.get("when")
        if w is None:
            raise LeakageError(f"{cell_group.name}: a leakage_power group at line {g.line} has no when")
        out.append(w.as_str())
    if not out:
        raise LeakageError(f"{cell_group.name}: the kit's cell writes no leakage_power state")
    if len(set(out)) != len(out):
        raise LeakageError(f"{cell_group.name}: a leakage_power state is written twice")
    return out


def when_levels(spec, when: str) -> dict:
    """{pin: 0 or 1} of a `when` that names every input and the output once, each as A or !A, joined by &."""
    try:
        node = logic.parse(when)
    except logic.FunctionError as e:
        raise LeakageError(f"{spec.name}: leakage state {when!r}: {e}") from None
    levels: dict = {}

    def walk(n):
        if n[0] == "and":
            walk(n[1])
            walk(n[2])
            return
        level = 1
        if n[0] == "not":
            n, level = n[1], 0
        if n[0] != "var":
            raise LeakageError(f"{spec.name}: leakage state {when!r} is not a conjunction of pins and their inverses")
        if n[1] in levels:
            raise LeakageError(f"{spec.name}: leakage state {when!r} names {n[1]} twice")
        levels[n[1]] = level

    walk(node)
    want = set(_inputs(spec)) | {spec.output}
    extra, missing = sorted(set(levels) - want), sorted(want - set(levels))
    if extra or missing:
        raise LeakageError(f"{spec.name}: leakage state {when!r} must name each of {', '.join(sorted(want))} once"
                           + (f"; it names {', '.join(extra)}, which the cell file lacks" if extra else "")
                           + (f"; it lacks {', '.join(missing)}" if missing else ""))
    return levels


def _closest(pins: list, target: dict, keep) -> dict:
    """The levels of `pins` nearest `target` (fewest pins changed, the first such in order) for which keep()."""
    best = None
    for combo in itertools.product((0, 1), repeat=len(pins)):
        lv = dict(zip(pins, combo))
        if keep(lv):
            cost = sum(lv[p] != target[p] for p in pins)
            if best is None or cost < best[0]:
                best = (cost, lv)
    return None if best is None else best[1]


def _flat(levels: dict, pins: list) -> dict:
    return {p: [levels[p]] * 4 for p in pins}


def phases(spec, levels: dict) -> dict:
    """{input: [level in each of the four phases]} that leaves the cell in `levels` (when_levels)."""
    pins = _inputs(spec)
    out_level = levels[spec.output]
    if spec.kind == "flip_flop":
        data = [p for p in spec.data]
        if spec.clear and levels[spec.clear] == 0:
            if out_level != 0:
                raise LeakageError(f"{spec.name}: Q high with {spec.clear} low is a state the inputs cannot reach")
            return _flat(levels, pins)
        node = logic.parse(spec.ff["next_state"])
        stored = spec.ff["states"][0]
        cap = _closest(data, levels, lambda lv: logic.determined(node, lv, stored) == out_level)
        if cap is None:
            raise LeakageError(f"{spec.name}: no data levels make next_state {out_level}")
        seq = {spec.clock: [0, 1, levels[spec.clock], levels[spec.clock]]}
        seq.update({p: [cap[p], cap[p], cap[p], levels[p]] for p in data})
        if spec.clear:
            seq[spec.clear] = [1] * 4
        return seq
    if spec.kind == "latch":
        enable = logic.parse(spec.latch["enable"])
        d_in = logic.parse(spec.latch["data_in"])
        open_lv = [v for v in (0, 1) if logic.value(enable, {spec.clock: v}) == 1]
        if len(open_lv) != 1:
            raise LeakageError(f"{spec.name}: enable {spec.latch['enable']!r} is not one level of {spec.clock}")
        is_open = levels[spec.clock] == open_lv[0]
        if is_open:
            if logic.value(d_in, levels) != out_level:
                raise LeakageError(f"{spec.name}: the latch is open, so Q follows {spec.latch['data_in']}; "
                                   f"Q={out_level} is a state the inputs cannot reach")
            return _flat(levels, pins)
        cap = _closest(list(spec.data), levels, lambda lv: logic.value(d_in, lv) == out_level)
        seq = {spec.clock: [open_lv[0], levels[spec.clock], levels[spec.clock], levels[spec.clock]]}
        seq.update({p: [cap[p], cap[p], cap[p], levels[p]] for p in spec.data})
        return seq
    if spec.kind == "clock_gate":
        # the latch is open while CLK is low; GCLK = CLK and the latch
        if levels[spec.clock] == 0:
            if out_level != 0:
                raise LeakageError(f"{spec.name}: {spec.output} high with {spec.clock} low is a state the inputs "
                                   "cannot reach")
            return _flat(levels, pins)
        seq = {spec.clock: [0, 1, 1, 1]}
        seq.update({p: [out_level, out_level, out_level, levels[p]] for p in spec.data})
        return seq
    raise LeakageError(f"{spec.name}: no leakage bench for kind {spec.kind}")


def _vec(pin: str, phase: int) -> str:
    return f"lk_{_net(pin)}_{phase}"


def section(spec, whens: list[str], env: Env) -> Section:
    """One transient a state, in the kit's order: rows (k, 0) with p_end and p_mid (W), out_end (V), order_bad."""
    pins = _inputs(spec)
    states = [when_levels(spec, w) for w in whens]
    seqs = [phases(spec, lv) for lv in states]
    levels = []
    for pin in pins:
        for ph in range(4):
            vals = " ".join(str(s[pin][ph]) for s in seqs)
            levels.append(f"compose {_vec(pin, ph)} values {vals} 0")
    body = ["let order_bad = 0"]
    for pin in pins:
        edges = [(t, f"vdd * {_vec(pin, ph + 1)}[k]", TFAST) for ph, t in enumerate(PHASES)]
        body += pwl_lines(_net(pin), f"vdd * {_vec(pin, 0)}[k]", edges, TABLE)
    meas = [f"meas tran ivpwr_end find i(vvpwr) at=$&tz", f"meas tran ivpwr_mid find i(vvpwr) at={LEAK_MID!r}"]
    end = ["vdd * ivpwr_end"]
    mid = ["vdd * ivpwr_mid"]
    for pin in pins:
        n = _net(pin)
        meas += [f"meas tran i{n}_end find i(v_{n}) at=$&tz", f"meas tran i{n}_mid find i(v_{n}) at={LEAK_MID!r}"]
        end.append(f"vdd * {_vec(pin, 3)}[k] * i{n}_end")
        mid.append(f"vdd * {_vec(pin, 3)}[k] * i{n}_mid")
    meas += [f"meas tran out_end find v({_net(spec.output)}) at=$&tz",
             f"let p_end = -({' + '.join(end)})", f"let p_mid = -({' + '.join(mid)})"]
    text = render("leakage", table=TABLE, about=f"leakage power of {spec.name} in each state of the kit's cell",
                  states=", ".join(whens), t1=PHASES[0], t2=PHASES[1], t3=PHASES[2], tstop=repr(LEAK_HOLD),
                  tmid=repr(LEAK_MID), gmin=repr(LEAK_GMIN), levels="\n".join(levels), n=len(whens),
                  tstep=repr(LEAK_TSTEP), tmax=repr(LEAK_MID), body=indent(body, 2), measures=indent(meas, 2))
    return Section(TABLE, "leakage", text, list(NAMES), (len(whens), 1),
                   dict(arc="leakage", states=list(whens), out=[lv[spec.output] for lv in states]))


def leakage_states(cell: str, section: Section, res: dict, vdd: float) -> list[dict]:
    """[{when, power W, settle (share the mid reading differs by)}] in the section's order, each state checked:
    breakpoints in order, the output within 10% of vdd of the state's level, a positive power that settled."""
    out = []
    for k, when in enumerate(section.meta["states"]):
        got = res.get((k, 0))
        if got is None:
            raise SimError(cell, section.table, (k, 0), f"no RES lines for state {when}")
        for n in NAMES:
            if n not in got:
                raise SimError(cell, section.table, (k, 0), f"RES line {n} missing for state {when}")
        if got["order_bad"] > 0:
            raise SimError(cell, section.table, (k, 0), f"state {when}: stimulus breakpoints out of order")
        want = section.meta["out"][k] * vdd
        if abs(got["out_end"] - want) > 0.1 * vdd:
            raise SimError(cell, section.table, (k, 0), f"state {when}: the output ends at {got['out_end']:.4g} V, "
                           f"not within 10% of vdd of {want:g} V, so the bench did not set the state")
        p, pm = got["p_end"], got["p_mid"]
        if not p > 0:
            raise SimError(cell, section.table, (k, 0), f"state {when}: leakage power {p:.6g} W is not positive")
        settle = abs(pm - p) / p
        if settle > LEAK_SETTLE:
            raise SimError(cell, section.table, (k, 0), f"state {when}: the power moved {100 * settle:.3g}% between "
                           f"{LEAK_MID:g} s ({pm:.6g} W) and {LEAK_HOLD:g} s ({p:.6g} W), more than "
                           f"{100 * LEAK_SETTLE:g}%: not settled")
        out.append({"when": when, "power": p, "settle": settle})
    return out


def cell_leakage_power(states: list[dict]) -> float:
    """The mean over the states, as the kit's files take it."""
    if not states:
        raise ValueError("cell_leakage_power of no state")
    return sum(s["power"] for s in states) / len(states)
