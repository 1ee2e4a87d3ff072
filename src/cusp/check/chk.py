"""What the own checks share: filling their own templates, and reading the CHK lines a session echoes."""
from __future__ import annotations

import math
import re
from importlib import resources

_FIELD = re.compile(r"\$\{(\w+)\}")
_CHK = re.compile(r"^CHK (\S+) (\w+) = (\S+)\s*$")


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
