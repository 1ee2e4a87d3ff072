# probe, not part of make test: every immunity state's set-up of one cell and netlist run with no glitch (2 ps
# step, to 9 ns, the lightest and heaviest load of the clock arc), each monitored node's distance from the rail it
# ends on at a glitch start of T0 + 3 R C for several T0; decks and waves in build/probe_noise_settle/CELL-NETLIST
# usage: .venv/bin/python tests/probe_noise_settle.py CELL NETLIST
import os
import subprocess
import sys

import numpy as np

from cusp.char import benches as B
from cusp.char import noise
from cusp.char.cellrun import build
from cusp.char.deckplan import head

CELL, NETLIST = sys.argv[1], sys.argv[2]
OUT = f"build/probe_noise_settle/{CELL}-{NETLIST}"
TEND = 9e-9
T0S = [1.6e-9, 2.5e-9, 3.0e-9, 3.5e-9]
os.makedirs(OUT, exist_ok=True)
b = build(CELL, "tt_025C_1v80", NETLIST)
spec, env = b["spec"], b["env"]
subckt, ports = b["kit"].subckt(CELL, NETLIST)
nodes = noise.monitored(spec, subckt, NETLIST)
loads = list(b["grids"][{"flip_flop": "clk2q", "latch": "gate2q", "clock_gate": "clk2gclk"}[spec.kind]]["index_2"])
lines, runs = [], []
for pin in noise.pins(spec):
    for sense in noise.SENSES:
        for st in noise.states(spec, pin, sense):
            bench = noise._bench(spec, pin, sense, st, "p", nodes)
            idle, sign = ("0", "+") if sense == "low" else ("vdd", "-")
            for c in (loads[0], loads[-1]):
                n = len(runs)
                runs.append((pin, sense, noise.state_name(st), c, bench["nodes"]))
                body = [f"let tg = {TEND!r}", f"let tstop = {TEND!r}"] + B._run_lines() + bench["prep"]
                body += B.glitch_lines(bench["net"], idle, sign, f"r{n}", bench["start"], bench["pre"])
                body += ["tran $&tstep $&tstop 0 $&tstep", f"wrdata run{n}.txt " + " ".join(bench["nodes"]), "destroy all"]
                lines += [f"alter cload = {c!r}", f"let c = {c!r}", "let w = 1e-10", "let h = 0", "let tstep = 2e-12"]
                lines += body
text = head(spec, b["corner"], subckt, ports, str(b["kit"].models), nodes) + "\n" + "\n".join(lines) + "\n.endc\n.end\n"
open(f"{OUT}/deck.sp", "w").write(text)
p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=OUT, capture_output=True, text=True)
if p.returncode:
    sys.exit(p.stdout[-3000:] + p.stderr[-2000:])
worst = {t0: (0.0, "") for t0 in T0S}
for n, (pin, sense, name, c, nds) in enumerate(runs):
    d = np.loadtxt(f"{OUT}/run{n}.txt")
    for k, nd in enumerate(nds):
        v = d[:, 2 * k + 1]
        rail = 0.0 if v[-1] < env.vdd / 2 else env.vdd
        for t0 in T0S:
            off = abs(np.interp(t0 + 3 * spec.window_kohm * 1e3 * c, d[:, 0], v) - rail) * 1e3
            if off > worst[t0][0]:
                worst[t0] = (off, f"{pin} {sense} [{name}] {c * 1e15:.3g} fF {nd}")
for t0 in T0S:
    print(f"{CELL} {NETLIST} glitch at {t0 * 1e9:.1f} ns + 3 R C: worst {worst[t0][0]:.2f} mV, {worst[t0][1]}")
