"""Equal in every printed digit (1 fs) is the pass rule: the copy is meant to hold the shipped file's own value
texts. The endpoints are counted from the netlist, never from sta's output: the checked pins of each sequential
instance (CHECKED) and every output port (the SDC sets output delays on all of them)."""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from cusp.errors import CornerError, CuspError, KitError
from cusp.spice.corner import parse_corner
from cusp.spice.kit import Kit

LIBRARY = "sky130_fd_sc_hd"
SCRIPT = "tests/sta/arrivals.tcl"
NETLIST = "tests/cases/sta/arrivals.v"
TIMEOUT_S = 300        # one sta run
ANALYSES = ("setup", "hold")
FIGURES = ("arrival", "required", "slack")

# pins of each cell kind that carry a setup_*, hold_*, recovery_* or removal_* timing group (the kit's Liberty)
CHECKED = {
    "dfxtp_4": ("D",),
    "dfrtp_1": ("D", "RESET_B"),
    "sdfxtp_2": ("D", "SCD", "SCE"),
    "edfxtp_1": ("D", "DE"),
    "dlxtn_1": ("D",),
    "dlclkp_2": ("GATE",),
}
COMBINATIONAL = ("clkbuf_4", "nand2_1", "xor2_1", "inv_1", "and2_1", "buf_2", "nor2_1")

_ENDPOINT = re.compile(r"endpoint (\S+) (setup|hold) ([a-z_]+) (rise|fall) arrival (-?\d+\.\d{6}) ns "
                       r"required (-?\d+\.\d{6}) ns slack (-?\d+\.\d{6}) ns")
_END = re.compile(r"arrivals end: (\d+) lines")
_TROUBLE = re.compile(r"^\s*(warning|error)\b", re.I)


class ArrivalsError(CuspError):
    """A missing tool or file, an sta run that failed, or a netlist or sta output that cannot be read."""


@dataclass
class Run:
    liberty: Path
    rows: dict[tuple[str, str], dict[str, str]]       # (pin, setup|hold) -> check, edge, arrival, required, slack
    trouble: list[str]                                 # warning and error lines, as printed
    wall_s: float
    cpu_s: float


@dataclass
class Corner:
    name: str
    endpoints: list[str]
    shipped: Run
    copy: Run
    differences: list[str] = field(default_factory=list)
    shared_trouble: list[str] = field(default_factory=list)


# design

_MODULE = re.compile(r"module\s+(\w+)\s*\(([^)]*)\)\s*;")
_PORTS = re.compile(r"(input|output|wire)\s+([\w\s,]+);")
_INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;")
_CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*")


