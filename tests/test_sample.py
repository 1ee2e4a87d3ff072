from pathlib import Path

import pytest

from cusp.char import benches as B
from cusp.char import cellrun
from cusp.char import sample as S
from cusp.char.sample import SampleError

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
VDD = 1.8                     # V
STEP_V = VDD / 512            # V: one step of the noise search


def write(tmp_path, text):
    path = tmp_path / "sample.txt"
    path.write_text(text)
    return path


# read_sample

GOOD = """# the sample
dfxtp_4:pincap     extracted
dfxtp_4:clk2q      extracted plain

edfxtp_1:pincap    plain          # plain only
dfxtp_4:setup_D    extracted
edfxtp_1:clk2q     plain extracted
dfxtp_4:noise:CLK:low extracted
"""


def test_read_sample(tmp_path):
    path = write(tmp_path, GOOD)
    assert S.read_sample(path, "extracted") == [("dfxtp_4", ["pincap", "clk2q", "setup_D", "noise:CLK:low"]),
                                                ("edfxtp_1", ["clk2q"])]
    assert S.read_sample(path, "plain") == [("dfxtp_4", ["clk2q"]), ("edfxtp_1", ["pincap", "clk2q"])]


def test_read_sample_with_nothing_on_the_netlist(tmp_path):
    assert S.read_sample(write(tmp_path, "dfxtp_4:pincap plain\n"), "extracted") == []


def test_read_the_committed_sample():
    got = dict(S.read_sample(ROOT / "tests" / "cases" / "ci_sample.txt", "extracted"))
    assert got["dfxtp_4"] == ["pincap", "leakage", "clk2q", "setup_D", "noise:CLK:low"]
    assert all("pincap" in t and "leakage" in t and {"clk2q", "gate2q", "clk2gclk"} & set(t) for t in got.values())
    assert got["dlxtn_1"] == ["pincap", "leakage", "gate2q", "setup_D"]
    assert got["dlclkp_2"] == ["pincap", "leakage", "clk2gclk", "setup_GATE"]


@pytest.mark.parametrize("text, words", [
    ("dfxtp_4:pincap\n", "name the netlists"),
    ("dfxtp_4:pincap   # extracted\n", "name the netlists"),
    ("dfxtp_4:pincap nonetlist\n", "name the netlists"),
    ("dfxtp_4:pincap extracted nonetlist\n", "name the netlists"),
    ("dfxtp_4:pincap extracted extracted\n", "name the netlists"),
    ("dfxtp_4:pincap Extracted\n", "name the netlists"),
    ("dfxtp_4 extracted\n", "is not CELL:TABLE"),
    ("dfxtp_4: extracted\n", "is not CELL:TABLE"),
    (":pincap extracted\n", "is not CELL:TABLE"),
    ("dfxtp_4:pincap extracted\ndfxtp_4:pincap plain\n", "listed twice"),
    ("dfxtp_4:pincap extracted\ndfxtp_4:pincap extracted\n", "listed twice"),
    ("dfxtp_4:setup extracted\n", "is not one of"),
    ("dfxtp_4:noise:CLK:mid extracted\n", "is not noise:PIN:low"),
    ("# a comment alone\n\n", "names no table"),
    ("", "names no table"),
])
def test_read_sample_refuses(tmp_path, text, words):
    with pytest.raises(SampleError, match=words):
        S.read_sample(write(tmp_path, text), "extracted")


def test_read_sample_names_the_line(tmp_path):
    with pytest.raises(SampleError, match=r"sample.txt line 3: "):
        S.read_sample(write(tmp_path, "# one\ndfxtp_4:pincap extracted\ndfxtp_4:clk2q\n"), "extracted")


def test_read_sample_refuses_a_garbled_line_of_another_netlist(tmp_path):
    with pytest.raises(SampleError):
        S.read_sample(write(tmp_path, "dfxtp_4:pincap extracted\nedfxtp_1:clk2q_D plain\n"), "extracted")


