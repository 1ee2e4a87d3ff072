"""merge: refusals name the attribute, both values and both files; units reconciled;
cells kept once or refused; library defaults written where they differ; subset."""

from pathlib import Path

import pytest

from cusp.liberty.errors import LibertyLookupError, MergeError
from cusp.liberty.model import Library
from cusp.liberty.ops import merge, merge_files, subset
from cusp.liberty.parse import parse_file


@pytest.fixture
def liberty_cases() -> Path:
    """tests/cases/liberty, the hand-written Liberty inputs."""
    return Path(__file__).parent / "cases" / "liberty"


def _merge(cases, *names):
    paths = [cases / n for n in names]
    return merge([parse_file(p) for p in paths], [str(p) for p in paths])


def _refusal(cases, *names) -> str:
    with pytest.raises(MergeError) as e:
        _merge(cases, *names)
    return str(e.value)


@pytest.mark.parametrize("b, words", [
    ("merge_b_threshold.lib", ["input_threshold_pct_rise", "50.0", "40.0"]),
    ("merge_b_opcond.lib", ["operating_conditions (tt_025C_1v80)", "voltage", "1.8", "1.7"]),
    ("merge_b_template.lib", ["del_2_2", "index_2", '"1, 2"', '"1, 3"']),
])
def test_refusals_name_attribute_values_and_files(liberty_cases, b, words):
    for first, second in (("merge_a.lib", b), (b, "merge_a.lib")):
        msg = _refusal(liberty_cases, first, second)
        for w in words + [str(liberty_cases / first), str(liberty_cases / second)]:
            assert w in msg, (w, msg)


def test_units_reconciled_and_equal_cell_kept_once(liberty_cases):
    # merge_b_ff.lib holds merge__buf_1 in ff (equal to merge_a.lib's in pf) and a new merge__inv_1
    merged = _merge(liberty_cases, "merge_a.lib", "merge_b_ff.lib")
    assert merged.complex("capacitive_load_unit").args[1].as_str() == "pf"
    lib = Library(merged)
    assert [c.name for c in lib.cells()] == ["merge__buf_1", "merge__inv_1"]
    assert lib.cell("buf_1").group == parse_file(liberty_cases / "merge_a.lib").groups("cell")[0]
    inv = lib.cell("inv_1")
    assert inv.pin("A").capacitance == pytest.approx(0.0025, rel=1e-12)
    y = inv.pin("Y").group
    assert y.get("max_capacitance").as_float() == pytest.approx(0.25, rel=1e-12)
    power = y.groups("internal_power")[0].groups("rise_power")[0]
    assert power.complex("values").args[1].as_floats() == pytest.approx([0.024, 0.026], rel=1e-12)
    rise = inv.pin("Y").timings()[0].table("cell_rise", lib)
    assert rise.index_2 == pytest.approx([0.0005, 0.05, 0.2], rel=1e-12)
    # the template only merge_b_ff.lib holds comes after merge_a.lib's, in merge_a's units
    kinds = [(g.kind, g.name) for g in merged.groups() if g.kind.endswith("_template")]
    assert kinds[-1] == ("lu_table_template", "del_2_3")
    assert lib.template("del_2_3").complex("index_2").args[0].as_floats() == [1.0, 2.0, 3.0]


def test_cell_with_other_content_refused(liberty_cases):
    msg = _refusal(liberty_cases, "merge_a.lib", "merge_b_cell_differs.lib")
    for w in ["merge__buf_1", "pin(A) / capacitance", "0.0017", "0.0019",
              str(liberty_cases / "merge_a.lib"), str(liberty_cases / "merge_b_cell_differs.lib")]:
        assert w in msg, (w, msg)


