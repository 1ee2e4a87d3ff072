from decimal import Decimal
from pathlib import Path

import pytest

from cusp.check import arrivals as A
from cusp.check import into_kit as K
from cusp.liberty.model import Library, Value
from cusp.liberty.ops import merge as real_merge
from cusp.liberty.parse import parse_file
from cusp.spice.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "into_kit"
KIT = CASES / "kit.lib"
WRITTEN = CASES / "written.lib"
SHIPPED_TT = Kit().liberty("tt_025C_1v80")
DESIGN = A.design_endpoints(*A.read_design(ROOT / A.NETLIST))

LINE = "endpoint {pin} {a} setup rise arrival {arr} ns required 10.000000 ns slack {slack} ns"


def output(rows):
    lines = [LINE.format(pin=p, a=a, arr=arr, slack=s) for p, a, arr, s in rows]
    return "\n".join(lines + [f"arrivals end: {len(lines)} lines"]) + "\n"


def run_of(rows, trouble=()):
    parsed, _ = A.read_output(output(rows), "test")
    return A.Run(Path("x.lib"), parsed, list(trouble), 0.0, 0.0)


# every endpoint of the design, setup and hold, arrival 1 ns and slack 9 ns
FULL = [(p, a, "1.000000", "9.000000") for p in DESIGN for a in A.ANALYSES]


def into(tmp_path, written=WRITTEN):
    kit = parse_file(KIT)
    target = tmp_path / "merged" / KIT.name
    checks, done = K.into_kit("small", written, parse_file(written), kit, KIT, target, K._Steps())
    return {c.name: c for c in checks}, done, target


def no_arc_mode(tmp_path):
    path = tmp_path / "written_no_arc_mode.lib"
    text = WRITTEN.read_text()
    path.write_text(text.replace('    default_arc_mode : "worst_edges";\n', ""))
    assert path.read_text() != text
    return path


# merge and compare

def test_small_kit_merged_passes_and_sta_reads_it_with_the_kit_s_count(tmp_path):
    checks, done, target = into(tmp_path)
    assert done and all(c.passed for c in checks.values()), [c.lines() for c in checks.values()]
    assert list(checks) == ["rest", "merge", "count", "written cells", "kit cells", "write"]
    assert "1 cell and the 1 template they use" in checks["written cells"].text
    assert "2 kit cells with the header" in checks["kit cells"].text
    read = K._sta(K.run_read, target, ROOT)
    c = K.sta_read_check("small", read, 3)
    assert c.passed, c.lines()
    assert "library ik_kit, 3 cells, no warning or error line" in c.text
    assert not K.sta_read_check("small", read, 4).passed


def test_merge_refusal_is_a_failure_naming_the_attribute(tmp_path):
    checks, done, _ = into(tmp_path, no_arc_mode(tmp_path))
    assert not done
    assert not checks["merge"].passed
    assert checks["merge"].text.startswith("refused: default_arc_mode: \"worst_edges\" in ")
    assert "absent in" in checks["merge"].text
    assert not checks["merged file"].passed and "count" not in checks


def test_written_cell_not_in_the_kit_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(WRITTEN.read_text().replace("ik__inv_1", "ik__inv_9"))
    checks, done, _ = into(tmp_path, path)
    assert not done and not checks["rest"].passed and "ik__inv_9" in checks["rest"].text


def edited_merge(cell: str):
    """merge, then one cell_rise value of `cell` in the merged library 1 ps larger."""
    def merge(libs, files):
        out = real_merge(libs, files)
        arc = Library(out).cell(cell).pins()[-1].timings()[0]
        values = arc.group.groups("cell_rise")[0].complex("values")
        row = values.args[0].as_floats()
        row[0] += 0.001
        values.args[0] = Value.floats(row)
        return out
    return merge


@pytest.mark.parametrize("cell, failed", [("ik__nand2_1", "kit cells"), ("ik__inv_1", "written cells")])
def test_a_cell_changed_by_the_merge_fails_its_comparison_only(tmp_path, monkeypatch, cell, failed):
    monkeypatch.setattr(K, "merge", edited_merge(cell))
    checks, _, _ = into(tmp_path)
    assert [n for n, c in checks.items() if not c.passed] == [failed]
    assert "1 difference" in checks[failed].text
    assert f"cell({cell})" in checks[failed].differences[0] and "cell_rise" in checks[failed].differences[0]


def test_count_other_than_the_kit_s_fails_one_either_side():
    kit = parse_file(KIT)
    expected = len(kit.groups("cell"))
    assert K.count_check("small", kit, expected).passed
    fewer = kit.copy()
    fewer.items.remove(fewer.groups("cell")[0])
    assert not K.count_check("small", fewer, expected).passed
    more = kit.copy()
    more.items.append(more.groups("cell")[0].copy())
    c = K.count_check("small", more, expected)
    assert not c.passed and "4 cells" in c.text and "named twice: ik__buf_1" in c.text
    assert not K.count_check("small", kit, expected + 1).passed
    assert not K.count_check("small", kit, expected - 1).passed


