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
               no_simulate=args.no_simulate, results_from=args.results_from, command=command,
               decks_of=args.decks_of)
    r = got["record"]
    print(f"cusp char: {len(r['cells'])} cells, {r['netlist']} netlist, {r['transients']:.0f} transients, "
          f"{r['cpu_s']:.1f} CPU-s in ngspice, {r['wall_s']:.0f} s wall; reused: {', '.join(r['reused']) or 'none'}; "
          f"report {args.output}/report.md")
    if args.decks_of:
        misses = [m for c in got["cells"] for m in c["sample"]["misses"]]
        rows = sum(c["sample"]["rows"] for c in got["cells"])
        for m in misses:
            print(f"sample row differs: {m}")
        print(f"cusp char: sample against {args.decks_of}/results: {rows} rows, {len(misses)} beyond their bound "
              f"({args.output}/sample.md)")
        return 1 if misses else 0
    return 0


def cmd_select(args) -> int:
    from cusp.char.select import select

    if args.measure_log and not args.reference:
        raise CuspError("--measure-log goes with --reference")
    got = select(args.output, reference=args.reference, recorded=args.recorded, measure_log=args.measure_log,
                 noise_verdicts=args.noise_verdicts, membership=args.membership)
    for d in got["decisions"]:
        print(f"{d['cell']}: {'in' if d['kept'] else 'left out'}: {d['reason']}")
    for line in got["left_out"]:
        print(line)
    for row in got["pending"]:
        print(f"pending: {row}")
    print(f"written library: {got['library']} ({sum(d['kept'] for d in got['decisions'])} cells)")
    return 0


def cmd_read(args) -> int:
    from cusp.liberty import dump
    from cusp.liberty.parse import parse_file

    if args.cell is not None and args.dump is None:
        raise CuspError("--cell narrows a --dump listing: give --dump too")
    lib = parse_file(args.library)
    got = [dump.summary(lib)] if args.dump is None else dump.lines(lib, args.dump, args.cell)
    sys.stdout.write("".join(line + "\n" for line in got))
    return 0


def cmd_subset(args) -> int:
    from cusp.liberty.ops import subset_file
    from cusp.liberty.write import write_output

    if args.exclude is not None:
        lib = subset_file(args.library, _cells(args.exclude), exclude=True)
    else:
        lib = subset_file(args.library, _cells(args.cells))
    write_output(lib, args.output)
    return 0


def cmd_merge(args) -> int:
    from cusp.liberty.ops import merged_files
    from cusp.liberty.write import write_output

    if len(args.libraries) < 2:
        raise CuspError("merge needs at least two Liberty files")
    write_output(merged_files(args.libraries), args.output)
    return 0


_UNIT_OPTIONS = {"--time-unit": ("time", "1ps"), "--cap-unit": ("capacitance", "1ff"),
                 "--voltage-unit": ("voltage", "1mV"), "--resistance-unit": ("resistance", "1ohm"),
                 "--current-unit": ("current", "1uA"), "--leakage-power-unit": ("leakage_power", "1pW")}


def cmd_scale(args) -> int:
    from cusp.liberty.ops import scale_file
    from cusp.liberty.write import write_output

    units = {dim: getattr(args, f"unit_{dim}") for dim, _ in _UNIT_OPTIONS.values()
             if getattr(args, f"unit_{dim}") is not None}
    if not units:
        raise CuspError("give at least one of " + ", ".join(_UNIT_OPTIONS))
    write_output(scale_file(args.library, units), args.output)
    return 0


def _unit_of(dimension: str):
    def read(text: str) -> str:
        from cusp.liberty.units import parse_unit

        try:
            return parse_unit(text, dimension).text
        except LibertyError as e:
            raise argparse.ArgumentTypeError(str(e)) from None
    return read


def _one_line_errors(p: argparse.ArgumentParser) -> argparse.ArgumentParser:
    def error(message):
        p.exit(2, f"{p.prog}: error: {message}\n")
    p.error = error
    return p