def read_design(path) -> tuple[list[str], list[tuple[str, str, dict[str, str]]]]:
    """(output ports, instances as (cell, name, pin -> net)) of a structural Verilog netlist of one module;
    any statement this reader does not know raises ArrivalsError."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ArrivalsError(f"design {path}: {e.strerror or e}") from None
    text = re.sub(r"//[^\n]*", "", text)
    m = _MODULE.search(text)
    end = text.find("endmodule")
    if m is None or end < m.end() or text[:m.start()].strip() or text[end + len("endmodule"):].strip():
        raise ArrivalsError(f"design {path}: not one module ... endmodule")
    outputs: list[str] = []
    instances = []
    for statement in text[m.end():end].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        statement += ";"
        if (p := _PORTS.fullmatch(statement)) is not None:
            if p.group(1) == "output":
                outputs += [s.strip() for s in p.group(2).split(",")]
            continue
        i = _INSTANCE.fullmatch(statement)
        if i is None:
            raise ArrivalsError(f"design {path}: unread statement {' '.join(statement.split())!r}")
        pins = {}
        for part in i.group(3).split(","):
            c = _CONNECTION.fullmatch(part)
            if c is None:
                raise ArrivalsError(f"design {path}: instance {i.group(2)}: unread connection {part.strip()!r}")
            pins[c.group(1)] = c.group(2)
        instances.append((i.group(1), i.group(2), pins))
    if not outputs or not instances:
        raise ArrivalsError(f"design {path}: no output port or no instance")
    return outputs, instances


def design_endpoints(outputs, instances) -> list[str]:
    """Every timing endpoint of the design: INSTANCE/PIN of each checked pin, then each output port."""
    points = []
    for cell, name, pins in instances:
        short = cell.removeprefix(f"{LIBRARY}__")
        if short in CHECKED:
            for pin in CHECKED[short]:
                if pin not in pins:
                    raise ArrivalsError(f"design: {name} ({cell}) leaves its checked pin {pin} unconnected")
                points.append(f"{name}/{pin}")
        elif short not in COMBINATIONAL:
            raise ArrivalsError(f"design: {name} is a {cell}, whose checked pins this check does not know")
    return points + list(outputs)


# sta

def read_output(text: str, where: str) -> tuple[dict[tuple[str, str], dict[str, str]], list[str]]:
    """(rows by (pin, setup|hold), warning and error lines) of the output of tests/sta/arrivals.tcl; a line that
    does not parse, a pin printed twice for one analysis, or a missing or wrong 'arrivals end' line raises
    ArrivalsError."""
    rows: dict[tuple[str, str], dict[str, str]] = {}
    trouble = []
    ended = None
    for n, line in enumerate(text.splitlines(), 1):
        if _TROUBLE.match(line):
            trouble.append(line.strip())
            continue
        if ended is not None:
            raise ArrivalsError(f"{where} line {n}: a line after 'arrivals end': {line!r}")
        if (e := _END.fullmatch(line)) is not None:
            ended = int(e.group(1))
            continue
        m = _ENDPOINT.fullmatch(line)
        if m is None:
            raise ArrivalsError(f"{where} line {n}: unparsed line {line!r}")
        pin, analysis, check, edge, arrival, required, slack = m.groups()
        if (pin, analysis) in rows:
            raise ArrivalsError(f"{where} line {n}: {pin} {analysis} printed twice")
        rows[pin, analysis] = {"check": check, "edge": edge, "arrival": arrival, "required": required,
                               "slack": slack}
    if ended is None:
        said = f" after {trouble[0]!r}" if trouble else ""
        raise ArrivalsError(f"{where}: no 'arrivals end' line: the script stopped early{said}")
    if ended != len(rows):
        raise ArrivalsError(f"{where}: 'arrivals end' says {ended} lines, {len(rows)} endpoint lines printed")
    return rows, trouble


def run_sta(liberty: Path, root: Path) -> Run:
    """tests/sta/arrivals.tcl with one Liberty file; a missing sta, a time-out or a non-zero exit raises
    ArrivalsError."""
    if shutil.which("sta") is None:
        raise ArrivalsError("sta (OpenSTA) is not on PATH")
    script = root / SCRIPT
    if not script.is_file():
        raise ArrivalsError(f"no sta script {script}")
    env = dict(os.environ, LIBERTY=str(liberty))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=env,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ArrivalsError(f"sta with {liberty} did not finish within {TIMEOUT_S} s") from None
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        last = next((ln.strip() for ln in reversed(text.splitlines()) if ln.strip()), "no output")
        raise ArrivalsError(f"sta with {liberty} exited with {done.returncode}: {last}")
    rows, trouble = read_output(done.stdout, f"sta output with {liberty}")
    trouble += [ln.strip() for ln in done.stderr.splitlines() if ln.strip()]
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(Path(liberty), rows, trouble, wall, cpu)


# comparison

def count_problems(rows, endpoints: list[str], side: str) -> list[str]:
    """What one side's rows lack or add against the design's endpoints, setup and hold each."""
    want = {(pin, a) for pin in endpoints for a in ANALYSES}
    out = []
    printed = {pin for pin, _ in rows}
    if len(printed) != len(endpoints):
        out.append(f"{side}: {len(printed)} endpoints printed, the design has {len(endpoints)}")
    out += [f"{side}: {pin} {a} not printed (the design has it)" for pin, a in sorted(want - set(rows))]
    out += [f"{side}: {pin} {a} printed, not an endpoint of the design" for pin, a in sorted(set(rows) - want)]
    return out


def compare(a, b, names=("shipped", "copy")) -> list[str]:
    """Differences of two sides' rows: an endpoint on one side only, or any printed field unequal."""
    out = []
    for key in sorted(set(a) | set(b)):
        pin, analysis = key
        if key not in b:
            out.append(f"{pin} {analysis}: printed with the {names[0]}, not with the {names[1]}")
        elif key not in a:
            out.append(f"{pin} {analysis}: printed with the {names[1]}, not with the {names[0]}")
        else:
            for f in ("check", "edge") + FIGURES:
                if a[key][f] != b[key][f]:
                    unit = " ns" if f in FIGURES else ""
                    out.append(f"{pin} {analysis} {f}: {names[0]} {a[key][f]}{unit}, {names[1]} {b[key][f]}{unit}")
    return out