def test_comparison_that_compares_no_number_fails():
    c = K._compared("small", "kit cells", K.compare(K.Group("library", [], []), K.Group("library", [], [])), "none")
    assert not c.passed and "nothing was checked" in c.text


# inputs

def args(tmp_path, *written, shipped=KIT, arrivals=None):
    written = written or (WRITTEN,)
    return [*map(str, written), "--arrivals", str(arrivals or written[0]), "--shipped", str(shipped),
            "-o", str(tmp_path / "out"), "--root", str(ROOT)]


@pytest.mark.parametrize("case", ["written", "shipped", "arrivals", "garbled", "kit-cells"])
def test_missing_or_garbled_input_exits_2_with_one_line(tmp_path, capsys, case):
    argv = {"written": args(tmp_path, tmp_path / "absent.lib"),
            "shipped": args(tmp_path, shipped=tmp_path / "absent.lib"),
            "arrivals": args(tmp_path, arrivals=KIT),
            "garbled": args(tmp_path, ROOT / "tests/cases/liberty/missing_semicolon.lib"),
            "kit-cells": args(tmp_path) + ["--kit-cells", "428"]}[case]
    assert K.main(argv) == 2
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and err.startswith(f"{K.PROG}: error: "), err


def test_sta_missing_exits_2(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert K.main(args(tmp_path)) == 2
    assert capsys.readouterr().err == f"{K.PROG}: error: sta (OpenSTA) is not on PATH\n"


def test_small_kit_end_to_end_exits_1_on_the_unlinked_design_and_reports(tmp_path, capsys):
    # every merge check passes; the design's cells are not in the small kit, so the arrivals fail
    report = tmp_path / "into-kit.md"
    assert K.main(args(tmp_path) + ["--report", str(report)]) == 1
    out = capsys.readouterr().out.splitlines()
    verdicts = [ln.split(": ")[:3] for ln in out if ": PASS" in ln or ": FAIL" in ln]
    assert [v[1] for v in verdicts] == ["rest", "merge", "count", "written cells", "kit cells", "write", "sta read",
                                        "shipped against into_kit"]
    assert all(v[2].startswith("PASS") for v in verdicts[:-1]) and verdicts[-1][2].startswith("FAIL")
    assert out[-1].startswith("into-kit: 1 written library into the shipped file's 3 cells; 8 checks, 1 failed;")
    text = report.read_text()
    assert text.startswith("# The written libraries in the kit's tt file\n\nRun: `python -m cusp.check.into_kit ")
    assert " UTC, commit " in text
    for section in ("## Checks", "## Arrivals", "## Time"):
        assert section in text
    assert (tmp_path / "out" / "into_kit" / "kit.lib").is_file()


# sta output

@pytest.mark.parametrize("bad", [
    "liberty ik_kit cells 3\n",                                      # stopped early
    "liberty ik_kit cells three\nread end: 1 libraries\n",           # not a count
    "liberty ik_kit cells 3\nread end: 2 libraries\n",               # end line disagrees
    "liberty ik_kit cells 3\nread end: 1 libraries\nmore\n",         # after the end
    "ik_kit 3\nread end: 1 libraries\n",                             # not a library line
])
def test_unparsed_read_output_fails(bad):
    with pytest.raises(A.ArrivalsError):
        K.read_read_output(bad, "out")
    try:
        K.read_read_output(bad, "out")
    except A.ArrivalsError as e:
        assert not K.sta_read_check("small", e, 3).passed


def test_read_warning_fails():
    libraries, trouble = K.read_read_output("Warning: x.lib line 3, an attribute\nliberty x cells 3\n"
                                            "read end: 1 libraries\n", "out")
    c = K.sta_read_check("small", K.StaRead(libraries, trouble, 0.0, 0.0), 3)
    assert not c.passed and c.differences == ["warning or error line: Warning: x.lib line 3, an attribute"]


def test_unparsed_arrivals_line_from_sta_fails(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "sta"
    fake.write_text("#!/bin/sh\necho 'endpoint r1/D setup setup rise arrival 2.1 ns'\necho 'arrivals end: 1 lines'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    merged = K._sta(A.run_sta, KIT, ROOT)
    assert isinstance(merged, A.ArrivalsError)
    c, table = K.arrivals_check("small", run_of(FULL), merged, DESIGN)
    assert not c.passed and table == [] and "unparsed line" in c.differences[0]


# arrivals

def test_full_rows_pass_and_a_missing_merged_run_fails():
    c, table = K.arrivals_check("small", run_of(FULL), run_of(FULL), DESIGN)
    assert c.passed, c.lines()
    assert len(table) == 2 * len(DESIGN) and all(r["slack"] == 0 for r in table)
    c, _ = K.arrivals_check("small", run_of(FULL), None, DESIGN)
    assert not c.passed and "not run" in c.differences[0]


def test_endpoint_missing_on_one_side_fails_both_orders():
    fewer = [r for r in FULL if r[:2] != ("r2/D", "setup")]
    c, table = K.arrivals_check("small", run_of(FULL), run_of(fewer), DESIGN)
    assert not c.passed and c.differences == ["merged: r2/D setup not printed (the design has it)"]
    row = next(r for r in table if (r["pin"], r["analysis"]) == ("r2/D", "setup"))
    assert row["merged"] is None and row["arrival"] is None
    c, _ = K.arrivals_check("small", run_of(fewer), run_of(FULL), DESIGN)
    assert not c.passed and c.differences == ["shipped: r2/D setup not printed (the design has it)"]


def test_warning_either_side_fails():
    w = "Warning: arrivals.v line 12, module sky130_fd_sc_hd__dfxtp_4 not found."
    for shipped, merged, said in ((run_of(FULL, [w]), run_of(FULL), "shipped"),
                                  (run_of(FULL), run_of(FULL, [w]), "merged")):
        c, _ = K.arrivals_check("small", shipped, merged, DESIGN)
        assert not c.passed and c.differences == [f"sta with the {said} file: {w}"]


def test_unequal_arrivals_are_signed_merged_minus_shipped_both_orders():
    later = [(p, a, "1.250000", "8.750000") if (p, a) == ("r1/D", "setup") else (p, a, arr, s)
             for p, a, arr, s in FULL]
    a, b = run_of(FULL), run_of(later)
    def r1(table):
        return next(r for r in table if (r["pin"], r["analysis"]) == ("r1/D", "setup"))
    forward = r1(K.arrival_table(a.rows, b.rows, DESIGN))
    assert (forward["arrival"], forward["slack"], forward["required"]) == (Decimal("0.25"), Decimal("-0.25"), 0)
    backward = r1(K.arrival_table(b.rows, a.rows, DESIGN))
    assert (backward["arrival"], backward["slack"]) == (Decimal("-0.25"), Decimal("0.25"))
    c, _ = K.arrivals_check("small", a, b, DESIGN)
    assert c.passed and "largest slack difference -0.250000 ns at r1/D setup" in c.text
    c, _ = K.arrivals_check("small", b, a, DESIGN)
    assert c.passed and "largest slack difference +0.250000 ns at r1/D setup" in c.text


@pytest.mark.parametrize("r1, r2, pin, said", [("0.750000", "0.700000", "r2/D", "-0.300000"),
                                                ("0.700000", "0.750000", "r1/D", "-0.300000"),
                                                ("1.250000", "1.300000", "r2/D", "+0.300000"),
                                                ("1.300000", "1.250000", "r1/D", "+0.300000")])
def test_largest_slack_difference_is_picked_in_either_order(r1, r2, pin, said):
    merged = [(p, a, arr, {"r1/D": r1, "r2/D": r2}[p]) if (p, a) in (("r1/D", "setup"), ("r2/D", "setup"))
              else (p, a, arr, "1.000000") for p, a, arr, _ in FULL]
    shipped = [(p, a, arr, "1.000000") for p, a, arr, _ in FULL]
    c, _ = K.arrivals_check("small", run_of(shipped), run_of(merged), DESIGN)
    assert c.passed and f"largest slack difference {said} ns at {pin} setup" in c.text, c.text


@pytest.fixture(scope="module")
def shipped_run():
    run = K._sta(A.run_sta, SHIPPED_TT, ROOT)
    assert isinstance(run, A.Run), run
    return run


def test_shipped_tt_on_both_sides_with_sta_every_difference_zero(shipped_run):
    c, table = K.arrivals_check("extracted", shipped_run, shipped_run, DESIGN)
    assert c.passed, c.lines()
    assert len(table) == 24 and all(r[f] == 0 for r in table for f in A.FIGURES)


def test_design_that_does_not_link_with_sta_fails(shipped_run):
    # the small kit holds none of the design's cells: sta makes black boxes, warns and times nothing
    unlinked = K._sta(A.run_sta, KIT, ROOT)
    assert isinstance(unlinked, A.Run) and unlinked.rows == {}
    c, _ = K.arrivals_check("small", shipped_run, unlinked, DESIGN)
    assert not c.passed
    assert c.differences[0].startswith("sta with the merged file: Warning") and "not found" in c.differences[0]
    assert "merged: 0 endpoints printed, the design has 12" in c.differences
