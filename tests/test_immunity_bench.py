"""The immunity bisection on a made-up cell whose monitored node is the noisy pin itself: the glitch fails
once its peak crosses 50% of vdd, so the written height is within one step (vdd / 512) under vdd / 2."""
import pytest

from cusp.char import benches as B
from cusp.errors import SimError
from cusp.spice import session

from fakecell import SPEC, fake_deck

ENV = B.Env(vdd=1.8)
STEP = 1.8 / B.NOISE_KFULL


def _run(tmp_path, sense, nodes, prep=None):
    prep = prep or ["let order_bad = 0", "alter @v_d[pwl] = [ 0 0 1 0 ]"]
    sec = B.immunity("made-up", "clk", sense, nodes, [dict(prep=prep, start=None, pre=[])], "0.2e-9", "0.3e-9",
                     [0.1e-9], [1e-15], ENV, "imm", "0.25", "20e-12")
    r = session.run(fake_deck(tmp_path, [sec]), tmp_path / "run", SPEC.name, {sec.table: (sec.shape, sec.names)})
    return r.values["imm"][(0, 0)]


@pytest.mark.parametrize("sense", ["low", "high"])
def test_limit_just_under_the_50pct_crossing_in_both_senses(tmp_path, sense):
    got = _run(tmp_path, sense, ["v(clk)"])
    assert got["rail"] == 0 and got["bad"] == 0
    assert 0.9 - STEP - 1e-6 <= got["value"] < 0.9      # RES text keeps 6 significant digits
    assert got["k"] == 255                              # 256 steps is 0.9 V, which crosses 50%
    assert got["runs"] == 2 + B.NOISE_STEPS and got["widen"] == 0     # both ends, then 9 halvings to one step


def test_a_node_that_does_not_react_is_rail(tmp_path):
    got = _run(tmp_path, "low", ["v(q)"])
    assert got["rail"] == 1 and got["value"] == pytest.approx(1.8) and got["k"] == B.NOISE_KFULL
    assert got["runs"] == 1                             # the rail-high end passes: nothing to bisect


def test_a_node_off_its_rail_when_the_glitch_starts_is_an_error(tmp_path):
    # v(d) held at 0.17 V from time 0: within 10% of its rail, but 0.17 V from it at the glitch's start
    prep = ["let order_bad = 0", "alter @v_d[pwl] = [ 0 0.17 1 0.17 ]"]
    with pytest.raises(SimError, match="the set-up has not settled when the glitch starts"):
        _run(tmp_path, "low", ["v(d)"], prep)


def test_a_node_already_failing_without_glitch_is_bad(tmp_path):
    # v(clk) idles low, so in noise_immunity_high (pin idle high) the monitored v(q) held low by a resistor is
    # fine; a node at its rail when the glitch starts (0.2 ns) that moves to half supply after it is not within
    # 10% of a rail: bad
    prep = ["let order_bad = 0", "alter @v_d[pwl] = [ 0 0 0.25e-9 0 0.3e-9 0.9 1 0.9 ]"]
    got = _run(tmp_path, "high", ["v(d)"], prep)
    assert got["bad"] == 1 and got["runs"] == 2           # the rail-high end, then the glitch-free end


@pytest.mark.parametrize("level, ok", [(0.17, True), (0.19, False), (1.63, True), (1.61, False)])
def test_settle_rule_just_inside_and_just_past_10pct_of_a_rail(tmp_path, level, ok):
    # v(d) at its rail when the glitch starts (0.2 ns), then held at a level: within 10% of its rail (0.18 V,
    # 1.62 V) it passes every height (rail), past it the glitch-free run already fails (bad)
    rail = 0 if level < 0.9 else 1.8
    prep = ["let order_bad = 0", f"alter @v_d[pwl] = [ 0 {rail} 0.25e-9 {rail} 0.3e-9 {level} 1 {level} ]"]
    got = _run(tmp_path, "low", ["v(d)"], prep)
    assert (got["rail"], got["bad"]) == ((1, 0) if ok else (0, 1))
