# probe, not part of make test: the shift that the fault dfxtp_4_clock_inverter_long (signoff/committed.toml) causes in
# dfxtp_4's CLK->Q cell_rise and cell_fall, by a second simulation with its own deck (not cusp char's templates or its
# netlist hand-off): lib/netlists/sky130_fd_sc_hd__dfxtp_4.spice as committed against a copy with L of the two devices
# whose gate is CLK doubled, at the grid points signoff's arcs judge and at the fastest and slowest slew; a straight
# ramp of 20-80% slew (the library's thresholds, derate 1.0), delay from CLK at 50% to Q at 50%.
# Decks and copies in build/probe_clock_inverter_long; run: .venv/bin/python tests/probe_clock_inverter_long.py
import os
import re
import subprocess
from pathlib import Path

from cusp.spice.kit import Kit

OUT = Path("build/probe_clock_inverter_long")
CELL = "sky130_fd_sc_hd__dfxtp_4"
NETLIST = Path(f"lib/netlists/{CELL}.spice")
VDD = 1.8
# (clock slew ns, load pF): signoff's grid points (rise 0.0230506 / 0.0165315, fall 0.122474 / 0.00160479), then the
# fastest and slowest slew at 0.0165315 pF
POINTS = ((0.0230506, 0.0165315), (0.122474, 0.00160479), (0.01, 0.0165315), (0.5, 0.0165315), (1.5, 0.0165315))

DECK = """* probe: {cell} CLK->Q, {tag} netlist
* runs by hand: ngspice -b {tag}.sp
.lib "{models}" tt
.temp 25
.option noinit
.include "{netlist}"
.param tslew=10p cload=1f
.param tr='tslew / 0.6'
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
* clock rises at 1, 11 and 21 ns: the first captures D low, the second D high (Q rises), the third D low (Q falls)
vclk clk 0 pwl(0 0 1n 0 '1n + tr' {vdd} 6n {vdd} '6n + tr' 0 11n 0 '11n + tr' {vdd} 16n {vdd} '16n + tr' 0 21n 0 '21n + tr' {vdd})
vd d 0 pwl(0 0 3n 0 3.05n {vdd} 14n {vdd} 14.05n 0)
cload q 0 'cload'
xdut clk d vgnd vgnd vpwr vpwr q {cell}
.control
set num_threads=1
set noaskquit
{points}
.endc
.end
"""

POINT = """alterparam tslew={slew}n
alterparam cload={load}p
reset
tran 1p 25n
meas tran cell_rise trig v(clk) val={half} rise=1 td=10.5n targ v(q) val={half} rise=1 td=10.5n
meas tran cell_fall trig v(clk) val={half} rise=1 td=20.5n targ v(q) val={half} fall=1 td=20.5n
echo "RES {i} cell_rise $&cell_rise"
echo "RES {i} cell_fall $&cell_fall"
destroy all"""


def clock_inverter_long(text: str) -> str:
    """L doubled on every device line whose gate (second node) is CLK; the count of such lines must be 2."""
    lines, n = [], 0
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0][:1].upper() == "X" and w[2] == "CLK":
            line = re.sub(r"\bl=(\d+)u", lambda m: f"l={2 * int(m[1])}u", line)
            n += 1
        lines.append(line)
    if n != 2:
        raise SystemExit(f"{NETLIST}: {n} devices with gate CLK, not 2")
    return "\n".join(lines) + "\n"


def run(tag: str, netlist: Path) -> dict:
    points = "\n".join(POINT.format(slew=s, load=c, half=VDD / 2, i=i) for i, (s, c) in enumerate(POINTS))
    deck = DECK.format(cell=CELL, tag=tag, models=Kit().models, netlist=netlist.resolve(), vdd=VDD, points=points)
    (OUT / f"{tag}.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=OUT, capture_output=True, text=True, timeout=600).stdout
    res = {(int(m[1]), m[2]): float(m[3]) for m in re.finditer(r"^RES (\d+) (\w+) (\S+)", out, re.M)}
    if len(res) != 2 * len(POINTS):
        raise SystemExit(f"{tag}: {len(res)} of {2 * len(POINTS)} measures read; see {OUT}/{tag}.sp")
    return res


os.makedirs(OUT, exist_ok=True)
long_netlist = OUT / f"{CELL}.clock_inverter_long.spice"
long_netlist.write_text(clock_inverter_long(NETLIST.read_text()))
clean, fault = run("committed", NETLIST), run("clock_inverter_long", long_netlist)
print("| clock slew (ns) | load (pF) | table | committed netlist (ps) | CLK inverter L doubled (ps) | shift (ps) | shift (%) |")
print("|---:|---:|---|---:|---:|---:|---:|")
for i, (s, c) in enumerate(POINTS):
    for f in ("cell_rise", "cell_fall"):
        a, b = clean[(i, f)] * 1e12, fault[(i, f)] * 1e12
        print(f"| {s:g} | {c:g} | {f} | {a:.1f} | {b:.1f} | {b - a:+.1f} | {100 * (b / a - 1):+.2f} |")
