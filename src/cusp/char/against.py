"""A `cusp char` run against an earlier one of the same cells and netlist: transients and CPU-seconds per table
before and after, and every table whose values moved, with each point beyond one resolution step (constraints:
1 ps or 1% of the earlier value, the larger; immunity: vdd / 512) named with both values. The tables are read from
each run's library of every cell (OUT/all/LIB.lib) and its noise CSVs (OUT/cells/CELL.noise.csv, the tables that
are not in the library); the cost from each cell's results file (OUT/runs/CELL/results.csv)."""
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from cusp.char import results
from cusp.char.benches import NOISE_KFULL
from cusp.char.sample import within
from cusp.errors import CuspError
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file
from cusp.liberty.units import TIME, VOLT, library_units

DELAY = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT = ("rise_constraint", "fall_constraint")
NOISE = ("noise_immunity_low", "noise_immunity_high")
SEARCH_TAGS = ("setup", "hold", "recovery", "removal", "mpw")
TIMING_KEY = "delay, transition and capacitance tables, step checks"


class AgainstError(CuspError):
    """A run folder that lacks its record, library, noise CSV or results, or holds a garbled one."""


def section_key(name: str) -> str:
    """The table a deck section belongs to: noise_PIN_SENSE for every immunity, inner-load, static and refinement
    section of that pin and sense; a constraint search without its side-state number (an earlier run made one
    section a side state); the leakage states their own; everything else the timing key."""
    if name == "leakage":
        return name
    m = re.match(r"(noise_.+?_(?:low|high))(?:_\d+)?(?:_inner|_static|_refine)?$", name)
    if m:
        return m.group(1)
    if name.split("_")[0] in SEARCH_TAGS:
        return re.sub(r"_\d+$", "", name)
    return TIMING_KEY


def run_record(folder: Path) -> dict:
    path = folder / "char.json"
    try:
        return json.loads(path.read_text())
    except OSError as e:
        raise AgainstError(f"{path}: cannot read the run record ({e.strerror})") from None
    except json.JSONDecodeError as e:
        raise AgainstError(f"{path}: not JSON ({e.msg})") from None


def cost(folder: Path, record: dict) -> dict:
    """{cell: {key: [transients, cpu_s]}} from each cell's results file."""
    out = {}
    for cell, short in zip(record["cells"], record["shorts"]):
        r = results.read(folder / "runs" / short / "results.csv")
        per: dict[str, list] = {}
        for table, n in r["transients"].items():
            got = per.setdefault(section_key(table), [0.0, 0.0])
            got[0] += n
            got[1] += r["cpu_s"].get(table, 0.0)
        out[cell] = per
    return out


def tables(folder: Path, record: dict) -> tuple[dict, float, float]:
    """({(cell, pin, related_pin, timing_type or sense, kind): (index_1, index_2, values)} in the library's units,
    the time unit in s, vdd in V)."""
    path = folder / "all" / record["library"]
    if not path.is_file():
        raise AgainstError(f"{path}: the run's library of every cell is not there")
    lib = Library(parse_file(path))
    units = library_units(lib.group)
    vdd = lib.get("nom_voltage")
    if vdd is None:
        raise AgainstError(f"{path}: no nom_voltage")
    scale_v = float(units[VOLT].scale) if VOLT in units else 1.0
    out = {}
    for cell in lib.cells():
        for pin in cell.pins():
            for t in pin.timings():
                for kind, tab in t.tables(lib).items():
                    vals = tab.values if tab.index_2 is not None else [[v] for v in tab.values[0]]
                    out[(cell.name, pin.name, t.related_pin, t.timing_type, kind)] = (
                        tab.index_1 or [0.0], tab.index_2 or [0.0], vals)
    for cell in record["cells"]:
        p = folder / "cells" / f"{cell}.noise.csv"
        if not p.is_file():
            continue
        grid: dict[tuple, dict] = {}
        with open(p, newline="") as f:
            for n, row in enumerate(csv.DictReader(f), 2):
                try:
                    if row["also_in_liberty"] == "yes":
                        continue
                    w, c = float(row["input_noise_width_ns"]), float(row["total_output_net_capacitance_pf"])
                    h = float(row["height_v"])
                    key = (row["cell"], row["pin"], "-", row["sense"], f"noise_immunity_{row['sense']}")
                except (KeyError, ValueError, TypeError):
                    raise AgainstError(f"{p} line {n}: a garbled row") from None
                grid.setdefault(key, {})[(w, c)] = h / scale_v
        for key, pts in grid.items():
            ws, cs = sorted({w for w, _ in pts}), sorted({c for _, c in pts})
            if len(pts) != len(ws) * len(cs):
                raise AgainstError(f"{p}: {key[1]} {key[3]}: the rows do not fill a grid")
            out[key] = (ws, cs, [[pts[(w, c)] for c in cs] for w in ws])
    return out, float(units[TIME].scale), vdd.as_float() / scale_v


def one_step(kind: str, old: float, new: float, t_unit: float, vdd: float) -> bool:
    """Whether a table kind's new value is within one resolution step of the earlier one (sample.within's rules:
    a constraint to 1 ps or 1% of the earlier value, an immunity to vdd / 512, anything else equal)."""
    if kind in CONSTRAINT:
        return within("res", None, new * t_unit, old * t_unit)
    if kind in NOISE:
        return within("abs", vdd / NOISE_KFULL, new, old)
    return within("equal", 0.0, new, old)


