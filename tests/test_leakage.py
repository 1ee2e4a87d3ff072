"""Leakage power per state: the kit's `when`s read, the states set from the inputs, the figures read from RES rows
and written in the library's leakage_power_unit; a made-up cell of resistors against its hand calculation."""
from fractions import Fraction

import pytest

from cusp.char import assemble, leakage
from cusp.char import benches as B
from cusp.char.benches import Section
from cusp.char.cellspec import load
from cusp.char.deckplan import deck
from cusp.char.leakage import LeakageError
from cusp.errors import SimError
from cusp.liberty.model import Group
from cusp.liberty.parse import parse_text
from cusp.liberty.units import parse_unit
from cusp.spice import session

from fakecell import CORNER, PORTS, SPEC

ENV = B.Env(vdd=1.8)
DFX, DFR, LAT, CG, EDF = (load(c) for c in ("dfxtp_4", "dfrtp_1", "dlxtn_1", "dlclkp_2", "edfxtp_1"))


def test_kit_states_in_the_kit_order():
    cell = parse_text('cell ("nokit_x") { leakage_power () { value : 1; when : "A&B"; } area : 1; '
                      'leakage_power () { value : 2; when : "!A&B"; } }')
    assert leakage.kit_states(cell) == ["A&B", "!A&B"]


@pytest.mark.parametrize("text, words", [
    ('cell ("nokit_x") { area : 1; }', "writes no leakage_power"),
    ('cell ("nokit_x") { leakage_power () { value : 1; } }', "has no when"),
    ('cell ("nokit_x") { leakage_power () { when : "A"; } leakage_power () { when : "A"; } }', "written twice"),
])
def test_kit_states_refused(text, words):
    with pytest.raises(LeakageError, match=words):
        leakage.kit_states(parse_text(text))


def test_when_levels():
    assert leakage.when_levels(DFR, "RESET_B&!CLK&D&!Q") == {"RESET_B": 1, "CLK": 0, "D": 1, "Q": 0}


@pytest.mark.parametrize("when, words", [
    ("CLK&&D&Q", "where an operand"),
    ("CLK&D|Q", "not a conjunction"),
    ("CLK&!D", "lacks Q"),
    ("CLK&D&Q&SCX", "names SCX"),
    ("CLK&D&Q&!CLK", "names CLK twice"),
    ("CLK&!(D)&Q", None),
])
def test_when_levels_refused(when, words):
    if words is None:
        assert leakage.when_levels(DFX, when) == {"CLK": 1, "D": 0, "Q": 1}
        return
    with pytest.raises(LeakageError, match=words):
        leakage.when_levels(DFX, when)


@pytest.mark.parametrize("spec, when, want", [
    (DFX, "CLK&!D&Q", {"CLK": [0, 1, 1, 1], "D": [1, 1, 1, 0]}),
    (DFX, "!CLK&D&!Q", {"CLK": [0, 1, 0, 0], "D": [0, 0, 0, 1]}),
    (DFR, "!RESET_B&CLK&D&!Q", {"CLK": [1] * 4, "D": [1] * 4, "RESET_B": [0] * 4}),
    (DFR, "RESET_B&!CLK&!D&Q", {"CLK": [0, 1, 0, 0], "D": [1, 1, 1, 0], "RESET_B": [1] * 4}),
    (EDF, "CLK&D&!DE&!Q", {"CLK": [0, 1, 1, 1], "D": [0, 0, 0, 1], "DE": [1, 1, 1, 0]}),
    (LAT, "D&!GATE_N&Q", {"GATE_N": [0] * 4, "D": [1] * 4}),
    (LAT, "D&GATE_N&!Q", {"GATE_N": [0, 1, 1, 1], "D": [0, 0, 0, 1]}),
    (CG, "CLK&!GATE&GCLK", {"CLK": [0, 1, 1, 1], "GATE": [1, 1, 1, 0]}),
    (CG, "!CLK&GATE&!GCLK", {"CLK": [0] * 4, "GATE": [1] * 4}),
])
def test_phases_store_then_set(spec, when, want):
    assert leakage.phases(spec, leakage.when_levels(spec, when)) == want


@pytest.mark.parametrize("spec, when", [(DFR, "!RESET_B&CLK&D&Q"), (LAT, "D&!GATE_N&!Q"), (CG, "!CLK&GATE&GCLK")])
def test_unreachable_state_refused(spec, when):
    with pytest.raises(LeakageError, match="cannot reach"):
        leakage.phases(spec, leakage.when_levels(spec, when))


def _section(whens, outs):
    return Section("leakage", "leakage", "", list(leakage.NAMES), (len(whens), 1),
                   {"arc": "leakage", "states": whens, "out": outs})


def _row(p, mid=None, out=0.0, bad=0.0):
    return {"p_end": p, "p_mid": p if mid is None else mid, "out_end": out, "order_bad": bad}


@pytest.mark.parametrize("order", [0, 1])
def test_states_and_mean_from_rows_in_both_orders(order):
    states = [("CLK&!D&Q", 1, 10e-12), ("!CLK&!D&!Q", 0, 25e-12)]
    if order:
        states.reverse()
    sec = _section([w for w, _, _ in states], [q for _, q, _ in states])
    res = {(k, 0): _row(p, out=1.8 * q) for k, (_, q, p) in enumerate(states)}
    got = leakage.leakage_states("nokit_x", sec, res, 1.8)
    assert [(s["when"], s["power"]) for s in got] == [(w, p) for w, _, p in states]
    assert leakage.cell_leakage_power(got) == pytest.approx(17.5e-12, rel=1e-12)


