"""The latch's and the clock gate's benches (cusp.char.latch): their sections in the deck (no simulation), and
single runs in ngspice at fixed offsets on each side of a pass rule (tests/latchrun.py)."""
import dataclasses

import pytest

from cusp.char import cellspec
from cusp.char import latch as L
from cusp.char.benches import Env
from cusp.char.cellrun import build
from latchrun import run_bench

CORNER = "tt_025C_1v80"
ENV = Env(vdd=1.8)
FAST = 0.01e-9     # s: the shipped grids' fastest slew


def _sections(short):
    return {s.table: s for s in build(short, CORNER, "extracted")["sections"]}


def test_dlxtn_1_sections():
    sec = _sections("dlxtn_1")
    assert {"d2q_0", "gate2q_0", "step_delay", "pincap_d", "pincap_gate_n"} <= set(sec)
    assert sec["d2q_0"].meta["related_pin"] == "D" and sec["gate2q_0"].meta["related_pin"] == "GATE_N"
    # the D-to-Q delay follows D's slew, so the relaxed probe runs at every point of a setup table
    assert "(j ge 0)" in sec["setup_rise"].text and "at every point" in sec["setup_rise"].text
    assert "(j ge 0)" not in sec["hold_rise"].text and "no state takes a relaxed probe" in sec["hold_rise"].text
    # the high pulse (no shipped table) starts unseeded; both stored values, both pulses
    assert "none, zeros" in sec["mpw_gate_n_rise"].text and "the shipped table's values" in sec["mpw_gate_n_fall"].text
    assert [sec[f"mpw_gate_n_{p}"].meta["states"] for p in ("rise", "fall")] == [[{"IQ": 0}, {"IQ": 1}]] * 2


def test_dlclkp_2_sections():
    sec = _sections("dlclkp_2")
    assert sec["clk2gclk_0"].meta["state"] == {"GATE": 1}
    # setup rise and hold fall capture 1 (enabling: CLK falls again); setup fall and hold rise capture 0 (CLK high to the end)
    for table, captured in (("setup_rise", 1), ("hold_fall", 1), ("setup_fall", 0), ("hold_rise", 0)):
        piece = sec[table].meta["pieces"][0]
        assert piece["meta"]["captured"] == captured
        assert ("e_" + table + "_clk_1a" in sec[table].text) == bool(captured)
        assert sec[table].meta["relaxed"] == bool(captured) == bool(piece["relaxed"])
    assert sec["mpw_clk_rise"].meta["states"] == [{"GATE": 1}]
    assert sec["mpw_clk_fall"].meta["states"] == [{"IQ": 0}, {"IQ": 1}]


def test_latch_cell_files_refuse_a_flop_group():
    spec = cellspec.load("dlxtn_1")
    assert spec.kind == "latch" and spec.ff == {} and spec.latch["enable"] == "!GATE_N"
    assert cellspec.load("dlclkp_2").statetable["internal"] == "M0"


def test_latch_setup_judged_from_d_where_gate_n_to_q_would_be_negative(tmp_path):
    """D 1 ns ahead of the closing edge: Q crosses 50% before GATE_N does, so a GATE_N-to-Q delay would be
    negative; the rule times D to Q and passes. D 0.1 ns after the closing edge: no capture, it fails."""
    spec = cellspec.load("dlxtn_1")
    b = L.latch_setup_hold_bench(spec, {}, "setup", "rise", ENV)
    # tcross stays at the window's end where Q never crosses (the late run)
    b = dataclasses.replace(b, probe=b.probe + ["let tcross = tz", "meas tran tcross when v(q)=0.9 rise=1 td=$&r1s",
                                                 "let gate_n_to_q = tcross - rg", "let d_to_q = tcross - r1"])
    got, late = run_bench(tmp_path, "dlxtn_1", b, FAST, FAST, [1.0e-9, -0.1e-9], names=("gate_n_to_q", "d_to_q"))
    assert got["gate_n_to_q"] < 0 < got["d_to_q"]
    assert got["d_to_q"] == pytest.approx(got["drel"], rel=0.02)
    assert got["ok"] == 1 and got["order_bad"] == 0
    assert late["ok"] == 0


def test_clock_gate_runt_fails_the_disabling_rule(tmp_path):
    """GATE falling 150 ps before CLK (just short of the setup limit found at this point, 153.7 ps in a trial run):
    the latch settles at 0 and GCLK ends low, but GCLK pulses part-way, above 10% and below 50% of vdd; the
    disabling rule fails it. 200 ps ahead, GCLK stays below 10%."""
    spec = cellspec.load("dlclkp_2")
    b = L.gate_setup_hold_bench(spec, {}, "setup", "fall", ENV)
    b = dataclasses.replace(b, probe=b.probe + ["meas tran qpk max v(gclk) from=$&r1s to=$&tz",
                                                 "meas tran qend find v(gclk) at=$&tz"])
    runt, clean = run_bench(tmp_path, "dlclkp_2", b, FAST, FAST, [150e-12, 200e-12], names=("qpk", "qend"))
    assert 0.1 * 1.8 < runt["qpk"] < 0.5 * 1.8 and runt["qend"] < 0.1 * 1.8
    assert runt["ok"] == 0
    assert clean["qpk"] < 0.1 * 1.8 and clean["ok"] == 1


def test_clock_gate_enabling_setup_both_sides(tmp_path):
    spec = cellspec.load("dlclkp_2")
    b = L.gate_setup_hold_bench(spec, {}, "setup", "rise", ENV)
    early, late = run_bench(tmp_path, "dlclkp_2", b, FAST, FAST, [0.5e-9, -0.1e-9])
    assert early["ok"] == 1 and late["ok"] == 0


def test_unshipped_high_pulse_takes_the_low_pulse_grid_unseeded():
    from cusp.char.corner import read_header
    from cusp.spice.corner import parse_corner
    from cusp.char.grids import constraint_grid
    from cusp.errors import KitError
    from cusp.spice.kit import Kit
    kit, corner = Kit(), parse_corner(CORNER)
    head = read_header(kit, corner)
    spec = cellspec.load("dlclkp_2")
    g = constraint_grid(kit, corner, spec, "mpw_clock", head)
    assert list(g["kit"]) == ["fall_constraint"] and g["index_2"] is None and len(g["index_1"]) == 3
    bad = dataclasses.replace(spec, arcs=dict(spec.arcs, min_pulse_width_CLK={"kit_lacks": ["hold_constraint"],
                                                                             "side_states": [{}]}))
    with pytest.raises(KitError, match="kit_lacks names hold_constraint"):
        constraint_grid(kit, corner, bad, "mpw_clock", head)
    flop = cellspec.load("dfxtp_4")
    assert sorted(constraint_grid(kit, corner, flop, "mpw_clock", head)["kit"]) == ["fall_constraint", "rise_constraint"]
