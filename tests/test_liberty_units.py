"""Unit strings, and conversion of a library's values and unit attributes."""

from fractions import Fraction
from pathlib import Path

import pytest

from cusp.liberty.errors import UnitError
from cusp.liberty.model import Attr, Complex, Group, Library
from cusp.liberty.parse import parse_file
from cusp.liberty.units import convert, library_units, parse_unit


@pytest.fixture
def liberty_cases() -> Path:
    """tests/cases/liberty, the hand-written Liberty inputs."""
    return Path(__file__).parent / "cases" / "liberty"


@pytest.mark.parametrize("text, scale, dim", [
    ("1ns", Fraction(1, 10**9), "time"), ("10ps", Fraction(1, 10**11), "time"),
    ("1pf", Fraction(1, 10**12), "capacitance"), ("1ff", Fraction(1, 10**15), "capacitance"),
    ("1V", Fraction(1), "voltage"), ("1mV", Fraction(1, 1000), "voltage"),
    ("1mA", Fraction(1, 1000), "current"), ("1uA", Fraction(1, 10**6), "current"),
    ("1kohm", Fraction(1000), "resistance"), ("1nW", Fraction(1, 10**9), "leakage_power"),
])
def test_parse_unit(text, scale, dim):
    u = parse_unit(text)
    assert (u.scale, u.dimension) == (scale, dim)


@pytest.mark.parametrize("text", ["", "ns1", "1 parsec", "0ns", "1xs"])
def test_parse_unit_refuses_garbled(text):
    with pytest.raises(UnitError):
        parse_unit(text)


def test_parse_unit_refuses_other_dimension():
    with pytest.raises(UnitError, match="time unit, expected a capacitance unit"):
        parse_unit("1ns", "capacitance")


def _numbers(g: Group) -> list:
    """Every number in the tree, in order, as (where, floats)."""
    out = []
    for it in g.items:
        if isinstance(it, Group):
            out += _numbers(it)
        elif isinstance(it, Attr) and it.value.is_number_list():
            out.append((it.name, it.value.as_floats()))
        elif isinstance(it, Complex) and it.name not in ("capacitive_load_unit",):
            out += [(it.name, a.as_floats()) for a in it.args if a.is_number_list()]
    return out


def test_ns_to_ps_and_back_gives_the_same_values(liberty_cases):
    lib = parse_file(liberty_cases / "small.lib")
    ps = convert(lib, {"time": "1ps"})
    assert ps.get("time_unit").as_str() == "1ps"
    q = Library(ps).cell("dff_1").pin("Q").timings()[0].table("cell_rise")
    assert q.index_1 == [10.0, 1500.0] and q.index_2 == [0.0005, 0.2]
    assert q.values == [[280.0, 850.0], [380.0, 950.0]]
    back = convert(ps, {"time_unit": "1ns"})
    assert back.get("time_unit").as_str() == "1ns"
    assert _numbers(back) == _numbers(lib)


def test_cap_pf_to_ff_scales_capacitance_and_internal_power(liberty_cases):
    lib = parse_file(liberty_cases / "small.lib")
    ff = convert(lib, {"capacitance": "1ff"})
    assert ff.complex("capacitive_load_unit").args[1].as_str() == "ff"
    cell = Library(ff).cell("dff_1")
    clk, q = cell.pin("CLK").group, cell.pin("Q").group
    assert [clk.get(n).as_float() for n in ("capacitance", "rise_capacitance", "fall_capacitance")] \
        == [1.7, 1.8, 1.6]
    assert q.get("max_capacitance").as_float() == 300.0
    power = q.groups("internal_power")[0].groups("rise_power")[0]
    assert power.complex("values").args[0].as_floats() == [20.0, 21.0]
    assert power.complex("index_2").args[0].as_floats() == [0.5, 200.0]
    assert power.complex("index_1") == lib.groups("cell")[0].groups("pin")[2] \
        .groups("internal_power")[0].groups("rise_power")[0].complex("index_1")
    assert clk.groups("internal_power")[0].groups("rise_power")[0].complex("values").args[0] \
        .as_floats() == [30.0, 32.0]
    # time, voltage and leakage values keep their source text
    assert q.get("max_transition").text == "1.5000000000"
    assert ff.groups("operating_conditions")[0].get("voltage").text == "1.8000000000"
    assert ff.complex("voltage_map").args[1].text == "1.8000000000"
    assert cell.group.get("cell_leakage_power").text == "0.0120000000"


def test_voltage_change_scales_energy_by_its_square(liberty_cases):
    lib = parse_file(liberty_cases / "small.lib")
    mv = convert(lib, {"voltage": "1mV"})
    assert mv.groups("operating_conditions")[0].get("voltage").as_float() == 1800.0
    assert mv.complex("voltage_map").args[1].as_float() == 1800.0
    assert mv.get("nom_voltage").as_float() == 1800.0
    clk = Library(mv).cell("dff_1").pin("CLK").group
    assert clk.groups("internal_power")[0].groups("rise_power")[0].complex("values").args[0] \
        .as_floats() == [30000.0, 32000.0]


def test_leakage_and_header_defaults_convert(liberty_cases):
    lib = parse_file(liberty_cases / "small.lib")
    out = convert(lib, {"leakage_power": "1pW", "time": "1ps"})
    cell = out.groups("cell")[0]
    assert cell.get("cell_leakage_power").as_float() == 12.0
    assert cell.groups("leakage_power")[0].get("value").as_float() == 15.0
    assert out.get("default_max_transition").as_float() == 1500.0
    assert out.groups("normalized_driver_waveform")[0].complex("index_2").args[0].as_floats() \
        == [0.0, 0.5, 1.0]
    assert out.groups("normalized_driver_waveform")[0].complex("values").args[1].as_floats() \
        == [0.0, 1250.0, 2500.0]
    assert library_units(out)["leakage_power"].text == "1pW"


def test_unknown_dimension_under_unit_change_is_an_error(liberty_cases):
    lib = parse_file(liberty_cases / "unknown_dimension.lib")
    with pytest.raises(UnitError, match="wire_budget_hint"):
        convert(lib, {"time": "1ps"})
    assert convert(lib, {"time": "1ns", "capacitance": "1pf"}) == lib


def test_missing_cap_unit_cannot_be_converted(liberty_cases):
    lib = parse_file(liberty_cases / "default_a.lib")
    lib.items = [i for i in lib.items if getattr(i, "name", None) != "capacitive_load_unit"]
    with pytest.raises(UnitError, match="no capacitive_load_unit"):
        convert(lib, {"capacitance": "1ff"})
