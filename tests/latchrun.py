"""One run of a latch or clock-gate search bench (cusp.char.latch.Bench) at a fixed offset x, outside the search
template: the relaxed probe first where the bench has one, then the run at x; returns the figures the probe
measured and its verdict. For tests that look at one side of a pass rule with ngspice."""
import re
import subprocess
from pathlib import Path

from cusp.char import benches as B
from cusp.char.cellrun import build
from cusp.char.deckplan import head

CORNER = "tt_025C_1v80"
TSTEP = 2e-12     # s: a fixed step, fine enough for one run
RES = re.compile(r"^RES (\d+) (\w+) = (\S+)")


def run_bench(tmp_path: Path, short: str, bench, s1: float, s2: float, x, netlist: str = "extracted",
              cload: float = 0.5e-15, names=()):
    """s1, s2: the related and constrained pins' slews (s); x: the offset (s), or a list of offsets run in one
    session (a list of results back). names: measures to echo besides ok, drel and order_bad."""
    xs = list(x) if isinstance(x, (list, tuple)) else [x]
    b = build(short, CORNER, netlist)
    spec, env = b["spec"], b["env"]
    subckt, ports = b["kit"].subckt(short, netlist)
    run = bench.timeline + B._run_lines() + B._waves(spec, bench.waves, env, "one")
    run += ["tran $&tstep $&tstop 0 $&tstep"] + bench.probe
    lines = [f"alter cload = {cload!r}", f"let c = {cload!r}", f"let tf1 = {s1!r} / {env.swing!r}",
             f"let tf2 = {s2!r} / {env.swing!r}", f"let lof = {bench.lo}", f"let hif = {bench.hi}",
             f"let tstep = {TSTEP!r}", "let drel = 0"]
    if bench.relaxed:
        lines += [f"let x = {bench.relaxed_x}"] + run + bench.relaxed + ["let drel0 = drel", "destroy all",
                                                                         "let drel = drel0"]
    shown = ("ok", "drel", "order_bad", *names)
    for k, xk in enumerate(xs):
        lines += [f"let x = {xk!r}"] + run + [f"let ok = {bench.passes}"]
        lines += [f'echo "RES {k} {n} = $&{n}"' for n in shown] + ["destroy all"]
    text = head(spec, b["corner"], subckt, ports, str(b["kit"].models)) + "\n" + "\n".join(lines) + "\n.endc\n.end\n"
    deck = tmp_path / f"{short}.sp"
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    got = [{} for _ in xs]
    for line in p.stdout.splitlines():
        m = RES.match(line.strip())
        if m:
            got[int(m.group(1))][m.group(2)] = float(m.group(3))
    missing = [(k, n) for k in range(len(xs)) for n in shown if n not in got[k]]
    if p.returncode != 0 or missing:
        raise RuntimeError(f"ngspice exit {p.returncode}, missing {missing}:\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}")
    return got if isinstance(x, (list, tuple)) else got[0]
