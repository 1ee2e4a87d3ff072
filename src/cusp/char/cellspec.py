from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from importlib import resources


class CellSpecError(ValueError):
    pass


# the Liberty group that holds each kind's storage: ff, latch, or the clock gate's statetable
KIND_GROUP = {"flip_flop": "ff", "latch": "latch", "clock_gate": "statetable"}


@dataclass
class CellSpec:
    name: str
    kind: str
    output: str
    clock: str
    data: list[str]
    clear: str | None
    ff: dict
    arcs: dict
    pincap: dict
    window_kohm: float
    stored_nodes: list[str] = field(default_factory=list)
    nextstate_type: dict = field(default_factory=dict)
    test_cell: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    statetable: dict = field(default_factory=dict)
    source: str = field(repr=False, default="")

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[-1]

    def side_states(self, arc: str) -> list[dict]:
        try:
            states = self.arcs[arc]["side_states"]
        except KeyError as e:
            raise CellSpecError(f"{self.source}: no [arcs.{arc}] side_states") from e
        if not states:
            raise CellSpecError(f"{self.source}: [arcs.{arc}] lists no side state")
        return states


def available() -> list[str]:
    return sorted(p.name[:-5] for p in resources.files("cusp.cells").iterdir() if p.name.endswith(".toml"))


def load(short: str) -> CellSpec:
    """The cell file of a short name such as dfxtp_4; a cell with no file is an error naming those there are."""
    short = short.split("__", 1)[-1]
    path = resources.files("cusp.cells").joinpath(f"{short}.toml")
    if not path.is_file():
        raise CellSpecError(f"no cell file for {short}; cell files exist for: {', '.join(available())}")
    try:
        d = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CellSpecError(f"cells/{short}.toml: {e}") from e
    need = ["name", "kind", "output", "clock", "data", "arcs", "pincap", "window_kohm"]
    missing = [k for k in need if k not in d]
    if missing:
        raise CellSpecError(f"cells/{short}.toml: missing {', '.join(missing)}")
    group = KIND_GROUP.get(d["kind"])
    if group is None:
        raise CellSpecError(f"cells/{short}.toml: kind {d['kind']!r} is not one of {', '.join(KIND_GROUP)}")
    if group not in d:
        raise CellSpecError(f"cells/{short}.toml: a {d['kind']} needs a [{group}] table")
    other = [g for g in KIND_GROUP.values() if g != group and g in d]
    if other:
        raise CellSpecError(f"cells/{short}.toml: a {d['kind']} has no [{other[0]}] table")
    return CellSpec(name=d["name"], kind=d["kind"], output=d["output"], clock=d["clock"], data=list(d["data"]),
                    clear=d.get("clear"), ff=d.get("ff", {}), arcs=d["arcs"], pincap=d["pincap"],
                    window_kohm=float(d["window_kohm"]), stored_nodes=list(d.get("stored_nodes", [])),
                    nextstate_type=dict(d.get("nextstate_type", {})), test_cell=dict(d.get("test_cell", {})),
                    latch=dict(d.get("latch", {})), statetable=dict(d.get("statetable", {})),
                    source=f"cells/{short}.toml")
