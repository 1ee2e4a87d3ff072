"""A made-up cell for bench tests: linear capacitors on its inputs and a resistor holding Q low, simulated
with an empty model library, so a deck runs in well under a second."""
from cusp.char.cellspec import CellSpec
from cusp.spice.corner import parse_corner
from cusp.char.deckplan import deck

C_CLK = 2.0e-15      # F
C_D = 1.5e-15        # F
SUBCKT = f""".subckt nokit_capcell CLK D Q VGND VNB VPB VPWR
c_clk CLK VGND {C_CLK!r}
c_d D VGND {C_D!r}
r_q Q VGND 1k
.ends
"""
PORTS = ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"]
SPEC = CellSpec(name="nokit_capcell", kind="flip_flop", output="Q", clock="CLK", data=["D"], clear=None,
                ff={"states": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"}, arcs={},
                pincap={"CLK": {"D": 0, "Q": 0}, "D": {"CLK": 0, "Q": 0}}, window_kohm=1.0,
                source="tests/fakecell.py")
CORNER = parse_corner("tt_025C_1v80")


def fake_deck(tmp_path, sections) -> str:
    models = tmp_path / "empty_models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    return deck(SPEC, CORNER, SUBCKT, PORTS, str(models), sections)
