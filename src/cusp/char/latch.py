"""Benches of the latch (dlxtn_1, transparent while GATE_N is low) and of the latch-based clock gate (dlclkp_2,
latch transparent while CLK is low, GCLK = CLK and the latch), with the pass rules of benches.PASS_RULE.

The cell file's clock is the latch's enable pin (GATE_N) or the gate's CLK, its one data pin D or GATE. A latch
has no relaxed clock-to-Q: its setup is judged by the D-to-Q delay against the transparent one, so those
benches set r1 to D's 50% time and reuse the flip-flops' capture probe. A clock gate's verdict depends on the
value the judged rising edge of CLK captures: enabling benches let CLK fall again and judge GCLK's pulse,
disabling benches keep CLK high to the end and judge GCLK's peak.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from cusp.char import benches as B
from cusp.char.benches import DEGRADE, TFAST, Env, Parts
from cusp.char.cellspec import CellSpec

CLK_HIGH = "1.0e-9"    # s: an enabling bench holds CLK high this long past its rising ramp


@dataclass
class Bench:
    """A search bench before the search template holds it: the run at offset x (control variable, s) with the
    related and constrained pins' full-swing times tf1 and tf2, its probe lines and pass expression, the
    relaxed probe's lines (None: no relaxed delay) and its x, and the full range lo..hi."""
    about: str
    timeline: list[str]
    waves: dict
    probe: list[str]
    passes: str
    relaxed: list[str] | None
    relaxed_x: str
    lo: str
    hi: str
    meta: dict = field(default_factory=dict)
    relaxed_each: bool = False


def _section(spec: CellSpec, b: Bench, table: str, idx1, idx2, env: Env, cload: float, rel: str, kit,
             var2: str = "constrained_pin_transition") -> B.Section:
    return B._search(spec, table, b.about, "related_pin_transition", var2, idx1, idx2, env, b.timeline, b.waves,
                     b.probe, b.passes, b.relaxed, b.lo, b.hi, b.relaxed_x, b.meta, cload, rel, kit,
                     relaxed_each=b.relaxed_each)


def _k3(spec: CellSpec) -> float:
    return 3 * spec.window_kohm * 1e3


def _follows(spec: CellSpec, state: dict, env: Env, table: str, pin: str, arc: str, lead: str) -> Parts:
    """A combinational arc: PIN rises at r1 (cell_rise) and falls at r2 = r1 + h (cell_fall), h = tf + LEAD (s,
    the output's settling past the input ramp at no load) + 3 x window_kohm x the load."""
    q = B._net(spec.output)
    timeline = [
        f"let h = tf + {lead} + {_k3(spec)!r} * c",
        "let r1 = 0.3e-9 + tf / 2",
        "let r2 = r1 + h",
        "let tstop = r2 + h",
    ]
    waves = {pin: (0, [("r1", 1, "tf"), ("r2", 0, "tf")])}
    meas, names, figures, checks = B.rise_fall_measures(q, env)
    return Parts(f"{pin}->{spec.output} combinational, side state {B.state_name(state)}", B._out_scale(spec),
                 timeline, B._waves(spec, B._held(spec, state, waves), env, table), meas, names, figures, checks,
                 dict(arc=arc, related_pin=pin, state=state))


def d2q(spec: CellSpec, state: dict, env: Env, table: str) -> Parts:
    """D->Q combinational of a transparent latch: D rises at r1 (cell_rise) and falls at r2 (cell_fall)."""
    return _follows(spec, state, env, table, spec.data[0], "d2q", "0.8e-9")


