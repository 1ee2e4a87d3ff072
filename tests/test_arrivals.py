import bisect
from pathlib import Path

import pytest

from cusp.check import arrivals as A
from cusp.liberty.model import Library, Value
from cusp.liberty.parse import parse_file
from cusp.liberty.write import write_file
from cusp.spice.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
KIT_LIB = Kit().liberty(CORNER).parent
NAME = f"sky130_fd_sc_hd__{CORNER}.lib"
DESIGN = ["u_cg/GATE", "r1/D", "r2/D", "r2/RESET_B", "r3/D", "r3/SCD", "r3/SCE", "r4/D", "r4/DE", "l5/D", "y", "z"]
# r1 (dfxtp_4) CLK->Q at tt as sta reports it on the path r1/Q -> u_x2 -> r2/D: CLK transition 0.05295 ns,
# Q load 0.00564 pF (report_checks -through r1/Q -fields {slew cap})
R1_POINT = (0.05295, 0.00564)
CHECK_TYPES = ("setup_", "hold_", "recovery_", "removal_")

LINE = "endpoint {pin} {a} setup rise arrival {arr} ns required 10.000000 ns slack {slack} ns"


def text(rows, end=None):
    lines = [LINE.format(pin=p, a=a, arr=arr, slack=s) for p, a, arr, s in rows]
    return "\n".join(lines + [f"arrivals end: {len(lines) if end is None else end} lines"]) + "\n"


TWO = [("r1/D", "setup", "2.123832", "7.876168"), ("r2/D", "setup", "0.635127", "9.364873")]


