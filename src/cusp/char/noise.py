"""Immunity sections of a flip-flop: which pin states each noisy pin is taken in, the waves that set each
state up before the glitch, and the monitored nodes (Q and the stored nodes of the cell file, checked
against the netlist that is simulated).

States: CLK at its idle level (low for noise_immunity_low, high for _high), with the stored value 0 and 1
and the data pins at every level whose next_state is the other value, so that a spurious clock edge would
capture the wrong value. A data pin at both CLK levels, with the stored value 0 and 1, and the other data pins
at every level under which next_state follows that pin (the state variable at the stored value); its own idle
level is the sense's. RESET_B at both CLK levels and with the stored value 0 and 1, the data pins as for CLK (a
stored value of 1 cannot stand under a RESET_B held low, so that state is left out and said so). A cell with
one data pin names no data level in its state names (it follows from the stored value); a cell with several
names the other data pins' levels. Before the glitch a CLK pulse stores the stored value with the data pins at
the levels nearest their final ones (the fewest pins changed, in the cell file's pin order) whose next_state is
that value whatever the state variable holds; the data pins then move to their final levels.

A latch (dlxtn_1, enable !GATE_N) and a clock gate (dlclkp_2, its latch transparent while CLK is low) store by
their enable: it starts open with the data pin at the stored value and closes at the storing pulse's end, and
reopens at T_CLK_LEVEL where the state takes it open. The enable at its closed idle level: the stored value 0 and
1 with the data pin opposite it (a glitch that opens the latch passes the other value). The enable at its open
idle level: the data pin equals the stored value, as the open latch has it, so the table is expected at the rail
(a glitch that closes the latch keeps the value it holds). A latch's data pin: closed, the stored value 0 and 1;
open (transparent), the stored value its idle level, judged on Q alone (the stored nodes follow D there, and D's
limit is the height at which Q's pulse crosses 50%). The clock gate's CLK is judged with GATE low: idle low, the
latch open and holding 0; idle high, the latch closed and holding 0 (GATE low at the rising edge) or 1 (GATE fallen
after it, GCLK high). The clock gate's GATE has a bench of its own (gate_edge), across a rising CLK edge.
"""
from __future__ import annotations

import itertools
import re

from cusp.char import benches as B
from cusp.char import logic
from cusp.char.cellspec import CellSpec
from cusp.errors import CuspError

SENSES = ("low", "high")
T_STORE = "0.1e-9"        # CLK's storing pulse rises (50%) here ...
T_STORE_END = "0.4e-9"    # ... and falls here
T_CLK_LEVEL = "0.8e-9"    # CLK goes to its level for the glitch (a rising edge here captures D, still the stored value)
T_DATA = "1.0e-9"         # D goes to its final level (CLK high: the master is closed; CLK low: it follows D)
T_CLEAR = "1.0e-9"        # RESET_B goes to its final level
T_IDLE = "1.2e-9"         # a noisy pin whose set-up left it off its idle level goes there


class StoredNodeError(CuspError):
    """A stored node of the cell file that the netlist does not have."""


def monitored(spec: CellSpec, subckt: str, where: str) -> list[str]:
    """v(q) and v(xdut.NODE) of every stored node; a name the subckt text does not hold is an error."""
    nodes = set(re.findall(r"[^\s=()]+", subckt))
    missing = [n for n in spec.stored_nodes if n not in nodes]
    if missing:
        raise StoredNodeError(f"{spec.name}: stored node(s) {', '.join(missing)} of {spec.source} are not in {where}")
    return [f"v({spec.output.lower()})"] + [f"v(xdut.{n.lower()})" for n in spec.stored_nodes]