def gate2q(spec: CellSpec, state: dict, env: Env, table: str) -> Parts:
    """GATE_N->Q falling_edge: a fast low pulse at r0 stores 0, D rises while the latch is opaque, the opening edge
    at r1 passes it (cell_rise); the latch closes at r1 + h, D falls, the opening edge at r2 passes 0 (cell_fall)."""
    q, d, g = B._net(spec.output), spec.data[0], spec.clock
    k3 = _k3(spec)
    timeline = [
        f"let h = tf + 0.8e-9 + {k3!r} * c",
        "let r0 = 0.1e-9",
        f"let r1 = r0 + 1.0e-9 + tf / 2 + {k3!r} * c",
        "let r2 = r1 + 2 * h",
        "let tstop = r2 + h",
    ]
    fall_at = spec.arcs["gate2q"].get("data_fall_at", "r1 + 1.5 * h")
    waves = {g: (1, [("r0", 0, TFAST), ("r0 + 0.3e-9", 1, TFAST), ("r1", 0, "tf"), ("r1 + h", 1, "tf"),
                     ("r2", 0, "tf")]),
             d: (0, [("r0 + 0.5e-9", 1, TFAST), (fall_at, 0, TFAST)])}
    meas, names, figures, checks = B.rise_fall_measures(q, env)
    return Parts(f"{g}->{spec.output} falling_edge, side state {B.state_name(state)}", B._out_scale(spec), timeline,
                 B._waves(spec, B._held(spec, state, waves), env, table), meas, names, figures, checks,
                 dict(arc="gate2q", related_pin=g, state=state))


def clk2gclk(spec: CellSpec, state: dict, env: Env, table: str) -> Parts:
    """CLK->GCLK combinational with GATE latched high: CLK rises at r1 (cell_rise) and falls at r2 (cell_fall)."""
    return _follows(spec, state, env, table, spec.clock, "clk2gclk", "0.4e-9")


def _ranges(check: str) -> tuple[str, str]:
    if check == "setup":
        return "-0.5 * (tf1 + tf2) - 0.2e-9", "0.5 * (tf1 + tf2) + 0.8e-9"
    return "-0.5 * (tf1 + tf2) - 0.8e-9", "0.5 * (tf1 + tf2) + 0.4e-9"


def _kept_within(q: str, value: int, env: Env) -> tuple[list[str], str]:
    """Pass: the output stays within 10% of vdd of VALUE's rail from r1s to the end."""
    if value:
        return [f"meas tran qx min v({q}) from=$&r1s to=$&tz"], f"(qx gt {0.9 * env.vdd!r}) and (order_bad eq 0)"
    return [f"meas tran qx max v({q}) from=$&r1s to=$&tz"], f"(qx lt {0.1 * env.vdd!r}) and (order_bad eq 0)"


def _enabled(q: str, env: Env) -> tuple[list[str], str]:
    """Pass: GCLK above 50% from r1 + 1.1 drel until CLK's falling ramp starts (rfs), within 10% of VGND at the end."""
    half = 0.5 * env.vdd
    lines = [f"let tq = r1 + {DEGRADE!r} * drel",
             f"meas tran qa find v({q}) at=$&tq",
             f"meas tran qx min v({q}) from=$&tq to=$&rfs",
             f"meas tran qe find v({q}) at=$&tz"]
    return lines, f"(qa gt {half!r}) and (qx gt {half!r}) and (qe lt {0.1 * env.vdd!r}) and (order_bad eq 0)"


def latch_setup_hold(spec: CellSpec, state: dict, check: str, sense: str, idx1, idx2, env: Env, table: str,
                     cload: float, rel: str = "rel_delay", kit=None, pin: str | None = None) -> B.Section:
    return _section(spec, latch_setup_hold_bench(spec, state, check, sense, env, pin), table, idx1, idx2, env, cload,
                    rel, kit)


