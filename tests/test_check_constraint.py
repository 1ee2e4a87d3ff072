from pathlib import Path

import pytest

from cusp.check import constraint as K
from cusp.liberty.model import Complex, Library, Value
from cusp.liberty.parse import parse_file
from cusp.liberty.write import write_file

import libedit

ROOT = Path(__file__).resolve().parents[1]
# written by `cusp char` (dfxtp_4, extracted netlist, tt_025C_1v80); Q keeps only its CLK->Q cell_rise (the load)
LIB = ROOT / "tests/cases/check/constraint_dfxtp_4.lib"
VDD = 1.8


def edited(tmp_path, name, edit):
    return libedit.edited(LIB, tmp_path, name, edit)


def timing(lib, pin, timing_type):
    cell = lib.cells()[0]
    return next(t for t in cell.pin(pin).timings() if t.timing_type == timing_type)


def by_table(rows):
    return {(r["pin"], r["timing_type"], r["table"]): r for r in rows}


# with ngspice

def test_library_as_written_passes_at_its_points(tmp_path):
    rows = K.check_library(LIB, tmp_path, ROOT)
    assert len(rows) == 6
    assert {r["verdict"] for r in rows} == {"pass"}, K.markdown(LIB, tmp_path, rows)
    setup = by_table(rows)["D", "setup_rising", "rise_constraint"]
    assert setup["point"] == pytest.approx((0.5e-9, 0.5e-9))
    assert setup["value"] == pytest.approx(0.0990644e-9)
    assert setup["res"] == pytest.approx(1e-12)
    assert setup["plus_pass"] is True and setup["minus_fail"] is True
    mpw = by_table(rows)["CLK", "min_pulse_width", "fall_constraint"]
    assert mpw["point"] == pytest.approx((0.01e-9,))
    assert mpw["res"] == pytest.approx(0.01 * 0.183516e-9)
    deck = (tmp_path / "sky130_fd_sc_hd__dfxtp_4" / "deck.sp").read_text()
    assert "tran 2p " in deck and "save q\n" in deck and "set num_threads=1" in deck


def test_setup_values_doubled_fail_that_table(tmp_path):
    def double(lib):
        g = timing(lib, "D", "setup_rising").group.groups("rise_constraint")[0]
        values = g.complex("values")
        values.args = [Value.floats([2 * x for x in v.as_floats()]) for v in values.args]

    path = edited(tmp_path, "doubled.lib", double)
    rows = by_table(K.check_library(path, tmp_path / "run", ROOT))
    bad = rows["D", "setup_rising", "rise_constraint"]
    assert bad["verdict"] == "fail"
    assert bad["plus_pass"] is True and bad["minus_fail"] is False
    assert "larger than needed" in bad["reason"]
    assert [k for k, r in rows.items() if r["verdict"] != "pass"] == [("D", "setup_rising", "rise_constraint")]


def test_pulse_narrower_than_its_ramps_is_partly_checked(tmp_path, capsys):
    # the slew-limited value cusp char writes at related_pin_transition 0.5 ns: the full swing, 833.3 ps, + 1 ps
    def slew_limited(lib):
        cell = lib.cells()[0].group
        for pin in cell.groups("pin"):
            pin.items = [i for i in pin.items if getattr(i, "kind", None) != "timing"
                         or i.get("timing_type").as_str() in ("min_pulse_width", "rising_edge")]
        g = timing(lib, "CLK", "min_pulse_width").group
        g.items = [i for i in g.items if getattr(i, "kind", None) != "fall_constraint"]
        rise = g.groups("rise_constraint")[0]
        rise.complex("index_1").args = [Value.floats([0.5])]
        rise.complex("values").args = [Value.floats([0.834333])]
        rise.items = [i for i in rise.items if not isinstance(i, Complex) or i.name in ("index_1", "values")]

    path = edited(tmp_path, "mpw.lib", slew_limited)
    lib = Library(parse_file(path))
    lib.template("cusp_mpw_3_84af30aa").complex("index_1").args = [Value.floats([0.5])]
    write_file(lib.group, path)
    assert K.main([str(path), "-o", str(tmp_path / "run"), "--root", str(ROOT)]) == 0
    out = capsys.readouterr().out
    assert "partly checked" in out and K.NOT_APPLIED in out and "not a CI failure" in out
    assert "| 834.33 | 8.34 | passes | cannot be applied" in out


