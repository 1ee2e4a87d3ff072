from pathlib import Path

import pytest

from cusp.check import playback as P
from cusp.liberty.model import Group, Library, Value
from cusp.liberty.parse import parse_file

import libedit

ROOT = Path(__file__).resolve().parents[1]
# noise_immunity_low of dfxtp_4 CLK from the check's own bisection at its grid points (see the file's comment)
LIB = ROOT / "tests/cases/check/noise_dfxtp_4.lib"
CELL = "sky130_fd_sc_hd__dfxtp_4"
# noise_immunity_high (V) of dfxtp_4 CLK from the check's own bisection at the same grid (0.96, 1.92, 3.84 ns;
# 0.0005, 0.0165315 pF)
HIGH = [[1.29375, 1.29375], [1.18125, 1.18125], [1.1109375, 1.1109375]]


def edited(tmp_path, name, edit):
    return libedit.edited(LIB, tmp_path, name, edit)


def q_timing(lib):
    return lib.cells()[0].pin("Q").timings()[0].group


def csv_text(rows, columns=P.CSV_COLUMNS):
    return ",".join(columns) + "\n" + "".join(",".join(map(str, r)) + "\n" for r in rows)


def probe_rows(pin, sense, widths_ns):
    """Level-1 refinement probes of the char run at the log midpoint of every width interval, none added."""
    return [[CELL, "extracted", pin, sense, round((a * b) ** 0.5, 6), 1, "no", 4.2, 40]
            for a, b in zip(widths_ns, widths_ns[1:])]


def probes_file(path, tables):
    """A CELL.noise_probes.csv at path with probes of tables [(pin, sense, widths_ns)]."""
    path.write_text(csv_text([r for pin, sense, ws in tables for r in probe_rows(pin, sense, ws)],
                             P.PROBE_COLUMNS))
    return path


LIB_WIDTHS = [0.96, 1.92, 3.84]


def lib_probes(tmp_path, senses=("low",)):
    """The probes CSV of the test library's CLK tables."""
    return probes_file(tmp_path / f"{CELL}.lib.noise_probes.csv", [("CLK", s, LIB_WIDTHS) for s in senses])


# interpolation and verdict

WIDTHS = [1e-10, 2e-10, 4e-10]
LOADS = [1e-15, 3e-15]
VALUES = [[1.0, 0.9], [0.8, 0.6], [0.5, 0.2]]


def test_interpolation_off_the_grid_in_both_axes():
    assert P.table_height(WIDTHS, LOADS, VALUES, 3e-10, 2e-15) == pytest.approx((0.8 + 0.6 + 0.5 + 0.2) / 4)
    assert P.table_height(WIDTHS, LOADS, VALUES, 3.5e-10, 1.5e-15) == pytest.approx(
        0.25 * 0.75 * 0.8 + 0.75 * 0.75 * 0.5 + 0.25 * 0.25 * 0.6 + 0.75 * 0.25 * 0.2)
    assert P.table_height(WIDTHS, LOADS, VALUES, 1.5e-10, 2.5e-15) == pytest.approx(
        0.5 * 0.25 * 1.0 + 0.5 * 0.25 * 0.8 + 0.5 * 0.75 * 0.9 + 0.5 * 0.75 * 0.6)
    assert P.table_height(WIDTHS, LOADS, VALUES, 4e-10, 3e-15) == pytest.approx(0.2)


def test_beyond_the_widest_width_the_widest_value_stands():
    assert P.table_height(WIDTHS, LOADS, VALUES, 6e-10, 1e-15) == pytest.approx(0.5)
    assert P.table_height(WIDTHS, LOADS, VALUES, 6e-9, 2e-15) == pytest.approx(0.35)
    with pytest.raises(ValueError, match="input_noise_width"):
        P.table_height(WIDTHS, LOADS, VALUES, 0.5e-10, 1e-15)
    with pytest.raises(ValueError, match="total_output_net_capacitance"):
        P.table_height(WIDTHS, LOADS, VALUES, 3e-10, 4e-15)


def test_points_between_the_grid_points():
    t = P.NoiseTable(CELL, "CLK", "low", "liberty", WIDTHS, LOADS, VALUES, "test")
    got = [(p.label, p.width, p.load, p.expect) for p in P.points(t)]
    assert [g[0] for g in got] == ["i0", "i1", "beyond"]
    u = 2 ** (1 / 3) - 1   # both intervals double
    assert got[0][1:] == pytest.approx((1e-10 * 2 ** (1 / 3), 2e-15, (1 - u) * 0.95 + u * 0.7))
    assert got[1][1:] == pytest.approx((2e-10 * 2 ** (1 / 3), 2e-15, (1 - u) * 0.7 + u * 0.35))
    assert got[2][1:] == pytest.approx((6e-10, 1e-15, 0.5))


