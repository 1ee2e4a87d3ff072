import pytest

from cusp.char import benches as B
from cusp.spice import session

from fakecell import SPEC, fake_deck

ENV = B.Env(vdd=1.8)


def _chosen(tmp_path, a: float) -> dict:
    """The step check on a figure that moves with the relative step hs as 1 + a * hs (a made-up bench)."""
    parts = B.pincap(SPEC, "CLK", ENV, "step_x")
    # a coarse time scale keeps the ten halvings of a check that never converges short in ngspice; the figure
    # reads the relative step alone
    parts.scale = "1e-10"
    parts.measures = parts.measures + [f"let fig = 1 + {a!r} * tstep / 1e-10"]
    parts.figures = ["fig"]
    s = B.step_check(parts, "step_x", [(0.1e-9, 1e-15)], ENV, "rel_x")
    r = session.run(fake_deck(tmp_path, [s]), tmp_path / "run", SPEC.name, {s.table: (s.shape, s.names)})
    return r.values["step_x"][(0, 0)]


@pytest.mark.parametrize("a, rel", [
    (0.0161, 0.125),    # halving 0.125 moves the figure 0.2008%: just past the limit, so one more halving
    (0.0160, 0.25),     # halving 0.125 moves it 0.1996%: just under, so 0.25 (the coarser of that pair) is kept
])
def test_step_check_keeps_the_coarser_step_of_the_first_pair_under_0p2pct(tmp_path, a, rel):
    got = _chosen(tmp_path, a)
    assert got["conv"] == 1 and got["rel"] == pytest.approx(rel)
    assert got["dev"] < B.CONVERGED


def test_step_check_that_never_converges_says_so(tmp_path):
    got = _chosen(tmp_path, 1e6)
    assert got["conv"] == 0 and got["passes"] == B.KMAX
