from __future__ import annotations

import argparse
import os
import sys
import time

from cusp.errors import CuspError
from cusp.liberty.errors import LibertyError


def _cells(words: list[str]) -> list[str]:
    return [c for w in words for c in w.split(",") if c]


def cmd_extract(args) -> int:
    from cusp.extract.cells import extract_cells
    from cusp.spice.kit import Kit

    t0 = time.monotonic()
    written = extract_cells(Kit(), _cells(args.cells), args.output, jobs=args.jobs)
    for path in written:
        print(path)
    print(f"extracted {len(written)} cells in {time.monotonic() - t0:.1f} s wall", file=sys.stderr)
    return 0


def cmd_char(args) -> int:
    from cusp.char.run import char

    if args.no_simulate and not args.reuse:
        raise CuspError("--no-simulate assembles from earlier results: give --reuse too")
    command = "cusp char " + " ".join(sys.argv[2:] if args.argv is None else args.argv[1:])
    got = char(args.cells, args.corner, args.netlist, args.output, jobs=args.jobs, reuse=args.reuse,
               no_simulate=args.no_simulate, results_from=args.results_from, command=command)
    r = got["record"]
    print(f"cusp char: {len(r['cells'])} cells, {r['netlist']} netlist, {r['transients']:.0f} transients, "
          f"{r['cpu_s']:.1f} CPU-s in ngspice, {r['wall_s']:.0f} s wall; reused: {', '.join(r['reused']) or 'none'}; "
          f"report {args.output}/report.md")
    return 0


def cmd_select(args) -> int:
    from cusp.char.select import select

    if args.measure_log and not args.reference:
        raise CuspError("--measure-log goes with --reference")
    got = select(args.output, reference=args.reference, recorded=args.recorded, measure_log=args.measure_log,
                 noise_verdicts=args.noise_verdicts)
    for d in got["decisions"]:
        print(f"{d['cell']}: {'in' if d['kept'] else 'left out'}: {d['reason']}")
    for line in got["left_out"]:
        print(line)
    for row in got["pending"]:
        print(f"pending: {row}")
    print(f"written library: {got['library']} ({sum(d['kept'] for d in got['decisions'])} cells)")
    return 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="cusp", description="Liberty toolkit and ngspice characteriser "
                                "for the sky130_fd_sc_hd sequential cells")
    sub = p.add_subparsers(dest="command", required=True)
    e = sub.add_parser("extract", help="C-only Magic extraction of cells from the kit's layouts")
    e.add_argument("cells", nargs="+", help="cell names, short (dfxtp_4) or full, space- or comma-separated")
    e.add_argument("-o", "--output", required=True, help="folder for CELL.spice")
    e.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                   help="Magic processes at once (default: cores)")
    e.set_defaults(run=cmd_extract)
    c = sub.add_parser("char", help="characterise the cells of a list with ngspice")
    c.add_argument("cells", help="cell list: one cell a line, # starts a comment")
    c.add_argument("--corner", required=True, help="corner name, e.g. tt_025C_1v80")
    c.add_argument("--netlist", required=True, choices=["plain", "extracted"])
    c.add_argument("-o", "--output", required=True, help="output folder")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="cells at once (default: cores)")
    c.add_argument("--reuse", action="store_true", help="re-run only cells whose deck text changed")
    c.add_argument("--results-from", help="folder of CELL.csv results to reuse (default: each run folder's own)")
    c.add_argument("--no-simulate", action="store_true",
                   help="with --reuse: fail when a deck's hash differs from its results' instead of running it")
    c.set_defaults(run=cmd_char)
    s = sub.add_parser("select", help="kit median of a char run; write the library of the cells that meet it")
    s.add_argument("output", help="the output folder of cusp char")
    g = s.add_mutually_exclusive_group(required=True)
    g.add_argument("--reference", help="signoff's models/reference.CORNER.csv of a measuring run on OUTPUT/all")
    g.add_argument("--recorded", help="kit_median.csv of an earlier select (re-assembly of a committed library)")
    s.add_argument("--measure-log", help="the measuring run's signoff log: its verdict is recorded")
    s.add_argument("--noise-verdicts", metavar="CSV",
                   help="the noise playback's verdicts of OUTPUT/all with every OUTPUT/cells/CELL.noise.csv "
                        "(python -m cusp.check.playback ... --verdicts CSV), or lib/NETLIST/noise_verdicts.csv with "
                        "--recorded; a table whose verdict is not pass is left out of the written library; required "
                        "when the run has noise tables")
    s.set_defaults(run=cmd_select)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    args.argv = argv
    if getattr(args, "jobs", 1) < 1:
        print("cusp: error: -j must be at least 1", file=sys.stderr)
        return 2
    try:
        return args.run(args)
    except (CuspError, LibertyError) as e:
        print(f"cusp {args.command}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
