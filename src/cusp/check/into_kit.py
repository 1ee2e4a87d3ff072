"""The written libraries merged into the kit's shipped Liberty file, as a library engineer does it: the shipped file
less the cells a written library holds (cusp subset -x), merged with that library (cusp merge, the shipped part
first). The shipped file is parsed once; every subset and merge is cusp.liberty.ops's own.

The written cells are compared as cell groups and the templates they use, sorted by kind and name, the written side
converted into the merged file's units (the conversion the merge makes; none when the units agree), on exact
decimals. The library headers are not compared: the merged file carries the shipped header, and the merge refuses a
header difference that would change what a cell means. A library default the merge had to write onto a written cell
or pin shows here as a difference. The kit's cells are compared with the header, as `subset -x` of the merged file
against `subset -x` of the shipped file, the same exclusion list both sides.

OpenSTA runs one at a time in a worker thread while this process merges and compares, so that each run's CPU-s
(the children's rusage across that run) is its own.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from decimal import Decimal
from pathlib import Path

from cusp.check import arrivals as A
from cusp.check.roundtrip import write_report
from cusp.errors import CornerError, KitError
from cusp.liberty.compare import Comparison, compare
from cusp.liberty.errors import LibertyError
from cusp.liberty.model import Group, is_template
from cusp.liberty.ops import merge, subset
from cusp.liberty.parse import parse_file
from cusp.liberty.units import convert, library_units
from cusp.liberty.write import write_file
from cusp.spice.corner import parse_corner
from cusp.spice.kit import Kit

PROG = "python -m cusp.check.into_kit"
READ_SCRIPT = "tests/sta/read_liberty.tcl"
SHOWN = 5              # differences printed and reported a failed check

_LIBERTY = re.compile(r"liberty (\S+) cells (\d+)")
_READ_END = re.compile(r"read end: (\d+) libraries")


class InputError(Exception):
    """Bad input: a missing or unreadable file, a missing tool, a bad argument (exit 2)."""


@dataclass
class Check:
    subject: str           # a written library's label, or "arrivals"
    name: str
    passed: bool
    text: str
    differences: list[str] = field(default_factory=list)

    def lines(self) -> list[str]:
        out = [f"{self.subject}: {self.name}: {'PASS' if self.passed else 'FAIL'} {self.text}"]
        out += [f"    {d}" for d in self.differences[:SHOWN]]
        if len(self.differences) > SHOWN:
            out.append(f"    and {len(self.differences) - SHOWN} more")
        return out


@dataclass
class StaRead:
    libraries: dict[str, int]      # library name -> cells sta holds
    trouble: list[str]
    wall_s: float
    cpu_s: float


def cell_names(lib: Group) -> list[str]:
    return [g.name for g in lib.groups("cell")]


def _n(count: int, word: str) -> str:
    if count == 1:
        return f"{count} {word}"
    return f"{count} {word[:-1]}ies" if word.endswith("ry") else f"{count} {word}s"


# merge and compare

def rest_check(label: str, shipped: Group, names: list[str]) -> tuple[Group | None, Check]:
    """The shipped library less `names` (subset with exclude)."""
    try:
        rest = subset(shipped, names, exclude=True)
    except LibertyError as e:
        return None, Check(label, "rest", False, f"the shipped file less the written cells: refused: {e}")
    kept, want = len(rest.groups("cell")), len(shipped.groups("cell")) - len(names)
    text = f"the shipped file less the {_n(len(names), 'written cell')} holds {kept} cells"
    if kept != want:
        return rest, Check(label, "rest", False, f"{text}, not {want}")
    return rest, Check(label, "rest", True, text)


def merge_check(label: str, rest: Group, rest_name: str, written: Group,
                written_name: str) -> tuple[Group | None, Check]:
    """merge([rest, written]) as `cusp merge REST OURS` does it; a refusal fails, naming what it names."""
    try:
        merged = merge([rest, written], [rest_name, written_name])
    except LibertyError as e:
        return None, Check(label, "merge", False, f"refused: {e}")
    return merged, Check(label, "merge", True, "no refusal")


def count_check(label: str, merged: Group, expected: int) -> Check:
    """The merged library holds `expected` cells (the shipped file's count), each name once."""
    names = cell_names(merged)
    twice = sorted(n for n, k in Counter(names).items() if k > 1)
    if len(names) != expected or twice:
        extra = f"; named twice: {', '.join(twice)}" if twice else ""
        return Check(label, "count", False, f"{len(names)} cells, the shipped file's count is {expected}{extra}")
    return Check(label, "count", True, f"{len(names)} cells, the shipped file's count")


def cells_and_templates(lib: Group, names: list[str]) -> Group:
    """The cell groups `names` and the templates they use (subset -c of the library without its other header
    groups, which may name templates of their own), sorted by kind and name, under a bare library group."""
    bare = Group(lib.kind, list(lib.args), [it for it in lib.items if not isinstance(it, Group)
                                            or it.kind == "cell" or is_template(it)], lib.line)
    part = subset(bare, names)
    return Group("library", [], sorted(part.groups(), key=lambda g: (g.kind, g.name or "")))


def _compared(label: str, name: str, c: Comparison, what: str) -> Check:
    if c.numbers <= 0:
        return Check(label, name, False, f"{what}: no number compared, nothing was checked")
    figures = f"{c.groups} groups, {c.attributes} attributes, {c.numbers} numbers compared on exact decimals"
    if not c.equal:
        return Check(label, name, False, f"{what}: {_n(c.total, 'difference')}; {figures}", list(c.differences))
    return Check(label, name, True, f"{what}: equal; {figures}")


def written_check(label: str, merged: Group, written: Group, names: list[str]) -> Check:
    """The written cells and their templates in the merged library equal the written library's, the written side
    in the merged file's units."""
    try:
        units = {d: u.text for d, u in library_units(merged).items() if u is not None}
        a = cells_and_templates(merged, names)
        b = cells_and_templates(convert(written, units), names)
    except LibertyError as e:
        return Check(label, "written cells", False, f"not compared: {e}")
    ncells = len(a.groups("cell"))
    what = f"{_n(ncells, 'cell')} and the {_n(len(a.items) - ncells, 'template')} they use, merged against written"
    return _compared(label, "written cells", compare(a, b, limit=SHOWN), what)


def kit_check(label: str, merged: Group, shipped: Group, names: list[str]) -> Check:
    """subset -x of the merged library equals subset -x of the shipped one, header included."""
    try:
        a = subset(merged, names, exclude=True)
        b = subset(shipped, names, exclude=True)
    except LibertyError as e:
        return Check(label, "kit cells", False, f"not compared: {e}")
    what = f"{_n(len(b.groups('cell')), 'kit cell')} with the header, merged against shipped"
    return _compared(label, "kit cells", compare(a, b, limit=SHOWN), what)


# sta

def read_read_output(text: str, where: str) -> tuple[dict[str, int], list[str]]:
    """(cells by library name, warning and error lines) of the output of tests/sta/read_liberty.tcl; a line that
    does not parse, or a missing or wrong 'read end' line, raises ArrivalsError."""
    libraries: dict[str, int] = {}
    trouble = []
    ended = None
    for n, line in enumerate(text.splitlines(), 1):
        if A._TROUBLE.match(line):
            trouble.append(line.strip())
            continue
        if ended is not None:
            raise A.ArrivalsError(f"{where} line {n}: a line after 'read end': {line!r}")
        if (e := _READ_END.fullmatch(line)) is not None:
            ended = int(e.group(1))
            continue
        m = _LIBERTY.fullmatch(line)
        if m is None or m.group(1) in libraries:
            raise A.ArrivalsError(f"{where} line {n}: unparsed line {line!r}")
        libraries[m.group(1)] = int(m.group(2))
    if ended is None:
        said = f" after {trouble[0]!r}" if trouble else ""
        raise A.ArrivalsError(f"{where}: no 'read end' line: the script stopped early{said}")
    if ended != len(libraries):
        raise A.ArrivalsError(f"{where}: 'read end' says {ended} libraries, {len(libraries)} printed")
    return libraries, trouble


def run_read(liberty: Path, root: Path) -> StaRead:
    """tests/sta/read_liberty.tcl with one Liberty file; a time-out, a non-zero exit or output that does not
    parse raises ArrivalsError."""
    env = dict(os.environ, LIBERTY=str(liberty))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(root / READ_SCRIPT)], env=env,
                              capture_output=True, text=True, timeout=A.TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise A.ArrivalsError(f"sta reading {liberty} did not finish within {A.TIMEOUT_S} s") from None
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        last = next((ln.strip() for ln in reversed(text.splitlines()) if ln.strip()), "no output")
        raise A.ArrivalsError(f"sta reading {liberty} exited with {done.returncode}: {last}")
    libraries, trouble = read_read_output(done.stdout, f"sta output reading {liberty}")
    trouble += [ln.strip() for ln in done.stderr.splitlines() if ln.strip()]
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return StaRead(libraries, trouble, wall, cpu)