def latch_setup_hold_bench(spec: CellSpec, state: dict, check: str, sense: str, env: Env,
                           pin: str | None = None) -> Bench:
    """setup_rising / hold_rising of D to the latch's closing edge (GATE_N rising at rg); sense: D's edge.

    The latch is transparent from the start with D at its old level. setup: D reaches 50% of its new level x
    before rg; r1 is that time, so the capture probe judges the D-to-Q delay against the relaxed one (D far
    ahead of the edge, Q following while transparent), taken at every point since it follows D's slew. hold: D leaves its old level x after rg; Q must stay
    within 10% of vdd of the old level's rail from the closing ramp's start (r1s) to the end."""
    q, d, g = B._net(spec.output), pin or spec.data[0], spec.clock
    v = 1 if sense == "rise" else 0
    old = 1 - v
    lo, hi = _ranges(check)
    if check == "setup":
        timeline = ["let span = 0.5 * (tf1 + tf2) + 0.8e-9",
                    "let rg = 1.3e-9 + span + tf2 / 2",
                    "let r1 = rg - x",
                    "let r1s = r1 - tf2 / 2",
                    "let tstop = rg + tf1 + tf2 + 1.5e-9"]
        waves = {g: (0, [("rg", 1, "tf1")]), d: (old, [("r1", v, "tf2")])}
        probe, passes = B._capture_probe(q, v, env)
        relaxed, relaxed_x = B._relaxed(q, v, env), "hif + 0.5e-9"
        captured = v
    else:
        timeline = ["let span = 0.5 * (tf1 + tf2) + 0.8e-9",
                    "let rg = 0.8e-9 + span + tf2 / 2",
                    "let r1s = rg - tf1 / 2",
                    "let tstop = rg + tf1 + tf2 + span + 1.5e-9"]
        waves = {g: (0, [("rg", 1, "tf1")]), d: (old, [("rg + x", v, "tf2")])}
        probe, passes = _kept_within(q, old, env)
        relaxed, relaxed_x = None, "hi"
        captured = old
    about = (f"{check}_rising {sense}_constraint of {d} to {g}'s closing edge (latch), side state "
             f"{B.state_name(state)}")
    meta = dict(arc=check, pin=d, related_pin=g, timing_type=f"{check}_rising", sense=sense, state=state,
                stored=old, captured=captured)
    return Bench(about, timeline, B._held(spec, state, waves), probe, passes, relaxed, relaxed_x, lo, hi, meta,
                 relaxed_each=True)


def gate_setup_hold(spec: CellSpec, state: dict, check: str, sense: str, idx1, idx2, env: Env, table: str,
                    cload: float, rel: str = "rel_delay", kit=None, pin: str | None = None) -> B.Section:
    return _section(spec, gate_setup_hold_bench(spec, state, check, sense, env, pin), table, idx1, idx2, env, cload,
                    rel, kit)


def gate_setup_hold_bench(spec: CellSpec, state: dict, check: str, sense: str, env: Env,
                          pin: str | None = None) -> Bench:
    """setup_rising / hold_rising of GATE to the clock gate's CLK rising edge at r1; sense: GATE's edge.

    CLK is low (the latch transparent) from the start with GATE at its old level. setup: GATE reaches its new
    level's 50% x before r1; hold: it leaves the old level x after r1. The captured value (setup: the new
    level, hold: the old) picks the rule: enabling, GCLK rises within 10% of its relaxed CLK-to-GCLK delay and
    holds above 50% until CLK falls (CLK_HIGH after its ramp), then ends low; disabling, CLK stays high to the
    end and GCLK's peak stays below 10% of vdd from r1s on."""
    q, g, c = B._net(spec.output), pin or spec.data[0], spec.clock
    v = 1 if sense == "rise" else 0
    old = 1 - v
    captured = v if check == "setup" else old
    lo, hi = _ranges(check)
    start = "1.3e-9" if check == "setup" else "0.8e-9"
    timeline = ["let span = 0.5 * (tf1 + tf2) + 0.8e-9",
                f"let r1 = {start} + span + tf2 / 2",
                "let r1s = r1 - tf1 / 2",
                f"let rf = r1 + tf1 + {CLK_HIGH}",
                "let rfs = rf - tf1 / 2",
                "let tstop = r1 + 2 * tf1 + tf2 + 2.5e-9"]
    edge = "r1 - x" if check == "setup" else "r1 + x"
    clk = [("r1", 1, "tf1")] + ([("rf", 0, "tf1")] if captured else [])
    waves = {c: (0, clk), g: (old, [(edge, v, "tf2")])}
    if captured:
        probe, passes = _enabled(q, env)
        relaxed, relaxed_x = B._relaxed(q, 1, env), "hif + 0.5e-9"
    else:
        probe, passes = _kept_within(q, 0, env)
        relaxed, relaxed_x = None, "hi"
    about = (f"{check}_rising {sense}_constraint of {g} to {c} (clock gate, {'enabling' if captured else 'disabling'}),"
             f" side state {B.state_name(state)}")
    meta = dict(arc=check, pin=g, related_pin=c, timing_type=f"{check}_rising", sense=sense, state=state,
                stored=old, captured=captured)
    return Bench(about, timeline, B._held(spec, state, waves), probe, passes, relaxed, relaxed_x, lo, hi, meta)


