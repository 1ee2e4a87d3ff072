"""One deck per cell: the head (models, the kit's subckt, sources, load), the sections, the tail."""
from __future__ import annotations

from cusp.char.benches import Section, _inputs, _net
from cusp.char.cellspec import CellSpec
from cusp.spice.deck import render

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def head(spec: CellSpec, corner, subckt: str, ports: list[str], models: str, extra_saves=()) -> str:
    nets = []
    for p in ports:
        nets.append(SUPPLY_NETS.get(p, _net(p)))
    pins = _inputs(spec)
    unknown = [p for p in ports if p not in SUPPLY_NETS and p not in pins and p != spec.output]
    if unknown:
        raise ValueError(f"{spec.name}: subckt ports {unknown} have no role in {spec.source}")
    sources = "\n".join(f"v_{_net(p)} {_net(p)} 0 pwl(0 0 1 0)" for p in pins)
    saves = " ".join([f"v({_net(spec.output)})"] + [f"v({_net(p)})" for p in pins] + [f"v_{_net(p)}#branch" for p in pins]
                     + ["vvpwr#branch"]
                     + [v for v in extra_saves if v != f"v({_net(spec.output)})"])
    return render("head", cell=spec.name, corner=corner.name, models=models, section=corner.process,
                  temp=repr(corner.temperature), subckt=subckt.strip(), vdd=repr(corner.voltage), sources=sources,
                  out=_net(spec.output), ports=" ".join(nets), saves=saves)


def deck(spec: CellSpec, corner, subckt: str, ports: list[str], models: str, sections: list[Section],
         extra_saves=()) -> str:
    parts = [head(spec, corner, subckt, ports, models, extra_saves)]
    parts += [s.text for s in sections]
    parts.append(render("tail"))
    return "\n".join(parts) + "\n"
