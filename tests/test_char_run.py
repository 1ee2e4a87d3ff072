import pytest

from cusp import cli
from cusp.char import cellrun, grids, results
from cusp.char.run import CellListError, char, read_cell_list, read_cells
from cusp.errors import CornerError, KitError, SimError
from cusp.spice.kit import Kit


def test_wrong_corner_name_fails_clearly(tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("dfxtp_4\n")
    with pytest.raises(CornerError, match="nokit_025C_1v80"):
        char(cells, "nokit_025C_1v80", "plain", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_cell_matching_no_cell_fails_clearly(tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("# a list\nnokit_dfxtp_9\n")
    with pytest.raises(KitError, match="nokit_dfxtp_9"):
        read_cells(cells, Kit())
    assert cli.main(["char", str(cells), "--corner", "tt_025C_1v80", "--netlist", "plain", "-o",
                     str(tmp_path / "out")]) == 2


@pytest.mark.parametrize("text, words", [("", "names no cell"), ("dfxtp_4\ndfxtp_4\n", "listed twice"),
                                         ("dfxtp_4 dfrtp_1\n", "line 1: 'dfrtp_1' is not noise=")])
def test_garbled_cell_lists_fail(tmp_path, text, words):
    cells = tmp_path / "cells.txt"
    cells.write_text(text)
    with pytest.raises(CellListError, match=words):
        read_cells(cells, Kit())


def _listed(tmp_path, text, netlist=None):
    cells = tmp_path / "cells.txt"
    cells.write_text(text)
    return read_cell_list(cells, Kit(), netlist)


def test_cell_list_noise_choices(tmp_path):
    got = _listed(tmp_path, "dfxtp_4 noise=all\ndfrtp_1 noise=CLK  # both senses\n")
    assert got == [("dfxtp_4", "all"), ("dfrtp_1", [("CLK", "low"), ("CLK", "high")])]
    got = _listed(tmp_path, "dfrtp_1 noise=D:low,CLK\ndfxtp_4\n")
    assert got == [("dfrtp_1", [("D", "low"), ("CLK", "low"), ("CLK", "high")]), ("dfxtp_4", None)]
    assert read_cells(tmp_path / "cells.txt", Kit()) == ["dfrtp_1", "dfxtp_4"]


def test_cell_list_noise_per_netlist(tmp_path):
    text = "dfrtp_1 noise.extracted=RESET_B:high\ndfxtp_4 noise=D:high\n"
    assert _listed(tmp_path, text, "extracted") == [("dfrtp_1", [("RESET_B", "high")]), ("dfxtp_4", [("D", "high")])]
    assert _listed(tmp_path, text, "plain") == [("dfrtp_1", None), ("dfxtp_4", [("D", "high")])]
    text = "dfxtp_4 noise=D noise.plain=CLK:low\n"
    assert _listed(tmp_path, text, "extracted") == [("dfxtp_4", [("D", "low"), ("D", "high")])]
    with pytest.raises(CellListError, match="line 1: noise tables named twice for the plain netlist"):
        _listed(tmp_path, text, "plain")


@pytest.mark.parametrize("word, words", [("noise=RESET_B", "'RESET_B' is not PIN or PIN:SENSE"),
                                         ("noise=CLK:mid", "sense 'mid' is not low or high"),
                                         ("noise=CLK:low:high", "'CLK:low:high' is not PIN or PIN:SENSE"),
                                         ("noise=", "'' is not PIN or PIN:SENSE"),
                                         ("noise=D,CLK:high,D:low", "D low is named twice"),
                                         ("nois=all", "'nois=all' is not noise=... or noise.NETLIST=..."),
                                         ("noise.nokit=all", "'noise.nokit=all' is not noise=..."),
                                         ("noise", "'noise' is not noise=...")])
def test_garbled_noise_choices_fail_naming_the_line(tmp_path, word, words):
    # dfxtp_4 has no RESET_B; the garbled line is the second
    with pytest.raises(CellListError, match=f"cells.txt line 2: {words}"):
        _listed(tmp_path, f"dfrtp_1 noise=all\ndfxtp_4 {word}\n", "extracted")


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(CellListError, match="cannot read"):
        read_cells(tmp_path / "none.txt", Kit())


def test_results_round_trip_and_garbled_lines(tmp_path):
    p = tmp_path / "results.csv"
    results.write(p, "abc", {"t": {(0, 1): {"cell_rise": 1.25e-10}}}, {"t": 3}, {"t": 0.5}, {"max_rss_mb": 70.0})
    got = results.read(p)
    assert got["deck_sha256"] == "abc" and got["values"]["t"][(0, 1)]["cell_rise"] == 1.25e-10
    assert got["transients"] == {"t": 3.0} and got["session"] == {"max_rss_mb": 70.0}
    text = p.read_text()
    for bad, words in ((text.replace("1.25e-10", "1.2x"), "not a number"),
                       (text + "t,0,1,cell_rise,1.0\n", "given twice"),
                       (text.replace("# deck_sha256", "# hash", 1), "line 1"),
                       (text.replace("table,i,j", "table,j,i", 1), "header")):
        p.write_text(bad)
        with pytest.raises(results.ResultsError, match=words):
            results.read(p)


def test_skipped_row_round_trips_and_unknown_cost_rows_fail(tmp_path):
    p = tmp_path / "results.csv"
    results.write(p, "abc", {"t": {(0, 0): {"value": 0.9}}}, {"t": 11, "t_inner": 0}, {"t": 0.5, "t_inner": 0.0},
                  {"wall_s": 2.0}, frozenset({"t_inner"}))
    got = results.read(p)
    assert got["skipped"] == {"t_inner"} and got["transients"] == {"t": 11.0, "t_inner": 0.0}
    assert "t_inner" not in got["values"]
    results.write(p, "abc", {"t": {(0, 0): {"value": 0.9}}}, {"t": 11}, {"t": 0.5}, {"wall_s": 2.0})
    assert results.read(p)["skipped"] == set()
    text = p.read_text()
    for row in ("t,-,-,skipped,0.0\n", "t,-,-,skiped,1.0\n", "t,-,-,runs,3.0\n"):
        p.write_text(text + row)
        with pytest.raises(results.ResultsError, match="line 7: unknown cost row"):
            results.read(p)


def _table(f):
    x1, x2 = [1e-11, 1e-10, 1e-9, 2e-9], [1e-15, 1e-14, 1e-13]
    return x1, x2, {"cell_rise": [[f(a, b) for b in x2] for a in x1]}


def test_midpoint_added_just_past_half_the_bound_and_not_just_under():
    # base + k x^2: linear interpolation misses by k h^2 / 4 at a midpoint, which a quadratic predicts exactly;
    # on the last interval (1 ns to 2 ns) that is half the 5% bound when err = 0.025 base / (1 - 0.225)
    base = 1e-9
    k_limit = (0.025 * base / 0.775) / 0.25e-18
    for k, added in ((1.001 * k_limit, True), (0.999 * k_limit, False)):
        x1, x2, t = _table(lambda a, b: base + k * a * a + 1e3 * b)
        a1, a2, why = grids.added_points(x1, x2, t)
        assert any(abs(x - 1.5e-9) < 1e-18 for x in a1) is added, (k, a1, why)
        assert a2 == []


def test_dedup_joins_values_within_1e6():
    assert grids.dedup([1.0, 1.0000005, 2.0]) == [1.0, 2.0]


def test_step_check_that_did_not_converge_is_simerror():
    class S:
        kind, table, names = "step", "step_clk2q", ["rel", "conv", "dev", "passes"]
        meta = {"var": "rel_clk2q", "scale": "1"}
    values = {"step_clk2q": {(0, 0): {"rel": 0.001, "conv": 0.0, "dev": 0.01, "passes": 10.0}}}
    with pytest.raises(SimError, match="did not bring"):
        cellrun._steps(type("Spec", (), {"name": "x"})(), [S()], values)
    with pytest.raises(SimError, match="no complete RES"):
        cellrun._steps(type("Spec", (), {"name": "x"})(), [S()], {})


def test_merge_loads_puts_the_inner_columns_between_the_outer_ones_in_load_order():
    outer = {"value": [[1.5, 0.4], [1.3, 0.2]], "rail": [[True, False], [False, False]], "win": [[0, 1], [1, 0]]}
    inner = {"value": [[1.1, 0.9, 0.7], [1.0, 0.8, 0.6]], "rail": [[False] * 3, [False, True, False]],
             "win": [[1, 1, 0], [0, 0, 1]]}
    got = cellrun._merge_loads(outer, [1e-15, 9e-15], inner, [2e-15, 4e-15, 6e-15],
                               [1e-15, 2e-15, 4e-15, 6e-15, 9e-15])
    assert got["value"] == [[1.5, 1.1, 0.9, 0.7, 0.4], [1.3, 1.0, 0.8, 0.6, 0.2]]
    assert got["rail"] == [[True, False, False, False, False], [False, False, True, False, False]]
    assert got["win"] == [[0, 1, 1, 0, 1], [1, 0, 0, 1, 0]]


def test_noise_step_check_that_cannot_judge_or_did_not_converge_is_simerror():
    class S:
        kind, table, names = "step", "step_noise", ["rel", "conv", "rail", "bad", "passes", "klim"]
        meta = {"var": "rel_noise", "scale": "20e-12", "noise": True, "width": 1.28e-9}
    good = {"rel": 0.125, "conv": 1.0, "rail": 0.0, "bad": 0.0, "passes": 1.0, "klim": 300.0}
    spec = type("Spec", (), {"name": "x"})()
    got = cellrun._steps(spec, [S()], {"step_noise": {(0, 0): good}})
    assert got["rel_noise"]["rel"] == 0.125 and got["rel_noise"]["klim"] == 300
    for bad, words in ((dict(good, rail=1.0), "survives the rail-high glitch"),
                       (dict(good, bad=1.0), "fails without a glitch"),
                       (dict(good, conv=0.0), "did not keep")):
        with pytest.raises(SimError, match=words):
            cellrun._steps(spec, [S()], {"step_noise": {(0, 0): bad}})