def test_read_sample_of_a_missing_file(tmp_path):
    with pytest.raises(SampleError, match="cannot read the sample list"):
        S.read_sample(tmp_path / "absent.txt", "extracted")


# parse_table

@pytest.mark.parametrize("table, want", [
    ("clk2q", ("sweep", "clk2q")),
    ("clear", ("sweep", "clear")),
    ("pincap", ("sweep", "pincap")),
    ("leakage", ("leakage",)),
    ("setup_D", ("search", "setup", "D")),
    ("hold_SCE", ("search", "hold", "SCE")),
    ("recovery_RESET_B", ("search", "recovery", "RESET_B")),
    ("removal_RESET_B", ("search", "removal", "RESET_B")),
    ("min_pulse_width_CLK", ("search", "min_pulse_width", "CLK")),
    ("min_pulse_width_RESET_B", ("search", "min_pulse_width", "RESET_B")),
    ("noise:CLK:low", ("noise", "CLK", "low")),
    ("noise:D:high", ("noise", "D", "high")),
])
def test_parse_table(table, want):
    assert S.parse_table(table) == want


@pytest.mark.parametrize("table", [
    "", "setup", "setup_", "Setup_D", "clk2q_D", "width_CLK", "min_pulse_width_", "pulse_width_CLK",
    "noise", "noise:CLK", "noise::low", "noise:CLK:mid", "noise:CLK:low:1", "noise:CLK:Low",
])
def test_parse_table_refuses(table):
    with pytest.raises(SampleError, match="^cells line 7: "):
        S.parse_table(table, "cells line 7")


# within

@pytest.mark.parametrize("kind, bound, want, inside, past", [
    ("rel", B.CONVERGED, 1.0e-10, 1.0019e-10, 1.0021e-10),
    ("rel", B.CONVERGED, 1.0e-10, 0.9981e-10, 0.9979e-10),
    ("rel", B.CONVERGED, -2.0e-11, -2.0038e-11, -2.0042e-11),
    ("rel", B.CONVERGED, -2.0e-11, -1.9962e-11, -1.9958e-11),
    # res: 1 ps below 100 ps, 1% of the value above
    ("res", None, 5.0e-11, 5.099e-11, 5.101e-11),
    ("res", None, 5.0e-11, 4.901e-11, 4.899e-11),
    ("res", None, 1.0e-10, 1.0099e-10, 1.0101e-10),
    ("res", None, 5.0e-10, 5.049e-10, 5.051e-10),
    ("res", None, 5.0e-10, 4.951e-10, 4.949e-10),
    ("res", None, -3.0e-10, -3.029e-10, -3.031e-10),
    ("res", None, -3.0e-10, -2.971e-10, -2.969e-10),
    ("res", None, 0.0, 0.99e-12, 1.01e-12),
    ("res", None, 0.0, -0.99e-12, -1.01e-12),
    ("abs", STEP_V, 0.9, 0.9 + 0.99 * STEP_V, 0.9 + 1.01 * STEP_V),
    ("abs", STEP_V, 0.9, 0.9 - 0.99 * STEP_V, 0.9 - 1.01 * STEP_V),
    ("abs", STEP_V, 0.0, 0.99 * STEP_V, 1.01 * STEP_V),
])
def test_within(kind, bound, want, inside, past):
    assert S.within(kind, bound, want, want)
    assert S.within(kind, bound, inside, want)
    assert not S.within(kind, bound, past, want)


def test_within_res_takes_the_greater_of_1ps_and_1pct():
    # 1% of 50 ps is 0.5 ps: 1 ps rules; 1% of 500 ps is 5 ps: 1% rules
    assert S.within("res", None, 5.09e-11, 5.0e-11)
    assert S.within("res", None, 5.04e-10, 5.0e-10)
    assert not S.within("res", None, 5.06e-10, 5.0e-10)