def _levels(names: list[str]) -> list[dict]:
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def sides(spec: CellSpec, pin: str, stored: int) -> list[dict]:
    """The levels of the data pins other than `pin` in each side state of a noisy pin with the stored value
    `stored`: for a data pin, those under which next_state follows it (the state variable at `stored`); for CLK
    or RESET_B, every data pin, at the levels whose next_state is the other value."""
    node, iq = logic.parse(spec.ff["next_state"]), spec.ff["states"][0]
    if pin in spec.data:
        got = [a for a in _levels([p for p in spec.data if p != pin])
               if logic.value(node, dict(a, **{pin: 0, iq: stored})) != logic.value(node, dict(a, **{pin: 1, iq: stored}))]
        what = f"next_state follows {pin}"
    else:
        got = [a for a in _levels(list(spec.data)) if logic.value(node, dict(a, **{iq: stored})) == 1 - stored]
        what = f"next_state is {1 - stored}"
    if not got:
        raise CuspError(f"{spec.name}: no levels of the data pins under which {what} with {iq} = {stored} "
                        f"(next_state {spec.ff['next_state']!r})")
    return got


def open_level(spec: CellSpec) -> int:
    """The enable's level at which a latch or a clock gate's latch is transparent."""
    if spec.kind == "latch":
        en = spec.latch["enable"].replace(" ", "")
        if en not in (spec.clock, f"!{spec.clock}"):
            raise CuspError(f"{spec.name}: latch enable {spec.latch['enable']!r} is not {spec.clock} or !{spec.clock}")
        return 0 if en.startswith("!") else 1
    if spec.kind == "clock_gate":
        kind = spec.statetable.get("clock_gating_integrated_cell")
        if kind != "latch_posedge":
            raise CuspError(f"{spec.name}: clock_gating_integrated_cell {kind!r} is not latch_posedge")
        return 0
    raise CuspError(f"{spec.name}: a {spec.kind} has no enable")


def _latch_states(spec: CellSpec, pin: str, sense: str) -> list[dict]:
    if len(spec.data) != 1:
        raise CuspError(f"{spec.name}: a {spec.kind} with {len(spec.data)} data pins; the benches take one")
    d, idle, op = spec.data[0], (0 if sense == "low" else 1), open_level(spec)
    base = {"clock": spec.clock}
    if spec.kind == "clock_gate":
        if pin != spec.clock:
            raise CuspError(f"{spec.name}: {pin} is judged across the CLK edge (gate_edge), not at a CLK level")
        stored = (0,) if idle == op else (0, 1)
        return [dict(base, clk=idle, stored=s, side={d: 0}, named={}) for s in stored]
    if pin == spec.clock:
        if idle == op:
            return [dict(base, clk=idle, stored=s, side={d: s}, named={d: s}) for s in (0, 1)]
        return [dict(base, clk=idle, stored=s, side={d: 1 - s}, named={d: 1 - s}) for s in (0, 1)]
    closed = [dict(base, clk=1 - op, stored=s, side={}, named={}) for s in (0, 1)]
    return closed + [dict(base, clk=op, stored=idle, side={}, named={}, transparent=True)]


def states(spec: CellSpec, pin: str, sense: str) -> list[dict]:
    """The pin states of one noisy pin and sense: {clk: level, stored: value, side: the other data pins'
    levels, named: those the state name gives}; a latch's or clock gate's also name their clock pin (clock) and
    mark the transparent state (transparent)."""
    if spec.kind != "flip_flop":
        return _latch_states(spec, pin, sense)
    many = len(spec.data) > 1
    if pin == spec.clock:
        clks = [0 if sense == "low" else 1]
    else:
        clks = [0, 1]
    out = [{"clk": c, "stored": s, "side": a, "named": dict(a) if many else {}}
           for c in clks for s in (0, 1) for a in sides(spec, pin, s)]
    if pin == spec.clear and sense == "low":
        out = [st for st in out if st["stored"] == 0]
    return out


