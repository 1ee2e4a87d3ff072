"""OpenSTA times u_cg/GATE of tests/cases/sta/clock_gate.v from dlclkp_2's own setup_rising and hold_rising arcs and
names the endpoint a "clock gating-check end-point"; report_check_types -clock_gating_setup/-clock_gating_hold lists
only the gating checks sta infers on plain gates, so the report_checks to GATE are what is read here. sta prints
"library setup time" as its negative (it is subtracted from the clock edge) and "library hold time" as it is.

Pass rule: sta's library setup or hold time equals the written table looked up at the clock and data slews sta prints,
within 1 fs or within what sta's printed digits leave open, whichever is wider: half a last digit of the printed time
plus the most the lookup moves when each slew moves by half a last digit."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from cusp.errors import CuspError
from cusp.liberty.errors import LibertyError
from cusp.liberty.interp import lookup
from cusp.liberty.model import Library, Table
from cusp.liberty.parse import parse_file
from cusp.liberty.units import TIME, library_units

SCRIPT = "tests/sta/clock_gate.tcl"
CASES = ("tests/cases/sta/clock_gate.v", "tests/cases/sta/clock_gate.sdc")
CELL = "sky130_fd_sc_hd__dlclkp_2"
INSTANCE = "u_cg"
ENABLE, CLOCK = "GATE", "CLK"
TIMEOUT_S = 300          # one sta run
FS_NS = 1e-6             # 1 fs in ns
ANALYSES = {"setup": ("max", "setup_rising"), "hold": ("min", "hold_rising")}
EDGES = {"^": "rise", "v": "fall"}
AXES = {"related_pin_transition": "clock", "constrained_pin_transition": "data"}

_SECTION = re.compile(r"clock_gate (setup|hold): report_checks -to (\S+) -path_delay (max|min)")
_END = re.compile(r"clock_gate end: (\d+) checks")
_TROUBLE = re.compile(r"^\s*(warning|error)\b", re.I)
_HEADER = re.compile(r"\s+Cap\s+Slew\s+Delay\s+Time\s+Description")
_NUMBER = re.compile(r"\s*(-?\d+\.(\d+))?")
_PIN_POINT = re.compile(r" ([\^v]) (\S+) \(([\w]+)\)")
_TEXT_POINT = re.compile(r"   (clock \S+ \((?:rise|fall) edge\)|clock source latency|clock network delay \(\w+\)"
                         r"|clock reconvergence pessimism|clock uncertainty|library (?:setup|hold) time"
                         r"|data arrival time|data required time|slack \((?:MET|VIOLATED)\))")


class ClockGatingError(CuspError):
    """A missing tool or file, a library that cannot be checked, an sta run that failed, or sta output that cannot
    be read."""


@dataclass
class Check:
    analysis: str            # setup | hold
    startpoint: str
    endpoint: str            # sta's Endpoint line
    edge: str                # the data edge at GATE: rise | fall
    clock_edge: str          # the clock edge at CLK: rise | fall
    clock_slew: float        # ns, at u_cg/CLK
    data_slew: float         # ns, at u_cg/GATE
    library_time: float      # ns, the setup or hold time (setup: the printed line negated)
    arrival: float           # ns
    required: float          # ns
    slack: float             # ns
    met: bool
    decimals: int            # of every printed figure


@dataclass
class Verdict:
    check: Check
    timing_type: str
    table_kind: str
    table_time: float        # ns, the table at the printed slews
    allowed: float           # ns
    inside: bool             # both slews inside the table's grid

    @property
    def agrees(self) -> bool:
        return abs(self.check.library_time - self.table_time) <= self.allowed


# sta output

def _columns(header: str) -> list[int]:
    """The right edges of Cap, Slew, Delay and Time in report_checks' column header."""
    return [header.index(word) + len(word) for word in ("Cap", "Slew", "Delay", "Time")]


