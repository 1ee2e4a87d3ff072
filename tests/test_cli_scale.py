"""cusp scale: a hand-computed conversion of every kind and back, input_noise_width and the
ccsn stages included; nothing written and standard output empty on every error; the input
never touched; one ccsnoise corner converted to ff and to ps and back."""

import os
from pathlib import Path

import pytest

from clirun import CASES, cusp, one_line_error
from cusp.liberty.compare import compare
from cusp.liberty.model import Group, Library
from cusp.liberty.ops import scale
from cusp.liberty.parse import parse_file, parse_text
from cusp.spice.kit import Kit

KINDS = CASES / "scale_kinds.lib"
EXTRACTED = Path(__file__).parents[1] / "lib" / "extracted" / "cusp_tt_025C_1v80.lib"


def _at(lib: Group, *path) -> Group:
    """The group reached by (kind, name or index) steps from the library."""
    g = lib
    for kind, key in path:
        found = g.groups(kind)
        g = found[key] if isinstance(key, int) else next(x for x in found if x.name == key)
    return g


def _nums(g: Group, name: str) -> list[float]:
    """Numbers of simple attribute `name`, or of every argument of complex attribute `name`."""
    if g.get(name) is not None:
        return g.get(name).as_floats()
    return [x for a in g.complex(name).args for x in a.as_floats()]


def _stage(lib):
    return _at(lib, ("cell", 0), ("pin", "Y"), ("timing", 0), ("ccsn_first_stage", 0))


def _vector(lib, holder):
    return _at(_stage(lib), (holder, 0), ("vector", 0))


def _y_timing(lib):
    return _at(lib, ("cell", 0), ("pin", "Y"), ("timing", 0))


def _pin(lib, name):
    return _at(lib, ("cell", 0), ("pin", name))


