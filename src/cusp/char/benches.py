from __future__ import annotations

from dataclasses import dataclass, field

from cusp.char import logic
from cusp.char.cellspec import CellSpec
from cusp.spice.deck import HOLD_END, TQ, indent, pwl_lines, render

TFAST = "20e-12"       # full-swing time of an edge that only sets a state up
RES_ABS = 1e-12        # search resolution: 1 ps or 1% of the value, whichever is larger
RES_REL = 0.01
MAX_STEPS = 24         # a count, not a time: a search that has not closed by then is an error
KSEED = 4              # a seeded bracket starts this many resolution steps either side of the last value
SEARCH_NAMES = ["value", "have", "win", "bracket", "errstate", "slew", "nolimit", "relaxed", "span0", "steps", "widen",
                "searches", "probes"]
H0 = 0.5               # the first relative time step a step check tries
KMAX = 10              # halvings a step check may make (a count): 0.5 down to 0.5 / 1024
EDGE = 20e-12          # s: the fixed part of a point's time scale, about the fastest output edge
OUT_SHARE = 0.1        # the share of the rough output time constant (window_kohm x load) in a point's time scale
CONVERGED = 0.002      # halving the step moves no figure by this share or more
DEGRADE = 1.10         # pass: clock-to-Q within 10% of its relaxed value
PASS_RULE = ("setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at "
             "50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of "
             "its rail at the end; where the side state makes the value captured at the judged clock edge the one "
             "stored before it (edfxtp_1 DE with D opposite the stored value), setup and hold pass when Q keeps "
             "that value (on its side of 50% from the clock edge on, within 10% of its rail at the end); removal "
             "passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), "
             "and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, "
             "within 10% of VGND at the end)."
             " dlxtn_1 (latch, enable !GATE_N): setup_rising of D to GATE_N passes when Q takes D's new value with its "
             "D-to-Q delay (D at 50% to Q at 50%) within 10% of the transparent D-to-Q delay (D moving long before the "
             "closing edge), Q past 50% from then on and within 10% of its rail at the end; hold_rising of D passes when Q "
             "keeps the captured value within 10% of vdd of its rail from the start of GATE_N's closing edge to the end; "
             "min_pulse_width of GATE_N low passes when the transparent pulse makes Q take D's value, opposite the stored "
             "one, with GATE_N-to-Q (GATE_N at 50% to Q at 50%) within 10% of its relaxed value, Q past 50% from then on "
             "and within 10% of its rail at the end; min_pulse_width of GATE_N high passes when Q keeps the stored value "
             "on its side of 50% through the opaque pulse, D moving to the other level at the pulse's middle, and then "
             "takes D's new value with GATE_N-to-Q from the reopening edge within 10% of its relaxed value, past 50% from "
             "then on and within 10% of its rail at the end. dlclkp_2 (clock gate latch_posedge, the latch transparent "
             "while CLK is low, GCLK = CLK and the latch): setup_rising and hold_rising of GATE to CLK, and "
             "min_pulse_width of CLK low, pass by the value that the judged rising edge of CLK captures: enabling (1), "
             "GCLK rises with CLK-to-GCLK (CLK at 50% to GCLK at 50%) within 10% of its relaxed value, stays above 50% "
             "until CLK's falling edge starts and ends within 10% of VGND; disabling (0), GCLK's peak stays below 10% of "
             "vdd from the start of the rising edge to the end, so a runt pulse fails; min_pulse_width of CLK high passes "
             "when the pulse, GATE latched high, gives GCLK a rise with CLK-to-GCLK within 10% of its relaxed value and "
             "GCLK ends within 10% of VGND.")


@dataclass
class Env:
    """Corner figures a bench needs (from the shipped header of the corner)."""
    vdd: float
    lower: float = 0.2      # slew thresholds, as fractions of vdd
    upper: float = 0.8
    derate: float = 1.0     # slew_derate_from_library

    @property
    def swing(self) -> float:
        """Share of the full swing that an index value times: a ramp's full swing takes index / swing."""
        return (self.upper - self.lower) / self.derate


@dataclass
class Section:
    table: str
    kind: str                    # sweep | search | pincap
    text: str
    names: list[str]             # RES names each point prints
    shape: tuple[int, int]
    meta: dict = field(default_factory=dict)


def _net(pin: str) -> str:
    return pin.lower()


def _echo(table: str, names: list[str], ij: str = "$&i $&j") -> list[str]:
    return [f'echo "RES {table} {ij} {n} = $&{n}"' for n in names]


def _waves(spec: CellSpec, waves: dict, env: Env, tag: str) -> list[str]:
    """alter lines for every input of the cell; pins not named in waves sit at their level in waves['_hold']."""
    lines = ["let order_bad = 0"]
    for pin in _inputs(spec):
        v0, edges = waves[pin]
        lines += pwl_lines(_net(pin), _lvl(v0, env), [(t, _lvl(l, env), f) for t, l, f in edges], tag)
    return lines


def _lvl(level, env: Env) -> str:
    if level in (0, 1):
        return "0" if level == 0 else repr(env.vdd)
    return str(level)


def _inputs(spec: CellSpec) -> list[str]:
    pins = [spec.clock] + list(spec.data)
    if spec.clear:
        pins.append(spec.clear)
    return pins


def _held(spec: CellSpec, state: dict, waves: dict) -> dict:
    """Pins without a wave of their own hold the side state's level (a missing level is an error)."""
    out = dict(waves)
    for pin in _inputs(spec):
        if pin not in out:
            if pin not in state:
                raise ValueError(f"{spec.name}: the bench gives {pin} no level and the side state names none")
            out[pin] = (state[pin], [])
    return out


def state_name(state: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in sorted(state.items())) or "none"



@dataclass
class Parts:
    """A sweep bench's lines for one point, before a template puts them in its loop.

    The loop sets s (input_net_transition, s), tf (the ramp's full-swing time, s) and c (the load, F).
    scale: the point's time scale (an expression in s); the point's time step is a relative step times it."""
    about: str
    scale: str
    timeline: list[str]
    stimulus: list[str]
    measures: list[str]
    names: list[str]             # RES names each point prints
    figures: list[str]           # the measured figures among them (the step check compares these)
    checks: dict
    meta: dict


def _run_lines() -> list[str]:
    return ["* the stop time lies half a step off the step grid (one on it aborted ngspice 45: Timestep too small)",
            "let tstop = tstep * (floor(tstop / tstep) + 1.5)",
            "let tz = tstop - tstep",
            "let tlast = tstop - tstep / 2"]


def _body(parts: Parts, table: str, echo: bool) -> list[str]:
    lines = parts.timeline + _run_lines() + parts.stimulus
    lines += ["tran $&tstep $&tstop 0 $&tstep", f'echo "TRAN {table}"'] + parts.measures
    return lines + (_echo(table, parts.names) if echo else [])


def _grid_text(values: list[float]) -> str:
    return " ".join(f"{v:.6g}" for v in values)