def test_within_equal():
    assert S.within("equal", 0.0, 1.0, 1.0)
    assert S.within("equal", 0.0, 0.0, -0.0)
    assert not S.within("equal", 0.0, 1.0, 1.0 + 1e-15)
    assert not S.within("equal", 0.0, 1.0 + 1e-15, 1.0)
    assert not S.within("equal", 0.0, 0.0, 1.0)


def test_within_of_an_unknown_kind():
    with pytest.raises(ValueError):
        S.within("ratio", 0.1, 1.0, 1.0)


# compare: small hand-made sections

CLK2Q_FIGURES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def sections():
    return [
        B.Section("step_clk2q", "step", "", ["rel", "conv", "dev", "passes"], (1, 1),
                  {"arc": "step", "var": "rel_clk2q", "figures": CLK2Q_FIGURES}),
        B.Section("clk2q_0", "sweep", "", CLK2Q_FIGURES + ["qpre1", "qpre2", "qend", "order_bad"], (1, 2),
                  {"arc": "clk2q", "figures": CLK2Q_FIGURES, "rel_var": "rel_clk2q", "state": {}}),
        B.Section("setup_rise_0", "search", "", B.SEARCH_NAMES, (1, 2),
                  {"arc": "setup", "pin": "D", "sense": "rise", "rel_var": "rel_delay", "state": {}}),
        B.Section("noise_clk_low_0", "immunity", "", B.IMMUNITY_NAMES, (1, 2),
                  {"arc": "immunity", "pin": "CLK", "sense": "low", "state": {"clk": 0, "stored": 0}}),
        B.Section("noise_clk_low_refine", "refine", "", ["k", "value", "rail", "bad", "win", "chord", "width",
                                                         "level", "added", "miss", "runs", "widen"], (1, 1),
                  {"pin": "CLK", "sense": "low"}),
    ]


def committed():
    step = {"rel": 0.125, "conv": 1.0, "dev": 0.0013, "passes": 3.0}
    sweep = {(0, j): {"cell_rise": 3.1e-10 + j * 1e-11, "rise_transition": 4.2e-11 + j * 1e-11,
                      "cell_fall": 3.3e-10 + j * 1e-11, "fall_transition": 3.8e-11 + j * 1e-11,
                      "qpre1": 0.001, "qpre2": 1.799, "qend": 0.002, "order_bad": 0.0} for j in range(2)}
    search = {(0, j): {"value": 5.0e-11 + j * 4.5e-10, "lo": 4.0e-11, "bracket": 1.0, "relaxed": 3.2e-10,
                       "span0": 4e-12, "steps": 7.0, "widen": 0.0} for j in range(2)}
    immunity = {(0, j): {"value": 0.9 + 0.05 * j, "rail": 0.0, "bad": 0.0, "steps": 9.0, "widen": 0.0,
                         "klo": 230.0, "khi": 231.0} for j in range(2)}
    refine = {(0, 0): {"k": 0.0, "value": 0.95, "rail": 0.0, "bad": 0.0, "win": 1.0, "chord": 0.94,
                       "width": 1.5e-10, "level": 1.0, "added": 0.0, "miss": 0.003, "runs": 4.0, "widen": 0.0}}
    return {"values": {"step_clk2q": {(0, 0): step}, "clk2q_0": sweep, "setup_rise_0": search,
                       "noise_clk_low_0": immunity, "noise_clk_low_refine": refine}, "skipped": set()}


def run_compare(got, want):
    return S.compare("dfxtp_4", sections(), got, want, VDD)


def test_equal_rows_give_no_miss():
    got = run_compare(committed(), committed())
    # step: rel conv; sweep: 4 figures x 2; search: value bracket x 2; immunity: value rail x 2;
    # refine: value width level added rail
    assert got == {"rows": 8, "figures": 2 + 8 + 4 + 4 + 5, "misses": []}


