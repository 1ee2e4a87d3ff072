"""The immunity benches start the glitch only once the set-up has settled.

The settled check (benches.settled_lines) on a tiny R-C session just inside and just past each of its limits;
the set-up of every state of sdfxtp_2 SCD (extracted), run with no glitch and measured here, against the
tolerance at the glitch's start; a direct bisection of sdfxtp_2 SCD noise_immunity_low at 0.1289 ns, 0.5 fF with
the glitch 5 ns after the last input move plus five output time constants, against lib/extracted's table."""
import re
import subprocess
from pathlib import Path

import pytest

from cusp.char import benches as B
from cusp.char import noise
from cusp.char.cellrun import build
from cusp.char.deckplan import head
from cusp.check.constraint import read_header
from cusp.check.playback import BOUND_V, csv_tables, liberty_tables, table_height
from cusp.errors import SimError
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file
from cusp.spice import session

from test_session import CELL, EXPECT, GOOD_ECHO, GOOD_MEAS, at_point_1_1, deck, fails

ROOT = Path(__file__).resolve().parents[1]
ENV = B.Env(vdd=1.8)
TOL = B.NOISE_SETTLED * ENV.vdd          # V: 9 mV at 1.8 V


def _settled_deck(v0: float, v1: float) -> str:
    """The R-C session with node values v0 and v1 at the glitch's start at point (1, 1), both rails elsewhere."""
    check = "\n    ".join(B.settled_lines(["v(a)", "v(b)"], ENV, "t1", 0))
    bad = f"let n0i = {v0!r}\n      let n1i = {v1!r}"
    good = "let n0i = 0\n      let n1i = 1.8"
    lines = f"{GOOD_MEAS}\n    let w = 1e-10\n    let tg = 3e-9\n    {at_point_1_1(bad, good)}\n    {check}"
    return deck(measure=lines, echo=GOOD_ECHO)


@pytest.mark.parametrize("v0, v1", [(TOL * 0.99, 0.0), (ENV.vdd - TOL * 0.99, ENV.vdd), (0.0, TOL * 0.99)])
def test_settled_check_passes_just_inside(tmp_path, v0, v1):
    r = session.run(_settled_deck(v0, v1), tmp_path / "run", CELL, EXPECT)
    assert len(r.values["t1"]) == 4


@pytest.mark.parametrize("v0, v1", [(TOL * 1.01, 0.0), (ENV.vdd - TOL * 1.01, ENV.vdd), (0.0, TOL * 1.01),
                                    (ENV.vdd, ENV.vdd - TOL * 1.01), (0.9, 0.0)])
def test_settled_check_refuses_just_past(tmp_path, v0, v1):
    err = fails(tmp_path, _settled_deck(v0, v1), "t1", (1, 1))
    assert "the set-up has not settled when the glitch starts" in err and "UNSETTLED t1 state 0" in err


def test_a_garbled_unsettled_line_still_fails(tmp_path):
    text = deck(measure=GOOD_MEAS + '\n    echo "UNSETTLED"')
    with pytest.raises(SimError, match="has not settled"):
        session.run(text, tmp_path / "run", CELL, EXPECT)


CORNER = "tt_025C_1v80"
CASE_WIDTH = 0.1289e-9       # s: the point of the direct bisection
CASE_LOAD = 0.5e-15          # F
TSTEP = 2e-12                # s: the direct bisection's fixed step
TSTEP_SET_UP = 5e-12         # s: the set-up runs' fixed step