def sweep(parts: Parts, table: str, idx1: list[float], idx2: list[float], env: Env, rel: str,
          var1: str = "input_net_transition", var2: str = "total_output_net_capacitance") -> Section:
    """Every point of idx1 x idx2 (s, F), at the relative time step held in the control variable `rel`."""
    text = render("sweep", table=table, about=parts.about, var1=var1, var2=var2, index_1=_grid_text(idx1),
                  index_2=_grid_text(idx2), tag=table, swing=repr(env.swing), rel=rel, scale=parts.scale,
                  body=indent(_body(parts, table, True), 4))
    return Section(table, "sweep", text, parts.names, (len(idx1), len(idx2)),
                   dict(parts.meta, index_1=idx1, index_2=idx2, checks=parts.checks, figures=parts.figures,
                        rel_var=rel))


def step_check(parts: Parts, table: str, points: list[tuple[float, float]], env: Env, var: str) -> Section:
    """The relative time step of one bench: from H0 it halves until halving it moves no figure at any of
    `points` ((s, F) pairs) by CONVERGED or more; the coarser step of that pair goes into control variable `var`.
    A point's time step is the relative step times the bench's time scale at that point."""
    nfig = len(parts.figures)
    collect = [f"let fcur[m * {nfig} + {q}] = {f}" for q, f in enumerate(parts.figures)]
    text = render("step", table=table, about=parts.about, tag=table, swing=repr(env.swing),
                  points_1=_grid_text([p[0] for p in points]), points_2=_grid_text([p[1] for p in points]),
                  nfig=nfig, h0=repr(H0), kmax=KMAX, scale=parts.scale, conv=repr(CONVERGED), conv_pct=f"{100 * CONVERGED:g}",
                  var=var, body=indent(_body(parts, table, False) + collect, 4))
    return Section(table, "step", text, ["rel", "conv", "dev", "passes"], (1, 1),
                   dict(arc="step", var=var, points=points, figures=parts.figures, scale=parts.scale))


def _out_scale(spec: CellSpec) -> str:
    """A point's time scale: EDGE plus OUT_SHARE of the rough output resistance times the load."""
    return f"{EDGE!r} + {OUT_SHARE * spec.window_kohm * 1e3:.6g} * c"


def clk2q(spec: CellSpec, state: dict, env: Env, table: str) -> Parts:
    """CLK->Q rising_edge: one transient per point captures 0, then 1 (cell_rise), then 0 (cell_fall) through the
    data pin the side state leaves free (logic.carrier)."""
    q = _net(spec.output)
    d = logic.carrier(spec, state)
    k3 = 3 * spec.window_kohm * 1e3
    # r0: a fast clock pulse captures D=0 (sets Q up, which settles by r1 at any load); r1 captures 1
    # (cell_rise), r2 captures 0 (cell_fall)
    timeline = [
        f"let h = tf + 0.4e-9 + {k3!r} * c",
        "let r0 = 0.1e-9",
        f"let r1 = r0 + 1.0e-9 + tf / 2 + {k3!r} * c",
        "let r2 = r1 + 2 * h",
        "let tstop = r2 + h",
    ]
    # the data edge for the falling capture: 0.5 h before r2 unless the cell file moves it earlier (data_fall_at)
    fall_at = spec.arcs["clk2q"].get("data_fall_at", "r1 + 1.5 * h")
    waves = {
        spec.clock: (0, [("r0", 1, TFAST), ("r0 + 0.3e-9", 0, TFAST), ("r1", 1, "tf"), ("r1 + h", 0, "tf"),
                         ("r2", 1, "tf")]),
        d: (0, [("r0 + 0.5e-9", 1, TFAST), (fall_at, 0, TFAST)]),
    }
    meas, names, figures, checks = rise_fall_measures(q, env)
    return Parts(f"{spec.clock}->{spec.output} rising_edge, side state {state_name(state)}", _out_scale(spec), timeline,
                 _waves(spec, _held(spec, state, waves), env, table), meas, names, figures, checks,
                 dict(arc="clk2q", related_pin=spec.clock, state=state))


def rise_fall_measures(q: str, env: Env) -> tuple[list[str], list[str], list[str], dict]:
    """(measures, RES names, figures, checks) of a bench whose output rises after the related pin's edge at r1
    and falls after the one at r2 (50% times): cell_rise, rise_transition, cell_fall, fall_transition, with the
    output below 2% of vdd before r1's ramp, above 98% before r2's and below 10% at the end."""
    v20, v50, v80 = env.lower * env.vdd, 0.5 * env.vdd, env.upper * env.vdd
    meas = [
        "let ta = r1 - tf / 2",
        f"meas tran qpre1 find v({q}) at=$&ta",
        f"meas tran t50r when v({q})={v50!r} rise=1 td=$&ta",
        f"meas tran t20r when v({q})={v20!r} rise=1 td=$&ta",
        f"meas tran t80r when v({q})={v80!r} rise=1 td=$&ta",
        "let tb = r2 - tf / 2",
        f"meas tran qpre2 find v({q}) at=$&tb",
        f"meas tran t50f when v({q})={v50!r} fall=1 td=$&tb",
        f"meas tran t80f when v({q})={v80!r} fall=1 td=$&tb",
        f"meas tran t20f when v({q})={v20!r} fall=1 td=$&tb",
        f"meas tran qend find v({q}) at=$&tz",
        "let cell_rise = t50r - r1",
        f"let rise_transition = (t80r - t20r) / {env.derate!r}",
        "let cell_fall = t50f - r2",
        f"let fall_transition = (t20f - t80f) / {env.derate!r}",
    ]
    figures = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    names = figures + ["qpre1", "qpre2", "qend", "order_bad"]
    checks = {"qpre1": ("max", 0.02 * env.vdd), "qpre2": ("min", 0.98 * env.vdd), "qend": ("max", 0.1 * env.vdd),
              "order_bad": ("max", 0)}
    return meas, names, figures, checks


def clear(spec: CellSpec, state: dict, env: Env, table: str) -> Parts:
    """RESET_B->Q clear: capture 1, set CLK then D to the side state, then RESET_B falls (cell_fall)."""
    q = _net(spec.output)
    d = spec.data[0]
    k3 = 3 * spec.window_kohm * 1e3
    timeline = [
        f"let hc = 0.4e-9 + {k3!r} * c",
        f"let h = tf + 0.4e-9 + {k3!r} * c",
        "let r0 = 0.1e-9",
        "let ta = r0 + 2 * hc",
        "let tb = ta + 0.3e-9",
        "let trb = tb + 0.3e-9 + tf / 2",
        "let tstop = trb + h",
    ]
    clk_edges = [("r0", 1, TFAST), ("r0 + hc", 0, TFAST)]
    if state.get(spec.clock) == 1:
        clk_edges.append(("ta", 1, TFAST))
    d_edges = [("tb", 0, TFAST)] if state.get(d) == 0 else []
    waves = {spec.clock: (0, clk_edges), d: (1, d_edges), spec.clear: (1, [("trb", 0, "tf")])}
    v20, v50, v80 = env.lower * env.vdd, 0.5 * env.vdd, env.upper * env.vdd
    meas = [
        "let tx = trb - tf / 2",
        f"meas tran qpre1 find v({q}) at=$&tx",
        f"meas tran t50f when v({q})={v50!r} fall=1 td=$&tx",
        f"meas tran t80f when v({q})={v80!r} fall=1 td=$&tx",
        f"meas tran t20f when v({q})={v20!r} fall=1 td=$&tx",
        f"meas tran qend find v({q}) at=$&tz",
        "let cell_fall = t50f - trb",
        f"let fall_transition = (t20f - t80f) / {env.derate!r}",
    ]
    figures = ["cell_fall", "fall_transition"]
    names = figures + ["qpre1", "qend", "order_bad"]
    checks = {"qpre1": ("min", 0.98 * env.vdd), "qend": ("max", 0.1 * env.vdd), "order_bad": ("max", 0)}
    return Parts(f"{spec.clear}->{spec.output} clear, side state {state_name(state)}", _out_scale(spec), timeline,
                 _waves(spec, _held(spec, state, waves), env, table), meas, names, figures, checks,
                 dict(arc="clear", related_pin=spec.clear, state=state))


