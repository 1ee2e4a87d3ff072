from cusp.char import benches as B
from cusp.char.tables import pincap_value
from cusp.spice import session

from fakecell import C_CLK, C_D, SPEC, fake_deck

ENV = B.Env(vdd=1.8)


def test_pincap_of_linear_capacitors_is_c_within_1pct(tmp_path):
    secs = [B.step_check(B.pincap(SPEC, "CLK", ENV, "step_pincap"), "step_pincap", [(0.1e-9, 1e-15)], ENV,
                         "rel_pincap")]
    for pin in ("CLK", "D"):
        tag = f"pincap_{pin.lower()}"
        secs.append(B.sweep(B.pincap(SPEC, pin, ENV, tag), tag, [0.1e-9], [1e-15], ENV, "rel_pincap"))
    r = session.run(fake_deck(tmp_path, secs), tmp_path / "run", SPEC.name, {s.table: (s.shape, s.names) for s in secs})
    for s, c in zip(secs[1:], (C_CLK, C_D)):
        got = pincap_value(SPEC.name, s, r.values[s.table], ENV.vdd)
        for k in ("rise_capacitance", "fall_capacitance"):
            assert abs(got[k] / c - 1) < 0.01, (s.table, k, got[k], c)
