import csv
from pathlib import Path

import pytest

from cusp.check import playback as P

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "tests/cases/check/noise_dfxtp_4.lib"
CELL = "sky130_fd_sc_hd__dfxtp_4"
KEY = f"cusp:playback:extracted/{CELL}/D/low"


def rows_of(errors, pin="D", sense="low", source="csv"):
    """Point rows of one table with these table - direct errors (V); None: the point did not run."""
    out = []
    for k, e in enumerate(errors):
        out.append(dict(cell=CELL, netlist="extracted", pin=pin, sense=sense, source=source, point=f"i{k}",
                        width=(k + 1) * 1e-10, load=1e-14, table=1.0, direct=None if e is None else 1.0 - e,
                        rail=None if e is None else False, error=e,
                        verdict="fail" if e is None else P.verdict(e), state=None, first=None, runs=None,
                        probes=None, searches=None, widen=None, reason=""))
    return out


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("# pending list\ncusp:ops:read                 `cusp read` command not built (the parser exists)\n"
                    + text)
    return path


def listed(mv, key=KEY):
    return f"{key}   left out of lib/extracted: worst |table - direct| {mv} mV at i3 (make char run)\n"


# verdicts

@pytest.mark.parametrize("listed_mv, verdict", [(39.2, "left_out"), (35.7, "left_out"), (42.7, "left_out"),
                                                (35.6, "fail"), (42.8, "fail")])
def test_a_listed_miss_is_left_out_within_one_bisection_step(tmp_path, listed_mv, verdict):
    rows = rows_of([0.010, -0.0392, 0.020])
    (v,) = P.table_verdicts(rows, P.read_pending(pending_file(tmp_path, listed(listed_mv))))
    assert (v["worst"], v["verdict"], v["pending_row"]) == (pytest.approx(0.0392), verdict,
                                                           KEY if verdict == "left_out" else "")


def test_a_miss_not_listed_fails():
    rows = rows_of([0.010, 0.0392])
    assert P.table_verdicts(rows, {})[0]["verdict"] == "fail"
    assert P.table_verdicts(rows, None)[0]["verdict"] == "fail"
    assert P.table_verdicts(rows, {KEY.replace("/low", "/high"): 39.2})[0]["verdict"] == "fail"
    assert P.table_verdicts(rows, {KEY.replace("extracted", "plain"): 39.2})[0]["verdict"] == "fail"


def test_a_passing_table_with_a_row_still_passes():
    (v,) = P.table_verdicts(rows_of([0.010, -0.0249]), {KEY: 24.9})
    assert (v["verdict"], v["pending_row"]) == ("pass", "")
    assert "did not occur" in v["note"]


def test_a_point_that_did_not_run_fails_whatever_pending_says():
    (v,) = P.table_verdicts(rows_of([0.0392, None]), {KEY: 39.2})
    assert (v["worst"], v["verdict"]) == (None, "fail")


def test_a_listed_liberty_table_is_left_out_too():
    # cusp select plays back OUT/all/LIB.lib, which holds every table, and leaves out those judged left_out
    key = f"cusp:playback:extracted/{CELL}/CLK/low"
    (v,) = P.table_verdicts(rows_of([0.0392], pin="CLK", source="liberty"), {key: 39.2})
    assert (v["verdict"], v["pending_row"]) == ("left_out", key)


@pytest.mark.parametrize("order", [0, 1])
def test_two_tables_with_unequal_worst_errors(order):
    a, b = rows_of([0.004, -0.012], pin="D"), rows_of([0.030, 0.001, -0.011], pin="CLK", source="liberty")
    rows = a + b if order == 0 else b + a
    got = {v["pin"]: (v["points"], v["worst"], v["verdict"]) for v in P.table_verdicts(rows, None)}
    assert got == {"D": (2, pytest.approx(0.012), "pass"), "CLK": (3, pytest.approx(0.030), "fail")}
    # interleaved rows of the two tables
    rows = [r for pair in zip(a + a[:1], b) for r in pair]
    got = {v["pin"]: v["worst"] for v in P.table_verdicts(rows, None)}
    assert got == {"D": pytest.approx(0.012), "CLK": pytest.approx(0.030)}


def test_verdicts_csv():
    rows = rows_of([0.0392]) + rows_of([0.010, None], pin="CLK", source="liberty")
    text = P.verdicts_csv(P.table_verdicts(rows, {KEY: 40.0}))
    got = list(csv.reader(text.splitlines()))
    assert got == [["cell", "netlist", "pin", "sense", "source", "points", "worst_mv", "verdict", "pending_row"],
                   [CELL, "extracted", "D", "low", "csv", "1", "39.20", "left_out", KEY],
                   [CELL, "extracted", "CLK", "low", "liberty", "2", "", "fail", ""]]


