# probe, not part of make test: dfxtp_4 and dfrtp_1 CLK->Q (extracted) at the two fastest clock slews and the lightest
# and heaviest load, the data pin falling 0.5 h before the judged edge r2 (their committed benches) against 1.5 h before
# it (data_fall_at "r1 + 0.5 * h", as sdfxtp_2 and edfxtp_1 take); decks in build/probe_clk2q_data_lead
import os
import re
import subprocess

OUT = "build/probe_clk2q_data_lead"
os.makedirs(OUT, exist_ok=True)
from cusp.char import benches as B  # noqa: E402
from cusp.char.cellrun import build  # noqa: E402
from cusp.char.deckplan import deck  # noqa: E402
# rel: the relative step of each cell's clk2q step check in lib/extracted/report.md
for cell, rel in (("dfxtp_4", 0.0625), ("dfrtp_1", 0.0625)):
    b = build(cell, "tt_025C_1v80", "extracted")
    spec = b["spec"]; env = b["env"]
    i1, i2 = b["grids"]["clk2q"]["index_1"], b["grids"]["clk2q"]["index_2"]
    secs = []
    for tag, at in (("late", "r1 + 1.5 * h"), ("early", "r1 + 0.5 * h")):
        spec.arcs["clk2q"] = dict(spec.arcs["clk2q"], data_fall_at=at)
        st = spec.side_states("clk2q")[0]
        secs.append(B.sweep(B.clk2q(spec, st, env, tag), tag, i1[:2], [i2[0], i2[-1]], env, "rel_clk2q"))
    subckt, ports = b["kit"].subckt(cell, "extracted")
    text = deck(spec, b["corner"], subckt, ports, str(b["kit"].models), secs)
    text = text.replace('echo "MARK late"', f"let rel_clk2q = {rel}\necho \"MARK late\"", 1)
    open(f"{OUT}/{cell}.sp", "w").write(text)
    out = subprocess.run(["ngspice", "-b", f"{cell}.sp"], cwd=OUT, capture_output=True, text=True).stdout
    res = {}
    for m in re.finditer(r"^RES (\w+) (\d+) (\d+) (\w+) = (\S+)", out, re.M):
        res[(m[1], int(m[2]), int(m[3]), m[4])] = float(m[5])
    for i in range(2):
        for j in range(2):
            for f in ("cell_fall", "fall_transition", "cell_rise"):
                a, e = res[("late", i, j, f)], res[("early", i, j, f)]
                print(cell, f"slew {i1[i]*1e9:.4g} ns load {[i2[0], i2[-1]][j]*1e12:.4g} pF", f, f"{a*1e12:.2f} ps (0.5 h lead)", f"{e*1e12:.2f} ps (1.5 h lead)", f"{100*(a/e-1):+.2f}%")
