"""Added widths go into a noise table in width order, each with its values, rail flags and winning states."""
import pytest

from cusp.char.cellrun import _with_added


def test_added_widths_in_width_order():
    idx1, idx2 = [1e-9, 2e-9, 4e-9], [1e-15, 9e-15]
    val = [[1.8, 1.7], [1.2, 1.1], [1.0, 0.9]]
    rail = [[True, False], [False, False], [False, False]]
    win = [[0, 0], [1, 1], [0, 1]]
    added = {2.8284271247461903e-09: {"values": [1.1, 1.0], "rail": [False, False], "win": [1, 0]},
             1.4142135623730951e-09: {"values": [1.5, 1.4], "rail": [False, False], "win": [0, 1]}}
    w, v, r, k = _with_added(idx1, idx2, val, rail, win, added)
    assert w == [1e-9, pytest.approx(1.41421356e-9), 2e-9, pytest.approx(2.82842712e-9), 4e-9]
    assert v == [[1.8, 1.7], [1.5, 1.4], [1.2, 1.1], [1.1, 1.0], [1.0, 0.9]]
    assert r[0] == [True, False] and k[1] == [0, 1] and k[3] == [1, 0]


def test_nothing_added_leaves_the_table():
    idx1, val = [1e-9, 2e-9], [[1.8], [1.2]]
    assert _with_added(idx1, [1e-15], val, [[True], [False]], [[0], [0]], {}) == (idx1, val, [[True], [False]],
                                                                                  [[0], [0]])