def expected_rail(spec: CellSpec, pin: str, sense: str) -> bool:
    """A latch's or clock gate's enable at its open idle level: a glitch that closes the latch keeps the value it
    holds, so the table is expected at the rail (and the noise step check, which needs a limit, takes another)."""
    return spec.kind != "flip_flop" and pin == spec.clock and (0 if sense == "low" else 1) == open_level(spec)


def step_state(spec: CellSpec, sts: list[dict]) -> dict:
    """The state of the noise step check's point: the first, but for a clock gate's CLK the latch holding 1 (with
    it holding 0 the AND keeps GCLK low and the point has no limit)."""
    if spec.kind == "clock_gate":
        return next((st for st in sts if st["stored"] == 1), sts[0])
    return sts[0]


def state_name(st: dict) -> str:
    name = f"{st.get('clock', 'CLK')}={st['clk']} stored={st['stored']}"
    name += "".join(f" {p}={v}" for p, v in st.get("named", {}).items())
    return name + (" transparent" if st.get("transparent") else "")


def preset(spec: CellSpec, final: dict, stored: int) -> dict:
    """The data pins' levels under which a storing clock pulse stores `stored` whatever the state variable holds:
    the final levels with the fewest pins changed, in the cell file's pin order."""
    if spec.kind != "flip_flop":
        return {spec.data[0]: stored}
    node, iq = logic.parse(spec.ff["next_state"]), spec.ff["states"][0]
    order = list(spec.data)
    for n in range(len(order) + 1):
        for flip in itertools.combinations(order, n):
            trial = {p: (1 - final[p]) if p in flip else final[p] for p in order}
            if logic.determined(node, trial, iq) == stored:
                return trial
    raise CuspError(f"{spec.name}: no levels of {', '.join(order)} store {stored} whatever {iq} holds")


def _lvl(v) -> str:
    return "vdd" if v == 1 else "0"


def waves(spec: CellSpec, pin: str, sense: str, st: dict, tag: str) -> tuple[list[str], str, list]:
    """(prep lines setting every other input, the noisy pin's start level, its set-up steps ending at its idle
    level). Levels are control-language expressions (0 or vdd); times are seconds as text."""
    s, clk = st["stored"], st["clk"]
    idle = 0 if sense == "low" else 1
    if pin == spec.clock and clk != idle:
        raise ValueError(f"{tag}: CLK is taken at its idle level ({idle}), not {clk}")
    final = {d: idle if d == pin else st["side"][d] for d in spec.data}
    if spec.kind == "flip_flop":
        start = {spec.clock: 0} | preset(spec, final, s)
        plan = {spec.clock: [(T_STORE, 1), (T_STORE_END, 0)] + ([(T_CLK_LEVEL, 1)] if clk == 1 else [])}
    else:
        op = open_level(spec)
        if clk == op and final[spec.data[0]] != s:
            raise ValueError(f"{tag}: the latch is open with {spec.data[0]} at {final[spec.data[0]]}, not at the "
                             f"stored value {s}")
        start = {spec.clock: op} | preset(spec, final, s)
        plan = {spec.clock: [(T_STORE_END, 1 - op)] + ([(T_CLK_LEVEL, op)] if clk == op else [])}
    plan |= {d: [(T_DATA, final[d])] for d in spec.data}
    if spec.clear:
        start[spec.clear] = 1
        plan[spec.clear] = [(T_CLEAR, 0)] if (pin == spec.clear and idle == 0) else []
    prep = ["let order_bad = 0"]
    pre: list = []
    for p in B._inputs(spec):
        steps, level = [], start[p]
        for t, v in plan[p]:
            if v != level:
                steps.append((t, v))
                level = v
        if p == pin:
            if level != idle:
                steps.append((T_IDLE, idle))
            pre = [(t, _lvl(v)) for t, v in steps]
            continue
        prep += B.pwl_lines(p.lower(), _lvl(start[p]), [(f"({t}) + {B.TFAST} / 2", _lvl(v), B.TFAST)
                                                        for t, v in steps], tag)
    return prep, _lvl(start[pin]), pre