def nearest(index, x):
    j = bisect.bisect_right(index, x)
    return min((k for k in (j - 1, j) if 0 <= k < len(index)), key=lambda k: abs(index[k] - x))


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The shipped tt file read once: the checked pins of the design's cells, a copy written as read, and a copy
    with one cell_fall value of dfxtp_4 CLK->Q (the grid point nearest r1's operating point) 1% larger."""
    base = tmp_path_factory.mktemp("arrivals")
    group = parse_file(KIT_LIB / NAME)
    lib = Library(group)
    checked = {}
    for short in list(A.CHECKED) + list(A.COMBINATIONAL):
        cell = lib.cell(short)
        checked[short] = tuple(p.name for p in cell.pins()
                               if any(t.timing_type.startswith(CHECK_TYPES) for t in p.timings()))
    (base / "copy").mkdir()
    write_file(group, base / "copy" / NAME)
    arc = next(t for t in lib.cell("dfxtp_4").pin("Q").timings() if t.related_pin == "CLK")
    table = arc.table("cell_fall", lib)
    i, j = nearest(table.index_1, R1_POINT[0]), nearest(table.index_2, R1_POINT[1])
    values = table.group.complex("values")
    row = values.args[i].as_floats()
    row[j] *= 1.01
    values.args[i] = Value.floats(row)
    (base / "edited").mkdir()
    write_file(group, base / "edited" / NAME)
    return {"checked": checked, "copy": base / "copy", "edited": base / "edited"}


@pytest.fixture(scope="module")
def shipped():
    return A.run_sta(KIT_LIB / NAME, ROOT)


# design

def test_checked_pins_are_those_of_the_kit_liberty(kit):
    assert kit["checked"] == {**A.CHECKED, **{c: () for c in A.COMBINATIONAL}}


def test_design_has_twelve_endpoints_each_kind_of_path():
    outputs, instances = A.read_design(ROOT / A.NETLIST)
    assert A.design_endpoints(outputs, instances) == DESIGN
    cells = {c.removeprefix("sky130_fd_sc_hd__") for c, _, _ in instances}
    assert set(A.CHECKED) <= cells


def test_design_garbled_unknown_cell_or_open_checked_pin_fails(tmp_path):
    good = (ROOT / A.NETLIST).read_text()
    cases = {"garbled": good.replace(".D(n1), .Q(q1));", ".D(n1) .Q(q1));"),
             "unknown": good.replace("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__dfbbp_1"),
             "statement": good.replace("  wire ck,", "  assign y = a;\n  wire ck,"),
             "open": good.replace(".DE(b), ", "")}
    for name, body in cases.items():
        assert body != good, name
        path = tmp_path / f"{name}.v"
        path.write_text(body)
        with pytest.raises(A.ArrivalsError):
            A.design_endpoints(*A.read_design(path))
    with pytest.raises(A.ArrivalsError, match="No such file"):
        A.read_design(tmp_path / "absent.v")


# sta output

def test_output_parsed_warnings_kept_apart():
    rows, trouble = A.read_output("Warning: x.lib line 3, an attribute\n" + text(TWO), "out")
    assert trouble == ["Warning: x.lib line 3, an attribute"]
    assert rows["r1/D", "setup"] == {"check": "setup", "edge": "rise", "arrival": "2.123832",
                                     "required": "10.000000", "slack": "7.876168"}


@pytest.mark.parametrize("bad", [
    text(TWO).replace("2.123832", "2.12383"),                     # five decimals
    text(TWO).replace(" ns slack", " slack"),                     # a unit left out
    text(TWO).replace("arrivals end: 2 lines\n", ""),             # stopped early
    text(TWO, end=3),                                             # end line disagrees
    text(TWO) + "extra\n",                                        # after the end
    text(TWO[:1] + TWO[:1]),                                      # an endpoint twice
    text(TWO).replace("endpoint r2/D", "r2/D"),                   # not an endpoint line
])
def test_garbled_output_fails(bad):
    with pytest.raises(A.ArrivalsError):
        A.read_output(bad, "out")


def test_one_digit_changed_is_named_both_orders():
    a, _ = A.read_output(text(TWO), "a")
    b, _ = A.read_output(text(TWO).replace("9.364873", "9.364874"), "b")
    assert A.compare(a, b) == ["r2/D setup slack: shipped 9.364873 ns, copy 9.364874 ns"]
    assert A.compare(b, a) == ["r2/D setup slack: shipped 9.364874 ns, copy 9.364873 ns"]
    assert A.compare(a, a) == []


def test_check_or_edge_changed_is_named():
    a, _ = A.read_output(text(TWO), "a")
    b, _ = A.read_output(text(TWO).replace("r1/D setup setup rise", "r1/D setup recovery fall"), "b")
    assert A.compare(a, b) == ["r1/D setup check: shipped setup, copy recovery",
                               "r1/D setup edge: shipped rise, copy fall"]


def test_endpoint_on_one_side_only_both_orders():
    a, _ = A.read_output(text(TWO), "a")
    b, _ = A.read_output(text(TWO[:1]), "b")
    assert A.compare(a, b) == ["r2/D setup: printed with the shipped, not with the copy"]
    assert A.compare(b, a) == ["r2/D setup: printed with the copy, not with the shipped"]


def test_worst_slack_is_least_in_both_orders():
    a, _ = A.read_output(text(TWO), "a")
    b, _ = A.read_output(text(TWO[::-1]), "b")
    assert A.worst(a, "setup") == A.worst(b, "setup") == (7.876168, "r1/D")
    hold = [("r1/D", "hold", "1.000000", "0.300001"), ("r2/D", "hold", "1.000000", "0.300000")]
    for rows in (hold, hold[::-1]):
        c, _ = A.read_output(text(rows), "c")
        assert A.worst(c, "hold") == (0.3, "r2/D")
    with pytest.raises(A.ArrivalsError):
        A.worst(a, "hold")


def test_warning_of_one_file_fails_both_orders_and_a_shared_one_does_not():
    def run(trouble):
        return A.Run(Path("x.lib"), {}, trouble, 0.0, 0.0)
    w = "Warning: cell sky130_fd_sc_hd__dfxtp_4 has no area"
    assert A.trouble_problems(run([w]), run([])) == ([f"sta with the shipped file only: {w}"], [])
    assert A.trouble_problems(run([]), run([w])) == ([f"sta with the copy only: {w}"], [])
    assert A.trouble_problems(run([w]), run([w])) == ([], [w])
    assert A.trouble_problems(run([w, w]), run([w])) == ([f"sta with the shipped file only: {w}"], [w])
    assert A.trouble_problems(run([w]), run([w, w])) == ([f"sta with the copy only: {w}"], [w])


def test_count_is_the_design_s(shipped):
    assert shipped.trouble == []
    assert A.count_problems(shipped.rows, DESIGN, "shipped") == []
    fewer = {k: v for k, v in shipped.rows.items() if k[0] != "r3/SCE"}
    assert A.count_problems(fewer, DESIGN, "copy") == ["copy: 11 endpoints printed, the design has 12",
                                                       "copy: r3/SCE hold not printed (the design has it)",
                                                       "copy: r3/SCE setup not printed (the design has it)"]
    hold_only = {k: v for k, v in shipped.rows.items() if k != ("z", "setup")}
    assert A.count_problems(hold_only, DESIGN, "copy") == ["copy: z setup not printed (the design has it)"]
    more = dict(shipped.rows)
    more["r9/D", "setup"] = more["r1/D", "setup"]
    assert A.count_problems(more, DESIGN, "copy") == ["copy: 13 endpoints printed, the design has 12",
                                                      "copy: r9/D setup printed, not an endpoint of the design"]


# with sta

def test_shipped_and_its_copy_equal_pass(kit, capsys):
    rc = A.main(["--shipped", str(KIT_LIB), "--copy", str(kit["copy"]), "--corner", CORNER, "--root", str(ROOT)])
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "12 endpoints compared, setup and hold" in out and "every corner equal" in out
    assert "worst setup slack 2.805824 ns (y), worst hold slack 0.289256 ns (r4/DE)" in out


def test_one_cell_fall_value_of_dfxtp_4_changed_fails_on_its_endpoint_both_orders(kit, shipped):
    edited = A.run_sta(kit["edited"] / NAME, ROOT)
    forward = A.compare(shipped.rows, edited.rows)
    assert [d.split(":")[0] for d in forward] == ["r2/D setup arrival", "r2/D setup slack"], forward
    backward = A.compare(edited.rows, shipped.rows)
    assert [d.split(":")[0] for d in backward] == ["r2/D setup arrival", "r2/D setup slack"], backward
    assert forward[0].startswith("r2/D setup arrival: shipped 0.635127 ns, copy ")


def test_missing_liberty_file_fails(tmp_path, capsys):
    rc = A.main(["--shipped", str(KIT_LIB), "--copy", str(tmp_path), "--corner", CORNER, "--root", str(ROOT)])
    err = capsys.readouterr().err
    assert rc == 2 and len(err.splitlines()) == 1 and "no copy Liberty file" in err


def test_one_file_on_both_sides_fails(capsys):
    rc = A.main(["--shipped", str(KIT_LIB), "--copy", str(KIT_LIB), "--corner", CORNER, "--root", str(ROOT)])
    err = capsys.readouterr().err
    assert rc == 2 and len(err.splitlines()) == 1 and "one file" in err


def test_garbled_corner_or_no_kit_fails(tmp_path, capsys, monkeypatch):
    assert A.main(["--copy", str(tmp_path), "--corner", "nokit", "--root", str(ROOT)]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert A.main(["--copy", str(tmp_path), "--corner", CORNER, "--root", str(ROOT)]) == 2
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and "PDK_ROOT" in err


def test_sta_missing_fails(kit, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(kit["copy"]))
    rc = A.main(["--shipped", str(KIT_LIB), "--copy", str(kit["copy"]), "--corner", CORNER, "--root", str(ROOT)])
    err = capsys.readouterr().err
    assert rc == 2 and err == "python -m cusp.check.arrivals: error: sta (OpenSTA) is not on PATH\n"


def test_sta_exit_non_zero_fails(kit, tmp_path, capsys):
    (tmp_path / NAME).write_text("library (x) {\n  foo : ;\n}\n")
    rc = A.main(["--shipped", str(tmp_path), "--copy", str(kit["copy"]), "--corner", CORNER, "--root", str(ROOT)])
    err = capsys.readouterr().err
    assert rc == 2 and len(err.splitlines()) == 1 and "exited with 1" in err and "syntax error" in err