@pytest.mark.parametrize("verdicts, code", [(["pass", "partly checked"], 0), (["pass", "fail"], 1),
                                            (["fail", "pass"], 1)])
def test_main_exits_1_on_a_failing_table(tmp_path, monkeypatch, capsys, verdicts, code):
    row = dict(cell="nokit_dfxtp_9", pin="D", timing_type="setup_rising", table="rise_constraint",
               point=(5e-10, 5e-10), value=1e-10, res=1e-12, plus="passes", minus="fails", reason="")
    monkeypatch.setattr(K, "check_library", lambda *a: [row | dict(verdict=v) for v in verdicts])
    assert K.main([str(LIB), "-o", str(tmp_path)]) == code
    assert "| nokit_dfxtp_9 | D | setup_rising | rise_constraint | (500.00, 500.00) | 100.00 | 1.00 |" in \
        capsys.readouterr().out


# bad input

def test_comment_naming_no_netlist_is_an_error(tmp_path):
    def comment(lib):
        lib.group.set("comment", "cusp char: netlist nokit, somewhere")

    path = edited(tmp_path, "nocomment.lib", comment)
    with pytest.raises(K.ConstraintCheckError, match="names no netlist"):
        K.check_library(path, tmp_path / "run", ROOT)
    assert K.main([str(path), "-o", str(tmp_path / "run")]) == 1


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(K.ConstraintCheckError, match=r"netlist .*sky130_fd_sc_hd__dfxtp_4\.spice .* is not there"):
        K.check_library(LIB, tmp_path / "run", tmp_path)


def test_comment_stating_another_pass_rule_is_an_error(tmp_path):
    def rule(lib):
        text = lib.get("comment").as_str().replace("within 10%", "within 20%")
        lib.group.set("comment", text)

    with pytest.raises(K.ConstraintCheckError, match="pass rule"):
        K.check_library(edited(tmp_path, "rule.lib", rule), tmp_path / "run", ROOT)


def test_library_without_constraint_tables_is_an_error(tmp_path):
    def strip(lib):
        for pin in lib.cells()[0].group.groups("pin"):
            pin.items = [i for i in pin.items if getattr(i, "kind", None) != "timing"
                         or i.get("timing_type").as_str() == "rising_edge"]

    with pytest.raises(K.ConstraintCheckError, match="nothing to check"):
        K.check_library(edited(tmp_path, "none.lib", strip), tmp_path / "run", ROOT)