def _setup_deck(b, pin: str, sense: str, sts: list[dict], t_end: float, load: float) -> tuple[str, list]:
    """Every state's set-up (no glitch) at one load: each state node measured when the characteriser's glitch
    would start (noise._bench's t_glitch) and t_end later."""
    spec, env = b["spec"], b["env"]
    subckt, ports = b["kit"].subckt(spec.name.split("__")[-1], "extracted")
    nodes = noise.monitored(spec, subckt, "the extracted netlist")
    lines, order = [], []
    for s, st in enumerate(sts):
        bench = noise._bench(spec, pin, sense, st, f"s{s}", nodes)
        idle, sign = ("0", "+") if sense == "low" else ("vdd", "-")
        lines += [f"alter cload = {load!r}", f"let c = {load!r}", "let w = 1e-10", "let h = 0",
                  f"let tstep = {TSTEP_SET_UP!r}", f"let tg = {bench['t_glitch']}", f"let tstop = tg + {t_end!r}"]
        lines += B._run_lines() + bench["prep"]
        lines += B.glitch_lines(bench["net"], idle, sign, f"s{s}", bench["start"], bench["pre"])
        lines += ["tran $&tstep $&tstop 0 $&tstep"]
        for k, node in enumerate(bench["nodes"]):
            lines += [f"meas tran a{k} find {node} at=$&tg", f"meas tran z{k} find {node} at=$&tz",
                      f'echo "SET {s} {k} $&a{k} $&z{k}"']
            order.append((s, k, node))
        lines += ["destroy all"]
    text = head(spec, b["corner"], subckt, ports, str(b["kit"].models), nodes) + "\n" + "\n".join(lines)
    return text + "\n.endc\n.end\n", order


def _run(tmp_path: Path, text: str) -> str:
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=1200)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return p.stdout


@pytest.mark.parametrize("sense", ["low", "high"])
def test_sdfxtp_2_scd_states_have_settled_when_the_glitch_starts(tmp_path, sense):
    """At the lightest load, every monitored node of every SCD state is within NOISE_SETTLED vdd of the rail it
    ends on, 5 ns later, when the characteriser's glitch would start (noise._bench's t_glitch)."""
    b = build("sdfxtp_2", CORNER, "extracted")
    sts = noise.states(b["spec"], "SCD", sense)
    text, order = _setup_deck(b, "SCD", sense, sts, 5e-9, CASE_LOAD)
    out = _run(tmp_path, text)
    got = {(int(m[1]), int(m[2])): (float(m[3]), float(m[4]))
           for m in re.finditer(r"^SET (\d+) (\d+) (\S+) (\S+)\s*$", out, re.M)}
    assert set(got) == {(s, k) for s, k, _ in order}, out[-2000:]
    off = []
    for s, k, node in order:
        at_tg, end = got[(s, k)]
        assert min(end, ENV.vdd - end) < 0.1 * TOL, f"{noise.state_name(sts[s])} {node} ends at {end} V"
        rail = 0.0 if end < ENV.vdd / 2 else ENV.vdd
        if abs(at_tg - rail) > TOL:
            off.append(f"{noise.state_name(sts[s])} {node}: {at_tg:.4f} V at the glitch's start, rail {rail:g} V")
    assert not off, "; ".join(off)


SETTLE_LONG = 5e-9           # s: the direct bisection's glitch starts this after the last input move ...
RC_LONG = 5                  # ... plus this many output time constants (window_kohm x load)
HALVINGS = 10                # vdd / 1024


def _table_at(netlist: str, cell: str, pin: str, sense: str, width: float, load: float) -> tuple[float, str]:
    """lib/NETLIST's noise CSV table of pin and sense (read by the playback's csv_tables), bilinear at (width,
    load), and the winning state at the grid point nearest in width at the lightest load."""
    lib_path = ROOT / f"lib/{netlist}/cusp_tt_025C_1v80.lib"
    lib = Library(parse_file(lib_path))
    head_ = read_header(lib, lib_path)
    tables = csv_tables(ROOT / f"lib/{netlist}/noise/sky130_fd_sc_hd__{cell}.noise.csv", lib, head_, netlist,
                        liberty_tables(lib, head_, lib_path))
    (t,) = [t for t in tables if (t.pin, t.sense) == (pin, sense)]
    near = min(range(len(t.widths)), key=lambda i: abs(t.widths[i] - width))
    return table_height(t.widths, t.loads, t.values, width, load), t.states[near][0]


def _state_run(b, bench: dict, nodes: list[str]) -> list[str]:
    """One transient of one state with the triangle of height h: ok = 1 where every state node stays on its side
    of 50% from the glitch on and ends within 10% of its rail."""
    k3 = RC_LONG * b["spec"].window_kohm * 1e3 * CASE_LOAD
    lines = [f"let tg = {float(noise.T_IDLE) + SETTLE_LONG + k3!r}", f"let tstop = tg + 2 * w + 1e-9 + {k3!r}"]
    lines += B._run_lines() + bench["prep"]
    lines += B.glitch_lines(bench["net"], "0", "+", "d", bench["start"], bench["pre"])
    lines += ["tran $&tstep $&tstop 0 $&tstep"]
    oks = []
    for k, node in enumerate(bench["nodes"]):
        meas, ok = B._node_ok(k, node, ENV)
        lines += meas
        oks.append(ok)
    return lines + ["let ok = " + " and ".join(oks + ["(order_bad eq 0)"]), 'echo "RUN $&s $&k $&ok"',
                    "destroy all"]