def _stored(spec: CellSpec, state: dict) -> int:
    v = state.get("IQ", 0)
    if v not in (0, 1):
        raise ValueError(f"{spec.name}: side state {state} gives IQ the level {v!r}, not 0 or 1")
    return v


def latch_min_pulse_width(spec: CellSpec, state: dict, pin: str, sense: str, idx1, env: Env, table: str,
                          cload: float, rel: str = "rel_delay", kit=None) -> B.Section:
    return _section(spec, latch_min_pulse_width_bench(spec, state, pin, sense, env), table, idx1, [0.0], env, cload,
                    rel, kit, "none")


def latch_min_pulse_width_bench(spec: CellSpec, state: dict, pin: str, sense: str, env: Env) -> Bench:
    """min_pulse_width of the latch's GATE_N, the pulse x wide between its 50% points, lo = tf + 1 ps.

    fall (low, transparent pulse): a fast low pulse stores IQ, D moves to the other level while the latch is
    opaque, GATE_N falls at r1 and rises x later; Q must take D within 10% of the relaxed GATE_N-to-Q.
    rise (high, opaque pulse): transparent from the start with D = IQ, GATE_N rises at rg, D moves at the
    pulse's middle, GATE_N falls at r1 = rg + x; Q must stay on IQ's side of 50% until r1, then take D within
    10% of the relaxed GATE_N-to-Q from r1."""
    q, d = B._net(spec.output), spec.data[0]
    if pin != spec.clock:
        raise ValueError(f"{spec.name}: no min_pulse_width bench for {pin}")
    iq = _stored(spec, state)
    half = 0.5 * env.vdd
    lo, hi = "tf1 + 1e-12", "tf1 + 1.0e-9"
    if sense == "fall":
        timeline = ["let r0 = 0.1e-9",
                    "let rf0 = r0 + 0.3e-9",
                    "let td1 = rf0 + 0.2e-9",
                    "let r1 = td1 + 0.6e-9 + tf1 / 2",
                    "let r1s = r1 - tf1 / 2",
                    "let tstop = r1 + tf1 + 1.0e-9 + 0.5e-9 + tf1 + 1.5e-9"]
        waves = {pin: (1, [("r0", 0, TFAST), ("rf0", 1, TFAST), ("r1", 0, "tf1"), ("r1 + x", 1, "tf1")]),
                 d: (iq, [("td1", 1 - iq, TFAST)])}
        probe, passes = B._capture_probe(q, 1 - iq, env)
    elif sense == "rise":
        timeline = ["let rg = 1.0e-9 + tf1 / 2",
                    "let r1 = rg + x",
                    "let r1s = r1 - tf1 / 2",
                    "let tstop = rg + tf1 + 1.0e-9 + 0.5e-9 + tf1 + 1.5e-9"]
        waves = {pin: (0, [("rg", 1, "tf1"), ("r1", 0, "tf1")]), d: (iq, [("rg + x / 2", 1 - iq, TFAST)])}
        probe, passes = B._capture_probe(q, 1 - iq, env)
        probe = [f"meas tran qk {'min' if iq else 'max'} v({q}) from=0 to=$&r1"] + probe
        passes = f"(qk {'gt' if iq else 'lt'} {half!r}) and " + passes
    else:
        raise ValueError(f"{spec.name}: no min_pulse_width bench for {pin} {sense}")
    about = f"min_pulse_width {sense}_constraint of {pin} (latch), side state {B.state_name(state)}"
    meta = dict(arc="min_pulse_width", pin=pin, related_pin=pin, timing_type="min_pulse_width", sense=sense,
                state=state, slew_limited_ok=True)
    return Bench(about, timeline, B._held(spec, state, waves), probe, passes, B._relaxed(q, 1 - iq, env),
                 "hif + 0.5e-9", lo, hi, meta)