def sta_read_check(label: str, read, expected: int) -> Check:
    """`read`: a StaRead, or the ArrivalsError its run raised."""
    if isinstance(read, Exception):
        return Check(label, "sta read", False, str(read))
    problems = [f"warning or error line: {ln}" for ln in read.trouble]
    if len(read.libraries) != 1:
        problems.append(f"sta holds {_n(len(read.libraries), 'library')}, not 1")
    problems += [f"library {name}: {cells} cells, not {expected}"
                 for name, cells in read.libraries.items() if cells != expected]
    shown = ", ".join(f"library {name}, {cells} cells" for name, cells in read.libraries.items()) or "no library"
    figures = f"{read.wall_s:.2f} s wall, {read.cpu_s:.2f} CPU-s"
    if problems:
        return Check(label, "sta read", False, f"{shown}; {figures}", problems)
    return Check(label, "sta read", True, f"{shown}, no warning or error line; {figures}")


# arrivals

def difference(a: str | None, b: str | None) -> Decimal | None:
    """b - a of two printed figures (ns), exact; None when either side lacks it."""
    if a is None or b is None:
        return None
    return Decimal(b) - Decimal(a)


def arrival_table(shipped_rows, merged_rows, endpoints: list[str]) -> list[dict]:
    """One row an endpoint and analysis, the design's endpoints in order then any other printed pin: both sides'
    check, edge and figures (None where a side did not print it) and merged minus shipped of each figure."""
    keys = [(pin, a) for pin in endpoints for a in A.ANALYSES]
    keys += sorted((set(shipped_rows) | set(merged_rows)) - set(keys))
    table = []
    for key in keys:
        s, m = shipped_rows.get(key), merged_rows.get(key)
        row = {"pin": key[0], "analysis": key[1], "shipped": s, "merged": m}
        for f in A.FIGURES:
            row[f] = difference(s and s[f], m and m[f])
        table.append(row)
    return table