def _bisection_deck(b, benches: list[dict], order: list[int], nodes: list[str]) -> str:
    """The state order[0] bisected over k = 0..2^HALVINGS (h = k vdd / 2^HALVINGS: k = 0 and the top first), then
    each other state run once at the lowest k so far and bisected below it where it fails there."""
    full = 2 ** HALVINGS
    run = []
    for s, bench in enumerate(benches):
        run += [f"  if s eq {s}"] + ["    " + x for x in _state_run(b, bench, nodes)] + ["  end"]
    lines = [f"alter cload = {CASE_LOAD!r}", f"let c = {CASE_LOAD!r}", f"let w = {CASE_WIDTH!r}",
             f"let tstep = {TSTEP!r}", "let h = 0", "let ok = 0", "let lo = 0", f"let hi = {full}", "let k = 0",
             "let s = 0"]
    for n, s in enumerate(order):
        lines += [f"let s = {s}"]
        if n == 0:
            lines += ["let k = 0", f"let h = k * {ENV.vdd!r} / {full}"] + [x[2:] for x in run]
            lines += ['if ok eq 0', '  echo "BAD"', "end", f"let k = {full}", f"let h = k * {ENV.vdd!r} / {full}"]
            lines += [x[2:] for x in run] + ["if ok", f"  let lo = {full}", "end"]
        else:
            lines += ["let k = lo", f"let h = k * {ENV.vdd!r} / {full}"]
            lines += [x[2:] for x in run] + ["if ok", "  let hi = lo + 1", "else", "  let hi = lo", "  let lo = 0",
                                             "end"]
        lines += ["while hi - lo gt 1", "  let k = floor((lo + hi) / 2)", f"  let h = k * {ENV.vdd!r} / {full}"]
        lines += run + ["  if ok", "    let lo = k", "  else", "    let hi = k", "  end", "end", f"let hi = {full}"]
    lines += ['echo "LOWEST $&lo"']
    spec = b["spec"]
    subckt, ports = b["kit"].subckt(spec.name.split("__")[-1], "extracted")
    text = head(spec, b["corner"], subckt, ports, str(b["kit"].models), nodes) + "\n" + "\n".join(lines)
    return text + "\n.endc\n.end\n"


def test_sdfxtp_2_scd_low_table_against_a_settled_direct_bisection(tmp_path):
    """lib/extracted's SCD noise_immunity_low at 0.1289 ns, 0.5 fF within BOUND_V of the lowest limit over the
    pin states, the glitch starting 5 ns after the last input move plus five output time constants: the table's
    winning state is bisected to vdd / 1024, every other state runs once at that height and is bisected below it
    only where it fails there."""
    b = build("sdfxtp_2", CORNER, "extracted")
    spec = b["spec"]
    subckt, _ = b["kit"].subckt("sdfxtp_2", "extracted")
    nodes = noise.monitored(spec, subckt, "the extracted netlist")
    table, winner = _table_at("extracted", "sdfxtp_2", "SCD", "low", CASE_WIDTH, CASE_LOAD)
    sts = noise.states(spec, "SCD", "low")
    names = [noise.state_name(st) for st in sts]
    order = [names.index(winner)] + [s for s in range(len(sts)) if names[s] != winner]
    benches = [noise._bench(spec, "SCD", "low", st, "d", nodes) for st in sts]
    out = _run(tmp_path, _bisection_deck(b, benches, order, nodes))
    assert "BAD" not in out.split(), f"{winner} fails with no glitch"
    m = re.search(r"^LOWEST (\S+)\s*$", out, re.M)
    assert m, out[-2000:]
    lo = round(float(m.group(1)))
    direct = lo * ENV.vdd / 2 ** HALVINGS
    assert abs(table - direct) <= BOUND_V, (f"table {table:.4f} V, direct {direct:.4f} V at 0.1289 ns, 0.5 fF: "
                                            f"{(table - direct) * 1e3:.1f} mV")
