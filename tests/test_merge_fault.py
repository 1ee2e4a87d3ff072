"""The merge fault (tests/faults/merge_cap_x1000.patch) applied to a copy of the package: `cusp merge` of lib/extracted
cut one file a cell gives dfrtp_1's pin capacitances 1000 times too large, while the clean merge gives lib/extracted
back equal on exact decimals. signoff's [[fault]] entry of signoff/merged.toml runs the same patch with `make merged`."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cusp.liberty.compare import compare
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib/extracted/cusp_tt_025C_1v80.lib"
CELLS = ["dfxtp_4", "dfrtp_1", "sdfxtp_2", "edfxtp_1", "dlxtn_1", "dlclkp_2"]


def _merged(tmp_path: Path, fault: bool) -> Path:
    tree = tmp_path / ("fault" if fault else "clean")
    shutil.copytree(ROOT / "src", tree / "src")
    if fault:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tree), "-i", str(ROOT / "tests/faults/merge_cap_x1000.patch")],
                       check=True)
    env = dict(os.environ, PYTHONPATH=str(tree / "src"))
    parts = []
    for c in CELLS:
        part = tree / f"{c}.lib"
        subprocess.run([sys.executable, "-m", "cusp.cli", "subset", str(LIB), "-c", c, "-o", str(part)], check=True, env=env)
        parts.append(str(part))
    out = tree / "merged.lib"
    subprocess.run([sys.executable, "-m", "cusp.cli", "merge", *parts, "-o", str(out)], check=True, env=env)
    return out


def _caps(path: Path, cell: str) -> dict[str, float]:
    c = Library(parse_file(path)).cell(cell)
    return {p.name: p.capacitance for p in c.pins() if p.direction == "input"}


def test_clean_merge_of_the_cut_library_is_lib_extracted(tmp_path):
    c = compare(parse_file(LIB), parse_file(_merged(tmp_path, False)))
    assert c.equal, c.differences
    assert c.numbers > 1000


def test_patched_merge_multiplies_the_second_cell_capacitance_by_1000(tmp_path):
    out = _merged(tmp_path, True)
    for cell, factor in (("dfxtp_4", 1), ("dfrtp_1", 1000)):
        got, want = _caps(out, cell), _caps(LIB, cell)
        assert set(got) == set(want) and got
        for pin in want:
            assert got[pin] == pytest.approx(want[pin] * factor, rel=1e-9), (cell, pin)
    assert "deliberate test bug" in (ROOT / "tests/faults/merge_cap_x1000.patch").read_text().splitlines()[0]
