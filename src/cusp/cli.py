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
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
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
