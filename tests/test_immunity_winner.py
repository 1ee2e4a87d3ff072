"""The immunity tables' winner first (immunity.sp) in ngspice with made-up pin states: each state's run is a control
line `ok = k <= LIMIT(w, c)` in place of a transient, so every state's limit is known exactly at every point, and the
table must be the lowest over the states whichever state goes first."""
import subprocess

import pytest

from cusp.char import benches as B
from cusp.char.tables import immunity_table
from cusp.errors import SimError
from cusp.spice import session

VDD = 1.8
KFULL = B.NOISE_KFULL
WIDTHS = [0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9]       # s
LOADS = [1e-15, 50e-15]                          # F


def _run(tmp_path, limits, name="run", widths=WIDTHS, loads=LOADS):
    """limits: per state a control-language expression of w and c giving its highest passing k (above KFULL: rail;
    below 0: the glitch-free run fails)."""
    bodies = [[f"let lim = {lim}", "let ok = k le lim"] for lim in limits]
    text = B.immunity_text("made-up states", bodies, widths, loads, "imm", "0.5", "1e-11", "low", "made-up",
                           "k above the state's limit", "none", "input_noise_width",
                           [f"s{n}" for n in range(len(limits))], spread="spread_x", reset_spread=True)
    deck = "\n".join(["* immunity with made-up pin states", "v1 a 0 0", "cload a 0 1p", ".control",
                      f"let vdd = {VDD!r}", "let lim = 0", "let ok = 0", text, 'echo "SPREAD $&spread_x"',
                      'echo "MARK end"', "rusage time", 'echo "DONE"', "quit", ".endc", ".end"]) + "\n"
    sec = B.Section("imm", "immunity", text, B.IMMUNITY_NAMES, (len(widths), len(loads)),
                    dict(index_1=widths, index_2=loads, nstates=len(limits)))
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    r = session.parse(p.stdout + p.stderr, "made-up", {"imm": (sec.shape, sec.names)}, p.returncode, 0.0, 1.0, 0.0,
                      folder / "log")
    spread = [ln.split()[1] for ln in (p.stdout + p.stderr).splitlines() if ln.startswith("SPREAD")]
    return sec, r.values["imm"], float(spread[0])


def _lim(expr: str, w: float, c: float) -> int:
    return int(eval(expr.replace(" ge ", " >= ").replace(" gt ", " > "), {}, {"w": w, "c": c}))


def _lowest(limits, w, c):
    ks = [min(KFULL, _lim(e, w, c)) for e in limits]
    return min(ks), ks.index(min(ks))


def _check_lowest(sec, got, limits):
    t = immunity_table("made-up", sec, got, VDD)
    for i, w in enumerate(WIDTHS):
        for j, c in enumerate(LOADS):
            k, _ = _lowest(limits, w, c)
            assert t["value"][i][j] == pytest.approx(k * VDD / KFULL, abs=1e-9), (i, j)
            assert min(KFULL, _lim(limits[t["win"][i][j]], w, c)) == k
    return t


# a falls with width, b sits 20 steps under a from 0.4 ns on
A = "400 - 50 * (w gt 0.15e-9) - 50 * (w gt 0.3e-9)"
B_LOWER = "400 - 50 * (w gt 0.15e-9) - 70 * (w gt 0.3e-9)"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_winner_first_then_another_state_lower_in_both_orders(tmp_path, order):
    limits = [[A, B_LOWER][n] for n in order]
    sec, got, _ = _run(tmp_path, limits, name=f"o{order[0]}")
    t = _check_lowest(sec, got, limits)
    lower = order.index(1)
    assert t["win"][2] == [lower, lower] and t["win"][3] == [lower, lower]
    # from then on the lower state is bisected first and the other passes its single probe
    assert got[(3, 0)]["searches"] == 1 and got[(3, 0)]["probes"] == 1 and got[(3, 0)]["win"] == lower


def test_a_state_failing_at_the_winners_height_is_searched_below_it(tmp_path):
    limits = [A, B_LOWER]
    sec, got, _ = _run(tmp_path, limits)
    # at 0.4 ns state 0 (the winner at 0.2 ns, equal there) goes first and finds 300; state 1 fails at 300, is
    # bisected below it and finds 280
    assert got[(2, 0)]["k"] == 280 and got[(2, 0)]["win"] == 1
    assert got[(2, 0)]["searches"] == 2 and got[(2, 0)]["probes"] == 0


def test_equal_states_keep_the_first_and_probe_the_others_once(tmp_path):
    limits = [A, A, A]
    sec, got, _ = _run(tmp_path, limits)
    t = _check_lowest(sec, got, limits)
    assert all(w == 0 for row in t["win"] for w in row)
    assert t["searches"] == len(WIDTHS) * len(LOADS) and t["probes"] == 2 * len(WIDTHS) * len(LOADS)


def test_a_state_failing_at_the_first_point(tmp_path):
    # state 1 is lower than state 0 at the very first point, where state 0 goes first
    limits = ["300", "120"]
    sec, got, _ = _run(tmp_path, limits)
    t = _check_lowest(sec, got, limits)
    assert got[(0, 0)]["win"] == 1 and got[(0, 0)]["searches"] == 2
    # the next load and every wider width start from state 1
    assert got[(0, 1)]["searches"] == 1 and got[(1, 0)]["searches"] == 1 and t["win"][3] == [1, 1]


def test_rail_in_every_state_and_rail_in_one(tmp_path):
    sec, got, _ = _run(tmp_path, ["600", "700"], name="both")
    t = immunity_table("made-up", sec, got, VDD)
    assert all(r for row in t["rail"] for r in row) and t["value"][0][0] == VDD
    sec, got, _ = _run(tmp_path, ["600", "500"], name="one")
    t = _check_lowest(sec, got, ["600", "500"])
    assert not any(r for row in t["rail"] for r in row) and t["win"][0][0] == 1


def test_load_spread_sets_the_spread_variable_on_the_lowest(tmp_path):
    # the states differ across loads in opposite ways: the lowest is 300 at both loads, so no spread
    limits = ["300 + 20 * (c gt 10e-15)", "320 - 20 * (c gt 10e-15)"]
    _, got, spread = _run(tmp_path, limits, name="flat")
    assert spread == 0 and {got[(i, j)]["k"] for i in range(4) for j in range(2)} == {300}
    _, got, spread = _run(tmp_path, ["300 - 2 * (c gt 10e-15)"], name="spread")
    assert spread == 1


def test_glitch_free_failure_in_a_losing_state_is_an_error(tmp_path):
    sec, got, _ = _run(tmp_path, ["300", "-1"])
    assert got[(0, 0)]["bad"] == 1
    with pytest.raises(SimError, match="without a glitch"):
        immunity_table("made-up", sec, got, VDD)


def test_counts_that_do_not_make_up_the_states_are_refused(tmp_path):
    sec, got, _ = _run(tmp_path, [A, B_LOWER])
    got[(1, 1)]["probes"] = 0.0
    with pytest.raises(SimError, match="single probes"):
        immunity_table("made-up", sec, got, VDD)
    got[(1, 1)]["probes"] = 1.0
    got[(1, 1)]["win"] = 2.0
    with pytest.raises(SimError, match="not one of the 2 pin states"):
        immunity_table("made-up", sec, got, VDD)
