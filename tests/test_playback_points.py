from pathlib import Path

import pytest

from cusp.check import playback as P

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_4"
# a refined, non-doubling input_noise_width index (ns) and an index of inner loads (pF)
WIDTHS_NS = [0.02, 0.04, 0.08, 0.0951, 0.1131, 0.16, 0.2263, 0.32]
LOADS_PF = [0.0005, 0.00515068, 0.03479525, 0.053059, 0.54658]


def table(widths_ns=WIDTHS_NS, loads_pf=LOADS_PF, pin="CLK", sense="low"):
    ws, cs = [w * 1e-9 for w in widths_ns], [c * 1e-12 for c in loads_pf]
    values = [[1.8 - 0.1 * i - 0.01 * j for j in range(len(cs))] for i in range(len(ws))]
    return P.NoiseTable(CELL, pin, sense, "liberty", ws, cs, values, f"test {pin} {sense}")


def load_interval(t, p):
    (j,) = [j for j in range(len(t.loads) - 1)
            if p.load == pytest.approx((t.loads[j] + t.loads[j + 1]) / 2, rel=1e-9, abs=0)]
    return j


# points of a table

def test_a_point_in_every_width_interval_at_a_third_in_log_width():
    t = table()
    got = P.points(t)
    assert [p.label for p in got] == [f"i{i}" for i in range(7)] + ["beyond"]
    for i, p in enumerate(got[:-1]):
        lo, hi = t.widths[i], t.widths[i + 1]
        assert p.width == pytest.approx(lo * (hi / lo) ** (1 / 3), rel=1e-12)
        assert lo < p.width < hi
        assert p.expect == pytest.approx(P.table_height(t.widths, t.loads, t.values, p.width, p.load))
    # 0.08 -> 0.0951 ns is 1.19x, 0.0951 -> 0.1131 ns 1.19x, 0.1131 -> 0.16 ns 1.41x
    assert [p.width * 1e9 for p in got[2:5]] == pytest.approx([0.08 * 1.18875 ** (1 / 3), 0.0951 * 1.18927 ** (1 / 3),
                                                               0.1131 * 1.41468 ** (1 / 3)], rel=1e-4)
    assert (got[-1].width, got[-1].load) == pytest.approx((1.5 * 0.32e-9, 0.0005e-12))
    assert got[-1].expect == pytest.approx(t.values[-1][0])


def test_loads_cycle_from_the_end_with_more_width_intervals_than_load_intervals():
    t = table()
    got = P.points(t)[:-1]
    # 7 width intervals, 4 load intervals: the last width interval takes the last load interval
    assert [load_interval(t, p) for p in got] == [1, 2, 3, 0, 1, 2, 3]
    for p in got:
        assert p.load not in t.loads and p.width not in t.widths


def test_loads_cycle_from_the_end_with_fewer_width_intervals_than_load_intervals():
    t = table(WIDTHS_NS[:4])
    got = P.points(t)[:-1]
    assert [load_interval(t, p) for p in got] == [1, 2, 3]
    assert got[-1].load == pytest.approx((0.053059e-12 + 0.54658e-12) / 2)


def test_one_load_interval_serves_every_width_interval():
    t = table(loads_pf=[0.0005, 0.174876])
    assert [p.load for p in P.points(t)[:-1]] == pytest.approx([(0.0005e-12 + 0.174876e-12) / 2] * 7)


def test_points_are_fixed():
    assert [(p.width, p.load) for p in P.points(table())] == [(p.width, p.load) for p in P.points(table())]
    assert not hasattr(P, "POINTS_PER_TABLE")


@pytest.mark.parametrize("widths, loads", [([0.1], LOADS_PF), (WIDTHS_NS, [0.0005])])
def test_a_table_of_one_width_or_one_load_is_an_error(widths, loads):
    with pytest.raises(P.NoiseCheckError, match="needs at least two of each"):
        P.points(table(widths, loads))


# fixed points

