from __future__ import annotations

import argparse
import statistics
import sys
import time
from pathlib import Path

from cusp.char import benches as B
from cusp.char import cellspec
from cusp.char.corner import kit_cell, read_header
from cusp.spice.corner import parse_corner
from cusp.char.deckplan import deck
from cusp.char.tables import sweep_table, worst_over_states
from cusp.errors import KitError
from cusp.liberty.units import CAP, TIME, library_units
from cusp.spice import session
from cusp.spice.kit import NETLISTS, Kit

CELLS = ("dfxtp_4", "dfrtp_1")
FIGURES = ("cell_rise", "cell_fall")
STEPS = (2e-12, 1e-12)        # the point runs at the second; the first shows what halving the step moves


def ends_and_middle(index: list[float]) -> list[int]:
    """Positions of the first, middle and last index values."""
    return sorted({0, (len(index) - 1) // 2, len(index) - 1})


def clk2q_tables(timing, time_s: float, cap_f: float, where: str) -> dict:
    """{figure: (index_1 s, index_2 F, values s)} of one timing group; cell_rise and cell_fall must
    share their indices, since each point is simulated once for both."""
    out = {}
    for f in FIGURES:
        t = timing.table(f)
        out[f] = ([v * time_s for v in t.index_1], [v * cap_f for v in t.index_2],
                  [[v * time_s for v in row] for row in t.values])
    if out["cell_rise"][:2] != out["cell_fall"][:2]:
        raise KitError(f"{where}: cell_rise and cell_fall have different indices")
    return out


def kit_clk2q(kit, corner, short: str, time_s: float, cap_f: float) -> dict:
    """The shipped CLK->Q rising_edge tables of Q, in s and F (time_s, cap_f: the library's units)."""
    cell = kit_cell(kit, corner, short)
    spec = cellspec.load(short)
    where = f"{short} in the shipped {getattr(corner, 'name', corner)} Liberty"
    found = [t for t in cell.pin(spec.output).timings()
             if t.related_pin == spec.clock and t.timing_type == "rising_edge"]
    if len(found) != 1:
        raise KitError(f"{where}: {len(found)} rising_edge timing groups of {spec.output} related to "
                       f"{spec.clock}, not one")
    return clk2q_tables(found[0], time_s, cap_f, where)


def clk2q_points(kit, corner, env: B.Env, short: str, netlist: str, idx1, idx2, tstep: float, folder: Path) -> dict:
    """cell_rise and cell_fall (s) at idx1 x idx2 from one ngspice session, worst over the side states."""
    spec = cellspec.load(short)
    subckt, ports = kit.subckt(short, netlist)
    sections = []
    for k, st in enumerate(spec.side_states("clk2q")):
        parts = B.clk2q(spec, st, env, f"clk2q_{k}")
        parts.scale = "1"
        sections.append(B.sweep(parts, f"clk2q_{k}", idx1, idx2, env, repr(tstep)))
    text = deck(spec, corner, subckt, ports, str(kit.models), sections)
    r = session.run(text, folder, spec.name, {s.table: (s.shape, s.names) for s in sections})
    tables = [sweep_table(spec.name, s, r.values[s.table]) for s in sections]
    out = {f: worst_over_states([t[f] for t in tables])[0] for f in FIGURES}
    out["transients"] = sum(r.transients.values())
    out["cpu_s"] = r.total_cpu_s
    return out


def run(kit, corner_name: str, work: Path) -> dict:
    corner = parse_corner(corner_name)
    head = read_header(kit, corner)
    units = library_units(head["library"])
    fig = head["figures"]
    env = B.Env(vdd=corner.voltage, lower=fig["slew_lower_threshold_pct_rise"] / 100,
                upper=fig["slew_upper_threshold_pct_rise"] / 100, derate=fig["slew_derate_from_library"])
    rows, cost = [], {}
    for short in CELLS:
        shipped = kit_clk2q(kit, corner, short, float(units[TIME].scale), float(units[CAP].scale))
        i1, i2, _ = shipped["cell_rise"]
        pick1, pick2 = ends_and_middle(i1), ends_and_middle(i2)
        idx1, idx2 = [i1[k] for k in pick1], [i2[k] for k in pick2]
        for netlist in NETLISTS:
            runs = []
            for tstep in STEPS:
                runs.append(clk2q_points(kit, corner, env, short, netlist, idx1, idx2, tstep,
                                         work / f"{short}-{netlist}-{tstep * 1e12:g}ps"))
            coarse, fine = runs
            cost[(short, netlist)] = (sum(r["transients"] for r in runs), sum(r["cpu_s"] for r in runs))
            for f in FIGURES:
                _, _, kit_values = shipped[f]
                for a, i in enumerate(pick1):
                    for b, j in enumerate(pick2):
                        sim = fine[f][a][b]
                        rows.append(dict(cell=short, netlist=netlist, figure=f, slew=i1[i], load=i2[j],
                                         kit=kit_values[i][j], sim=sim, halved=abs(sim / coarse[f][a][b] - 1)))
    return {"rows": rows, "cost": cost, "env": env}


def error_pct(row: dict) -> float:
    return 100.0 * (row["sim"] / row["kit"] - 1.0)


def markdown(result: dict, corner: str, command: str, started: str, wall_s: float, magic_note: str) -> str:
    rows = result["rows"]
    env = result["env"]
    out = [f"# Extracted against plain netlists: CLK->Q at {corner}", "",
           f"Run: `{command}` on {started}, {wall_s:.0f} s wall. Generated by src/cusp/report/extraction.py; "
           "regenerate, do not edit.", "",
           f"ngspice clk2q bench and session of cusp.char (one session a cell, netlist and step), combined "
           f"models section {parse_corner(corner).process}, straight input ramps ({env.lower:.0%}-{env.upper:.0%} "
           f"slew derate {env.derate:g}), worst of the cell file's side states. Points: first, middle and last "
           "index of the kit's own CLK->Q grid on each axis. Error = ngspice / shipped table - 1, against "
           f"the shipped {corner} Liberty. Netlists: plain = the kit's spice netlist; extracted = "
           f"lib/netlists/CELL.spice ({magic_note}).", "",
           f"Time step: {STEPS[1] * 1e12:g} ps (maximum step of each transient); the same points at "
           f"{STEPS[0] * 1e12:g} ps moved by at most {100 * max(r['halved'] for r in rows):.3f}%.", "",
           "## Median error of cell_rise and cell_fall over these points", "",
           "| cell | netlist | points | median error (%) | worst error (%) | within 10% | faster than the table |",
           "|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        for netlist in NETLISTS:
            errs = [error_pct(r) for r in rows if r["cell"] == cell and r["netlist"] == netlist]
            worst = max(errs, key=abs)
            near = sum(abs(e) <= 10.0 for e in errs)
            faster = sum(e < 0 for e in errs)
            out.append(f"| {cell} | {netlist} | {len(errs)} | {statistics.median(errs):+.1f} | {worst:+.1f} | "
                       f"{near} | {faster} |")
    out += ["", "## Each point", "",
            "| cell | netlist | figure | CLK transition (ns) | load (pF) | shipped (ps) | ngspice (ps) | error (%) |",
            "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['cell']} | {r['netlist']} | {r['figure']} | {r['slew'] * 1e9:g} | {r['load'] * 1e12:g} | "
                   f"{r['kit'] * 1e12:.1f} | {r['sim'] * 1e12:.1f} | {error_pct(r):+.1f} |")
    out += ["", "## Cost", "", "| cell | netlist | transients | CPU (s) |", "|---|---|---|---|"]
    for (cell, netlist), (n, cpu) in result["cost"].items():
        out.append(f"| {cell} | {netlist} | {n} | {cpu:.1f} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cusp.report.extraction")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--work", default="out/extraction-report", help="run folders of the ngspice sessions")
    p.add_argument("-o", "--output", required=True)
    args = p.parse_args(argv)
    from cusp.extract import magic
    kit = Kit()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    t0 = time.monotonic()
    result = run(kit, args.corner, Path(args.work))
    command = "python -m cusp.report.extraction " + " ".join(argv if argv is not None else sys.argv[1:])
    text = markdown(result, args.corner, command, started, time.monotonic() - t0,
                    f"`cusp extract`, Magic {magic.version()}")
    Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
