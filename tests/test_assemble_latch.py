"""The latch's and the clock gate's cell groups: latch, statetable, the internal pin and the clock-gating pin
attributes, as OpenSTA and Yosys read them with no warning; a cell file with a broken group is refused."""
import shutil
import subprocess
from dataclasses import replace

import pytest

from cusp.char.assemble import AssembleError, cell_group, library_group, templates
from cusp.char.cellspec import CellSpecError, load
from cusp.liberty.model import Cell
from cusp.liberty.units import library_units
from cusp.liberty.write import write_file
from test_assemble import _arc, header  # noqa: F401  (the header fixture)

GRID = ([1e-11, 1.5e-9], [5e-16, 1.5e-13])      # s, F
FOUR = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def _con(pin, related, ttype, tables, one_axis=False):
    i2 = None if one_axis else [1e-11, 1.5e-9]
    rows = [[1.0e-10], [2.0e-10]] if one_axis else [[1.0e-10, 1.2e-10], [1.1e-10, 1.3e-10]]
    return {"pin": pin, "related_pin": related, "timing_type": ttype, "index_1": [1e-11, 1.5e-9], "index_2": i2,
            "tables": {t: rows for t in tables}}


def _latch_data():
    both = ["rise_constraint", "fall_constraint"]
    return {"area": 15.0144, "leakage": [{"when": "D&!GATE_N&Q", "power": 8.2e-12}],
            "pins": {"D": {"rise_capacitance": 2.02e-15, "fall_capacitance": 2.02e-15},
                     "GATE_N": {"rise_capacitance": 1.98e-15, "fall_capacitance": 1.98e-15}},
            "arcs": [_arc("D", "combinational", "positive_unate", FOUR, 3e-10, GRID),
                     _arc("GATE_N", "falling_edge", "non_unate", FOUR, 4e-10, GRID)],
            "constraints": [_con("D", "GATE_N", "setup_rising", both), _con("D", "GATE_N", "hold_rising", both),
                            _con("GATE_N", "GATE_N", "min_pulse_width", both, one_axis=True)]}


def _gate_data():
    both = ["rise_constraint", "fall_constraint"]
    return {"area": 18.768, "leakage": [{"when": "CLK&GATE&GCLK", "power": 12.6e-12}],
            "pins": {"CLK": {"rise_capacitance": 4.3e-15, "fall_capacitance": 4.3e-15},
                     "GATE": {"rise_capacitance": 1.9e-15, "fall_capacitance": 1.87e-15}},
            "arcs": [dict(_arc("CLK", "combinational", "positive_unate", FOUR, 1e-10, GRID), pin="GCLK")],
            "constraints": [_con("GATE", "CLK", "setup_rising", both), _con("GATE", "CLK", "hold_rising", both),
                            _con("CLK", "CLK", "min_pulse_width", both, one_axis=True)]}


def _attrs(group):
    return [(a.name, a.value.as_str()) for a in group.attrs()]


def test_latch_group(header):
    cell = cell_group(load("dlxtn_1"), _latch_data(), library_units(header["library"]))
    lt = cell.groups("latch")[0]
    assert [a.as_str() for a in lt.args] == ["IQ", "IQ_N"]
    assert _attrs(lt) == [("data_in", "D"), ("enable", "!GATE_N")]
    assert not cell.groups("ff")
    assert Cell(cell).pin("Q").group.get("function").as_str() == "IQ"
    assert Cell(cell).pin("GATE_N").group.get("clock").as_str() == "true"
    senses = [(t.related_pin, t.timing_type, t.group.get("timing_sense").as_str()) for t in Cell(cell).pin("Q").timings()]
    assert senses == [("D", "combinational", "positive_unate"), ("GATE_N", "falling_edge", "non_unate")]


def test_clock_gate_groups(header):
    cell = cell_group(load("dlclkp_2"), _gate_data(), library_units(header["library"]))
    assert cell.get("clock_gating_integrated_cell").as_str() == "latch_posedge"
    st = cell.groups("statetable")[0]
    assert [a.as_str() for a in st.args] == ["CLK GATE", "M0"]
    assert st.get("table").as_str() == "L L : - : L, L H : - : H, H - : - : N"
    pins = {p: dict(_attrs(Cell(cell).pin(p).group)) for p in ("CLK", "GATE", "GCLK", "M0")}
    assert pins["CLK"]["clock_gate_clock_pin"] == "true" and pins["CLK"]["clock"] == "true"
    assert pins["GATE"]["clock_gate_enable_pin"] == "true" and "clock" not in pins["GATE"]
    assert pins["GCLK"]["clock_gate_out_pin"] == "true" and pins["GCLK"]["state_function"] == "(CLK*M0)"
    assert "function" not in pins["GCLK"]
    assert pins["M0"]["direction"] == "internal" and pins["M0"]["internal_node"] == "M0"


def test_opensta_and_yosys_read_both_cells(header, tmp_path):
    u = library_units(header["library"])
    cells, data = [], []
    for short, d in (("dlxtn_1", _latch_data()), ("dlclkp_2", _gate_data())):
        cells.append(cell_group(load(short), d, u))
        data.append(d)
    out = tmp_path / "latch_gate.lib"
    write_file(library_group("cusp_tt_025C_1v80", header["items"], templates(data, u), cells), out)
    assert shutil.which("sta") and shutil.which("yosys"), "sta and yosys must be on PATH"
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {out}\nexit\n")
    run = subprocess.run(["sta", "-no_init", str(tcl)], capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0 and not [l for l in text.splitlines() if "Warning" in l or "Error" in l], text
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {out}"], capture_output=True, text=True,
                         timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0 and "warning" not in text.lower(), text


def test_broken_groups_are_refused(header):
    u = library_units(header["library"])
    spec = load("dlxtn_1")
    with pytest.raises(AssembleError, match=r"\[latch\] lacks enable"):
        cell_group(replace(spec, latch={"states": ["IQ", "IQ_N"], "data_in": "D"}), _latch_data(), u)
    gate = load("dlclkp_2")
    with pytest.raises(AssembleError, match=r"\[statetable\] lacks table"):
        cell_group(replace(gate, statetable={k: v for k, v in gate.statetable.items() if k != "table"}), _gate_data(), u)


def test_cell_file_kind_and_group_must_agree(tmp_path, monkeypatch):
    import cusp.char.cellspec as cs
    text = (cs.resources.files("cusp.cells") / "dlxtn_1.toml").read_text()
    for bad, why in ((text.replace('kind = "latch"', 'kind = "flip_flop"'), r"needs a \[ff\] table"),
                     (text.replace('kind = "latch"', 'kind = "nokind"'), "is not one of")):
        folder = tmp_path / "cells"
        folder.mkdir(exist_ok=True)
        (folder / "dlxtn_1.toml").write_text(bad)
        monkeypatch.setattr(cs.resources, "files", lambda _pkg: folder)
        with pytest.raises(CellSpecError, match=why):
            cs.load("dlxtn_1")
