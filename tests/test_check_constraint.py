from pathlib import Path

import pytest

from cusp.check import constraint as K
from cusp.check import function as F
from cusp.liberty.model import Cell, Complex, Library, Value
from cusp.liberty.parse import parse_file, parse_text
from cusp.liberty.write import write_file

import libedit

ROOT = Path(__file__).resolve().parents[1]
# written by `cusp char` (dfxtp_4, extracted netlist, tt_025C_1v80); Q keeps only its CLK->Q cell_rise (the load).
# It was written before the pass rule named dlxtn_1 and dlclkp_2: the tests read it with today's rule.
LIB = ROOT / "tests/cases/check/constraint_dfxtp_4.lib"
VDD = 1.8


def today(lib):
    head = lib.get("comment").as_str().partition(" Constraints: ")[0]
    lib.group.set("comment", f"{head} Constraints: {K.PASS_RULE}")


def edited(tmp_path, name, edit):
    def both(lib):
        today(lib)
        edit(lib)
    return libedit.edited(LIB, tmp_path, name, both)


def as_written(tmp_path):
    return edited(tmp_path, "constraint_dfxtp_4.lib", lambda lib: None)


def timing(lib, pin, timing_type):
    cell = lib.cells()[0]
    return next(t for t in cell.pin(pin).timings() if t.timing_type == timing_type)


def by_table(rows):
    return {(r["pin"], r["timing_type"], r["table"]): r for r in rows}


# with ngspice

def test_library_as_written_passes_at_its_points(tmp_path):
    lib = as_written(tmp_path)
    rows = K.check_library(lib, tmp_path, ROOT)
    assert len(rows) == 6
    assert {r["verdict"] for r in rows} == {"pass"}, K.markdown(lib, tmp_path, rows)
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
        K.check_library(as_written(tmp_path), tmp_path / "run", tmp_path)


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
    assert K.kept_ok(dict(qx=0.89, qe=0.17), 0, VDD)
    assert not K.kept_ok(dict(qx=0.91, qe=0.17), 0, VDD)
    assert not K.kept_ok(dict(qx=0.89, qe=0.19), 0, VDD)


def test_kept_1_just_past_each_limit():
    # a stored 1 that the clock edge must leave alone: Q above 50% (0.9 V) from the edge on, above 1.62 V at the end
    assert K.kept_ok(dict(qx=0.91, qe=1.63), 1, VDD)
    assert not K.kept_ok(dict(qx=0.89, qe=1.63), 1, VDD)
    assert not K.kept_ok(dict(qx=0.91, qe=1.61), 1, VDD)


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


def pins_of(next_state, data, clear=None):
    inputs = ["CLK"] + data + ([clear] if clear else [])
    return K.Pins("CLK", data, clear, "Q", inputs, {"VPWR": 1, "VGND": 0}, "IQ", next_state,
                  F.parse(next_state, K.ConstraintCheckError))


def test_side_states_of_dfrtp_1():
    pins = pins_of("D", ["D"], "RESET_B")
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
    recovery = K.Spot("RESET_B", "CLK", "recovery_rising", "rise_constraint", (1, 1), (5e-10, 5e-10), 1e-10,
                      8e-10, 8e-10)
    assert K.side_states(recovery, pins) == [{"D": 1}]
    assert K.bench(recovery, pins, {"D": 1}, 1e-10).captured == 1
    clock = K.Spot("CLK", "CLK", "min_pulse_width", "rise_constraint", (0,), (1e-11,), 2e-10, 1.7e-11, 1.7e-11)
    assert K.side_states(clock, pins) == [{"RESET_B": 1, "IQ": 0}, {"RESET_B": 1, "IQ": 1}]


# next_state

