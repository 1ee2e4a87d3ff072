"""Liberty files of a run: one fragment a cell (out/cells/CELL.lib), the library of every cell
(out/all/LIB.lib, the one a measuring run of signoff judges) and the written library of the cells
that meet the kit median (out/LIB.lib), each merged from fragments with cusp.liberty.ops.merge."""
from __future__ import annotations

from pathlib import Path

from cusp.char import assemble
from cusp.char.benches import PASS_RULE
from cusp.liberty.model import Attr, Group
from cusp.liberty.ops import merge
from cusp.liberty.parse import parse_file
from cusp.liberty.units import library_units
from cusp.liberty.write import write_file

KIT_NETLIST = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def library_name(corner: str) -> str:
    return f"cusp_{corner}"


def netlist_comment(netlist: str) -> str:
    if netlist == "plain":
        return f"cusp char: netlist plain, the kit's {KIT_NETLIST}"
    return "cusp char: netlist extracted, lib/netlists/CELL.spice of each cell (cusp extract)"


def header_comment(head: dict) -> str:
    shipped = KIT_LIBERTY.format(corner=head["default_operating_conditions"])
    return (f"Header: the library level of the kit's {shipped} apart from its templates and "
            "normalized_driver_waveform (units, thresholds, slew derate, operating_conditions, voltage_map, "
            "the define attributes, default_* values, *_mode attributes, driver_model, the wire_load groups). "
            "cell_leakage_power: the mean of the cell's leakage_power states, as the kit's files take it")


def header_items(head: dict, netlist: str) -> list:
    text = f"{netlist_comment(netlist)}. {header_comment(head)}. Constraints: {PASS_RULE}"
    return [Attr.new("comment", text)] + [i.copy() for i in head["items"]]


def fragment(spec, data: dict, head: dict, corner: str, netlist: str) -> Group:
    units = library_units(head["library"])
    return assemble.library_group(library_name(corner), header_items(head, netlist),
                                  assemble.templates([data], units), [assemble.cell_group(spec, data, units)])


def write_fragment(path, spec, data, head, corner, netlist) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_file(fragment(spec, data, head, corner, netlist), path)
    return path


def merged(paths: list[Path], head: dict, corner: str, netlist: str) -> Group:
    """The fragments merged; with no fragment, a library holding the header alone."""
    if not paths:
        return assemble.library_group(library_name(corner), header_items(head, netlist), [], [])
    return merge([parse_file(p) for p in paths], [str(p) for p in paths])


def write_merged(paths: list[Path], out: Path, head: dict, corner: str, netlist: str) -> Path:
    """The fragments merged into `out` (nothing is written when reading or merging fails)."""
    lib = merged(paths, head, corner, netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_file(lib, out)
    return out
