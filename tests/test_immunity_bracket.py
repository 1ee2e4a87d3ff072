"""The immunity bracket in whole steps k (h = k vdd / 512) on the made-up cell of fakecell.py, with Q tied to CLK
through its 1 kOhm resistor: Q is then an R-C low-pass of the glitch (C the load), so the limit falls as the
width grows and each width's seeded bracket has to move."""
import pytest

from cusp.char import benches as B
from cusp.char.deckplan import deck
from cusp.char.tables import immunity_table
from cusp.errors import SimError
from cusp.spice import session

from fakecell import CORNER, PORTS, SPEC, SUBCKT

ENV = B.Env(vdd=1.8)
RC_SUBCKT = SUBCKT.replace("r_q Q VGND 1k", "r_q CLK Q 1k")
LOADS = [0.5e-12, 0.25e-12]          # F: R C = 0.5 ns and 0.25 ns
PREP = ["let order_bad = 0", "alter @v_d[pwl] = [ 0 0 1 0 ]"]


def _run(tmp_path, sections, subckt=RC_SUBCKT, name="run"):
    assert "r_q CLK Q 1k" in RC_SUBCKT
    models = tmp_path / "empty_models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    text = deck(SPEC, CORNER, subckt, PORTS, str(models), sections)
    return session.run(text, tmp_path / name, SPEC.name, {s.table: (s.shape, s.names) for s in sections})


def _imm(widths, loads=LOADS, sense="low", nodes=("v(q)",), prep=PREP, table="imm", **kw):
    return B.immunity("R-C of CLK", "clk", sense, list(nodes), [dict(prep=prep, start=None, pre=[])], "0.2e-9", "3e-9",
                      widths, loads, ENV, table, "0.25", "20e-12", **kw)


def _grid(tmp_path, widths, name):
    sec = _imm(widths)
    return sec, _run(tmp_path, [sec], name=name).values["imm"]


def _alone(tmp_path, width, name):
    """One width over the full range [0, 512], per load."""
    return [_grid(tmp_path, [width], name)[1][(0, j)] for j in range(len(LOADS))]


def _closed(got):
    """The bisection closed below the rail: k passed and k + 1 failed."""
    return got["rail"] == 0 and got["bad"] == 0 and 0 <= got["k"] < B.NOISE_KFULL


@pytest.mark.parametrize("widths", [[0.5e-9, 2e-9], [2e-9, 0.5e-9]])
def test_seeded_bracket_widens_to_the_limit_in_both_directions(tmp_path, widths):
    # 0.5 ns: k 501 and 371; 2 ns: k 308 and 280: far outside a bracket of 32 steps seeded from the other
    _, got = _grid(tmp_path, widths, "grid")
    first, second = _alone(tmp_path, widths[0], "first"), _alone(tmp_path, widths[1], "second")
    for j in range(len(LOADS)):
        assert got[(0, j)] == first[j] and first[j]["runs"] == 2 + B.NOISE_STEPS and first[j]["widen"] == 0
        assert _closed(got[(1, j)]) and got[(1, j)]["widen"] > 0
        assert got[(1, j)]["value"] == second[j]["value"] and got[(1, j)]["k"] == second[j]["k"]
        assert abs(got[(1, j)]["k"] - got[(0, j)]["k"]) > B.NOISE_KSPAN
    assert first[0]["k"] != first[1]["k"]               # the loads are seeded each from their own


def test_span_is_twice_the_last_drop(tmp_path):
    # 0.5 -> 1 ns drops k 501 -> 371 (130); at 2 ns the bracket 373 - 260 = 113 holds the limit 308
    # without widening, where one of 32 steps (341) would not
    _, got = _grid(tmp_path, [0.5e-9, 1e-9, 2e-9], "grid")
    assert got[(0, 0)]["k"] - got[(1, 0)]["k"] > B.NOISE_KSPAN
    assert got[(2, 0)]["k"] < got[(1, 0)]["k"] + B.NOISE_KUP - B.NOISE_KSPAN
    assert got[(2, 0)]["widen"] == 0 and _closed(got[(2, 0)])
    alone = _alone(tmp_path, 2e-9, "alone")[0]
    assert got[(2, 0)]["value"] == alone["value"] and got[(2, 0)]["k"] == alone["k"]


def test_rail_pass_then_a_seeded_width_below_it(tmp_path):
    sec, got = _grid(tmp_path, [0.1e-9, 2e-9], "grid")
    for j in range(len(LOADS)):
        assert got[(0, j)]["rail"] == 1 and got[(0, j)]["value"] == pytest.approx(1.8)
        # the rail-high end alone ran: no halvings
        assert got[(0, j)]["k"] == B.NOISE_KFULL and got[(0, j)]["runs"] == 1 and got[(0, j)]["widen"] == 0
        assert _closed(got[(1, j)]) and got[(1, j)]["widen"] > 0
    alone = _alone(tmp_path, 2e-9, "alone")
    assert [got[(1, j)]["k"] for j in range(2)] == [a["k"] for a in alone]


def test_real_run_passes_immunity_table(tmp_path):
    sec, got = _grid(tmp_path, [0.1e-9, 0.5e-9, 2e-9], "grid")
    t = immunity_table(SPEC.name, sec, got, ENV.vdd)
    assert t["rail"][0] == [True, True] and t["rail"][2] == [False, False]
    assert t["widen"] == sum(got[(i, j)]["widen"] for i in range(3) for j in range(2)) > 0
    assert t["value"][2][0] == pytest.approx(got[(2, 0)]["k"] * 1.8 / 512, abs=1e-5)
    assert t["runs"] == sum(got[(i, j)]["runs"] for i in range(3) for j in range(2))
    assert t["win"] == [[0, 0]] * 3 and t["searches"] == 6 and t["probes"] == 0


