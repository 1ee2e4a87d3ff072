from __future__ import annotations

import csv
import math
import statistics
from pathlib import Path

from cusp.errors import MedianError

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
POOLED_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TABLES = ("cell_rise", "cell_fall")
NETLISTS = ("plain", "extracted")
INDEX_RTOL = 1e-6


def _number(path, line, name, text):
    try:
        v = float(text)
    except ValueError:
        raise MedianError(f"{path} line {line}: {name} {text!r} is not a number") from None
    if not math.isfinite(v):
        raise MedianError(f"{path} line {line}: {name} {text!r} is not a finite number")
    return v


def read_reference(path) -> dict[str, list[dict]]:
    """Signoff's reference CSV -> {cell: [row, ...]} in file order.

    Each row holds the CSV's columns (own_ps and kit_ps as floats, in ps) and 'line', its line
    number in the file (the header is line 1).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise MedianError(f"{path}: cannot read the reference CSV ({e.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or not lines[0]:
        raise MedianError(f"{path} line 1: no header line")
    header = [h.strip() for h in lines[0]]
    missing = [c for c in COLUMNS if c not in header]
    if missing:
        raise MedianError(f"{path} line 1: header lacks column(s) {', '.join(missing)}")
    at = {c: header.index(c) for c in COLUMNS}
    out: dict[str, list[dict]] = {}
    for n, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise MedianError(f"{path} line {n}: {len(fields)} fields, the header has {len(header)}")
        row = {c: fields[at[c]].strip() for c in COLUMNS}
        row["own_ps"] = _number(path, n, "own_ps", row["own_ps"])
        row["kit_ps"] = _number(path, n, "kit_ps", row["kit_ps"])
        if row["kit_ps"] <= 0 and row["table"] in POOLED_TABLES:
            raise MedianError(f"{path} line {n}: kit_ps {row['kit_ps']:g} ps is not positive")
        if not row["cell"]:
            raise MedianError(f"{path} line {n}: empty cell name")
        row["line"] = n
        out.setdefault(row["cell"], []).append(row)
    return out


def pooled(rows_of_cell: list[dict]) -> float:
    """Median over one cell's delay and slew rows of |own_ps / kit_ps - 1|, in %."""
    cells = {r["cell"] for r in rows_of_cell}
    if len(cells) > 1:
        raise ValueError(f"pooled() of rows of more than one cell: {', '.join(sorted(cells))}")
    errs = [100.0 * abs(r["own_ps"] / r["kit_ps"] - 1.0) for r in rows_of_cell if r["table"] in POOLED_TABLES]
    if not errs:
        who = f"cell {cells.pop()}" if cells else "no rows"
        raise MedianError(f"{who}: no {', '.join(POOLED_TABLES)} row in the reference, so no pooled figure")
    return statistics.median(errs)


def _positions(axis, ours, shipped, table):
    pos = []
    for v in shipped:
        near = [(abs(o - v), k) for k, o in enumerate(ours) if abs(o - v) <= INDEX_RTOL * max(abs(o), abs(v))]
        if not near:
            have = ", ".join(f"{o:g}" for o in ours)
            raise MedianError(f"{table}: shipped {axis} value {v:g} is not in our {axis} ({have})")
        pos.append(min(near)[1])
    return pos


def _shape(side, table, index_1, index_2, values):
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise MedianError(f"{table} of {side}: values are not {len(index_1)} x {len(index_2)} as its indices")


def delay_median(ours: dict, shipped: dict) -> float:
    """Median over cell_rise and cell_fall at the shipped grid points of |ours / shipped - 1|, in %.

    ours, shipped: {table: (index_1, index_2, values2d)}, both sides in the same units.
    """
    errs = []
    for table in DELAY_TABLES:
        for side, tables in (("ours", ours), ("shipped", shipped)):
            if table not in tables:
                raise MedianError(f"no {table} table in {side}")
        o1, o2, ov = ours[table]
        s1, s2, sv = shipped[table]
        _shape("ours", table, o1, o2, ov)
        _shape("shipped", table, s1, s2, sv)
        p1 = _positions("index_1", o1, s1, table)
        p2 = _positions("index_2", o2, s2, table)
        for i, a in enumerate(p1):
            for j, b in enumerate(p2):
                got, kit = ov[a][b], sv[i][j]
                if not (math.isfinite(got) and math.isfinite(kit)) or kit <= 0:
                    raise MedianError(f"{table} at ({s1[i]:g}, {s2[j]:g}): ours {got:g}, shipped {kit:g}; "
                                      "need finite values and a positive shipped value")
                errs.append(100.0 * abs(got / kit - 1.0))
    return statistics.median(errs)


def _pct(x):
    return f"{x:.1f}%"


def decide(figures: dict, bound: float) -> list[dict]:
    """{cell: {'pooled': %, 'delay': %}} -> one decision a cell, in the given order.

    A cell is kept when both figures are <= bound (%), compared as exact floats.
    """
    if not (math.isfinite(bound) and bound > 0):
        raise ValueError(f"bound {bound!r} % is not a positive number")
    out = []
    for cell, f in figures.items():
        for k in ("pooled", "delay"):
            if k not in f:
                raise ValueError(f"cell {cell}: no {k} figure")
            if not math.isfinite(f[k]):
                raise ValueError(f"cell {cell}: {k} figure {f[k]!r} is not a number")
        misses = []
        if f["delay"] > bound:
            misses.append(f"delays alone {_pct(f['delay'])} > {bound:g}%")
        if f["pooled"] > bound:
            misses.append(f"pooled {_pct(f['pooled'])} > {bound:g}%")
        if misses:
            reason = "; ".join(misses)
        else:
            reason = f"delays alone {_pct(f['delay'])} and pooled {_pct(f['pooled'])} <= {bound:g}%"
        out.append({"cell": cell, "pooled": f["pooled"], "delay": f["delay"], "bound": bound,
                    "kept": not misses, "reason": reason})
    return out


def _netlist(netlist):
    if netlist not in NETLISTS:
        raise ValueError(f"netlist {netlist!r} is not one of {', '.join(NETLISTS)}")


def markdown_rows(decisions: list[dict], netlist: str, run: str) -> list[str]:
    """A caption naming the run, a blank line, then the table's header, rule and one row a cell."""
    _netlist(netlist)
    out = [f"Kit median per cell, {netlist} netlist, run {run}:", "",
           "| cell | netlist | pooled (%) | delays alone (%) | bound (%) | in the library |",
           "|---|---|---|---|---|---|"]
    for d in decisions:
        verdict = "yes" if d["kept"] else f"no: {d['reason']}"
        out.append(f"| {d['cell']} | {netlist} | {d['pooled']:.1f} | {d['delay']:.1f} | {d['bound']:g} | {verdict} |")
    return out


def pending_row(config_name: str, cell: str, corner: str, decision: dict, netlist: str) -> str:
    """signoff/pending line of a cell left out of a library; a kept cell has none (ValueError)."""
    _netlist(netlist)
    if decision["kept"]:
        raise ValueError(f"cell {cell} is in the {netlist} library: no pending row")
    return (f"{config_name}:liberty:{cell}/{corner}/present    left out of the {netlist} library: "
            f"delays alone {_pct(decision['delay'])}, pooled {_pct(decision['pooled'])} "
            f"(bound {decision['bound']:g}%)")
