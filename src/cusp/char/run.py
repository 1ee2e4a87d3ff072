"""`cusp char`: the cells of a list, one session a cell in a pool, fragments, the library of every
cell, the deck hashes, the run record and the report. The written library, which holds only the cells
that meet the kit median, is made afterwards by `cusp select`."""
from __future__ import annotations

import csv
import io
import json
import time
from pathlib import Path

from cusp.char import cellspec, library, pool, report
from cusp.char.assemble import noise_rows_csv
from cusp.char.cellrun import run_cell
from cusp.char.corner import parse_corner, read_header
from cusp.errors import CuspError
from cusp.spice.kit import NETLISTS, Kit


class CellListError(CuspError):
    """A cell list that is missing, empty or names a cell twice."""


def read_cells(path, kit: Kit) -> list[str]:
    """Short names of the cells a list names, one a line (# starts a comment), in its order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise CellListError(f"{path}: cannot read the cell list ({e.strerror})") from None
    out = []
    for n, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) > 1:
            raise CellListError(f"{path} line {n}: one cell a line, not {' '.join(words)!r}")
        full = kit.resolve(words[0])
        short = full.split("__", 1)[-1]
        cellspec.load(short)
        if short in out:
            raise CellListError(f"{path} line {n}: {short} is listed twice")
        out.append(short)
    if not out:
        raise CellListError(f"{path}: names no cell")
    return out


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def decks_csv(cells: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["cell", "netlist", "deck_sha256"])
    for c in cells:
        w.writerow([c["cell"], c["netlist"], c["deck_sha256"]])
    return buf.getvalue()


NOISE_COLUMNS = ["cell", "netlist", "pin", "sense", "input_noise_width_ns", "total_output_net_capacitance_pf",
                 "height_v", "rail"]


def noise_csv(cell: dict, netlist: str) -> str:
    """out/cells/CELL.noise.csv: the immunity tables of the pins with no output arc (D)."""
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(NOISE_COLUMNS)
    arcs_pins = [a["related_pin"] for a in cell["data"]["arcs"]]
    for row in noise_rows_csv(cell["cell"], netlist, cell["data"], arcs_pins):
        w.writerow(row)
    return buf.getvalue()


def char(cells_file, corner: str, netlist: str, out, jobs: int = 1, reuse: bool = False,
         no_simulate: bool = False, results_from=None, command: str = "cusp char", noise: bool = False) -> dict:
    if netlist not in NETLISTS:
        raise CuspError(f"netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
    kit = Kit()
    corner_obj = parse_corner(corner)
    head = read_header(kit, corner_obj)
    shorts = read_cells(cells_file, kit)
    out = Path(out)
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    t0 = time.monotonic()
    jobs_list = [dict(short=s, corner=corner, netlist=netlist, folder=str(out / "runs" / s), reuse=reuse,
                      no_simulate=no_simulate, results_from=str(results_from) if results_from else None, noise=noise)
                 for s in shorts]
    cells = pool.run_all(run_cell, jobs_list, jobs)
    fragments = []
    for c in cells:
        spec = cellspec.load(c["short"])
        fragments.append(library.write_fragment(out / "cells" / f"{c['cell']}.lib", spec, c["data"], head,
                                                corner, netlist))
        if noise:
            _write(out / "cells" / f"{c['cell']}.noise.csv", noise_csv(c, netlist))
    lib_file = f"{library.library_name(corner)}.lib"
    library.write_merged(fragments, out / "all" / lib_file, head, corner, netlist)
    _write(out / "decks.csv", decks_csv(cells))
    record = {"command": command, "started": started, "wall_s": time.monotonic() - t0, "jobs": jobs,
              "corner": corner, "netlist": netlist, "cells": [c["cell"] for c in cells],
              "shorts": shorts, "netlist_paths": {c["cell"]: c["netlist_path"] for c in cells},
              "library": lib_file, "noise": noise, "reused": [c["cell"] for c in cells if c["reused"]],
              "transients": sum(c["transients"] for c in cells), "cpu_s": sum(c["cpu_s"] for c in cells)}
    _write(out / "char.json", json.dumps(record, indent=1, sort_keys=True) + "\n")
    _write(out / "report.md", report.markdown(record, cells))
    return {"record": record, "cells": cells}
