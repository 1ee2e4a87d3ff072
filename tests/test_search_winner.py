"""The constraint searches' winner first (search.sp) in ngspice with made-up side states: each state's run is a
control line `ok = x >= LIMIT(s1, s2)` in place of a transient, so every state's limit is known exactly at every
point, and the table must be the largest over the states within one resolution step, whichever state goes first."""
import subprocess

import pytest

from cusp.char import benches as B
from cusp.char.tables import search_table
from cusp.errors import SimError
from cusp.spice import session

IDX1 = [0.01e-9, 0.5e-9, 1.5e-9]      # s
IDX2 = [0.01e-9, 0.5e-9]              # s
LO, HI = "-0.5e-9", "1.0e-9"          # s: the full range
COUNT = "let nrel = nrel + 1"


def _run(tmp_path, limits, name="run", relaxed=(), slew_ok=False, relaxed_each=False):
    """limits: per state a control-language expression of s1 and s2 (s) giving its smallest passing x; relaxed: the
    states that take a relaxed probe (counted in nrel)."""
    pieces = [dict(about=f"made-up state {n}", body=[f"let lim = {lim}", "let ok = x ge lim"],
                   relaxed=[COUNT, "let drel = 1e-10"] if n in relaxed else None, relaxed_x="hif + 0.5e-9",
                   state=f"s{n}") for n, lim in enumerate(limits)]
    common = dict(var1="related_pin_transition", var2="constrained_pin_transition", index_1=IDX1, index_2=IDX2,
                  lo=LO, hi=HI, kit=[0.0] * (len(IDX1) * len(IDX2)), kit_given=False, cload=1e-15, rel="0.5",
                  scale="1e-11", swing=0.6, relaxed_each=relaxed_each, slew_ok=slew_ok)
    text = B.search_text("srch", "made-up", pieces, common)
    deck = "\n".join(["* search with made-up side states", "v1 a 0 0", "cload a 0 1p", ".control", "let lim = 0",
                      "let nrel = 0", text, 'echo "NREL $&nrel"', 'echo "MARK end"', "rusage time", 'echo "DONE"',
                      "quit", ".endc", ".end"]) + "\n"
    sec = B.Section("srch", "search", text, B.SEARCH_NAMES, (len(IDX1), len(IDX2)),
                    dict(nstates=len(limits), relaxed=bool(relaxed), slew_limited_ok=slew_ok))
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    r = session.parse(p.stdout + p.stderr, "made-up", {"srch": (sec.shape, sec.names)}, p.returncode, 0.0, 1.0, 0.0,
                      folder / "log")
    nrel = [float(ln.split()[1]) for ln in (p.stdout + p.stderr).splitlines() if ln.startswith("NREL")]
    return sec, r.values["srch"], nrel[0]


def _lim(expr, s1, s2):
    return eval(expr.replace(" gt ", " > "), {}, {"s1": s1, "s2": s2})


def _check_largest(sec, got, limits):
    t = search_table("made-up", sec, got)
    for i, s1 in enumerate(IDX1):
        for j, s2 in enumerate(IDX2):
            want = max(_lim(e, s1, s2) for e in limits)
            v = t["value"][i][j]
            res = max(B.RES_ABS, B.RES_REL * abs(v))
            assert want <= v <= want + res * (1 + 1e-6), (i, j, v, want)
            assert _lim(limits[t["win"][i][j]], s1, s2) == want
    return t


# a rises with the related pin's slew; b sits 40 ps above a from 0.5 ns on
A = "0.1e-9 + 0.1 * s1"
B_ABOVE = "0.1e-9 + 0.1 * s1 + 40e-12 * (s1 gt 0.2e-9)"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_winner_first_then_another_state_larger_in_both_orders(tmp_path, order):
    limits = [[A, B_ABOVE][n] for n in order]
    sec, got, _ = _run(tmp_path, limits, name=f"o{order[0]}")
    t = _check_largest(sec, got, limits)
    above = order.index(1)
    assert t["win"][1] == [above, above] and t["win"][2] == [above, above]
    # the state that holds the largest goes first from then on; the other passes its single probe
    assert got[(2, 1)]["searches"] == 1 and got[(2, 1)]["probes"] == 1


