import math
import shutil
import subprocess
from pathlib import Path

import pytest

from cusp.char.assemble import cell_group, library_group, template_name, templates
from cusp.char.cellspec import load
from cusp.char.corner import header_of
from cusp.liberty.model import Attr, Cell, Complex, Group
from cusp.liberty.ops import merge
from cusp.liberty.parse import parse_file
from cusp.liberty.units import library_units
from cusp.liberty.write import write_file

CASE = Path(__file__).parent / "cases" / "corner" / "header_tt_025C_1v80.lib"
GRID = ([1e-11, 5e-11, 2e-10], [5e-16, 4e-15])            # s, F: 3x2
OTHER = ([1e-11, 5e-11, 2e-10], [5e-16, 3e-15])


@pytest.fixture
def header(tmp_path):
    p = tmp_path / "header.lib"
    p.write_text(CASE.read_text().replace("TEMPERATURE", "25.000000000").replace("VOLTAGE", "1.8000000000"))
    return header_of(p, "tt_025C_1v80")


def _units(time_unit, cap):
    return library_units(Group.new("library", ["u"], [Attr.new("time_unit", time_unit),
                                                      Complex.new("capacitive_load_unit", cap)]))


def _table(start, grid):
    return [[start + (i * len(grid[1]) + j) * 1e-12 for j in range(len(grid[1]))] for i in range(len(grid[0]))]


def _arc(related, ttype, sense, kinds, start, grid=GRID):
    return {"pin": "Q", "related_pin": related, "timing_type": ttype, "timing_sense": sense,
            "index_1": list(grid[0]), "index_2": list(grid[1]),
            "tables": {k: _table(start + 1e-11 * n, grid) for n, k in enumerate(kinds)}}


def _data(short, grid=GRID):
    four = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    pins = {"CLK": {"rise_capacitance": 1.9e-15, "fall_capacitance": 1.8e-15},
            "D": {"rise_capacitance": 2.1e-15, "fall_capacitance": 2.0e-15}}
    arcs = [_arc("CLK", "rising_edge", None, four, 1e-10, grid)]
    if short == "dfrtp_1":
        pins["RESET_B"] = {"rise_capacitance": 3.7e-15, "fall_capacitance": 3.5e-15}
        arcs.append(_arc("RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"], 3e-10, OTHER))
    return {"area": 21.27, "pins": pins, "arcs": arcs}


def _first(cell, kind):
    g = Cell(cell).pin("Q").timings()[0].table(kind).group
    return g.complex("values").args[0].as_str(), g.complex("index_1").args[0].as_str()


def test_units_converted(header):
    ns = cell_group(load("dfxtp_4"), _data("dfxtp_4"), library_units(header["library"]))
    assert _first(ns, "cell_rise") == ("0.1, 0.101", "0.01, 0.05, 0.2")          # 1e-10 s in 1ns
    assert Cell(ns).pin("D").group.get("fall_capacitance").text == "0.002"      # 2e-15 F in 1pf
    assert Cell(ns).pin("CLK").capacitance == pytest.approx(0.00185, rel=1e-12)
    ps = cell_group(load("dfxtp_4"), _data("dfxtp_4"), _units("1ps", [1, "ff"]))
    assert _first(ps, "cell_rise") == ("100, 101", "10, 50, 200")
    assert Cell(ps).pin("D").group.get("fall_capacitance").text == "2"


def test_ff_with_and_without_clear(header):
    u = library_units(header["library"])
    x = Cell(cell_group(load("dfxtp_4"), _data("dfxtp_4"), u)).storage()
    r = Cell(cell_group(load("dfrtp_1"), _data("dfrtp_1"), u)).storage()
    assert [a.source() for a in x.args] == ['"IQ"', '"IQ_N"']
    assert [(a.name, a.value.as_str()) for a in x.attrs()] == [("clocked_on", "CLK"), ("next_state", "D")]
    assert r.get("clear").as_str() == "!RESET_B"


def test_table_shape_must_match_indices(header):
    d = _data("dfrtp_1")
    d["arcs"][1]["tables"]["fall_transition"][2].pop()                        # one value short
    with pytest.raises(ValueError, match="cell sky130_fd_sc_hd__dfrtp_1, pin Q, arc RESET_B clear, "
                                         r"table fall_transition: values are 3x\[2, 2, 1\], indices 3x2"):
        cell_group(load("dfrtp_1"), d, library_units(header["library"]))


@pytest.mark.parametrize("pin, drop", [("RESET_B", None), ("D", "fall_capacitance")])
def test_missing_pin_capacitance(header, pin, drop):
    d = _data("dfrtp_1")
    if drop:
        del d["pins"][pin][drop]
    else:
        del d["pins"][pin]
    with pytest.raises(ValueError, match=f"pin {pin}: no {drop or 'pin capacitance'}"):
        cell_group(load("dfrtp_1"), d, library_units(header["library"]))


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan, math.inf])
def test_non_positive_value(header, bad):
    d = _data("dfxtp_4")
    d["arcs"][0]["tables"]["cell_fall"][1][0] = bad
    with pytest.raises(ValueError, match="arc CLK rising_edge, table cell_fall: .* is not a positive finite"):
        cell_group(load("dfxtp_4"), d, library_units(header["library"]))


