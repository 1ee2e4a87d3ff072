from pathlib import Path

import pytest

from cusp.check import playback as P
from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file

ROOT = Path(__file__).resolve().parents[1]
# one noise_immunity_low table of dfxtp_4 CLK in the library, widths 0.96, 1.92, 3.84 ns
LIB = ROOT / "tests/cases/check/noise_dfxtp_4.lib"
CELL = "sky130_fd_sc_hd__dfxtp_4"


def csv_text(columns, rows):
    return ",".join(columns) + "\n" + "".join(",".join(map(str, r)) + "\n" for r in rows)


PROBE = [CELL, "extracted", "CLK", "low", 1.3576, 1, "no", 4.2, 40]
D_ROWS = [[CELL, "extracted", "D", "low", w, c, 1.8, "yes", "no", "CLK=0 stored=0"] for w in (0.1, 0.2)
          for c in (0.0005, 0.0165315)]


def noise_pair(tmp_path, noise_rows=D_ROWS, probe_rows=(PROBE, PROBE[:2] + ["D"] + PROBE[3:4] + [0.1414] + PROBE[5:])):
    noise = tmp_path / f"{CELL}.noise.csv"
    noise.write_text(csv_text(P.CSV_COLUMNS, noise_rows))
    if probe_rows is not None:
        (tmp_path / f"{CELL}.noise_probes.csv").write_text(csv_text(P.PROBE_COLUMNS, probe_rows))
    return noise


def lib():
    return Library(parse_file(LIB))


def test_probes_file_beside_the_noise_csv(tmp_path):
    assert P.probes_path(tmp_path / f"{CELL}.noise.csv") == tmp_path / f"{CELL}.noise_probes.csv"
    with pytest.raises(P.NoiseCheckError, match="does not end in .noise.csv"):
        P.probes_path(tmp_path / f"{CELL}.csv")


def test_probe_rows_read(tmp_path):
    path = tmp_path / "p.csv"
    path.write_text(csv_text(P.PROBE_COLUMNS, [PROBE, PROBE[:4] + [2.7153, 3, "yes", 0, 0]]))
    got = P.read_probes(path, lib(), "extracted")
    assert [(q.cell, q.pin, q.sense, q.level, q.added) for q in got] == [(CELL, "CLK", "low", 1, False),
                                                                        (CELL, "CLK", "low", 3, True)]
    assert [q.width for q in got] == pytest.approx([1.3576e-9, 2.7153e-9])
    assert got[1].where == f"probes CSV {path} line 3"


@pytest.mark.parametrize("text, message", [
    ("cell,netlist,pin\n", "the header is"),
    (csv_text(P.PROBE_COLUMNS, []), "holds no rows"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:8]]), "line 2: 8 fields, expected 9"),
    (csv_text(P.PROBE_COLUMNS, [["nokit_dfxtp_9"] + PROBE[1:]]), "line 2: cell 'nokit_dfxtp_9' is not in the library"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:1] + ["plain"] + PROBE[2:]]), "line 2: netlist 'plain', but the library's"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:2] + ["Q"] + PROBE[3:]]), "line 2: pin 'Q' is not an input pin"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:3] + ["both"] + PROBE[4:]]), "line 2: sense 'both' is neither low nor high"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:4] + ["1.3ns"] + PROBE[5:]]), "line 2: width, level, .* is not a number"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:4] + [0] + PROBE[5:]]), "line 2: input_noise_width 0.0 ns is out of range"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:5] + [4] + PROBE[6:]]), "line 2: level 4 is not one of 1, 2, 3"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:5] + [1.5] + PROBE[6:]]), "line 2: width, level, .* is not a number"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:6] + ["maybe"] + PROBE[7:]]), "line 2: added 'maybe' is neither yes nor no"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:7] + [-1] + PROBE[8:]]), "line 2: miss_mv -1.0 is not a finite figure"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:7] + ["inf"] + PROBE[8:]]), "line 2: miss_mv inf is not a finite figure"),
    (csv_text(P.PROBE_COLUMNS, [PROBE[:8] + [-3]]), "line 2: transients -3 is negative"),
    (csv_text(P.PROBE_COLUMNS, [PROBE, PROBE[:8] + [2.5]]), "line 3: width, level, .* is not a number"),
])
def test_garbled_probes_file_is_an_error(tmp_path, text, message):
    noise = noise_pair(tmp_path, probe_rows=None)
    (tmp_path / f"{CELL}.noise_probes.csv").write_text(text)
    with pytest.raises(P.NoiseCheckError, match=f"probes CSV .*{CELL}.noise_probes.csv:? {message}"):
        P.plan(LIB, [noise], tmp_path / "run", ROOT)


def test_missing_probes_file_beside_a_noise_csv_is_an_error(tmp_path, capsys):
    noise = noise_pair(tmp_path, probe_rows=None)
    with pytest.raises(P.NoiseCheckError, match=f"probes CSV .*{CELL}.noise_probes.csv is not there"):
        P.plan(LIB, [noise], tmp_path / "run", ROOT)
    assert P.main([str(LIB), "--noise", str(noise), "-o", str(tmp_path / "run"), "--root", str(ROOT)]) == 1
    out = capsys.readouterr().out
    assert "noise_probes.csv is not there" in out and out.rstrip().endswith("playback: FAIL (the check could not run)")