def arrival_problems(shipped: A.Run, merged: A.Run, endpoints: list[str]) -> list[str]:
    """Warning or error lines of either run, and every endpoint of the design not printed (unconstrained or not
    timed) or printed but not in the design, each side."""
    out = [f"sta with the shipped file: {ln}" for ln in shipped.trouble]
    out += [f"sta with the merged file: {ln}" for ln in merged.trouble]
    return (out + A.count_problems(shipped.rows, endpoints, "shipped")
            + A.count_problems(merged.rows, endpoints, "merged"))


def arrivals_check(label: str, shipped, merged, endpoints: list[str]) -> tuple[Check, list[dict]]:
    """`shipped`, `merged`: an arrivals.Run, the ArrivalsError its run raised, or None for a run that could not
    start (no merged file)."""
    problems = []
    for side, run in (("shipped file", shipped), (f"merged file of {label}", merged)):
        if run is None:
            problems.append(f"sta with the {side}: not run, no merged file (its checks failed above)")
        elif isinstance(run, Exception):
            problems.append(str(run))
    if problems:
        return Check("arrivals", f"shipped against {label}", False, "not compared", problems), []
    table = arrival_table(shipped.rows, merged.rows, endpoints)
    problems = arrival_problems(shipped, merged, endpoints)
    moved = [r for r in table if r["slack"] is not None]
    biggest = max(moved, key=lambda r: abs(r["slack"]), default=None)          # ties: the first in table order
    figures = (f"sta {shipped.wall_s:.2f} + {merged.wall_s:.2f} s wall, {shipped.cpu_s:.2f} + {merged.cpu_s:.2f} "
               "CPU-s (shipped + merged)")
    text = f"{_n(len(endpoints), 'endpoint')} of the design, setup and hold"
    if biggest is not None:
        text += (f"; largest slack difference {biggest['slack']:+.6f} ns at {biggest['pin']} {biggest['analysis']} "
                 "(merged minus shipped)")
    if problems:
        return Check("arrivals", f"shipped against {label}", False, f"{text}; {figures}", problems), table
    return Check("arrivals", f"shipped against {label}", True,
                 f"{text}, every one timed both ways, no warning or error line; {figures}"), table