def _near(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12)


def compare(old: dict, new: dict, t_unit: float, vdd: float) -> tuple[list, list]:
    """(moved: per table that moved, its largest difference and points beyond one step; misses: every common grid
    point beyond one step, a table one run has and the other lacks, and per table and axis the index values only
    one run's grid holds)."""
    moved, misses = [], []
    for key in sorted(set(old) | set(new)):
        name = " ".join(k for k in key if k != "-")
        if key not in old or key not in new:
            misses.append(f"{name}: only in the {'new' if key in new else 'earlier'} run")
            continue
        (oi, oj, ov), (ni, nj, nv) = old[key], new[key]
        grid = False
        for axis, a, b in (("index_1", oi, ni), ("index_2", oj, nj)):
            for what, xs, ys in (("earlier", a, b), ("new", b, a)):
                only = [f"{x:g}" for x in xs if not any(_near(x, y) for y in ys)]
                if only:
                    grid = True
                    misses.append(f"{name}: {axis} {', '.join(only)} only in the {what} run's grid")
        worst, beyond = 0.0, 0
        for a, x in enumerate(oi):
            na = [n for n, y in enumerate(ni) if _near(x, y)]
            for b, y in enumerate(oj):
                nb = [n for n, z in enumerate(nj) if _near(y, z)]
                if not na or not nb:
                    continue
                o, n = ov[a][b], nv[na[0]][nb[0]]
                worst = max(worst, abs(n - o))
                if not one_step(key[4], o, n, t_unit, vdd):
                    beyond += 1
                    misses.append(f"{name} at ({x:g}, {y:g}): {o:.6g} before, {n:.6g} after")
        if worst > 1e-9 * max(1.0, max(abs(v) for r in ov for v in r)) or grid:
            moved.append((name, key[4], worst, beyond))
    return moved, misses


def markdown(old_dir: Path, new_dir: Path) -> tuple[str, int]:
    """The report, and the count of misses."""
    ro, rn = run_record(old_dir), run_record(new_dir)
    if ro["cells"] != rn["cells"] or ro["netlist"] != rn["netlist"]:
        raise AgainstError(f"{old_dir} and {new_dir} are not runs of the same cells and netlist")
    co, cn = cost(old_dir, ro), cost(new_dir, rn)
    to, t_unit, vdd = tables(old_dir, ro)
    tn, _, _ = tables(new_dir, rn)
    moved, misses = compare(to, tn, t_unit, vdd)
    unit = "ns" if math.isclose(t_unit, 1e-9) else f"{t_unit:g} s"
    out = [f"Earlier run: `{ro['command']}`, started {ro['started']}; this run: `{rn['command']}`, started "
           f"{rn['started']}. Transients and CPU-s of ngspice's analyses from each cell's results file; tables "
           f"from each run's library of every cell and its noise CSVs. Generated by src/cusp/char/against.py.", "",
           "| cell | table | transients before | transients after | change (%) | CPU before (s) | CPU after (s) |",
           "|---|---|---|---|---|---|---|"]
    for cell in ro["cells"]:
        short = cell.split("__")[-1]
        keys = sorted(set(co[cell]) | set(cn[cell]), key=lambda k: (k == TIMING_KEY, k))
        for k in keys:
            a, b = co[cell].get(k, [0.0, 0.0]), cn[cell].get(k, [0.0, 0.0])
            pct = f"{100 * (b[0] - a[0]) / a[0]:+.1f}" if a[0] else "-"
            out.append(f"| {short} | {k} | {a[0]:.0f} | {b[0]:.0f} | {pct} | {a[1]:.1f} | {b[1]:.1f} |")
        ta, tb = sum(v[0] for v in co[cell].values()), sum(v[0] for v in cn[cell].values())
        pct = f"{100 * (tb - ta) / ta:+.1f}" if ta else "-"
        out.append(f"| {short} | all | {ta:.0f} | {tb:.0f} | {pct} | {sum(v[1] for v in co[cell].values()):.1f} | "
                   f"{sum(v[1] for v in cn[cell].values()):.1f} |")
    out += ["", f"Tables whose values moved ({len(moved)}; constraints in {unit}, immunity in V; one step: 1 ps or 1% "
            f"of the earlier value for a constraint, {1e3 * vdd / NOISE_KFULL:.2f} mV for an immunity, none for a "
            "delay or transition):", ""]
    out += [f"- {name}: largest difference at the common grid points {worst:.4g}, {beyond} points beyond one step"
            for name, _, worst, beyond in moved] or ["- none"]
    out += ["", f"Points beyond one step and grid differences ({len(misses)}):", ""]
    out += [f"- {m}" for m in misses] or ["- none"]
    return "\n".join(out) + "\n", len(misses)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cusp.char.against")
    p.add_argument("old", help="the earlier run's output folder (char.json, all/, cells/, runs/)")
    p.add_argument("new", help="this run's output folder")
    p.add_argument("-o", "--output", help="Markdown file (default: standard output)")
    args = p.parse_args(argv)
    try:
        text, n = markdown(Path(args.old), Path(args.new))
    except (CuspError, OSError) as e:
        print(f"against: error: {e}", file=sys.stderr)
        return 2
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
