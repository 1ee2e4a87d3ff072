"""Reader benchmark: cusp.liberty.parse.parse_file against liberty-parser (the `peer` extra)
on one Liberty file, each reader in a fresh child process.

A child's CPU-s is its process time from just before the read to just after it (the file read
and decoded, the tree built); interpreter start and imports are not counted, and the grammar
build (cusp's lark parser) is timed on its own. Peak RSS is the child's. The ratio is printed;
nothing passes or fails on it. Exit 2 with a one-line error when the peer is not installed,
the file is missing, a child fails, or the two readers disagree on the cells they read.
"""

import argparse
import json
import os
import platform
import resource
import subprocess
import sys
import time
from datetime import datetime, timezone
from importlib import metadata
from pathlib import Path

PEER = "liberty-parser"
CORNER = "tt_025C_1v80"


class BenchError(Exception):
    pass


def _peak_rss_mib() -> float:
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def measure(reader: str, path: str) -> dict:
    """In the child: import, build, read; the figures of one reader on one file."""
    t0 = time.process_time()
    if reader == "cusp":
        from cusp.liberty import parse
        t1 = time.process_time()
        parse._parser()
        t2 = time.process_time()
        after_imports = _peak_rss_mib()
        lib = parse.parse_file(path)
        t3 = time.process_time()
        kind, cells = lib.kind, len(lib.groups("cell"))
    elif reader == "peer":
        from liberty.parser import parse_liberty
        t1 = t2 = time.process_time()
        after_imports = _peak_rss_mib()
        with open(path, encoding="utf-8") as f:
            lib = parse_liberty(f.read())
        t3 = time.process_time()
        kind, cells = lib.group_name, len(lib.get_groups("cell"))
    else:
        raise BenchError(f"unknown reader {reader!r}")
    return {"reader": reader, "import_cpu_s": t1 - t0, "grammar_cpu_s": t2 - t1, "read_cpu_s": t3 - t2,
            "after_imports_rss_mib": after_imports, "peak_rss_mib": _peak_rss_mib(),
            "top_group": kind, "cells": cells}


def run_child(reader: str, path: Path) -> dict:
    """One fresh interpreter running measure(); its figures, or BenchError with its last error line."""
    t0 = time.perf_counter()
    proc = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--child", reader, str(path)],
                          capture_output=True, text=True)
    wall = time.perf_counter() - t0
    if proc.returncode != 0:
        last = (proc.stderr.strip().splitlines() or [f"exit {proc.returncode}, no message"])[-1]
        raise BenchError(f"{reader} reader failed on {path}: {last}")
    try:
        figures = json.loads(proc.stdout.strip().splitlines()[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{reader} reader printed no figures on {path}") from None
    figures["wall_s"] = wall
    return figures


def agree(cusp: dict, peer: dict) -> None:
    if (cusp["top_group"], cusp["cells"]) != (peer["top_group"], peer["cells"]):
        raise BenchError(f"the readers disagree: cusp read {cusp['top_group']} with {cusp['cells']} cells, "
                         f"{PEER} {peer['top_group']} with {peer['cells']} cells")


def report(path: Path, cusp: dict, peer: dict, peer_version: str) -> str:
    if peer["read_cpu_s"] <= 0:
        raise BenchError(f"{PEER} took {peer['read_cpu_s']} CPU-s: no ratio")
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rows = [("cusp.liberty.parse (lark " + metadata.version("lark") + ")", cusp),
            (f"{PEER} {peer_version}", peer)]
    out = [f"# Reader benchmark, {path.name}", "",
           f"Run: tests/bench_read.py, {when}, {platform.node()}, {os.cpu_count()} cores, Python "
           f"{platform.python_version()}; {path} ({path.stat().st_size / 1e6:.1f} MB, {cusp['cells']} cells); "
           "each reader once, in its own fresh process.", "",
           "| reader | read CPU-s | grammar build CPU-s | imports CPU-s | child wall s "
           "| peak RSS after imports MiB | peak RSS MiB |",
           "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for name, f in rows:
        grammar = f"{f['grammar_cpu_s']:.3f}" if f["reader"] == "cusp" else "none"
        out.append(f"| {name} | {f['read_cpu_s']:.2f} | {grammar} | {f['import_cpu_s']:.2f} "
                   f"| {f['wall_s']:.2f} | {f['after_imports_rss_mib']:.0f} | {f['peak_rss_mib']:.0f} |")
    out += ["", f"Ratio cusp/{PEER}, read CPU-s: {cusp['read_cpu_s'] / peer['read_cpu_s']:.3f} "
                f"({cusp['read_cpu_s']:.2f} / {peer['read_cpu_s']:.2f}); with cusp's grammar build: "
                f"{(cusp['read_cpu_s'] + cusp['grammar_cpu_s']) / peer['read_cpu_s']:.3f}."]
    return "\n".join(out)


def main(argv=None, peer_dist: str = PEER) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", type=Path, help="a Liberty file (default: the kit's hd corner --corner)")
    ap.add_argument("--corner", default=CORNER)
    ap.add_argument("--child", nargs=2, metavar=("READER", "FILE"), help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    if args.child:
        print(json.dumps(measure(*args.child)))
        return 0
    try:
        path = args.lib
        if path is None:
            from cusp.errors import KitError
            from cusp.spice.kit import Kit
            try:
                path = Kit().liberty(args.corner)
            except KitError as e:
                raise BenchError(f"{e} (or give --lib)") from None
        if not path.is_file():
            raise BenchError(f"no such Liberty file: {path}")
        try:
            peer_version = metadata.version(peer_dist)
        except metadata.PackageNotFoundError:
            raise BenchError(f"{peer_dist} is not installed: pip install -e '.[peer]'") from None
        cusp = run_child("cusp", path)
        peer = run_child("peer", path)
        agree(cusp, peer)
        print(report(path, cusp, peer, peer_version))
    except BenchError as e:
        print(f"bench_read: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