# option, unit, way back, numbers that change (unit attribute included), hand-computed points:
# (where, attribute, values in the new unit)
CONVERSIONS = [
    ("--cap-unit", "1ff", "1pf", 28, [
        (lambda g: _pin(g, "A"), "capacitance", [2.5]),
        (lambda g: _pin(g, "A"), "rise_capacitance", [2.6]),
        (lambda g: _pin(g, "A"), "fall_capacitance", [2.4]),
        (lambda g: _pin(g, "Y"), "max_capacitance", [200]),
        (lambda g: _at(_y_timing(g), ("cell_rise", 0)), "index_2", [0.5, 200]),
        (lambda g: _at(_y_timing(g), ("cell_rise", 0)), "values", [0.1, 0.5, 0.2, 0.6]),
        (lambda g: _at(_y_timing(g), ("noise_immunity_high", 0)), "index_2", [0.5, 200]),
        (lambda g: _at(g, ("wire_load", 0)), "capacitance", [0.2]),
        (lambda g: _at(_pin(g, "Y"), ("internal_power", 0), ("rise_power", 0)), "values", [10, 11, 12, 13]),
        (_stage, "miller_cap_rise", [0.6]),
        (_stage, "miller_cap_fall", [0.2]),
        (lambda g: _vector(g, "output_voltage_fall"), "index_2", [1]),
        (lambda g: _vector(g, "propagated_noise_high"), "index_3", [1]),
        (lambda g: _vector(g, "propagated_noise_high"), "index_4", [0.4534, 0.4892]),
    ]),
    ("--time-unit", "1ps", "1ns", 39, [
        (lambda g: _at(_y_timing(g), ("cell_rise", 0)), "values", [100, 500, 200, 600]),
        (lambda g: _at(_y_timing(g), ("cell_rise", 0)), "index_1", [10, 1500]),
        (lambda g: _at(_y_timing(g), ("cell_rise", 0)), "index_2", [0.0005, 0.2]),
        (lambda g: _at(_y_timing(g), ("noise_immunity_high", 0)), "index_1", [20, 320, 5120]),
        (lambda g: _at(g, ("noise_lut_template", 0)), "index_1", [20, 320, 5120]),
        (lambda g: _at(_y_timing(g), ("noise_immunity_high", 0)), "values", [1.8, 1.8, 1.25, 1.3, 0.9, 0.95]),
        (lambda g: _at(_pin(g, "A"), ("timing", 0), ("rise_constraint", 0)), "values", [125, 250]),
        (lambda g: _pin(g, "A"), "max_transition", [1500]),
        (lambda g: g, "default_max_transition", [1500]),
        (lambda g: _vector(g, "output_voltage_fall"), "index_1", [10]),
        (lambda g: _vector(g, "output_voltage_fall"), "index_3", [12.1, 22.3]),
        (lambda g: _vector(g, "propagated_noise_high"), "index_2", [947]),
        (lambda g: _vector(g, "propagated_noise_high"), "index_4", [453.4, 489.2]),
        (lambda g: _at(_pin(g, "Y"), ("internal_power", 0), ("rise_power", 0)), "values", [0.01, 0.011, 0.012, 0.013]),
    ]),
    ("--voltage-unit", "1mV", "1V", 27, [
        (lambda g: _at(g, ("operating_conditions", 0)), "voltage", [1800]),
        (lambda g: g, "nom_voltage", [1800]),
        (lambda g: _at(_y_timing(g), ("noise_immunity_high", 0)), "values", [1800, 1800, 1250, 1300, 900, 950]),
        (lambda g: _at(_y_timing(g), ("noise_immunity_high", 0)), "index_1", [0.02, 0.32, 5.12]),
        (lambda g: _at(_stage(g), ("dc_current", 0)), "index_1", [-1800, 0, 1800]),
        (lambda g: _at(_stage(g), ("dc_current", 0)), "values", [9.4, 0.6, 0.05, 0.04, -0.2, -0.3]),
        (lambda g: _vector(g, "output_voltage_rise"), "values", [195, 585]),
        (lambda g: _vector(g, "propagated_noise_low"), "index_1", [1080]),
        (lambda g: _vector(g, "propagated_noise_low"), "values", [20.5, 32.9]),
        (lambda g: _at(_pin(g, "Y"), ("internal_power", 0), ("rise_power", 0)), "values",
         [10000, 11000, 12000, 13000]),
    ]),
    ("--resistance-unit", "1ohm", "1kohm", 2, [(lambda g: _at(g, ("wire_load", 0)), "resistance", [3])]),
    ("--current-unit", "1uA", "1mA", 7, [
        (lambda g: _at(_stage(g), ("dc_current", 0)), "values", [9400, 600, 50, 40, -200, -300]),
        (lambda g: _at(_stage(g), ("dc_current", 0)), "index_2", [0, 1.8]),
    ]),
    ("--leakage-power-unit", "1pW", "1nW", 3, [
        (lambda g: _at(g, ("cell", 0)), "cell_leakage_power", [12]),
        (lambda g: _at(g, ("cell", 0), ("leakage_power", 0)), "value", [15]),
    ]),
]


@pytest.mark.parametrize("option, unit, back, changed, points", CONVERSIONS, ids=[c[0] for c in CONVERSIONS])
def test_each_kind_converts_by_hand_and_back(capsys, tmp_path, option, unit, back, changed, points):
    code, out, err = cusp(capsys, "scale", KINDS, option, unit)
    assert (code, err) == (0, "")
    lib, got = parse_file(KINDS), parse_text(out)
    for where, name, want in points:
        assert _nums(where(got), name) == pytest.approx(want, rel=1e-12, abs=0), (option, name)
    c = compare(lib, got, limit=100)
    assert c.total == changed, c.differences
    converted = tmp_path / "converted.lib"
    converted.write_text(out)
    code, out, err = cusp(capsys, "scale", converted, option, back)
    c = compare(lib, parse_text(out))
    assert (code, err, c.equal) == (0, "", True), c.differences


def test_unit_attributes_rewritten(capsys):
    code, out, _ = cusp(capsys, "scale", KINDS, "--time-unit", "1ps", "--cap-unit", "1ff", "--voltage-unit", "1mV",
                        "--resistance-unit", "1ohm", "--current-unit", "1uA", "--leakage-power-unit", "1pW")
    got = parse_text(out)
    assert code == 0
    assert [got.get(n).as_str() for n in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                                          "leakage_power_unit")] == ["1ps", "1mV", "1uA", "1ohm", "1pW"]
    assert [a.as_str() for a in got.complex("capacitive_load_unit").args] == ["1", "ff"]