T_GLITCH = "3.0e-9"       # the glitch starts here, plus 3 R C of the output: 1.8 ns after the last set-up move (T_IDLE)
T_AFTER = "0.5e-9"        # the window ends this, plus 3 R C, after the glitch's end


def _bench(spec: CellSpec, pin: str, sense: str, st: dict, table: str, nodes: list[str]) -> dict:
    prep, start, pre = waves(spec, pin, sense, st, table)
    k3 = 3 * spec.window_kohm * 1e3
    return dict(net=pin.lower(), sense=sense, prep=prep, t_glitch=f"{T_GLITCH} + {k3!r} * c",
                settle=f"{T_AFTER} + {k3!r} * c", start=start, pre=pre, nodes=state_nodes(st, nodes))


def state_nodes(st: dict, nodes: list[str]) -> list[str]:
    """The nodes a state is judged on: the output alone in a transparent state, else every monitored node."""
    return nodes[:1] if st.get("transparent") else list(nodes)


def section(spec: CellSpec, pin: str, sense: str, sts: list[dict], nodes: list[str], idx1, idx2, env: B.Env,
            table: str, rel: str, static: bool = False, spread: str | None = None, guard: str | None = None,
            reset_spread: bool = False) -> B.Section:
    """One immunity section of a pin and sense, lowest over the states sts, winner first."""
    benches = [_bench(spec, pin, sense, st, table, nodes) for st in sts]
    b = benches[0]
    what = "static limit" if static else f"noise_immunity_{sense}"
    about = f"{what} of {pin}; monitored Q and the stored nodes"
    if spec.kind != "flip_flop":
        about = f"{what} of {pin}; monitored {spec.output} and the stored nodes (a transparent state: {spec.output} alone)"
    return B.immunity(about, b["net"], sense, nodes, benches, b["t_glitch"], b["settle"], idx1, idx2, env, table,
                      rel, B._out_scale(spec), meta=dict(pin=pin, states=sts), static=static, spread=spread,
                      guard=guard, reset_spread=reset_spread, state_names=[state_name(st) for st in sts])


WIDTH0 = 0.02e-9          # s: the narrowest input_noise_width
WIDTH_COUNT = 11          # widths double from WIDTH0 this many times at most (to 20.48 ns) ...
WIDTH_SPAN = 3.0          # ... and at least until they reach this many times the pin's min_pulse_width
STEP_WIDTH = 1.28e-9      # s: the width of the noise step check's point (the first chosen table, its first state)
INNER = 3                 # inner loads, spread evenly over the delay grid, where the outer two differ


def widths(mpw: float) -> list[float]:
    """input_noise_width grid (s): WIDTH0 doubling WIDTH_COUNT widths, longer where needed to reach
    WIDTH_SPAN x mpw (s). Whether the limit has settled at the widest (the last two widths within one
    bisection step) is reported, with the static limit beside it."""
    out = [WIDTH0]
    while len(out) < WIDTH_COUNT or out[-1] < WIDTH_SPAN * mpw * (1 - 1e-9):
        out.append(2 * out[-1])
    return out


def inner_loads(loads: list[float]) -> list[float]:
    """INNER loads of a delay grid between its first and last, evenly by position."""
    n = len(loads) - 1
    if n < INNER + 1:
        raise ValueError(f"a load grid of {len(loads)} points has no {INNER} inner loads")
    return [loads[round(k * n / (INNER + 1))] for k in range(1, INNER + 1)]


def pins(spec: CellSpec) -> list[str]:
    """The pins with immunity sections at a level: every input but a clock gate's GATE (gate_edge)."""
    if spec.kind == "clock_gate":
        return [spec.clock]
    return [spec.clock] + list(spec.data) + ([spec.clear] if spec.clear else [])