def _capture_probe(q: str, value: int, env: Env) -> tuple[list[str], str]:
    """Pass: Q has crossed 50% toward VALUE by r1 + 1.1 * drel, stays past 50% to the end, ends within 10% of the rail."""
    half = 0.5 * env.vdd
    lines = [
        f"let tq = r1 + {DEGRADE!r} * drel",
        f"meas tran qa find v({q}) at=$&tq",
        f"meas tran qx {'min' if value else 'max'} v({q}) from=$&tq to=$&tz",
        f"meas tran qe find v({q}) at=$&tz",
    ]
    if value:
        ok = f"(qa gt {half!r}) and (qx gt {half!r}) and (qe gt {0.9 * env.vdd!r}) and (order_bad eq 0)"
    else:
        ok = f"(qa lt {half!r}) and (qx lt {half!r}) and (qe lt {0.1 * env.vdd!r}) and (order_bad eq 0)"
    return lines, ok


def _stays(q: str, value: int, env: Env) -> tuple[list[str], str]:
    """Pass: Q stays on VALUE's side of 50% from the judged clock edge on and ends within 10% of that rail."""
    if not value:
        probe = [f"meas tran qx max v({q}) from=$&r1s to=$&tz", f"meas tran qe find v({q}) at=$&tz"]
        return probe, f"(qx lt {0.5 * env.vdd!r}) and (qe lt {0.1 * env.vdd!r}) and (order_bad eq 0)"
    probe = [f"meas tran qx min v({q}) from=$&r1s to=$&tz", f"meas tran qe find v({q}) at=$&tz"]
    return probe, f"(qx gt {0.5 * env.vdd!r}) and (qe gt {0.9 * env.vdd!r}) and (order_bad eq 0)"


def _relaxed(q: str, value: int, env: Env) -> list[str]:
    edge = "rise" if value else "fall"
    return [f"meas tran tqr when v({q})={0.5 * env.vdd!r} {edge}=1 td=$&r1s",
            "let drel = tqr - r1"]


def _search(spec, table, about, var1, var2, idx1, idx2, env, timeline, waves, probe, passes, relaxed, lo, hi,
            relaxed_x, meta, cload, rel, kit=None, relaxed_each=False) -> Section:
    """One side state's search section (template search.sp with one state); search_over_states joins the
    sections of every side state of a table into one. kit: the shipped table's values at idx1 x idx2 (s), only to
    place each seeded bracket; None: zeros. relaxed_each: the relaxed probe runs at every point, not once a row (a
    delay that follows the constrained pin's slew)."""
    flat = [v for row in kit for v in row] if kit else [0.0] * (len(idx1) * len(idx2))
    if len(flat) != len(idx1) * len(idx2):
        raise ValueError(f"{table}: {len(flat)} shipped values for a {len(idx1)} x {len(idx2)} grid")
    body = timeline + _run_lines() + _waves(spec, waves, env, table)
    body += ["tran $&tstep $&tstop 0 $&tstep", f'echo "TRAN {table}"'] + probe + [f"let ok = {passes}"]
    piece = dict(about=about, body=body, relaxed=list(relaxed) if relaxed else None, relaxed_x=relaxed_x,
                 state=state_name(meta.get("state", {})), meta=dict(meta))
    common = dict(var1=var1, var2=var2, index_1=list(idx1), index_2=list(idx2), lo=lo, hi=hi, kit=flat,
                  kit_given=bool(kit), cload=cload, rel=rel, scale=_out_scale(spec), swing=env.swing,
                  relaxed_each=relaxed_each, slew_ok=bool(meta.get("slew_limited_ok")))
    text = search_text(table, about, [piece], common)
    return Section(table, "search", text, SEARCH_NAMES, (len(idx1), len(idx2)),
                   dict(index_1=idx1, index_2=idx2, relaxed=bool(relaxed), cload=cload, rel_var=rel, **meta,
                        pieces=[piece], common=common, states=[meta.get("state", {})], nstates=1))


def search_over_states(sections: list[Section], table: str) -> Section:
    """The search sections of every side state of one table (one sense of one pin, check and related pin) as one
    section, winner first (search.sp): the largest over the states. Every section must share grid, full range,
    load, time step and shipped values."""
    if not sections:
        raise ValueError(f"{table}: no side states")
    first = sections[0]
    for s in sections[1:]:
        if s.meta["common"] != first.meta["common"]:
            diff = sorted(k for k in first.meta["common"] if s.meta["common"][k] != first.meta["common"][k])
            raise ValueError(f"{table}: side state {s.table} differs from {first.table} in {', '.join(diff)}")
        for k in ("arc", "pin", "related_pin", "timing_type", "sense"):
            if s.meta.get(k) != first.meta.get(k):
                raise ValueError(f"{table}: side state {s.table} has {k} {s.meta.get(k)!r}, not {first.meta.get(k)!r}")
    pieces = [p for s in sections for p in s.meta["pieces"]]
    about = first.meta["pieces"][0]["about"].split(", side state")[0]
    text = search_text(table, about, pieces, first.meta["common"])
    meta = {k: v for k, v in first.meta.items() if k not in ("pieces", "state", "states", "nstates")}
    meta.update(pieces=pieces, states=[st for s in sections for st in s.meta["states"]], nstates=len(pieces),
                relaxed=any(p["relaxed"] for p in pieces))
    for k in ("stored", "captured"):
        meta.pop(k, None)
    return Section(table, "search", text, SEARCH_NAMES, first.shape, meta)