def test_missing_probes_file_given_alone_is_an_error(tmp_path):
    with pytest.raises(P.NoiseCheckError, match="probes CSV .*nokit.noise_probes.csv is not there"):
        P.plan(LIB, [], tmp_path / "run", ROOT, probes=[tmp_path / "nokit.noise_probes.csv"])


def test_liberty_only_playback_without_probes_is_an_error(tmp_path, capsys):
    with pytest.raises(P.NoiseCheckError, match="no probes CSV"):
        P.plan(LIB, [], tmp_path / "run", ROOT)
    assert P.main([str(LIB), "-o", str(tmp_path / "run"), "--root", str(ROOT)]) == 1
    assert "no probes CSV" in capsys.readouterr().out


@pytest.mark.parametrize("rows, unrecorded", [
    ([PROBE], "pin D, noise_immunity_low"),
    ([PROBE[:2] + ["D"] + PROBE[3:4] + [0.1414] + PROBE[5:]], "pin CLK, noise_immunity_low"),
    ([PROBE[:3] + ["high"] + PROBE[4:], PROBE[:2] + ["D"] + PROBE[3:4] + [0.1414] + PROBE[5:]],
     "pin CLK, noise_immunity_low"),
])
def test_table_with_no_probe_row_is_an_error(tmp_path, rows, unrecorded):
    noise = noise_pair(tmp_path, probe_rows=rows)
    with pytest.raises(P.NoiseCheckError, match=f"the char run's refinement of cell {CELL}, {unrecorded} is not "
                                                "recorded"):
        P.plan(LIB, [noise], tmp_path / "run", ROOT)


def test_probes_of_a_table_not_selected_are_not_needed(tmp_path):
    noise = noise_pair(tmp_path, probe_rows=[PROBE])
    (run,) = P.plan(LIB, [noise], tmp_path / "run", ROOT, only=["dfxtp_4:CLK:low"])
    assert (run.table.pin, len(run.points)) == ("CLK", 3)


def test_probes_given_besides_those_of_the_noise_csvs(tmp_path):
    noise = noise_pair(tmp_path, probe_rows=[PROBE[:2] + ["D"] + PROBE[3:4] + [0.1414] + PROBE[5:]])
    more = tmp_path / "more.csv"
    more.write_text(csv_text(P.PROBE_COLUMNS, [PROBE]))
    runs = P.plan(LIB, [noise], tmp_path / "run", ROOT, probes=[more])
    assert [(r.table.pin, r.folder.relative_to(tmp_path)) for r in runs] == [
        ("CLK", Path("run", CELL, "CLK_low")), ("D", Path("run", CELL, "D_low"))]
    for r in runs:
        deck = (r.folder / "deck.sp").read_text()
        assert f"noise_immunity_low of {r.table.pin}" in deck.splitlines()[0]
        assert deck.count("echo \"CHK p") == len(P.CHK_NAMES) * len(r.points)


def test_the_probe_width_refuses_a_fixed_point(tmp_path):
    noise = noise_pair(tmp_path)
    points = tmp_path / "points.txt"
    points.write_text("dfxtp_4:CLK:low 1.3576 0.01\n")
    with pytest.raises(P.NoiseCheckError, match=r"pin CLK, noise_immunity_low: point fixed \(points file .* line 1\) "
                                                r"at input_noise_width 1.3576 ns is the width 1.3576 ns of a "
                                                r"refinement probe at level 1 \(added no; probes CSV .* line 2\)"):
        P.plan(LIB, [noise], tmp_path / "run", ROOT, fixed=P.read_points(points))
    points.write_text("dfxtp_4:CLK:low 1.3576136 0.01\n")
    runs = P.plan(LIB, [noise], tmp_path / "run", ROOT, fixed=P.read_points(points))
    assert [p.label for p in runs[0].points] == ["i0", "i1", "beyond", "fixed"]


# also_in_liberty left_out

def test_left_out_table_is_played_from_the_csv(tmp_path):
    rows = [r[:8] + ["left_out"] + r[9:] for r in D_ROWS]
    lib_ = lib()
    head = P.read_header(lib_, LIB)
    (t,) = P.csv_tables(noise_pair(tmp_path, rows), lib_, head, "extracted", P.liberty_tables(lib_, head, LIB))
    assert (t.pin, t.sense, t.source) == ("D", "low", "csv")


@pytest.mark.parametrize("placed", ["left_out", "no"])
def test_left_out_table_the_library_holds_is_an_error(tmp_path, placed):
    rows = [[CELL, "extracted", "CLK", "low", w, c, 1.8, "yes", placed, "CLK=0 stored=1"] for w in (0.96, 1.92)
            for c in (0.0005, 0.0165315)]
    with pytest.raises(P.NoiseCheckError, match=f"pin CLK, noise_immunity_low: marked also_in_liberty {placed}, "
                                                "but the library holds its group"):
        P.plan(LIB, [noise_pair(tmp_path, rows)], tmp_path / "run", ROOT)


def test_a_table_given_twice_is_an_error(tmp_path):
    noise = noise_pair(tmp_path)
    with pytest.raises(P.NoiseCheckError, match="pin D, noise_immunity_low: the same table as"):
        P.plan(LIB, [noise, noise], tmp_path / "run", ROOT)
