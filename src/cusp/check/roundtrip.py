"""Round trip of Liberty files: read, write to DIR/<same name>, re-read, compare the two trees.

One spawned child process a file, at most -j at once, so that each file's peak RSS (ru_maxrss) is its own
child's. The children are plain multiprocessing Processes, not a ProcessPoolExecutor: a worker that dies
breaks an executor and fails every pending file with BrokenProcessPool without saying whose child it was;
here a dead child fails its own file (exit 2) and the other files still run.
"""
from __future__ import annotations

import argparse
import hashlib
import multiprocessing
import os
import resource
import shlex
import signal
import sys
import tempfile
import time
from collections import deque
from datetime import datetime, timezone
from multiprocessing.connection import wait
from pathlib import Path

from cusp.liberty import parse
from cusp.liberty.compare import compare
from cusp.liberty.parse import parse_file
from cusp.liberty.write import write_file

PROG = "python -m cusp.check.roundtrip"
MB = 1e6               # bytes: sizes and RSS are in MB of 10^6 bytes
SHOWN = 5              # differences of a file listed in the report (stdout lists all the comparer returned)


def round_trip_file(path: str, out_dir: str, limit: int) -> dict:
    """Read `path`, write it to out_dir/<its name>, re-read that copy and compare the two trees; the figures
    of one file as plain data. Runs in the child process of that file."""
    path = Path(path)
    copy = Path(out_dir) / path.name
    copy.unlink(missing_ok=True)
    row = {"file": str(path), "size_mb": path.stat().st_size / MB}
    wall = time.perf_counter()
    step = "read"
    try:
        t = time.process_time()
        a = parse_file(path)
        row["read_s"] = time.process_time() - t
        step = "write"
        t = time.process_time()
        write_file(a, copy)
        row["write_s"] = time.process_time() - t
        step = "re-read"
        t = time.process_time()
        b = parse_file(copy)
        row["reread_s"] = time.process_time() - t
        step = "compare"
        t = time.process_time()
        result = compare(a, b, limit=limit)
        row["compare_s"] = time.process_time() - t
    except Exception as e:
        row["error"] = f"{step}: {type(e).__name__}: {_one_line(e)}"
    else:
        row.update(equal=result.equal, total=result.total, differences=list(result.differences),
                   numbers=result.numbers, attributes=result.attributes, groups=result.groups)
    row["wall_s"] = time.perf_counter() - wall
    row["rss_mb"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024 / MB
    return row


def _one_line(e: BaseException) -> str:
    text = " ".join(str(e).split())
    return text or "(no message)"


def verdict(row: dict) -> tuple[str, str]:
    """(kind, text) of one file's row: kind 'identical', 'differs' or 'error'. A comparer result that
    contradicts itself, or one that compared no number, is an error: nothing was decided."""
    if "error" in row:
        return "error", row["error"]
    equal, total, shown = row["equal"], row["total"], row["differences"]
    if not isinstance(equal, bool) or not isinstance(total, int) or total < 0:
        return "error", f"comparer returned equal={equal!r}, total={total!r}: undecided"
    if equal != (total == 0) or (total == 0) != (not shown) or len(shown) > total:
        return "error", (f"comparer returned equal={equal}, total={total} and {len(shown)} listed "
                         "differences: undecided")
    if row["numbers"] <= 0:
        return "error", "comparer compared no number: nothing was checked"
    if equal:
        return "identical", "identical"
    return "differs", _n(total, "difference")


def exit_status(kinds: list[str]) -> int:
    """0 when every file is identical, 2 when any is an error (crash, unreadable, undecided), else 1."""
    if "error" in kinds:
        return 2
    if "differs" in kinds:
        return 1
    return 0


def start_order(sizes: list[int]) -> list[int]:
    """Indices of the files, largest first (ties in the order given), so the longest runs start first."""
    return sorted(range(len(sizes)), key=lambda i: (-sizes[i], i))


def _child(conn, fn, args) -> None:
    try:
        out = ("ok", fn(*args))
    except BaseException as e:
        out = ("raised", f"{type(e).__name__}: {_one_line(e)}")
    conn.send(out)
    conn.close()


def _ended(p) -> str:
    code = p.exitcode
    if code is not None and code < 0:
        try:
            name = signal.Signals(-code).name
        except ValueError:
            name = f"signal {-code}"
        return f"child was killed by {name}"
    return f"child exited with status {code}"


def run_children(fn, jobs: list[tuple], workers: int, order: list[int] | None = None):
    """fn(*job) in a spawned child process a job, `workers` at once, started in `order` (default: as
    given). Yields (index, outcome) as children end; outcome is ('ok', result), or ('crashed', message)
    for a child that raised, died, was killed or exited non-zero."""
    if workers < 1:
        raise ValueError(f"workers {workers} is not at least 1")
    ctx = multiprocessing.get_context("spawn")
    queue = deque(range(len(jobs)) if order is None else order)
    running = {}
    try:
        while queue or running:
            while queue and len(running) < workers:
                i = queue.popleft()
                recv, send = ctx.Pipe(duplex=False)
                p = ctx.Process(target=_child, args=(send, fn, jobs[i]), daemon=True)
                p.start()
                send.close()
                running[recv] = (i, p)
            for conn in wait(list(running)):
                i, p = running.pop(conn)
                try:
                    msg = conn.recv()
                except EOFError:
                    msg = None
                conn.close()
                p.join()
                if msg is None:
                    yield i, ("crashed", f"{_ended(p)} before it sent a result")
                elif p.exitcode != 0:
                    yield i, ("crashed", f"{_ended(p)} after it sent its result")
                elif msg[0] == "raised":
                    yield i, ("crashed", f"child raised {msg[1]}")
                else:
                    yield i, msg
    finally:
        for conn, (i, p) in running.items():
            p.kill()
            p.join()
            conn.close()


def _crashed_row(path: str, message: str) -> dict:
    size = Path(path).stat().st_size / MB if Path(path).is_file() else None
    return {"file": path, "size_mb": size, "error": message}


def _fig(x, fmt: str) -> str:
    return "-" if x is None else format(x, fmt)


def line_of(row: dict) -> str:
    """One file's result line on standard output (its differences follow, one a line)."""
    kind, text = verdict(row)
    figs = [f"{row['size_mb']:.2f} MB"] if row.get("size_mb") is not None else []
    for key, label in (("read_s", "read"), ("write_s", "write"), ("reread_s", "re-read"), ("compare_s", "compare")):
        if key in row:
            figs.append(f"{label} {row[key]:.2f} CPU-s")
    if "wall_s" in row:
        figs += [f"wall {row['wall_s']:.2f} s", f"peak RSS {row['rss_mb']:.1f} MB"]
    if "numbers" in row:
        figs.append(f"{row['numbers']} numbers, {row['attributes']} attributes compared")
    head = f"{row['file']}: {'error: ' if kind == 'error' else ''}{text}" + ("; " + ", ".join(figs) if figs else "")
    lines = [head] + [f"    {d}" for d in row.get("differences", [])]
    more = row.get("total", 0) - len(row.get("differences", []))
    if kind == "differs" and more > 0:
        lines.append(f"    and {more} more")
    return "\n".join(lines)


def _code_state() -> str:
    """sha256 (first 16 hex digits) of the grammar and of every cusp.liberty module loaded here (the reader,
    the writer, the comparer and what they import)."""
    files = [Path(m.__file__) for name, m in sorted(sys.modules.items())
             if name.startswith("cusp.liberty.") and getattr(m, "__file__", None)]
    files.append(Path(parse.__file__).with_name("liberty.lark"))
    return ", ".join(f"{f.name} {hashlib.sha256(f.read_bytes()).hexdigest()[:16]}" for f in files)


def _code_at(start: str, end: str) -> str:
    return start if start == end else f"{start} at the start, changed during the run to {end}"


def _n(count: int, word: str) -> str:
    return f"{count} {word}{'' if count == 1 else 's'}"


def _cell(text: str) -> str:
    return text.replace("|", "\\|")


def _shown_folder(folder: Path) -> str:
    """A folder as the report names it: under $PDK_ROOT as $PDK_ROOT/..., so that no machine's path is written."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(folder.resolve().relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return str(folder)


def markdown(rows: list[dict], run: dict) -> str:
    """The report: title, run line, one row a file, total line, then the first differences of each file."""
    lines = ["# Round trip of Liberty files", "",
             f"Run: `{run['command']}` on the {_n(len(rows), 'file')} of the table, "
             f"read from {run['folders']}; started {run['started']}, {run['cores']} cores on the machine "
             f"({run['usable']} usable by this run), -j {run['jobs']}. Code read and run, sha256 "
             f"(first 16 hex digits): {run['code']}.", "",
             "Each file is read (parse_file), written to the output folder under its own name (write_file), "
             "the copy re-read and the two trees compared (compare) on exact decimals: every group, attribute "
             "and table value, in file order; comments and layout are not in the tree and are not compared. "
             "One spawned child process a file, the largest started first; rows are in the order given. "
             "CPU-s are the child's process time (user + system) of each step, wall s the four steps' wall "
             "time, peak RSS the child's ru_maxrss (two trees held at once during compare); MB are 10^6 bytes. "
             "Times are figures, not limits.", "",
             "| file | size (MB) | read (CPU-s) | write (CPU-s) | re-read (CPU-s) | compare (CPU-s) | wall (s) | "
             "peak RSS (MB) | numbers compared | attributes compared | verdict |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for row in rows:
        kind, text = verdict(row)
        figs = [_fig(row.get("size_mb"), ".2f")]
        figs += [_fig(row.get(k), ".2f") for k in ("read_s", "write_s", "reread_s", "compare_s", "wall_s")]
        figs += [_fig(row.get("rss_mb"), ".1f"), _fig(row.get("numbers"), "d"), _fig(row.get("attributes"), "d")]
        shown = f"error: {text}" if kind == "error" else text
        lines.append(f"| {Path(row['file']).name} | " + " | ".join(figs) + f" | {_cell(shown)} |")
    kinds = [verdict(r)[0] for r in rows]
    steps = sum(r.get(k, 0.0) for r in rows for k in ("read_s", "write_s", "reread_s", "compare_s"))
    lines += ["", f"Total: {_n(len(rows), 'file')}, {kinds.count('identical')} identical, {kinds.count('differs')} "
                  f"with differences, {_n(kinds.count('error'), 'error')}; {steps:.1f} CPU-s in the four steps summed "
                  f"over the files, {run['children_cpu_s']:.1f} CPU-s in the children in all (start-up and "
                  f"imports included), {run['wall_s']:.1f} s wall for the whole run; exit status "
                  f"{exit_status(kinds)}."]
    listed = [r for r in rows if r.get("differences")]
    if listed:
        lines += ["", "## Differences", ""]
        for row in listed:
            shown = row["differences"][:SHOWN]
            lines.append(f"{Path(row['file']).name}: {_n(row['total'], 'difference')}, the first {len(shown)}:")
            lines += [f"- `{d}`" for d in shown]
            lines.append("")
        lines.pop()
    return "\n".join(lines) + "\n"


def write_report(path: Path, text: str) -> None:
    """`text` to `path` through a temporary file in the same folder renamed on success."""
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{PROG}: error: {message}\n")


def _usable_cores() -> int:
    return len(os.sched_getaffinity(0))


def _bad(message: str) -> int:
    print(f"{PROG}: error: {message}", file=sys.stderr)
    return 2


def main(argv=None, job=round_trip_file) -> int:
    """The command; `job(path, out_dir, limit) -> row` runs in each file's child (tests hand their own)."""
    ap = _Parser(prog=PROG, description="read, write, re-read and compare Liberty files, one child process a file")
    ap.add_argument("files", nargs="+", metavar="FILE", help="Liberty files")
    ap.add_argument("-o", "--output", required=True, metavar="DIR", help="folder the written copies go to")
    ap.add_argument("-j", "--jobs", type=int, default=_usable_cores(),
                    help="child processes at once (default: the cores this process may use)")
    ap.add_argument("--report", metavar="FILE.md", help="write the Markdown report here")
    ap.add_argument("--limit", type=int, default=20, help="differences listed a file (default: 20)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    if args.jobs < 1:
        return _bad(f"-j {args.jobs} is not at least 1")
    if args.limit < 1:
        return _bad(f"--limit {args.limit} is not at least 1")
    out = Path(args.output)
    names = {}
    for f in args.files:
        p = Path(f)
        if not p.is_file():
            return _bad(f"{f}: no such file" if not p.exists() else f"{f}: not a regular file")
        if p.name in names:
            return _bad(f"{f} and {names[p.name]} would both be written to {out / p.name}")
        names[p.name] = f
        if (out / p.name).resolve() == p.resolve():
            return _bad(f"{f}: its copy would overwrite it (the output folder is its own)")
    if out.exists() and not out.is_dir():
        return _bad(f"{out}: not a folder")
    report = Path(args.report) if args.report else None
    if report is not None and not report.parent.is_dir():
        return _bad(f"{report}: its folder {report.parent} does not exist")
    out.mkdir(parents=True, exist_ok=True)

    code = _code_state()
    started = datetime.now(timezone.utc)
    wall = time.perf_counter()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = [(f, str(out), args.limit) for f in args.files]
    order = start_order([Path(f).stat().st_size for f in args.files])
    rows: list[dict | None] = [None] * len(jobs)
    printed = 0
    for i, (kind, value) in run_children(job, jobs, args.jobs, order):
        rows[i] = value if kind == "ok" else _crashed_row(args.files[i], value)
        while printed < len(rows) and rows[printed] is not None:
            print(line_of(rows[printed]), flush=True)
            printed += 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall_s = time.perf_counter() - wall
    kinds = [verdict(r)[0] for r in rows]
    status = exit_status(kinds)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{_n(len(rows), 'file')}: {kinds.count('identical')} identical, {kinds.count('differs')} with differences, "
          f"{_n(kinds.count('error'), 'error')}; {children:.1f} CPU-s in the children, {wall_s:.1f} s wall, "
          f"-j {args.jobs}; exit status {status}")
    if report is not None:
        options = ["-o", args.output, "-j", str(args.jobs), "--report", args.report]
        if args.limit != 20:
            options += ["--limit", str(args.limit)]
        folders = sorted({_shown_folder(Path(f).parent) for f in args.files})
        run = {"command": f"{PROG} FILE... {shlex.join(options)}", "folders": ", ".join(folders),
               "started": started.strftime("%Y-%m-%d %H:%M UTC"), "cores": os.cpu_count(),
               "usable": _usable_cores(), "jobs": args.jobs, "code": _code_at(code, _code_state()),
               "children_cpu_s": children, "wall_s": wall_s}
        try:
            write_report(report, markdown(rows, run))
        except OSError as e:
            return _bad(f"{report}: {_one_line(e)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