def test_noise_widths_of_lib_extracted_ns_to_ps_and_back(capsys, tmp_path):
    code, out, err = cusp(capsys, "scale", EXTRACTED, "--time-unit", "1ps", "-o", tmp_path / "ps.lib")
    assert (code, out, err) == (0, "", "")
    lib, ps = Library(parse_file(EXTRACTED)), Library(parse_file(tmp_path / "ps.lib"))
    noise = [(t, g) for t in lib.templates() for g in lib.templates()[t] if g.kind == "noise_lut_template"]
    assert noise
    for name, g in noise:
        assert g.get("variable_1").as_str() == "input_noise_width"
        widths = g.complex("index_1").args[0].as_floats()
        assert widths[0] == 0.02 and widths[-1] == 20.48
        assert ps.template(name).complex("index_1").args[0].as_floats() == pytest.approx(
            [w * 1000 for w in widths], rel=1e-12)
        assert ps.template(name).complex("index_2") == g.complex("index_2")
    tables = [(c.name, p.name, i, t) for c in lib.cells() for p in c.pins() for i, tm in enumerate(p.timings())
              for t in tm.group.groups() if t.kind.startswith("noise_immunity")]
    assert tables
    for cell, pin, i, t in tables:
        twin = ps.cell(cell).pin(pin).timings()[i].group.groups(t.kind)[0]
        assert twin.complex("index_1").args[0].as_floats()[0] == 20.0              # 0.02 ns
        assert twin.complex("values") == t.complex("values")                     # V, unchanged
    code, out, err = cusp(capsys, "scale", tmp_path / "ps.lib", "--time-unit", "1ns")
    c = compare(lib.group, parse_text(out))
    assert (code, err, c.equal) == (0, "", True), c.differences


def test_standard_output_leaves_the_input_untouched(capsys, tmp_path):
    path = tmp_path / "in.lib"
    path.write_bytes(KINDS.read_bytes())
    os.utime(path, (1_000_000_000, 1_000_000_000))
    code, out, err = cusp(capsys, "scale", path, "--cap-unit", "1ff")
    assert (code, err) == (0, "") and out
    assert path.read_bytes() == KINDS.read_bytes()
    assert path.stat().st_mtime == 1_000_000_000
    assert [p.name for p in tmp_path.iterdir()] == ["in.lib"]


BAD = [
    ([KINDS], "give at least one of --time-unit, --cap-unit, --voltage-unit, --resistance-unit, "
              "--current-unit, --leakage-power-unit"),
    ([KINDS, "--cap-unit", "1furlong"], "argument --cap-unit: cannot read unit '1furlong'"),
    ([KINDS, "--cap-unit", "1ns"], "argument --cap-unit: unit '1ns' is a time unit, expected a capacitance unit"),
    ([KINDS, "--time-unit", "1pf"], "argument --time-unit: unit '1pf' is a capacitance unit, expected a time unit"),
    ([CASES / "unknown_dimension.lib", "--time-unit", "1ps"],
     f"{CASES / 'unknown_dimension.lib'}: line 9: wire_budget_hint : 0.5 in pin(A) has no known dimension"),
    ([CASES / "scale_unknown_vector.lib", "--cap-unit", "1ff"],
     f"{CASES / 'scale_unknown_vector.lib'}: values at line 55 in vector(ccs_3): a vector in "
     "output_current_rise has no known dimension"),
    ([CASES / "scale_define_unknown.lib", "--cap-unit", "1ff"],
     'line 6: settle_hint : "0.5" in library(define_unknown) has no known dimension'),
    ([CASES / "default_a.lib", "--leakage-power-unit", "1pW"], "has no leakage_power_unit"),
    ([CASES / "missing_semicolon.lib", "--time-unit", "1ps"], f"{CASES / 'missing_semicolon.lib'}:4:20: "),
    ([CASES / "nokit.lib", "--time-unit", "1ps"], f"{CASES / 'nokit.lib'}: No such file or directory"),
]