# (table, point, figure, value just inside, value just past), each from the committed value
BOUNDS = [
    ("step_clk2q", (0, 0), "rel", None, 0.125 * (1 + 1e-12)),
    ("step_clk2q", (0, 0), "conv", None, 0.0),
    ("clk2q_0", (0, 0), "cell_rise", 3.1e-10 * 1.0019, 3.1e-10 * 1.0021),
    ("clk2q_0", (0, 1), "cell_rise", 3.2e-10 * 0.9981, 3.2e-10 * 0.9979),
    ("clk2q_0", (0, 1), "rise_transition", 5.2e-11 * 1.0019, 5.2e-11 * 1.0021),
    ("clk2q_0", (0, 0), "cell_fall", 3.3e-10 * 0.9981, 3.3e-10 * 0.9979),
    ("clk2q_0", (0, 1), "fall_transition", 4.8e-11 * 1.0019, 4.8e-11 * 1.0021),
    ("setup_rise_0", (0, 0), "value", 5.0e-11 + 0.99e-12, 5.0e-11 + 1.01e-12),
    ("setup_rise_0", (0, 0), "value", 5.0e-11 - 0.99e-12, 5.0e-11 - 1.01e-12),
    ("setup_rise_0", (0, 1), "value", 5.0e-10 * 1.0099, 5.0e-10 * 1.0101),
    ("setup_rise_0", (0, 1), "value", 5.0e-10 * 0.9901, 5.0e-10 * 0.9899),
    ("setup_rise_0", (0, 1), "bracket", None, 0.0),
    ("noise_clk_low_0", (0, 0), "value", 0.9 + 0.99 * STEP_V, 0.9 + 1.01 * STEP_V),
    ("noise_clk_low_0", (0, 1), "value", 0.95 - 0.99 * STEP_V, 0.95 - 1.01 * STEP_V),
    ("noise_clk_low_0", (0, 1), "rail", None, 1.0),
    ("noise_clk_low_refine", (0, 0), "value", 0.95 + 0.99 * STEP_V, 0.95 + 1.01 * STEP_V),
    ("noise_clk_low_refine", (0, 0), "width", 1.5e-10 * (1 + 0.9e-5), 1.5e-10 * (1 + 1.1e-5)),
    ("noise_clk_low_refine", (0, 0), "level", None, 0.0),
    ("noise_clk_low_refine", (0, 0), "added", None, 1.0),
    ("noise_clk_low_refine", (0, 0), "rail", None, 1.0),
]


@pytest.mark.parametrize("table, ij, name, inside, past", BOUNDS)
def test_a_figure_just_past_its_bound_is_one_miss(table, ij, name, inside, past):
    want = committed()
    if inside is not None:
        got = committed()
        got["values"][table][ij][name] = inside
        assert run_compare(got, want)["misses"] == []
    got = committed()
    got["values"][table][ij][name] = past
    misses = run_compare(got, want)["misses"]
    assert len(misses) == 1
    assert misses[0].startswith(f"dfxtp_4 {table} {ij} {name}: ")


@pytest.mark.parametrize("table, name, committed_v, other", [
    ("setup_rise_0", "value", 5.0e-10, 5.0505e-10),
    ("clk2q_0", "cell_rise", 1.0e-10, 1.002001e-10),
])
def test_the_bound_is_a_share_of_the_committed_value(table, name, committed_v, other):
    got, want = committed(), committed()
    want["values"][table][(0, 1)][name] = committed_v
    got["values"][table][(0, 1)][name] = other
    assert len(run_compare(got, want)["misses"]) == 1
    want["values"][table][(0, 1)][name] = other
    got["values"][table][(0, 1)][name] = committed_v
    assert run_compare(got, want)["misses"] == []


