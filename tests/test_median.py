import pytest

from cusp.char import median as M
from cusp.errors import CuspError, MedianError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
DFX = "sky130_fd_sc_hd__dfxtp_4"
DFR = "sky130_fd_sc_hd__dfrtp_1"


def _csv(tmp_path, body, header=HEADER):
    p = tmp_path / "reference.csv"
    p.write_text(header + body)
    return p


# decision at the bound

@pytest.mark.parametrize("bound", [25.0, 10.0])
@pytest.mark.parametrize("figure", ["delay", "pooled"])
def test_just_past_the_bound_is_out_just_under_is_in(bound, figure):
    past = {"pooled": 1.0, "delay": 1.0, figure: bound + 1e-4}
    under = {"pooled": 1.0, "delay": 1.0, figure: bound - 1e-4}
    at = {"pooled": bound, "delay": bound}
    d = M.decide({"past": past, "under": under, "at": at}, bound)
    assert [x["kept"] for x in d] == [False, True, True]
    words = "delays alone" if figure == "delay" else "pooled"
    assert d[0]["reason"] == f"{words} {bound:.1f}% > {bound:g}%"


def test_unequal_cells_in_both_orders_each_on_its_own_figure():
    a = {"pooled": 20.1, "delay": 31.5}
    b = {"pooled": 4.0, "delay": 3.0}
    for order in (["a", "b"], ["b", "a"]):
        d = M.decide({c: {"a": a, "b": b}[c] for c in order}, 25.0)
        assert [x["cell"] for x in d] == order
        got = {x["cell"]: x for x in d}
        assert not got["a"]["kept"] and got["a"]["reason"] == "delays alone 31.5% > 25%"
        assert got["b"]["kept"] and got["b"]["delay"] == 3.0


def test_both_misses_named_and_nan_refused():
    d = M.decide({DFX: {"pooled": 26.1, "delay": 30.7}}, 25.0)[0]
    assert d["reason"] == "delays alone 30.7% > 25%; pooled 26.1% > 25%"
    with pytest.raises(ValueError, match="not a number"):
        M.decide({DFX: {"pooled": float("nan"), "delay": 1.0}}, 25.0)


def test_rows_and_pending_line():
    d = M.decide({DFX: {"pooled": 20.1, "delay": 31.5}, DFR: {"pooled": 5.0, "delay": 6.0}}, 25.0)
    rows = M.markdown_rows(d, "plain", "kit-median-tt-plain")
    assert "kit-median-tt-plain" in rows[0]
    assert rows[2] == "| cell | netlist | pooled (%) | delays alone (%) | bound (%) | in the library |"
    assert rows[4] == f"| {DFX} | plain | 20.1 | 31.5 | 25 | no: delays alone 31.5% > 25% |"
    assert rows[5] == f"| {DFR} | plain | 5.0 | 6.0 | 25 | yes |"
    assert M.pending_row("cusp-plain", DFX, "tt", d[0], "plain") == (
        f"cusp-plain:liberty:{DFX}/tt/present    left out of the plain library: "
        "delays alone 31.5%, pooled 20.1% (bound 25%)")
    with pytest.raises(ValueError, match="no pending row"):
        M.pending_row("cusp-plain", DFR, "tt", d[1], "plain")


# pooled median from the reference

def test_pooled_ignores_constraints_and_takes_abs(tmp_path):
    p = _csv(tmp_path, f"{DFX},CLK-Q,rising_edge,cell_rise,0 0,70,100\n"
                       f"{DFX},CLK-Q,rising_edge,rise_transition,0 0,110,100\n"
                       f"{DFX},CLK-Q,rising_edge,cell_fall,0 0,120,100\n"
                       f"{DFX},CLK-D,setup_rising,rise_constraint,0 0,900,100\n"
                       f"{DFX},CLK-D,hold_rising,fall_constraint,0 0,900,100\n"
                       f"{DFR},CLK-D,setup_rising,rise_constraint,0 0,900,100\n")
    ref = M.read_reference(p)
    assert M.pooled(ref[DFX]) == pytest.approx(20.0)
    assert ref[DFX][3]["line"] == 5
    with pytest.raises(MedianError, match=DFR):
        M.pooled(ref[DFR])


def test_missing_reference_fails(tmp_path):
    with pytest.raises(MedianError, match="nokit.csv"):
        M.read_reference(tmp_path / "nokit.csv")


@pytest.mark.parametrize("body,words", [
    (f"{DFX},CLK-Q,rising_edge,cell_rise,0 0,3O5.1,305.0\n", "line 3: own_ps '3O5.1' is not a number"),
    (f"{DFX},CLK-Q,rising_edge,cell_rise,0 0,305.1,0\n", "line 3: kit_ps 0 ps is not positive"),
    (f"{DFX},CLK-Q,rising_edge,cell_rise,305.1,305.0\n", "line 3: 6 fields"),
])
def test_garbled_rows_fail_naming_file_and_line(tmp_path, body, words):
    p = _csv(tmp_path, f"{DFX},CLK-Q,rising_edge,cell_fall,0 0,300,300\n" + body)
    with pytest.raises(MedianError, match=f"reference.csv {words}"):
        M.read_reference(p)


def test_missing_column_fails(tmp_path):
    p = _csv(tmp_path, f"{DFX},CLK-Q,rising_edge,cell_rise,0 0,305.1\n",
             header="cell,arc,timing_type,table,index,own_ps\n")
    with pytest.raises(MedianError, match="reference.csv line 1: .*kit_ps") as e:
        M.read_reference(p)
    assert isinstance(e.value, CuspError)


# delays alone at the shipped grid points

SHIP = ([0.01, 1.5], [0.0005, 0.5], [[1.0, 2.0], [3.0, 4.0]])


def test_delay_median_picks_shipped_points_from_a_larger_grid():
    ours_rise = ([0.01, 0.1, 1.5 * (1 + 1e-9)], [0.0005, 0.02, 0.5],
                 [[0.9, 99.0, 2.2], [99.0, 99.0, 99.0], [3.0, 99.0, 4.4]])
    ours_fall = ([0.01, 1.5], [0.0005, 0.5], [[1.0, 2.0], [3.0, 4.0]])
    got = M.delay_median({"cell_rise": ours_rise, "cell_fall": ours_fall},
                         {"cell_rise": SHIP, "cell_fall": SHIP})
    # rise 10, 10, 0, 10 %; fall 0 % x 4
    assert got == pytest.approx(0.0)
    ours_fall = ([0.01, 1.5], [0.0005, 0.5], [[0.9, 2.2], [3.0, 4.0]])
    got = M.delay_median({"cell_rise": ours_rise, "cell_fall": ours_fall},
                         {"cell_rise": SHIP, "cell_fall": SHIP})
    assert got == pytest.approx(10.0)


def test_delay_median_fails_on_a_missing_shipped_index():
    ours = ([0.01, 1.5 * (1 + 1e-5)], [0.0005, 0.5], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(MedianError, match="cell_rise: shipped index_1 value 1.5 is not in our index_1"):
        M.delay_median({"cell_rise": ours, "cell_fall": SHIP}, {"cell_rise": SHIP, "cell_fall": SHIP})


def test_constraint_rows_with_negative_shipped_values_are_read_and_not_pooled(tmp_path):
    p = _csv(tmp_path, f"{DFR},CLK-D,setup_rising,rise_constraint,2 0,-5.4,-4.7057\n"
                       f"{DFR},CLK-Q,rising_edge,cell_rise,0 0,330.0,300.0\n")
    rows = M.read_reference(p)[DFR]
    assert len(rows) == 2 and M.pooled(rows) == pytest.approx(10.0)
