"""The width grid's refinement (refine.sp) in ngspice with made-up pin states: each state's run is a control line
`ok = k <= LIMIT(w)` in place of a transient, so the limit of every state is known exactly at every width, and
the replay of tables.refine_table must agree with what the deck decided."""
import math
import subprocess

import pytest

from cusp.char import benches as B
from cusp.char.tables import refine_table
from cusp.errors import SimError
from cusp.spice import session

VDD = 1.8
STEP = VDD / B.NOISE_KFULL          # V: one bisection step, 3.52 mV
LOADS = [1e-15, 5e-15, 50e-15]       # F


def limit_expr(pieces: list[tuple[float, int]]) -> str:
    """A step function of w: k limit pieces[n][1] from pieces[n][0] (s) on, the first from 0."""
    terms = [f"{pieces[0][1]}"]
    for (_, k0), (w1, k1) in zip(pieces, pieces[1:]):
        terms.append(f"({k1 - k0}) * (w ge {w1!r})")
    return " + ".join(terms)


def _run(tmp_path, widths, limits, spread=0, name="run"):
    """limits: per state a control-language expression of w (and c) giving its highest passing k."""
    bodies = [[f"let lim = {lim}", "let ok = k le lim"] for lim in limits]
    text = B.refine_text("made-up states", bodies, widths, LOADS, "ref", "0.5", "1e-11", "grid", "spread_x", "none")
    # the grid table: each point's lowest k over the states and the first state that holds it
    kv = [f"let grid_kv = vector({2 * len(widths)}) * 0", f"let grid_kw = vector({2 * len(widths)}) * 0"]
    for i, w in enumerate(widths):
        for j, c in enumerate((LOADS[0], LOADS[-1])):
            ks = [min(B.NOISE_KFULL, _eval(lim, w, c)) for lim in limits]
            kv += [f"let grid_kv[{2 * i + j}] = {min(ks)}", f"let grid_kw[{2 * i + j}] = {ks.index(min(ks))}"]
    deck = "\n".join(["* refinement with made-up pin states", "v1 a 0 0", "cload a 0 1p", ".control",
                      f"let vdd = {VDD!r}", "let lim = 0", "let ok = 0", f"let spread_x = {spread}"] + kv
                     + [text, 'echo "MARK end"', "rusage time", 'echo "DONE"', "quit", ".endc", ".end"]) + "\n"
    sec = B.Section("ref", "refine", text, B.REFINE_NAMES, (B.refine_rows(len(widths)), len(LOADS)),
                    dict(index_1=widths, loads=LOADS, open_rows=True))
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    r = session.parse(p.stdout + p.stderr, "made-up", {"ref": (sec.shape, sec.names, session.OPEN)}, p.returncode,
                      0.0, 1.0, 0.0, folder / "log")
    return sec, r.values["ref"]


def _base(widths, limits):
    out = []
    for w in widths:
        ks = [min(B.NOISE_KFULL, _eval(lim, w)) for lim in limits]
        out.append((min(ks), min(ks)))
    return out


def _eval(lim: str, w: float, c: float = 0.0) -> int:
    return int(eval(lim.replace(" ge ", " >= ").replace(" gt ", " > ").replace(" lt ", " < "), {}, {"w": w, "c": c}))


def _replay(sec, got, widths, limits, inner=False):
    return refine_table("made-up", sec, got, VDD, _base(widths, limits), inner, len(limits))


def test_miss_just_past_10_mV_adds_the_midpoint(tmp_path):
    widths = [1e-9, 2e-9]
    wm = math.sqrt(2) * 1e-9
    lim = limit_expr([(0, 300), (1.3e-9, 293), (1.6e-9, 290)])      # chord 295.858 at wm, direct 293
    sec, got = _run(tmp_path, widths, [lim])
    assert got[(0, 0)]["k"] == 293 and got[(0, 0)]["added"] == 1
    rep = _replay(sec, got, widths, [lim])
    assert rep["rows"][0]["miss_v"] == pytest.approx((295.85786 - 293) * STEP, abs=1e-6) and rep["rows"][0]["added"]
    assert rep["rows"][0]["miss_v"] > B.REFINE_TOL > rep["rows"][0]["miss_v"] - 0.1e-3
    first = rep["rows"][0]
    assert first["width"] == pytest.approx(wm, rel=1e-12) and rep["added"][first["width"]]["values"] == [293 * STEP] * 2