def _point(line: str, edges: list[int]):
    """(cap, slew, delay, time as (value, decimals) or None; edge; text) of one report_checks point line."""
    figures = []
    start = 0
    for end in edges:
        m = _NUMBER.fullmatch(line[start:end])
        if m is None or len(line) < end:
            return None
        figures.append(None if m.group(1) is None else (float(m.group(1)), len(m.group(2))))
        start = end
    rest = line[edges[-1]:]
    if (p := _PIN_POINT.fullmatch(rest)) is not None:
        return figures, EDGES[p.group(1)], p.group(2)
    if (t := _TEXT_POINT.fullmatch(rest)) is not None:
        return figures, None, t.group(1)
    return None


def _read_section(analysis: str, lines: list[tuple[int, str]], where: str) -> Check:
    """One report_checks path to u_cg/GATE."""
    head = {}
    points = []
    edges = None
    pin = f"{INSTANCE}/{ENABLE}"
    for n, line in lines:
        if not line.strip() or set(line) == {"-"}:
            continue
        if line == "No paths found.":
            raise ClockGatingError(f"{where} line {n}: no {analysis} check at {pin}: sta found no constrained path")
        if line.strip() == "(Path is unconstrained)":
            raise ClockGatingError(f"{where} line {n}: the {analysis} path to {pin} is unconstrained")
        if (m := re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", line)) is not None:
            if m.group(1) in head:
                raise ClockGatingError(f"{where} line {n}: a second {m.group(1)} line in the {analysis} section")
            head[m.group(1)] = m.group(2)
            continue
        if _HEADER.fullmatch(line):
            edges = _columns(line)
            continue
        p = _point(line, edges) if edges is not None else None
        if p is None:
            raise ClockGatingError(f"{where} line {n}: unparsed line {line!r}")
        points.append(p)
    for name in ("Startpoint", "Endpoint", "Path Type"):
        if name not in head:
            raise ClockGatingError(f"{where}: the {analysis} section has no {name} line")
    if head["Path Type"] != ANALYSES[analysis][0]:
        raise ClockGatingError(f"{where}: the {analysis} section's Path Type is {head['Path Type']}")
    if not head["Endpoint"].startswith(f"{INSTANCE} (") or "clock gating-check end-point" not in head["Endpoint"]:
        raise ClockGatingError(f"{where}: sta did not time {pin} as a clock gating check: "
                               f"Endpoint: {head['Endpoint']}")
    texts = [text for _, edge, text in points if edge is None]
    for want in ("data arrival time", "data required time", f"library {analysis} time"):
        if want not in texts:
            raise ClockGatingError(f"{where}: the {analysis} section has no '{want}' line")
    arrived = next(k for k, p in enumerate(points) if p[2] == "data arrival time")
    data_points = [p for p in points[:arrived] if p[2] == pin]
    clock_points = [p for p in points[arrived:] if p[2] == f"{INSTANCE}/{CLOCK}"]
    if len(data_points) != 1 or len(clock_points) != 1:
        raise ClockGatingError(f"{where}: the {analysis} section has {len(data_points)} {pin} data points and "
                               f"{len(clock_points)} {INSTANCE}/{CLOCK} clock points, not one each")

    def figure(p, column, what):
        f = p[0][column]
        if f is None:
            raise ClockGatingError(f"{where}: the {analysis} section prints no {what}")
        return f

    def text_row(text):
        return next(p for p in points if p[1] is None and p[2] == text)

    library = figure(text_row(f"library {analysis} time"), 2, f"library {analysis} time")
    slack_row = next((p for p in points if p[2].startswith("slack (")), None)
    if slack_row is None:
        raise ClockGatingError(f"{where}: the {analysis} section has no slack line")
    figures = [figure(data_points[0], 1, f"slew at {pin}"), figure(clock_points[0], 1, f"slew at {INSTANCE}/{CLOCK}"),
               library, figure(text_row("data arrival time"), 3, "data arrival time"),
               figure(text_row("data required time"), 3, "data required time"), figure(slack_row, 3, "slack")]
    decimals = {d for _, d in figures}
    if len(decimals) != 1:
        raise ClockGatingError(f"{where}: the {analysis} section prints its figures to {sorted(decimals)} decimals")
    return Check(analysis, head["Startpoint"], head["Endpoint"], data_points[0][1], clock_points[0][1],
                 clock_slew=figures[1][0], data_slew=figures[0][0],
                 library_time=-library[0] if analysis == "setup" else library[0],
                 arrival=figures[3][0], required=figures[4][0], slack=figures[5][0],
                 met=slack_row[2] == "slack (MET)", decimals=decimals.pop())


def read_output(text: str, where: str) -> tuple[dict[str, Check], list[str]]:
    """(checks by setup|hold, warning and error lines) of the output of tests/sta/clock_gate.tcl; a line that does
    not parse, a section missing or printed twice, a path that is not a clock gating check or no path at all, or a
    missing or wrong 'clock_gate end' line raises ClockGatingError."""
    sections: dict[str, list[tuple[int, str]]] = {}
    trouble = []
    current = None
    ended = None
    for n, line in enumerate(text.splitlines(), 1):
        if _TROUBLE.match(line):
            trouble.append(line.strip())
            continue
        if ended is not None:
            raise ClockGatingError(f"{where} line {n}: a line after 'clock_gate end': {line!r}")
        if (e := _END.fullmatch(line)) is not None:
            ended = int(e.group(1))
            continue
        if (s := _SECTION.fullmatch(line)) is not None:
            analysis, pin, min_max = s.groups()
            if pin != f"{INSTANCE}/{ENABLE}" or min_max != ANALYSES[analysis][0]:
                raise ClockGatingError(f"{where} line {n}: a {analysis} section of {pin} -path_delay {min_max}")
            if analysis in sections:
                raise ClockGatingError(f"{where} line {n}: a second {analysis} section")
            current = sections[analysis] = []
            continue
        if current is None:
            if line.strip():
                raise ClockGatingError(f"{where} line {n}: unparsed line {line!r}")
            continue
        current.append((n, line))
    if ended is None:
        said = f" after {trouble[0]!r}" if trouble else ""
        raise ClockGatingError(f"{where}: no 'clock_gate end' line: the script stopped early{said}")
    for analysis in ANALYSES:
        if analysis not in sections:
            raise ClockGatingError(f"{where}: no {analysis} section")
    if ended != len(sections):
        raise ClockGatingError(f"{where}: 'clock_gate end' says {ended} checks, {len(sections)} sections printed")
    return {a: _read_section(a, sections[a], where) for a in ANALYSES}, trouble


def run_sta(liberty: Path, root: Path) -> tuple[dict[str, Check], float]:
    """(checks, wall s) of tests/sta/clock_gate.tcl with one Liberty file; a missing sta or file, a time-out, a
    non-zero exit or any warning or error line raises ClockGatingError."""
    if shutil.which("sta") is None:
        raise ClockGatingError("sta (OpenSTA) is not on PATH")
    for name in (SCRIPT,) + CASES:
        if not (root / name).is_file():
            raise ClockGatingError(f"no file {root / name}")
    env = dict(os.environ, LIBERTY=str(liberty))
    start = time.perf_counter()
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(root / SCRIPT)], env=env,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ClockGatingError(f"sta with {liberty} did not finish within {TIMEOUT_S} s") from None
    wall = time.perf_counter() - start
    if done.returncode != 0:
        text = done.stdout + done.stderr
        last = next((ln.strip() for ln in reversed(text.splitlines()) if ln.strip()), "no output")
        raise ClockGatingError(f"sta with {liberty} exited with {done.returncode}: {last}")
    where = f"sta output with {liberty}"
    stderr = [ln.strip() for ln in done.stderr.splitlines() if ln.strip()]
    if stderr:
        raise ClockGatingError(f"{where}: sta wrote to its error stream: {stderr[0]}")
    checks, trouble = read_output(done.stdout, where)
    if trouble:
        raise ClockGatingError(f"{where}: {trouble[0]}" + (f" (and {len(trouble) - 1} more)" if len(trouble) > 1 else ""))
    return checks, wall


