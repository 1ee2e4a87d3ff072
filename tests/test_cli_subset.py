"""cusp subset: header kept, only used templates kept, nearest names on an unknown cell,
nothing written on error; the typed commands on the shipped tt corner (`cusp read
lib/hd_tt.lib --dump cells`, `cusp subset ... -o sub.lib`, and `cusp scale sub.lib
--cap-unit 1pf`, a no-op on the shipped header, already pF)."""

from pathlib import Path

import pytest

from clirun import CASES, cusp, one_line_error, typed
from cusp.liberty import dump
from cusp.liberty.compare import compare
from cusp.liberty.errors import LibertyLookupError
from cusp.liberty.model import Group, Library
from cusp.liberty.ops import find_cell
from cusp.liberty.parse import parse_file, parse_text
from cusp.spice.kit import Kit

SMALL = CASES / "small.lib"


def _header(lib: Group) -> list:
    """Library items other than cells and templates, in order."""
    return [i for i in lib.items if not (isinstance(i, Group) and (i.kind == "cell" or i.kind.endswith("_template")))]


def _templates(lib: Group) -> list[str]:
    return [g.name for g in lib.groups() if g.kind.endswith("_template")]


def test_subset_to_standard_output_keeps_header_and_used_templates(capsys):
    code, out, err = cusp(capsys, "subset", SMALL, "-c", "dff_1")
    assert (code, err) == (0, "")
    lib, sub = parse_file(SMALL), parse_text(out)
    assert _header(sub) == _header(lib)
    assert _templates(sub) == ["power_inputs_1", "power_outputs_1", "del_2_2", "driver_waveform_template", "vio_2_2"]
    assert sub.groups("cell") == lib.groups("cell")


def test_short_full_and_repeated_names(capsys, tmp_path):
    lib = CASES / "merge_b_ff.lib"
    code, out, err = cusp(capsys, "subset", lib, "-c", "inv_1,merge__inv_1", "-c", "inv_1", "-o", tmp_path / "s.lib")
    assert (code, out, err) == (0, "", "")
    sub = parse_file(tmp_path / "s.lib")
    assert [c.name for c in Library(sub).cells()] == ["merge__inv_1"]
    assert _templates(sub) == ["power_outputs_1", "del_2_3"]


def test_unknown_cell_names_the_nearest_and_writes_nothing(capsys, tmp_path):
    lib = CASES / "merge_b_ff.lib"
    code, out, err = cusp(capsys, "subset", lib, "-c", "inv_1,buf_4")
    assert (code, out) == (2, "")
    assert one_line_error(err, "subset") == (f"cusp subset: error: {lib}: library merge_b_ff has no cell 'buf_4'; "
                                             "nearest: merge__buf_1, merge__inv_1")
    out_path = tmp_path / "s.lib"
    assert cusp(capsys, "subset", lib, "-c", "buf_4", "-o", out_path)[:2] == (2, "")
    assert list(tmp_path.iterdir()) == []
    out_path.write_text("kept\n")
    assert cusp(capsys, "subset", lib, "-c", "buf_4", "-o", out_path)[:2] == (2, "")
    assert out_path.read_text() == "kept\n"
    assert [p.name for p in tmp_path.iterdir()] == ["s.lib"]


NEAREST = ("nearest: near__dfxtp_4, near__dfxtp_2, near__dfxtp_1, near__dfrtp_2, near__dfrtp_1")


def test_five_nearest_of_six_cells(capsys):
    code, out, err = cusp(capsys, "subset", CASES / "nearest.lib", "-c", "dfxtp_3")
    assert (code, out) == (2, "")
    assert one_line_error(err, "subset").endswith(f"library nearest has no cell 'dfxtp_3'; {NEAREST}")


def test_nearest_names_do_not_depend_on_cell_order():
    lib = parse_file(CASES / "nearest.lib")
    for items in (lib.items, lib.items[::-1]):
        with pytest.raises(LibertyLookupError) as e:
            find_cell(Library(Group(lib.kind, lib.args, items)), "dfxtp_3")
        assert str(e.value).endswith(NEAREST)


def test_full_name_compared_with_full_names(capsys):
    code, _, err = cusp(capsys, "subset", CASES / "merge_b_ff.lib", "-c", "merge__inv_2")
    assert code == 2
    assert one_line_error(err, "subset").endswith("no cell 'merge__inv_2'; nearest: merge__inv_1, merge__buf_1")


@pytest.mark.parametrize("argv, words", [
    (["-c", ","], "subset needs at least one cell name"),
    ([], "one of the arguments -c/--cells -x/--exclude is required"),
])
def test_usage_errors(capsys, argv, words):
    code, out, err = cusp(capsys, "subset", SMALL, *argv)
    assert (code, out) == (2, "")
    assert words in one_line_error(err, "subset")