def edge_pins(spec: CellSpec) -> list[str]:
    """The pins judged across a clock edge (gate_edge): a clock gate's GATE, idle low."""
    return list(spec.data) if spec.kind == "clock_gate" else []


def all_tables(spec: CellSpec) -> list[tuple[str, str]]:
    """Every noise table of a cell, (pin, sense), in deck order: the pins at a level, both senses, then the
    edge pins (sense low: the pin idles low and the glitch bumps up)."""
    return [(p, sn) for p in pins(spec) for sn in SENSES] + [(p, "low") for p in edge_pins(spec)]


def _var(pin: str, sense: str) -> str:
    return f"spread_{pin.lower()}_{sense}"


REL = "rel_noise"         # the control variable of the noise step check


def sections(spec: CellSpec, nodes: list[str], grids: dict, env: B.Env,
             chosen: list[tuple[str, str]] | None = None) -> list[B.Section]:
    """The noise step check (on the first chosen table not expected at the rail), then per chosen (pin, sense) (default: every pin and sense), each section lowest over
    the pin states, winner first: the lightest and heaviest load, the inner loads (run only where the outer two
    differ by more than one step at some width), the static limit at the lightest load, and the refinement of the
    width grid (benches.immunity_refine).
    grids: pin -> (widths s, delay-grid loads F)."""
    chosen = chosen or all_tables(spec)
    for pin, sense in chosen:
        if (pin, sense) not in all_tables(spec):
            raise ValueError(f"{spec.name}: no noise table {pin} {sense}")
    level = [t for t in chosen if t[0] in pins(spec)]
    pin0, sense0 = next((t for t in level + all_tables(spec) if t[0] in pins(spec) and not expected_rail(spec, *t)),
                        (level or chosen)[0])
    loads = grids[pin0][1]
    st0 = step_state(spec, states(spec, pin0, sense0))
    b = _bench(spec, pin0, sense0, st0, "step_noise", nodes)
    out = [B.immunity_step(f"noise_immunity_{sense0} of {pin0}, {state_name(st0)}",
                           b["net"], sense0, b["nodes"], b["prep"], b["t_glitch"], b["settle"], STEP_WIDTH, loads[0], env,
                           "step_noise", REL, B._out_scale(spec), start=b["start"], pre=b["pre"],
                           meta=dict(pin=pin0, sense=sense0))]
    for pin, sense in level:
        idx1, loads = grids[pin]
        sts = states(spec, pin, sense)
        outer, inner = [loads[0], loads[-1]], inner_loads(loads)
        base = f"noise_{pin.lower()}_{sense}"
        out.append(section(spec, pin, sense, sts, nodes, idx1, outer, env, base, REL, spread=_var(pin, sense),
                           reset_spread=True))
        out.append(section(spec, pin, sense, sts, nodes, idx1, inner, env, f"{base}_inner", REL,
                           guard=_var(pin, sense)))
        out.append(section(spec, pin, sense, sts, nodes, [B.NOISE_RAMP], [loads[0]], env, f"{base}_static", REL,
                           static=True))
        out.append(refine_section(spec, pin, sense, sts, nodes, idx1, sorted(outer + inner), env, f"{base}_refine",
                                  base, _var(pin, sense)))
    return out


def refine_section(spec: CellSpec, pin: str, sense: str, sts: list[dict], nodes: list[str], idx1, loads, env: B.Env,
                   table: str, grid_tag: str, spread: str) -> B.Section:
    benches = [_bench(spec, pin, sense, st, table, nodes) for st in sts]
    b = benches[0]
    about = f"noise_immunity_{sense} of {pin}, lowest over {'; '.join(state_name(st) for st in sts)}"
    return B.immunity_refine(about, b["net"], sense, nodes, benches, b["t_glitch"], b["settle"], idx1, loads, env,
                             table, REL, B._out_scale(spec), grid_tag, spread,
                             meta=dict(pin=pin, states=sts))