def test_indices_must_increase(header):
    d = _data("dfxtp_4", ([1e-11, 1e-11, 2e-10], GRID[1]))
    with pytest.raises(ValueError, match="arc CLK rising_edge: index_1: 1e-11 then 1e-11 does not strictly"):
        cell_group(load("dfxtp_4"), d, library_units(header["library"]))


def test_templates_shared_and_distinct(header):
    u = library_units(header["library"])
    ts = templates([_data("dfxtp_4"), _data("dfrtp_1")], u)
    names = [t.name for t in ts]
    assert names == sorted({template_name(*GRID), template_name(*OTHER)})
    assert template_name(*GRID) != template_name(*OTHER) and names[0].startswith("cusp_del_3x2_")
    t = next(t for t in ts if t.name == template_name(*OTHER))
    assert t.complex("index_2").args[0].as_str() == "0.0005, 0.003"
    assert t.get("variable_1").as_str() == "input_net_transition"


def test_fragments_merge_and_sta_reads_them(header, tmp_path):
    u = library_units(header["library"])
    files = []
    for short in ("dfxtp_4", "dfrtp_1"):
        d = _data(short)
        lib = library_group("cusp_tt_025C_1v80", header["items"], templates([d], u), [cell_group(load(short), d, u)])
        files.append(tmp_path / f"{short}.lib")
        write_file(lib, files[-1])
    merged = merge([parse_file(f) for f in files], [str(f) for f in files])
    assert [c.name for c in merged.groups("cell")] == ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1"]
    assert len(merged.groups("lu_table_template")) == 2
    out = tmp_path / "merged.lib"
    write_file(merged, out)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {out}\nexit\n")
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    run = subprocess.run(["sta", "-no_init", str(tcl)], capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text
    assert not [l for l in text.splitlines() if "Warning" in l or "Error" in l], text


def _noise(pin, sense, start):
    w, c = [2e-11, 1.6e-10, 6.4e-10], [5e-16, 5e-13]
    return {"pin": pin, "sense": sense, "index_1": w, "index_2": c,
            "values": [[start - 0.1 * i - 0.01 * j for j in range(2)] for i in range(3)],
            "rail": [[False] * 2 for _ in range(3)]}


def test_noise_groups_sit_in_the_arc_of_their_pin_and_every_table_goes_to_the_csv(header, tmp_path):
    from cusp.char.assemble import noise_rows_csv
    u = library_units(header["library"])
    d = _data("dfrtp_1")
    d["noise"] = [_noise("CLK", "low", 1.7), _noise("CLK", "high", 1.6), _noise("RESET_B", "high", 1.5),
                  _noise("D", "low", 1.4)]
    d["noise"][2]["rail"][0][1] = True
    cell = cell_group(load("dfrtp_1"), d, u)
    timings = Cell(cell).pin("Q").timings()
    kinds = [[g.kind for g in t.group.groups() if g.kind.startswith("noise")] for t in timings]
    assert [t.related_pin for t in timings] == ["CLK", "RESET_B"]
    assert kinds == [["noise_immunity_low", "noise_immunity_high"], ["noise_immunity_high"]]
    g = timings[0].group.groups("noise_immunity_low")[0]
    assert g.complex("index_1").args[0].as_str() == "0.02, 0.16, 0.64"          # ns
    assert g.complex("index_2").args[0].as_str() == "0.0005, 0.5"               # pF
    assert g.complex("values").args[1].as_str() == "1.6, 1.59"                  # V
    rows = noise_rows_csv("sky130_fd_sc_hd__dfrtp_1", "extracted", d, ["CLK", "RESET_B"])
    assert len(rows) == 4 * 3 * 2
    assert rows[0] == ["sky130_fd_sc_hd__dfrtp_1", "extracted", "CLK", "low", "0.02", "0.0005", "1.7", "no", "yes"]
    assert rows[13] == ["sky130_fd_sc_hd__dfrtp_1", "extracted", "RESET_B", "high", "0.02", "0.5", "1.49", "yes",
                        "yes"]
    assert rows[18] == ["sky130_fd_sc_hd__dfrtp_1", "extracted", "D", "low", "0.02", "0.0005", "1.4", "no", "no"]
    lib = library_group("cusp_tt_025C_1v80", header["items"], templates([d], u), [cell])
    assert any(t.kind == "noise_lut_template" for t in lib.groups())
    out = tmp_path / "noise.lib"
    write_file(lib, out)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {out}\nexit\n")
    run = subprocess.run(["sta", "-no_init", str(tcl)], capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0 and not [l for l in text.splitlines() if "Warning" in l or "Error" in l], text
