"""The two planted noise faults (tests/faults/*.patch, each applied to a copy of assemble.py) against the playback
gate with the leave-out rule in place: the faulty table misses, signoff/pending does not name it, so its verdict is
fail (and CI fails) although `cusp select` would leave it out of the written library. No ngspice here: the direct
value at each playback point stands in as the clean table's own value there (clamped to its narrowest width, where
a narrower glitch is at the rail), which the clean table's own playback in CI holds within 25 mV; signoff's
[[fault]] entries run the same patches with real direct runs."""
import csv
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from cusp.check import playback as P
from cusp.liberty.units import parse_unit

ROOT = Path(__file__).resolve().parents[1]
NOISE_CSV = ROOT / "lib/extracted/noise/sky130_fd_sc_hd__dfxtp_4.noise.csv"
CELL = "sky130_fd_sc_hd__dfxtp_4"
FAULTS = {"noise_high_low_swapped": ("low", "high"), "noise_width_ns_as_ps": ("high", "high")}


def _assemble(tmp_path, fault):
    """assemble.py with the fault's patch applied, imported under a name of its own."""
    folder = tmp_path / (fault or "clean")
    (folder / "src/cusp/char").mkdir(parents=True)
    shutil.copy(ROOT / "src/cusp/char/assemble.py", folder / "src/cusp/char/assemble.py")
    if fault:
        patch = ROOT / "tests/faults" / f"{fault}.patch"
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"assemble_{fault or 'clean'}", folder / "src/cusp/char/assemble.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _measured(pin: str, sense: str) -> dict:
    """One measured table of the committed noise CSV, in s, F and V."""
    rows = [r for r in csv.DictReader(NOISE_CSV.open()) if r["pin"] == pin and r["sense"] == sense]
    ws = sorted({float(r["input_noise_width_ns"]) for r in rows})
    cs = sorted({float(r["total_output_net_capacitance_pf"]) for r in rows})
    h = {(float(r["input_noise_width_ns"]), float(r["total_output_net_capacitance_pf"])): float(r["height_v"])
         for r in rows}
    return {"pin": pin, "sense": sense, "index_1": [w * 1e-9 for w in ws], "index_2": [c * 1e-12 for c in cs],
            "values": [[h[w, c] for c in cs] for w in ws]}


def _written(mod, nz) -> P.NoiseTable:
    """The group the (patched) assembly writes for nz, read back in s, F and V as the playback reads it."""
    t, c, v = (parse_unit(u).scale for u in ("1ns", "1pF", "1V"))
    g = mod._noise_group(CELL, nz, t, c, v)
    sense = g.kind.split("_")[-1]
    i1 = [x * 1e-9 for x in g.complex("index_1").args[0].as_floats()]
    i2 = [x * 1e-12 for x in g.complex("index_2").args[0].as_floats()]
    rows = [a.as_floats() for a in g.complex("values").args]
    return P.NoiseTable(CELL, nz["pin"], sense, "liberty", i1, i2, rows, "written")


def _gate(table: P.NoiseTable, clean: dict, pending) -> dict:
    rows = []
    for p in P.points(table):
        direct = P.table_height(clean["index_1"], clean["index_2"], clean["values"],
                                max(p.width, clean["index_1"][0]), p.load)
        e = p.expect - direct
        rows.append(dict(cell=CELL, netlist="extracted", pin=table.pin, sense=table.sense, source="liberty",
                         point=p.label, width=p.width, load=p.load, table=p.expect, direct=direct, rail=False,
                         error=e, verdict=P.verdict(e), state=None, reason=""))
    (v,) = P.table_verdicts(rows, pending)
    return v


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails_the_gate_with_the_leave_out_rule(tmp_path, fault):
    measured_sense, judged_sense = FAULTS[fault]
    pending = P.read_pending(ROOT / "signoff/pending")
    nz = _measured("CLK", measured_sense)
    clean = _measured("CLK", judged_sense)
    faulty = _written(_assemble(tmp_path, fault), nz)
    assert faulty.sense == judged_sense
    v = _gate(faulty, clean, pending)
    assert v["verdict"] == "fail" and v["worst"] > P.BOUND_V and v["pending_row"] == ""
    assert P.pending_key("extracted", CELL, "CLK", judged_sense) not in pending


@pytest.mark.parametrize("sense", ["low", "high"])
def test_clean_assembly_passes_the_same_gate(tmp_path, sense):
    nz = _measured("CLK", sense)
    v = _gate(_written(_assemble(tmp_path, None), nz), nz, P.read_pending(ROOT / "signoff/pending"))
    assert v["verdict"] == "pass" and v["worst"] < 1e-9
