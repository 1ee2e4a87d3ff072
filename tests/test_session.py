"""cusp.spice.session on real ngspice: tiny R-C decks written here (no kit), one kit deck.

Each failure kind must be SimError naming the cell, the table and the point.
"""
import math

import pytest

from cusp.errors import SimError
from cusp.spice import session
from cusp.spice.kit import Kit

CELL = "rc_cell"
NAMES = ["tdel", "vmax"]
EXPECT = {"t1": ((2, 2), NAMES)}

HEAD = """* cusp session test: an R-C low-pass, R from rs[i], C from cs[j]
vin in 0 pwl(0 0 1e-9 0 1.1e-9 1.8)
r1 in out 1e3
c1 out 0 1e-12
.control
set num_threads=1
set noaskquit
save v(in) v(out)
compose rs values 1e3 2e3
compose cs values 1e-12 2e-12
echo "MARK t1"
rusage time
let i = 0
while i < 2
  let j = 0
  while j < 2
    let r = rs[i]
    let c = cs[j]
    alter r1 = $&r
    alter c1 = $&c
    {tran}
    echo "TRAN t1"
    {measure}
    meas tran vmax max v(out)
    {echo}
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
echo "MARK end"
rusage time
{done}
.endc
.end
"""

GOOD_TRAN = "tran 10p 20n"
GOOD_MEAS = "meas tran tdel trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1"
GOOD_ECHO = 'echo "RES t1 $&i $&j tdel = $&tdel"\n    echo "RES t1 $&i $&j vmax = $&vmax"'


def deck(tran=GOOD_TRAN, measure=GOOD_MEAS, echo=GOOD_ECHO, done='echo "DONE"'):
    return HEAD.format(tran=tran, measure=measure, echo=echo, done=done)


def at_point_1_1(bad, good):
    """Control-language lines running `bad` at point (1, 1) and `good` elsewhere."""
    return f"if i + j eq 2\n      {bad}\n    else\n      {good}\n    end"


def fails(tmp_path, text, table, point, expect=EXPECT):
    with pytest.raises(SimError) as e:
        session.run(text, tmp_path / "run", CELL, expect)
    err = e.value
    assert (err.cell, err.table, err.point) == (CELL, table, point)
    where = "none" if point is None else f"({point[0]}, {point[1]})"
    assert f"cell {CELL}, table {table}, point {where}" in str(err)
    return str(err)


def test_good_run(tmp_path):
    r = session.run(deck(), tmp_path / "run", CELL, EXPECT)
    v = r.values["t1"]
    for i, rr in enumerate([1e3, 2e3]):
        for j, cc in enumerate([1e-12, 2e-12]):
            # a 0.1 ns ramp into R-C: the 50% delay is close to RC ln 2
            assert v[(i, j)]["tdel"] == pytest.approx(rr * cc * math.log(2), rel=0.1)
            assert v[(i, j)]["vmax"] == pytest.approx(1.8, rel=0.01)
    assert v[(0, 0)]["tdel"] < v[(0, 1)]["tdel"] < v[(1, 1)]["tdel"]
    assert r.transients == {"t1": 4}
    assert r.elapsed_s["t1"] > 0 and r.cpu_s["t1"] > 0 and r.total_cpu_s > 0 and r.max_rss_mb > 0
    assert r.log == tmp_path / "run" / "ngspice.log" and (tmp_path / "run" / "deck.sp").read_text() == deck()


def test_error_line_meas_on_missing_vector(tmp_path):
    bad = "meas tran tdel trig v(nope) val=0.9 rise=1 targ v(out) val=0.9 rise=1"
    msg = fails(tmp_path, deck(measure=at_point_1_1(bad, GOOD_MEAS)), "t1", (1, 1))
    assert "Error: measure  tdel  trig(TRIG) : no such vector as 'v(nope)'" in msg


def test_failed_meas(tmp_path):
    bad = "meas tran tdel when v(out)=5"
    msg = fails(tmp_path, deck(measure=at_point_1_1(bad, GOOD_MEAS)), "t1", (1, 1))
    assert "out of interval" in msg


def test_non_zero_exit(tmp_path):
    # A `tran` whose arguments ngspice refuses: no analysis runs and ngspice itself exits 1
    # (no fake ngspice is needed).
    msg = fails(tmp_path, deck(tran="tran 0 20n"), "t1", (0, 0))
    assert "ngspice exited with status 1" in msg and "TSTEP is invalid" in msg


def test_missing_res_line(tmp_path):
    echo = at_point_1_1('echo "RES t1 $&i $&j vmax = $&vmax"', GOOD_ECHO)
    msg = fails(tmp_path, deck(echo=echo), "t1", (1, 1))
    assert "no RES line for tdel" in msg


@pytest.mark.parametrize("let,shown", [("let tdel = 1e308 * 10 - 1e308 * 10", "NAN"),
                                       ("let tdel = 1e308 * 10", "INF")])