def test_a_state_failing_at_the_winners_value_is_searched_above_it(tmp_path):
    limits = [A, B_ABOVE]
    sec, got, _ = _run(tmp_path, limits)
    # row 1: state 0 (the winner of row 0, equal there) goes first; state 1 fails at its value and is searched above
    assert got[(1, 0)]["win"] == 1 and got[(1, 0)]["searches"] == 2 and got[(1, 0)]["probes"] == 0
    _check_largest(sec, got, limits)


def test_equal_states_keep_the_first_and_probe_the_others_once(tmp_path):
    limits = [A, A, A]
    sec, got, _ = _run(tmp_path, limits)
    t = _check_largest(sec, got, limits)
    assert all(w == 0 for row in t["win"] for w in row)
    assert sum(t["searches"]) == 6 and sum(t["probes"]) == 12


def test_a_state_larger_at_the_first_point(tmp_path):
    limits = ["0.1e-9", "0.3e-9"]
    sec, got, _ = _run(tmp_path, limits)
    t = _check_largest(sec, got, limits)
    assert got[(0, 0)]["win"] == 1 and got[(0, 0)]["searches"] == 2
    assert got[(0, 1)]["searches"] == 1 and got[(1, 0)]["searches"] == 1 and t["win"][2] == [1, 1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_state_without_a_limit_in_both_orders(tmp_path, order):
    # the state below the full range's low end passes everywhere: no limit there
    limits = [["-0.9e-9", A][n] for n in order]
    sec, got, _ = _run(tmp_path, limits, name=f"n{order[0]}")
    t = _check_largest(sec, got, limits)
    assert t["win"][0][0] == order.index(1)
    # searched first at (0, 0) only where it goes first
    assert t["no_limit"] == (1 if order == (0, 1) else 0)


def test_no_state_with_a_limit_is_an_error(tmp_path):
    sec, got, _ = _run(tmp_path, ["-0.9e-9", "-0.8e-9"])
    with pytest.raises(SimError, match="no side state has a limit"):
        search_table("made-up", sec, got)


def test_slew_limited_states_give_the_low_end(tmp_path):
    sec, got, _ = _run(tmp_path, ["-0.9e-9", "-0.8e-9"], slew_ok=True)
    t = search_table("made-up", sec, got)
    assert t["value"][0][0] == pytest.approx(-0.5e-9) and t["slew_limited"] == 6 and t["no_limit"] == 0


def test_high_end_failing_in_a_losing_state_is_an_error(tmp_path):
    sec, got, _ = _run(tmp_path, [A, "2e-9"])
    assert got[(0, 0)]["bracket"] == 2 and got[(0, 0)]["errstate"] == 1
    with pytest.raises(SimError, match="side state 1: the high end"):
        search_table("made-up", sec, got)


def test_relaxed_probe_once_a_row_per_state_that_takes_one(tmp_path):
    # states 0 and 2 take a relaxed probe: one each a row, probed or searched
    _, got, nrel = _run(tmp_path, [A, B_ABOVE, A], relaxed=(0, 2))
    assert nrel == 2 * len(IDX1) and got[(1, 1)]["relaxed"] == pytest.approx(1e-10)
    _, _, nrel = _run(tmp_path, [A, B_ABOVE, A], name="each", relaxed=(0, 2), relaxed_each=True)
    assert nrel == 2 * len(IDX1) * len(IDX2)


def test_counts_that_do_not_make_up_the_states_are_refused(tmp_path):
    sec, got, _ = _run(tmp_path, [A, B_ABOVE])
    got[(1, 1)]["probes"] = 5.0
    with pytest.raises(SimError, match="single probes"):
        search_table("made-up", sec, got)