# pending list

def test_pending_list_read(tmp_path):
    path = pending_file(tmp_path, listed(39.2) + "\n# a comment\n" + listed("37", KEY.replace("low", "high")))
    assert P.read_pending(path) == {KEY: 39.2, KEY.replace("low", "high"): 37.0}


def test_the_projects_pending_list_reads():
    assert isinstance(P.read_pending(ROOT / "signoff/pending"), dict)


@pytest.mark.parametrize("text, message", [
    ("cusp:noise:settle\n", "is not `KEY  reason`"),
    ("settle   no colon in the key\n", "is not `KEY  reason`"),
    (listed(39.2, f"cusp:playback:spice/{CELL}/D/low"), "is not cusp:playback:NETLIST/CELL/PIN/SENSE"),
    (listed(39.2, f"cusp:playback:extracted/{CELL}/D"), "is not cusp:playback:NETLIST/CELL/PIN/SENSE"),
    (listed(39.2, f"cusp:playback:extracted/{CELL}/D/rise"), "is not cusp:playback:NETLIST/CELL/PIN/SENSE"),
    (f"{KEY}   left out: worst 39.2 mV\n", "names 0 figures"),
    (f"{KEY}   worst |table - direct| 39.2 mV, then worst |table - direct| 30.1 mV\n", "names 2 figures"),
    (listed(39.2) + listed(39.0), "a second row"),
])
def test_garbled_pending_list_is_an_error(tmp_path, capsys, text, message):
    path = pending_file(tmp_path, text)
    with pytest.raises(P.NoiseCheckError, match=f"pending list .*pending line [34]: .*{message}"):
        P.read_pending(path)
    assert P.main([str(LIB), "-o", str(tmp_path / "run"), "--pending", str(path)]) == 1
    assert message in capsys.readouterr().out


def test_missing_pending_list_is_an_error(tmp_path, capsys):
    assert P.main([str(LIB), "-o", str(tmp_path / "run"), "--pending", str(tmp_path / "nokit_pending")]) == 1
    out = capsys.readouterr().out
    assert "pending list" in out and "is not there" in out and out.rstrip().endswith("(the check could not run)")


# the gate

def run_main(tmp_path, monkeypatch, rows, pending_text=None):
    monkeypatch.setattr(P, "playback", lambda *a, **k: rows)
    verdicts = tmp_path / "verdicts.csv"
    argv = [str(LIB), "-o", str(tmp_path / "run"), "--verdicts", str(verdicts)]
    if pending_text is not None:
        argv += ["--pending", str(pending_file(tmp_path, pending_text))]
    return P.main(argv), verdicts


def test_a_listed_miss_passes_the_gate(tmp_path, monkeypatch, capsys):
    rows = rows_of([0.010, -0.0392]) + rows_of([0.003, 0.004], pin="CLK", source="liberty")
    code, verdicts = run_main(tmp_path, monkeypatch, rows, listed(36.0))
    out = capsys.readouterr().out
    assert code == 0
    last = out.rstrip().splitlines()[-1]
    assert last == f"playback: PASS (4 points; 1 table left out and listed in {tmp_path}/pending)"
    assert f"- {CELL} D noise_immunity_low (csv): 39.2 mV over 2 points: left_out (listed as {KEY} at 36 mV)" in out
    assert f"- {CELL} CLK noise_immunity_low (liberty): 4.0 mV over 2 points: pass" in out
    assert "| i1 |" in out and "4 points: 3 pass, 1 fail." in out
    assert [r["verdict"] for r in csv.DictReader(verdicts.open())] == ["left_out", "pass"]


@pytest.mark.parametrize("pending_text", [None, listed(35.6), listed(36.0, KEY.replace("D/", "CLK/"))])
def test_a_miss_not_listed_within_a_step_fails_the_gate(tmp_path, monkeypatch, capsys, pending_text):
    rows = rows_of([0.010, -0.0392]) + rows_of([0.003, 0.004], pin="CLK", source="liberty")
    code, verdicts = run_main(tmp_path, monkeypatch, rows, pending_text)
    last = capsys.readouterr().out.rstrip().splitlines()[-1]
    assert code == 1 and last == "playback: FAIL (1 of 2 tables; 1 of 4 points beyond 25 mV or not run)"
    assert [r["verdict"] for r in csv.DictReader(verdicts.open())] == ["fail", "pass"]