@pytest.mark.parametrize("text, truth", [
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("A''", lambda a, b, c: a),
    ("A & B", lambda a, b, c: a and b),
    ("A * B", lambda a, b, c: a and b),
    ("A B", lambda a, b, c: a and b),
    ("A(B)", lambda a, b, c: a and b),
    ("A'B", lambda a, b, c: (not a) and b),
    ("A | B", lambda a, b, c: a or b),
    ("A + B", lambda a, b, c: a or b),
    ("A ^ B", lambda a, b, c: a != b),
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A & B | C", lambda a, b, c: (a and b) or c),
    ("(A | B) & C", lambda a, b, c: (a or b) and c),
    ("A ^ B & C", lambda a, b, c: (a != b) and c),
    ("A & B ^ C", lambda a, b, c: a and (b != c)),
    ("A ^ B C", lambda a, b, c: a != (b and c)),
    ("A + B C", lambda a, b, c: a or (b and c)),
    ("!(A + B) * C", lambda a, b, c: (not (a or b)) and c),
    ("(A + B)' C", lambda a, b, c: (not (a or b)) and c),
    ("!A B", lambda a, b, c: (not a) and b),
    ("A & 1", lambda a, b, c: a),
    ("A | 0", lambda a, b, c: a),
])
def test_function_operators(text, truth):
    tree = F.parse(text, K.ConstraintCheckError)
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert F.value(tree, {"A": a, "B": b, "C": c}) == int(bool(truth(a, b, c))), (a, b, c)


@pytest.mark.parametrize("text, match", [
    ("D & | SCE", "expected, found '|' at column 5"),
    ("(D & SCE", r"'\)' expected, found the end"),
    ("D & SCE)", r"an operator expected, found '\)'"),
    ("D $ SCE", r"unexpected '\$' at column 3"),
    ("D &", "found the end"),
    ("", "an empty function"),
    ("   ", "an empty function"),
    ("D[0]", r"unexpected '\['"),
    ("2", "unexpected '2'"),
    ("'D", "expected, found \"'\""),
])
def test_garbled_function_is_an_error(text, match):
    with pytest.raises(K.ConstraintCheckError, match=match):
        F.parse(text, K.ConstraintCheckError)


def cell_of(next_state, pins=("CLK", "D", "SCD", "SCE"), extra=""):
    body = "".join(f'pin ("{p}") {{ direction : "input"; }}\n' for p in pins)
    text = f"""library (x) {{ cell ("sky130_fd_sc_hd__sdfxtp_2") {{
        ff ("IQ", "IQ_N") {{ clocked_on : "CLK"; next_state : "{next_state}"; }}
        pg_pin ("VGND") {{ pg_type : "primary_ground"; }}
        pg_pin ("VPWR") {{ pg_type : "primary_power"; }}
        {body}
        pin ("Q") {{ direction : "output"; function : "IQ"; }}
        {extra}
    }} }}"""
    return Cell(parse_text(text).groups("cell")[0])


TEST_CELL = """test_cell () {
    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }
    pin ("CLK") { direction : "input"; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
}"""
SDF = "(D&!SCE) | (SCD&SCE)"
EDF = "(D&DE) | (IQ&!DE)"


def test_read_pins_of_sdfxtp_2_skips_its_test_cell():
    pins = K.read_pins(cell_of(SDF, extra=TEST_CELL))
    assert (pins.clock, pins.data_pins, pins.clear, pins.out) == ("CLK", ["D", "SCD", "SCE"], None, "Q")
    assert pins.inputs == ["CLK", "D", "SCD", "SCE"] and pins.state == "IQ" and pins.next_state == SDF
    edf = K.read_pins(cell_of(EDF, ("CLK", "D", "DE")))
    assert edf.data_pins == ["D", "DE"] and edf.inputs == ["CLK", "D", "DE"]
    # the playback's benches, which read pins.data, know only a next_state of one pin
    with pytest.raises(K.ConstraintCheckError, match="is not one pin"):
        edf.data
    assert K.read_pins(cell_of("D", ("CLK", "D"))).data == "D"


@pytest.mark.parametrize("next_state, pins, match", [
    ("(D&!SCE) | (SCD&", ("CLK", "D", "SCD", "SCE"), "next_state '\\(D&!SCE\\) \\| \\(SCD&': a pin"),
    ("(D&!SCE) | (SCD&SCE)", ("CLK", "D", "SCD", "SCE", "nokit"), "the check knows only CLK, D, SCD, SCE"),
    ("(D&!SCE) | (SCX&SCE)", ("CLK", "D", "SCD", "SCE"), "names SCX, neither an input pin"),
    ("D & CLK", ("CLK", "D"), "names the clock"),
    ("IQ", ("CLK", "D"), "names no data pin"),
])
def test_unreadable_next_state_is_an_error(next_state, pins, match):
    with pytest.raises(K.ConstraintCheckError, match=match):
        K.read_pins(cell_of(next_state, pins))


def table(pin, timing_type, kind="rise_constraint"):
    related = pin if timing_type == "min_pulse_width" else "CLK"
    return K.Spot(pin, related, timing_type, kind, (1, 1), (5e-10, 5e-10), 1e-10, 8e-10, 8e-10)


