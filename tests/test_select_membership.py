import csv

import pytest

from cusp.char import select as S
from cusp.errors import MedianError
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file
from test_select_noise import DFR, DFX, LIB, all_pass, make_run, snapshot, verdicts

HEAD = ",".join(S.COLUMNS) + "\n"


def membership(path, rows, head=HEAD):
    """A kit_median.csv: rows (cell, netlist, kept)."""
    path.write_text(head + "".join(f"{c},{n},1.0,2.0,10.0,{k}\n" for c, n, k in rows))
    return path


# recorded_membership

def test_recorded_membership(tmp_path):
    path = membership(tmp_path / "m.csv", [(DFX, "extracted", "yes"), (DFR, "extracted", "no")])
    assert S.recorded_membership(path) == {DFX: True, DFR: False}


def test_recorded_membership_of_a_header_alone(tmp_path):
    assert S.recorded_membership(membership(tmp_path / "m.csv", [])) == {}


def test_recorded_membership_of_a_written_kit_median(tmp_path):
    decisions = [{"cell": DFX, "pooled": 3.25, "delay": 4.5, "bound": 10.0, "kept": True},
                 {"cell": DFR, "pooled": 12.5, "delay": 4.5, "bound": 10.0, "kept": False}]
    path = tmp_path / "kit_median.csv"
    path.write_text(S.kit_median_csv(decisions, "extracted"))
    assert S.recorded_membership(path) == {DFX: True, DFR: False}


@pytest.mark.parametrize("head", [
    "cell,netlist,pooled_pct,delay_pct,bound_pct\n",
    "cell,netlist,pooled_pct,delay_pct,bound_pct,kept,extra\n",
    "netlist,cell,pooled_pct,delay_pct,bound_pct,kept\n",
    "Cell,netlist,pooled_pct,delay_pct,bound_pct,kept\n",
    "cell;netlist;pooled_pct;delay_pct;bound_pct;kept\n",
    "",
])
def test_recorded_membership_refuses_a_bad_header(tmp_path, head):
    path = membership(tmp_path / "m.csv", [(DFX, "extracted", "yes")], head=head)
    with pytest.raises(MedianError, match="m.csv line 1: header is not"):
        S.recorded_membership(path)


def test_recorded_membership_refuses_an_empty_file(tmp_path):
    path = tmp_path / "m.csv"
    path.write_text("")
    with pytest.raises(MedianError, match="line 1: header is not"):
        S.recorded_membership(path)


@pytest.mark.parametrize("kept", ["Yes", "NO", "true", "1", "", " yes", "kept"])
def test_recorded_membership_refuses_a_kept_other_than_yes_or_no(tmp_path, kept):
    path = membership(tmp_path / "m.csv", [(DFX, "extracted", "yes"), (DFR, "extracted", kept)])
    with pytest.raises(MedianError, match="m.csv line 3: kept .* is not yes or no"):
        S.recorded_membership(path)


@pytest.mark.parametrize("line", [f"{DFX},extracted,1.0,2.0,10.0\n", f"{DFX},extracted,1.0,2.0,10.0,yes,yes\n", "\n"])
def test_recorded_membership_refuses_a_row_of_other_length(tmp_path, line):
    path = tmp_path / "m.csv"
    path.write_text(HEAD + line)
    with pytest.raises(MedianError, match="m.csv line 2: "):
        S.recorded_membership(path)


def test_recorded_membership_of_a_missing_file(tmp_path):
    with pytest.raises(MedianError, match="absent.csv: cannot read the recorded kit medians"):
        S.recorded_membership(tmp_path / "absent.csv")


@pytest.mark.parametrize("first, second", [("yes", "no"), ("no", "yes")])
def test_recorded_membership_refuses_a_cell_decided_twice(tmp_path, first, second):
    path = membership(tmp_path / "m.csv", [(DFX, "extracted", first), (DFX, "extracted", second)])
    with pytest.raises(MedianError):
        S.recorded_membership(path)


# select with a recorded membership

@pytest.fixture
def delay(monkeypatch):
    """The delays-alone figure (%) of every cell: made-up tables are not on the shipped grid."""
    figure = {"pct": 2.0}
    monkeypatch.setattr(S, "delay_figure", lambda *a: figure["pct"])
    return figure