def test_a_run_that_cannot_start_leaves_no_verdicts(tmp_path, capsys):
    verdicts = tmp_path / "verdicts.csv"
    verdicts.write_text("an earlier run's verdicts\n")
    assert P.main([str(LIB), "-o", str(tmp_path / "run"), "--verdicts", str(verdicts)]) == 1
    assert not verdicts.exists()
    assert capsys.readouterr().out.rstrip().endswith("playback: FAIL (the check could not run)")


def test_whole_playback_with_sessions_played_by_a_stand_in(tmp_path, monkeypatch, capsys):
    """Decks planned from the test library and a D table of a noise CSV, one a table; the sessions' CHK lines
    come from a stand-in that puts the D table about 39.2 mV (the nearest whole k) above its direct heights at one
    point."""
    noise = tmp_path / f"{CELL}.noise.csv"
    noise.write_text(",".join(P.CSV_COLUMNS) + "\n" + "".join(
        f"{CELL},extracted,D,low,{w},{c},{h},no,left_out,CLK=1 stored=1\n" for w, h in ((0.1, 1.2), (0.2, 1.0))
        for c in (0.0005, 0.0165315)))
    (tmp_path / f"{CELL}.noise_probes.csv").write_text(",".join(P.PROBE_COLUMNS) + "\n" + "".join(
        f"{CELL},extracted,{pin},low,{w},1,no,3.1,40\n" for pin, w in (("D", 0.1414), ("CLK", 1.3576))))
    planned = []
    worst = {}
    own_plan = P.plan

    def plan(*a, **k):
        planned[:] = own_plan(*a, **k)
        return planned

    def sessions(folders, timeout_s):
        assert folders == [r.folder for r in planned]
        out = []
        for r in planned:
            lines = []
            for p in r.points:
                miss = 0.0392 if (r.table.pin, p.label) == ("D", "i0") else 0.002
                k = round((p.expect - miss) * P.KFULL / 1.8)
                worst[r.table.pin] = max(worst.get(r.table.pin, 0.0), abs(p.expect - k * 1.8 / P.KFULL))
                lines += [f"CHK {p.tag} {name} = {x}" for name, x in
                          [("height", k * 1.8 / P.KFULL), ("k", k), ("rail", 0), ("bad", 0), ("state", 1),
                           ("first", p.first), ("runs", 14), ("probes", 2), ("searches", 2), ("widen", 0),
                           ("unsettled", 0)]]
            out.append((0, "\n".join(lines + ["CHK end"])))
        return out

    monkeypatch.setattr(P, "plan", plan)
    monkeypatch.setattr(P.chk, "run_decks", sessions)
    points = tmp_path / "points.txt"
    points.write_text("dfxtp_4:D:low 0.15 0.01\n")
    verdicts = tmp_path / "verdicts.csv"
    argv = [str(LIB), "--noise", str(noise), "-o", str(tmp_path / "run"), "--root", str(ROOT), "--points",
            str(points), "--verdicts", str(verdicts), "--pending", str(pending_file(tmp_path, listed(39.2)))]
    assert P.main(argv) == 0
    out = capsys.readouterr().out
    assert [r.folder.name for r in planned] == ["CLK_low", "D_low"]
    assert [p.label for p in planned[1].points] == ["i0", "beyond", "fixed"]
    # the CSV's winner first in D's table (CLK=1 stored=1 is state 3); the library's CLK table has no CSV
    assert [[p.first for p in r.points] for r in planned] == [[0, 0, 0], [3, 3, 3]]
    assert "| CLK=0 stored=1 | CLK=1 stored=1 | 14 |" in out
    assert out.rstrip().endswith(f"playback: PASS (6 points; 1 table left out and listed in {tmp_path}/pending)")
    assert list(csv.reader(verdicts.read_text().splitlines()))[1:] == [
        [CELL, "extracted", "CLK", "low", "liberty", "3", f"{worst['CLK'] * 1e3:.2f}", "pass", ""],
        [CELL, "extracted", "D", "low", "csv", "3", f"{worst['D'] * 1e3:.2f}", "left_out", KEY]]
    assert abs(worst["D"] - 0.0392) <= 1.8 / P.KFULL / 2
    # without the pending list the same run fails
    assert P.main(argv[:-2]) == 1
    assert capsys.readouterr().out.rstrip().endswith(
        "playback: FAIL (1 of 2 tables; 1 of 6 points beyond 25 mV or not run)")