@pytest.mark.parametrize("table, ij, name", [
    ("step_clk2q", (0, 0), "dev"),
    ("step_clk2q", (0, 0), "passes"),
    ("clk2q_0", (0, 0), "qpre1"),
    ("clk2q_0", (0, 1), "qpre2"),
    ("clk2q_0", (0, 0), "qend"),
    ("clk2q_0", (0, 1), "order_bad"),
    ("setup_rise_0", (0, 0), "lo"),
    ("setup_rise_0", (0, 1), "relaxed"),
    ("setup_rise_0", (0, 0), "span0"),
    ("setup_rise_0", (0, 0), "steps"),
    ("setup_rise_0", (0, 1), "widen"),
    ("noise_clk_low_0", (0, 0), "bad"),
    ("noise_clk_low_0", (0, 0), "steps"),
    ("noise_clk_low_0", (0, 1), "klo"),
    ("noise_clk_low_0", (0, 1), "khi"),
    ("noise_clk_low_refine", (0, 0), "chord"),
    ("noise_clk_low_refine", (0, 0), "miss"),
    ("noise_clk_low_refine", (0, 0), "runs"),
])
def test_a_figure_not_judged_gives_no_miss(table, ij, name):
    for side in ("got", "want"):
        got, want = committed(), committed()
        (got if side == "got" else want)["values"][table][ij][name] += 17.0
        assert run_compare(got, want)["misses"] == []
        del (got if side == "got" else want)["values"][table][ij][name]
        assert run_compare(got, want)["misses"] == []


def test_a_point_only_committed_is_a_miss():
    got, want = committed(), committed()
    del got["values"]["clk2q_0"][(0, 1)]
    r = run_compare(got, want)
    assert r["misses"] == ["dfxtp_4 clk2q_0 (0, 1): not re-simulated"]
    assert r["rows"] == 7


def test_a_point_only_re_simulated_is_a_miss():
    got, want = committed(), committed()
    del want["values"]["setup_rise_0"][(0, 0)]
    assert run_compare(got, want)["misses"] == ["dfxtp_4 setup_rise_0 (0, 0): only here"]


def test_a_point_off_the_committed_grid_is_a_miss():
    got, want = committed(), committed()
    got["values"]["noise_clk_low_0"][(1, 0)] = dict(got["values"]["noise_clk_low_0"][(0, 0)])
    assert run_compare(got, want)["misses"] == ["dfxtp_4 noise_clk_low_0 (1, 0): only here"]


def test_a_judged_figure_not_re_simulated_is_a_miss():
    got, want = committed(), committed()
    del got["values"]["clk2q_0"][(0, 0)]["cell_fall"]
    assert run_compare(got, want)["misses"] == ["dfxtp_4 clk2q_0 (0, 0) cell_fall: not re-simulated"]


def test_a_judged_figure_the_committed_row_lacks_is_a_miss():
    got, want = committed(), committed()
    del want["values"]["clk2q_0"][(0, 0)]["cell_fall"]
    assert len(run_compare(got, want)["misses"]) == 1


def test_a_table_without_committed_rows_is_a_miss():
    got, want = committed(), committed()
    del want["values"]["setup_rise_0"]
    assert run_compare(got, want)["misses"] == ["dfxtp_4 setup_rise_0: no committed rows"]


@pytest.mark.parametrize("side", ["got", "want"])
def test_a_table_skipped_on_one_side_only_is_a_miss(side):
    got, want = committed(), committed()
    skipped = got if side == "got" else want
    skipped["skipped"] = {"noise_clk_low_0"}
    del skipped["values"]["noise_clk_low_0"]
    misses = run_compare(got, want)["misses"]
    here, there = ("skipped", "ran") if side == "got" else ("ran", "skipped")
    assert misses == [f"dfxtp_4 noise_clk_low_0: {here} here, {there} in the committed run"]


def test_a_table_skipped_on_both_sides_is_no_miss():
    got, want = committed(), committed()
    for r in (got, want):
        r["skipped"] = {"noise_clk_low_0"}
        del r["values"]["noise_clk_low_0"]
    assert run_compare(got, want) == {"rows": 6, "figures": 2 + 8 + 4 + 5, "misses": []}


