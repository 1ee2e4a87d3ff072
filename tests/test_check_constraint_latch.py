from pathlib import Path

import pytest

from cusp.check import chk
from cusp.check import constraint as K
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file

import libedit

ROOT = Path(__file__).resolve().parents[1]
# dlxtn_1 and dlclkp_2 as `cusp char` wrote them (extracted netlist, tt_025C_1v80); tests/cases/check/README.md
CASE = ROOT / "tests/cases/check/latch_gate.lib"
LATCH, GATE = "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_2"
VDD = 1.8
HALF = K.HALF * VDD
REL = 300e-12          # s: a made-up relaxed delay
TR = 40e-12            # s: full-swing time of a made-up output edge


def by_table(rows):
    return {(r["pin"], r["timing_type"], r["table"]): r for r in rows}


def only(tmp_path, name, edit=None):
    """A copy of the case holding the one cell, with edit(Cell) applied."""
    def keep(lib):
        lib.group.items = [i for i in lib.group.items if getattr(i, "kind", None) != "cell" or i.name == name]
        if edit:
            edit(lib.cell(name))
    return libedit.edited(CASE, tmp_path, f"{name}.lib", keep)


def cell(name, edit=None):
    c = Library(parse_file(CASE)).cell(name)
    if edit:
        edit(c)
    return c


def timing(c, pin, timing_type):
    return next(t.group for t in c.pin(pin).timings() if t.timing_type == timing_type)


def drop(group, kind):
    group.items = [i for i in group.items if getattr(i, "kind", getattr(i, "name", None)) != kind]


def level_at_limit(ratio, rising=True):
    """The output's level at 1.1 x REL after the reference edge, on a linear edge that crosses 50% at
    ratio x REL (the figure qa that the deck finds there)."""
    dv = VDD / TR * (K.DEGRADE - ratio) * REL
    return HALF + dv if rising else HALF - dv


# with ngspice

@pytest.fixture(scope="module")
def as_written(tmp_path_factory):
    """Both cells of the case in one check_library call: one ngspice session a cell, run side by side."""
    out = tmp_path_factory.mktemp("as_written")
    rows = K.check_library(CASE, out / "run", ROOT)
    return out, {c: [r for r in rows if r["cell"] == c] for c in (LATCH, GATE)}


def test_dlxtn_1_as_written(as_written):
    out, by_cell = as_written
    rows = by_cell[LATCH]
    got = by_table(rows)
    assert len(rows) == 6
    # the high pulse at 10 ps is the slew limit, tf + 1 ps: value - 2 res is narrower than its ramps
    high = got["GATE_N", "min_pulse_width", "rise_constraint"]
    assert high["verdict"] == "partly checked" and high["plus_pass"] is True
    assert high["value"] == pytest.approx(17.6667e-12)
    others = [r for k, r in got.items() if k != ("GATE_N", "min_pulse_width", "rise_constraint")]
    assert {r["verdict"] for r in others} == {"pass"}, K.markdown(CASE, out, rows)
    assert got["D", "hold_rising", "fall_constraint"]["minus"] == "fails"
    assert got["GATE_N", "min_pulse_width", "fall_constraint"]["minus"] == "fails in IQ=0"
    deck = (out / "run" / LATCH / "deck.sp").read_text()
    assert "save q\n" in deck and "tran 2p " in deck and "storage: latch (IQ) data_in D, enable !GATE_N" in deck


def test_dlclkp_2_as_written(as_written):
    out, by_cell = as_written
    rows = by_cell[GATE]
    assert len(rows) == 6
    assert {r["verdict"] for r in rows} == {"pass"}, K.markdown(CASE, out, rows)
    got = by_table(rows)
    assert got["CLK", "min_pulse_width", "fall_constraint"]["minus"] == "fails in M0=1"
    assert "GCLK not held low" in got["GATE", "setup_rising", "fall_constraint"]["reason"]
    deck = (out / "run" / GATE / "deck.sp").read_text()
    assert "save gclk\n" in deck and "GCLK = CLK and M0" in deck