def search_text(table: str, about: str, pieces: list[dict], common: dict) -> str:
    """search.sp filled with the side states' pieces: per state its run at x (`ok`), its relaxed probe's lines (or
    None) and that probe's x."""
    n = len(pieces)
    body, rx, rstart, rmeas = [], [], [], []
    takes = [k for k, p in enumerate(pieces) if p["relaxed"]]
    when = "j ge 0" if common["relaxed_each"] else "j eq 0"
    for k, p in enumerate(pieces):
        body += [f"if so eq {k}"] + ["  " + ln for ln in p["body"]] + ["end"]
        if p["relaxed"]:
            rstart += [f"if (so eq {k}) and ({when})", "  let phase = 0", "end"]
            rx += [f"if (ph eq 0) and (so eq {k})", f"  let x = {p['relaxed_x']}", "end"]
            rmeas += [f"if so eq {k}"] + ["  " + ln for ln in p["relaxed"]] + [f"  let {table}_dr[so] = drel", "end"]
    if takes:
        rmin = [f"let drmin = {table}_dr[{takes[0]}]"]
        for k in takes[1:]:
            rmin += [f"if {table}_dr[{k}] lt drmin", f"  let drmin = {table}_dr[{k}]", "end"]
    else:
        rmin = ["let drmin = 0"]
    flat = common["kit"]
    return render("search", table=table, about=about, var1=common["var1"], var2=common["var2"],
                  index_1=_grid_text(common["index_1"]), index_2=_grid_text(common["index_2"]), tag=table,
                  swing=repr(common["swing"]), cload=repr(common["cload"]), lo=common["lo"], hi=common["hi"],
                  nstates=n, states_text="; ".join(f"{k} {p['state']}" for k, p in enumerate(pieces)),
                  body=indent(body, 8), relaxed_x=indent(rx, 8) if rx else "* no state takes a relaxed probe",
                  relaxed_start=indent(rstart, 6) if rstart else "* no state takes a relaxed probe",
                  relaxed_measure=indent(rmeas, 10) if rmeas else "          let drel = 0",
                  relaxed_min=indent(rmin, 4), res_rel=repr(RES_REL), res_abs=repr(RES_ABS),
                  max_steps=MAX_STEPS, kseed=KSEED, rel=common["rel"],
                  relaxed_when_text="at every point" if common["relaxed_each"] else "once a row",
                  slew_ok=1 if common["slew_ok"] else 0,
                  slew_text=(", and where that pulse is the narrowest the pin's own ramps allow it is the state's "
                             "value (slew): the low end, slew-limited") if common["slew_ok"] else "",
                  scale=common["scale"],
                  kit="\n".join([f"let {table}_k = vector({len(flat) + 1})"] +
                                [f"let {table}_k[{m}] = {v:.6g}" for m, v in enumerate(flat)]),
                  kit_note="the shipped table's values" if common["kit_given"] else "none, zeros")


def setup_hold(spec: CellSpec, state: dict, check: str, sense: str, idx1, idx2, env: Env, table: str,
               cload: float, rel: str = "rel_delay", kit=None, pin: str | None = None) -> Section:
    """setup_rising / hold_rising of data pin `pin` (default: the first); sense 'rise' or 'fall' is its edge.

    setup: the pin reaches 50% x before CLK's 50%; hold: it leaves its old level x after CLK's 50% (x may be
    negative). The value stored before the judged edge and the one captured at it come from next_state in
    the side state (logic.capture); where they differ the capture must come within 10% of the relaxed
    clock-to-Q, where they are equal Q must hold the stored value. The smallest passing x is written.
    """
    q = _net(spec.output)
    d = pin or spec.data[0]
    v = 1 if sense == "rise" else 0
    cap = logic.capture(spec, state, d, check, v)
    preset = cap["preset"]
    edge = dict(state, **{d: 1 - v})
    moves = {p: [("tdf", edge[p], TFAST)] for p in spec.data if p != d and preset[p] != edge[p]}
    if check == "setup":
        lo, hi = "-0.5 * (tf1 + tf2) - 0.2e-9", "0.5 * (tf1 + tf2) + 0.8e-9"
        timeline = [
            "let span = 0.5 * (tf1 + tf2) + 0.8e-9",
            "let r0 = 0.1e-9",
            "let rf = r0 + 0.3e-9",
            "let r1 = rf + 0.9e-9 + span + tf2 / 2",
            "let r1s = r1 - tf1 / 2",
            "let tstop = r1 + tf1 + tf2 + 1.5e-9",
        ]
        if moves or preset[d] != 1 - v:
            timeline.insert(3, "let tdf = r0 + 0.4e-9")
        # a fast clock pulse at r0 stores the old value; the edge at r1 is the one judged
        d_edges = ([("tdf", 1 - v, TFAST)] if preset[d] != 1 - v else []) + [("r1 - x", v, "tf2")]
        waves = {spec.clock: (0, [("r0", 1, TFAST), ("rf", 0, TFAST), ("r1", 1, "tf1")]),
                 d: (preset[d], d_edges)}
    else:
        lo, hi = "-0.5 * (tf1 + tf2) - 0.8e-9", "0.5 * (tf1 + tf2) + 0.4e-9"
        timeline = [
            "let span = 0.5 * (tf1 + tf2) + 0.8e-9",
            "let r0 = 0.1e-9",
            "let rf = r0 + 0.3e-9",
            "let tdf = r0 + 0.4e-9",
            "let r1 = tdf + 0.4e-9 + span + tf2 / 2",
            "let r1s = r1 - tf1 / 2",
            "let tstop = r1 + tf1 + tf2 + span + 1.5e-9",
        ]
        # a fast clock pulse at r0 stores the value D leaves; the edge at r1 is the one judged
        d_edges = ([("tdf", 1 - v, TFAST)] if preset[d] != 1 - v else []) + [("r1 + x", v, "tf2")]
        waves = {spec.clock: (0, [("r0", 1, TFAST), ("rf", 0, TFAST), ("r1", 1, "tf1")]),
                 d: (preset[d], d_edges)}
    for p, edges in moves.items():
        waves[p] = (preset[p], edges)
    for p in spec.data:
        if p not in waves:
            waves[p] = (preset[p], [])
    relaxed_x = "hif + 0.5e-9"
    if cap["captured"] != cap["stored"]:
        probe, passes = _capture_probe(q, cap["captured"], env)
        relaxed = _relaxed(q, cap["captured"], env)
    else:
        probe, passes = _stays(q, cap["stored"], env)
        relaxed, relaxed_x = None, "hi"
    about = f"{check}_rising {'rise' if v else 'fall'}_constraint of {d} to {spec.clock}, side state {state_name(state)}"
    meta = dict(arc=check, pin=d, related_pin=spec.clock, timing_type=f"{check}_rising", sense=sense, state=state,
                stored=cap["stored"], captured=cap["captured"])
    return _search(spec, table, about, "related_pin_transition", "constrained_pin_transition", idx1, idx2, env,
                   timeline, _held(spec, state, waves), probe, passes, relaxed, lo, hi,
                   relaxed_x, meta, cload, rel, kit)