def test_two_pin_states_write_the_lowest_and_seed_from_the_winner(tmp_path):
    # state 1 is judged on CLK itself, state 0 on Q (R-C of CLK, which lowers the glitch's peak), so state 1's
    # limit is lower at every point; state 0 is bisected first at the first point only
    states = [dict(prep=PREP, start=None, pre=[]), dict(prep=PREP, start=None, pre=[], nodes=["v(clk)"])]
    widths = [0.5e-9, 2e-9]

    def sec(sts, table):
        return B.immunity("R-C of CLK", "clk", "low", ["v(q)"], sts, "2e-9", "3e-9", widths, LOADS, ENV, table,
                          "0.25", "20e-12")

    both = sec(states, "imm")
    got = _run(tmp_path, [both], name="both").values["imm"]
    alone = [_run(tmp_path, [sec([st], "imm")], name=f"s{n}").values["imm"] for n, st in enumerate(states)]
    assert alone[1][(0, 0)]["k"] < alone[0][(0, 0)]["k"]
    for ij, g in got.items():
        assert _closed(g) and g["k"] == min(a[ij]["k"] for a in alone) == alone[int(g["win"])][ij]["k"]
    # state 0 held 501 and state 1 failed there: bisected below it
    assert got[(0, 0)]["win"] == 1 and (got[(0, 0)]["searches"], got[(0, 0)]["probes"]) == (2, 0)
    # then state 1 goes first, bracketed as when alone, and state 0 runs once at its k and passes
    for ij in [(0, 1), (1, 0), (1, 1)]:
        assert (got[ij]["win"], got[ij]["searches"], got[ij]["probes"]) == (1, 1, 1)
        assert got[ij]["runs"] == alone[1][ij]["runs"] + 1
    t = immunity_table(SPEC.name, both, got, ENV.vdd)
    assert t["win"] == [[1, 1], [1, 1]] and (t["searches"], t["probes"]) == (5, 3)


def test_glitch_free_failure_at_every_width_is_bad(tmp_path):
    # the monitored v(d), at its rail when the glitch starts (0.2 ns), then sits at half supply: not on either
    # side of 50%, so even no glitch fails
    prep = ["let order_bad = 0", "alter @v_d[pwl] = [ 0 1.8 0.25e-9 1.8 0.3e-9 0.9 1 0.9 ]"]
    sec = _imm([0.1e-9, 0.2e-9], loads=[1e-15], sense="high", nodes=["v(d)"], prep=prep)
    got = _run(tmp_path, [sec], subckt=SUBCKT).values["imm"]
    assert [got[(i, 0)]["bad"] for i in range(2)] == [1, 1]
    with pytest.raises(SimError, match="without a glitch") as e:
        immunity_table(SPEC.name, sec, got, ENV.vdd)
    assert "imm" in str(e.value) and "(0, 0)" in str(e.value)


@pytest.mark.parametrize("subckt, node, runs", [(RC_SUBCKT, "v(q)", True), (SUBCKT, "v(clk)", False)])
def test_inner_loads_run_only_where_the_outer_loads_differ(tmp_path, subckt, node, runs):
    # v(q) through R-C: the limit moves with the load; v(clk) is the pin itself: the same at every load
    outer = _imm([0.5e-9], loads=[0.5e-12, 0.05e-12], nodes=[node], table="outer", spread="spread_x",
                 reset_spread=True)
    inner = _imm([0.5e-9], loads=[0.2e-12], nodes=[node], table="inner", guard="spread_x")
    r = _run(tmp_path, [outer, inner], subckt=subckt)
    ks = [r.values["outer"][(0, j)]["k"] for j in range(2)]
    assert (abs(ks[0] - ks[1]) > 1) is runs
    assert r.skipped == (frozenset() if runs else {"inner"})
    assert (r.transients["inner"] > 0) is runs and bool(r.values["inner"]) is runs


def test_static_limit_is_just_under_half_supply(tmp_path):
    # the held level reaches Q through R-C: it fails once it is past 50%, whatever the ramp
    sec = _imm([B.NOISE_RAMP], loads=[0.5e-12], static=True)
    got = _run(tmp_path, [sec]).values["imm"][(0, 0)]
    step = 1.8 / B.NOISE_KFULL
    assert _closed(got) and 0.9 - step - 1e-6 <= got["value"] < 0.9


def test_noise_step_check_keeps_the_coarser_step_of_an_agreeing_pair(tmp_path):
    sec = B.immunity_step("R-C of CLK", "clk", "low", ["v(q)"], PREP, "0.2e-9", "3e-9", 1e-9, LOADS[0], ENV,
                          "step_noise", "rel_noise", "20e-12")
    got = _run(tmp_path, [sec]).values["step_noise"][(0, 0)]
    assert got["conv"] == 1 and got["rail"] == 0 and got["bad"] == 0
    assert got["rel"] == pytest.approx(2 * B.NOISE_H0 / 2 ** got["passes"])
    assert abs(got["klim"] - _alone(tmp_path, 1e-9, "alone")[0]["k"]) <= 1
    rail = B.immunity_step("R-C of CLK", "clk", "low", ["v(q)"], PREP, "0.2e-9", "3e-9", 0.1e-9, LOADS[0], ENV,
                           "step_noise", "rel_noise", "20e-12")
    got = _run(tmp_path, [rail], name="rail").values["step_noise"][(0, 0)]
    assert got["rail"] == 1 and got["conv"] == 0