def test_miss_just_under_10_mV_adds_nothing(tmp_path):
    widths = [1e-9, 2e-9]
    lim = limit_expr([(0, 300), (1.3e-9, 291), (1.6e-9, 285)])      # chord 293.787 at wm, direct 291: 9.80 mV
    sec, got = _run(tmp_path, widths, [lim])
    rep = _replay(sec, got, widths, [lim])
    assert B.REFINE_TOL - 0.3e-3 < rep["rows"][0]["miss_v"] < B.REFINE_TOL
    assert not rep["added"] and len(rep["rows"]) == 1 and got[(0, 0)]["added"] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_state_is_used_in_both_orders(tmp_path, order):
    # state a: 400 everywhere; state b: 400 at the grid widths, 250 at the midpoint; the wider end's winner (a, the
    # first state on a tie) goes first, so b is found only by its run at a's limit
    widths = [1e-9, 2e-9]
    a = "400"
    b = limit_expr([(0, 400), (1.3e-9, 250), (1.6e-9, 400)])
    limits = [[a, b][n] for n in order]
    sec, got = _run(tmp_path, widths, limits, name=f"o{order[0]}")
    rep = _replay(sec, got, widths, limits)
    assert got[(0, 0)]["k"] == 250 and got[(0, 0)]["win"] == order.index(1)
    assert rep["rows"][0]["added"] and rep["added"][rep["rows"][0]["width"]]["win"] == [order.index(1)] * 2


def test_straight_limit_adds_nothing(tmp_path):
    widths = [0.02e-9 * 2 ** n for n in range(6)]
    lim = "300"
    sec, got = _run(tmp_path, widths, [lim, "320"])
    rep = _replay(sec, got, widths, [lim, "320"])
    assert not rep["added"] and len(rep["rows"]) == len(widths) - 1
    assert all(r["miss_v"] == 0 for r in rep["rows"])


def test_rail_at_every_width_adds_nothing_and_ends(tmp_path):
    widths = [0.02e-9 * 2 ** n for n in range(6)]
    sec, got = _run(tmp_path, widths, ["600", "700"])
    rep = _replay(sec, got, widths, ["600", "700"])
    assert not rep["added"] and len(rep["rows"]) == len(widths) - 1
    assert all(got[(p, 0)]["rail"] == 1 and got[(p, 0)]["runs"] == 4 for p in range(len(widths) - 1))


def test_depth_limit_reached_reports_the_remaining_miss(tmp_path):
    # a drop of 40 steps just above the wider end: every level's midpoint misses its chord
    widths = [1e-9, 2e-9]
    lim = limit_expr([(0, 400), (1.95e-9, 360)])
    sec, got = _run(tmp_path, widths, [lim])
    rep = _replay(sec, got, widths, [lim])
    levels = [r["level"] for r in rep["rows"]]
    assert max(levels) == B.REFINE_DEPTH and len(rep["rows"]) == 1 + 2 + 2
    deep = [r for r in rep["rows"] if r["depth_limit"]]
    assert len(deep) == 1 and deep[0]["miss_v"] > B.REFINE_TOL and deep[0]["level"] == B.REFINE_DEPTH


def test_inner_loads_of_an_added_width(tmp_path):
    widths = [1e-9, 2e-9]
    lim = limit_expr([(0, 300), (1.3e-9, 293), (1.6e-9, 290)]) + " - (c gt 2e-15) * (c lt 20e-15) * 7"
    sec, got = _run(tmp_path, widths, [lim], spread=1)
    assert got[(0, 1)]["k"] == 286
    rep = refine_table("made-up", sec, got, VDD, [(300, 300), (290, 290)], True, 1)
    assert rep["added"][rep["rows"][0]["width"]]["values"] == [293 * STEP, 286 * STEP, 293 * STEP]
    with pytest.raises(SimError, match="inner load"):
        refine_table("made-up", sec, got, VDD, [(300, 300), (290, 290)], False, 1)


def test_replay_refuses_a_decision_against_the_rule(tmp_path):
    widths = [1e-9, 2e-9]
    lim = limit_expr([(0, 300), (1.3e-9, 293), (1.6e-9, 290)])
    sec, got = _run(tmp_path, widths, [lim])
    got[(0, 0)]["added"] = 0.0
    with pytest.raises(SimError, match="added"):
        _replay(sec, got, widths, [lim])


def test_replay_refuses_a_missing_probe_point(tmp_path):
    widths = [1e-9, 2e-9]
    lim = limit_expr([(0, 300), (1.3e-9, 293), (1.6e-9, 290)])
    sec, got = _run(tmp_path, widths, [lim])
    del got[(1, 2)]
    with pytest.raises(SimError, match="no RES lines"):
        _replay(sec, got, widths, [lim])