def recovery_removal(spec: CellSpec, state: dict, check: str, idx1, idx2, env: Env, table: str,
                     cload: float, rel: str = "rel_delay", kit=None) -> Section:
    """recovery_rising / removal_rising of the clear pin (its rising edge, release).

    recovery: RESET_B rises x before CLK's 50%; the clock edge must capture D (its side-state level) within 10%
              of the relaxed clock-to-Q.
    removal:  RESET_B rises x after CLK's 50%; the clock edge must be ignored: Q stays below 50% and ends low.
    With D=0 the capture and the reset leave the same state, so no offset fails: the full range's low end
    passes (bracket 1), which is a result (no limit in that state), not a value.
    """
    q, rb = _net(spec.output), spec.clear
    if check == "recovery":
        lo, hi = "-0.5 * (tf1 + tf2) - 0.2e-9", "0.5 * (tf1 + tf2) + 0.8e-9"
        timeline = [
            "let span = 0.5 * (tf1 + tf2) + 0.8e-9",
            "let r1 = span + 0.5e-9 + tf2 / 2 + tf1 / 2 + 0.2e-9",
            "let r1s = r1 - tf1 / 2",
            "let tstop = r1 + tf1 + tf2 + 1.5e-9",
        ]
        waves = {spec.clock: (0, [("r1", 1, "tf1")]), rb: (0, [("r1 - x", 1, "tf2")])}
        value = state.get(spec.data[0], 1)
        if value:
            probe, passes = _capture_probe(q, value, env)
            relaxed = _relaxed(q, value, env)
            relaxed_x = "hif + 0.5e-9"
        else:
            # capturing 0 leaves Q as the reset left it: no clock-to-Q to time, Q must stay cleared
            probe, passes = _stays(q, 0, env)
            relaxed, relaxed_x = None, "hi"
    else:
        lo, hi = "-0.5 * (tf1 + tf2) - 0.4e-9", "0.5 * (tf1 + tf2) + 0.8e-9"
        timeline = [
            "let span = 0.5 * (tf1 + tf2) + 0.4e-9",
            "let r1 = tf1 / 2 + tf2 / 2 + span + 0.3e-9",
            "let r1s = r1 - tf1 / 2",
            "let tstop = r1 + tf2 + 0.5 * (tf1 + tf2) + 0.8e-9 + 1.5e-9",
        ]
        waves = {spec.clock: (0, [("r1", 1, "tf1")]), rb: (0, [("r1 + x", 1, "tf2")])}
        probe, passes = _stays(q, 0, env)
        relaxed = None
        relaxed_x = "hi"
    about = f"{check}_rising rise_constraint of {rb} to {spec.clock}, side state {state_name(state)}"
    meta = dict(arc=check, pin=rb, related_pin=spec.clock, timing_type=f"{check}_rising", sense="rise", state=state)
    return _search(spec, table, about, "related_pin_transition", "constrained_pin_transition", idx1, idx2, env,
                   timeline, _held(spec, state, waves), probe, passes, relaxed, lo, hi, relaxed_x, meta, cload, rel, kit)


def min_pulse_width(spec: CellSpec, state: dict, pin: str, sense: str, idx1, env: Env, table: str,
                    cload: float, rel: str = "rel_delay", kit=None) -> Section:
    """min_pulse_width of CLK (rise: high pulse, fall: low pulse) or of the clear pin (fall: low pulse).

    The pulse is x wide between its 50% points; its ramps take the full-swing time tf, so the narrowest
    pulse that can be applied is tf wide (lo = tf + 1 ps). CLK: the pulse must capture the carrying data pin
    (logic.carrier) within 10% of the relaxed clock-to-Q and Q must hold; the value stored first is the side
    state's IQ (default 0), and the pulse captures the other one. Clear: Q must end cleared and not rise again.
    """
    q, d = _net(spec.output), spec.data[0]
    iq = 0
    if pin == spec.clock:
        d = logic.carrier(spec, state)
        iq = logic.stored_of(spec, state)
    half = 0.5 * env.vdd
    lo, hi = "tf1 + 1e-12", "tf1 + 1.0e-9"
    if pin == spec.clock and sense == "rise":
        timeline = [
            "let r0 = 0.1e-9",
            "let rf0 = r0 + 0.3e-9",
            "let td1 = rf0 + 0.2e-9",
            "let r1 = td1 + 0.6e-9 + tf1 / 2",
            "let r1s = r1 - tf1 / 2",
            "let tstop = r1 + tf1 + 1.0e-9 + 0.5e-9 + tf1 + 1.5e-9",
        ]
        waves = {spec.clock: (0, [("r0", 1, TFAST), ("rf0", 0, TFAST), ("r1", 1, "tf1"), ("r1 + x", 0, "tf1")]),
                 d: (iq, [("td1", 1 - iq, TFAST)])}
        probe, passes = _capture_probe(q, 1 - iq, env)
        relaxed = _relaxed(q, 1 - iq, env)
    elif pin == spec.clock and sense == "fall":
        timeline = [
            "let r0 = 0.1e-9",
            "let td1 = r0 + 0.4e-9",
            "let r1 = td1 + 0.3e-9 + 1.0e-9 + 0.5e-9 + 1.5 * tf1",
            "let r1s = r1 - tf1 / 2",
            "let tstop = r1 + tf1 + 1.5e-9",
        ]
        waves = {spec.clock: (0, [("r0", 1, TFAST), ("r1 - x", 0, "tf1"), ("r1", 1, "tf1")]),
                 d: (iq, [("td1", 1 - iq, TFAST)])}
        probe, passes = _capture_probe(q, 1 - iq, env)
        relaxed = _relaxed(q, 1 - iq, env)
    elif pin == spec.clear and sense == "fall":
        timeline = [
            "let r0 = 0.1e-9",
            "let ta = r0 + 0.6e-9",
            "let r1 = ta + 0.6e-9 + tf1 / 2",
            "let r1s = r1 - tf1 / 2",
            "let tend = r1 + x + tf1 / 2",
            "let tstop = r1 + tf1 + 1.0e-9 + 0.5e-9 + tf1 + 1.5e-9",
        ]
        clk_edges = [("r0", 1, TFAST), ("r0 + 0.3e-9", 0, TFAST)]
        if state.get(spec.clock) == 1:
            clk_edges.append(("ta", 1, TFAST))
        waves = {spec.clock: (0, clk_edges), d: (1, []), spec.clear: (1, [("r1", 0, "tf1"), ("r1 + x", 1, "tf1")])}
        probe = [f"meas tran qx max v({q}) from=$&tend to=$&tz", f"meas tran qe find v({q}) at=$&tz"]
        passes = f"(qx lt {half!r}) and (qe lt {0.1 * env.vdd!r}) and (order_bad eq 0)"
        relaxed = None
    else:
        raise ValueError(f"{spec.name}: no min_pulse_width bench for {pin} {sense}")
    about = f"min_pulse_width {sense}_constraint of {pin}, side state {state_name(state)}"
    meta = dict(arc="min_pulse_width", pin=pin, related_pin=pin, timing_type="min_pulse_width", sense=sense,
                state=state, slew_limited_ok=True)
    return _search(spec, table, about, "related_pin_transition", "none", idx1, [0.0], env, timeline,
                   _held(spec, state, waves), probe, passes, relaxed, lo, hi, "hif + 0.5e-9", meta, cload, rel, kit)



def pincap(spec: CellSpec, pin: str, env: Env, table: str) -> Parts:
    """Charge over swing of one input: precondition Q=0 with a clock pulse, then ramp the pin away from
    its idle level over [ta, tb] (first) and back over [tb, tz] (second), holding the other inputs in the
    cell file's state (no output switches). c_first and c_second are |charge| / vdd of the pin's source."""
    state = dict(spec.pincap[pin])
    state.pop(spec.output, None)
    idle = 1 if pin == spec.clear else 0
    timeline = ["let r0 = 0.1e-9", "let ta = 1.2e-9", "let tb = ta + tf + 1.5e-9", "let tstop = tb + tf + 1.5e-9"]
    waves = {}
    if pin == spec.clock:
        waves[pin] = (0, [("r0", 1, TFAST), ("r0 + 0.5e-9", 0, TFAST), ("ta + tf / 2", 1, "tf"),
                          ("tb + tf / 2", 0, "tf")])
    else:
        waves[spec.clock] = (0, [("r0", 1, TFAST), ("r0 + 0.5e-9", 0, TFAST)] +
                             ([("r0 + 0.9e-9", 1, TFAST)] if state.get(spec.clock) == 1 else []))
        waves[pin] = (idle, [("ta + tf / 2", 1 - idle, "tf"), ("tb + tf / 2", idle, "tf")])
    out, net = _net(spec.output), _net(pin)
    meas = [f"meas tran q_first integ i(v_{net}) from=$&ta to=$&tb",
            f"meas tran q_second integ i(v_{net}) from=$&tb to=$&tz",
            f"meas tran out_max max v({out}) from=$&ta to=$&tz",
            f"meas tran out_min min v({out}) from=$&ta to=$&tz",
            "let c_first = abs(q_first) / vdd",
            "let c_second = abs(q_second) / vdd"]
    figures = ["c_first", "c_second"]
    first = "fall" if idle else "rise"
    return Parts(f"pin capacitance of {pin}, charge over swing, held at {state_name(state)}", f"{EDGE!r} + tf", timeline,
                 _waves(spec, _held(spec, state, waves), env, table), meas, figures + ["out_max", "out_min", "order_bad"],
                 figures, {}, dict(arc="pincap", pin=pin, first=first, state=state))