def test_res_value_not_finite(tmp_path, let, shown):
    measure = at_point_1_1(f"{GOOD_MEAS}\n      {let}", GOOD_MEAS)
    msg = fails(tmp_path, deck(measure=measure), "t1", (1, 1))
    assert "is not a finite number" in msg and shown in msg


def test_res_value_garbage(tmp_path):
    echo = at_point_1_1('echo "RES t1 $&i $&j tdel = 12abc"\n      echo "RES t1 $&i $&j vmax = $&vmax"', GOOD_ECHO)
    assert "'12abc' is not a finite number" in fails(tmp_path, deck(echo=echo), "t1", (1, 1))


def test_res_for_unexpected_table(tmp_path):
    echo = GOOD_ECHO + '\n    echo "RES t9 $&i $&j tdel = $&tdel"'
    assert "not expected" in fails(tmp_path, deck(echo=echo), "t9", (0, 0))


def test_missing_done(tmp_path):
    assert "no DONE line" in fails(tmp_path, deck(done=""), "end", None)


def test_error_patterns():
    assert session.error_line("Warning: Eta0 = -0.0286127 is negative.") is False
    assert session.error_line("Warning: Dynamic gmin stepping failed") is True
    assert session.error_line("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x\"")
    assert session.error_line("Note: No compatibility mode selected!") is False
    assert session.error_line("Total analysis time (seconds) = 0.131173") is False


def test_kit_deck_at_ss(tmp_path):
    # The kit's dfxtp_4 with the ss device models: ngspice prints 'Warning: Eta0 = ... is negative.'
    # for some nshort bins, which a good run of this cell always shows at ss and ff.
    kit = Kit()
    text, ports = kit.subckt("dfxtp_4")
    assert ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    deck_text = f"""* cusp session test: sky130_fd_sc_hd__dfxtp_4 at ss, D high, one CLK rise
.lib "{kit.models}" ss
.temp 25
.option noinit
{text}
vvpwr vpwr 0 1.8
v_clk clk 0 pwl(0 0 1e-9 0 1.05e-9 1.8)
v_d d 0 1.8
cload q 0 1e-15
xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_4
.control
set num_threads=1
save v(q) v(clk)
echo "MARK capture"
rusage time
tran 5p 3n 0 5p
echo "TRAN capture"
meas tran q_end find v(q) at=2.9e-9
echo "RES capture 0 0 q_end = $&q_end"
destroy all
echo "MARK end"
rusage time
echo "DONE"
.endc
.end
"""
    r = session.run(deck_text, tmp_path / "dff", "sky130_fd_sc_hd__dfxtp_4", {"capture": ((1, 1), ["q_end"])})
    assert r.values["capture"][(0, 0)]["q_end"] == pytest.approx(1.8, abs=0.05)
    assert "Warning: Eta0 = " in r.log.read_text()


SKIP_NAMES = ["x"]
EXPECT_SKIP = dict(EXPECT, t2=((1, 2), SKIP_NAMES))
T2 = """echo "MARK t2"
rusage time
let go = 0
if go gt 0
  echo "RES t2 0 0 x = 1"
  echo "RES t2 0 1 x = 2"
else
  echo "SKIP t2"
  {after}
end
"""


def skip_deck(after="", t1_tail=""):
    text = deck().replace('echo "MARK end"', T2.format(after=after) + 'echo "MARK end"')
    return text.replace("  let i = i + 1\nend\n", "  let i = i + 1\nend\n" + t1_tail, 1)


def test_skipped_table_is_exempt_from_the_completeness_check(tmp_path):
    r = session.run(skip_deck(), tmp_path / "run", CELL, EXPECT_SKIP)
    assert r.skipped == {"t2"} and r.values["t2"] == {} and r.transients == {"t1": 4, "t2": 0}
    assert len(r.values["t1"]) == 4 and r.cpu_s["t2"] >= 0
    r = session.run(deck(), tmp_path / "run2", CELL, EXPECT)
    assert r.skipped == frozenset()


def test_skip_for_an_unexpected_table(tmp_path):
    text = skip_deck().replace('echo "SKIP t2"', 'echo "SKIP t9"')
    assert "SKIP for a table that was not expected" in fails(tmp_path, text, "t9", None, EXPECT_SKIP)


def test_skip_after_the_tables_res_lines(tmp_path):
    msg = fails(tmp_path, skip_deck(t1_tail='echo "SKIP t1"\n'), "t1", None, EXPECT_SKIP)
    assert "SKIP of t1 after" in msg


def test_res_line_after_skip(tmp_path):
    msg = fails(tmp_path, skip_deck(after='echo "RES t2 0 0 x = 1"'), "t2", (0, 0), EXPECT_SKIP)
    assert "RES line of a skipped table" in msg


def test_res_line_of_a_skipped_table_after_the_next_mark(tmp_path):
    text = skip_deck().replace('rusage time\necho "DONE"', 'rusage time\necho "RES t2 0 0 x = 1"\necho "DONE"')
    assert "skipped" in fails(tmp_path, text, "t2", (0, 0), EXPECT_SKIP)