def _os_error(e: OSError) -> str:
    if isinstance(e, BrokenPipeError):
        return "standard output was closed before all was written"
    if e.filename is not None and e.strerror:
        return f"{e.filename}: {e.strerror}"
    return str(e)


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
    c.add_argument("--netlist", default="extracted", choices=["plain", "extracted"],
                   help="extracted (default): the C-only extraction in lib/netlists, the view the kit's tables "
                        "were made from; plain: the kit's netlist without parasitics")
    c.add_argument("-o", "--output", required=True, help="output folder")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="cells at once (default: cores)")
    c.add_argument("--reuse", action="store_true", help="re-run only cells whose deck text changed")
    c.add_argument("--results-from", help="folder of CELL.csv results to reuse (default: each run folder's own)")
    c.add_argument("--decks-of", metavar="DIR",
                   help="CELLS is a sample (CELL:TABLE NETLIST... a line): cut each table from the deck of the committed "
                        "library DIR (its cells.txt and results/), and compare every row with DIR/results; a row beyond "
                        "its bound exits 1")
    c.add_argument("--no-simulate", action="store_true",
                   help="with --reuse: fail when a deck's hash differs from its results' instead of running it")
    c.set_defaults(run=cmd_char)
    s = sub.add_parser("select", help="kit median of a char run; write the library of the cells that meet it")
    s.add_argument("output", help="the output folder of cusp char")
    g = s.add_mutually_exclusive_group(required=True)
    g.add_argument("--reference", help="signoff's models/reference.CORNER.csv of a measuring run on OUTPUT/all")
    g.add_argument("--recorded", help="kit_median.csv of an earlier select (re-assembly of a committed library)")
    s.add_argument("--membership", metavar="CSV",
                   help="kit_median.csv of the committed library: its kept column decides which cells the written "
                        "library holds, and this run's own figures decide nothing (the CI sample)")
    s.add_argument("--measure-log", help="the measuring run's signoff log: its verdict is recorded")
    s.add_argument("--noise-verdicts", metavar="CSV",
                   help="the noise playback's verdicts of OUTPUT/all with every OUTPUT/cells/CELL.noise.csv "
                        "(python -m cusp.check.playback ... --verdicts CSV), or lib/NETLIST/noise_verdicts.csv with "
                        "--recorded; a table whose verdict is not pass is left out of the written library; required "
                        "when the run has noise tables")
    s.set_defaults(run=cmd_select)
    rd = _one_line_errors(sub.add_parser("read", help="parse a Liberty file with the project's grammar; "
                                         "print a summary line, or one line an item"))
    rd.add_argument("library", help="Liberty file")
    rd.add_argument("--dump", choices=["cells", "pins", "arcs", "tables", "header"],
                    help="one line an item: kind, path (cell/pin/...), key=value words; '-' for an absent attribute")
    rd.add_argument("--cell", help="with --dump: only this cell (short or full name)")
    rd.set_defaults(run=cmd_read)
    sb = _one_line_errors(sub.add_parser("subset", help="the named cells, or every cell but those, with the "
                                         "library's header and the templates they use"))
    sb.add_argument("library", help="Liberty file")
    which = sb.add_mutually_exclusive_group(required=True)
    which.add_argument("-c", "--cells", action="append",
                       help="cell names, short (dfxtp_4) or full, comma-separated; may be given more than once")
    which.add_argument("-x", "--exclude", action="append", metavar="CELLS",
                       help="every cell but these, named as for -c; may be given more than once")
    sb.add_argument("-o", "--output", help="Liberty file to write (default: standard output)")
    sb.set_defaults(run=cmd_subset)
    mg = _one_line_errors(sub.add_parser("merge", help="one library from several: the first one's header and "
                                         "units, the others' values converted into them"))
    mg.add_argument("libraries", nargs="+", metavar="LIB", help="two or more Liberty files")
    mg.add_argument("-o", "--output", help="Liberty file to write (default: standard output)")
    mg.set_defaults(run=cmd_merge)
    sc = _one_line_errors(sub.add_parser("scale", help="convert a library's values into other units"))
    sc.add_argument("library", help="Liberty file (never changed unless it is also -o)")
    for option, (dim, example) in _UNIT_OPTIONS.items():
        sc.add_argument(option, dest=f"unit_{dim}", metavar="UNIT", type=_unit_of(dim),
                        help=f"{dim.replace('_', ' ')} unit, e.g. {example}")
    sc.add_argument("-o", "--output", help="Liberty file to write (default: standard output)")
    sc.set_defaults(run=cmd_scale)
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
    except OSError as e:
        if isinstance(e, BrokenPipeError):
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        print(f"cusp {args.command}: error: {_os_error(e)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
