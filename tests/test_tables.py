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


def _search(res, limited_ok=False, nstates=2):
    sec = SimpleNamespace(table="setup_rise", shape=(1, 1), names=B.SEARCH_NAMES,
                          meta={"relaxed": True, "slew_limited_ok": limited_ok, "nstates": nstates})
    return T.search_table("cellx", sec, {(0, 0): res})


GOOD = {"value": 5e-11, "have": 1, "win": 1, "bracket": 0, "errstate": 0, "slew": 0, "nolimit": 0, "relaxed": 2e-10,
        "span0": 1e-9, "steps": 9, "widen": 0, "searches": 1, "probes": 1}


def test_search_closed_gives_value_and_winner():
    got = _search(dict(GOOD))
    assert got["value"] == [[5e-11]] and got["win"] == [[1]] and got["searches"] == [1] and got["probes"] == [1]


@pytest.mark.parametrize("code,words", [(2, "side state 1: the high end"), (3, "side state 1: the bisection did not "
                                                                                "close"), (7, "unknown")])
def test_search_bracket_failures_are_simerror(code, words):
    with pytest.raises(SimError, match=words) as e:
        _search(dict(GOOD, bracket=code, errstate=1))
    assert "cellx" in str(e.value) and "setup_rise" in str(e.value) and "(0, 0)" in str(e.value)


def test_no_state_with_a_limit_is_simerror():
    with pytest.raises(SimError, match="no side state has a limit"):
        _search(dict(GOOD, have=0, nolimit=2, searches=2, probes=0))


def test_state_without_limit_is_counted():
    assert _search(dict(GOOD, nolimit=1, searches=2, probes=0))["no_limit"] == 1


def test_winner_just_past_the_states_fails():
    assert _search(dict(GOOD, win=1))["win"] == [[1]]
    with pytest.raises(SimError, match="not one of the 2 side states"):
        _search(dict(GOOD, win=2))
    with pytest.raises(SimError, match="not one of the 2 side states"):
        _search(dict(GOOD, win=0.5))


def test_searches_and_probes_must_make_up_the_states():
    with pytest.raises(SimError, match="1 searches and 0 single probes for 2"):
        _search(dict(GOOD, probes=0))
    with pytest.raises(SimError, match="0 searches"):
        _search(dict(GOOD, searches=0, probes=2))


def test_full_bisection_count_just_past_a_halving():
    # span 64 ps, resolution 1 ps: 6 halvings; 65 ps needs a 7th
    assert T.full_bisection_count(64e-12, 1e-11, relaxed=True) == 1 + 2 + 6
    assert T.full_bisection_count(65e-12, 1e-11, relaxed=False) == 2 + 7


def test_slew_limited_pulse_counted_only_where_the_table_takes_one():
    got = _search(dict(GOOD, value=4e-11, slew=1), limited_ok=True)
    assert got["value"] == [[4e-11]] and got["slew_limited"] == 1
    with pytest.raises(SimError, match="slew-limited"):
        _search(dict(GOOD, slew=1))


def test_relaxed_delay_not_positive_fails():
    with pytest.raises(SimError, match="relaxed delay"):
        _search(dict(GOOD, relaxed=0.0))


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


def _imm(res, nstates=2):
    sec = SimpleNamespace(table="noise_clk_low", shape=(1, 1), names=B.IMMUNITY_NAMES, meta={"nstates": nstates})
    return T.immunity_table("cellx", sec, {(0, 0): res}, 1.8)


K = 341                 # 341 x 1.8 V / 512 = 1.198828125 V
GOOD_IMM = {"k": K, "value": K * 1.8 / 512, "rail": 0, "bad": 0, "win": 1, "runs": 9, "widen": 2, "searches": 2,
            "probes": 0}
RAIL_IMM = {"k": 512, "value": 1.8, "rail": 1, "bad": 0, "win": 0, "runs": 2, "widen": 0, "searches": 1, "probes": 1}


def test_immunity_good_and_rail_points():
    assert _imm(dict(GOOD_IMM)) == {"value": [[K * 1.8 / 512]], "rail": [[False]], "win": [[1]], "widen": 2,
                                    "searches": 2, "probes": 0, "runs": 9}
    assert _imm(dict(RAIL_IMM))["value"] == [[1.8]] and _imm(dict(RAIL_IMM))["rail"] == [[True]]


@pytest.mark.parametrize("change, words", [
    (dict(GOOD_IMM, bad=1, value=0.0, k=0), "without a glitch"),
    (dict(GOOD_IMM, k=K + 0.5), "not a whole step"),
    (dict(GOOD_IMM, k=-1, value=-1.8 / 512), "not a whole step"),
    (dict(GOOD_IMM, k=513, value=1.8 * 513 / 512), "not a whole step"),
    (dict(RAIL_IMM, value=1.79), "is not k vdd / 512"),
    (dict(RAIL_IMM, rail=0), "rail = 0 with k = 512"),
    (dict(GOOD_IMM, rail=1), "rail = 1 with k = 341"),
    (dict(GOOD_IMM, value=(K + 1) * 1.8 / 512), "is not k vdd / 512"),
    (dict(GOOD_IMM, win=2), "not one of the 2 pin states"),
    (dict(GOOD_IMM, searches=1), "1 searches and 0 single probes for 2"),
])
def test_immunity_bad_points_are_simerror(change, words):
    with pytest.raises(SimError, match=words) as e:
        _imm(change)
    assert "noise_clk_low" in str(e.value) and "(0, 0)" in str(e.value)


def test_immunity_missing_figure_fails():
    res = dict(GOOD_IMM)
    del res["probes"]
    with pytest.raises(SimError, match="probes missing"):
        _imm(res)


def test_immunity_value_as_the_res_text_prints_it_passes():
    # ngspice's echo keeps 6 significant digits: 1.198828125 V arrives as 1.19883 V; the whole step k is written
    assert _imm(dict(GOOD_IMM, value=float(f"{K * 1.8 / 512:.6g}")))["value"] == [[K * 1.8 / 512]]
    with pytest.raises(SimError, match="is not k vdd / 512"):
        _imm(dict(GOOD_IMM, value=K * 1.8 / 512 + 0.5 * 1.8 / 512))