def test_default_max_transition_written_into_the_other_librarys_pins(liberty_cases):
    ab = Library(_merge(liberty_cases, "default_a.lib", "default_b.lib"))
    assert ab.get("default_max_transition").as_float() == 1.5
    assert [c.name for c in ab.cells()] == ["default__and2_1", "default__or2_1"]
    or2, and2 = ab.cell("or2_1"), ab.cell("and2_1")
    assert [or2.pin(p).group.get("max_transition").as_float() for p in "ABX"] == [0.75, 1.0, 0.75]
    assert [and2.pin(p).group.get("max_transition") for p in "AB"] == [None, None]
    assert and2.pin("X").group.get("max_transition").as_float() == 1.2

    ba = Library(_merge(liberty_cases, "default_b.lib", "default_a.lib"))
    assert ba.get("default_max_transition").as_float() == 0.75
    assert [c.name for c in ba.cells()] == ["default__or2_1", "default__and2_1"]
    or2, and2 = ba.cell("or2_1"), ba.cell("and2_1")
    assert [and2.pin(p).group.get("max_transition").as_float() for p in "AXB"] == [1.5, 1.2, 1.5]
    assert [or2.pin(p).group.get("max_transition") for p in "AX"] == [None, None]


def test_default_that_cannot_be_written_on_a_pin_refused(liberty_cases):
    for pair in (("default_a.lib", "default_b_density.lib"), ("default_b_density.lib", "default_a.lib")):
        msg = _refusal(liberty_cases, *pair)
        for w in ["default_leakage_power_density", "0.0", "0.5", "cannot be written",
                  str(liberty_cases / pair[0]), str(liberty_cases / pair[1])]:
            assert w in msg, (w, msg)


def test_merge_files_writes_the_merged_library(liberty_cases, tmp_path):
    out = tmp_path / "ab.lib"
    merged = merge_files([liberty_cases / "merge_a.lib", liberty_cases / "merge_b_ff.lib"], out)
    assert parse_file(out) == merged


def test_subset_keeps_named_cells_and_used_templates(liberty_cases):
    lib = parse_file(liberty_cases / "small.lib")
    sub = subset(lib, ["dff_1"])
    assert sorted(Library(sub).templates()) == ["del_2_2", "driver_waveform_template",
                                                "power_inputs_1", "power_outputs_1", "vio_2_2"]
    assert sub.groups("cell") == lib.groups("cell")
    assert [a.name for a in sub.attrs()] == [a.name for a in lib.attrs()]
    with pytest.raises(LibertyLookupError, match="no cell 'nokit_dff'"):
        subset(lib, ["nokit_dff"])


def _with(cases, tmp_path, name, extra):
    """merge_a.lib with library-level attributes added after its time_unit line, as tmp_path/name."""
    text = (cases / "merge_a.lib").read_text().replace('    time_unit : "1ns";\n', '    time_unit : "1ns";\n' + extra, 1)
    p = tmp_path / name
    p.write_text(text)
    return p


@pytest.mark.parametrize("a_extra, b_extra, words", [
    ('    driver_model : "ramp";\n', '    driver_model : "waveform";\n', 'driver_model: "ramp" in'),
    ('    min_pulse_width_mode : "max";\n', "", 'min_pulse_width_mode: "max" in'),
    ('    bus_naming_style : "%s[%d]";\n', '    bus_naming_style : "%s<%d>";\n', "bus_naming_style"),
])
def test_other_library_attribute_that_differs_refused_both_orders(liberty_cases, tmp_path, a_extra, b_extra, words):
    a = _with(liberty_cases, tmp_path, "a.lib", a_extra)
    b = _with(liberty_cases, tmp_path, "b.lib", b_extra)
    for first, second in ((a, b), (b, a)):
        with pytest.raises(MergeError) as e:
            merge([parse_file(first), parse_file(second)], [str(first), str(second)])
        said = str(e.value)
        assert said.startswith(words.split(":")[0] + ":") and str(first) in said and str(second) in said
        assert first is b or said.startswith(words)


def test_metadata_that_differs_is_the_first_files(liberty_cases, tmp_path):
    a = _with(liberty_cases, tmp_path, "a.lib", '    comment : "one";\n    revision : 1.0;\n')
    b = _with(liberty_cases, tmp_path, "b.lib", '    comment : "two";\n    revision : 2.0;\n    date : "today";\n')
    got = merge([parse_file(a), parse_file(b)], [str(a), str(b)])
    assert (got.get("comment").as_str(), got.get("revision").as_str(), got.get("date")) == ("one", "1.0", None)