def test_subckt_ports_with_continuation(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt nokit_dfxtp_9 CLK D\n+ VGND VNB VPB\n+ VPWR Q\nX0 a b c d nfet\n.ends\n")
    ports, text = K.read_subckt(path, "nokit_dfxtp_9")
    assert ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert text.endswith(".ends")
    path.write_text(".subckt nokit_dfxtp_9 CLK D\nX0 a b c d nfet\n")
    with pytest.raises(K.ConstraintCheckError, match="has no .ends"):
        K.read_subckt(path, "nokit_dfxtp_9")
    with pytest.raises(K.ConstraintCheckError, match="holds no .subckt nokit_dfxtp_4"):
        K.read_subckt(path, "nokit_dfxtp_4")


# ngspice output

def probe(name, half="plus", captured=1, state=None, applied=True):
    stim = K.Stim({}, {}, {}, captured, applied=applied)
    p = K.Probe(name, 0, half, state or {}, 1e-10, stim, None)
    p.names = ["drel", "qe"] if half == "relaxed" else (["qa", "qx", "qe"] if captured is not None else ["qx", "qe"])
    return p


GOOD = "Circuit: x\nCHK p qa = 1.71809\nCHK p qx = 1.7\nCHK p qe = 1.8\nCHK end\n"


def test_chk_lines_read():
    assert K.read_session(GOOD, 0, [probe("p")]) == {"p": {"qa": 1.71809, "qx": 1.7, "qe": 1.8}, "end": {}}


@pytest.mark.parametrize("text, rc, match", [
    (GOOD.replace("CHK p qx = 1.7", "CHK p qx 1.7"), 0, "garbled CHK line"),
    (GOOD.replace("CHK p qx = 1.7", "CHK p qx = "), 0, "garbled CHK line"),
    (GOOD.replace("1.7\n", "1.7x\n"), 0, "qx is not a number"),
    (GOOD.replace("1.7\n", "nan\n"), 0, "qx = nan"),
    (GOOD.replace("CHK p qx = 1.7\n", ""), 0, "no CHK line for p qx"),
    (GOOD.replace("CHK end\n", ""), 0, "no 'CHK end'"),
    (GOOD + "Error: measure  qa  find(FIND) : bad syntax\n", 0, "ngspice printed 'Error: measure"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", 0, "Timestep too small"),
    (GOOD + "Warning from checkvalid: vector drel is not available\n", 0, "Warning"),
    (GOOD + " meas tran qa find v(q) at=x failed!\n", 0, "failed"),
    (GOOD, 1, "exited with 1"),
])
def test_bad_session_output_is_an_error(text, rc, match):
    with pytest.raises(K.ConstraintCheckError, match=match):
        K.read_session(text, rc, [probe("p")])


def test_capture_and_clear_just_past_each_limit():
    good = dict(qa=0.91, qx=0.91, qe=1.63)
    assert K.captured_ok(good, 1, VDD)
    for name, value in (("qa", 0.89), ("qx", 0.89), ("qe", 1.61)):
        assert not K.captured_ok(good | {name: value}, 1, VDD), name
    low = dict(qa=0.89, qx=0.89, qe=0.17)
    assert K.captured_ok(low, 0, VDD)
    for name, value in (("qa", 0.91), ("qx", 0.91), ("qe", 0.19)):
        assert not K.captured_ok(low | {name: value}, 0, VDD), name
    assert K.cleared_ok(dict(qx=0.89, qe=0.17), VDD)
    assert not K.cleared_ok(dict(qx=0.91, qe=0.17), VDD)
    assert not K.cleared_ok(dict(qx=0.89, qe=0.19), VDD)


def spot():
    return K.Spot("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", (0,), (1e-11,), 3e-10, 1.7e-11,
                  1.7e-11)


@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_minus_fails_in_one_state_plus_must_pass_in_all(first, second):
    s0, s1 = {"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}
    probes = [probe("p0", "plus", None, s0), probe("p1", "plus", None, s1),
              probe("m0", "minus", None, s0), probe("m1", "minus", None, s1)]
    cleared, kept = dict(qx=0.0, qe=0.0), dict(qx=1.8, qe=1.8)
    got = {"p0": cleared, "p1": cleared, "m0": cleared if first else kept, "m1": cleared if second else kept}
    row = K.verdict(spot(), probes, got, VDD)
    assert row["verdict"] == "pass" and row["minus_fail"] is True
    assert row["minus"] == "fails in " + ("CLK=1,D=1" if first else "CLK=0,D=1")
    got = {"p0": cleared if first else kept, "p1": cleared if second else kept, "m0": kept, "m1": kept}
    row = K.verdict(spot(), probes, got, VDD)
    assert row["verdict"] == "fail" and row["plus_pass"] is False and "too small" in row["reason"]


def test_side_states_of_dfrtp_1():
    pins = K.Pins("CLK", "D", "RESET_B", "Q", ["CLK", "D", "RESET_B"], {"VPWR": 1, "VGND": 0})
    states = K.side_states(spot(), pins)
    assert states == [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]
    setup = K.Spot("D", "CLK", "setup_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), 1e-10, 8e-10, 8e-10)
    assert K.side_states(setup, pins) == [{"RESET_B": 1}]
    placed = K.place(K.bench(setup, pins, {"RESET_B": 1}, 1e-10), {"RESET_B": 1}, pins, VDD)
    assert placed.waves["RESET_B"] == [(0.0, VDD), (1.0, VDD)]
    d = placed.waves["D"]
    assert (d[1][0] + d[2][0]) / 2 == pytest.approx(placed.tc - 1e-10, abs=1e-15)
    wide = K.bench(spot(), pins, states[1], 2e-11)
    assert wide.applied and not K.bench(spot(), pins, states[1], 1.6e-11).applied