@pytest.mark.parametrize("error, verdict", [(0.0249, "pass"), (0.0251, "fail"), (-0.0249, "pass"),
                                            (-0.0251, "fail")])
def test_bound_of_25_mV(error, verdict):
    assert P.BOUND_V == 0.025
    assert P.verdict(error) == verdict


@pytest.mark.parametrize("errors", [(0.01, -0.02), (-0.02, 0.01)])
def test_worst_error_of_a_table(errors):
    rows = [dict(cell=CELL, netlist="extracted", pin="CLK", sense="low", source="liberty", error=e,
                 verdict=P.verdict(e)) for e in errors]
    (v,) = P.table_verdicts(rows, None)
    assert (v["points"], v["worst"], v["verdict"]) == (2, pytest.approx(0.02), "pass")
    rows[1] |= dict(error=None, verdict="fail")
    (v,) = P.table_verdicts(rows, None)
    assert (v["points"], v["worst"], v["verdict"]) == (2, None, "fail")


# with ngspice

def test_library_from_its_own_runs_passes(tmp_path, capsys):
    verdicts = tmp_path / "verdicts.csv"
    assert P.main([str(LIB), "-o", str(tmp_path), "--root", str(ROOT), "--probes", str(lib_probes(tmp_path)),
                   "--verdicts", str(verdicts)]) == 0
    out = capsys.readouterr().out
    assert "3 points: 3 pass, 0 fail." in out
    assert ("| sky130_fd_sc_hd__dfxtp_4 | CLK | noise_immunity_low | liberty | beyond | 5760.00 | 0.500 | 903.5 |"
            in out)
    assert out.rstrip().endswith("playback: PASS (3 points)")
    (head, row) = verdicts.read_text().splitlines()
    assert head == ",".join(P.VERDICT_COLUMNS) and row.startswith(f"{CELL},extracted,CLK,low,liberty,3,")
    assert row.endswith(",pass,")
    deck = (tmp_path / CELL / "CLK_low" / "deck.sp").read_text()
    assert "save q xdut.a_475_413# xdut.a_634_183# xdut.a_891_413# xdut.a_1062_300#" in deck
    assert "set num_threads=1" in deck and "tran 1e-11 " in deck


def test_low_and_high_swapped_fail(tmp_path, monkeypatch):
    def swap(lib):
        timing = q_timing(lib)
        low = timing.groups("noise_immunity_low")[0]
        high = Group("noise_immunity_low", list(low.args), [c.copy() for c in low.items])
        high.complex("values").args = [Value.floats(r) for r in HIGH]
        low.kind = "noise_immunity_high"
        timing.items.append(high)

    # the point of the last width interval of each table alone: one miss fails a table
    own = P.points
    monkeypatch.setattr(P, "points", lambda t: own(t)[-2:-1])
    rows = P.playback(edited(tmp_path, "swapped.lib", swap), [], tmp_path / "run", ROOT,
                      probes=[lib_probes(tmp_path, P.SENSES)])
    by_sense = {r["sense"]: r for r in rows}
    assert len(rows) == 2 and {s: r["verdict"] for s, r in by_sense.items()} == {"low": "fail", "high": "fail"}
    low = by_sense["low"]
    assert low["point"] == "i1"
    u = (1.92 * 2 ** (1 / 3) - 1.92) / 1.92
    assert low["table"] == pytest.approx((1 - u) * 1.18125 + u * 1.1109375)
    assert low["direct"] < low["table"] - P.BOUND_V and low["rail"] is False