def points_file(tmp_path, text, name="points.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_fixed_points_parsed(tmp_path):
    path = points_file(tmp_path, "# two points\n\ndfxtp_4:CLK:low 0.2026 0.3628  # 39 mV high\n"
                                 f"  {CELL}:CLK:high 0.0898 0.1216\n")
    got = P.read_points(path)
    assert [(f.table.spec, f.width, f.load) for f in got] == [
        ("dfxtp_4:CLK:low", pytest.approx(0.2026e-9), pytest.approx(0.3628e-12)),
        (f"{CELL}:CLK:high", pytest.approx(0.0898e-9), pytest.approx(0.1216e-12))]
    assert got[0].where == f"points file {path} line 3"
    low, high = table(), table(sense="high")
    placed = P.fixed_points(got, [low, high])
    assert [(p.table, p.label) for p in placed] == [(low, "fixed"), (high, "fixed")]
    assert placed[0].expect == pytest.approx(P.table_height(low.widths, low.loads, low.values, 0.2026e-9,
                                                            0.3628e-12))
    assert f"line 3" in placed[0].origin


def test_the_committed_points_file():
    got = P.read_points(ROOT / "tests/cases/playback_points.txt")
    assert [(f.table.spec, f.width * 1e9, f.load * 1e12) for f in got] == [
        ("dfxtp_4:CLK:low", pytest.approx(0.2026), pytest.approx(0.3628)),
        ("dfxtp_4:CLK:low", pytest.approx(0.0898), pytest.approx(0.1216))]
    (t,) = [table(sense="low", widths_ns=[0.02, 0.04, 0.08, 0.16, 0.32, 0.64], loads_pf=[0.0005, 0.54658])]
    assert len(P.fixed_points(got, [t])) == 2


@pytest.mark.parametrize("line, message", [
    ("dfxtp_4:CLK 0.2 0.3", "names no sense"),
    ("dfxtp_4:CLK:low 0.2", "is not CELL:PIN:SENSE WIDTH_NS LOAD_PF"),
    ("dfxtp_4:CLK:low 0.2 0.3 0.4", "is not CELL:PIN:SENSE WIDTH_NS LOAD_PF"),
    ("dfxtp_4:CLK:low 0.2ns 0.3", "not a number"),
    ("dfxtp_4:CLK:low -0.2 0.3", "out of range"),
    ("dfxtp_4:CLK:low nan 0.3", "out of range"),
    ("dfxtp_4:CLK:rise 0.2 0.3", "sense 'rise' is neither low nor high"),
])
def test_garbled_fixed_point_is_an_error(tmp_path, line, message):
    path = points_file(tmp_path, f"# fixed\ndfxtp_4:CLK:low 0.2026 0.3628\n{line}\n")
    with pytest.raises(P.NoiseCheckError, match=f"points file .*points.txt line 3: .*{message}"):
        P.read_points(path)


@pytest.mark.parametrize("text, message", [(None, "is not there"), ("# nothing\n", "holds no point")])
def test_missing_or_empty_points_file_is_an_error(tmp_path, capsys, text, message):
    path = tmp_path / "points.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(P.NoiseCheckError, match=message):
        P.read_points(path)
    assert P.main([str(ROOT / "tests/cases/check/noise_dfxtp_4.lib"), "-o", str(tmp_path), "--points",
                   str(path)]) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("line, message", [
    ("dfxtp_4:D:low 0.2 0.3", "dfxtp_4:D:low names no table among those played"),
    ("dfrtp_1:CLK:low 0.2 0.3", "dfrtp_1:CLK:low names no table among those played"),
    ("dfxtp_4:CLK:high 0.2 0.3", "dfxtp_4:CLK:high names no table among those played"),
    ("dfxtp_4:CLK:low 0.01 0.3", r"0.01 ns, 0.3 pF is off the table .* below its narrowest input_noise_width"),
    ("dfxtp_4:CLK:low 0.2 0.6", r"0.2 ns, 0.6 pF is off the table .* outside its total_output_net_capacitance"),
])
def test_fixed_point_off_the_tables_played_is_an_error(tmp_path, line, message):
    path = points_file(tmp_path, f"{line}\n")
    with pytest.raises(P.NoiseCheckError, match=f"points file .* line 1: {message}"):
        P.fixed_points(P.read_points(path), [table()])


# widths the char run simulated

def probe(width_ns, added, pin="CLK", sense="low", level=2):
    return P.Probe(CELL, pin, sense, width_ns * 1e-9, level, added, "probes CSV test line 2")


def fixed_at(t, width_ns, load_pf=0.02):
    f = P.FixedPoint(P.table_filter(f"dfxtp_4:{t.pin}:{t.sense}"), width_ns * 1e-9, load_pf * 1e-12, "points line 1")
    return P.fixed_points([f], [t])


@pytest.mark.parametrize("width_ns", [0.0951, 0.32, 0.02])
def test_point_at_a_grid_width_is_refused(width_ns):
    t = table()
    with pytest.raises(P.NoiseCheckError, match=rf"pin CLK, noise_immunity_low: point fixed \(points line 1\) at "
                                                rf"input_noise_width {width_ns:g} ns is the table's grid width"):
        P.refuse_simulated(fixed_at(t, width_ns), [])
    P.refuse_simulated(fixed_at(t, width_ns * (1 + 1e-5)), [])
    if width_ns > 0.02:
        P.refuse_simulated(fixed_at(t, width_ns * (1 - 1e-5)), [])


@pytest.mark.parametrize("added", [True, False])
@pytest.mark.parametrize("load_pf", [0.0005, 0.3])
def test_point_at_a_probe_width_is_refused_at_any_load(added, load_pf):
    t = table()
    probes = [probe(0.1345, added), probe(0.2, not added, sense="high"), probe(0.25, added, pin="D")]
    with pytest.raises(P.NoiseCheckError, match=rf"point fixed .* at input_noise_width 0.1345 ns is the width "
                                                rf"0.1345 ns of a refinement probe at level 2 \(added "
                                                rf"{'yes' if added else 'no'}; probes CSV test line 2\)"):
        P.refuse_simulated(fixed_at(t, 0.1345, load_pf), probes)
    P.refuse_simulated(fixed_at(t, 0.1345 * (1 + 1e-5), load_pf), probes)
    P.refuse_simulated(fixed_at(t, 0.1345 * (1 - 1e-5), load_pf), probes)
    # a probe of another sense or pin is not this table's
    P.refuse_simulated(fixed_at(t, 0.2, load_pf) + fixed_at(t, 0.25, load_pf), probes)


def test_a_table_point_at_a_probe_width_is_refused():
    t = table()
    i4 = P.points(t)[4]
    with pytest.raises(P.NoiseCheckError, match=r"point i4 at input_noise_width 0.126964 ns is the width"):
        P.refuse_simulated(P.points(t), [probe(i4.width * 1e9, False, level=3)])
    P.refuse_simulated(P.points(t), [probe(i4.width * 1e9 * (1 + 1e-5), False, level=3)])
