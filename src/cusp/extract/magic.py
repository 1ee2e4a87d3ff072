from __future__ import annotations

import os
import re
import shutil
import subprocess
from functools import lru_cache
from importlib import resources
from pathlib import Path

from cusp.errors import ExtractError

# Magic prints these and still exits 0
FAILURES = (
    re.compile(r"^CUSP-EXTRACT-ERROR\b"),
    re.compile(r"couldn't be read"),
    re.compile(r"nothing here to extract", re.I),
    re.compile(r"^Error\b|\berror:", re.I),
)
DONE = "CUSP-EXTRACT-DONE"
MAX_LOG_LINES = 12      # log lines quoted in an error


def script() -> Path:
    return Path(str(resources.files("cusp.extract").joinpath("extract.tcl")))


def _magic() -> str:
    path = shutil.which("magic")
    if path is None:
        raise ExtractError("magic is not on PATH: `cusp extract` runs Magic in batch to extract the layouts")
    return path


@lru_cache(maxsize=1)
def version() -> str:
    proc = subprocess.run([_magic(), "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = (proc.stdout + proc.stderr).strip()
    if proc.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", text):
        raise ExtractError(f"`magic --version` gave {text!r} (exit {proc.returncode}), not a version number")
    return text


def run(kit, full: str, work: Path) -> tuple[str, Path]:
    """Extract one cell in folder `work` (emptied first): (Magic's netlist text, its log path).

    Runs `magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl` with CUSP_CELL and CUSP_MAG set.
    A failure line in the log, a missing DONE line, a non-zero exit or a missing netlist is
    ExtractError quoting the log.
    """
    exe = _magic()
    mag = kit.layout(full)
    rc_file = kit.magic_rc
    if not rc_file.is_file():
        raise ExtractError(f"the kit's magicrc {rc_file} is not there")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "magic.log"
    env = dict(os.environ, CUSP_CELL=full, CUSP_MAG=str(mag), PDK_ROOT=str(kit.pdk_root))
    with open(log, "wb") as out:
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script())],
                              cwd=work, env=env, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if any(p.search(ln.strip()) for p in FAILURES)]
    done = any(ln.strip() == f"{DONE} {full}" for ln in text.splitlines())
    netlist = work / f"{full}.spice"
    problem = None
    if proc.returncode != 0:
        problem = f"Magic exited with status {proc.returncode}"
    elif bad:
        problem = "Magic reported a failure"
    elif not done:
        problem = f"Magic stopped before the script's last line ({DONE})"
    elif not netlist.is_file():
        problem = f"Magic wrote no netlist {netlist.name}"
    if problem:
        quoted = bad or text.splitlines()[-MAX_LOG_LINES:]
        raise ExtractError(f"{full}: {problem} (log {log}):\n" + "\n".join("  " + ln for ln in quoted[:MAX_LOG_LINES]))
    return netlist.read_text(errors="replace"), log
