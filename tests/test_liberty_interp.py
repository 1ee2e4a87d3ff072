"""Table lookup: bilinear inside, linear extrapolation outside, 1-D and one-point axes.

cell_rise in interp_tables.lib: index_1 0.1, 0.2, 0.4; index_2 0.01, 0.03, 0.07;
rows 1.0 1.4 2.0 / 1.2 1.8 2.6 / 1.5 2.3 3.9. Expected values are worked by hand."""

import math
from pathlib import Path

import pytest

from cusp.liberty.errors import LibertyValueError
from cusp.liberty.interp import lookup
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file


@pytest.fixture
def liberty_cases() -> Path:
    """tests/cases/liberty, the hand-written Liberty inputs."""
    return Path(__file__).parent / "cases" / "liberty"


@pytest.fixture
def lib(liberty_cases):
    return Library(parse_file(liberty_cases / "interp_tables.lib"))


def _q(lib, kind):
    return lib.cell("dff_1").pin("Q").timings()[0].table(kind, lib)


@pytest.mark.parametrize("x1, x2, expected", [
    (0.15, 0.02, 1.35),   # first interval, off grid in both axes: rows 1.2, 1.5
    (0.3, 0.06, 2.95),    # last interval in both: t1 0.5, t2 0.75; rows 2.4, 3.5
    (0.5, 0.09, 5.55),    # beyond the last point in both: t1 1.5, t2 1.5; rows 3.0, 4.7
    (0.05, 0.0, 0.75),    # below the first point in both: t1 -0.5, t2 -0.5; rows 0.8, 0.9
    (0.1, 0.01, 1.0), (0.1, 0.07, 2.0), (0.4, 0.01, 1.5), (0.4, 0.07, 3.9),   # corners
    (0.2, 0.05, 2.2),     # on an index_1 line, between index_2 points
])
def test_bilinear_3x3(lib, x1, x2, expected):
    assert lookup(_q(lib, "cell_rise"), x1, x2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, expected", [(0.6, 3.5), (1.2, 6.5), (0.0, 0.5), (0.3, 2.0)])
def test_1d_with_template_index(lib, x, expected):
    table = lib.cell("dff_1").pin("D").timings()[0].table("rise_constraint", lib)
    assert lookup(table, x) == pytest.approx(expected, rel=1e-12)


def test_one_point_axis_is_constant_along_it(lib):
    table = _q(lib, "rise_transition")
    assert lookup(table, 0.5, 0.02) == pytest.approx(2.0)
    assert lookup(table, 7.0, 0.02) == pytest.approx(2.0)
    assert lookup(table, 7.0, 0.05) == pytest.approx(5.0)   # beyond 0.03: 1 + 2 x 2


def test_scalar_table(lib):
    assert lookup(_q(lib, "fall_transition"), 0.3) == 0.25


@pytest.mark.parametrize("kind, match", [
    ("cell_rise", "not strictly increasing"),
    ("cell_fall", "values are 2x"),
    ("rise_transition", "values hold nan"),
])
def test_bad_tables_refused(lib, kind, match):
    table = lib.cell("bad").pin("Y").timings()[0].table(kind, lib)
    with pytest.raises(LibertyValueError, match=match):
        lookup(table, 0.15, 0.02)


def test_wrong_argument_count_and_nonfinite_point(lib):
    with pytest.raises(LibertyValueError, match="needs x2"):
        lookup(_q(lib, "cell_rise"), 0.15)
    table = lib.cell("dff_1").pin("D").timings()[0].table("rise_constraint", lib)
    with pytest.raises(LibertyValueError, match="takes no second index"):
        lookup(table, 0.5, 0.02)
    with pytest.raises(LibertyValueError, match="not a finite number"):
        lookup(_q(lib, "cell_rise"), math.nan, 0.02)
