"""One ngspice session: write the deck, run `ngspice -b deck.sp` once, parse what it echoes.

The deck protocol (src/cusp/spice/templates):
  MARK <table>   then the output of `rusage time`, at the start of each table, and `MARK end` last
  TRAN <table>   after each transient
  RES <table> <i> <j> <name> = <value>   one measured figure of point (i, j)
  SKIP <table>   a table whose guard did not hold: it prints no TRAN and no RES line
  ROWS <table> <n>   the number of rows an open table printed (its points are (i, j) with i < n)
  UNSETTLED <table> <text>   a noise bench whose monitored node is off its rail when the glitch starts (an error)
  DONE           at the end
`rusage time` prints ngspice's "Total analysis time (seconds) = X": the wall-clock time spent in
analyses since the circuit was loaded (a `reset` sets it back to 0). The difference between two
consecutive marks is the time the table spent in analyses; it is turned into CPU-seconds by the
whole session's CPU / wall-clock ratio.

Anything wrong is SimError naming the cell, the table whose MARK was seen last and the point after
the last complete set of RES lines of that table; no value is ever filled in.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from cusp.errors import SimError

# Lines that make a session fail, each with the real ngspice 45 message it covers. A line matching
# one of these fails unless it matches HARMLESS below.
ERROR_PATTERNS: list[tuple[re.Pattern, str]] = [
    (re.compile(r"\bError\b"),
     "Error: measure  x  when(WHEN) : out of interval / Error: &x: no such variable. / "
     "Error: TSTOP is invalid, must be greater than zero. / Error on line 5 or its substitute: / "
     "Error: unknown subckt: ... / Error: Transient op failed, timestep too small / "
     "Error: incomplete or empty netlist / Error: RHS \"...\" invalid"),
    (re.compile(r"\bERROR\b"),
     "ERROR, library file nofile.lib not found / ERROR: fatal error in ngspice, exit(1)"),
    (re.compile(r"error:"),
     "Syntax error: ... / Internal error: ... / Number format error: ... / "
     " error:  no unlabeled parameter permitted on mosfet"),
    (re.compile(r"Timestep too small"),
     "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x\""),
    (re.compile(r"simulation\(s\) aborted"),
     "tran simulation(s) aborted"),
    (re.compile(r"failed!\s*$"),
     " meas tran x when v(out)=5 failed!"),
    (re.compile(r"Transient solution failed"),
     "Transient solution failed - (the node table printed when the transient operating point fails)"),
    (re.compile(r"no such command available"),
     "foo: no such command available in ngspice"),
    (re.compile(r"[Ww]arning|WARNING"),
     "warning, can't find model 'nomodel' from line / Warning from checkvalid: vector x is not "
     "available or has zero length. / Warning: Dynamic gmin stepping failed / "
     "Warning: command '...' is not available during batch simulation, ignored!"),
]

# Lines that match an error pattern but appear in every good run of the kit's cells.
HARMLESS: list[tuple[re.Pattern, str]] = [
    (re.compile(r"^Warning: Eta0 = -?[0-9.eE+-]+ is negative\.$"),
     "printed with 'Checking parameters for BSIM 4.5 model xdut.x26:nshort_model.48' for nshort "
     "bins of the ss and ff sections of sky130.lib.spice, at every temperature"),
]

# Lines of a good run, none of which is flagged (listed here for the reader; nothing matches on them):
#   Note: No compatibility mode selected!            Circuit: * <title>
#   Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
#   Using SPARSE 1.3 as Direct Linear Solver          Reference value :  1.00000e-10 (progress, \r)
#   Initial Transient Solution (node table)           No. of Data Rows : 834
#   tcq = 2.790962e-10 targ= ... trig= ...            Total analysis time (seconds) = 0.131173
#   Checking parameters for BSIM 4.5 model ...        Note: Simulation executed from .control section

_RES = re.compile(r"^RES\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*=\s*(.*?)\s*$")
_MARK = re.compile(r"^MARK\s+(\S+)\s*$")
_TRAN = re.compile(r"^TRAN\s+(\S+)\s*$")
_SKIP = re.compile(r"^SKIP\s+(\S+)\s*$")
_ROWS = re.compile(r"^ROWS\s+(\S+)\s+(\S+)\s*$")
_UNSETTLED = re.compile(r"^UNSETTLED\s+(\S+)\b")
_CLOCK = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_INDEX = re.compile(r"\d+")

END = "end"              # the table name of the last MARK


@dataclass
class Result:
    """What one session measured and what it cost.

    values: {table: {(i, j): {name: value}}}; transients, elapsed_s, cpu_s: per table; skipped: the tables
    that printed SKIP;
    total_cpu_s: user + system CPU of the ngspice process; wall_s: its wall-clock time;
    max_rss_mb: its peak resident set (MB); log: folder/ngspice.log.
    """
    values: dict[str, dict[tuple[int, int], dict[str, float]]]
    transients: dict[str, int]
    elapsed_s: dict[str, float]
    cpu_s: dict[str, float]
    total_cpu_s: float
    wall_s: float
    max_rss_mb: float
    log: Path
    skipped: frozenset = frozenset()


def error_line(line: str) -> bool:
    """True when an ngspice output line reports a failure (ERROR_PATTERNS less HARMLESS)."""
    text = line.strip()
    if not any(p.search(line) for p, _ in ERROR_PATTERNS):
        return False
    return not any(p.search(text) for p, _ in HARMLESS)


def run(deck_text: str, folder, cell: str, expect: dict, progress=None) -> Result:
    """Write folder/deck.sp, run `ngspice -b deck.sp` in folder, parse folder/ngspice.log.

    expect: {table: ((n1, n2), [names])}: every point of every table must print every name; or
    {table: ((n1, n2), [names], OPEN)}: an open table, whose row count (at most n1) the deck prints on a ROWS
    line and whose points may each print any of the names (the caller checks which it needs).
    stdout is made line-buffered (coreutils stdbuf) so that ngspice's stdout and stderr lines
    reach the log in the order they were printed.
    progress(table, transients, cpu_s) is called once for each table as it finishes (its MARK, then the
    next MARK with its analysis time), in deck order, while ngspice runs (the log is read every POLL_S);
    cpu_s is the table's analysis time times ngspice's CPU / wall-clock ratio so far (the Result's
    cpu_s uses the whole session's ratio). A table whose analysis times are missing, garbled or going
    back is not reported; the parse then fails as it would without progress.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _check_expect(cell, expect)
    _write(folder / "deck.sp", deck_text)
    log = folder / "ngspice.log"
    with open(log, "wb") as out:
        follower = _Follower(cell, expect, log, progress) if progress else None
        try:
            rc, cpu, wall, rss = _ngspice(folder, out, cell, follower)
        finally:
            if follower:
                follower.file.close()
    text = log.read_bytes().decode("utf-8", errors="replace")
    result = parse(text, cell, expect, rc, cpu, wall, rss, log)
    if follower and follower.error:
        raise follower.error
    return result


POLL_S = 0.2        # s between reads of the log while ngspice runs (with progress only)


def _ngspice(folder: Path, out, cell: str, follower=None) -> tuple[int, float, float, float]:
    """Run ngspice once; (exit status, user+sys CPU s, wall s, max RSS MB) of the child."""
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise SimError(cell, None, None, f"{tool} is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    proc = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT, env=env)
    stop = threading.Event()
    if follower:
        reader = threading.Thread(target=follower.follow, args=(proc.pid, t0, stop), daemon=True)
        reader.start()
    try:
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        stop.set()
    wall = time.monotonic() - t0
    rc = os.waitstatus_to_exitcode(status)
    proc.returncode = rc
    cpu = usage.ru_utime + usage.ru_stime
    if follower:
        reader.join()
        follower.read(cpu / wall if wall > 0 else 1.0, final=True)
    return rc, cpu, wall, usage.ru_maxrss / 1024.0


def _cpu_so_far(pid: int) -> float | None:
    """utime + stime (s) of a running process from /proc/PID/stat; None once it is gone."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            fields = f.read().rpartition(")")[2].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class _Follower:
    """Reads the log while ngspice writes it (a _Reader of its own) and hands each finished table to progress."""

    def __init__(self, cell: str, expect: dict, log: Path, progress):
        self.reader = _Reader(cell, expect, log)
        self.file = open(log, "rb")
        self.progress = progress
        self.rest = b""
        self.no = 0
        self.sent = 0                  # marks whose table has been handed on
        self.error: BaseException | None = None

    def follow(self, pid: int, t0: float, stop: threading.Event) -> None:
        while not stop.wait(POLL_S):
            cpu = _cpu_so_far(pid)
            if cpu is not None:
                self.read(cpu / max(time.monotonic() - t0, 1e-9))

    def read(self, ratio: float, final: bool = False) -> None:
        if self.error:
            return
        try:
            self.rest += self.file.read()
            *lines, self.rest = self.rest.split(b"\n")
            if final:
                lines, self.rest = lines + [self.rest], b""
            for physical in lines:
                self.no += 1
                for line in physical.decode("utf-8", errors="replace").split("\r"):
                    self.reader.line(self.no, line)
                    self._hand_on(ratio)
        except BaseException as e:
            self.error = e

    def _hand_on(self, ratio: float) -> None:
        marks = self.reader.marks
        while self.sent + 1 < len(marks) and marks[self.sent + 1][1] is not None:
            (table, t0), (_, t1) = marks[self.sent], marks[self.sent + 1]
            self.sent += 1
            if t0 is not None and t1 >= t0 and table in self.reader.transients:
                self.progress(table, self.reader.transients[table], (t1 - t0) * ratio)


def _write(path: Path, text: str) -> None:
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


OPEN = "open"


def _entry(expect: dict, table: str) -> tuple[tuple[int, int], list[str], bool]:
    e = expect[table]
    return e[0], e[1], len(e) > 2 and e[2] == OPEN


def _check_expect(cell: str, expect: dict) -> None:
    for table, e in expect.items():
        if len(e) not in (2, 3) or (len(e) == 3 and e[2] != OPEN):
            raise SimError(cell, table, None, f"bad expectation: {e}")
        shape, names = e[0], e[1]
        n1, n2 = shape
        if table == END or n1 < 1 or n2 < 1 or not names or len(set(names)) != len(names):
            raise SimError(cell, table, None, f"bad expectation: shape {shape}, names {names}")


class _Reader:
    """Walks the log once, keeping the table whose MARK was seen last and the point reached."""

    def __init__(self, cell: str, expect: dict, log: Path):
        self.cell = cell
        self.log = log
        self.expect = expect
        self.values = {t: {} for t in expect}
        self.transients = {t: 0 for t in expect}
        self.marks: list[tuple[str, float | None]] = []
        self.table: str | None = None
        self.done = False
        self.skipped: set[str] = set()
        self.rows: dict[str, int] = {}
        self.problem: SimError | None = None      # the first one, in log order

    def point(self, table: str | None) -> tuple[int, int] | None:
        """The point after the last complete RES set of `table` ((0, 0) before any)."""
        if table not in self.expect:
            return None
        (n1, n2), names, _ = _entry(self.expect, table)
        got = self.values[table]
        last = None
        for ij, figs in got.items():
            if all(n in figs for n in names) and (last is None or ij > last):
                last = ij
        if last is None:
            return (0, 0)
        i, j = last
        nxt = (i, j + 1) if j + 1 < n2 else (i + 1, 0)
        return nxt if nxt[0] < n1 else None

    def fail(self, message: str, table=..., point=...) -> None:
        if self.problem is not None:
            return
        table = self.table if table is ... else table
        point = self.point(table) if point is ... else point
        self.problem = SimError(self.cell, table, point, f"{message} (log {self.log})")

    def line(self, no: int, line: str) -> None:
        text = line.strip()
        where = f"ngspice.log line {no}: {text}"
        if error_line(line):
            self.fail(f"ngspice reported a failure: {where}")
            return
        m = _MARK.match(text)
        if m:
            if self.marks and self.marks[-1][1] is None:
                self.fail(f"MARK {self.marks[-1][0]} has no 'Total analysis time' line before {where}")
            name = m.group(1)
            if any(t == name for t, _ in self.marks):
                self.fail(f"second MARK for table {name}: {where}", table=name)
            elif name != END and name not in self.expect:
                self.fail(f"MARK for a table that was not expected: {where}", table=name, point=None)
            self.marks.append((name, None))
            self.table = name
            return
        m = _CLOCK.match(text)
        if m:
            if self.marks and self.marks[-1][1] is None:
                v = _number(m.group(1))
                if v is None:
                    self.fail(f"garbled analysis time: {where}")
                else:
                    self.marks[-1] = (self.marks[-1][0], v)
            return
        m = _TRAN.match(text)
        if m:
            if m.group(1) not in self.expect:
                self.fail(f"TRAN line for a table that was not expected: {where}", table=m.group(1), point=None)
            elif m.group(1) in self.skipped:
                self.fail(f"TRAN line in a skipped table: {where}", table=m.group(1), point=None)
            else:
                self.transients[m.group(1)] += 1
            return
        m = _SKIP.match(text)
        if m:
            name = m.group(1)
            if name not in self.expect:
                self.fail(f"SKIP for a table that was not expected: {where}", table=name, point=None)
            elif name != self.table or self.values[name] or self.transients[name] or name in self.skipped:
                self.fail(f"SKIP of {name} after its MARK was left, after its runs, or twice: {where}",
                          table=name, point=None)
            else:
                self.skipped.add(name)
            return
        m = _ROWS.match(text)
        if m:
            name = m.group(1)
            if name not in self.expect or not _entry(self.expect, name)[2]:
                self.fail(f"ROWS line for a table that is not an expected open table: {where}", table=name, point=None)
            elif name in self.rows:
                self.fail(f"second ROWS line: {where}", table=name, point=None)
            elif not _INDEX.fullmatch(m.group(2)) or int(m.group(2)) > _entry(self.expect, name)[0][0]:
                self.fail(f"ROWS count {m.group(2)!r} is not a whole number within the table's "
                          f"{_entry(self.expect, name)[0][0]} rows: {where}", table=name, point=None)
            else:
                self.rows[name] = int(m.group(2))
            return
        if text.startswith("UNSETTLED"):
            m = _UNSETTLED.match(text)
            self.fail(f"the set-up has not settled when the glitch starts: {where}",
                      table=m.group(1) if m else ...)
            return
        if text.startswith("RES"):
            m = _RES.match(text)
            if m and m.group(1) in self.skipped:
                ij = (int(m.group(2)), int(m.group(3))) if _INDEX.fullmatch(m.group(2) + m.group(3)) else None
                self.fail(f"RES line of a skipped table: {where}", table=m.group(1), point=ij)
                return
            if self.table in self.skipped:
                self.fail(f"RES line in a skipped table: {where}")
                return
            self.res(text, where)
            return
        if text == "DONE":
            self.done = True

    def res(self, text: str, where: str) -> None:
        m = _RES.match(text)
        if not m or not _INDEX.fullmatch(m.group(2)) or not _INDEX.fullmatch(m.group(3)):
            self.fail(f"garbled RES line: {where}")
            return
        table, i, j, name, raw = m.group(1), int(m.group(2)), int(m.group(3)), m.group(4), m.group(5)
        if table not in self.expect:
            self.fail(f"RES line for a table that was not expected: {where}", table=table, point=(i, j))
            return
        (n1, n2), names, _ = _entry(self.expect, table)
        if not (i < n1 and j < n2):
            self.fail(f"RES point ({i}, {j}) is outside the table's {n1}x{n2} grid: {where}",
                      table=table, point=(i, j))
            return
        if name not in names:
            self.fail(f"RES name {name} is not one of {', '.join(names)}: {where}", table=table, point=(i, j))
            return
        figs = self.values[table].setdefault((i, j), {})
        if name in figs:
            self.fail(f"second RES line for {name}: {where}", table=table, point=(i, j))
            return
        v = _number(raw)
        if v is None:
            self.fail(f"RES value {raw!r} is not a finite number: {where}", table=table, point=(i, j))
            return
        figs[name] = v


def _number(raw: str) -> float | None:
    if not _NUMBER.fullmatch(raw):
        return None
    v = float(raw)
    return v if math.isfinite(v) else None


def parse(text: str, cell: str, expect: dict, rc: int, cpu: float, wall: float, rss: float,
          log: Path) -> Result:
    """Parse a session's log (see the module doc); SimError on anything wrong."""
    r = _Reader(cell, expect, log)
    for no, physical in enumerate(text.split("\n"), start=1):
        for line in physical.split("\r"):
            r.line(no, line)
    if rc != 0:
        if r.problem:
            raise SimError(cell, r.problem.table, r.problem.point,
                           f"ngspice exited with status {rc}; first problem: {r.problem.message}")
        raise SimError(cell, r.table, r.point(r.table), f"ngspice exited with status {rc} (log {log})")
    if r.problem:
        raise r.problem
    if not r.done:
        raise SimError(cell, r.table, r.point(r.table), f"no DONE line: the deck did not run to its end (log {log})")
    for table in expect:
        (n1, n2), names, is_open = _entry(expect, table)
        if table in r.skipped:
            continue
        got = r.values[table]
        if is_open:
            if table not in r.rows:
                raise SimError(cell, table, None, f"no ROWS line for this open table (log {log})")
            beyond = sorted(ij for ij in got if ij[0] >= r.rows[table])
            if beyond:
                raise SimError(cell, table, beyond[0], f"RES point beyond the {r.rows[table]} rows the deck "
                               f"counted (log {log})")
            continue
        for i in range(n1):
            for j in range(n2):
                missing = [n for n in names if n not in got.get((i, j), {})]
                if missing:
                    raise SimError(cell, table, (i, j), f"no RES line for {', '.join(missing)} (log {log})")
    elapsed = _elapsed(r, cell, expect, log)
    ratio = cpu / wall if wall > 0 else 1.0
    return Result(values=r.values, transients=r.transients, elapsed_s=elapsed,
                  cpu_s={t: e * ratio for t, e in elapsed.items()}, total_cpu_s=cpu, wall_s=wall,
                  max_rss_mb=rss, log=log, skipped=frozenset(r.skipped))


def _elapsed(r: _Reader, cell: str, expect: dict, log: Path) -> dict[str, float]:
    """Seconds in analyses per table: the difference between its MARK and the next one."""
    names = [t for t, _ in r.marks]
    if not names or names[-1] != END:
        raise SimError(cell, r.table, None, f"no 'MARK {END}' at the end of the deck (log {log})")
    for table in expect:
        if table not in names:
            raise SimError(cell, table, None, f"no MARK line for this table (log {log})")
    out = {}
    for (table, t0), (nxt, t1) in zip(r.marks, r.marks[1:]):
        if t0 is None or t1 is None:
            which = table if t0 is None else nxt
            raise SimError(cell, which, None, f"MARK {which} has no 'Total analysis time' line (log {log})")
        if t1 < t0:
            raise SimError(cell, table, None, f"ngspice's analysis time went back from {t0} s to {t1} s "
                           f"between MARK {table} and MARK {nxt} (a `reset` sets it to 0) (log {log})")
        out[table] = t1 - t0
    return out
