"""Result processing of cusp.char.tables: worst side state, search brackets, missing and garbled RES."""
import math
from types import SimpleNamespace

import pytest

from cusp.char import benches as B
from cusp.char import tables as T
from cusp.errors import SimError


def test_worst_picks_greatest_in_both_orders():
    assert T.worst([1.0, 2.0]) == (2.0, 1)
    assert T.worst([2.0, 1.0]) == (2.0, 0)


def test_worst_over_states_per_point():
    a = [[1.0, 5.0]]
    b = [[2.0, 4.0]]
    val, win = T.worst_over_states([a, b])
    assert val == [[2.0, 5.0]] and win == [[1, 0]]


def _search(res, limited_ok=False):
    sec = SimpleNamespace(table="setup_rise_0", shape=(1, 1),
                          names=["value", "lo", "bracket", "relaxed", "span0", "steps", "widen"],
                          meta={"relaxed": True, "slew_limited_ok": limited_ok})
    return T.search_table("cellx", sec, {(0, 0): res})


GOOD = {"value": 5e-11, "lo": 4e-11, "bracket": 0, "relaxed": 2e-10, "span0": 1e-9, "steps": 9, "widen": 0}


def test_search_closed_gives_value():
    assert _search(dict(GOOD))["value"] == [[5e-11]]


@pytest.mark.parametrize("code,words", [(2, "high end"), (3, "step limit"), (7, "unknown")])
def test_search_bracket_failures_are_simerror(code, words):
    with pytest.raises(SimError, match=words) as e:
        _search(dict(GOOD, bracket=code))
    assert "cellx" in str(e.value) and "setup_rise_0" in str(e.value) and "(0, 0)" in str(e.value)


def test_low_end_passing_is_no_limit_in_that_state():
    got = _search(dict(GOOD, bracket=1))
    assert got["value"] == [[None]] and got["no_limit"] == 1


def test_largest_over_states_in_both_orders_and_skips_states_without_limit():
    a, b = [[1e-11, None]], [[2e-11, 3e-11]]
    assert T.largest_over_states("c", "t", [a, b]) == ([[2e-11, 3e-11]], [[1, 1]])
    assert T.largest_over_states("c", "t", [b, a]) == ([[2e-11, 3e-11]], [[0, 0]])
    with pytest.raises(SimError, match="no side state has a limit"):
        T.largest_over_states("c", "t", [[[None]], [[None]]])


def test_full_bisection_count_just_past_a_halving():
    # span 64 ps, resolution 1 ps: 6 halvings; 65 ps needs a 7th
    assert T.full_bisection_count(64e-12, 1e-11, relaxed=True) == 1 + 2 + 6
    assert T.full_bisection_count(65e-12, 1e-11, relaxed=False) == 2 + 7


def test_slew_limited_pulse_writes_the_narrowest_pulse():
    assert _search(dict(GOOD, bracket=1), limited_ok=True)["value"] == [[4e-11]]


def test_missing_and_garbled_res_fail():
    res = dict(GOOD)
    del res["relaxed"]
    with pytest.raises(SimError, match="relaxed missing"):
        _search(res)
    with pytest.raises(SimError, match="not a number"):
        _search(dict(GOOD, value=math.nan))
    sec = SimpleNamespace(table="t", shape=(1, 1), names=["value"], meta={})
    with pytest.raises(SimError, match="no RES lines"):
        T.search_table("cellx", sec, {})


def test_sweep_check_just_past_limit():
    sec = SimpleNamespace(table="clk2q_0", shape=(1, 1), names=["cell_rise", "qend"],
                          meta={"figures": ["cell_rise"], "checks": {"qend": ("max", 0.18)}})
    assert T.sweep_table("c", sec, {(0, 0): {"cell_rise": 2e-10, "qend": 0.18}})["cell_rise"] == [[2e-10]]
    with pytest.raises(SimError, match="qend"):
        T.sweep_table("c", sec, {(0, 0): {"cell_rise": 2e-10, "qend": 0.1800001}})


def test_lowest_over_states_in_both_orders():
    a, b = [[1.2, 0.9]], [[1.1, 1.0]]
    assert T.lowest_over_states([a, b]) == ([[1.1, 0.9]], [[1, 0]])
    assert T.lowest_over_states([b, a]) == ([[1.1, 0.9]], [[0, 1]])


def _imm(res):
    sec = SimpleNamespace(table="noise_clk_low_0", shape=(1, 1), names=B.IMMUNITY_NAMES, meta={})
    return T.immunity_table("cellx", sec, {(0, 0): res}, 1.8)


K = 341                 # 341 x 1.8 V / 512 = 1.198828125 V
GOOD_IMM = {"value": K * 1.8 / 512, "rail": 0, "bad": 0, "steps": 5, "widen": 2, "klo": K, "khi": K + 1}
RAIL_IMM = {"value": 1.8, "rail": 1, "bad": 0, "steps": 0, "widen": 0, "klo": 512, "khi": 512}


def test_immunity_good_and_rail_points():
    assert _imm(dict(GOOD_IMM)) == {"value": [[K * 1.8 / 512]], "rail": [[False]], "widen": 2}
    assert _imm(dict(RAIL_IMM)) == {"value": [[1.8]], "rail": [[True]], "widen": 0}


@pytest.mark.parametrize("change, words", [
    (dict(GOOD_IMM, bad=1, value=0.0, klo=0, khi=1), "without a glitch"),
    (dict(GOOD_IMM, khi=K + 2), "bracket ended at k 341..343, not one step"),
    (dict(GOOD_IMM, klo=K + 1, khi=K), "bracket ended"),
    (dict(GOOD_IMM, klo=-1, khi=0, value=-1.8 / 512), "bracket ended"),
    (dict(GOOD_IMM, klo=512, khi=513, value=1.8), "bracket ended"),
    (dict(RAIL_IMM, value=1.79), "rail point with value 1.79 V"),
    (dict(RAIL_IMM, klo=511), "rail point"),
    (dict(GOOD_IMM, value=(K + 1) * 1.8 / 512), "is not the passing end 1.19883 V"),
    (dict(GOOD_IMM, value=1.2), "is not the passing end"),
])
def test_immunity_bad_points_are_simerror(change, words):
    with pytest.raises(SimError, match=words) as e:
        _imm(change)
    assert "noise_clk_low_0" in str(e.value) and "(0, 0)" in str(e.value)


def test_immunity_missing_figure_fails():
    res = dict(GOOD_IMM)
    del res["khi"]
    with pytest.raises(SimError, match="khi missing"):
        _imm(res)


def test_immunity_value_as_the_res_text_prints_it_passes():
    # ngspice's echo keeps 6 significant digits: 1.198828125 V arrives as 1.19883 V; the passing end is written
    assert _imm(dict(GOOD_IMM, value=float(f"{K * 1.8 / 512:.6g}")))["value"] == [[K * 1.8 / 512]]
    with pytest.raises(SimError, match="not the passing end"):
        _imm(dict(GOOD_IMM, value=K * 1.8 / 512 + 0.5 * 1.8 / 512))