@pytest.mark.parametrize("row, words", [
    (_row(10e-12, mid=10e-12 * (1 + 1.01 * leakage.LEAK_SETTLE)), "not settled"),
    (_row(10e-12, out=0.181), "did not set the state"),
    (_row(0.0), "not positive"),
    (_row(10e-12, bad=1.0), "out of order"),
    ({"p_end": 1e-12, "p_mid": 1e-12, "out_end": 0.0}, "order_bad missing"),
])
def test_bad_rows_refused(row, words):
    with pytest.raises(SimError, match=words):
        leakage.leakage_states("nokit_x", _section(["CLK&!D&!Q"], [0]), {(0, 0): row}, 1.8)


def test_settle_just_within_passes_and_a_missing_state_fails():
    sec = _section(["CLK&!D&!Q"], [0])
    ok = _row(10e-12, mid=10e-12 * (1 + 0.99 * leakage.LEAK_SETTLE), out=0.179)
    assert leakage.leakage_states("nokit_x", sec, {(0, 0): ok}, 1.8)[0]["power"] == 10e-12
    with pytest.raises(SimError, match="no RES lines"):
        leakage.leakage_states("nokit_x", sec, {}, 1.8)


def _units(leak="1nW"):
    return {"leakage_power": parse_unit(leak, "leakage_power")}


def test_groups_in_the_library_unit_with_the_mean():
    items = assemble._leakage("nokit_x", [{"when": "A&B", "power": 10e-12}, {"when": "!A&B", "power": 25e-12}],
                              _units("1nW"))
    assert items[0].name == "cell_leakage_power" and items[0].value.as_float() == pytest.approx(0.0175, rel=1e-12)
    assert [(g.get("when").as_str(), g.get("value").as_float()) for g in items[1:]] == [("A&B", 0.01), ("!A&B", 0.025)]
    pw = assemble._leakage("nokit_x", [{"when": "A", "power": 10e-12}], _units("1pW"))
    assert pw[1].get("value").as_float() == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("states, words", [
    ([], "no leakage state measured"),
    (None, "no leakage state measured"),
    ([{"when": "A", "power": 1e-12}, {"when": "A", "power": 2e-12}], "given twice"),
    ([{"when": "A", "power": -1e-12}], "not a positive"),
    ([{"power": 1e-12}], "without its when"),
])
def test_groups_refused(states, words):
    with pytest.raises(assemble.AssembleError, match=words):
        assemble._leakage("nokit_x", states, _units())


# the made-up cell with resistors in place of its capacitors: VPWR to VGND through R_SUPPLY, each input to VGND through its own resistor, Q a copy of D
R_SUPPLY, R_CLK, R_D = 1e12, 2e12, 0.5e12
SUBCKT = f""".subckt nokit_capcell CLK D Q VGND VNB VPB VPWR
r_s VPWR VGND {R_SUPPLY!r}
r_clk CLK VGND {R_CLK!r}
r_d D VGND {R_D!r}
e_q Q VGND D VGND 1
.ends
"""


def test_power_of_resistors_against_the_hand_calculation(tmp_path):
    whens = ["!CLK&D&Q", "CLK&!D&!Q", "CLK&D&Q", "CLK&!D&Q"]
    secs = [leakage.section(SPEC, whens[:3], ENV)]
    models = tmp_path / "empty_models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    text = deck(SPEC, CORNER, SUBCKT, PORTS, str(models), secs)
    r = session.run(text, tmp_path / "run", SPEC.name, {s.table: (s.shape, s.names) for s in secs})
    got = leakage.leakage_states(SPEC.name, secs[0], r.values["leakage"], ENV.vdd)
    v2 = ENV.vdd ** 2
    want = [v2 / R_SUPPLY + v2 / R_D, v2 / R_SUPPLY + v2 / R_CLK, v2 / R_SUPPLY + v2 / R_CLK + v2 / R_D]
    for g, w in zip(got, want):
        assert g["power"] == pytest.approx(w, rel=1e-3), (g, w)
    # Q follows D here, so a state that stores Q=1 and then lowers D cannot hold: the bench reports it
    bad = leakage.section(SPEC, whens[3:], ENV)
    r = session.run(deck(SPEC, CORNER, SUBCKT, PORTS, str(models), [bad]), tmp_path / "bad", SPEC.name,
                    {bad.table: (bad.shape, bad.names)})
    with pytest.raises(SimError, match="did not set the state"):
        leakage.leakage_states(SPEC.name, bad, r.values["leakage"], ENV.vdd)


@pytest.mark.parametrize("share, misses", [(0.98, 0), (1.02, 1)])
def test_sample_compares_leakage_within_the_settle_share(share, misses):
    from cusp.char import sample
    sec = _section(["CLK&!D&!Q"], [0])
    want = {"values": {"leakage": {(0, 0): _row(20e-12)}}}
    got = {"values": {"leakage": {(0, 0): _row(20e-12 * (1 + share * leakage.LEAK_SETTLE), mid=1.0, out=0.5)}}}
    assert len(sample.compare("nokit_x", [sec], got, want, 1.8)["misses"]) == misses
    assert len(sample.compare("nokit_x", [sec], want, got, 1.8)["misses"]) == misses
