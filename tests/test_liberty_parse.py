"""Grammar errors with file:line:col, nothing written on error, and read-write-read round trips."""

import os
from pathlib import Path

import pytest

from cusp.liberty.errors import LibertySyntaxError, MergeError
from cusp.liberty.model import Library
from cusp.liberty.ops import merge_files, subset
from cusp.liberty.parse import parse_file, parse_text
from cusp.liberty.write import write_file, write_text


@pytest.fixture
def liberty_cases() -> Path:
    """tests/cases/liberty, the hand-written Liberty inputs."""
    return Path(__file__).parent / "cases" / "liberty"

GARBLED = [
    # file, line, column, words the message holds
    ("unclosed_group.lib", 6, 5, "garbled__inv_1"),
    ("missing_semicolon.lib", 4, 20, "expected ';'"),
    ("bad_string.lib", 5, 26, "unterminated string"),
]


@pytest.mark.parametrize("name, line, col, words", GARBLED)
def test_garbled_input_names_file_line_col(liberty_cases, name, line, col, words):
    path = liberty_cases / name
    with pytest.raises(LibertySyntaxError) as e:
        parse_file(path)
    assert (e.value.filename, e.value.line, e.value.column) == (str(path), line, col)
    assert str(e.value).startswith(f"{path}:{line}:{col}: ")
    assert words in str(e.value)


def test_missing_semicolon_before_brace_expects_semicolon():
    with pytest.raises(LibertySyntaxError) as e:
        parse_text('library (x) {\n  cell (a) {\n    area : 1 }\n}\n', "x.lib")
    assert str(e.value) == "x.lib:3:14: unexpected '}', expected one of ';', an operator"


@pytest.mark.parametrize("name", [g[0] for g in GARBLED])
def test_merge_files_writes_nothing_on_garbled_input(liberty_cases, tmp_path, name):
    out = tmp_path / "ab.lib"
    with pytest.raises(LibertySyntaxError):
        merge_files([liberty_cases / "merge_a.lib", liberty_cases / name], out)
    assert not out.exists()
    out.write_text("kept\n")
    with pytest.raises(LibertySyntaxError):
        merge_files([liberty_cases / "merge_a.lib", liberty_cases / name], out)
    assert out.read_text() == "kept\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ab.lib"]


def test_merge_files_writes_nothing_on_refusal(liberty_cases, tmp_path):
    out = tmp_path / "ab.lib"
    out.write_text("kept\n")
    with pytest.raises(MergeError):
        merge_files([liberty_cases / "merge_a.lib", liberty_cases / "merge_b_threshold.lib"], out)
    assert out.read_text() == "kept\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ab.lib"]


def test_round_trip_small_case(liberty_cases, tmp_path):
    lib = parse_file(liberty_cases / "small.lib")
    out = tmp_path / "small.lib"
    write_file(lib, out)
    again = parse_file(out)
    assert again == lib
    assert write_text(again) == out.read_text()
    assert again.get("comment").as_str() == 'a "quoted" word and a backslash \\'
    assert os.stat(out).st_mode & 0o777 == 0o666 & ~_umask()


def _umask() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return mask


def test_round_trip_sky130_hd_tt_subset(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the sky130 hd tt Liberty cannot be found"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"missing {path}"
    sub = subset(parse_file(path), ["dfxtp_4", "sky130_fd_sc_hd__dfrtp_1"])
    out = tmp_path / "sub.lib"
    write_file(sub, out)
    again = parse_file(out)
    assert again == sub
    view = Library(again)
    assert [c.name for c in view.cells()] == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_4"]
    assert sorted(view.templates()) == ["constraint_3_0_1", "del_1_7_7", "driver_waveform_template",
                                        "power_inputs_1", "power_outputs_1", "vio_3_3_1"]
    assert again.groups("normalized_driver_waveform")[0].name == "driver_waveform_template"