NOISE_STEPS = 9        # the full range [0, vdd] closes in this many halvings: resolution vdd / 512
NOISE_KFULL = 2 ** NOISE_STEPS
NOISE_KUP = 2          # a seeded bracket's failing end: this many resolution steps above the previous width's value
NOISE_KSPAN = 32       # ... and its passing end this many below that
NOISE_KSEED = 4        # the noise step check looks for the limit this many steps either side of the last one
NOISE_H0 = 0.25        # the first relative time step the noise step check tries
NOISE_HOLD = 40e-9     # s: the static limit's level is held this long after its ramp
NOISE_RAMP = 1e-9      # s: ... and reached by a ramp this long
IMMUNITY_NAMES = ["k", "value", "rail", "bad", "win", "runs", "widen", "searches", "probes"]
NOISE_SETTLED = 0.005  # share of vdd: every monitored node is this close to a rail when the glitch starts, else an error


def _node_ok(k: int, node: str, env: Env, settle: bool = True) -> tuple[list[str], str]:
    """Measures of one monitored node and its pass expression: no 50% crossing from tg on and, with settle,
    within 10% of the rail it started at by tz."""
    half, near = 0.5 * env.vdd, 0.1 * env.vdd
    lines = [f"meas tran n{k}i find {node} at=$&tg", f"meas tran n{k}x max {node} from=$&tg to=$&tz",
             f"meas tran n{k}n min {node} from=$&tg to=$&tz"]
    if settle:
        lines.append(f"meas tran n{k}e find {node} at=$&tz")
        low = f"((n{k}i lt {half!r}) and (n{k}x lt {half!r}) and (n{k}e lt {near!r}))"
        high = f"((n{k}i ge {half!r}) and (n{k}n gt {half!r}) and (n{k}e gt {env.vdd - near!r}))"
    else:
        low = f"((n{k}i lt {half!r}) and (n{k}x lt {half!r}))"
        high = f"((n{k}i ge {half!r}) and (n{k}n gt {half!r}))"
    return lines, f"({low} or {high})"


def glitch_lines(net: str, idle: str, sign: str, tag: str, start: str | None = None,
                 pre: list[tuple[str, str]] = (), static: bool = False) -> list[str]:
    """The noisy pin's wave: from `start` (default: idle), pre steps first ((time, level): a TFAST ramp to the
    level from that time on), ending at the idle level, then a triangle of height h from idle (sign + bumps
    up, - dips down) from tg to tg + 2 w, peak at tg + w; static: a ramp from tg to idle +/- h at tg + w, held.
    Breakpoints on whole multiples of TQ, counted into order_bad when out of order."""
    vec = f"gl_{tag}"
    lines, pts = [], ["0", idle if start is None else start]
    level = pts[1]
    prev = "0"
    for k, (t, lv) in enumerate(pre):
        a, b = f"{vec}_p{k}a", f"{vec}_p{k}b"
        lines += [f"let {a} = floor(({t}) / {TQ!r} + 0.5) * {TQ!r}", f"let {b} = {a} + floor({TFAST} / {TQ!r}) * {TQ!r}",
                  f"let order_bad = order_bad + ({a} le {prev})"]
        pts += [a, level, b, lv]
        level, prev = lv, b
    lines += [f"let {vec}_a = floor(tg / {TQ!r} + 0.5) * {TQ!r}",
              f"let {vec}_b = floor((tg + w) / {TQ!r} + 0.5) * {TQ!r}",
              f"let {vec}_c = floor((tg + 2 * w) / {TQ!r} + 0.5) * {TQ!r}",
              f"let order_bad = order_bad + ({vec}_a le {prev})"]
    if static:
        pts += [f"{vec}_a", idle, f"{vec}_b", f"{idle} {sign} h", HOLD_END, f"{idle} {sign} h"]
    else:
        pts += [f"{vec}_a", idle, f"{vec}_b", f"{idle} {sign} h", f"{vec}_c", idle, HOLD_END, idle]
    lines.append(f"let {vec} = vector({len(pts)})")
    lines += [f"let {vec}[{k}] = {v}" for k, v in enumerate(pts)]
    return lines + [f"alter @v_{net}[pwl] = {vec}"]


def settled_lines(nodes: list[str], env: Env, table: str, state: int) -> list[str]:
    """An UNSETTLED line (an error of the session) where a monitored node is more than NOISE_SETTLED vdd from
    both rails at the glitch's start (n<k>i, measured at tg): the set-up has not settled."""
    lo, hi = NOISE_SETTLED * env.vdd, (1 - NOISE_SETTLED) * env.vdd
    off = " + ".join(f"(n{k}i gt {lo:.6g}) * (n{k}i lt {hi:.6g})" for k in range(len(nodes)))
    said = " ".join(f"{node} = $&n{k}i" for k, node in enumerate(nodes))
    return [f"* settled: every monitored node within {lo:.4g} V of a rail at tg, else UNSETTLED (an error)",
            f"if {off} gt 0",
            f'  echo "UNSETTLED {table} state {state}: w = $&w c = $&c, at the glitch start tg = $&tg {said}"',
            "end"]


def _immunity_body(net: str, idle: str, sign: str, nodes: list[str], prep: list[str], timeline: list[str], env: Env,
                   table: str, start: str | None, pre, static: bool, state: int = 0) -> list[str]:
    """One run at height h: the waves, the transient, the measures, the settled check and `ok`."""
    meas, oks = [], []
    for k, node in enumerate(nodes):
        lines, ok = _node_ok(k, node, env, settle=not static)
        meas += lines
        oks.append(ok)
    meas += settled_lines(nodes, env, table, state)
    last = pre[-1][1] if pre else (idle if start is None else start)
    if last != idle:
        raise ValueError(f"{table}: the noisy pin's set-up ends at {last}, not at its idle level {idle}")
    body = timeline + _run_lines() + prep + glitch_lines(net, idle, sign, table, start, pre, static)
    body += ["tran $&tstep $&tstop 0 $&tstep", f'echo "TRAN {table}"'] + meas
    return body + ["let ok = " + " and ".join(oks + ["(order_bad eq 0)"])]


NOISE_STEP_NAMES = ["rel", "conv", "rail", "bad", "passes", "klim"]