def test_width_index_in_ns_as_if_ps_fails(tmp_path):
    def shrink(lib):
        for g in (lib.template("cusp_noise_3x2_test"), q_timing(lib).groups("noise_immunity_low")[0]):
            g.complex("index_1").args = [Value.floats([0.96e-3, 1.92e-3, 3.84e-3])]

    # a CSV of D at 1-6 ps, all rail (1.8 V), passes in the same run
    noise = tmp_path / f"{CELL}.noise.csv"
    noise.write_text(csv_text([[CELL, "extracted", "D", "low", w, c, 1.8, "yes", "no", "CLK=1 stored=0"]
                               for w in (0.001, 0.002, 0.004) for c in (0.0005, 0.0165315)]))
    probes_file(tmp_path / f"{CELL}.noise_probes.csv", [("D", "low", [0.001, 0.002, 0.004]),
                                                         ("CLK", "low", [0.96e-3, 1.92e-3, 3.84e-3])])
    rows = P.playback(edited(tmp_path, "ps.lib", shrink), [noise], tmp_path / "run", ROOT)
    liberty = [r for r in rows if r["source"] == "liberty"]
    assert [r["verdict"] for r in liberty] == ["fail"] * 3
    assert all(r["rail"] and r["direct"] == pytest.approx(1.8) for r in liberty)
    assert liberty[-1]["width"] == pytest.approx(5.76e-12)
    assert [(r["pin"], r["verdict"], r["rail"]) for r in rows if r["source"] == "csv"] == [("D", "pass", True)] * 3


# bad input

def test_misspelled_stored_node_is_an_error(tmp_path, monkeypatch):
    text = (ROOT / "src/cusp/cells/dfxtp_4.toml").read_text()
    (tmp_path / "dfxtp_4.toml").write_text(text.replace('"a_634_183#"', '"a_634_138#"'))
    monkeypatch.setattr(P, "CELLS", tmp_path)
    with pytest.raises(P.NoiseCheckError, match=r"stored node\(s\) a_634_138# .* not in \.subckt"):
        P.playback(LIB, [], tmp_path / "run", ROOT, probes=[lib_probes(tmp_path)])


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(P.NoiseCheckError, match=r"netlist .*sky130_fd_sc_hd__dfxtp_4\.spice .* is not there"):
        P.playback(LIB, [], tmp_path / "run", tmp_path, probes=[lib_probes(tmp_path)])


def test_missing_noise_csv_is_an_error(tmp_path, capsys):
    with pytest.raises(P.NoiseCheckError, match=r"noise CSV .*nokit_dfxtp_9\.noise\.csv is not there"):
        P.playback(LIB, [tmp_path / "nokit_dfxtp_9.noise.csv"], tmp_path / "run", ROOT)
    assert P.main([str(LIB), "--noise", str(tmp_path / "nokit_dfxtp_9.noise.csv"), "-o", str(tmp_path)]) == 1
    assert "is not there" in capsys.readouterr().out


GOOD = [CELL, "extracted", "D", "low", 0.1, 0.0005, 1.5, "no", "no", "CLK=0 stored=1"]


@pytest.mark.parametrize("text, message", [
    ("cell,netlist,pin\n", "the header is"),
    (csv_text([]), "holds no rows"),
    (csv_text([GOOD[:7]]), "7 fields"),
    (csv_text([GOOD[:9]]), "line 2: 9 fields, expected 10"),
    (csv_text([r[:9] for r in [GOOD]], P.CSV_COLUMNS[:9]), "the header is"),
    (csv_text([GOOD[:6] + ["high"] + GOOD[7:]]), "not a number"),
    (csv_text([GOOD[:3] + ["both"] + GOOD[4:]]), "neither low nor high"),
    (csv_text([GOOD[:2] + ["Q"] + GOOD[3:]]), "line 2: pin 'Q' is not an input pin"),
    (csv_text([GOOD[:7] + ["maybe"] + GOOD[8:]]), "rail 'maybe' is neither yes nor no"),
    (csv_text([GOOD[:8] + ["maybe"] + GOOD[9:]]), "also_in_liberty 'maybe' is not one of yes, no, left_out"),
    (csv_text([GOOD, GOOD[:5] + [0.0165315] + GOOD[6:8] + ["yes"] + GOOD[9:]]),
     "differs from the table's earlier rows"),
    (csv_text([GOOD[:1] + ["plain"] + GOOD[2:]]), "the library's netlist is extracted"),
    (csv_text([["nokit_dfxtp_9"] + GOOD[1:]]), "not in the library"),
    (csv_text([GOOD[:6] + [2.5] + GOOD[7:]]), "not within 0..1.8 V"),
    (csv_text([GOOD[:7] + ["yes"] + GOOD[8:]]), "rail yes with a height of 1.5 V"),
    (csv_text([GOOD, GOOD[:5] + [0.002] + GOOD[6:], GOOD[:4] + [0.2] + GOOD[5:]]), "do not fill"),
    (csv_text([GOOD, GOOD]), "a second row"),
])
def test_garbled_noise_csv_is_an_error(tmp_path, text, message):
    path = tmp_path / f"{CELL}.noise.csv"
    path.write_text(text)
    with pytest.raises(P.NoiseCheckError, match=message):
        P.playback(LIB, [path], tmp_path / "run", ROOT)


