from __future__ import annotations

import re
from importlib import resources

FIELD = re.compile(r"\$\{(\w+)\}")
HOLD_END = "1"           # s: the closing point of every piecewise-linear wave
TQ = 2.0 ** -50          # s (0.89 fs): breakpoints are whole multiples of it


def template(name: str) -> str:
    """The text of src/cusp/spice/templates/NAME.sp."""
    return resources.files("cusp.spice").joinpath("templates", f"{name}.sp").read_text()


def render(name: str, **fields) -> str:
    """Fill the ${name} fields of a template (ngspice's own $&var stays as it is).

    A field the template names but the caller did not give, or one given but not in the template,
    is an error: a deck is never written with a hole in it.
    """
    text = template(name)
    named = set(FIELD.findall(text))
    missing = named - fields.keys()
    extra = fields.keys() - named
    if missing or extra:
        raise KeyError(f"template {name}: missing fields {sorted(missing)}, unknown fields {sorted(extra)}")
    return FIELD.sub(lambda m: str(fields[m.group(1)]), text)


def indent(lines: list[str], n: int) -> str:
    pad = " " * n
    return "\n".join(pad + ln for ln in lines)


def pwl_lines(net: str, v0: str, edges: list[tuple[str, str, str]], tag: str) -> list[str]:
    """Control-language lines that rewrite source v_NET to a piecewise-linear wave.

    v0 is the starting level (an expression); each edge is (t50, level, tfull): the time its ramp
    crosses 50%, the level it goes to, and its full-swing time, all control-language expressions.
    The ramp runs from t50 - tfull/2 to t50 + tfull/2. Breakpoints that would not rise in time are
    counted into the vector `order_bad`, which the bench echoes so that Python refuses the point.

    The wave is built as a vector and handed to `alter` whole, so breakpoints keep full double
    precision (text through `$&` keeps six significant digits), rounded to whole multiples of TQ,
    which binary arithmetic holds exactly. Unrounded, a step forced onto a breakpoint could stop a
    fraction of a femtosecond short of it, and ngspice 45 then aborted with "Timestep too small" at
    that breakpoint (dfrtp_1 CLK->Q at 1 ps: D's edge at 1.82024 ns). `tlast`, half a step before
    the stop time, bounds the edges; the wave closes with a point at HOLD_END s, past any stop time.
    """
    vec = f"pw_{tag}_{net}"
    values = ["0", v0]
    checks: list[str] = []
    prev = "0"
    level = v0
    for k, (t50, new, tfull) in enumerate(edges):
        a, b = f"e_{tag}_{net}_{k}a", f"e_{tag}_{net}_{k}b"
        checks.append(f"let {a} = floor((({t50}) - ({tfull}) / 2) / {TQ!r} + 0.5) * {TQ!r}")
        checks.append(f"let {b} = floor(({a} + ({tfull})) / {TQ!r} + 0.5) * {TQ!r}")
        checks.append(f"let order_bad = order_bad + ({a} le {prev})")
        values += [a, level, b, new]
        level = new
        prev = b
    checks.append(f"let order_bad = order_bad + (tlast le {prev})")
    values += [HOLD_END, level]
    lines = checks + [f"let {vec} = vector({len(values)})"]
    lines += [f"let {vec}[{k}] = {v}" for k, v in enumerate(values)]
    lines.append(f"alter @v_{net}[pwl] = {vec}")
    return lines