# report

def _fig(x, fmt: str = ".6f") -> str:
    return "-" if x is None else format(x, fmt)


def _side(row: dict, side: str, f: str) -> str:
    return "-" if row[side] is None else row[side][f]


def _both(row: dict, f: str) -> str:
    a, b = _side(row, "shipped", f), _side(row, "merged", f)
    return a if a == b else f"{a} / {b}"


def _cell(text: str) -> str:
    return text.replace("|", "\\|")


def markdown(run: dict, checks: list[Check], table: list[dict], steps: list[tuple[str, float, float | None]]) -> str:
    lines = ["# The written libraries in the kit's tt file", "",
             f"Run: `{run['command']}` on {run['started']}, commit {run['commit']}; shipped file {run['shipped']} "
             f"({run['kit_cells']} cells); OpenSTA {run['sta']}; {run['cores']} cores usable by this run. Every "
             "figure below is this run's.", "",
             "For each written library: the shipped file less the cells it holds (`cusp.liberty.ops.subset` with "
             "`exclude`, as `cusp subset -x`), merged with it (`cusp.liberty.ops.merge`, the shipped part first, "
             "as `cusp merge REST.lib OURS.lib`), written to the output folder and read by OpenSTA "
             f"(`{READ_SCRIPT}`). *written cells*: the written cell groups and the templates they use, merged "
             "against written (the written side in the merged file's units), on exact decimals; the headers are "
             "not compared. *kit cells*: `subset -x` of the merged file against `subset -x` of the shipped file, "
             "header included, on exact decimals.", "",
             "## Checks", "",
             "| written library | check | verdict | what |", "|---|---|---|---|"]
    for c in checks:
        what = c.text + "".join(f"; {d}" for d in c.differences[:SHOWN])
        if len(c.differences) > SHOWN:
            what += f"; and {len(c.differences) - SHOWN} more"
        lines.append(f"| {c.subject} | {c.name} | {'pass' if c.passed else 'FAIL'} | {_cell(what)} |")
    lines += ["", f"## Arrivals, the shipped file alone and the merged file of {run['arrivals']}", "",
              f"`LIBERTY=FILE sta -no_init -no_splash -exit {A.SCRIPT}` ({A.NETLIST}, constraints "
              "tests/cases/sta/arrivals.sdc), once with each file; sta's own figures in ns as it prints them, "
              "setup on max paths, hold on min paths; Δ is merged minus shipped. Check and edge show "
              "shipped / merged where they differ; - where a side printed nothing.", ""]
    if table:
        lines += ["| endpoint | analysis | check | edge | arrival shipped (ns) | arrival merged (ns) | Δ arrival (ns) "
                  "| required shipped (ns) | required merged (ns) | Δ required (ns) | slack shipped (ns) "
                  "| slack merged (ns) | Δ slack (ns) |",
                  "|---|---|---|---|" + "---:|" * 9]
        for r in table:
            figs = []
            for f in A.FIGURES:
                figs += [_side(r, "shipped", f), _side(r, "merged", f), _fig(r[f], "+.6f")]
            lines.append(f"| {r['pin']} | {r['analysis']} | {_both(r, 'check')} | {_both(r, 'edge')} | "
                         + " | ".join(figs) + " |")
    else:
        lines.append("Not compared: see the arrivals check above.")
    lines += ["", "## Time", "",
              "CPU-s (user + system) and wall s of each step of this process, and of each OpenSTA run (the "
              "children's rusage across it). The OpenSTA runs go one at a time in a worker thread beside this "
              "process's steps: the shipped file's arrivals from the start, each merged file's as soon as it is "
              "written.", "",
              "| step | CPU-s | wall (s) |", "|---|---:|---:|"]
    lines += [f"| {_cell(name)} | {cpu:.2f} | {_fig(wall, '.2f')} |" for name, cpu, wall in steps]
    failed = [c for c in checks if not c.passed]
    lines += ["", f"Total: {_n(len(checks), 'check')}, {len(failed)} failed; {run['own_cpu_s']:.2f} CPU-s in this "
                  f"process from the parse of the shipped file on, {run['sta_cpu_s']:.2f} CPU-s in "
                  f"{_n(run['sta_runs'], 'OpenSTA run')}, "
                  f"{run['wall_s']:.2f} s wall; exit status {1 if failed else 0}."]
    return "\n".join(lines) + "\n"