def test_side_states_of_sdfxtp_2():
    pins = pins_of(SDF, ["D", "SCD", "SCE"])
    assert K.side_states(table("D", "setup_rising"), pins) == [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}]
    assert K.side_states(table("SCD", "hold_rising"), pins) == [{"D": 0, "SCE": 1}, {"D": 1, "SCE": 1}]
    assert K.side_states(table("SCE", "setup_rising"), pins) == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert K.side_states(table("CLK", "min_pulse_width"), pins) == [
        s | {"IQ": k} for s in ({"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}, {"D": 0, "SCE": 1}, {"D": 1, "SCE": 1})
        for k in (0, 1)]


def test_side_states_of_edfxtp_1():
    pins = pins_of(EDF, ["D", "DE"])
    assert K.side_states(table("D", "setup_rising"), pins) == [{"DE": 1}]
    assert K.side_states(table("DE", "hold_rising"), pins) == [{"D": 0, "IQ": 1}, {"D": 1, "IQ": 0}]
    assert K.side_states(table("CLK", "min_pulse_width"), pins) == [{"DE": 1, "IQ": 0}, {"DE": 1, "IQ": 1}]
    with pytest.raises(K.ConstraintCheckError, match="no side state in which D changes"):
        K.side_states(table("D", "setup_rising"), pins_of("D | 1", ["D"]))


# (timing_type, table) -> side state -> (stored, captured, pre-store vector, Q keeps the stored value)
EDF_DE = {
    ("setup_rising", "rise_constraint"): {"D=0,IQ=1": (1, 0, {"D": 1, "DE": 1}, False),
                                          "D=1,IQ=0": (0, 1, {"D": 0, "DE": 1}, False)},
    ("setup_rising", "fall_constraint"): {"D=0,IQ=1": (1, 1, {"D": 1, "DE": 1}, True),
                                          "D=1,IQ=0": (0, 0, {"D": 0, "DE": 1}, True)},
    ("hold_rising", "rise_constraint"): {"D=0,IQ=1": (1, 1, {"D": 1, "DE": 1}, True),
                                         "D=1,IQ=0": (0, 0, {"D": 0, "DE": 1}, True)},
    ("hold_rising", "fall_constraint"): {"D=0,IQ=1": (1, 0, {"D": 1, "DE": 1}, False),
                                         "D=1,IQ=0": (0, 1, {"D": 0, "DE": 1}, False)},
}


@pytest.mark.parametrize("timing_type, kind", list(EDF_DE))
def test_edfxtp_1_de_stored_and_captured(timing_type, kind):
    pins = pins_of(EDF, ["D", "DE"])
    spot = table("DE", timing_type, kind)
    v = 1 if kind == "rise_constraint" else 0
    for state in K.side_states(spot, pins):
        stored, captured, vector, kept = EDF_DE[timing_type, kind][K.state_name(state)]
        c = K.capture(pins, state, "DE", v if timing_type == "setup_rising" else 1 - v)
        assert (c.stored, c.captured, c.vector) == (stored, captured, vector)
        stim = K.bench(spot, pins, state, 1e-10)
        assert stim.start == {"CLK": 0} | vector
        assert (stim.captured, stim.kept) == ((None, stored) if kept else (captured, 0))
        # after the pre-store pulse the pins go to the side state, DE at its level before the judged edge
        ready = {"D": state["D"], "DE": 1 - v}
        assert {q: e for q, e in stim.setup.items() if q != "CLK"} == {
            q: [(K.T_DATA, lv, K.TFAST)] for q, lv in ready.items() if vector[q] != lv}
        placed = K.place(stim, state, pins, VDD)
        assert placed.waves["D"][-1] == (1.0, state["D"] * VDD)


def test_sdfxtp_2_sce_setup_stims():
    pins = pins_of(SDF, ["D", "SCD", "SCE"])
    clk = [(0.0, 1, 8e-10)]
    pre = {"CLK": [(K.T0, 1, K.TFAST), (K.T0 + K.PRE_WIDTH, 0, K.TFAST)]}
    rise, fall = table("SCE", "setup_rising"), table("SCE", "setup_rising", "fall_constraint")
    a, b = K.side_states(rise, pins)
    assert K.bench(rise, pins, a, 1e-10) == K.Stim({"CLK": 0, "D": 0, "SCD": 1, "SCE": 0}, pre,
                                                   {"CLK": clk, "SCE": [(-1e-10, 1, 8e-10)]}, 1, 8e-10)
    assert K.bench(rise, pins, b, 1e-10) == K.Stim({"CLK": 0, "D": 1, "SCD": 0, "SCE": 0}, pre,
                                                   {"CLK": clk, "SCE": [(-1e-10, 1, 8e-10)]}, 0, 8e-10)
    assert K.bench(fall, pins, a, 2e-10) == K.Stim({"CLK": 0, "D": 0, "SCD": 1, "SCE": 1}, pre,
                                                   {"CLK": clk, "SCE": [(-2e-10, 0, 8e-10)]}, 0, 8e-10)
    assert K.bench(fall, pins, b, 2e-10) == K.Stim({"CLK": 0, "D": 1, "SCD": 0, "SCE": 1}, pre,
                                                   {"CLK": clk, "SCE": [(-2e-10, 0, 8e-10)]}, 1, 8e-10)


@pytest.mark.parametrize("first", [True, False])
def test_sdfxtp_2_sce_worst_state_either_order(first):
    a, b = {"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}
    probes = [probe("pa", "plus", 1, a), probe("pb", "plus", 0, b),
              probe("ma", "minus", 1, a), probe("mb", "minus", 0, b)]
    high, low = dict(qa=1.8, qx=1.8, qe=1.8), dict(qa=0.0, qx=0.0, qe=0.0)
    spot = table("SCE", "setup_rising")
    worst = high if first else low          # b fails when Q is high, a when it is low
    got = {"pa": worst, "pb": worst, "ma": high, "mb": low}
    row = K.verdict(spot, probes, got, VDD)
    bad = "D=1,SCD=0 (no capture of 0)" if first else "D=0,SCD=1 (no capture of 1)"
    assert row["verdict"] == "fail" and row["plus_pass"] is False
    assert row["reason"] == f"value + 2 res fails in {bad}: the value is too small; value - 2 res passes in " \
                            "every side state: the value is larger than needed"
    got = {"pa": high, "pb": low, "ma": worst, "mb": worst}
    row = K.verdict(spot, probes, got, VDD)
    assert row["verdict"] == "pass" and row["minus"] == "fails in " + bad.split()[0]
    assert row["reason"] == f"value + 2 res passes in every side state, value - 2 res fails in {bad}"


def test_kept_probe_measures_its_worst_side():
    pins = pins_of(EDF, ["D", "DE"])
    spot = table("DE", "setup_rising", "fall_constraint")
    for state, worst in (({"D": 0, "IQ": 1}, "min"), ({"D": 1, "IQ": 0}, "max")):
        stim = K.bench(spot, pins, state, 1e-10)
        p = K.Probe("p", 0, "plus", state, 1e-10, stim, K.place(stim, state, pins, VDD))
        lines = K.probe_lines(p, "q", VDD, "DE setup_rising fall_constraint")
        assert f"Q keeps {stim.kept}" in lines[0]
        assert any(ln.startswith(f"meas tran qx {worst} v(q) from=") for ln in lines)
        assert p.names == ["qx", "qe"]


def test_table_without_a_bench_fails_with_its_cause(tmp_path):
    spot = table("D", "setup_rising")
    run = K.CellRun("sky130_fd_sc_hd__sdfxtp_2", [spot], [], tmp_path, VDD,
                    unbenched={0: "next_state 'D | 1' has no side state in which D changes the captured value"})
    row, = K.judge_cell(run, 0, "CHK end\n")
    assert row["verdict"] == "fail"
    assert row["reason"] == ("no bench for setup_rising rise_constraint of pin D: next_state 'D | 1' has no side "
                             "state in which D changes the captured value")


def test_clock_pulse_of_an_inverting_data_pin():
    pins = pins_of("!D", ["D"])
    clock = table("CLK", "min_pulse_width")
    assert K.side_states(clock, pins) == [{"IQ": 0}, {"IQ": 1}]
    assert K.bench(clock, pins, {"IQ": 0}, 2e-10).captured == 1
    assert K.bench(clock, pins, {"IQ": 1}, 2e-10).captured == 0
    assert K.bench(clock, pins, {"IQ": 1}, 2e-10).start["D"] == 0
    setup = table("D", "setup_rising")
    assert K.bench(setup, pins, {}, 1e-10).captured == 0 and K.capture(pins, {}, "D", 1).stored == 1