def immunity_step(about: str, net: str, sense: str, nodes: list[str], prep: list[str], t_glitch: str, settle: str,
                  width: float, load: float, env: Env, table: str, var: str, scale: str,
                  start: str | None = None, pre: list[tuple[str, str]] = (), meta: dict | None = None) -> Section:
    """The relative time step of the immunity benches (into control variable `var`), from one point of one
    pin, sense and state: halving the step moves the limit found there by at most one bisection step."""
    if sense not in ("low", "high"):
        raise ValueError(f"{table}: sense {sense!r} is not low or high")
    idle, sign = ("0", "+") if sense == "low" else ("vdd", "-")
    timeline = [f"let tg = {t_glitch}", f"let tstop = tg + 2 * w + {settle}"]
    body = _immunity_body(net, idle, sign, nodes, prep, timeline, env, table, start, pre, False)
    text = render("noise_step", table=table, about=about, w=repr(width), c=repr(load), scale=scale,
                  h0=repr(NOISE_H0), kfull=NOISE_KFULL, kmax=KMAX, kseed=NOISE_KSEED, var=var, body=indent(body, 4))
    return Section(table, "step", text, NOISE_STEP_NAMES, (1, 1),
                   dict(meta or {}, var=var, scale=scale, noise=True, width=width, load=load))


def immunity(about: str, net: str, sense: str, nodes: list[str], states: list[dict], t_glitch: str, settle: str,
             idx1: list[float], idx2: list[float], env: Env, table: str, rel: str, scale: str,
             meta: dict | None = None, static: bool = False, spread: str | None = None, guard: str | None = None,
             reset_spread: bool = False, state_names: list[str] | None = None) -> Section:
    """noise_immunity_low (sense 'low': the pin idles low, the glitch bumps up) or _high (idles high, dips
    down) of one pin over input_noise_width idx1 (s) x total_output_net_capacitance idx2 (F), lowest over the pin
    states, winner first (template immunity.sp).

    states: per pin state, dict(prep: control lines that set every other input's wave and `order_bad`, start:
    the noisy pin's start level or None, pre: its set-up steps, nodes: the state's monitored nodes where they
    are not all of `nodes`). t_glitch: when the glitch starts, after the prep
    has settled; settle: time after the glitch's end to the window's end. The nodes (ngspice vectors such as v(q)
    or v(xdut.a_891_413#)) must each stay on their side of 50%. static: in place of the triangle, the pin ramps
    over idx1's time to idle +/- h and holds NOISE_HOLD; only the 50% crossing fails (a held level need not let a
    node back to its rail). spread: a control variable set to 1 when the first and last loads of one width differ
    by more than one step (set to 0 first where reset_spread); guard: a control variable that must be above 0 for
    the section to run, else it prints SKIP."""
    if sense not in ("low", "high"):
        raise ValueError(f"{table}: sense {sense!r} is not low or high")
    if not states:
        raise ValueError(f"{table}: no pin states")
    idle, sign = ("0", "+") if sense == "low" else ("vdd", "-")
    if static:
        timeline = [f"let tg = {t_glitch}", f"let tstop = tg + w + {NOISE_HOLD!r}"]
    else:
        timeline = [f"let tg = {t_glitch}", f"let tstop = tg + 2 * w + {settle}"]
    bodies = [_immunity_body(net, idle, sign, st.get("nodes") or nodes, st["prep"], timeline, env, table, st["start"], st["pre"],
                             static, n)
              for n, st in enumerate(states)]
    if static:
        shape = (f"the pin ramps to a level h from that rail over the time index_1 and holds it "
                 f"{NOISE_HOLD * 1e9:g} ns (the static limit)")
        fail = "a monitored node crossing 50% of vdd from tg to the window's end"
    else:
        shape = "a symmetric triangle of height h from that rail, full width at half height w (base 2 w), from tg"
        fail = ("a monitored node crossing 50% of vdd between tg and the window's end, or not within 10% of its "
                "rail at the end (tz)")
    names = state_names or [f"state {n}" for n in range(len(states))]
    text = immunity_text(about, bodies, idx1, idx2, table, rel, scale, sense, shape, fail, _nodes_text(nodes, states),
                         "ramp time" if static else "input_noise_width", names, spread, guard, reset_spread)
    return Section(table, "immunity", text, IMMUNITY_NAMES, (len(idx1), len(idx2)),
                   dict(meta or {}, arc="immunity", sense=sense, nodes=nodes, index_1=idx1, index_2=idx2,
                        static=static, guard=guard, nstates=len(states)))


def _nodes_text(nodes: list[str], states: list[dict]) -> str:
    own = [f"state {n}: {', '.join(st['nodes'])}" for n, st in enumerate(states)
           if st.get("nodes") and list(st["nodes"]) != list(nodes)]
    return ", ".join(nodes) + (f" ({'; '.join(own)} alone)" if own else "")


def immunity_text(about: str, bodies: list[list[str]], idx1: list[float], idx2: list[float], table: str, rel: str,
                  scale: str, sense: str, shape: str, fail: str, nodes_text: str, var1: str, names: list[str],
                  spread: str | None = None, guard: str | None = None, reset_spread: bool = False) -> str:
    """immunity.sp filled: bodies are the control lines of one run of each pin state at (w, c, h), setting `ok`."""
    open_, close = "", ""
    spread_lines = ""
    if spread:
        open_ = f"let {spread} = 0" if reset_spread else ""
        spread_lines = indent([f"if j eq length({table}_x2) - 2", f"  if abs({table}_pk[0] - {table}_pk[j]) gt 1",
                               f"    let {spread} = 1", "  end", "end"], 4)
    if guard:
        open_ = f"if {guard} gt 0"
        close = "\n".join(["else", f'  echo "SKIP {table}"', "end"])
    return render("immunity", table=table, about=about, sense=f"noise_immunity_{sense}",
                  idle_text="VGND" if sense == "low" else "VPWR", shape_text=shape, fail_text=fail,
                  kfull=NOISE_KFULL, kup=NOISE_KUP, kspan=NOISE_KSPAN, kdown=REFINE_KDOWN, nodes_text=nodes_text,
                  nstates=len(bodies), states_text="; ".join(f"{n} {name}" for n, name in enumerate(names)),
                  var1=var1, index_1=_grid_text(idx1), index_2=_grid_text(idx2), tag=table,
                  open=open_, close=close, spread=spread_lines,
                  probe=indent(_probe_lines(bodies, scale, rel, bracket=[]), 4))


REFINE_TOL = 0.010     # V: a midpoint whose direct value the chord misses by more than this becomes a grid width
REFINE_DEPTH = 3       # levels of midpoints at most: the doubling grid's intervals, their halves, their quarters
REFINE_KR = 2          # a probe's first state is bracketed this many steps either side of the chord at the lightest load,
REFINE_KR_HEAVY = 1    # ... this many at the heaviest (seeded from the lightest load's value and the chords' difference)
REFINE_KR_INNER = 0    # ... and this many at an inner load (seeded from the lightest load's value)
REFINE_KDOWN = 4       # a state failing at the lowest k so far is bracketed this many steps below it
REFINE_NAMES = ["k", "value", "rail", "bad", "win", "chord", "width", "level", "added", "miss", "runs", "widen"]


def refine_rows(n_widths: int) -> int:
    """The most probe rows a grid of n_widths widths can print: each level at most doubles the one before."""
    return (n_widths - 1) * (2 ** REFINE_DEPTH - 1)