def test_missing_and_garbled_input(capsys, tmp_path):
    missing = tmp_path / "nokit.lib"
    code, out, err = cusp(capsys, "subset", missing, "-c", "dff_1")
    assert (code, out) == (2, "")
    assert one_line_error(err, "subset") == f"cusp subset: error: {missing}: No such file or directory"
    garbled = CASES / "unclosed_group.lib"
    code, out, err = cusp(capsys, "subset", garbled, "-c", "inv_1", "-o", tmp_path / "s.lib")
    assert (code, out) == (2, "")
    assert one_line_error(err, "subset").startswith(f"cusp subset: error: {garbled}:6:5: ")
    assert list(tmp_path.iterdir()) == []


def _tt() -> Path:
    path = Kit().liberty("tt_025C_1v80")
    assert path.is_file(), f"missing {path}"
    return path


@pytest.fixture(scope="module")
def typed_dir(tmp_path_factory):
    """A folder whose lib/hd_tt.lib is a link to the kit's tt corner (read where it lies)."""
    work = tmp_path_factory.mktemp("typed")
    (work / "lib").mkdir()
    (work / "lib" / "hd_tt.lib").symlink_to(_tt())
    return work


@pytest.fixture(scope="module")
def tt():
    return parse_file(_tt())


@pytest.fixture(scope="module")
def typed_subset(typed_dir):
    """The typed `cusp subset hd_tt.lib -c dfxtp_4,dfrtp_1 -o sub.lib` on the shipped tt corner."""
    got = typed("subset", "lib/hd_tt.lib", "-c", "dfxtp_4,dfrtp_1", "-o", "sub.lib", cwd=typed_dir)
    assert (got.returncode, got.stdout, got.stderr) == (0, "", "")
    return typed_dir / "sub.lib"


def test_typed_read_dump_cells_of_the_tt_corner(typed_dir, tt):
    got = typed("read", "lib/hd_tt.lib", "--dump", "cells", cwd=typed_dir)
    assert (got.returncode, got.stderr) == (0, "")
    lines = got.stdout.splitlines()
    assert lines == dump.lines(tt, "cells")
    assert len(lines) == len(tt.groups("cell")) > 400
    assert "cell sky130_fd_sc_hd__dfxtp_4 area=23.772800000 pins=CLK,D,Q pg_pins=VGND,VNB,VPB,VPWR" in lines


def test_typed_subset_of_the_tt_corner(typed_subset, tt):
    sub = parse_file(typed_subset)
    assert _header(sub) == _header(tt)
    assert sorted(_templates(sub)) == ["constraint_3_0_1", "del_1_7_7", "driver_waveform_template",
                                       "power_inputs_1", "power_outputs_1", "vio_3_3_1"]
    assert [c.name for c in Library(sub).cells()] == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_4"]
    assert [c.group for c in Library(sub).cells()] == [Library(tt).cell(n).group for n in ("dfrtp_1", "dfxtp_4")]


def test_typed_cap_unit_1pf_is_a_no_op_on_the_shipped_header(typed_subset):
    got = typed("scale", typed_subset, "--cap-unit", "1pf")
    assert (got.returncode, got.stderr) == (0, "")
    c = compare(parse_file(typed_subset), parse_text(got.stdout))
    assert c.equal, c.differences
    assert c.numbers > 1000


def test_ff_and_back_on_the_shipped_header(typed_subset, tmp_path):
    ff, back = tmp_path / "ff.lib", tmp_path / "back.lib"
    for src, unit, dst in ((typed_subset, "1ff", ff), (ff, "1pf", back)):
        got = typed("scale", src, "--cap-unit", unit, "-o", dst)
        assert (got.returncode, got.stdout, got.stderr) == (0, "", "")
    sub, in_ff = Library(parse_file(typed_subset)), Library(parse_file(ff))
    assert in_ff.group.complex("capacitive_load_unit").args[1].as_str() == "ff"
    # dfxtp_4 CLK capacitance in pF as shipped, 1000x that in fF
    clk = sub.cell("dfxtp_4").pin("CLK").capacitance
    assert in_ff.cell("dfxtp_4").pin("CLK").capacitance == pytest.approx(clk * 1000, rel=1e-12)
    rise = in_ff.cell("dfxtp_4").pin("Q").timings()[0].table("cell_rise", in_ff)
    assert rise.index_2[0] == pytest.approx(0.5, rel=1e-12)          # 0.0005 pF
    assert rise.index_1[0] == pytest.approx(0.01, rel=1e-12)         # ns, unchanged
    c = compare(sub.group, parse_file(back))
    assert c.equal, c.differences