def test_noise_csv_read_in_seconds_farads_and_volts(tmp_path):
    path = tmp_path / f"{CELL}.noise.csv"
    path.write_text(csv_text([[CELL, "extracted", "D", "high", w, c, h, "no", "no", st]
                              for w, c, h, st in [(0.2, 0.0005, 1.2, "CLK=0 stored=0"),
                                                  (0.1, 0.0005, 1.5, "CLK=1 stored=0"),
                                                  (0.2, 0.01, 1.1, "CLK=0 stored=1"),
                                                  (0.1, 0.01, 1.4, "CLK=1 stored=1")]]))
    lib = Library(parse_file(LIB))
    (t,) = P.csv_tables(path, lib, P.read_header(lib, LIB), "extracted")
    assert (t.cell, t.pin, t.sense, t.source) == (CELL, "D", "high", "csv")
    assert t.widths == pytest.approx([1e-10, 2e-10])
    assert t.loads == pytest.approx([5e-16, 1e-14])
    assert t.values == [[1.5, 1.4], [1.2, 1.1]]
    assert t.states == [["CLK=1 stored=0", "CLK=1 stored=1"], ["CLK=0 stored=0", "CLK=0 stored=1"]]


def test_library_without_noise_tables_is_an_error(tmp_path):
    def strip(lib):
        timing = q_timing(lib)
        timing.items = [i for i in timing.items if not isinstance(i, Group)]

    with pytest.raises(P.NoiseCheckError, match="nothing to check"):
        P.playback(edited(tmp_path, "none.lib", strip), [], tmp_path / "run", ROOT)


def test_noise_table_in_the_wrong_timing_group_is_an_error(tmp_path):
    def clear(lib):
        q_timing(lib).set("timing_type", "falling_edge")

    with pytest.raises(P.NoiseCheckError, match="expected timing_type rising_edge"):
        P.playback(edited(tmp_path, "edge.lib", clear), [], tmp_path / "run", ROOT)


@pytest.mark.parametrize("verdicts, code", [(["pass", "pass"], 0), (["pass", "fail"], 1), (["fail", "pass"], 1)])
def test_main_exits_1_on_a_miss(tmp_path, monkeypatch, capsys, verdicts, code):
    row = dict(cell="nokit_dfxtp_9", netlist="extracted", pin="CLK", sense="low", source="liberty", point="i9",
               width=2.88e-9, load=8.5e-15, table=0.93, direct=0.92, rail=False, error=0.01, state="CLK=0 stored=1",
               first="CLK=0 stored=0", runs=23, probes=0, searches=2, widen=1, reason="")
    monkeypatch.setattr(P, "playback", lambda *a, **k: [row | dict(verdict=v) for v in verdicts])
    assert P.main([str(LIB), "-o", str(tmp_path)]) == code
    out = capsys.readouterr().out
    assert ("| nokit_dfxtp_9 | CLK | noise_immunity_low | liberty | i9 | 2880.00 | 8.500 | 930.0 | 920.0 | no | 10.0 | "
            "CLK=0 stored=1 | CLK=0 stored=0 | 23 |") in out
    assert ("Search: 46 transients over 2 points run (the first state bisected from 4 steps either side of the "
            "table's own value, each other once at the lowest height so far); 2 bracket ends moved out; 2 other "
            "states failed there and were searched below it; the first state held the lowest at 0 of 2 points "
            "below the rail.") in out
    assert "- nokit_dfxtp_9 CLK noise_immunity_low (liberty): 10.0 mV over 2 points: " + \
        ("pass" if code == 0 else "fail") in out
    assert f"(run {tmp_path})" in out and "Tables: all tables." in out
    last = out.rstrip().splitlines()[-1]
    assert last == ("playback: PASS (2 points)" if code == 0 else
                    "playback: FAIL (1 of 1 tables; 1 of 2 points beyond 25 mV or not run)")


# table filters

def both_senses(lib):
    low = q_timing(lib).groups("noise_immunity_low")[0]
    high = Group("noise_immunity_high", list(low.args), [c.copy() for c in low.items])
    high.complex("values").args = [Value.floats(r) for r in HIGH]
    q_timing(lib).items.append(high)