def test_every_miss_is_listed():
    got, want = committed(), committed()
    got["values"]["clk2q_0"][(0, 0)]["cell_rise"] *= 1.01
    got["values"]["clk2q_0"][(0, 1)]["fall_transition"] *= 0.99
    got["values"]["setup_rise_0"][(0, 1)]["value"] *= 1.02
    got["values"]["step_clk2q"][(0, 0)]["rel"] = 0.0625
    misses = run_compare(got, want)["misses"]
    assert [m.split(":")[0] for m in misses] == [
        "dfxtp_4 step_clk2q (0, 0) rel", "dfxtp_4 clk2q_0 (0, 0) cell_rise",
        "dfxtp_4 clk2q_0 (0, 1) fall_transition", "dfxtp_4 setup_rise_0 (0, 1) value"]
    assert misses[1].endswith("(rel bound)") and misses[3].endswith("(res bound)")
    assert misses[0].endswith("(equal bound)")


# keep: the real deck of dfxtp_4

@pytest.fixture(scope="module")
def deck():
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        return cellrun.build("dfxtp_4", CORNER, "extracted", noise_tables="all")["sections"]


CI_TABLES = ["pincap", "leakage", "clk2q", "setup_D", "noise:CLK:low"]


def kept_names(sections, tables):
    return [s.table for s in S.keep(sections, tables, "dfxtp_4")]


def test_keep_the_ci_tables(deck):
    kept = S.keep(deck, CI_TABLES, "dfxtp_4")
    steps = sorted(s.table for s in kept if s.kind == "step")
    assert steps == ["step_clk2q", "step_delay", "step_noise", "step_pincap"]
    sweeps = sorted((s.meta["arc"], s.meta.get("pin")) for s in kept if s.kind == "sweep")
    assert sweeps == [("clk2q", None), ("pincap", "CLK"), ("pincap", "D")]
    searches = sorted((s.meta["arc"], s.meta["pin"], s.meta["sense"]) for s in kept if s.kind == "search")
    assert searches == [("setup", "D", "fall"), ("setup", "D", "rise")]
    noise = [s for s in kept if s.kind in ("immunity", "refine")]
    assert {(s.meta["pin"], s.meta["sense"]) for s in noise} == {("CLK", "low")}
    assert all({st["stored"] for st in s.meta["states"]} == {0, 1} for s in noise if s.kind == "immunity")
    assert any(s.kind == "refine" for s in noise)


def test_keep_the_ci_tables_whole(deck):
    kept = set(kept_names(deck, CI_TABLES))
    want = {s.table for s in deck
            if (s.kind == "step" and s.meta["var"] in ("rel_clk2q", "rel_pincap", "rel_delay", "rel_noise"))
            or (s.kind == "sweep" and s.meta["arc"] in ("clk2q", "pincap"))
            or (s.kind == "search" and s.meta["arc"] == "setup" and s.meta["pin"] == "D")
            or (s.kind in ("immunity", "refine") and (s.meta["pin"], s.meta["sense"]) == ("CLK", "low"))
            or s.kind == "leakage"}
    assert kept == want
    left = {s.table for s in deck} - kept
    assert {"hold_rise", "hold_fall", "mpw_clk_rise", "mpw_clk_fall", "noise_clk_high_refine",
            "noise_d_low_refine", "noise_d_high_refine"} <= left


def test_keep_is_in_deck_order(deck):
    for tables in (CI_TABLES, ["noise:D:high", "setup_D", "clk2q", "leakage", "pincap"], ["pincap", "leakage", "clk2q", "hold_D"]):
        kept = kept_names(deck, tables)
        order = [s.table for s in deck]
        assert kept == [t for t in order if t in kept]


def test_the_table_order_of_the_sample_does_not_matter(deck):
    assert kept_names(deck, CI_TABLES) == kept_names(deck, list(reversed(CI_TABLES)))


