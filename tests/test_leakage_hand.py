"""Leakage of one dfxtp_4 state (extracted netlist) against a second transient of its own deck: the state set by
a stimulus written here by hand (slower edges, other times), held five times longer, and the power read from the
supply VPWR alone. Within 5%; the next state in power order (!CLK&D&Q, about half) and a factor 2 both fall
outside it."""
from cusp.char import benches as B
from cusp.char import cellspec, leakage
from cusp.char.benches import Section
from cusp.char.deckplan import deck
from cusp.spice import session
from cusp.spice.corner import parse_corner
from cusp.spice.kit import Kit

STATE = "!CLK&D&!Q"
HAND = """* table hand: !CLK&D&!Q by hand: D low, a clock pulse stores 0, CLK falls, then D rises; held 50 ms
echo "MARK hand"
rusage time
option method=gear gmin=1e-15
alter @v_d[pwl] = [ 0 0 5e-9 0 5.05e-9 1.8 1 1.8 ]
alter @v_clk[pwl] = [ 0 0 1e-9 0 1.05e-9 1.8 3e-9 1.8 3.05e-9 0 1 0 ]
tran 1e-10 50e-3 0 5e-3
echo "TRAN hand"
meas tran ip find i(vvpwr) at=49e-3
meas tran q find v(q) at=49e-3
let p = -1.8 * ip
echo "RES hand 0 0 p = $&p"
echo "RES hand 0 0 q = $&q"
destroy all
"""


def test_dfxtp_4_state_against_a_second_transient(tmp_path):
    kit, corner = Kit(), parse_corner("tt_025C_1v80")
    spec = cellspec.load("dfxtp_4")
    sec = leakage.section(spec, [STATE], B.Env(vdd=corner.voltage))
    hand = Section("hand", "hand", HAND, ["p", "q"], (1, 1))
    subckt, ports = kit.subckt("dfxtp_4", "extracted")
    text = deck(spec, corner, subckt, ports, str(kit.models), [sec, hand])
    r = session.run(text, tmp_path / "run", spec.name, {s.table: (s.shape, s.names) for s in (sec, hand)})
    got = leakage.leakage_states(spec.name, sec, r.values["leakage"], corner.voltage)[0]["power"]
    again = r.values["hand"][(0, 0)]
    assert again["q"] < 0.18, again
    assert abs(got / again["p"] - 1) < 0.05, (got, again["p"])