def four_tables(tmp_path):
    """(library, noise CSV): CLK low and high in the library, D low and high in the CSV; the probes CSV of all
    four beside the noise CSV."""
    noise = tmp_path / f"{CELL}.noise.csv"
    noise.write_text(csv_text([[CELL, "extracted", "D", s, w, c, 1.8, "yes", "no", "CLK=0 stored=0"]
                               for s in P.SENSES for w in (0.1, 0.2) for c in (0.0005, 0.0165315)]))
    probes_file(tmp_path / f"{CELL}.noise_probes.csv", [(pin, s, ws) for pin, ws in (("CLK", LIB_WIDTHS),
                                                                                    ("D", [0.1, 0.2]))
                                                        for s in P.SENSES])
    return edited(tmp_path, "both.lib", both_senses), noise


def kept(tmp_path, specs):
    path, noise = four_tables(tmp_path)
    lib = Library(parse_file(path))
    head = P.read_header(lib, path)
    tables = P.liberty_tables(lib, head, path) + P.csv_tables(noise, lib, head, "extracted")
    assert len(tables) == 4
    return [(t.pin, t.sense, t.source) for t in P.select_tables(tables, [P.table_filter(s) for s in specs], "test")]


@pytest.mark.parametrize("spec, table", [("dfxtp_4:D:high", ("D", "high", "csv")),
                                         (f"{CELL}:CLK:low", ("CLK", "low", "liberty")),
                                         ("dfxtp_4:CLK:high", ("CLK", "high", "liberty"))])
def test_filter_keeps_one_table_of_four(tmp_path, spec, table):
    path, noise = four_tables(tmp_path)
    (run,) = P.plan(path, [noise], tmp_path / "run", ROOT, only=[spec])
    assert {(p.table.pin, p.table.sense, p.table.source) for p in run.points} == {table}
    assert len(run.points) == len(P.points(run.table))
    assert (tmp_path / "run" / CELL / f"{table[0]}_{table[1]}" / "deck.sp").is_file()


def test_cell_and_pin_keep_both_senses(tmp_path):
    assert kept(tmp_path, ["dfxtp_4:CLK"]) == [("CLK", "low", "liberty"), ("CLK", "high", "liberty")]
    assert kept(tmp_path, [f"{CELL}:D", "dfxtp_4:D:low"]) == [("D", "low", "csv"), ("D", "high", "csv")]
    assert len(kept(tmp_path, [])) == 4


@pytest.mark.parametrize("spec", ["dfxtp_4:CLK:high", "dfxtp_4:D", "nokit_dfxtp_9:CLK", "dfxtp_4:clk"])
def test_filter_matching_no_table_is_an_error(tmp_path, capsys, spec):
    with pytest.raises(P.NoiseCheckError, match=f"table filter '{spec}' matches no noise table of .*noise_dfxtp_4"):
        P.plan(LIB, [], tmp_path / "run", ROOT, only=["dfxtp_4:CLK:low", spec])
    assert P.main([str(LIB), "-o", str(tmp_path), "--root", str(ROOT), "--only", spec]) == 1
    assert f"table filter '{spec}' matches no noise table" in capsys.readouterr().out


@pytest.mark.parametrize("spec, message", [("dfxtp_4", "not CELL:PIN or CELL:PIN:SENSE"),
                                           ("dfxtp_4:CLK:low:x", "not CELL:PIN or CELL:PIN:SENSE"),
                                           ("dfxtp_4::low", "not CELL:PIN or CELL:PIN:SENSE"),
                                           ("dfxtp_4:CLK :low", "not CELL:PIN or CELL:PIN:SENSE"),
                                           ("dfxtp_4:CLK:rise", "sense 'rise' is neither low nor high"),
                                           ("dfxtp_4:CLK:Low", "sense 'Low' is neither low nor high")])
def test_garbled_filter_is_an_error(tmp_path, spec, message):
    with pytest.raises(P.NoiseCheckError, match=f"table filter '{spec}'.*{message}"):
        P.plan(LIB, [], tmp_path / "run", ROOT, only=[spec])