def worst(rows, analysis: str) -> tuple[float, str]:
    """(least slack in ns, its endpoint) of one analysis; ties go to the first pin by name."""
    slacks = sorted((float(r["slack"]), pin) for (pin, a), r in rows.items() if a == analysis)
    if not slacks:
        raise ArrivalsError(f"no {analysis} endpoint to take a worst slack of")
    return slacks[0]


def trouble_problems(shipped: Run, copy: Run) -> tuple[list[str], list[str]]:
    """(failures: warning or error lines one file gives and the other does not, lines both give alike)."""
    a, b = Counter(shipped.trouble), Counter(copy.trouble)
    shared = list((a & b).elements())
    out = [f"sta with the shipped file only: {ln}" for ln in (a - b).elements()]
    out += [f"sta with the copy only: {ln}" for ln in (b - a).elements()]
    return out, shared


def check_corner(corner: str, shipped_dir: Path, copy_dir: Path, root: Path, endpoints: list[str]) -> Corner:
    files = []
    for side, folder in (("shipped", shipped_dir), ("copy", copy_dir)):
        path = Path(folder) / f"{LIBRARY}__{corner}.lib"
        if not path.is_file():
            raise ArrivalsError(f"{corner}: no {side} Liberty file {path}")
        files.append(path)
    if files[0].resolve() == files[1].resolve():
        raise ArrivalsError(f"{corner}: the shipped file and the copy are one file, {files[0]}")
    shipped, copy = (run_sta(f, root) for f in files)
    c = Corner(corner, endpoints, shipped, copy)
    bad, c.shared_trouble = trouble_problems(shipped, copy)
    c.differences = (bad + count_problems(shipped.rows, endpoints, "shipped")
                     + count_problems(copy.rows, endpoints, "copy") + compare(shipped.rows, copy.rows))
    return c


def summary(c: Corner) -> list[str]:
    lines = [f"{c.name}: shipped {c.shipped.liberty}, copy {c.copy.liberty}"]
    for side, run in (("shipped", c.shipped), ("copy", c.copy)):
        lines.append(f"  sta with the {side} file: {run.wall_s:.2f} s wall, {run.cpu_s:.2f} s CPU")
    lines += [f"  warning or error line both files give: {ln}" for ln in c.shared_trouble]
    for side, run in (("shipped", c.shipped), ("copy", c.copy)):
        parts = []
        for a in ANALYSES:
            if any(k[1] == a for k in run.rows):
                s, pin = worst(run.rows, a)
                parts.append(f"worst {a} slack {s:.6f} ns ({pin})")
        lines.append(f"  {side}: {len({p for p, _ in run.rows})} endpoints, " + ", ".join(parts or ["no endpoint"]))
        if not c.differences:
            break
    lines += [f"  FAIL {d}" for d in c.differences]
    if not c.differences:
        lines.append(f"  {len(c.endpoints)} endpoints compared, setup and hold: arrival, required and slack "
                     "equal in every printed digit")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cusp.check.arrivals",
                                 description="OpenSTA arrivals with each shipped corner and its copy, compared")
    ap.add_argument("--shipped", help="folder of the shipped Liberty files (default: the kit's, under $PDK_ROOT)")
    ap.add_argument("--copy", required=True, help="folder of the copies (same file names)")
    ap.add_argument("--corner", action="append", required=True, help="corner name, e.g. tt_025C_1v80 (repeat)")
    ap.add_argument("--root", default=".", help="project root that tests/sta and tests/cases/sta are under")
    args = ap.parse_args(argv)
    root = Path(args.root)
    try:
        for corner in args.corner:
            parse_corner(corner)
        shipped_dir = Path(args.shipped) if args.shipped else Kit(library=LIBRARY).liberty(args.corner[0]).parent
        endpoints = design_endpoints(*read_design(root / NETLIST))
        results = []
        for corner in args.corner:
            results.append(check_corner(corner, shipped_dir, Path(args.copy), root, endpoints))
    except (ArrivalsError, CornerError, KitError) as e:
        print(f"python -m cusp.check.arrivals: error: {e}", file=sys.stderr)
        return 2
    for c in results:
        print("\n".join(summary(c)))
    bad = [c.name for c in results if c.differences]
    wall = sum(c.shipped.wall_s + c.copy.wall_s for c in results)
    cpu = sum(c.shipped.cpu_s + c.copy.cpu_s for c in results)
    print(f"arrivals: {len(results)} corner{'s' * (len(results) != 1)}, {2 * len(results)} sta runs, {wall:.2f} s wall, {cpu:.2f} s CPU; "
          + (f"FAIL at {', '.join(bad)}" if bad else "every corner equal"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
