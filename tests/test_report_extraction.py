import pytest

from cusp.errors import KitError
from cusp.liberty.model import Timing
from cusp.liberty.parse import parse_text
from cusp.report.extraction import clk2q_tables, ends_and_middle, error_pct, kit_clk2q
from cusp.spice.kit import Kit

TIMING = """timing () {
  cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.3, 0.4", "0.5, 0.6"); }
  cell_fall (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, INDEX"); values ("0.3, 0.4", "0.5, 0.6"); }
}"""


def test_ends_and_middle():
    assert ends_and_middle(list(range(7))) == [0, 3, 6]
    assert ends_and_middle(list(range(6))) == [0, 2, 5]
    assert ends_and_middle([1.0, 2.0]) == [0, 1]
    assert ends_and_middle([1.0]) == [0]


def test_error_sign_and_size():
    # faster than the table is a negative error; 235.6 ps against 350.1 ps is -32.7%
    assert error_pct({"sim": 235.6e-12, "kit": 350.1e-12}) == pytest.approx(-32.705, abs=1e-3)
    assert error_pct({"sim": 385.11e-12, "kit": 350.1e-12}) == pytest.approx(10.0, abs=1e-2)


def test_kit_tables_in_seconds_and_farads():
    got = kit_clk2q(Kit(), "tt_025C_1v80", "dfxtp_4", 1e-9, 1e-12)
    i1, i2, rise = got["cell_rise"]
    _, _, fall = got["cell_fall"]
    assert len(i1) == len(rise) and len(i2) == len(rise[0])
    assert 1e-12 < i1[0] < 1e-10 and 1e-16 < i2[0] < 1e-13
    assert all(1e-11 < v < 5e-9 for row in rise + fall for v in row)
    # a heavier load is slower at every slew
    assert all(row[-1] > row[0] for row in rise + fall)


def test_rise_and_fall_must_share_indices():
    ok = clk2q_tables(Timing(parse_text(TIMING.replace("INDEX", "0.01"), "case")), 1e-9, 1e-12, "case")
    assert ok["cell_fall"][2][1][0] == pytest.approx(0.5e-9)
    assert ok["cell_rise"][1] == pytest.approx([1e-15, 1e-14])
    with pytest.raises(KitError, match="different indices"):
        clk2q_tables(Timing(parse_text(TIMING.replace("INDEX", "0.02"), "case")), 1e-9, 1e-12, "case")
