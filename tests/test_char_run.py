import pytest

from cusp import cli
from cusp.char import cellrun, grids, results
from cusp.char.run import CellListError, char, read_cells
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
                                         ("dfxtp_4 dfrtp_1\n", "one cell a line")])
def test_garbled_cell_lists_fail(tmp_path, text, words):
    cells = tmp_path / "cells.txt"
    cells.write_text(text)
    with pytest.raises(CellListError, match=words):
        read_cells(cells, Kit())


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
