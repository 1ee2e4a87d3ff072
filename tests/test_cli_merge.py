"""cusp merge: each refusal in both orders of a and b (one line naming the attribute, both
values and both files; no output written), units reconciled, defaults written where they
differ, bad input."""

import pytest

from clirun import CASES, cusp, one_line_error
from cusp.liberty.compare import compare
from cusp.liberty.model import Library
from cusp.liberty.ops import merge
from cusp.liberty.parse import parse_file, parse_text

A = CASES / "merge_a.lib"

REFUSALS = [
    ("merge_b_threshold.lib", ["input_threshold_pct_rise: ", "50.0", "40.0"]),
    ("merge_b_derate.lib", ["slew_derate_from_library: ", "1.0", "0.5"]),
    ("merge_b_delay_model.lib", ["delay_model: ", '"table_lookup"', '"polynomial"']),
    ("merge_b_opcond.lib", ["operating_conditions (tt_025C_1v80): voltage: ", "1.8", "1.7"]),
    ("merge_b_variable.lib", ["template lu_table_template (del_2_2): variable_1: ", '"input_net_transition"',
                              '"related_pin_transition"']),
    ("merge_b_template.lib", ["template lu_table_template (del_2_2): index_2: ", 'index_2("1, 2")',
                              'index_2("1, 3")']),
    ("merge_b_cell_differs.lib", ["cell merge__buf_1 differs: pin(A) / capacitance: ", "0.0017", "0.0019"]),
]


@pytest.mark.parametrize("b, words", REFUSALS, ids=[r[0] for r in REFUSALS])
@pytest.mark.parametrize("a_first", [True, False], ids=["a_b", "b_a"])
def test_refusal_names_attribute_values_and_both_files(capsys, tmp_path, b, words, a_first):
    first, second = (A, CASES / b) if a_first else (CASES / b, A)
    what, va, vb = words if a_first else (words[0], words[2], words[1])
    code, out, err = cusp(capsys, "merge", first, second)
    assert (code, out) == (2, "")
    line = one_line_error(err, "merge")
    assert f"{what}{va} in {first}, {vb} in {second}" in line, line
    out_path = tmp_path / "ab.lib"
    assert cusp(capsys, "merge", first, second, "-o", out_path)[:2] == (2, "")
    assert list(tmp_path.iterdir()) == []
    out_path.write_text("kept\n")
    assert cusp(capsys, "merge", first, second, "-o", out_path)[:2] == (2, "")
    assert out_path.read_text() == "kept\n"
    assert [p.name for p in tmp_path.iterdir()] == ["ab.lib"]


def test_third_file_refused_names_first_and_third(capsys):
    third = CASES / "merge_b_threshold.lib"
    code, out, err = cusp(capsys, "merge", A, CASES / "merge_b_ff.lib", third)
    assert (code, out) == (2, "")
    assert f"input_threshold_pct_rise: 50.0 in {A}, 40.0 in {third}" in one_line_error(err, "merge")


@pytest.mark.parametrize("order", [("merge_a.lib", "merge_b_ff.lib"), ("merge_b_ff.lib", "merge_a.lib")])
def test_units_of_the_first_file_kept(capsys, tmp_path, order):
    paths = [CASES / n for n in order]
    out_path = tmp_path / "ab.lib"
    assert cusp(capsys, "merge", *paths, "-o", out_path) == (0, "", "")
    got = Library(parse_file(out_path))
    unit = got.group.complex("capacitive_load_unit").args[1].as_str()
    inv, buf = got.cell("inv_1").pin("A").capacitance, got.cell("buf_1").pin("A").capacitance
    # merge__inv_1 A: 2.5 ff; merge__buf_1 A: 0.0017 pf = 1.7 ff, in both files
    if order[0] == "merge_a.lib":
        assert (unit, inv, buf) == ("pf", pytest.approx(0.0025, rel=1e-12), 0.0017)
    else:
        assert (unit, inv, buf) == ("ff", 2.5, pytest.approx(1.7, rel=1e-12))
    assert [c.name for c in got.cells()] == ["merge__buf_1", "merge__inv_1"]
    c = compare(got.group, merge([parse_file(p) for p in paths], [str(p) for p in paths]))
    assert c.equal, c.differences


def test_merge_to_standard_output(capsys):
    code, out, err = cusp(capsys, "merge", A, CASES / "merge_b_ff.lib", CASES / "merge_b_ff.lib")
    assert (code, err) == (0, "")
    assert [c.name for c in Library(parse_text(out)).cells()] == ["merge__buf_1", "merge__inv_1"]


def test_differing_default_written_on_the_pins_that_inherit_it(capsys):
    code, out, _ = cusp(capsys, "merge", CASES / "default_a.lib", CASES / "default_b.lib")
    got = Library(parse_text(out))
    assert code == 0
    assert got.get("default_max_transition").as_float() == 1.5
    assert [got.cell("or2_1").pin(p).group.get("max_transition").as_float() for p in "ABX"] == [0.75, 1.0, 0.75]
    assert [got.cell("and2_1").pin(p).group.get("max_transition") for p in "AB"] == [None, None]
    code, out, _ = cusp(capsys, "merge", CASES / "default_b.lib", CASES / "default_a.lib")
    got = Library(parse_text(out))
    assert got.get("default_max_transition").as_float() == 0.75
    assert [got.cell("and2_1").pin(p).group.get("max_transition").as_float() for p in "AXB"] == [1.5, 1.2, 1.5]
    assert [got.cell("or2_1").pin(p).group.get("max_transition") for p in "AX"] == [None, None]


def test_default_that_cannot_be_written_refused_both_orders(capsys):
    b = CASES / "default_b_density.lib"
    for first, second in ((CASES / "default_a.lib", b), (b, CASES / "default_a.lib")):
        code, out, err = cusp(capsys, "merge", first, second)
        assert (code, out) == (2, "")
        line = one_line_error(err, "merge")
        assert "default_leakage_power_density" in line and str(first) in line and str(second) in line


def test_one_file_is_refused(capsys):
    code, out, err = cusp(capsys, "merge", A)
    assert (code, out) == (2, "")
    assert one_line_error(err, "merge") == "cusp merge: error: merge needs at least two Liberty files"


def test_missing_and_garbled_input_write_nothing(capsys, tmp_path):
    out_path = tmp_path / "ab.lib"
    missing = tmp_path / "nokit.lib"
    code, out, err = cusp(capsys, "merge", A, missing, "-o", out_path)
    assert (code, out) == (2, "")
    assert one_line_error(err, "merge") == f"cusp merge: error: {missing}: No such file or directory"
    garbled = CASES / "bad_string.lib"
    code, out, err = cusp(capsys, "merge", A, garbled, "-o", out_path)
    assert (code, out) == (2, "")
    assert one_line_error(err, "merge").startswith(f"cusp merge: error: {garbled}:5:26: unterminated string")
    assert list(tmp_path.iterdir()) == []
