"""`cusp select`: the kit median of each cell of a `cusp char` run, and the written library of the cells
that meet it (plain 25%, extracted 10%).

Pooled figure: signoff's reference CSV of a measuring run on the run's library of every cell
(out/all), or the figures recorded by an earlier select (kit_median.csv, to re-assemble a committed
library). Delays alone: cell_rise and cell_fall of CLK->Q of the run's fragments against the shipped
tables, at the shipped grid points (cusp.char.median). Writes OUT/LIB.lib (merged from the kept
fragments; the header alone when none is kept), OUT/kit_median.csv and OUT/kit_median.md.
"""
from __future__ import annotations

import csv
import io
import json
from pathlib import Path

from cusp.char import cellspec, library, median
from cusp.char.corner import parse_corner, read_header
from cusp.char.grids import shipped_tables
from cusp.errors import MedianError
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file
from cusp.liberty.units import CAP, TIME, library_units
from cusp.spice.kit import Kit

BOUND = {"plain": 25.0, "extracted": 10.0}
COLUMNS = ["cell", "netlist", "pooled_pct", "delay_pct", "bound_pct", "kept"]


def ours_clk2q(path: Path, spec) -> dict:
    """{cell_rise, cell_fall: (index_1 s, index_2 F, values s)} of a fragment's CLK->Q rising_edge group."""
    lib = parse_file(path)
    units = library_units(lib)
    ts, cf = float(units[TIME].scale), float(units[CAP].scale)
    cell = Library(lib).cell(spec.name)
    found = [t for t in cell.pin(spec.output).timings()
             if t.related_pin == spec.clock and t.timing_type == "rising_edge"]
    if len(found) != 1:
        raise MedianError(f"{path}: {len(found)} rising_edge groups of {spec.output} related to {spec.clock}")
    out = {}
    for name in median.DELAY_TABLES:
        t = found[0].table(name, Library(lib))
        out[name] = ([v * ts for v in t.index_1], [v * cf for v in t.index_2],
                     [[v * ts for v in row] for row in t.values])
    return out


def delay_figure(kit, corner, head, spec, fragment: Path) -> float:
    i1, i2, tables = shipped_tables(kit, corner, spec, "clk2q", head)
    shipped = {n: (i1, i2, tables[n]) for n in median.DELAY_TABLES}
    return median.delay_median(ours_clk2q(fragment, spec), shipped)


def recorded_pooled(path: Path) -> dict[str, float]:
    """{cell: pooled %} from a kit_median.csv written by an earlier select."""
    try:
        rows = list(csv.reader(Path(path).read_text().splitlines()))
    except OSError as e:
        raise MedianError(f"{path}: cannot read the recorded kit medians ({e.strerror})") from None
    if not rows or rows[0] != COLUMNS:
        raise MedianError(f"{path} line 1: header is not {','.join(COLUMNS)}")
    out = {}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise MedianError(f"{path} line {n}: {len(row)} fields, not {len(COLUMNS)}")
        try:
            out[row[0]] = float(row[2])
        except ValueError:
            raise MedianError(f"{path} line {n}: pooled_pct {row[2]!r} is not a number") from None
    return out


def kit_median_csv(decisions: list[dict], netlist: str) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(COLUMNS)
    for d in decisions:
        w.writerow([d["cell"], netlist, repr(d["pooled"]), repr(d["delay"]), repr(d["bound"]),
                    "yes" if d["kept"] else "no"])
    return buf.getvalue()


def measure_verdict(log) -> str:
    """The last line of a measuring run's signoff log: its verdict, recorded and gating nothing."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as e:
        raise MedianError(f"{log}: cannot read the measuring run's log ({e.strerror})") from None
    last = lines[-1].strip() if lines else ""
    if not last.startswith(("SIGNOFF PASS", "SIGNOFF OPEN", "SIGNOFF FAIL")):
        raise MedianError(f"{log}: the last line is {last!r}, not a verdict of signoff; the measuring run did not finish")
    return last


def select(out, reference=None, recorded=None, run: str | None = None, measure_log=None) -> dict:
    """Decide, write the written library and the kit median files of a `cusp char` output folder."""
    out = Path(out)
    if (reference is None) == (recorded is None):
        raise MedianError("give either signoff's reference CSV or a recorded kit_median.csv, not both or neither")
    try:
        record = json.loads((out / "char.json").read_text())
    except OSError as e:
        raise MedianError(f"{out / 'char.json'}: cannot read the run record ({e.strerror}); run cusp char first") from None
    netlist, corner_name = record["netlist"], record["corner"]
    kit = Kit()
    corner = parse_corner(corner_name)
    head = read_header(kit, corner)
    if reference is not None:
        rows = median.read_reference(reference)
        pooled = {}
        for cell in record["cells"]:
            if cell not in rows:
                raise MedianError(f"{reference}: no row of {cell}; was the measuring run on {out / 'all'}?")
            pooled[cell] = median.pooled(rows[cell])
        source = f"signoff's reference CSV {reference}"
        if measure_log is not None:
            source += f" (measuring run's verdict, which gates nothing: {measure_verdict(measure_log)})"
    else:
        pooled = recorded_pooled(recorded)
        missing = [c for c in record["cells"] if c not in pooled]
        if missing:
            raise MedianError(f"{recorded}: no pooled figure of {', '.join(missing)}")
        source = f"the recorded figures {recorded}"
    figures = {}
    for cell, short in zip(record["cells"], record["shorts"]):
        spec = cellspec.load(short)
        figures[cell] = {"pooled": pooled[cell],
                         "delay": delay_figure(kit, corner, head, spec, out / "cells" / f"{cell}.lib")}
    decisions = median.decide(figures, BOUND[netlist])
    kept = [out / "cells" / f"{d['cell']}.lib" for d in decisions if d["kept"]]
    lib_path = library.write_merged(kept, out / record["library"], head, corner_name, netlist)
    (out / "kit_median.csv").write_text(kit_median_csv(decisions, netlist))
    run = run or f"`{record['command']}` of {record['started']}"
    lines = [f"# Kit median, {corner_name}, {netlist} netlist", "",
             f"Pooled figure (delays and slews, signoff's definition) from {source}; delays alone (cell_rise and "
             f"cell_fall of CLK->Q) from the run's own tables against the shipped {corner_name} tables at the shipped "
             "grid points; each the median of |ngspice / shipped - 1|.", ""]
    lines += median.markdown_rows(decisions, netlist, run)
    if not kept:
        lines += ["", f"The written {netlist} library holds no cell, so signoff has nothing of it to judge: "
                  "its gate cannot run, and that is not a pass."]
    (out / "kit_median.md").write_text("\n".join(lines) + "\n")
    config = f"cusp-{netlist}"
    pending = [median.pending_row(config, d["cell"], corner.process, d, netlist) for d in decisions if not d["kept"]]
    return {"decisions": decisions, "library": lib_path, "pending": pending}
