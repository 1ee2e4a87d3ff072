"""The round-trip driver: identical, planted differences named by place, unreadable files and dead children
(exit 2), results in the order given whatever order the children end in."""
import os
import signal
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

from cusp.check import roundtrip
from cusp.liberty.model import Attr, Value
from cusp.liberty.parse import parse_file
from cusp.liberty.write import write_file

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
OTHER = CASES / "merge_a.lib"
GARBLED = CASES / "bad_string.lib"
CELL = "library(small) / cell(small__dff_1)"


# jobs handed to the driver's children (module level, so that a spawned child can import them)

def _table(g, pin, table):
    cell = g.groups("cell")[0]
    timing = [p for p in cell.groups("pin") if p.name == pin][0].groups("timing")[0]
    return timing.groups(table)[0].complex("values")


def _change_value(g, table="cell_rise"):
    values = _table(g, "Q", table)
    row = values.args[0].text.split(", ")
    row[1] = row[1][:-1] + "1"
    values.args[0] = Value(", ".join(row), True)


def _change_two_values(g):
    _change_value(g, "cell_rise")
    _change_value(g, "cell_fall")


def _drop_area(g):
    cell = g.groups("cell")[0]
    cell.items = [i for i in cell.items if not (isinstance(i, Attr) and i.name == "area")]


def _swap_clk_d(g):
    items = g.groups("cell")[0].items
    pins = [k for k, i in enumerate(items) if getattr(i, "kind", None) == "pin"]
    a, b = pins[0], pins[1]
    items[a], items[b] = items[b], items[a]


EDITS = {"value": _change_value, "two values": _change_two_values, "drop": _drop_area, "swap": _swap_clk_d}


def planted_job(kind, path, out_dir, limit):
    """The product's round trip with a writer that edits a copy of the tree before writing it."""
    def planted_write(group, copy):
        g = group.copy()
        EDITS[kind](g)
        write_file(g, copy)
    roundtrip.write_file = planted_write
    return roundtrip.round_trip_file(path, out_dir, limit)


def dying_job(how, victim, path, out_dir, limit):
    if Path(path).name == victim:
        if how == "exit":
            os._exit(3)
        if how == "kill":
            os.kill(os.getpid(), signal.SIGKILL)
        raise RuntimeError("planted failure")
    return roundtrip.round_trip_file(path, out_dir, limit)


def sleepy_job(slow, log, path, out_dir, limit):
    row = roundtrip.round_trip_file(path, out_dir, limit)
    time.sleep(1.0 if Path(path).name == slow else 0.0)
    with open(log, "a") as f:
        f.write(Path(path).name + "\n")
    return row


def _run(capsys, args, job=roundtrip.round_trip_file):
    rc = roundtrip.main([str(a) for a in args], job=job)
    out = capsys.readouterr()
    return rc, out.out, out.err


def test_small_case_round_trips_identical_with_its_report(tmp_path, capsys):
    report = tmp_path / "roundtrip.md"
    rc, out, err = _run(capsys, [SMALL, "-o", tmp_path / "out", "-j", "1", "--report", report])
    assert rc == 0, out + err
    assert out.splitlines()[0].startswith(f"{SMALL}: identical; ")
    assert parse_file(tmp_path / "out" / "small.lib") == parse_file(SMALL)
    text = report.read_text()
    assert text.startswith("# Round trip of Liberty files\n")
    assert "-o " in text and "-j 1" in text and " UTC, " in text and "cores on the machine" in text
    row = [ln for ln in text.splitlines() if ln.startswith("| small.lib |")]
    assert len(row) == 1 and row[0].endswith("| identical |")
    assert "Total: 1 file, 1 identical, 0 with differences, 0 errors;" in text
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out", "roundtrip.md"]


PLACES = {
    "value": [f"{CELL} / pin(Q) / timing() / cell_rise(del_2_2) / values: arguments 1, number 2: "
              "0.8500000000 against 0.8500000001"],
    "drop": [f"{CELL} / area: attribute area against attribute cell_footprint"],
    "swap": [f"{CELL} / pin(CLK): group pin(CLK) against group pin(D)",
             f"{CELL} / pin(D): group pin(D) against group pin(CLK)"],
}

# a dropped item shifts every later item of its group, which the item-by-item comparer counts too
COUNTS = {"value": 1, "swap": 2}


def test_planted_differences_are_found_and_placed(tmp_path, capsys):
    files = []
    for kind in PLACES:
        files.append(tmp_path / kind / "small.lib")
        files[-1].parent.mkdir()
        files[-1].write_bytes(SMALL.read_bytes())
    for kind, path in zip(PLACES, files):
        out = tmp_path / f"out_{kind}"
        report = tmp_path / f"{kind}.md"
        rc, text, err = _run(capsys, [path, "-o", out, "-j", "1", "--report", report], partial(planted_job, kind))
        assert rc == 1, (kind, text, err)
        head, *listed = text.splitlines()
        assert head.startswith(f"{path}: {COUNTS[kind]} difference" if kind in COUNTS else f"{path}: "), (kind, head)
        assert PLACES[kind][0] in listed[0], (kind, listed)
        for place in PLACES[kind]:
            assert any(place in ln for ln in listed), (kind, place, listed)
            assert f"- `{place}" in report.read_text(), (kind, place)
        assert (out / "small.lib").is_file()


