"""What the own checks share: filling their own templates, running their decks, and reading the CHK lines a
session echoes."""
from __future__ import annotations

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from importlib import resources
from pathlib import Path

_FIELD = re.compile(r"\$\{(\w+)\}")
_CHK = re.compile(r"^CHK (\S+) (\w+) = (\S+)\s*$")
_TROUBLE = re.compile(r"error|warning|failed|timestep too small", re.I)


def render(template: str, fields: dict) -> str:
    """src/cusp/check/templates/TEMPLATE.sp with its ${name} fields filled; a missing or unknown field is an error."""
    text = resources.files("cusp.check").joinpath("templates", f"{template}.sp").read_text()
    named = set(_FIELD.findall(text))
    if named != set(fields):
        raise KeyError(f"template {template}.sp: missing fields {sorted(named - set(fields))}, "
                       f"unknown fields {sorted(set(fields) - named)}")
    return _FIELD.sub(lambda m: str(fields[m.group(1)]), text)


def read_chk(text: str, error) -> dict[str, dict[str, float]]:
    """CHK lines by probe and name ('CHK end' gives key 'end'); a garbled line or one holding no finite number
    raises `error` (an exception class)."""
    out: dict[str, dict[str, float]] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("CHK"):
            continue
        if line.strip() == "CHK end":
            out.setdefault("end", {})
            continue
        m = _CHK.match(line)
        if m is None:
            raise error(f"ngspice output line {n}: garbled CHK line {line!r}")
        try:
            value = float(m.group(3))
        except ValueError:
            raise error(f"ngspice output line {n}: {m.group(1)} {m.group(2)} is not a number: {m.group(3)!r}") from None
        if not math.isfinite(value):
            raise error(f"ngspice output line {n}: {m.group(1)} {m.group(2)} = {value}")
        out.setdefault(m.group(1), {})[m.group(2)] = value
    return out


def run_deck(folder: Path, timeout_s: int) -> tuple[int | None, str]:
    """`ngspice -b deck.sp` in folder, one thread; (exit status or None on a time-out, output), the output kept
    in folder/ngspice.log."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        return None, f"ngspice did not finish within {timeout_s} s"
    text = done.stdout + done.stderr
    (Path(folder) / "ngspice.log").write_text(text)
    return done.returncode, text


def run_decks(folders: list[Path], timeout_s: int) -> list[tuple[int | None, str]]:
    """run_deck of every folder, as many at once as there are cores, in the order given."""
    with ThreadPoolExecutor(max_workers=max(1, min(len(folders), os.cpu_count() or 1))) as pool:
        return list(pool.map(lambda f: run_deck(f, timeout_s), folders))


def session_trouble(text: str) -> list[str]:
    """ngspice lines naming an error, a warning, a failure or a time step too small."""
    return [ln.strip() for ln in text.splitlines() if _TROUBLE.search(ln) and not ln.startswith("CHK")]


def read_session(text: str, rc: int | None, expect: dict[str, list[str]], error) -> dict[str, dict[str, float]]:
    """The CHK figures of a session, by probe; expect: probe -> the names it must print. A time-out (rc None), a
    non-zero exit, any trouble line, no 'CHK end' or a missing CHK line raises `error` (an exception class)."""
    if rc is None:
        raise error(text)
    if rc != 0:
        raise error(f"ngspice exited with {rc}")
    trouble = session_trouble(text)
    if trouble:
        raise error(f"ngspice printed {trouble[0]!r}" +
                    (f" and {len(trouble) - 1} more such lines" if len(trouble) > 1 else ""))
    got = read_chk(text, error)
    if "end" not in got:
        raise error("ngspice output has no 'CHK end' line: the session stopped early")
    for name, names in expect.items():
        missing = [n for n in names if n not in got.get(name, {})]
        if missing:
            raise error(f"ngspice output has no CHK line for {name} {', '.join(missing)}")
    return got
