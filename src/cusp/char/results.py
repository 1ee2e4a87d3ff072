"""Per-cell results of one session, kept beside its run folder and keyed by the deck text's hash.

results.csv: a first line `# deck_sha256 HASH`, then the columns table,i,j,name,value, one row per RES figure
(value as Python writes a float), and rows with i and j '-' for the session's cost: transients and cpu_s per
table (and skipped = 1 for a table that printed SKIP), and the session's max_rss_mb, wall_s and total_cpu_s under table '-'. A file whose hash differs
from the deck's is not reused.
"""
from __future__ import annotations

import csv
import hashlib
import io
import math
import os
import tempfile
from pathlib import Path

from cusp.errors import CuspError

COLUMNS = ["table", "i", "j", "name", "value"]
HASH_LINE = "# deck_sha256 "


class ResultsError(CuspError):
    """A results file that is missing, garbled or made by another deck."""


def deck_hash(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def write(path, digest: str, values: dict, transients: dict, cpu_s: dict, session: dict,
          skipped=frozenset()) -> None:
    """values: {table: {(i, j): {name: value}}}; transients, cpu_s: per table; session: {name: value};
    skipped: tables that printed SKIP."""
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    buf.write(HASH_LINE + digest + "\n")
    w.writerow(COLUMNS)
    for table in sorted(values):
        for (i, j) in sorted(values[table]):
            for name, v in sorted(values[table][(i, j)].items()):
                w.writerow([table, i, j, name, repr(float(v))])
    for table in sorted(transients):
        w.writerow([table, "-", "-", "transients", repr(float(transients[table]))])
        w.writerow([table, "-", "-", "cpu_s", repr(float(cpu_s.get(table, 0.0)))])
        if table in skipped:
            w.writerow([table, "-", "-", "skipped", repr(1.0)])
    for name, v in sorted(session.items()):
        w.writerow(["-", "-", "-", name, repr(float(v))])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(buf.getvalue())
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def read(path) -> dict:
    """{deck_sha256, values, transients, cpu_s, session} of a results file; any garbled line is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise ResultsError(f"{path}: cannot read ({e.strerror})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(HASH_LINE) or len(lines[0].split()) != 3:
        raise ResultsError(f"{path} line 1: not '{HASH_LINE}HASH'")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != COLUMNS:
        raise ResultsError(f"{path} line 2: header is not {','.join(COLUMNS)}")
    out = {"deck_sha256": lines[0].split()[2], "values": {}, "transients": {}, "cpu_s": {}, "session": {},
           "skipped": set()}
    for n, row in enumerate(rows[1:], start=3):
        if len(row) != len(COLUMNS):
            raise ResultsError(f"{path} line {n}: {len(row)} fields, not {len(COLUMNS)}")
        table, i, j, name, value = row
        try:
            v = float(value)
        except ValueError:
            raise ResultsError(f"{path} line {n}: value {value!r} is not a number") from None
        if not math.isfinite(v):
            raise ResultsError(f"{path} line {n}: value {value!r} is not finite")
        if table == "-":
            out["session"][name] = v
        elif i == "-" and j == "-":
            if name == "skipped" and v == 1.0:
                out["skipped"].add(table)
                continue
            if name not in ("transients", "cpu_s"):
                raise ResultsError(f"{path} line {n}: unknown cost row {name!r}")
            out[name][table] = v
        else:
            try:
                ij = (int(i), int(j))
            except ValueError:
                raise ResultsError(f"{path} line {n}: point ({i}, {j}) is not two whole numbers") from None
            point = out["values"].setdefault(table, {}).setdefault(ij, {})
            if name in point:
                raise ResultsError(f"{path} line {n}: {table} {ij} {name} given twice")
            point[name] = v
    if not out["values"]:
        raise ResultsError(f"{path}: no results")
    return out