def _commit(root: Path) -> str:
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, timeout=30)
        state = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        return f"unknown ({e})"
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    changed = len(state.stdout.splitlines())
    return head.stdout.strip() + (f" with {_n(changed, 'tracked file')} changed in the working tree" if changed else "")


def _sta_version() -> str:
    try:
        done = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise InputError(f"sta -version: {e}") from None
    return done.stdout.strip() or "(no version printed)"


def _shown(path: Path) -> str:
    """A path as the report names it: under $PDK_ROOT as $PDK_ROOT/..., so that no machine's path is written."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(path.resolve().relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return str(path)


def _parse(path: Path, what: str) -> Group:
    try:
        return parse_file(path)
    except (LibertyError, OSError) as e:
        raise InputError(f"{what} {path}: {e}") from None


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{PROG}: error: {message}\n")


def _arguments(argv):
    ap = _Parser(prog=PROG, description="each written library merged into the kit's shipped Liberty file in place of "
                                        "the cells it holds; OpenSTA arrivals with the merged file and the shipped one")
    ap.add_argument("written", nargs="+", metavar="WRITTEN.lib", help="written libraries (labelled by their folder)")
    ap.add_argument("--arrivals", required=True, metavar="WRITTEN.lib",
                    help="the written library whose merged file OpenSTA times against the shipped file")
    ap.add_argument("-o", "--output", required=True, metavar="DIR", help="the merged files go to DIR/LABEL/")
    ap.add_argument("--corner", default="tt_025C_1v80", help="the shipped file's corner (default tt_025C_1v80)")
    ap.add_argument("--shipped", metavar="FILE", help="the shipped Liberty file (default: the kit's, under $PDK_ROOT)")
    ap.add_argument("--kit-cells", type=int, metavar="N", help="the shipped file must hold N cells")
    ap.add_argument("--report", metavar="FILE.md", help="write the Markdown report here")
    ap.add_argument("--root", default=".", help="project root that tests/sta and tests/cases/sta are under")
    return ap.parse_args(argv)


def _inputs(args) -> dict:
    """Every input named and found, or InputError."""
    root = Path(args.root)
    parse_corner(args.corner)
    shipped = Path(args.shipped) if args.shipped else Kit(library=A.LIBRARY).liberty(args.corner)
    written = [Path(w) for w in args.written]
    for path, what in [(shipped, "shipped file"), *((w, "written library") for w in written),
                       (root / A.SCRIPT, "sta script"), (root / READ_SCRIPT, "sta script")]:
        if not path.is_file():
            raise InputError(f"{what} {path}: {'not a regular file' if path.exists() else 'no such file'}")
    labels: dict[str, Path] = {}
    for w in written:
        label = w.resolve().parent.name
        if label in labels:
            raise InputError(f"{w} and {labels[label]} have one label, {label} (their folder's name)")
        labels[label] = w
    chosen = [label for label, w in labels.items() if w.resolve() == Path(args.arrivals).resolve()]
    if not chosen:
        raise InputError(f"--arrivals {args.arrivals} is not one of the written libraries given")
    out = Path(args.output)
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: not a folder")
    report = Path(args.report) if args.report else None
    if report is not None and not report.parent.is_dir():
        raise InputError(f"{report}: its folder {report.parent} does not exist")
    if shutil.which("sta") is None:
        raise InputError("sta (OpenSTA) is not on PATH")
    endpoints = A.design_endpoints(*A.read_design(root / A.NETLIST))
    return {"root": root, "shipped": shipped, "labels": labels, "arrivals": chosen[0], "out": out,
            "report": report, "endpoints": endpoints}


def _sta(fn, *args):
    try:
        return fn(*args)
    except A.ArrivalsError as e:
        return e


class _Steps(list):
    """(step, CPU-s of this process, wall s) of each step timed."""

    def run(self, name: str, fn, *args):
        cpu, wall = time.process_time(), time.perf_counter()
        out = fn(*args)
        self.append((name, time.process_time() - cpu, time.perf_counter() - wall))
        return out


def into_kit(label: str, path: Path, lib: Group, shipped: Group, shipped_path: Path, target: Path,
             steps: _Steps) -> tuple[list[Check], bool]:
    """The checks of one written library up to writing its merged file to `target`; (checks, whether it was
    written)."""
    names = cell_names(lib)
    rest, c = steps.run(f"{label}: subset -x of the shipped file", rest_check, label, shipped, names)
    checks = [c]
    if rest is None or not c.passed:
        return checks + [Check(label, "merged file", False, "merge, count, cell comparisons, write and sta read not "
                                                            "run: no shipped file less the written cells")], False
    merged, c = steps.run(f"{label}: merge", merge_check, label, rest, f"{shipped_path} less {_n(len(names), 'cell')}",
                          lib, str(path))
    checks.append(c)
    del rest
    if merged is None:
        return checks + [Check(label, "merged file", False, "count, cell comparisons, write and sta read not run: "
                                                            "no merged library")], False
    checks.append(count_check(label, merged, len(shipped.groups("cell"))))
    checks.append(steps.run(f"{label}: written cells compared", written_check, label, merged, lib, names))
    checks.append(steps.run(f"{label}: kit cells compared (two subset -x and compare)", kit_check, label, merged,
                            shipped, names))
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        steps.run(f"{label}: write the merged file", write_file, merged, target)
    except OSError as e:
        return checks + [Check(label, "write", False, f"{target}: {e}")], False
    return checks + [Check(label, "write", True, str(target))], True


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    args = _arguments(argv)
    try:
        inp = _inputs(args)
        sta_version = _sta_version()
    except (InputError, A.ArrivalsError, CornerError, KitError) as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 2
    root, endpoints = inp["root"], inp["endpoints"]
    commit = _commit(root)
    started = datetime.now(timezone.utc)
    wall0 = time.perf_counter()
    own0 = time.process_time()
    steps = _Steps()
    checks: list[Check] = []
    reads = {}
    with ThreadPoolExecutor(max_workers=1) as pool:
        shipped_arrivals = pool.submit(_sta, A.run_sta, inp["shipped"], root)
        merged_arrivals = None
        try:
            shipped = steps.run("parse the shipped file", _parse, inp["shipped"], "shipped file")
            kit_cells = len(shipped.groups("cell"))
            if args.kit_cells is not None and kit_cells != args.kit_cells:
                raise InputError(f"shipped file {inp['shipped']}: {kit_cells} cells, --kit-cells says {args.kit_cells}")
            print(f"shipped file {inp['shipped']}: {kit_cells} cells, read in {steps[-1][1]:.2f} CPU-s", flush=True)
            written = {}
            for label, path in inp["labels"].items():
                written[label] = _parse(path, "written library")
                if not written[label].groups("cell"):
                    raise InputError(f"written library {path}: no cell")
        except InputError as e:
            print(f"{PROG}: error: {e}", file=sys.stderr)
            return 2
        for label, path in inp["labels"].items():
            target = inp["out"] / label / inp["shipped"].name
            mine, done = into_kit(label, path, written.pop(label), shipped, inp["shipped"], target, steps)
            if done:
                reads[label] = pool.submit(_sta, run_read, target, root)
                if label == inp["arrivals"]:
                    merged_arrivals = pool.submit(_sta, A.run_sta, target, root)
            for c in mine:
                print("\n".join(c.lines()), flush=True)
            checks += mine
        own_s = time.process_time() - own0
        sta_steps = []
        for label, future in reads.items():
            read = future.result()
            if not isinstance(read, Exception):
                sta_steps.append((f"{label}: OpenSTA reads the merged file", read.cpu_s, read.wall_s))
            c = sta_read_check(label, read, kit_cells)
            print("\n".join(c.lines()), flush=True)
            checks.append(c)
        s_run = shipped_arrivals.result()
        m_run = merged_arrivals.result() if merged_arrivals is not None else None
    for side, run in (("shipped file", s_run), (f"merged file of {inp['arrivals']}", m_run)):
        if isinstance(run, A.Run):
            sta_steps.append((f"OpenSTA arrivals with the {side}", run.cpu_s, run.wall_s))
    c, table = arrivals_check(inp["arrivals"], s_run, m_run, endpoints)
    print("\n".join(c.lines()), flush=True)
    checks.append(c)
    wall_s = time.perf_counter() - wall0
    steps += sta_steps
    sta_cpu = sum(cpu for _, cpu, _ in sta_steps)
    failed = [c for c in checks if not c.passed]
    status = 1 if failed else 0
    print(f"into-kit: {_n(len(inp['labels']), 'written library')} into the shipped file's {kit_cells} cells; "
          f"{_n(len(checks), 'check')}, {len(failed)} failed; {own_s:.2f} CPU-s in this process, {sta_cpu:.2f} CPU-s "
          f"in {_n(len(sta_steps), 'OpenSTA run')}, {wall_s:.2f} s wall; exit status {status}")
    if inp["report"] is not None:
        run = {"command": f"{PROG} {shlex.join(argv)}", "started": started.strftime("%Y-%m-%d %H:%M UTC"),
               "commit": commit, "shipped": _shown(inp["shipped"]), "kit_cells": kit_cells, "sta": sta_version,
               "cores": len(os.sched_getaffinity(0)), "arrivals": inp["arrivals"], "own_cpu_s": own_s,
               "sta_cpu_s": sta_cpu, "sta_runs": len(sta_steps), "wall_s": wall_s}
        try:
            write_report(inp["report"], markdown(run, checks, table, steps))
        except OSError as e:
            print(f"{PROG}: error: {inp['report']}: {e}", file=sys.stderr)
            return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
