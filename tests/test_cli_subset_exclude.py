"""cusp subset -x: every cell but the named ones, the header and only the templates the kept cells use;
-x with -c, neither, an unknown name or every cell named: one error line, exit 2, nothing written."""
from pathlib import Path

import pytest

from clirun import CASES, cusp, one_line_error
from cusp.liberty.model import Group, Library
from cusp.liberty.parse import parse_file, parse_text

AB = CASES / "merge_b_ff.lib"
NEAREST = CASES / "nearest.lib"
CUT = Path(__file__).parent / "fixtures" / "liberty" / "kit_tt_header_inv_1.lib"


def _header(lib: Group) -> list:
    return [i for i in lib.items if not (isinstance(i, Group) and (i.kind == "cell" or i.kind.endswith("_template")))]


def _templates(lib: Group) -> list[str]:
    return [g.name for g in lib.groups() if g.kind.endswith("_template")]


def test_one_cell_left_out_keeps_the_other_and_only_its_templates(capsys, tmp_path):
    out = tmp_path / "s.lib"
    assert cusp(capsys, "subset", AB, "-x", "buf_1", "-o", out) == (0, "", "")
    lib, sub = parse_file(AB), parse_file(out)
    assert _header(sub) == _header(lib)
    assert _templates(lib) == ["power_outputs_1", "del_2_2", "del_2_3"]
    assert _templates(sub) == ["power_outputs_1", "del_2_3"]
    assert sub.groups("cell") == [Library(lib).cell("inv_1").group]


@pytest.mark.parametrize("path, left_out", [(AB, ["inv_1"]), (AB, ["buf_1"]), (NEAREST, ["dfxtp_4"]),
                                            (NEAREST, ["near__inv_1", "dfrtp_2", "dfxtp_1"])])
def test_exclude_writes_what_cells_of_the_rest_writes(capsys, path, left_out):
    names = [c.name for c in Library(parse_file(path)).cells()]
    rest = [n for n in names if not any(n == x or n.endswith("__" + x) for x in left_out)]
    code, without, err = cusp(capsys, "subset", path, "-x", ",".join(left_out))
    assert (code, err) == (0, "")
    assert cusp(capsys, "subset", path, "-c", ",".join(rest)) == (0, without, "")
    assert [c.name for c in Library(parse_text(without)).cells()] == rest


def test_short_full_and_repeated_names(capsys):
    code, out, err = cusp(capsys, "subset", NEAREST, "-x", "dfxtp_1,near__dfrtp_1", "-x", "dfxtp_1")
    assert (code, err) == (0, "")
    assert [c.name for c in Library(parse_text(out)).cells()] == ["near__inv_1", "near__dfxtp_4", "near__dfrtp_2",
                                                                  "near__dfxtp_2"]


def _refused(capsys, tmp_path, argv, library=AB) -> str:
    """The error line of `cusp subset LIBRARY ARGV -o OUT`, checked to write nothing and keep an existing OUT."""
    out = tmp_path / "s.lib"
    code, stdout, err = cusp(capsys, "subset", library, *argv, "-o", out)
    assert (code, stdout) == (2, "")
    assert list(tmp_path.iterdir()) == []
    out.write_text("kept\n")
    assert cusp(capsys, "subset", library, *argv, "-o", out)[:2] == (2, "")
    assert out.read_text() == "kept\n" and [p.name for p in tmp_path.iterdir()] == ["s.lib"]
    return one_line_error(err, "subset")


def test_unknown_name_names_the_nearest(capsys, tmp_path):
    line = _refused(capsys, tmp_path, ["-x", "inv_1,buf_4"])
    assert line == f"cusp subset: error: {AB}: library merge_b_ff has no cell 'buf_4'; nearest: merge__buf_1, merge__inv_1"


@pytest.mark.parametrize("argv, words", [
    (["-x", "inv_1", "-c", "buf_1"], "argument -c/--cells: not allowed with argument -x/--exclude"),
    (["-c", "buf_1", "-x", "inv_1"], "argument -x/--exclude: not allowed with argument -c/--cells"),
    ([], "one of the arguments -c/--cells -x/--exclude is required"),
    (["-x", ","], "subset needs at least one cell name to leave out"),
])
def test_usage_errors(capsys, tmp_path, argv, words):
    assert _refused(capsys, tmp_path, argv) == f"cusp subset: error: {words}"


@pytest.mark.parametrize("library, argv, words", [
    (AB, ["-x", "buf_1,inv_1"], "every cell of library merge_b_ff is left out"),
    (AB, ["-x", "merge__inv_1", "-x", "buf_1"], "every cell of library merge_b_ff is left out"),
    (CUT, ["-x", "inv_1"], "every cell of library sky130_fd_sc_hd__tt_025C_1v80 is left out"),
])
def test_every_cell_left_out(capsys, tmp_path, library, argv, words):
    assert _refused(capsys, tmp_path, argv, library) == f"cusp subset: error: {words}: no cell would be kept"


def test_missing_input(capsys, tmp_path):
    missing = tmp_path / "nokit.lib"
    code, out, err = cusp(capsys, "subset", missing, "-x", "inv_1")
    assert (code, out) == (2, "")
    assert one_line_error(err, "subset") == f"cusp subset: error: {missing}: No such file or directory"
