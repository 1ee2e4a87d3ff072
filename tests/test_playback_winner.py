"""The playback's winner-first search (search_lines) in ngspice's own control loop with made-up pin states: each
state's run is the control line `ok = k le LIMIT` in place of a transient, so every state's limit is known
exactly; and the first state each point takes from the noise CSV."""
import random
import subprocess
from pathlib import Path

import pytest

from cusp.check import playback as P
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "tests/cases/check/noise_dfxtp_4.lib"
CELL = "sky130_fd_sc_hd__dfxtp_4"
VDD = 1.8


def session(tmp_path, points, seeds=None):
    """The CHK figures of every point [(limits, first)]: state s passes at k when k <= limits[s]; seeds: each
    point's search seed (None: the full range)."""
    lines = [".control", f"let vdd = {VDD!r}", "let lim = 0"] + [f"let {v} = 0" for v in P.SEARCH_VECTORS]
    for n, (limits, first) in enumerate(points):
        lines += P.search_lines(len(limits), first, [[f"let lim = {x}"] for x in limits], ["let ok = k le lim"],
                                None if seeds is None else seeds[n])
        lines += P.result_lines(f"p{n}")
    deck = "\n".join(["* winner-first search with made-up pin states", "v1 a 0 0", "r1 a 0 1"] + lines
                     + ['echo "CHK end"', "quit", ".endc", ".end"]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    got = P.read_session(run.stdout + run.stderr, run.returncode, [f"p{n}" for n in range(len(points))])
    return [{name: int(x) if name != "height" else x for name, x in got[f"p{n}"].items()} for n in range(len(points))]


def full(limit: int) -> int:
    """Transients of a full bisection of one state: k = 512, then 0, then 9 halvings; 1 at the rail."""
    return 1 if limit >= P.KFULL else 2 + P.HALVINGS


POINTS = {
    # (limits, first): (k, state, runs, probes, searches)
    "first is the winner": (([300, 420], 0), (300, 0, full(300) + 1, 1, 1)),
    "first is the winner, listed second": (([420, 300], 1), (300, 1, full(300) + 1, 1, 1)),
    "another state is lower": (([300, 250], 0), (250, 1, full(300) + 1 + 1 + 9, 0, 2)),
    "another state is lower, listed first": (([250, 300], 1), (250, 0, full(300) + 1 + 1 + 9, 0, 2)),
    "one step below the winner": (([300, 299], 0), (299, 1, full(300) + 1 + 1 + 9, 0, 2)),
    "equal states": (([300, 300, 300, 300], 2), (300, 2, full(300) + 3, 3, 1)),
    "two states lower in turn": (([300, 100, 400, 250], 0), (100, 1, full(300) + 11 + 1 + 1, 2, 2)),
    "lower only from the third state on": (([300, 400, 250, 100], 0), (100, 3, full(300) + 1 + 11 + 10, 1, 3)),
    "rail": (([600, 512], 0), (512, 0, 2, 1, 1)),
    "rail first state, another below it": (([600, 200], 0), (200, 1, 1 + 1 + 1 + 9, 0, 2)),
    "first state at 0": (([0, 0], 0), (0, 0, full(0) + 1, 1, 1)),
}


def test_winner_first_search(tmp_path):
    got = session(tmp_path, [case for case, _ in POINTS.values()])
    for (name, ((limits, first), want)), fig in zip(POINTS.items(), got):
        assert (fig["k"], fig["state"], fig["runs"], fig["probes"], fig["searches"]) == want, name
        assert fig["k"] == min(min(limits), P.KFULL), name
        assert fig["first"] == first and fig["bad"] == 0 and fig["rail"] == (fig["k"] == P.KFULL), name
        assert fig["height"] == pytest.approx(fig["k"] * VDD / P.KFULL, abs=1e-5), name


def test_lowest_over_states_of_full_searches(tmp_path):
    # 2 to 4 states, limits from below 0 (bad) to past the rail, any first state
    rng = random.Random(20261223)
    cases = []
    for _ in range(120):
        n = rng.choice((2, 4))
        cases.append(([rng.choice((-1, 0, 1, 511, 512, 700, rng.randrange(0, 512))) for _ in range(n)],
                      rng.randrange(n)))
    for (limits, first), fig in zip(cases, session(tmp_path, cases)):
        if min(limits) < 0:
            assert fig["bad"] == 1 and limits[fig["state"]] < 0, (limits, first)
            continue
        assert fig["bad"] == 0 and fig["k"] == min(min(limits), P.KFULL), (limits, first)
        assert fig["rail"] == (fig["k"] == P.KFULL) and fig["first"] == first, (limits, first)
        assert min(limits[fig["state"]], P.KFULL) == fig["k"], (limits, first)
        assert fig["runs"] <= full(limits[first]) + sum(1 + 1 + P.HALVINGS for _ in limits[1:])


SEEDED = {
    # (limits, first, seed): (k, state, runs, widen)
    "seed at the limit": (([300], 0, 300), (300, 0, 2 + 3, 0)),
    "seed one step high": (([300], 0, 301), (300, 0, 2 + 3, 0)),
    "seed just past the bracket, limit above": (([305], 0, 300), (305, 0, 1 + 1 + 4, 1)),
    "seed just past the bracket, limit below": (([295], 0, 300), (295, 0, 1 + 1 + 1 + 4, 1)),
    "seed far below the limit": (([420], 0, 100), (420, 0, 6 + 8, 5)),
    "rail at a seed at the rail": (([600], 0, 512), (512, 0, 1, 0)),
    "rail from a seed below it": (([600], 0, 500), (512, 0, 2, 1)),
    "limit 0 from a seed at 0": (([0], 0, 0), (0, 0, 2 + 2, 0)),
    "another state lower": (([300, 250], 0, 300), (250, 1, 5 + 1 + 4 + 5, 3)),
    "another state lower, listed first": (([250, 300], 1, 300), (250, 0, 5 + 1 + 4 + 5, 3)),
    "another state one step lower": (([300, 299], 0, 300), (299, 1, 5 + 1 + 1 + 2, 0)),
}


def test_seeded_search(tmp_path):
    cases = list(SEEDED.values())
    got = session(tmp_path, [(limits, first) for (limits, first, _), _ in cases], [seed for (_, _, seed), _ in cases])
    for (name, ((limits, first, seed), want)), fig in zip(SEEDED.items(), got):
        assert (fig["k"], fig["state"], fig["runs"], fig["widen"]) == want, name
        assert fig["bad"] == 0 and fig["rail"] == (fig["k"] == P.KFULL) and fig["first"] == first, name


def test_seeded_search_finds_what_the_full_range_finds(tmp_path):
    # the seed moves the runs, never k: 2 to 8 states, any seed, limits from below 0 (bad) to past the rail
    rng = random.Random(20261224)
    cases, seeds = [], []
    for _ in range(150):
        n = rng.choice((2, 4, 8))
        cases.append(([rng.choice((-1, 0, 3, 509, 511, 512, 700, rng.randrange(0, 512))) for _ in range(n)],
                      rng.randrange(n)))
        seeds.append(rng.choice((0, 512, rng.randrange(0, 513))))
    full_range = session(tmp_path / "full", cases) if (tmp_path / "full").mkdir() is None else None
    seeded = session(tmp_path / "seeded", cases, seeds) if (tmp_path / "seeded").mkdir() is None else None
    for (limits, first), seed, a, b in zip(cases, seeds, full_range, seeded):
        assert (b["k"], b["bad"], b["rail"]) == (a["k"], a["bad"], a["rail"]), (limits, first, seed)
        if not b["bad"]:
            assert min(limits[b["state"]], P.KFULL) == b["k"], (limits, first, seed)
        assert b["runs"] <= len(limits) * (2 + 2 * P.HALVINGS), (limits, first, seed)


def test_a_seed_off_the_range_is_an_error():
    for seed in (-1, 513):
        with pytest.raises(P.NoiseCheckError, match=f"a search seed of k {seed} is not within 0..512"):
            P.search_lines(2, 0, [[], []], [], seed)


def test_state_that_fails_with_no_glitch_is_bad(tmp_path):
    first_bad, other_bad, other_bad_at_0, after_rail = session(tmp_path, [
        ([-1, 300], 0), ([300, -1], 0), ([0, -1], 0), ([600, 700, -1], 1)])
    assert (first_bad["bad"], first_bad["state"], first_bad["runs"], first_bad["rail"]) == (1, 0, 2, 0)
    # fails at the winner's 300, then at 0
    assert (other_bad["bad"], other_bad["state"], other_bad["runs"]) == (1, 1, full(300) + 2)
    # the winner's lowest is 0: the other state's one run there is its k = 0 run
    assert (other_bad_at_0["bad"], other_bad_at_0["state"], other_bad_at_0["runs"]) == (1, 1, full(0) + 1)
    # state 1 passes at the rail, state 2 fails there and at 0; state 0 does not run
    assert (after_rail["bad"], after_rail["state"], after_rail["rail"], after_rail["runs"]) == (1, 2, 0, 1 + 2)


def test_wrong_winner_in_the_csv_costs_runs_only(tmp_path):
    limits = [410, 233, 377, 350]
    right, *wrong = session(tmp_path, [(limits, 1), (limits, 0), (limits, 2), (limits, 3)])
    assert (right["k"], right["state"], right["runs"], right["searches"]) == (233, 1, full(233) + 3, 1)
    for fig in wrong:
        assert (fig["k"], fig["state"], fig["bad"], fig["rail"]) == (233, 1, 0, 0)
        assert fig["runs"] > right["runs"] and fig["searches"] > 1


GOOD_FIGURES = dict(height=0.998438, k=284, rail=0, bad=0, state=1, first=0, runs=22, probes=0, searches=2, widen=0,
                    unsettled=0)


@pytest.mark.parametrize("edit, reason", [
    ({}, ""),
    (dict(k=284.5), "ngspice gave k 284.5, not a whole number in 0..512"),
    (dict(k=513), "ngspice gave k 513.0, not a whole number in 0..512"),
    (dict(state=2), "ngspice gave state 2.0, not a whole number in 0..1"),
    (dict(first=1), "ngspice gave first state 1; the deck's is 0"),
    (dict(rail=1), "ngspice gave rail 1 with k 284 of 512"),
    (dict(k=512), "ngspice gave rail 0 with k 512 of 512"),
    (dict(unsettled=1), "the set-up has not settled when the glitch starts: in 1 of 22 runs a judged node was more "
                        "than 9 mV from both rails at tg"),
    (dict(unsettled=23), "ngspice gave unsettled 23.0, not a whole number in 0..22"),
])
def test_garbled_figures_of_a_point(tmp_path, edit, reason):
    probes = tmp_path / "probes.csv"
    probes.write_text(",".join(P.PROBE_COLUMNS) + "\n" + f"{CELL},extracted,CLK,low,1.357645,1,no,4.2,40\n")
    (run,) = P.plan(LIB, [], tmp_path / "run", ROOT, probes=[probes])
    text = "\n".join(f"CHK {p.tag} {name} = {x}" for p in run.points
                     for name, x in (GOOD_FIGURES | (edit if p.tag == "p0" else {})).items()) + "\nCHK end\n"
    first, *others = P.judge_table(run, 0, text)
    if reason:
        assert (first["reason"], first["direct"], first["verdict"]) == (reason, None, "fail")
    for r in ([] if reason else [first]) + others:
        assert r["direct"] == 284 * VDD / P.KFULL and r["state"] == "CLK=0 stored=1" and r["rail"] is False
        assert (r["first"], r["runs"], r["probes"], r["searches"]) == ("CLK=0 stored=0", 22, 0, 2)


# the first state of a point

def table(states=None):
    return P.NoiseTable(CELL, "D", "low", "csv", [1e-9, 2e-9, 4e-9], [1e-15, 3e-15, 9e-15],
                        [[1.0] * 3 for _ in range(3)], "test", states)


STATES = [["CLK=0 stored=0", "CLK=0 stored=1", "CLK=1 stored=0"],
          ["CLK=1 stored=1", "CLK=0 stored=0", "CLK=0 stored=1"],
          ["CLK=1 stored=0", "CLK=1 stored=1", "CLK=0 stored=0"]]
D_LOW = [{"clk": c, "stored": s} for c in (0, 1) for s in (0, 1)]


@pytest.mark.parametrize("width, load, name", [
    (1e-9 * 2 ** (1 / 3), 2e-15, "CLK=0 stored=0"),     # nearer 1 ns in log; loads tie: the lighter
    (2e-9 * 2 ** (1 / 3), 6e-15, "CLK=0 stored=0"),     # 2 ns, 3 fF
    (1.5e-9, 8e-15, "CLK=0 stored=1"),                  # 1.5 ns is nearer 2 ns in log
    (6e-9, 1e-15, "CLK=1 stored=0"),                    # beyond: the widest width at the nearest load
    (6e-9, 9e-15, "CLK=0 stored=0"),
])
def test_first_state_from_the_nearest_grid_point(width, load, name):
    p = P.Point(table(STATES), "x", width, load, 1.0)
    assert P.state_name(D_LOW[P.first_state(p, D_LOW)]) == name


def test_first_state_without_a_csv_is_the_first_of_the_states():
    assert P.first_state(P.Point(table(), "x", 1.5e-9, 2e-15, 1.0), D_LOW) == 0


def test_a_liberty_table_takes_its_first_states_from_its_csv_copy(tmp_path):
    lib = Library(parse_file(LIB))
    head = P.read_header(lib, LIB)
    (own,) = P.liberty_tables(lib, head, LIB)
    names = [[f"CLK=0 stored={int(i == 2)}" for j in range(len(own.loads))] for i in range(len(own.widths))]
    path = tmp_path / f"{CELL}.noise.csv"
    path.write_text(",".join(P.CSV_COLUMNS) + "\n" + "".join(
        f"{CELL},extracted,CLK,low,{w * 1e9!r},{c * 1e12!r},{own.values[i][j]!r},no,yes,{names[i][j]}\n"
        for i, w in enumerate(own.widths) for j, c in enumerate(own.loads)))
    assert P.csv_tables(path, lib, head, "extracted", [own]) == [] and own.states == names
    sts = P.states(P.read_pins(lib.cells()[0]), "CLK", "low")
    # i0 nearer 0.96 ns, i1 nearer 1.92 ns, beyond at the widest (stored 1)
    assert [P.first_state(p, sts) for p in P.points(own)] == [0, 0, 1]


def test_real_deck_with_a_wrong_winner_in_the_csv(tmp_path, monkeypatch):
    # one point of the test library's CLK table (i1, 2.42 ns, 8.5 fF), where CLK=0 stored=1 holds the lowest; the CSV
    # copy of the table names CLK=0 stored=0 at every point, so that state is bisected first and the other is
    # bisected below it (the same height a right winner gives: test_wrong_winner_in_the_csv_costs_runs_only)
    own = P.points
    monkeypatch.setattr(P, "points", lambda t: own(t)[1:2])
    lib = Library(parse_file(LIB))
    (t,) = P.liberty_tables(lib, P.read_header(lib, LIB), LIB)
    path = noise_csv(tmp_path, [[CELL, "extracted", "CLK", "low", w * 1e9, c * 1e12, t.values[i][j], "no", "yes",
                                 "CLK=0 stored=0"] for i, w in enumerate(t.widths) for j, c in enumerate(t.loads)])
    probes = tmp_path / f"{CELL}.noise_probes.csv"
    probes.write_text(",".join(P.PROBE_COLUMNS) + "\n" + "".join(
        f"{CELL},extracted,CLK,low,{w},1,no,4.2,40\n" for w in (1.357645, 2.71529)))
    (got,) = P.playback(LIB, [path], tmp_path / "wrong", ROOT)
    assert (got["first"], got["state"], got["searches"], got["probes"]) == ("CLK=0 stored=0", "CLK=0 stored=1", 2, 0)
    # the wrong first state passes above the table's value, so its bracket moves out; two searches of two ends
    # and at least one halving each
    assert got["direct"] < 1.8 and got["verdict"] == "pass" and got["widen"] >= 1 and got["runs"] > 2 * 3


# the state column of the noise CSV

ROW = [CELL, "extracted", "CLK", "low", 0.96, 0.0005, 1.2, "no", "left_out"]


def noise_csv(tmp_path, rows, columns=P.CSV_COLUMNS):
    path = tmp_path / f"{CELL}.noise.csv"
    path.write_text(",".join(columns) + "\n" + "".join(",".join(map(str, r)) + "\n" for r in rows))
    return path


@pytest.mark.parametrize("state, message", [
    ("CLK=1 stored=0", r"line 2: state 'CLK=1 stored=0' is not a pin state of CLK noise_immunity_low "
                       r"\(CLK=0 stored=0, CLK=0 stored=1\)"),
    ("CLK=0 stored=2", "line 2: state 'CLK=0 stored=2' is not a pin state"),
    ("clk=0 stored=0", "line 2: state 'clk=0 stored=0' is not a pin state"),
    ("", "line 2: state '' is not a pin state"),
])
def test_garbled_state_is_an_error(tmp_path, state, message):
    lib = Library(parse_file(LIB))
    with pytest.raises(P.NoiseCheckError, match=message):
        P.csv_tables(noise_csv(tmp_path, [ROW + [state]]), lib, P.read_header(lib, LIB), "extracted")


def test_missing_state_column_is_an_error(tmp_path):
    lib = Library(parse_file(LIB))
    head = P.read_header(lib, LIB)
    with pytest.raises(P.NoiseCheckError, match="the header is .*also_in_liberty'; expected .*also_in_liberty,state"):
        P.csv_tables(noise_csv(tmp_path, [ROW], P.CSV_COLUMNS[:-1]), lib, head, "extracted")
    with pytest.raises(P.NoiseCheckError, match="line 2: 9 fields, expected 10"):
        P.csv_tables(noise_csv(tmp_path, [ROW]), lib, head, "extracted")
