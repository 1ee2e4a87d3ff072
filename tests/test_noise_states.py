import pytest

from cusp.char import noise
from cusp.char.cellspec import load
from cusp.spice.kit import Kit


def test_misspelled_stored_node_is_an_error():
    spec = load("dfxtp_4")
    sub, _ = Kit().subckt("dfxtp_4", "extracted")
    assert noise.monitored(spec, sub, "x")[0] == "v(q)"
    spec.stored_nodes = spec.stored_nodes + ["a_475_431#"]
    with pytest.raises(noise.StoredNodeError, match="a_475_431#"):
        noise.monitored(spec, sub, "lib/netlists/sky130_fd_sc_hd__dfxtp_4.spice")


def test_states_per_pin_and_sense():
    spec = load("dfrtp_1")
    assert noise.states(spec, "CLK", "low") == [{"clk": 0, "stored": 0}, {"clk": 0, "stored": 1}]
    assert noise.states(spec, "CLK", "high") == [{"clk": 1, "stored": 0}, {"clk": 1, "stored": 1}]
    assert len(noise.states(spec, "D", "low")) == 4
    # RESET_B held low keeps Q at 0: the stored 1 states are left out
    assert noise.states(spec, "RESET_B", "low") == [{"clk": 0, "stored": 0}, {"clk": 1, "stored": 0}]


def test_widths_reach_the_end_and_three_times_the_pulse_width():
    assert [round(w * 1e9, 2) for w in noise.widths(0.2e-9)] == [0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12]
    assert noise.widths(2.0e-9)[-1] == pytest.approx(10.24e-9)       # 3 x 2 ns is past 5.12 ns


def test_noisy_pin_ends_its_set_up_at_its_idle_level():
    spec = load("dfrtp_1")
    prep, start, pre = noise.waves(spec, "RESET_B", "low", {"clk": 1, "stored": 0}, "t")
    assert start == "vdd" and pre[-1][1] == "0"
    prep, start, pre = noise.waves(spec, "D", "high", {"clk": 0, "stored": 0}, "t")
    assert start == "0" and pre[-1][1] == "vdd"
    with pytest.raises(ValueError, match="idle level"):
        noise.waves(spec, "CLK", "low", {"clk": 1, "stored": 0}, "t")