def sta_version() -> str:
    done = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60)
    return done.stdout.strip() or "unknown"


# library

def gate_tables(liberty: Path) -> tuple[Library, dict[tuple[str, str], Table]]:
    """(the library, (setup|hold, rise|fall) -> the rise_constraint or fall_constraint table of dlclkp_2 GATE's
    setup_rising or hold_rising group, related_pin CLK); a library without the cell, the pin, one group or one of
    its two tables, or whose time_unit is not 1ns, raises ClockGatingError."""
    if not Path(liberty).is_file():
        raise ClockGatingError(f"no Liberty file {liberty}")
    try:
        group = parse_file(liberty)
        lib = Library(group)
        unit = library_units(group)[TIME]
    except (LibertyError, OSError) as e:
        raise ClockGatingError(f"{liberty}: {e}") from None
    if unit.scale != Fraction(1, 10 ** 9):
        raise ClockGatingError(f"{liberty}: time_unit is {unit.text}; sta's report is read in ns")
    cells = [c for c in lib.cells() if c.name == CELL]
    if len(cells) != 1:
        raise ClockGatingError(f"{liberty} holds {len(cells)} cells {CELL}")
    try:
        pin = cells[0].pin(ENABLE)
    except LibertyError as e:
        raise ClockGatingError(f"{liberty}: {e}") from None
    tables = {}
    for analysis, (_, timing_type) in ANALYSES.items():
        groups = [t for t in pin.timings() if t.timing_type == timing_type and t.group.get("related_pin") is not None
                  and t.related_pin == CLOCK]
        if len(groups) != 1:
            raise ClockGatingError(f"{liberty}: {CELL} pin {ENABLE} has {len(groups)} {timing_type} timing groups "
                                   f"with related_pin {CLOCK}, not one")
        for edge in EDGES.values():
            kind = f"{edge}_constraint"
            found = groups[0].group.groups(kind)
            if len(found) != 1:
                raise ClockGatingError(f"{liberty}: the {timing_type} group of {CELL} pin {ENABLE} has {len(found)} "
                                       f"{kind} tables, not one")
            tables[analysis, edge] = Table(found[0], lib)
    return lib, tables


