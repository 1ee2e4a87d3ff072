from __future__ import annotations

import os
import re
from functools import lru_cache
from pathlib import Path

from cusp.errors import KitError

MAX_CANDIDATES = 10      # cell names shown in a no-match or ambiguity error
NETLISTS = ("plain", "extracted")
EXTRACTED_DIR = Path("lib/netlists")     # `cusp extract` output, relative to the project's root

_SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*", re.M | re.S | re.I)
_MACRO = re.compile(r"^MACRO[ \t]+(\S+)[ \t]*\n(.*?)^END[ \t]+\1\b", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class Kit:
    """One cell library of one kit under the PDK root ($PDK_ROOT when pdk_root is not given).

    Paths under $PDK_ROOT/<kit>: netlist libs.ref/<library>/spice/<library>.spice; device models
    libs.tech/combined/sky130.lib.spice (section: the corner's process); Liberty
    libs.ref/<library>/lib/<library>__<corner>.lib; LEF libs.ref/<library>/lef/<library>.lef; layouts
    libs.ref/<library>/mag/<cell>.mag. Extracted netlists are the project's own (`cusp extract`), one
    file a cell in extracted_dir.
    """

    def __init__(self, pdk_root=None, name: str = "sky130A", library: str = "sky130_fd_sc_hd",
                 extracted_dir=EXTRACTED_DIR):
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set and no pdk_root was given: the kit cannot be found")
        root = Path(pdk_root)
        if not root.is_dir():
            raise KitError(f"PDK root {root} is not a folder")
        kits = sorted(p.name for p in root.iterdir() if p.is_dir())
        if name not in kits:
            raise KitError(f"kit {name!r} is not in PDK root {root}; kits there: {', '.join(kits) or 'none'}")
        self.pdk_root = root
        self.name = name
        self.root = root / name
        refs = self.root / "libs.ref"
        libraries = sorted(p.name for p in refs.iterdir() if p.is_dir()) if refs.is_dir() else []
        if library not in libraries:
            raise KitError(f"cell library {library!r} is not in {refs}; libraries there: "
                           f"{', '.join(libraries) or 'none'}")
        self.library = library
        self.extracted_dir = Path(extracted_dir)

    @property
    def netlist(self) -> Path:
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def models(self) -> Path:
        """The combined device models; a deck loads the section named by the corner's process."""
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def lef(self) -> Path:
        return self.root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    @property
    def magic_rc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    def layout(self, cell: str) -> Path:
        """The Magic layout of a cell; a cell the netlist has but whose layout is missing is KitError."""
        full = self.resolve(cell)
        path = self.root / "libs.ref" / self.library / "mag" / f"{full}.mag"
        if not path.is_file():
            raise KitError(f"cell {full} has no layout: {path} is not there")
        return path

    def netlist_file(self, cell: str, netlist: str = "plain") -> Path:
        """The file holding the cell's subckt: the kit's netlist (plain) or extracted_dir/CELL.spice."""
        if netlist not in NETLISTS:
            raise KitError(f"netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        full = self.resolve(cell)
        if netlist == "plain":
            return self.netlist
        path = self.extracted_dir / f"{full}.spice"
        if not path.is_file():
            raise KitError(f"no extracted netlist of {full}: {path} is not there "
                           f"(`cusp extract {_short(full)} -o {self.extracted_dir}` writes it)")
        return path

    def device_models(self, section: str) -> frozenset[str]:
        """Names of the devices (subckts, and models less any .N bin suffix) that section `section`
        of the combined models defines, following its .include and .lib lines."""
        return _device_models(str(self.models), section)

    def liberty(self, corner) -> Path:
        """The shipped Liberty of a corner (a Corner or a corner name such as tt_025C_1v80)."""
        name = getattr(corner, "name", corner)
        return self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{name}.lib"

    def cells(self) -> list[str]:
        """Every subckt name of the netlist, in file order."""
        return list(_subckts(str(self.netlist)))

    def resolve(self, name: str) -> str:
        """The one full cell name for a full name or a short name (dfxtp_4 -> sky130_fd_sc_hd__dfxtp_4).

        A name that matches no cell, or more than one, is KitError naming the candidates: the
        cells whose names contain it, the ones whose short name starts with it first.
        """
        cells = self.cells()
        if name in cells:
            return name
        found = [c for c in cells if c.endswith("__" + name)]
        if len(found) == 1:
            return found[0]
        if len(found) > 1:
            raise KitError(f"cell name {name!r} is ambiguous in {self.netlist.name}: it names "
                           + ", ".join(found))
        near = sorted((c for c in cells if name in c),
                      key=lambda c: (not _short(c).startswith(name), c))
        shown = ", ".join(near[:MAX_CANDIDATES]) + (f" and {len(near) - MAX_CANDIDATES} more"
                                                    if len(near) > MAX_CANDIDATES else "")
        if len(near) > 1:
            raise KitError(f"cell name {name!r} is ambiguous in {self.netlist.name}: no cell has that "
                           f"name; candidates: {shown}")
        if near:
            raise KitError(f"no cell {name!r} in {self.netlist.name}; the one cell containing it: {shown}")
        raise KitError(f"no cell {name!r} in {self.netlist.name}, and no cell name contains it")

    def subckt(self, cell: str, netlist: str = "plain") -> tuple[str, list[str]]:
        """(the .subckt ... .ends text of the cell as the netlist file holds it, its ports in order)."""
        full = self.resolve(cell)
        text = load_subckt_text(self.netlist_file(full, netlist), full)
        return text, _ports(text)

    def area(self, cell: str) -> float:
        """Cell area in um^2 from the LEF's SIZE w BY h (w * h, rounded to the 1e-6 um^2 that
        two 3-decimal sizes give)."""
        full = self.resolve(cell)
        sizes = _lef_sizes(str(self.lef))
        if full not in sizes:
            raise KitError(f"LEF {self.lef} has no MACRO {full} with a SIZE")
        w, h = sizes[full]
        return round(w * h, 6)


def load_subckt_text(netlist: Path, cell: str) -> str:
    """The .subckt ... .ends block of `cell` (a full name), as the netlist file holds it."""
    blocks = _subckts(str(netlist))
    if cell not in blocks:
        raise KitError(f"netlist {netlist} has no subckt {cell}")
    return blocks[cell]


def _read(path: str, what: str) -> str:
    p = Path(path)
    if not p.is_file():
        raise KitError(f"{what} {p} is not there")
    return p.read_text()


def file_key(path, what: str) -> tuple[str, int, int]:
    """(path, size, mtime in ns): a cache key that changes when the file does; KitError when absent."""
    p = Path(path)
    if not p.is_file():
        raise KitError(f"{what} {p} is not there")
    st = p.stat()
    return str(p), st.st_size, st.st_mtime_ns


def _subckts(path: str) -> dict[str, str]:
    return _subckts_of(*file_key(path, "netlist"))


@lru_cache(maxsize=16)
def _subckts_of(path: str, size: int, mtime_ns: int) -> dict[str, str]:
    """{subckt name: block text} of a netlist; a name defined twice is KitError."""
    text = _read(path, "netlist")
    blocks: dict[str, str] = {}
    for m in _SUBCKT.finditer(text):
        if m.group(1) in blocks:
            raise KitError(f"netlist {path} defines subckt {m.group(1)} twice")
        blocks[m.group(1)] = m.group(0)
    if not blocks:
        raise KitError(f"netlist {path} holds no .subckt ... .ends block")
    return blocks


@lru_cache(maxsize=4)
def _lef_sizes(path: str) -> dict[str, tuple[float, float]]:
    """{macro name: (width, height) in um} from the SIZE lines of a LEF."""
    text = _read(path, "LEF")
    sizes = {}
    for m in _MACRO.finditer(text):
        s = _SIZE.search(m.group(2))
        if s is None:
            continue
        try:
            sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
        except ValueError:
            raise KitError(f"LEF {path}: MACRO {m.group(1)} has a garbled SIZE line: {s.group(0).strip()}") from None
    return sizes


def _short(cell: str) -> str:
    return cell.rsplit("__", 1)[-1]


def _ports(block: str) -> list[str]:
    """Port names of a .subckt block: the header line and its '+' continuations, up to any parameters."""
    lines = block.splitlines()
    words = lines[0].split()[2:]
    for ln in lines[1:]:
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    ports = []
    for w in words:
        if "=" in w or w.lower() == "params:":
            break
        ports.append(w)
    return ports


_LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s*$|^\.lib\s+(\S+)\s+(\S+)\s*$|^\.endl\b", re.I)
_INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I)
_DEFINES = re.compile(r"^\.(subckt|model)\s+(\S+)", re.I)


@lru_cache(maxsize=8)
def _device_models(path: str, section: str) -> frozenset[str]:
    names: set[str] = set()
    _walk_models(Path(path), section, names, set())
    if not names:
        raise KitError(f"section {section!r} of {path} defines no device")
    return frozenset(names)


def _walk_models(path: Path, section: str | None, names: set, seen: set) -> None:
    key = (path.resolve(), section)
    if key in seen:
        return
    seen.add(key)
    text = _read(str(path), "model file")
    inside = section is None
    found = section is None
    for line in text.splitlines():
        m = _LIB_LINE.match(line.strip())
        if m:
            if m.group(1) is not None:
                if m.group(1).lower() == (section or "").lower():
                    inside = found = True
                elif inside and section is not None:
                    inside = False
            elif m.group(2) is not None and inside:
                _walk_models(path.parent / m.group(2).strip('"'), m.group(3), names, seen)
            elif inside and section is not None:
                inside = False
            continue
        if not inside:
            continue
        m = _INCLUDE.match(line.strip())
        if m:
            _walk_models(path.parent / m.group(1).strip('"'), None, names, seen)
            continue
        m = _DEFINES.match(line.strip())
        if m:
            name = m.group(2).lower()
            names.add(re.sub(r"\.\d+$", "", name) if m.group(1).lower() == "model" else name)
    if not found:
        raise KitError(f"model file {path} has no section .lib {section}")