def test_selection_file_with_a_comment(tmp_path, monkeypatch, capsys):
    select = tmp_path / "select.txt"
    select.write_text("# the rail side of the clock, then D\n\ndfxtp_4:CLK:high  # 1.8 V at the widest\n"
                      f"  {CELL}:D:low\n")
    assert P.read_selection(select) == ["dfxtp_4:CLK:high", f"{CELL}:D:low"]
    assert kept(tmp_path, P.read_selection(select)) == [("CLK", "high", "liberty"), ("D", "low", "csv")]
    got = []

    def fake(*a, only, **k):
        got.append(only)
        return []

    monkeypatch.setattr(P, "playback", fake)
    assert P.main([str(LIB), "-o", str(tmp_path), "--only", "dfxtp_4:CLK", "--select", str(select)]) == 1
    assert got == [["dfxtp_4:CLK", "dfxtp_4:CLK:high", f"{CELL}:D:low"]]
    out = capsys.readouterr().out
    assert f"Tables: only dfxtp_4:CLK, dfxtp_4:CLK:high, {CELL}:D:low." in out
    assert out.rstrip().endswith("playback: FAIL (no point was played back)")


@pytest.mark.parametrize("text, message", [(None, "is not there"), ("", "holds no table filter"),
                                           ("# only a comment\n\n", "holds no table filter"),
                                           ("dfxtp_4:CLK\ndfxtp_4:CLK:both\n", "line 2: table filter"),
                                           (b"\xff\xfe", "is not text")])
def test_missing_or_garbled_selection_file_is_an_error(tmp_path, capsys, text, message):
    select = tmp_path / "nokit_select.txt"
    if isinstance(text, str):
        select.write_text(text)
    elif text is not None:
        select.write_bytes(text)
    with pytest.raises(P.NoiseCheckError, match=f"selection file .*nokit_select.txt.* {message}"):
        P.read_selection(select)
    assert P.main([str(LIB), "-o", str(tmp_path), "--select", str(select)]) == 1
    assert message in capsys.readouterr().out


def _liberty_rows(lib_path, sense="low", bump=0.0, as_sense=None):
    """CSV rows of the library's CLK table of `sense`, marked also_in_liberty, written as of `as_sense`; the state
    CLK at its idle level, stored (i + j) % 2."""
    lib = Library(parse_file(lib_path))
    (t,) = [u for u in P.liberty_tables(lib, P.read_header(lib, lib_path), lib_path) if u.sense == sense]
    as_sense = as_sense or sense
    return [[CELL, "extracted", t.pin, as_sense, w * 1e9, c * 1e12,
             t.values[i][j] + (bump if (i, j) == (0, 0) else 0.0), "no", "yes",
             f"CLK={0 if as_sense == 'low' else 1} stored={(i + j) % 2}"]
            for i, w in enumerate(t.widths) for j, c in enumerate(t.loads)]


def test_csv_copy_of_a_liberty_table_is_compared_not_played(tmp_path):
    path = tmp_path / f"{CELL}.noise.csv"
    path.write_text(csv_text(_liberty_rows(LIB) + [GOOD, GOOD[:4] + [0.2] + GOOD[5:]]))
    lib = Library(parse_file(LIB))
    head = P.read_header(lib, LIB)
    (own,) = P.liberty_tables(lib, head, LIB)
    got = P.csv_tables(path, lib, head, "extracted", [own])
    assert [(t.pin, t.sense) for t in got] == [("D", "low")]
    # the CSV's states go to the library's own table, which is played back
    assert own.states == [[f"CLK=0 stored={(i + j) % 2}" for j in range(2)] for i in range(3)]


@pytest.mark.parametrize("bump, sense, message", [
    (0.002, "low", "differs from the library's group"),
    (0.0, "high", "the library holds 0 such groups"),
])
def test_csv_copy_that_disagrees_with_the_liberty_fails(tmp_path, bump, sense, message):
    rows = _liberty_rows(LIB, "low", bump, as_sense=sense)
    path = tmp_path / f"{CELL}.noise.csv"
    path.write_text(csv_text(rows))
    with pytest.raises(P.NoiseCheckError, match=message):
        P.playback(LIB, [path], tmp_path / "run", ROOT)


def test_a_glitch_before_the_set_up_has_settled_is_an_error(tmp_path, monkeypatch):
    # the glitch moved to 0.25 ns, within the storing CLK pulse (0.1 to 0.4 ns), where Q and the stored nodes
    # of the state whose stored value differs from the operating point's are still moving: not a value
    own = P.points
    monkeypatch.setattr(P, "points", lambda t: own(t)[:1])
    monkeypatch.setattr(P, "T_SETTLED", 0.25e-9)
    rows = P.playback(LIB, [], tmp_path / "run", ROOT, probes=[lib_probes(tmp_path)])
    assert len(rows) == 1 and rows[0]["verdict"] == "fail" and rows[0]["direct"] is None
    assert rows[0]["reason"].startswith("the set-up has not settled when the glitch starts: in ")