def table_at(table: Table, lib: Library, clock_slew: float, data_slew: float) -> tuple[float, bool]:
    """(the table's value at these slews in ns, both slews inside its grid) as sta looks a constraint table up:
    related_pin_transition is the clock slew, constrained_pin_transition the data slew, in the order the table's
    template names them."""
    where = f"{table.group.kind} at line {table.group.line}"
    try:
        indices = [table.index_1, table.index_2]
        template = None if table.template in (None, "scalar") else lib.table_template(table.group)
    except LibertyError as e:
        raise ClockGatingError(f"{where}: {e}") from None
    slews = {"clock": clock_slew, "data": data_slew}
    xs = []
    inside = True
    for n, index in enumerate(indices, 1):
        if index is None:
            break
        variable = template.get(f"variable_{n}") if template is not None else None
        axis = AXES.get(variable.as_str()) if variable is not None else None
        if axis is None:
            raise ClockGatingError(f"{where}: index_{n} is not related_pin_transition or constrained_pin_transition")
        xs.append(slews[axis])
        inside = inside and index[0] <= slews[axis] <= index[-1]
    try:
        return lookup(table, xs[0] if xs else 0.0, xs[1] if len(xs) > 1 else None), inside
    except LibertyError as e:
        raise ClockGatingError(f"{where}: {e}") from None


def judge(check: Check, lib: Library, tables) -> Verdict:
    if check.clock_edge != "rise":
        raise ClockGatingError(f"the {check.analysis} check's clock edge at {INSTANCE}/{CLOCK} is {check.clock_edge}; "
                               f"the {ANALYSES[check.analysis][1]} table is of the rising edge")
    table = tables[check.analysis, check.edge]
    value, inside = table_at(table, lib, check.clock_slew, check.data_slew)
    half = 0.5 * 10.0 ** -check.decimals
    spread = max(abs(table_at(table, lib, check.clock_slew + dc, check.data_slew + dd)[0] - value)
                 for dc in (-half, half) for dd in (-half, half))
    return Verdict(check, ANALYSES[check.analysis][1], f"{check.edge}_constraint", value,
                   max(FS_NS, half + spread), inside)


# report

