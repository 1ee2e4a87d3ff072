from __future__ import annotations

import re
from dataclasses import dataclass

from cusp.errors import CornerError

_NAME = re.compile(r"([a-z]{2})_(n?)(\d{2,3})C_(\d)v(\d{2})")


@dataclass(frozen=True)
class Corner:
    name: str            # tt_025C_1v80
    process: str         # tt: the section of the combined device models
    temperature: float   # C
    voltage: float       # V


def parse_corner(name: str) -> Corner:
    """tt_025C_1v80 -> Corner(tt, 25.0, 1.80); ss_n40C_1v60 -> Corner(ss, -40.0, 1.60)."""
    m = _NAME.fullmatch(name) if isinstance(name, str) else None
    if not m:
        raise CornerError(f"corner name {name!r} is not <process>_<temperature>C_<volts>v<hundredths>, "
                          "e.g. tt_025C_1v80 or ss_n40C_1v60")
    process, neg, temp, whole, frac = m.groups()
    t = float(temp)
    return Corner(name, process, -t if neg else t, float(f"{whole}.{frac}"))
