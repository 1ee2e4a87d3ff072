"""The sections of one cell's deck: which bench runs for which table, side state and grid.

Grids are the kit's own table indices of the same arc (seconds and farads here); every side state
the cell file allows gets its own section, and the worst is taken when the tables are made.
"""
from __future__ import annotations

from cusp.char import benches as B
from cusp.char.cellspec import CellSpec


def _tag(*parts) -> str:
    return "_".join(str(p) for p in parts).lower()


def sections(spec: CellSpec, grids: dict, env: B.Env, tsteps: dict) -> list[B.Section]:
    """All sections of the cell, in a fixed order. grids: arc -> (index_1, index_2) in s and F;
    tsteps: bench template name -> time step (s)."""
    out: list[B.Section] = []
    cmin = grids["clk2q"][1][0]                        # constraint and capacitance benches: lightest load
    for k, st in enumerate(spec.side_states("clk2q")):
        out.append(B.clk2q(spec, st, *grids["clk2q"], env, _tag("clk2q", k)))
    if spec.clear:
        for k, st in enumerate(spec.side_states("clear")):
            out.append(B.clear(spec, st, *grids["clear"], env, _tag("clear", k)))
    for check in ("setup", "hold"):
        for sense in ("rise", "fall"):
            for k, st in enumerate(spec.side_states("setup")):
                out.append(B.setup_hold(spec, st, check, sense, *grids[check], env, _tag(check, sense, k), cmin))
    if spec.clear:
        for check in ("recovery", "removal"):
            for k, st in enumerate(spec.side_states("recovery")):
                out.append(B.recovery_removal(spec, st, check, *grids[check], env, _tag(check, k), cmin))
    for sense in ("rise", "fall"):
        for k, st in enumerate(spec.side_states(f"min_pulse_width_{spec.clock}")):
            out.append(B.min_pulse_width(spec, st, spec.clock, sense, grids[f"mpw_{spec.clock}"], env,
                                         _tag("mpw", spec.clock, sense, k), cmin))
    if spec.clear:
        for k, st in enumerate(spec.side_states(f"min_pulse_width_{spec.clear}")):
            out.append(B.min_pulse_width(spec, st, spec.clear, "fall", grids[f"mpw_{spec.clear}"], env,
                                         _tag("mpw", spec.clear, "fall", k), cmin))
    for pin in B._inputs(spec):
        out.append(B.pincap(spec, pin, grids["pincap_slew"], env, _tag("pincap", pin), cmin))
    for s in out:
        s.meta["tstep"] = tsteps[s.kind if s.kind != "sweep" else s.meta["arc"]]
        s.text = f"let tstep = {s.meta['tstep']!r}\n" + s.text
    return out