def line(v: Verdict) -> str:
    c = v.check
    d = c.decimals
    grid = "inside the grid" if v.inside else "outside the grid: extrapolated"
    return (f"{c.analysis} {INSTANCE}/{ENABLE} data {c.edge}, {INSTANCE}/{CLOCK} {c.clock_edge}: "
            f"library {c.analysis} time {c.library_time:.{d}f} ns (sta), {v.table_time:.{d + 3}f} ns "
            f"({v.timing_type} {v.table_kind} at clock slew {c.clock_slew:.{d}f} ns, data slew {c.data_slew:.{d}f} ns, "
            f"{grid}); {abs(c.library_time - v.table_time) * 1e6:.3f} fs apart, {v.allowed * 1e6:.3f} fs allowed: "
            f"{'agree' if v.agrees else 'FAIL'}; "
            f"arrival {c.arrival:.{d}f} ns, required {c.required:.{d}f} ns, slack {c.slack:.{d}f} ns "
            f"({'MET' if c.met else 'VIOLATED'})")


def markdown(liberty: Path, verdicts: list[Verdict], version: str, wall: float, stamp: str) -> str:
    run = (f"Run: `LIBERTY={liberty} sta -no_init -no_splash -exit {SCRIPT}` (OpenSTA {version}), {stamp}, "
           f"{wall:.2f} s wall; table lookup by cusp.liberty.interp. Generated by `python -m cusp.check.clock_gating`.")
    rows = ["| check | data edge at GATE | clock slew (ns) | data slew (ns) | library time, sta (ns) | table | "
            "table at the slews (ns) | difference (fs) | allowed (fs) | arrival (ns) | required (ns) | slack (ns) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        c, d = v.check, v.check.decimals
        rows.append(f"| {c.analysis} | {c.edge} | {c.clock_slew:.{d}f} | {c.data_slew:.{d}f} | {c.library_time:.{d}f} "
                    f"| {v.timing_type} {v.table_kind} | {v.table_time:.{d + 3}f} "
                    f"| {abs(c.library_time - v.table_time) * 1e6:.3f} | {v.allowed * 1e6:.3f} | {c.arrival:.{d}f} "
                    f"| {c.required:.{d}f} | {c.slack:.{d}f} |")
    verdict = ("both checks agree with the tables" if all(v.agrees for v in verdicts)
               else "FAIL: " + ", ".join(v.check.analysis for v in verdicts if not v.agrees) + " differs")
    return "\n".join([f"# Clock-gating check of {CELL} at {INSTANCE}/{ENABLE}", "", run, "",
                      f"Design tests/cases/sta/clock_gate.v with tests/cases/sta/clock_gate.sdc. Endpoint, as sta "
                      f"names it: {verdicts[0].check.endpoint}.", ""] + rows + ["", f"Verdict: {verdict}.", ""])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cusp.check.clock_gating",
                                 description="OpenSTA's clock-gating check at dlclkp_2's GATE, setup and hold, against "
                                             "the library's setup_rising and hold_rising tables")
    ap.add_argument("liberty", metavar="LIB", help="Liberty file holding sky130_fd_sc_hd__dlclkp_2 and dfxtp_4")
    ap.add_argument("--report", metavar="FILE.md", help="write a short Markdown report")
    ap.add_argument("--root", default=".", help="project root that tests/sta and tests/cases/sta are under")
    args = ap.parse_args(argv)
    liberty = Path(args.liberty)
    try:
        lib, tables = gate_tables(liberty)
        checks, wall = run_sta(liberty, Path(args.root))
        verdicts = [judge(checks[a], lib, tables) for a in ANALYSES]
        version = sta_version() if args.report else ""
    except ClockGatingError as e:
        print(f"python -m cusp.check.clock_gating: error: {e}", file=sys.stderr)
        return 2
    for v in verdicts:
        print(line(v))
    bad = [v.check.analysis for v in verdicts if not v.agrees]
    print(f"clock gating check {INSTANCE}/{ENABLE} ({CELL}) with {liberty}: {wall:.2f} s wall; "
          + (f"FAIL at {', '.join(bad)}" if bad else "setup and hold agree with the tables"))
    if args.report:
        stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        try:
            Path(args.report).write_text(markdown(liberty, verdicts, version, wall, stamp))
        except OSError as e:
            print(f"python -m cusp.check.clock_gating: error: report {args.report}: {e.strerror or e}", file=sys.stderr)
            return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
