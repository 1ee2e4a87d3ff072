"""Copy a `cusp char` + `cusp select` output folder into a committed library folder (lib/NETLIST):
the written library, the cell list, the run record, the report, the deck hashes, the kit medians and
each cell's results CSV (named by the cell's full name), so that CI can compare decks and re-assemble."""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

from cusp.errors import CuspError

FILES = ("char.json", "report.md", "decks.csv", "kit_median.csv", "kit_median.md")


def publish(out: Path, dest: Path, cells_file: Path) -> list[Path]:
    try:
        record = json.loads((out / "char.json").read_text())
    except OSError as e:
        raise CuspError(f"{out / 'char.json'}: cannot read the run record ({e.strerror})") from None
    names = list(FILES) + [record["library"]]
    missing = [n for n in names if not (out / n).is_file()]
    missing += [f"runs/{s}/results.csv" for s in record["shorts"] if not (out / "runs" / s / "results.csv").is_file()]
    if record.get("noise"):
        missing += [f"cells/{c}.noise.csv" for c, sh in zip(record["cells"], record["shorts"])
                    if sh in record["noise"] and not (out / "cells" / f"{c}.noise.csv").is_file()]
    if missing:
        raise CuspError(f"{out}: {', '.join(missing)} missing; run cusp char and cusp select first")
    if dest.exists():
        shutil.rmtree(dest)
    (dest / "results").mkdir(parents=True)
    if record.get("noise"):
        (dest / "noise").mkdir()
    written = []
    for n in names:
        written.append(Path(shutil.copyfile(out / n, dest / n)))
    for cell, short in zip(record["cells"], record["shorts"]):
        written.append(Path(shutil.copyfile(out / "runs" / short / "results.csv", dest / "results" / f"{cell}.csv")))
        if short in (record.get("noise") or {}):
            written.append(Path(shutil.copyfile(out / "cells" / f"{cell}.noise.csv", dest / "noise" / f"{cell}.noise.csv")))
    written.append(Path(shutil.copyfile(cells_file, dest / "cells.txt")))
    return written


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cusp.char.publish")
    p.add_argument("out", help="output folder of cusp char and cusp select")
    p.add_argument("dest", help="committed library folder, e.g. lib/extracted (emptied first)")
    p.add_argument("--cells", required=True, help="the cell list the run was made from")
    args = p.parse_args(argv)
    try:
        for path in publish(Path(args.out), Path(args.dest), Path(args.cells)):
            print(path)
    except CuspError as e:
        print(f"publish: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
