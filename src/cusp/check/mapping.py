"""Yosys maps tests/cases/shift8_en.v (eight flops, each loaded while en is 1) with tests/yosys/map_shift8_en.tcl:
dfflibmap from the written library, abc from the kit's tt file for any logic left. The counts are read from the
lines of the last `stat` (Yosys 0.69's form: "N cells", then "N   TYPE" a cell type; a line of any other form
fails) and must equal the instances of the netlist write_verilog wrote.

Pass rule of a library: exactly eight sky130_fd_sc_hd__edfxtp_1; no Yosys flop, latch or memory cell left unmapped
($_DFF*, $_DFFE*, $_SDFF*, $dff, $adff, $dffe, ...), no other Yosys internal cell, no cell of neither library, no
other flop or latch (a cell with an ff, latch, ff_bank, latch_bank or statetable group in the written library or
the kit's tt file); and no warning or error line in the log of the read_liberty of the written library. A library
without edfxtp_1 fails on that alone, said before yosys runs; yosys still maps it to show what the enable became.

With --sta, OpenSTA times the netlist mapped with that library against that library (tests/sta/shift8_en.tcl).
Pass rule: no warning or error line, the design linked with the netlist's instance count, and at least one path
reported, each from an edfxtp_1 clock pin to an edfxtp_1 data pin, both ends edge-triggered flip-flops, with a
library setup time line and a finite slack. Arrivals are not judged here."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from cusp.errors import CuspError, KitError
from cusp.liberty.errors import LibertyError
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file
from cusp.spice.kit import Kit

SCRIPT = "tests/yosys/map_shift8_en.tcl"
DESIGN = "tests/cases/shift8_en.v"
STA_SCRIPT = "tests/sta/shift8_en.tcl"
SDC = "tests/cases/sta/shift8_en.sdc"
TOP = "shift8_en"
CELL = "sky130_fd_sc_hd__edfxtp_1"
COUNT = 8                # flops of shift8_en
KIT_CORNER = "tt_025C_1v80"
TIMEOUT_S = 300          # one yosys or sta run
NETLIST = "shift8_en.v"  # the mapped netlist in each library's folder

LIB_BEGIN, LIB_END = "map_shift8_en: read_liberty begin", "map_shift8_en: read_liberty end"
STAT_BEGIN, STAT_END = "map_shift8_en: stat begin", "map_shift8_en: stat end"
YOSYS_END = "map_shift8_en end"

_TROUBLE = re.compile(r"^\s*(warning|error)\b", re.I)
_IMPORTED = re.compile(r"Imported (\d+) cell types from liberty file\.")
_STAT_HEADING = re.compile(r"\d+(?:\.\d+)*\. Printing statistics\.")
_STAT_MODULE = re.compile(r"=== (\S+) ===")
_STAT_FRAME = re.compile(r"\s*(?:\+-+Local Count, excluding submodules\.|\|)\s*")
_STAT_TOTAL = re.compile(r"\s+(\d+) (wires|wire bits|public wires|public wire bits|ports|port bits|memories"
                         r"|memory bits|processes|cells)")
_STAT_CELL = re.compile(r"\s+(\d+)   (\S+)")
_UNMAPPED_STORAGE = re.compile(r"\$_?\w*(?:ff|latch)\w*|\$_?sr(?:_\w*)?|\$mem\w*", re.I)
_INSTANCE = re.compile(r"\s*(\\\S+|[A-Za-z_$][\w$]*)\s+(?:#\(.*\)\s+)?(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*")
_NOT_CELLS = {"module", "input", "output", "inout", "wire", "reg", "assign", "always", "initial", "function", "task"}

_LINKED = re.compile(r"shift8_en linked: (\d+) instances")
_REG2REG = re.compile(r"shift8_en reg2reg: report_checks -from \[all_registers -clock_pins\] "
                      r"-to \[all_registers -data_pins\] -path_delay max")
_STA_END = "shift8_en end"
_HEAD = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)")
_END_POINT = re.compile(r"(\S+) \((.+)\)")
_COLUMNS = re.compile(r"\s+(?:Cap\s+)?(?:Slew\s+)?Delay\s+Time\s+Description")
_POINT = re.compile(r"((?:\s+-?\d+\.\d+)*)\s+(?:([\^v]) (\S+) \(([\w$]+)\)|(\S.*))")
_TEXT_POINT = re.compile(r"clock \S+ \((?:rise|fall) edge\)|clock source latency|clock network delay \(\w+\)"
                         r"|clock reconvergence pessimism|clock uncertainty|input external delay"
                         r"|output external delay|library (?:setup|hold) time|data arrival time|data required time"
                         r"|slack \((?:MET|VIOLATED)\)")


class MappingError(CuspError):
    """A missing tool or file, a library that cannot be read, a yosys or sta run that failed, or a log, stat
    line, netlist or sta report that cannot be read."""


@dataclass
class Mapping:
    liberty: Path
    folder: Path
    reasons: list[str] = field(default_factory=list)    # why it fails; empty: pass
    imported: int | None = None                         # cell types read_liberty took from the written library
    counts: dict[str, int] | None = None                # stat's cell lines: type -> count
    other_flops: int = 0                                # flops and latches other than edfxtp_1, mapped
    unmapped: int = 0                                   # Yosys internal cells left
    wall: float = 0.0                                   # s, the yosys run

    @property
    def passed(self) -> bool:
        return not self.reasons


@dataclass
class RegPath:
    startpoint: str          # instance
    start_kind: str          # sta's words in parentheses
    endpoint: str
    end_kind: str
    cells: dict[str, str]    # instance -> cell, of every pin point
    setup: float | None      # ns, the library setup time line's Delay as printed (negative)
    slack: float | None      # ns
    met: bool


@dataclass
class Timing:
    liberty: Path
    reasons: list[str] = field(default_factory=list)
    linked: int | None = None                           # instances
    paths: list[RegPath] = field(default_factory=list)
    wall: float = 0.0

    @property
    def passed(self) -> bool:
        return not self.reasons


# libraries

def storage_cells(liberty: Path) -> tuple[set[str], set[str]]:
    """(every cell name, the names of cells with an ff, latch, ff_bank, latch_bank or statetable group)."""
    try:
        lib = Library(parse_file(liberty))
    except (LibertyError, OSError) as e:
        raise MappingError(f"{liberty}: {e}") from None
    cells = lib.cells()
    return {c.name for c in cells}, {c.name for c in cells if c.storage() is not None}


@lru_cache(maxsize=4)
def kit_storage(liberty: Path) -> tuple[frozenset[str], frozenset[str]]:
    names, flops = storage_cells(liberty)
    return frozenset(names), frozenset(flops)


# yosys log

@dataclass
class YosysLog:
    liberty: list[tuple[int, str]] | None    # the read_liberty lines between the markers; None: no begin marker
    liberty_ended: bool
    stat: list[tuple[int, str]] | None       # the last stat's lines; None: no stat begin marker
    stat_ended: bool
    errors: list[str]                        # every ERROR line
    ended: bool


def read_log(text: str) -> YosysLog:
    log = YosysLog(None, False, None, False, [], False)
    current = None
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("ERROR"):
            log.errors.append(line.strip())
        if line == LIB_BEGIN:
            log.liberty, current = [], "liberty"
        elif line == LIB_END:
            log.liberty_ended, current = True, None
        elif line == STAT_BEGIN:
            log.stat, log.stat_ended, current = [], False, "stat"
        elif line == STAT_END:
            log.stat_ended, current = True, None
        elif line == YOSYS_END:
            log.ended, current = True, None
        elif current == "liberty":
            log.liberty.append((n, line))
        elif current == "stat":
            log.stat.append((n, line))
    return log


def liberty_reasons(log: YosysLog, where: str) -> tuple[int | None, list[str]]:
    """(the cell types read_liberty imported, why the read of the written library fails)."""
    if log.liberty is None:
        return None, [f"{where}: no '{LIB_BEGIN}' line: the script stopped before reading the library"]
    trouble = [line.strip() for _, line in log.liberty if _TROUBLE.match(line)]
    reasons = [f"{where}: yosys while reading the library: {t}" for t in trouble]
    if not log.liberty_ended and not trouble:
        reasons.append(f"{where}: no '{LIB_END}' line: the read_liberty of the library did not finish")
    imported = [int(m.group(1)) for _, line in log.liberty if (m := _IMPORTED.fullmatch(line))]
    if log.liberty_ended and len(imported) != 1:
        reasons.append(f"{where}: {len(imported)} 'Imported N cell types' lines in the read_liberty log, not one")
    return (imported[0] if len(imported) == 1 else None), reasons


def read_stat(lines: list[tuple[int, str]], where: str) -> dict[str, int]:
    """Cell type -> count of one module's plain `stat` (Yosys 0.69's form); a line of another form, a second
    module, a count given twice or cell lines that do not add up to the cells line raise MappingError."""
    module = None
    totals: dict[str, int] = {}
    counts: dict[str, int] = {}
    for n, line in lines:
        if not line.strip() or _STAT_HEADING.fullmatch(line) or _STAT_FRAME.fullmatch(line):
            continue
        if (m := _STAT_MODULE.fullmatch(line)) is not None:
            if module is not None:
                raise MappingError(f"{where} line {n}: a second module in stat: {line!r}")
            module = m.group(1)
            continue
        if (m := _STAT_TOTAL.fullmatch(line)) is not None:
            if m.group(2) in totals:
                raise MappingError(f"{where} line {n}: a second '{m.group(2)}' line in stat")
            totals[m.group(2)] = int(m.group(1))
            continue
        if (m := _STAT_CELL.fullmatch(line)) is not None and "cells" in totals:
            if m.group(2) in counts:
                raise MappingError(f"{where} line {n}: a second stat line of {m.group(2)}")
            counts[m.group(2)] = int(m.group(1))
            continue
        raise MappingError(f"{where} line {n}: unparsed stat line {line!r}")
    if module != TOP:
        raise MappingError(f"{where}: stat names module {module}, not {TOP}")
    if "cells" not in totals:
        raise MappingError(f"{where}: stat has no 'N cells' line")
    if sum(counts.values()) != totals["cells"]:
        raise MappingError(f"{where}: stat's cell lines add up to {sum(counts.values())}, its cells line says "
                           f"{totals['cells']}")
    return counts


def read_netlist(text: str, where: str) -> dict[str, int]:
    """Cell type -> instances of the one module of a write_verilog netlist; an always or initial block (a flop
    or latch written as behaviour) or a module other than shift8_en raises MappingError."""
    modules = re.findall(r"^\s*module\s+(\S+?)\s*\(", text, re.M)
    if modules != [TOP]:
        raise MappingError(f"{where}: modules {', '.join(modules) or 'none'}, not {TOP} alone")
    behaviour = re.findall(r"^\s*(always|initial)\b", text, re.M)
    if behaviour:
        raise MappingError(f"{where}: {len(behaviour)} always or initial blocks: a flop or latch written as "
                           f"behaviour, not as a cell")
    counts: Counter[str] = Counter()
    for line in text.splitlines():
        if (m := _INSTANCE.fullmatch(line)) is not None and m.group(1) not in _NOT_CELLS:
            counts[m.group(1).lstrip("\\")] += 1
    return dict(counts)


def cell_reasons(counts: dict[str, int], written: tuple[set[str], set[str]] | None,
                 kit: tuple[frozenset[str], frozenset[str]]) -> tuple[list[str], int, int]:
    """(why the mapped cells fail, flops and latches other than edfxtp_1, Yosys internal cells left) of stat's
    counts; written is (cells, flops) of the written library, None when cusp could not read it."""
    w_cells, w_flops = written if written is not None else (set(), set())
    k_cells, k_flops = kit
    reasons = []
    other = unmapped = 0
    if counts.get(CELL, 0) != COUNT:
        reasons.append(f"{counts.get(CELL, 0)} {CELL}, not {COUNT}")
    for name, n in sorted(counts.items()):
        if name == CELL:
            continue
        if name.startswith("$"):
            unmapped += n
            what = "flop, latch or memory" if _UNMAPPED_STORAGE.fullmatch(name) else "cell"
            reasons.append(f"{n} {name} left unmapped (a Yosys internal {what})")
        elif name in w_flops or name in k_flops:
            other += n
            lib = "the written library" if name in w_flops else "the kit's tt file"
            reasons.append(f"{n} {name}, a flop or latch of {lib} other than {CELL}")
        elif name not in w_cells and name not in k_cells:
            reasons.append(f"{n} {name}, a cell of neither library")
    return reasons, other, unmapped


# runs

def folder_name(liberty: str) -> str:
    name = liberty[:-4] if liberty.endswith(".lib") else liberty
    return re.sub(r"[^\w.-]+", "_", name).strip("_.") or "lib"


def _tail(text: str) -> str:
    return next((ln.strip() for ln in reversed(text.splitlines()) if ln.strip()), "no output")


def map_library(liberty: Path, kit_tt: Path, folder: Path, root: Path,
                kit: tuple[frozenset[str], frozenset[str]]) -> Mapping:
    """One yosys run of tests/yosys/map_shift8_en.tcl with one written library, its log and netlist judged."""
    m = Mapping(liberty, folder)
    written = None
    try:
        written = storage_cells(liberty)
        if CELL not in written[0]:
            flops = ", ".join(sorted(written[1])) or "none"
            m.reasons.append(f"no {CELL} in the library (its flops and latches: {flops})")
    except MappingError as e:
        m.reasons.append(f"cusp cannot read the library: {e}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", WRITTEN=str(liberty.resolve()), KIT_TT=str(kit_tt),
               DESIGN=str((root / DESIGN).resolve()), OUT=str(netlist.resolve()))
    start = time.perf_counter()
    try:
        done = subprocess.run(["yosys", "-c", str((root / SCRIPT).resolve())], env=env, cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        m.wall = time.perf_counter() - start
        text = e.stdout or ""
        (folder / "yosys.log").write_text(text.decode(errors="replace") if isinstance(text, bytes) else text)
        m.reasons.append(f"yosys did not finish within {TIMEOUT_S} s")
        return m
    m.wall = time.perf_counter() - start
    (folder / "yosys.log").write_text(done.stdout + ("\n" + done.stderr if done.stderr else ""))
    where = f"yosys log {folder / 'yosys.log'}"
    log = read_log(done.stdout + "\n" + done.stderr)
    m.imported, said = liberty_reasons(log, where)
    m.reasons += said
    if done.returncode < 0:
        m.reasons.append(f"yosys died of signal {-done.returncode}")
        return m
    if done.returncode != 0 or log.errors:
        last = log.errors[0] if log.errors else _tail(done.stdout + "\n" + done.stderr)
        if not any(last in r for r in m.reasons):
            m.reasons.append(f"yosys exited with {done.returncode}: {last}")
        return m
    if not log.ended:
        m.reasons.append(f"{where}: no '{YOSYS_END}' line: the script stopped early")
        return m
    if log.stat is None or not log.stat_ended:
        m.reasons.append(f"{where}: no '{STAT_BEGIN}' and '{STAT_END}' lines around the stat")
        return m
    try:
        m.counts = read_stat(log.stat, where)
        if not netlist.is_file():
            raise MappingError(f"yosys wrote no netlist {netlist}")
        instances = read_netlist(netlist.read_text(), f"netlist {netlist}")
    except (MappingError, OSError) as e:
        m.reasons.append(str(e))
        return m
    if instances != m.counts:
        m.reasons.append(f"stat counts {_counts(m.counts)}, the netlist {netlist} holds {_counts(instances)}")
    said, m.other_flops, m.unmapped = cell_reasons(m.counts, written, kit)
    m.reasons += said
    return m


def read_sta(text: str, where: str) -> tuple[int, list[RegPath], list[str]]:
    """(the instances link_design took, the reported paths, warning and error lines) of the output of
    tests/sta/shift8_en.tcl; a missing marker line, a line that does not parse, "No paths found." or an
    unconstrained path raises MappingError."""
    trouble = []
    linked = None
    blocks: list[list[tuple[int, str]]] | None = None
    ended = False
    for n, line in enumerate(text.splitlines(), 1):
        if _TROUBLE.match(line):
            trouble.append(line.strip())
            continue
        if ended:
            raise MappingError(f"{where} line {n}: a line after '{_STA_END}': {line!r}")
        if line == _STA_END:
            ended = True
            continue
        if (m := _LINKED.fullmatch(line)) is not None and linked is None and blocks is None:
            linked = int(m.group(1))
            continue
        if _REG2REG.fullmatch(line) and blocks is None:
            blocks = []
            continue
        if blocks is None:
            if line.strip():
                raise MappingError(f"{where} line {n}: unparsed line {line!r}")
            continue
        if line.strip() == "No paths found.":
            raise MappingError(f"{where} line {n}: no register-to-register path: sta found no constrained path")
        if "unconstrained" in line.lower():
            raise MappingError(f"{where} line {n}: an unconstrained register-to-register path: {line.strip()!r}")
        if line.startswith("Startpoint: "):
            blocks.append([])
        if blocks:
            blocks[-1].append((n, line))
        elif line.strip():
            raise MappingError(f"{where} line {n}: unparsed line {line!r}")
    if linked is None:
        said = f" after {trouble[0]!r}" if trouble else ""
        raise MappingError(f"{where}: no 'shift8_en linked' line: the design did not link{said}")
    if blocks is None or not ended:
        said = f" after {trouble[0]!r}" if trouble else ""
        raise MappingError(f"{where}: no 'shift8_en reg2reg' or '{_STA_END}' line: the script stopped early{said}")
    return linked, [_read_path(b, where) for b in blocks], trouble


def _read_path(lines: list[tuple[int, str]], where: str) -> RegPath:
    head = {}
    cells = {}
    texts: dict[str, list[float]] = {}
    for n, line in lines:
        if not line.strip() or set(line.strip()) == {"-"} or _COLUMNS.fullmatch(line):
            continue
        if (h := _HEAD.fullmatch(line)) is not None:
            if h.group(1) in head:
                raise MappingError(f"{where} line {n}: a second {h.group(1)} line in one path")
            head[h.group(1)] = h.group(2)
            continue
        p = _POINT.fullmatch(line)
        if p is None or (p.group(5) is not None and not _TEXT_POINT.fullmatch(p.group(5))):
            raise MappingError(f"{where} line {n}: unparsed line {line!r}")
        figures = [float(x) for x in p.group(1).split()]
        if p.group(3) is not None:
            instance = p.group(3).rpartition("/")[0] or p.group(3)
            cells[instance] = p.group(4)
        else:
            texts[p.group(5)] = figures
    for name in ("Startpoint", "Endpoint", "Path Type"):
        if name not in head:
            raise MappingError(f"{where} line {lines[0][0]}: a path with no {name} line")
    start, end = _END_POINT.fullmatch(head["Startpoint"]), _END_POINT.fullmatch(head["Endpoint"])
    if start is None or end is None:
        raise MappingError(f"{where} line {lines[0][0]}: unparsed Startpoint or Endpoint: {head['Startpoint']!r}, "
                           f"{head['Endpoint']!r}")
    setup = texts.get("library setup time")
    slack_text = next((t for t in texts if t.startswith("slack (")), None)
    slack = texts[slack_text][-1] if slack_text is not None and texts[slack_text] else None
    return RegPath(start.group(1), start.group(2), end.group(1), end.group(2), cells,
                   setup[0] if setup else None, slack, slack_text == "slack (MET)")


def path_reasons(p: RegPath) -> list[str]:
    """Why one reported path is not a constrained edfxtp_1-to-edfxtp_1 path."""
    reasons = []
    for side, instance, kind in (("startpoint", p.startpoint, p.start_kind), ("endpoint", p.endpoint, p.end_kind)):
        if "flip-flop" not in kind:
            reasons.append(f"{side} {instance} is no flip-flop: ({kind})")
        if p.cells.get(instance) != CELL:
            reasons.append(f"{side} {instance} is a {p.cells.get(instance, 'cell sta did not print')}, not {CELL}")
    if p.setup is None:
        reasons.append(f"the path {p.startpoint} to {p.endpoint} has no library setup time line")
    if p.slack is None or not math.isfinite(p.slack):
        reasons.append(f"the path {p.startpoint} to {p.endpoint} has no finite slack")
    return reasons


def time_mapping(m: Mapping, root: Path) -> Timing:
    """tests/sta/shift8_en.tcl with the library and the netlist yosys mapped with it."""
    t = Timing(m.liberty)
    if not m.passed:
        t.reasons.append(f"not run: the mapping with {m.liberty} failed")
        return t
    env = dict(os.environ, LIBERTY=str(m.liberty.resolve()), NETLIST=str((m.folder / NETLIST).resolve()))
    start = time.perf_counter()
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str((root / STA_SCRIPT).resolve())],
                              env=env, cwd=m.folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        t.wall = time.perf_counter() - start
        t.reasons.append(f"sta did not finish within {TIMEOUT_S} s")
        return t
    t.wall = time.perf_counter() - start
    (m.folder / "sta.log").write_text(done.stdout + ("\n" + done.stderr if done.stderr else ""))
    where = f"sta output {m.folder / 'sta.log'}"
    if done.returncode != 0:
        t.reasons.append(f"sta exited with {done.returncode}: {_tail(done.stdout + chr(10) + done.stderr)}")
        return t
    stderr = [ln.strip() for ln in done.stderr.splitlines() if ln.strip()]
    if stderr:
        t.reasons.append(f"{where}: sta wrote to its error stream: {stderr[0]}")
    try:
        t.linked, t.paths, trouble = read_sta(done.stdout, where)
    except MappingError as e:
        t.reasons.append(str(e))
        return t
    t.reasons += [f"{where}: {line}" for line in trouble]
    t.reasons += sta_reasons(t.linked, t.paths, sum(m.counts.values()))
    return t


def sta_reasons(linked: int, paths: list[RegPath], instances: int) -> list[str]:
    reasons = []
    if linked != instances:
        reasons.append(f"sta linked {linked} instances, the netlist holds {instances}")
    if not paths:
        reasons.append("sta reported no register-to-register path")
    for p in paths:
        reasons += path_reasons(p)
    return reasons


def tool_version(argv: list[str]) -> str:
    try:
        done = subprocess.run(argv, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return (done.stdout.strip().splitlines() or ["unknown"])[0]


# report

def _counts(counts: dict[str, int] | None) -> str:
    if not counts:
        return "no cells"
    return ", ".join(f"{n} {name}" for name, n in sorted(counts.items(), key=lambda kv: (-kv[1], kv[0])))


def line(m: Mapping) -> str:
    if m.counts is None:
        cells = "no stat read"
    else:
        cells = (f"{m.counts.get(CELL, 0)} {CELL}, {m.other_flops} other flops or latches, {m.unmapped} unmapped; "
                 f"{_counts(m.counts)} ({sum(m.counts.values())} cells)")
    read = "read_liberty: " + ("no import count" if m.imported is None else f"{m.imported} cell types imported")
    return (f"mapping {m.liberty}: {cells}; {read}; yosys {m.wall:.2f} s wall: "
            + ("pass" if m.passed else "FAIL: " + "; ".join(m.reasons)))


def _worst(t: Timing) -> RegPath | None:
    timed = [p for p in t.paths if p.slack is not None and math.isfinite(p.slack)]
    return min(timed, key=lambda p: p.slack) if timed else None


def sta_line(t: Timing) -> str:
    w = _worst(t)
    worst = "" if w is None else (f", worst slack {w.slack:.6f} ns ({'MET' if w.met else 'VIOLATED'}) "
                                  f"{w.startpoint} to {w.endpoint}")
    linked = "not linked" if t.linked is None else f"linked {t.linked} instances"
    return (f"sta {t.liberty}: {linked}; {len(t.paths)} register-to-register paths{worst}; {t.wall:.2f} s wall: "
            + ("pass" if t.passed else "FAIL: " + "; ".join(t.reasons)))


def markdown(mappings: list[Mapping], timing: Timing | None, kit_tt: Path, versions: dict[str, str],
             stamp: str) -> str:
    run = (f"Run: `WRITTEN=LIB KIT_TT={kit_tt} DESIGN={DESIGN} OUT=FOLDER/{NETLIST} TMPDIR=/tmp yosys -c {SCRIPT}` "
           f"({versions['yosys']}), one run a library in its own folder, {stamp}. Generated by "
           f"`python -m cusp.check.mapping`.")
    rows = [f"| library | {CELL} | other flops, latches | unmapped | cells (stat) | read_liberty | yosys wall (s) "
            "| verdict |", "|---|---|---|---|---|---|---|---|"]
    for m in mappings:
        read = "-" if m.imported is None else f"{m.imported} cell types imported"
        rows.append(f"| `{m.liberty}` | {m.counts.get(CELL, 0) if m.counts is not None else '-'} | {m.other_flops} "
                    f"| {m.unmapped} | {_counts(m.counts) if m.counts is not None else '-'} | {read} | {m.wall:.2f} "
                    f"| {'pass' if m.passed else 'FAIL'} |")
    out = [f"# Mapping check of {DESIGN}", "", run, "", "Pass rule: exactly eight "
           f"{CELL}, no other flop or latch, nothing left unmapped, no warning while yosys reads the library.", ""]
    out += rows + [""]
    for m in mappings:
        if not m.passed:
            out += [f"`{m.liberty}` fails:", ""] + [f"- {r}" for r in m.reasons] + [""]
    if timing is not None:
        w = _worst(timing)
        out += [f"## OpenSTA register-to-register paths with `{timing.liberty}`", "",
                f"Run: `LIBERTY={timing.liberty} NETLIST=FOLDER/{NETLIST} sta -no_init -no_splash -exit "
                f"{STA_SCRIPT}` (OpenSTA {versions.get('sta', 'unknown')}), {SDC}, {timing.wall:.2f} s wall.", "",
                f"Linked: {timing.linked if timing.linked is not None else 'no'} instances; "
                f"{len(timing.paths)} register-to-register paths"
                + ("" if w is None else f"; worst slack {w.slack:.6f} ns, {w.startpoint} to {w.endpoint}") + ".", "",
                "Verdict: " + ("pass." if timing.passed else "FAIL."), ""]
        out += [f"- {r}" for r in timing.reasons] + ([""] if timing.reasons else [])
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cusp.check.mapping",
                                 description="Yosys maps tests/cases/shift8_en.v with each written library: eight "
                                             f"{CELL}, no other flop; with --sta, OpenSTA times its "
                                             "register-to-register paths")
    ap.add_argument("liberty", metavar="LIB", nargs="+", help="written Liberty file")
    ap.add_argument("--sta", metavar="LIB", help="one of the LIBs: time its mapped netlist with it in OpenSTA")
    ap.add_argument("-o", "--output", metavar="DIR", required=True, help="a folder a library, mapping.md")
    ap.add_argument("--root", default=".", help="project root that tests/yosys, tests/sta and tests/cases are under")
    args = ap.parse_args(argv)
    root, out = Path(args.root), Path(args.output)
    try:
        for tool in ("yosys",) + (("sta",) if args.sta else ()):
            if shutil.which(tool) is None:
                raise MappingError(f"{tool} is not on PATH")
        for name in (SCRIPT, DESIGN) + ((STA_SCRIPT, SDC) if args.sta else ()):
            if not (root / name).is_file():
                raise MappingError(f"no file {root / name}")
        folders = {}
        for given in args.liberty:
            if not Path(given).is_file():
                raise MappingError(f"no Liberty file {given}")
            name = folder_name(given)
            if name in folders:
                raise MappingError(f"{given} and {folders[name]} share the folder name {name}: give each once")
            folders[name] = given
        if args.sta is not None and not any(Path(args.sta).resolve() == Path(g).resolve() for g in args.liberty):
            raise MappingError(f"--sta {args.sta} is not one of the LIBs: sta times the netlist mapped with it")
        kit_tt = Kit().liberty(KIT_CORNER)
        if not kit_tt.is_file():
            raise MappingError(f"no kit Liberty file {kit_tt}")
        kit = kit_storage(kit_tt)
        out.mkdir(parents=True, exist_ok=True)
    except (MappingError, KitError) as e:
        print(f"python -m cusp.check.mapping: error: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"python -m cusp.check.mapping: error: {out}: {e.strerror or e}", file=sys.stderr)
        return 2
    mappings = []
    timing = None
    for name, given in folders.items():
        m = map_library(Path(given), kit_tt, out / name, root, kit)
        print(line(m), flush=True)
        mappings.append(m)
        if args.sta is not None and Path(args.sta).resolve() == Path(given).resolve():
            timing = time_mapping(m, root)
            print(sta_line(timing), flush=True)
    bad = [str(m.liberty) for m in mappings if not m.passed] + ([f"sta with {timing.liberty}"]
                                                                 if timing is not None and not timing.passed else [])
    print(f"mapping check of {TOP}: {len(mappings)} librar{'ies' if len(mappings) != 1 else 'y'}"
          + (", sta on one" if timing is not None else "") + ": "
          + (f"FAIL at {', '.join(bad)}" if bad else "all pass"))
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    versions = {"yosys": tool_version(["yosys", "-V"])}
    if timing is not None:
        versions["sta"] = tool_version(["sta", "-version"])
    try:
        (out / "mapping.md").write_text(markdown(mappings, timing, kit_tt, versions, stamp))
    except OSError as e:
        print(f"python -m cusp.check.mapping: error: {out / 'mapping.md'}: {e.strerror or e}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