def gate_min_pulse_width(spec: CellSpec, state: dict, pin: str, sense: str, idx1, env: Env, table: str,
                         cload: float, rel: str = "rel_delay", kit=None) -> B.Section:
    return _section(spec, gate_min_pulse_width_bench(spec, state, pin, sense, env), table, idx1, [0.0], env, cload,
                    rel, kit, "none")


def gate_min_pulse_width_bench(spec: CellSpec, state: dict, pin: str, sense: str, env: Env) -> Bench:
    """min_pulse_width of the clock gate's CLK, the pulse x wide between its 50% points, lo = tf + 1 ps.

    fall (low pulse): GATE at IQ from the start (the latch takes it), a fast CLK edge at r0 closes the latch,
    GATE moves to the other level, CLK falls x before r1 and rises at r1: stored 0 (GATE 1) is enabling,
    stored 1 (GATE 0) disabling, by the rules of gate_setup_hold. rise (high pulse): GATE held high, CLK rises
    at r1 and falls x later; GCLK must pass 50% by r1 + 1.1 drel and end within 10% of VGND."""
    q, g = B._net(spec.output), spec.data[0]
    if pin != spec.clock:
        raise ValueError(f"{spec.name}: no min_pulse_width bench for {pin}")
    half = 0.5 * env.vdd
    lo, hi = "tf1 + 1e-12", "tf1 + 1.0e-9"
    relaxed = B._relaxed(q, 1, env)
    if sense == "fall":
        iq = _stored(spec, state)
        timeline = ["let r0 = 0.1e-9",
                    "let td1 = r0 + 0.4e-9",
                    "let r1 = td1 + 0.3e-9 + 1.0e-9 + 0.5e-9 + 1.5 * tf1",
                    "let r1s = r1 - tf1 / 2",
                    f"let rf = r1 + tf1 + {CLK_HIGH}",
                    "let rfs = rf - tf1 / 2",
                    "let tstop = r1 + 2 * tf1 + 2.5e-9"]
        clk = [("r0", 1, TFAST), ("r1 - x", 0, "tf1"), ("r1", 1, "tf1")] + ([("rf", 0, "tf1")] if iq == 0 else [])
        waves = {pin: (0, clk), g: (iq, [("td1", 1 - iq, TFAST)])}
        if iq == 0:
            probe, passes = _enabled(q, env)
        else:
            probe, passes = _kept_within(q, 0, env)
            relaxed = None
    elif sense == "rise":
        timeline = ["let r1 = 1.0e-9 + tf1 / 2",
                    "let r1s = r1 - tf1 / 2",
                    "let tstop = r1 + tf1 + 1.0e-9 + 0.5e-9 + tf1 + 1.5e-9"]
        waves = {pin: (0, [("r1", 1, "tf1"), ("r1 + x", 0, "tf1")])}
        probe = [f"let tq = r1 + {DEGRADE!r} * drel",
                 f"meas tran qa max v({q}) from=$&r1s to=$&tq",
                 f"meas tran qe find v({q}) at=$&tz"]
        passes = f"(qa gt {half!r}) and (qe lt {0.1 * env.vdd!r}) and (order_bad eq 0)"
    else:
        raise ValueError(f"{spec.name}: no min_pulse_width bench for {pin} {sense}")
    about = f"min_pulse_width {sense}_constraint of {pin} (clock gate), side state {B.state_name(state)}"
    meta = dict(arc="min_pulse_width", pin=pin, related_pin=pin, timing_type="min_pulse_width", sense=sense,
                state=state, slew_limited_ok=True)
    return Bench(about, timeline, B._held(spec, state, waves), probe, passes, relaxed,
                 "hif + 0.5e-9" if relaxed else "hi", lo, hi, meta)