def test_keep_without_a_constraint_table_keeps_no_step_delay(deck):
    assert kept_names(deck, ["pincap", "leakage", "clk2q"]) == ["step_clk2q", "step_pincap", "clk2q_0", "pincap_clk",
                                                                 "pincap_d", "leakage"]


def test_keep_a_min_pulse_width_table(deck):
    kept = kept_names(deck, ["pincap", "leakage", "clk2q", "min_pulse_width_CLK"])
    assert "step_delay" in kept and "step_noise" not in kept
    assert [t for t in kept if t.startswith("mpw")] == ["mpw_clk_rise", "mpw_clk_fall"]


def test_keep_a_noise_table_of_d_keeps_the_noise_step_check(deck):
    kept = kept_names(deck, ["pincap", "leakage", "clk2q", "noise:D:high"])
    assert "step_noise" in kept and "step_delay" not in kept
    assert "noise_d_high_refine" in kept and "noise_d_low_refine" not in kept


@pytest.mark.parametrize("tables, words", [
    (["clk2q", "setup_D"], "names no dfxtp_4:pincap"),
    (["pincap", "clk2q", "setup_D"], "names no dfxtp_4:leakage"),
    (["pincap", "setup_D"], "names no dfxtp_4:clk2q"),
    ([], "names no dfxtp_4:pincap"),
    (["pincap", "leakage", "clk2q", "setup_SCE"], "setup_SCE selects no table"),
    (["pincap", "leakage", "clk2q", "recovery_RESET_B"], "recovery_RESET_B selects no table"),
    (["pincap", "leakage", "clk2q", "clear"], "clear selects no table"),
    (["pincap", "leakage", "clk2q", "noise:RESET_B:low"], "noise:RESET_B:low selects no table"),
    (["pincap", "leakage", "clk2q", "noise:clk:low"], "noise:clk:low selects no table"),
    (["pincap", "leakage", "clk2q", "setup"], "is not one of"),
    (["pincap", "leakage", "clk2q", "leakage_D"], "is not one of"),
])
def test_keep_refuses(deck, tables, words):
    with pytest.raises(SampleError, match=words):
        S.keep(deck, tables, "dfxtp_4")


def test_keep_a_noise_table_of_a_deck_without_noise(monkeypatch):
    monkeypatch.chdir(ROOT)
    sections = cellrun.build("dfxtp_4", CORNER, "extracted")["sections"]
    with pytest.raises(SampleError, match="noise:CLK:low selects no table"):
        S.keep(sections, CI_TABLES, "dfxtp_4")


def test_build_with_the_sample_tables(deck, monkeypatch):
    monkeypatch.chdir(ROOT)
    whole = cellrun.build("dfxtp_4", CORNER, "extracted", noise_tables="all")
    cut = cellrun.build("dfxtp_4", CORNER, "extracted", noise_tables="all", tables=CI_TABLES)
    assert [s.table for s in cut["sections"]] == kept_names(deck, CI_TABLES)
    assert cut["full_hash"] == whole["hash"] and cut["hash"] != whole["hash"]


def test_keep_the_latch_tables():
    sections = cellrun.build("dlxtn_1", CORNER, "extracted")["sections"]
    kept = S.keep(sections, ["pincap", "leakage", "gate2q", "setup_D"], "dlxtn_1")
    assert sorted(s.table for s in kept if s.kind == "step") == ["step_delay", "step_gate2q", "step_pincap"]
    assert [s.table for s in kept if s.kind == "sweep" and s.meta["arc"] != "pincap"] == ["gate2q_0"]
    with pytest.raises(SampleError, match="names no dlxtn_1:clk2q \\(or gate2q, clk2gclk\\)"):
        S.keep(sections, ["pincap", "leakage", "d2q", "setup_D"], "dlxtn_1")
    with pytest.raises(SampleError, match="clk2q selects no table"):
        S.keep(sections, ["pincap", "leakage", "gate2q", "clk2q"], "dlxtn_1")
