"""A probe, not a test (pytest does not collect it; 470 CPU-s on the 18 shipped corners in a run of 2026-12-23):
each Liberty file scaled to one other unit of each kind and back, one JSON line a file and kind on standard output:
the numbers the conversion changed, whether the round trip is equal on exact decimals, or the refusal.

    python tests/probe_scale_corners.py $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib
"""
import json
import sys
import time
from pathlib import Path

from cusp.liberty.compare import compare
from cusp.liberty.errors import LibertyError
from cusp.liberty.ops import scale
from cusp.liberty.parse import parse_file
from cusp.liberty.units import library_units

KINDS = [("capacitance", "1ff"), ("time", "1ps"), ("voltage", "1mV"), ("resistance", "1ohm"),
         ("current", "1uA"), ("leakage_power", "1pW")]


def probe(path: str) -> list[dict]:
    t0 = time.process_time()
    lib = parse_file(path)
    read_s = time.process_time() - t0
    units = library_units(lib)
    rows = []
    for dim, unit in KINDS:
        t1 = time.process_time()
        row = {"file": Path(path).name, "kind": dim, "to": unit, "read_cpu_s": round(read_s, 1)}
        try:
            out = scale(lib, {dim: unit})
            row["changed_numbers"] = compare(lib, out, limit=0).total
            back = compare(lib, scale(out, {dim: units[dim].text}), limit=3)
            row.update(result="converted", round_trip_equal=back.equal, numbers=back.numbers,
                       differences=back.total, first=back.differences)
        except LibertyError as e:
            row.update(result="refused", error=str(e))
        row["cpu_s"] = round(time.process_time() - t1, 1)
        rows.append(row)
        print(json.dumps(row), flush=True)
    return rows


if __name__ == "__main__":
    bad = [r for p in sys.argv[1:] for r in probe(p) if r["result"] != "converted" or not r["round_trip_equal"]]
    sys.exit(1 if bad else 0)
