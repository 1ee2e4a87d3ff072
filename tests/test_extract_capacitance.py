import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

from cusp.extract import magic

CELL = "m1_wire"
NET = "WIRE"
WIDTH, HEIGHT = 20.0, 4.0       # um
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def tech_root() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic"


def draw_wire(folder: Path) -> tuple[Path, list[float]]:
    script = folder / "draw.tcl"
    script.write_text(f"load {CELL}\n"
                      f"box 0um 0um {WIDTH}um {HEIGHT}um\n"
                      "paint metal1\n"
                      f"label {NET} c metal1\n"
                      "units microns\n"
                      'puts "DRAWN [box values]"\n'
                      f"save {CELL}\n"
                      "quit -noprompt\n")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech_root() / "sky130A.magicrc"),
                           str(script)], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    drawn = [ln.split()[1:] for ln in proc.stdout.splitlines() if ln.startswith("DRAWN ")]
    assert proc.returncode == 0 and len(drawn) == 1, proc.stdout + proc.stderr
    return folder / f"{CELL}.mag", [float(v) for v in drawn[0]]


def metal1_caps() -> tuple[float, float]:
    # the extract section's variants blocks that apply to style ngspice(), i.e. the () variant
    area, perimeter = [], []
    inside, applies = False, True
    for line in (tech_root() / "sky130A.tech").read_text().splitlines():
        words = line.split()
        if line.strip() == "extract":
            inside = True
        elif inside and line.strip() == "end":
            break
        elif inside and words[:1] == ["variants"]:
            names = words[1].split(",")
            applies = "()" in names or "*" in names
        elif inside and applies and words[:3] == ["defaultareacap", "allm1", "metal1"]:
            area.append(float(words[3]))
        elif inside and applies and words[:3] == ["defaultperimeter", "allm1", "metal1"]:
            perimeter.append(float(words[3]))
    assert len(area) == 1 and len(perimeter) == 1, (area, perimeter)
    return area[0], perimeter[0]


def ground_cap(netlist: str) -> float:
    caps = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and NET in words[1:3]:
            other = words[2] if words[1] == NET else words[1]
            value = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", words[3])
            assert other in ("VSUBS", "0") and value, line
            caps.append(float(value[1]) * SUFFIX.get(value[2], 1.0))
    assert len(caps) == 1, netlist
    return caps[0]


def test_metal1_wire_ground_cap(tmp_path):
    mag, drawn = draw_wire(tmp_path)
    assert drawn == [0.0, 0.0, WIDTH, HEIGHT]

    kit = SimpleNamespace(pdk_root=Path(os.environ["PDK_ROOT"]), magic_rc=tech_root() / "sky130A.magicrc",
                          layout=lambda full: mag)
    netlist, _ = magic.run(kit, CELL, tmp_path / "extract")
    measured = ground_cap(netlist)

    area_cap, perimeter_cap = metal1_caps()           # aF/um^2, aF/um
    assert 5 < area_cap < 100 and 10 < perimeter_cap < 200
    # both terms are about half the total: a factor of 2 or a unit slip in either lands far outside 5 %
    hand = (WIDTH * HEIGHT * area_cap + 2 * (WIDTH + HEIGHT) * perimeter_cap) * 1e-18
    assert abs(measured - hand) <= 0.05 * hand, f"extracted {measured * 1e15:.4f} fF, hand {hand * 1e15:.4f} fF"