def test_differences_just_past_the_limit_are_counted(tmp_path, capsys):
    job = partial(planted_job, "two values")
    rc, out, _ = _run(capsys, [SMALL, "-o", tmp_path / "a", "-j", "1", "--limit", "1"], job)
    assert rc == 1
    assert out.splitlines()[0].startswith(f"{SMALL}: 2 differences;")
    assert out.splitlines()[2] == "    and 1 more"
    rc, out, _ = _run(capsys, [SMALL, "-o", tmp_path / "b", "-j", "1", "--limit", "2"], job)
    assert rc == 1
    assert "more" not in out and len([ln for ln in out.splitlines() if ln.startswith("    ")]) == 2


def test_missing_file_is_exit_2_with_one_line(tmp_path):
    missing = tmp_path / "missing.lib"
    done = subprocess.run([sys.executable, "-m", "cusp.check.roundtrip", str(SMALL), str(missing), "-o",
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr == f"python -m cusp.check.roundtrip: error: {missing}: no such file\n"
    assert not (tmp_path / "out").exists()


def test_garbled_file_is_exit_2_and_named(tmp_path, capsys):
    rc, out, _ = _run(capsys, [GARBLED, SMALL, "-o", tmp_path / "out", "-j", "2"])
    assert rc == 2
    lines = out.splitlines()
    assert lines[0].startswith(f"{GARBLED}: error: read: LibertySyntaxError: {GARBLED}:5:26: unterminated string")
    assert lines[1].startswith(f"{SMALL}: identical;")
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["small.lib"]


def test_a_stale_copy_is_removed_before_the_read(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / GARBLED.name).write_text("stale\n")
    rc, _, _ = _run(capsys, [GARBLED, "-o", out, "-j", "1"])
    assert rc == 2
    assert list(out.iterdir()) == []


def test_child_that_dies_or_raises_is_exit_2(tmp_path, capsys):
    for how, says in (("exit", "child exited with status 3 before it sent a result"),
                      ("kill", "child was killed by SIGKILL before it sent a result"),
                      ("raise", "child raised RuntimeError: planted failure")):
        rc, out, err = _run(capsys, [SMALL, OTHER, "-o", tmp_path / how, "-j", "2"],
                            partial(dying_job, how, SMALL.name))
        assert rc == 2, (how, out, err)
        lines = out.splitlines()
        assert lines[0] == f"{SMALL}: error: {says}; 0.01 MB", (how, lines)
        assert lines[1].startswith(f"{OTHER}: identical;")
        assert lines[2].startswith("2 files: 1 identical, 0 with differences, 1 error;")


def test_output_keeps_input_order_whatever_order_children_end(tmp_path, capsys):
    for slow, ended in ((SMALL.name, [OTHER.name, SMALL.name]), (OTHER.name, [SMALL.name, OTHER.name])):
        log = tmp_path / f"ended_{slow}"
        rc, out, _ = _run(capsys, [SMALL, OTHER, "-o", tmp_path / slow, "-j", "2"], partial(sleepy_job, slow, log))
        assert rc == 0
        assert log.read_text().split() == ended
        assert [ln.split(":")[0] for ln in out.splitlines()[:2]] == [str(SMALL), str(OTHER)]


def test_bad_arguments_are_exit_2(tmp_path, capsys):
    twin = tmp_path / "twin" / "small.lib"
    twin.parent.mkdir()
    twin.write_bytes(SMALL.read_bytes())
    cases = [
        ([SMALL, "-o", tmp_path / "o", "-j", "0"], "-j 0 is not at least 1"),
        ([SMALL, "-o", tmp_path / "o", "--limit", "0"], "--limit 0 is not at least 1"),
        ([SMALL, twin, "-o", tmp_path / "o"], f"{twin} and {SMALL} would both be written to"),
        ([twin, "-o", twin.parent], f"{twin}: its copy would overwrite it"),
        ([SMALL, "-o", SMALL], f"{SMALL}: not a folder"),
        ([SMALL, "-o", tmp_path / "o", "--report", tmp_path / "nofolder" / "r.md"], "does not exist"),
        ([CASES, "-o", tmp_path / "o"], f"{CASES}: not a regular file"),
    ]
    for args, says in cases:
        rc, out, err = _run(capsys, args)
        assert rc == 2, (args, out, err)
        assert out == "" and len(err.splitlines()) == 1 and says in err, (args, err)
    assert not (tmp_path / "o").exists()


def test_exit_status_is_the_worst_in_both_orders():
    assert roundtrip.exit_status(["identical", "identical"]) == 0
    assert roundtrip.exit_status(["identical", "differs"]) == 1
    assert roundtrip.exit_status(["differs", "identical"]) == 1
    assert roundtrip.exit_status(["differs", "error"]) == 2
    assert roundtrip.exit_status(["error", "differs"]) == 2


def test_largest_file_starts_first_in_both_orders():
    assert roundtrip.start_order([1, 2]) == [1, 0]
    assert roundtrip.start_order([2, 1]) == [0, 1]
    assert roundtrip.start_order([3, 3, 5]) == [2, 0, 1]


def _row(**kw):
    row = {"file": "x.lib", "equal": True, "total": 0, "differences": [], "numbers": 1, "attributes": 1}
    row.update(kw)
    return row


def test_undecided_comparer_result_is_an_error():
    assert roundtrip.verdict(_row()) == ("identical", "identical")
    assert roundtrip.verdict(_row(equal=False, total=1, differences=["a: b"])) == ("differs", "1 difference")
    for bad in (_row(total=1, differences=["a: b"]), _row(equal=False), _row(equal=False, total=1),
                _row(differences=["a: b"]), _row(equal=False, total=1, differences=["a", "b"]),
                _row(numbers=0), _row(equal=None), _row(total=-1)):
        assert roundtrip.verdict(bad)[0] == "error", bad