def test_latch_without_tables_is_listed_not_skipped(tmp_path):
    def strip(c):
        for pin in ("D", "GATE_N"):
            drop(c.pin(pin).group, "timing")

    rows = K.check_library(only(tmp_path, LATCH, strip), tmp_path / "run", ROOT)
    assert len(rows) == 6 and {r["verdict"] for r in rows} == {"absent"}
    assert all(r["reason"].startswith("missing: the library has no ") for r in rows)
    assert "0 fail, 6 absent from the library (not judged)" in K.markdown(CASE, tmp_path, rows)


def ideal_deck(tmp_path, probes):
    """One ngspice session of the probes' measure lines on ideal waves of the output q (no devices)."""
    lines = ["* ideal waves", "v_q q 0 pwl(0 0 1 0)", "r_q q 0 1k", ".control", "set noaskquit",
             f"let drel_0 = {REL!r}"]
    for p in probes:
        lines += K.probe_lines(p, "q", VDD, "ideal")
    lines += ['echo "CHK end"', ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    rc, text = chk.run_deck(tmp_path, 120)
    return K.read_session(text, rc, probes)


def edge(t50, rising=True):
    a, b = (0.0, VDD) if rising else (VDD, 0.0)
    return [(t50 - TR / 2, a), (t50 + TR / 2, b)]


def test_measures_just_past_each_limit_on_ideal_waves(tmp_path):
    latch, gate = K.storage_pins(cell(LATCH)), K.storage_pins(cell(GATE))
    tc, tstop = 2e-9, 5.001e-9
    setup = K.Spot("D", "GATE_N", "setup_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), 2e-10, 8e-10, 8e-10)
    hold = K.Spot("D", "GATE_N", "hold_rising", "fall_constraint", (1, 1), (5e-10, 5e-10), -2e-10, 8e-10, 8e-10)
    gsetup = K.Spot("GATE", "CLK", "setup_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), 2e-10, 8e-10, 8e-10)
    gfall = K.Spot("GATE", "CLK", "setup_rising", "fall_constraint", (1, 1), (5e-10, 5e-10), 2e-10, 8e-10, 8e-10)
    cases = []
    # D-to-Q of a latch's setup, judged from D's 50% (tc - x)
    stim = K.bench(setup, latch, {}, 2e-10)
    for ratio, ok in ((1.099, True), (1.101, False)):
        wave = [(0.0, 0.0)] + edge(tc - 2e-10 + ratio * REL) + [(1.0, VDD)]
        cases.append((stim, wave, ok))
    # Q's excursion after a hold's closing edge, stored 1
    stim = K.bench(hold, latch, {}, -2e-10)
    for share, ok in ((0.099, True), (0.101, False)):
        dip = (1 - share) * VDD
        wave = [(0.0, VDD), (tc + 1e-10, VDD), (tc + 1.2e-10, dip), (tc + 1.4e-10, VDD), (1.0, VDD)]
        cases.append((stim, wave, ok))
    # CLK-to-GCLK of an enabling setup, GCLK falling after CLK does
    stim = K.bench(gsetup, gate, {}, 2e-10)
    for ratio, ok in ((1.099, True), (1.101, False)):
        wave = [(0.0, 0.0)] + edge(tc + ratio * REL) + edge(tc + stim.high_until + 1.5e-10, False) + [(1.0, 0.0)]
        cases.append((stim, wave, ok))
    # GCLK's peak of a disabling setup, and a runt past 10% but short of 50%
    stim = K.bench(gfall, gate, {}, 2e-10)
    for peak, ok in ((0.099, True), (0.101, False), (0.45, False)):
        wave = [(0.0, 0.0), (tc + 1e-10, 0.0), (tc + 1.3e-10, peak * VDD), (tc + 1.6e-10, 0.0), (1.0, 0.0)]
        cases.append((stim, wave, ok))
    probes = []
    for k, (stim, wave, ok) in enumerate(cases):
        p = K.Probe(f"p{k}", 0, "plus", {}, 0.0, stim, K.Placed({"Q": wave}, tc, tstop, tstop - K.TSTEP), "drel_0")
        probes.append(p)
    got = ideal_deck(tmp_path, probes)
    for p, (stim, wave, ok) in zip(probes, cases):
        assert K.probe_passes(p, got[p.name], VDD) is ok, (p.name, stim.judged_by, got[p.name])


# verdicts, made-up figures

@pytest.mark.parametrize("value", [1, 0])
def test_latch_capture_delay_just_past_10_percent(value):
    # setup's D-to-Q, and GATE_N-to-Q of the low pulse: Q crosses 50% at 1.099 or 1.101 x the relaxed delay
    rail = VDD if value else 0.0
    fig = dict(qx=abs(rail - 0.05), qe=rail)
    assert K.captured_ok(fig | {"qa": level_at_limit(1.099, value)}, value, VDD)
    assert not K.captured_ok(fig | {"qa": level_at_limit(1.101, value)}, value, VDD)


def test_latch_hold_excursion_just_past_10_percent():
    assert K.held_ok(dict(qx=0.099 * VDD), 0, VDD)
    assert not K.held_ok(dict(qx=0.101 * VDD), 0, VDD)
    assert K.held_ok(dict(qx=(1 - 0.099) * VDD), 1, VDD)
    assert not K.held_ok(dict(qx=(1 - 0.101) * VDD), 1, VDD)


@pytest.mark.parametrize("stored", [1, 0])
def test_latch_high_pulse_just_past_each_limit(stored):
    new = 1 - stored
    good = dict(qk=(0.501 if stored else 0.499) * VDD, qa=level_at_limit(1.099, new),
                qx=(0.95 if new else 0.05) * VDD, qe=(0.901 if new else 0.099) * VDD)
    assert K.reopened_ok(good, stored, VDD)
    assert not K.reopened_ok(good | {"qk": (0.499 if stored else 0.501) * VDD}, stored, VDD)
    assert not K.reopened_ok(good | {"qa": level_at_limit(1.101, new)}, stored, VDD)
    assert not K.reopened_ok(good | {"qe": (0.899 if new else 0.101) * VDD}, stored, VDD)


def test_gate_enabling_just_past_each_limit():
    good = dict(qa=level_at_limit(1.099), qx=0.501 * VDD, qe=0.099 * VDD)
    assert K.enabled_ok(good, VDD)
    assert not K.enabled_ok(good | {"qa": level_at_limit(1.101)}, VDD)
    assert not K.enabled_ok(good | {"qx": 0.499 * VDD}, VDD)
    assert not K.enabled_ok(good | {"qe": 0.101 * VDD}, VDD)


def test_gate_disabling_peak_just_past_10_percent():
    assert K.disabled_ok(dict(qp=0.099 * VDD), VDD)
    assert not K.disabled_ok(dict(qp=0.101 * VDD), VDD)


def test_runt_gclk_fails_disabling():
    # GATE falling just before CLK: the latch settles at 0 but GCLK pulses part-way, past 10% and short of 50%
    runt = [(0.0, 0.0), (1.60e-9, 0.02), (1.65e-9, 0.55), (1.70e-9, 0.81), (1.75e-9, 0.30), (1.9e-9, 0.001)]
    peak = max(v for _, v in runt)
    assert 0.1 * VDD < peak < 0.5 * VDD
    assert not K.disabled_ok(dict(qp=peak), VDD)


def test_gate_high_pulse_just_past_each_limit():
    good = dict(qr=level_at_limit(1.099), qe=0.099 * VDD)
    assert K.pulsed_ok(good, VDD)
    assert not K.pulsed_ok(good | {"qr": level_at_limit(1.101)}, VDD)
    assert not K.pulsed_ok(good | {"qe": 0.101 * VDD}, VDD)


def test_relaxed_gclk_must_end_low():
    stim = K.Stim({}, {}, {}, 1, rule="enable")
    p = K.Probe("r", 0, "relaxed", {}, 1e-9, stim, None)
    assert K.relaxed_passes(p, dict(drel=1.1e-10, qe=0.099 * VDD), VDD)
    assert not K.relaxed_passes(p, dict(drel=1.1e-10, qe=0.101 * VDD), VDD)
    assert not K.relaxed_passes(p, dict(drel=-1e-12, qe=0.0), VDD)


# worst over side states, both orders

def probes_of(spot, pins, x=3e-10):
    out = []
    for state in K.side_states(spot, pins):
        for half in ("plus", "minus"):
            stim = K.bench(spot, pins, state, x)
            p = K.Probe(f"{half}.{K.state_name(state)}", 0, half, state, x, stim, None)
            p.names = list(K.RULES[stim.judged_by])
            out.append(p)
    return out


def gclk(p, good):
    """Made-up figures of a clock-gate probe that passes (good) or fails its rule."""
    if p.stim.judged_by == "enable":
        return dict(qa=1.7, qx=1.7, qe=0.0) if good else dict(qa=0.8, qx=0.7, qe=0.0)
    return dict(qp=0.01) if good else dict(qp=0.8)


@pytest.mark.parametrize("first", [True, False])
def test_gate_low_pulse_worst_state_either_order(first):
    spot = K.Spot("CLK", "CLK", "min_pulse_width", "fall_constraint", (0,), (1e-11,), 2.6e-10, 1.7e-11, 1.7e-11)
    probes = probes_of(spot, K.storage_pins(cell(GATE)))
    assert [(p.name, p.stim.judged_by) for p in probes] == [
        ("plus.M0=0", "enable"), ("minus.M0=0", "enable"), ("plus.M0=1", "disable"), ("minus.M0=1", "disable")]
    bad = "M0=0" if first else "M0=1"
    got = {p.name: gclk(p, p.half == "plus" or not p.name.endswith(bad)) for p in probes}
    row = K.verdict(spot, probes, got, VDD)
    assert row["verdict"] == "pass" and row["minus"] == f"fails in {bad}"
    got = {p.name: gclk(p, p.half == "minus" or not p.name.endswith(bad)) for p in probes}
    row = K.verdict(spot, probes, got, VDD)
    assert row["verdict"] == "fail" and row["plus"] == f"fails in {bad}" and "too small" in row["reason"]
    assert ("no clean GCLK pulse" if first else "GCLK not held low: peak 0.8 V") in row["reason"]


@pytest.mark.parametrize("first", [True, False])
def test_latch_low_pulse_worst_state_either_order(first):
    spot = K.Spot("GATE_N", "GATE_N", "min_pulse_width", "fall_constraint", (0,), (1e-11,), 2.6e-10, 1.7e-11,
                  1.7e-11)
    probes = probes_of(spot, K.storage_pins(cell(LATCH)))
    assert [p.stim.captured for p in probes] == [1, 1, 0, 0]
    bad = "IQ=0" if first else "IQ=1"

    def q(p, good):
        v = p.stim.captured if good else 1 - p.stim.captured
        return dict(qa=1.8 * v, qx=1.8 * v, qe=1.8 * v)

    got = {p.name: q(p, p.half == "plus" or not p.name.endswith(bad)) for p in probes}
    row = K.verdict(spot, probes, got, VDD)
    assert row["verdict"] == "pass" and row["minus"] == f"fails in {bad}"
    got = {p.name: q(p, not p.name.endswith(bad)) for p in probes}
    row = K.verdict(spot, probes, got, VDD)
    assert row["verdict"] == "fail" and row["plus"] == f"fails in {bad}"


# benches

def test_benches_of_dlxtn_1():
    pins = K.storage_pins(cell(LATCH))
    assert (pins.kind, pins.clock, pins.data, pins.out, pins.state) == ("latch", "GATE_N", "D", "Q", "IQ")
    setup = K.Spot("D", "GATE_N", "setup_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), 1e-10, 8e-10, 7e-10)
    stim = K.bench(setup, pins, {}, 1e-10)
    assert stim == K.Stim({"GATE_N": 0, "D": 0}, {}, {"GATE_N": [(0.0, 1, 8e-10)], "D": [(-1e-10, 1, 7e-10)]}, 1,
                          8e-10, ref=-1e-10, ref_tf=7e-10)
    high = K.Spot("GATE_N", "GATE_N", "min_pulse_width", "rise_constraint", (0,), (1e-11,), 2e-10, 1.7e-11, 1.7e-11)
    assert K.side_states(high, pins) == [{"IQ": 0}, {"IQ": 1}]
    stim = K.bench(high, pins, {"IQ": 1}, 2e-10)
    assert (stim.judged_by, stim.kept, stim.captured, stim.ref) == ("reopen", 1, 0, 2e-10)
    assert stim.judged["D"] == [(1e-10, 0, K.TFAST)] and stim.start == {"GATE_N": 0, "D": 1}
    assert not K.bench(high, pins, {"IQ": 1}, 1.6e-11).applied


def test_benches_of_dlclkp_2():
    pins = K.storage_pins(cell(GATE))
    assert (pins.kind, pins.clock, pins.data, pins.out, pins.state) == ("clock_gate", "CLK", "GATE", "GCLK", "M0")
    hold = K.Spot("GATE", "CLK", "hold_rising", "fall_constraint", (1, 1), (5e-10, 5e-10), -1e-10, 8e-10, 8e-10)
    stim = K.bench(hold, pins, {}, -1e-10)
    high = K.CG_HIGH + 8e-10
    assert stim == K.Stim({"CLK": 0, "GATE": 1}, {}, {"CLK": [(0.0, 1, 8e-10), (high, 0, 8e-10)],
                                                      "GATE": [(-1e-10, 0, 8e-10)]}, 1, 8e-10, rule="enable",
                          high_until=high - 4e-10)
    rise = K.Spot("GATE", "CLK", "hold_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), -1e-10, 8e-10, 8e-10)
    stim = K.bench(rise, pins, {}, -1e-10)
    assert (stim.judged_by, stim.judged["CLK"], stim.relaxed) == ("disable", [(0.0, 1, 8e-10)], False)
    pulse = K.Spot("CLK", "CLK", "min_pulse_width", "rise_constraint", (0,), (1e-11,), 9e-11, 1.7e-11, 1.7e-11)
    assert K.side_states(pulse, pins) == [{"GATE": 1}]
    assert K.bench(pulse, pins, {"GATE": 1}, 9e-11).judged_by == "pulse"
    with pytest.raises(K.ConstraintCheckError, match="no bench for recovery_rising"):
        K.bench(K.Spot("GATE", "CLK", "recovery_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), 1e-10, 8e-10,
                       8e-10), pins, {}, 1e-10)


def test_case_comment_states_this_rule():
    assert K.comment_netlist(Library(parse_file(CASE)), CASE, ROOT)[0] == "extracted"


# garbled or missing input

def latch_attr(name, value):
    def edit(c):
        g = c.group.groups("latch")[0]
        if value is None:
            g.items = [i for i in g.items if getattr(i, "name", None) != name]
        else:
            g.set(name, value)
    return edit


def gate_table(text):
    def edit(c):
        c.group.groups("statetable")[0].set("table", text)
    return edit


def pin_attr(pin, name, value):
    def edit(c):
        g = c.pin(pin).group
        if value is None:
            g.items = [i for i in g.items if getattr(i, "name", None) != name]
        else:
            g.set(name, value)
    return edit


def cell_attr(name, value):
    def edit(c):
        if value is None:
            c.group.items = [i for i in c.group.items if getattr(i, "name", None) != name]
        else:
            c.group.set(name, value)
    return edit


@pytest.mark.parametrize("name, edit, match", [
    (LATCH, latch_attr("enable", None), "latch has no enable"),
    (LATCH, latch_attr("data_in", None), "latch has no data_in"),
    (LATCH, latch_attr("enable", "GATE_N"), "enable 'GATE_N' is not active low"),
    (LATCH, latch_attr("data_in", "D &"), "data_in 'D &': a pin, 0, 1, ! or \\( expected, found the end"),
    (LATCH, latch_attr("data_in", "IQ"), "data_in 'IQ' is not one data pin"),
    (LATCH, latch_attr("clear", "!D"), "latch has a clear"),
    (GATE, gate_table("L L : - : L, L H : - : H, H - : - : X"), "holds a symbol the check does not read"),
    (GATE, gate_table("H L : - : L, H H : - : H, L - : - : N"), "is not a latch transparent while CLK is low"),
    (GATE, gate_table("L L : - : L, H - : - : N"), "gives CLK=0,GATE=1,M0=0 no next state"),
    (GATE, gate_table("L L : L, L H : - : H, H - : - : N"), "is not 2 inputs : 1 current state : 1 next state"),
    (GATE, pin_attr("GATE", "clock_gate_enable_pin", None), "one input pin with clock_gate_enable_pin : true, "
                                                            "found none"),
    (GATE, pin_attr("CLK", "clock_gate_clock_pin", None), "clock_gate_clock_pin : true, found none"),
    (GATE, pin_attr("GCLK", "clock_gate_out_pin", None), "clock_gate_out_pin : true, found none"),
    (GATE, pin_attr("GATE", "clock_gate_test_pin", "true"), "a clock_gate_test_pin \\(GATE\\)"),
    (GATE, pin_attr("GCLK", "state_function", "(CLK+M0)"), "state_function '\\(CLK\\+M0\\)' of GCLK is not"),
    (GATE, pin_attr("GCLK", "state_function", None), "GCLK has no state_function"),
    (GATE, pin_attr("M0", "internal_node", None), "no internal pin of internal_node 'M0'"),
    (GATE, cell_attr("clock_gating_integrated_cell", None), "a statetable without clock_gating_integrated_cell"),
    (GATE, cell_attr("clock_gating_integrated_cell", "latch_negedge"), "a bench only for latch_posedge"),
])
def test_unreadable_latch_or_gate_is_an_error(name, edit, match):
    with pytest.raises(K.ConstraintCheckError, match=match):
        K.storage_pins(cell(name, edit))


def test_missing_table_is_listed_absent(tmp_path):
    lib = Library(parse_file(only(tmp_path, LATCH, lambda c: drop(timing(c, "GATE_N", "min_pulse_width"),
                                                                    "rise_constraint"))))
    head = K.read_header(lib, "case")
    run = K.plan_cell(lib, lib.cell(LATCH), head, ROOT / "lib/netlists" / f"{LATCH}.spice", "extracted",
                      Path("models.lib"), tmp_path / "run", "case")
    assert run.missing == [("GATE_N", "GATE_N", "min_pulse_width", "rise_constraint")]
    run.spots, run.probes = [], []
    row, = K.judge_cell(run, 0, "CHK end\n")
    assert row["verdict"] == "absent"
    assert row["reason"] == ("missing: the library has no min_pulse_width rise_constraint of pin GATE_N related to "
                             "GATE_N (not judged; a sample library holds some tables only)")
    assert "| none | none |" in K.markdown(CASE, tmp_path, [row])


def test_missing_figure_of_a_gate_probe_is_an_error():
    stim = K.Stim({}, {}, {}, 0, rule="disable")
    p = K.Probe("p", 0, "plus", {}, 1e-10, stim, None, names=["qp"])
    with pytest.raises(K.ConstraintCheckError, match="no CHK line for p qp"):
        K.read_session("CHK q qp = 0.01\nCHK end\n", 0, [p])


def test_gclk_without_its_load_table_is_an_error():
    def strip(c):
        drop(c.pin("GCLK").group, "timing")

    lib = Library(parse_file(CASE))
    c = lib.cell(GATE)
    strip(c)
    with pytest.raises(K.ConstraintCheckError, match="no CLK->GCLK combinational cell_rise table"):
        K.load_cap(lib, c, K.storage_pins(c), K.read_header(lib, "case"))
