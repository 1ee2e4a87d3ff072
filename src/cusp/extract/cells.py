from __future__ import annotations

import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cusp.char import cellspec
from cusp.errors import CuspError, ExtractError
from cusp.extract import magic
from cusp.extract.devices import compare_devices
from cusp.extract.netlist import read_subckt
from cusp.extract.plain_form import check_models, check_nodes, write

SECTION = "tt"      # device names are the same in every section of the combined models


def _short(full: str) -> str:
    return full.rsplit("__", 1)[-1]


def header(kit, full: str, version: str, transistors: int, capacitors: int) -> list[str]:
    layout = f"$PDK_ROOT/{kit.name}/libs.ref/{kit.library}/mag/{full}.mag"
    return [
        f"* Generated file, do not edit: written by `cusp extract {_short(full)}` "
        f"(src/cusp/extract/extract.tcl, Magic {version}) from {layout}",
        "* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances",
        f"* {transistors} transistors, the same devices as the kit's plain netlist; {capacitors} capacitors",
        "* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the",
        "* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um",
    ]


def stored_nodes(full: str) -> list[str]:
    """Internal nodes the cell file names (none for a cell without a cell file)."""
    if _short(full) not in cellspec.available():
        return []
    return cellspec.load(_short(full)).stored_nodes


def extract_cell(kit, full: str, work: Path) -> str:
    """The written netlist text of one cell, extracted in `work` and checked against the plain netlist."""
    raw, log = magic.run(kit, full, work)
    extracted = read_subckt(raw, full, f"{work / (full + '.spice')}")
    plain_text, plain_ports = kit.subckt(full, "plain")
    plain = read_subckt(plain_text, full, f"{kit.netlist} (subckt {full})")
    check_models(full, extracted, kit.device_models(SECTION), SECTION)
    n = compare_devices(full, plain, extracted)
    check_nodes(full, extracted, stored_nodes(full), f"cells/{_short(full)}.toml (stored_nodes)")
    text = write(extracted, plain_ports, header(kit, full, magic.version(), n, len(extracted.caps)))
    again = read_subckt(text, full, f"written netlist of {full}")
    compare_devices(full, plain, again)
    return text


def extract_cells(kit, cells: list[str], out_dir, jobs: int = 1, work_root=None) -> list[Path]:
    """Extract every cell (short or full names), one Magic process and one folder a cell, at most
    `jobs` at once; write out_dir/CELL.spice for each only when every cell succeeded, so an error
    writes nothing. Work folders are removed on success and kept on failure."""
    if not cells:
        raise ExtractError("no cell named")
    fulls = [kit.resolve(c) for c in cells]
    dupes = sorted({c for c in fulls if fulls.count(c) > 1})
    if dupes:
        raise ExtractError(f"cells named twice: {', '.join(dupes)}")
    for full in fulls:
        kit.layout(full)
    magic.version()
    root = Path(work_root) if work_root else Path(tempfile.mkdtemp(prefix="cusp-extract-"))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(fulls)))) as pool:
        futures = [pool.submit(extract_cell, kit, full, root / full) for full in fulls]
        texts, errors = [], []
        for full, f in zip(fulls, futures):
            try:
                texts.append(f.result())
            except CuspError as e:      # gathered so that every failing cell is named
                errors.append(f"{full}: {e}" if not str(e).startswith(full) else str(e))
    if errors:
        raise ExtractError("nothing written; work folders kept in " + str(root) + "\n" + "\n".join(errors))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for full, text in zip(fulls, texts):
        path = out / f"{full}.spice"
        tmp = path.with_name(path.name + f".{os.getpid()}.tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
        written.append(path)
    if not work_root:
        shutil.rmtree(root, ignore_errors=True)
    return written