@pytest.mark.parametrize("argv, words", BAD, ids=[w[:40] for _, w in BAD])
def test_errors_write_nothing(capsys, tmp_path, argv, words):
    code, out, err = cusp(capsys, "scale", *argv)
    assert (code, out) == (2, "")
    assert words in one_line_error(err, "scale")
    out_path = tmp_path / "out.lib"
    assert cusp(capsys, "scale", *argv, "-o", out_path)[:2] == (2, "")
    assert list(tmp_path.iterdir()) == []
    out_path.write_text("kept\n")
    assert cusp(capsys, "scale", *argv, "-o", out_path)[:2] == (2, "")
    assert out_path.read_text() == "kept\n"
    assert [p.name for p in tmp_path.iterdir()] == ["out.lib"]


def test_clk_width_of_the_ss_corners_is_kept(capsys):
    code, out, err = cusp(capsys, "scale", CASES / "scale_define.lib", "--time-unit", "1ps")
    got = parse_text(out)
    assert (code, err) == (0, "")
    assert got.get("clk_width").source() == '"0.0000000400"'
    assert _pin(got, "A").get("max_transition").as_float() == 1500


def test_output_into_a_missing_folder(capsys, tmp_path):
    out_path = tmp_path / "nokit" / "out.lib"
    code, out, err = cusp(capsys, "scale", KINDS, "--cap-unit", "1ff", "-o", out_path)
    assert (code, out) == (2, "")
    assert one_line_error(err, "scale") == f"cusp scale: error: {out_path}: No such file or directory"
    assert list(tmp_path.iterdir()) == []


def _ccsnoise() -> Path:
    path = Kit().liberty("ff_n40C_1v95_ccsnoise")
    assert path.is_file(), f"missing {path}"
    return path


@pytest.fixture(scope="module")
def ccsnoise():
    return parse_file(_ccsnoise())


def _first_stage(lib: Group) -> Group:
    for cell in lib.groups("cell"):
        for pin in cell.groups("pin"):
            for t in pin.groups("timing"):
                if t.groups("ccsn_first_stage"):
                    return t.groups("ccsn_first_stage")[0]
    raise AssertionError("no ccsn_first_stage in a timing group")


def test_ccsnoise_corner_converts_every_ccsn_value_and_back(ccsnoise):
    # ff and 10 ps at once: capacitance x1000 and time x100 tell the two dimensions apart
    out = scale(ccsnoise, {"capacitance": "1ff", "time": "10ps"})
    a, b = _first_stage(ccsnoise), _first_stage(out)
    assert _nums(b, "miller_cap_rise") == pytest.approx([x * 1000 for x in _nums(a, "miller_cap_rise")], rel=1e-12)
    assert _nums(b, "miller_cap_fall") == pytest.approx([x * 1000 for x in _nums(a, "miller_cap_fall")], rel=1e-12)
    for holder, factors in (("propagated_noise_high", (1, 100, 1000, 100, 1)),
                            ("propagated_noise_low", (1, 100, 1000, 100, 1)),
                            ("output_voltage_rise", (100, 1000, 100, None, 1)),
                            ("output_voltage_fall", (100, 1000, 100, None, 1))):
        va, vb = a.groups(holder)[0].groups("vector")[0], b.groups(holder)[0].groups("vector")[0]
        for name, factor in zip(("index_1", "index_2", "index_3", "index_4", "values"), factors):
            if factor is None:
                assert va.complex(name) is None and vb.complex(name) is None
                continue
            assert _nums(vb, name) == pytest.approx([x * factor for x in _nums(va, name)], rel=1e-12), (holder, name)
    dc_a, dc_b = a.groups("dc_current")[0], b.groups("dc_current")[0]
    assert [dc_b.complex(n) for n in ("index_1", "index_2", "values")] == \
        [dc_a.complex(n) for n in ("index_1", "index_2", "values")]
    c = compare(ccsnoise, scale(out, {"capacitance": "1pf", "time": "1ns"}), limit=5)
    assert c.equal, c.differences
    assert c.numbers > 3_000_000