def _lowest_lines(tag: str) -> list[str]:
    """m, win: the grid table's lowest k over the states at index ix (TAG_kv), and the state that held it (TAG_kw)."""
    return [f"let m = {tag}_kv[ix]", f"let win = {tag}_kw[ix]"]


def _seeded_bracket() -> list[str]:
    """kh, kl: kr steps either side of `seed` (the refinement's probes)."""
    kfull = NOISE_KFULL
    return ["let kh = floor(seed) + 1 + kr", "let kl = floor(seed) - kr",
            f"if kh gt {kfull}", f"  let kh = {kfull}", "end", "if kl lt 0", "  let kl = 0", "end",
            "if kl ge kh", "  let kl = kh - 1", "end"]


def _probe_lines(bodies: list[list[str]], scale: str, rel: str, bracket: list[str] | None = None) -> list[str]:
    """The lowest k over the states at (w, c), winner first: state `first` is bisected from the bracket kl..kh
    (bracket: lines that set them; default _seeded_bracket), then each other state runs once at the lowest k so far
    and is bisected below it only where it fails there. Sets kmin, kwin (the lowest k and its state), runs, widen,
    bad, searches (states bisected) and probes (single runs that passed)."""
    kfull, n = NOISE_KFULL, len(bodies)
    lines = ["alter cload = $&c", f"let sc = {scale}", "if w lt sc", "  let sc = w", "end", f"let tstep = {rel} * sc",
             f"let kmin = {kfull}", "let kwin = first", "let t = 0", "let so = first", "let searches = searches + 1"]
    lines += _seeded_bracket() if bracket is None else bracket
    lines += ["* phases: 1 first state's failing end, 2 a passing end, 3 halvings, 5 another state at kmin",
             "let ph = 1", "let busy = 1",
             "while busy gt 0",
             "  let ph0 = ph",
             "  if ph0 eq 1", "    let k = kh", "  end",
             "  if ph0 eq 2", "    let k = kl", "  end",
             "  if ph0 eq 3", "    let k = floor((kl + kh) / 2)", "  end",
             "  if ph0 eq 5", "    let k = kmin", "  end",
             f"  let h = k * vdd / {kfull}"]
    for s, body in enumerate(bodies):
        lines += [f"  if so eq {s}"] + ["    " + b for b in body] + ["  end"]
    lines += ["  let runs = runs + 1",
              "* next: 6 glitch-free failure, 7 rail, 8 no lower than kmin, 9 closed at kl",
              "  if ph0 eq 1",
              "    if ok",
              f"      if kh ge {kfull}", "        let ph = 7",
              "      else", "        let span = kh - kl", "        let kl = kh", "        let kh = kh + 2 * span",
              f"        if kh gt {kfull}", f"          let kh = {kfull}", "        end",
              "        let widen = widen + 1", "      end",
              "    else", "      let ph = 2", "    end",
              "  end",
              "  if ph0 eq 2",
              "    if ok", "      let ph = 3",
              "    else",
              "      if kl le 0", "        let bad = 1", "        let ph = 6",
              "      else", "        let span = kh - kl", "        let kh = kl", "        let kl = kl - 2 * span",
              "        if kl lt 0", "          let kl = 0", "        end", "        let widen = widen + 1", "      end",
              "    end",
              "  end",
              "  if ph0 eq 3",
              "    if ok", "      let kl = k", "    else", "      let kh = k", "    end",
              "  end",
              "  if ph0 eq 5",
              "    if ok", "      let ph = 8", "      let probes = probes + 1",
              "    else", "      let kh = kmin", f"      let kl = kmin - {REFINE_KDOWN}", "      if kl lt 0",
              "        let kl = 0", "      end", "      let ph = 2", "      let searches = searches + 1", "    end",
              "  end",
              "  if ph eq 3", "    if kh - kl le 1", "      let ph = 9", "    end", "  end",
              "  destroy all",
              "  if ph eq 6", "    let kmin = 0", "    let busy = 0", "  end",
              "  if ph eq 7", f"    let kmin = {kfull}", "    let kwin = so", "  end",
              "  if ph eq 9", "    let kmin = kl", "    let kwin = so", "  end",
              "  if ph ge 7",
              "    let t = t + 1",
              f"    if t ge {n}", "      let busy = 0",
              "    else", "      let so = first + t", f"      if so ge {n}", f"        let so = so - {n}", "      end",
              "      let ph = 5", "    end",
              "  end",
              "end"]
    return lines


def immunity_refine(about: str, net: str, sense: str, nodes: list[str], states: list[dict], t_glitch: str,
                    settle: str, idx1: list[float], loads: list[float], env: Env, table: str, rel: str, scale: str,
                    grid_tag: str, spread: str, meta: dict | None = None) -> Section:
    """The width grid's refinement of one pin and sense (template refine.sp), after the grid table grid_tag
    (outer loads loads[0] and loads[-1], lowest over the states) and its inner loads. states: per pin state, dict(prep,
    start, pre) as for immunity(); loads: every load of the table (F), the inner ones run on added widths where
    the control variable `spread` is above 0. An open table: one row a probe, points (row, load index)."""
    if sense not in ("low", "high"):
        raise ValueError(f"{table}: sense {sense!r} is not low or high")
    if not states:
        raise ValueError(f"{table}: no pin states")
    idle, sign = ("0", "+") if sense == "low" else ("vdd", "-")
    timeline = [f"let tg = {t_glitch}", f"let tstop = tg + 2 * w + {settle}"]
    bodies = [_immunity_body(net, idle, sign, st.get("nodes") or nodes, st["prep"], timeline, env, table, st["start"], st["pre"],
                             False, n)
              for n, st in enumerate(states)]
    text = refine_text(about, bodies, idx1, loads, table, rel, scale, grid_tag, spread, _nodes_text(nodes, states))
    return Section(table, "refine", text, REFINE_NAMES, (refine_rows(len(idx1)), len(loads)),
                   dict(meta or {}, sense=sense, index_1=list(idx1), loads=list(loads), grid_tag=grid_tag,
                        spread=spread, open_rows=True))


def refine_text(about: str, bodies: list[list[str]], idx1: list[float], loads: list[float], table: str, rel: str,
                scale: str, grid_tag: str, spread: str, nodes_text: str) -> str:
    """refine.sp filled: bodies are the control lines of one run of each pin state at (w, c, h), setting `ok`."""
    return render("refine", table=table, about=about, index_1=" ".join(repr(float(x)) for x in idx1),
                  loads=" ".join(repr(float(x)) for x in loads), nstates=len(bodies),
                  grid_tag=grid_tag, tol_text=f"{REFINE_TOL * 1e3:g} mV", tol=repr(REFINE_TOL),
                  depth=REFINE_DEPTH, spread=spread, kfull=NOISE_KFULL, kr=REFINE_KR, kr_heavy=REFINE_KR_HEAVY,
                  kr_inner=REFINE_KR_INNER, kdown=REFINE_KDOWN, nodes_text=nodes_text,
                  tag=table, qmax=refine_rows(len(idx1)), lowest=indent(_lowest_lines(grid_tag), 4),
                  probe=indent(_probe_lines(bodies, scale, rel), 4))
