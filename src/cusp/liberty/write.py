"""Group tree -> Liberty text in one canonical layout.

Four spaces per level, one item per line, `values(...)` with one row per line joined by
backslash continuations (as the shipped files write them). Every value is written from
its text: the source text when untouched, the %.10g text a change through the API made.
"""

from __future__ import annotations

import os
import sys
import tempfile
from pathlib import Path

from .model import Attr, Complex, Group

INDENT = "    "


def write_text(group: Group) -> str:
    """The Liberty text of `group` and everything in it."""
    out: list[str] = []
    _group(group, 0, out)
    return "".join(out)


def write_file(group: Group, path) -> None:
    """Write `group` to `path` through a temporary file in the same folder renamed on
    success; on any error nothing is left behind and an existing file is untouched."""
    _replace(Path(path), write_text(group))


def write_output(group: Group, path=None) -> None:
    """Render all of `group`, then write it to `path` as write_file does, or, with no
    path, to standard output in one write; an error while rendering writes nothing."""
    text = write_text(group)
    if path is None:
        sys.stdout.write(text)
        sys.stdout.flush()
    else:
        _replace(Path(path), text)


def _replace(path: Path, text: str) -> None:
    mode = _mode_for(path)
    try:
        fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    except OSError as e:
        raise OSError(e.errno, e.strerror, str(path)) from None
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.chmod(tmp, mode)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise


def _mode_for(path: Path) -> int:
    """The permission bits the written file gets: those of the file it replaces, else
    0666 less the process umask (mkstemp alone would leave 0600)."""
    try:
        return path.stat().st_mode & 0o7777
    except FileNotFoundError:
        umask = os.umask(0)
        os.umask(umask)
        return 0o666 & ~umask


def _args(args) -> str:
    return ", ".join(a.source() for a in args)


def _group(g: Group, level: int, out: list[str]) -> None:
    pad = INDENT * level
    out.append(f"{pad}{g.kind} ({_args(g.args)}) {{\n")
    for item in g.items:
        if isinstance(item, Attr):
            out.append(f"{pad}{INDENT}{item.name} : {item.value.source()};\n")
        elif isinstance(item, Complex):
            _complex(item, level + 1, out)
        elif isinstance(item, Group):
            _group(item, level + 1, out)
        else:
            raise TypeError(f"cannot write {type(item).__name__} inside {g.label()}")
    out.append(f"{pad}}}\n")


def _complex(c: Complex, level: int, out: list[str]) -> None:
    pad = INDENT * level
    if c.name == "values" and len(c.args) > 1:
        sep = ", \\\n" + pad + INDENT
        out.append(f"{pad}values({sep.join(a.source() for a in c.args)});\n")
    else:
        out.append(f"{pad}{c.name}({_args(c.args)});\n")
