"""The search template's bracket rules on a made-up bench whose pass rule is a set limit of x."""
import pytest

from cusp.char import benches as B
from cusp.char.tables import full_bisection_count, search_table
from cusp.errors import SimError
from cusp.spice import session

from fakecell import SPEC, fake_deck

ENV = B.Env(vdd=1.8)


def _run(tmp_path, passes, idx1, idx2=(1e-11,)):
    timeline = ["let r1s = 0.1e-9", "let tstop = 0.3e-9"]
    waves = {"CLK": (0, []), "D": (0, [])}
    sec = B._search(SPEC, "srch", "made-up limit", "related_pin_transition", "constrained_pin_transition",
                    list(idx1), list(idx2), ENV, timeline, waves, [], passes, None, "-0.5e-9", "0.5e-9", "hi",
                    {"arc": "setup"}, 1e-15, "1")
    sec.text = "let rel_x = 1\n" + sec.text
    r = session.run(fake_deck(tmp_path, [sec]), tmp_path / "run", SPEC.name, {sec.table: (sec.shape, sec.names)})
    return sec, r.values["srch"]


def test_seeded_bracket_that_must_widen_and_closes_at_the_resolution(tmp_path):
    # limit 100 ps + 0.5 s1: 105 ps at the first point, 300 ps at the second, far outside its seeded bracket
    sec, res = _run(tmp_path, "(x ge 100e-12 + 0.5 * s1)", [1e-11, 4e-10])
    table = search_table(SPEC.name, sec, res)
    for (i, limit) in ((0, 105e-12), (1, 300e-12)):
        v = table["value"][i][0]
        assert limit <= v <= limit + max(B.RES_ABS, B.RES_REL * limit), (i, v)
    assert res[(0, 0)]["widen"] == 0 and res[(1, 0)]["widen"] >= 1
    # the full-range first point stops at the first halving within the resolution (1.05 ps at 105 ps): 10 of 1 ns
    assert res[(0, 0)]["steps"] == full_bisection_count(1e-9, 105e-12, relaxed=False) - 2 == 10
    # the first point runs the full range; the seeded second point spends fewer halvings
    assert res[(1, 0)]["steps"] < res[(0, 0)]["steps"] + res[(1, 0)]["widen"] + 2


def test_seeded_bracket_just_inside_needs_no_widening(tmp_path):
    sec, res = _run(tmp_path, "(x ge 100e-12 + 0.5 * s1)", [1e-11, 1.2e-11])
    assert res[(1, 0)]["widen"] == 0 and res[(1, 0)]["bracket"] == 0


def test_full_range_high_end_failing_is_simerror(tmp_path):
    sec, res = _run(tmp_path, "(x ge 1)", [1e-11])
    assert res[(0, 0)]["bracket"] == 2
    with pytest.raises(SimError, match="high end"):
        search_table(SPEC.name, sec, res)


def test_full_range_low_end_passing_in_the_one_state_is_simerror(tmp_path):
    sec, res = _run(tmp_path, "(x ge -1)", [1e-11])
    assert res[(0, 0)]["have"] == 0 and res[(0, 0)]["nolimit"] == 1
    with pytest.raises(SimError, match="no side state has a limit"):
        search_table(SPEC.name, sec, res)