def run(tmp_path, cells):
    out = make_run(tmp_path / "out", cells)
    return out, verdicts(tmp_path / "v.csv", all_pass(cells))


def select(out, v, member):
    return S.select(out, recorded=out / "kit_median_recorded.csv", noise_verdicts=v, membership=member)


def kept_column(out):
    return {r["cell"]: r["kept"] for r in csv.DictReader((out / "kit_median.csv").read_text().splitlines())}


def lib_cells(out):
    return [c.name for c in Library(parse_file(out / LIB)).cells()]


@pytest.mark.parametrize("kept, left", [(DFX, DFR), (DFR, DFX)])
def test_membership_decides_the_written_library(tmp_path, delay, kept, left):
    out, v = run(tmp_path, [DFX, DFR])
    member = membership(tmp_path / "m.csv", [(kept, "extracted", "yes"), (left, "extracted", "no")])
    got = select(out, v, member)
    assert {d["cell"]: d["kept"] for d in got["decisions"]} == {kept: True, left: False}
    assert lib_cells(out) == [kept]
    assert kept_column(out) == {kept: "yes", left: "no"}
    assert len(got["pending"]) == 1 and f"{left}/" in got["pending"][0]
    reason = {d["cell"]: d["reason"] for d in got["decisions"]}
    assert reason[left].startswith(f"left out by the decision recorded in {member}; ")
    assert reason[left].endswith("delays alone 2.0% and pooled 1.0% <= 10%")
    assert reason[kept].startswith(f"kept by the decision recorded in {member}")
    assert f"Which cells the written library holds is the decision recorded in {member}" in \
        (out / "kit_median.md").read_text()


def test_membership_keeps_a_cell_whose_own_figures_miss(tmp_path, delay):
    delay["pct"] = 10.5
    out, v = run(tmp_path, [DFX])
    member = membership(tmp_path / "m.csv", [(DFX, "extracted", "yes")])
    got = select(out, v, member)
    [d] = got["decisions"]
    assert d["kept"] and d["reason"].endswith("delays alone 10.5% > 10%")
    assert lib_cells(out) == [DFX] and got["pending"] == []


def test_without_membership_the_own_figures_decide(tmp_path, delay):
    delay["pct"] = 10.5
    out, v = run(tmp_path, [DFX])
    got = S.select(out, recorded=out / "kit_median_recorded.csv", noise_verdicts=v)
    assert [d["kept"] for d in got["decisions"]] == [False]
    assert lib_cells(out) == []


def test_membership_leaving_every_cell_out(tmp_path, delay):
    out, v = run(tmp_path, [DFX, DFR])
    member = membership(tmp_path / "m.csv", [(DFX, "extracted", "no"), (DFR, "extracted", "no")])
    got = select(out, v, member)
    assert lib_cells(out) == [] and len(got["pending"]) == 2
    assert "holds no cell" in (out / "kit_median.md").read_text()


def test_membership_naming_a_cell_the_run_lacks(tmp_path, delay):
    out, v = run(tmp_path, [DFX])
    member = membership(tmp_path / "m.csv", [(DFR, "extracted", "no"), (DFX, "extracted", "yes")])
    assert [d["kept"] for d in select(out, v, member)["decisions"]] == [True]


@pytest.mark.parametrize("write, words", [
    (lambda p: membership(p, [(DFX, "extracted", "yes")]), f"m.csv: no decision of {DFR}"),
    (lambda p: membership(p, [(DFX, "extracted", "yes"), (DFR, "extracted", "maybe")]),
     "m.csv line 3: kept 'maybe' is not yes or no"),
    (lambda p: membership(p, [(DFX, "extracted", "yes")], head="cell,kept\n"), "m.csv line 1: header is not"),
    (lambda p: p, "m.csv: cannot read the recorded kit medians"),
])
def test_bad_membership_refused_with_nothing_written(tmp_path, delay, write, words):
    out, v = run(tmp_path, [DFX, DFR])
    member = write(tmp_path / "m.csv")
    before = snapshot(out)
    with pytest.raises(MedianError, match=words):
        select(out, v, member)
    assert snapshot(out) == before


def test_membership_of_another_netlist_refused(tmp_path, delay):
    out, v = run(tmp_path, [DFX])
    member = membership(tmp_path / "m.csv", [(DFX, "plain", "no")])
    with pytest.raises(MedianError):
        select(out, v, member)
