"""The reader benchmark's refusals and figures (tests/bench_read.py; liberty-parser is not run here)."""

from pathlib import Path

import pytest

import bench_read
from bench_read import BenchError, agree, main, report, run_child

CASES = Path(__file__).parent / "cases" / "liberty"


def _one_line_error(capsys, words):
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("bench_read: ")
    assert words in err


def test_missing_file_exits_2(tmp_path, capsys):
    assert main(["--lib", str(tmp_path / "none.lib")]) == 2
    _one_line_error(capsys, "no such Liberty file")


def test_no_pdk_root_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main([]) == 2
    _one_line_error(capsys, "PDK_ROOT is not set")


def test_missing_peer_exits_2(capsys):
    assert main(["--lib", str(CASES / "small.lib")], peer_dist="cusp-no-such-peer") == 2
    _one_line_error(capsys, "cusp-no-such-peer is not installed")


def test_garbled_file_fails_the_child():
    with pytest.raises(BenchError, match=r"cusp reader failed on .*bad_string.lib: .*bad_string.lib:5:26: unterminated"):
        run_child("cusp", CASES / "bad_string.lib")


def test_child_figures():
    f = run_child("cusp", CASES / "small.lib")
    assert (f["reader"], f["top_group"]) == ("cusp", "library")
    assert f["cells"] == 1
    assert f["read_cpu_s"] > 0 and f["grammar_cpu_s"] > 0 and f["peak_rss_mib"] > 10
    assert f["wall_s"] > f["read_cpu_s"]


def _figures(reader, cells, cpu):
    return {"reader": reader, "top_group": "library", "cells": cells, "import_cpu_s": 0.1,
            "grammar_cpu_s": 0.02 if reader == "cusp" else 0.0, "read_cpu_s": cpu,
            "peak_rss_mib": 90.0, "after_imports_rss_mib": 50.0, "wall_s": cpu + 0.3}


@pytest.mark.parametrize("a, b", [(428, 427), (427, 428)])
def test_readers_that_disagree_on_cells_fail(a, b):
    with pytest.raises(BenchError, match=f"cusp read library with {a} cells, liberty-parser library with {b}"):
        agree(_figures("cusp", a, 1.0), _figures("peer", b, 3.0))


def test_report_prints_the_ratio_both_ways_round():
    path = CASES / "small.lib"
    fast = report(path, _figures("cusp", 2, 1.5), _figures("peer", 2, 6.0), "0.0.29")
    slow = report(path, _figures("cusp", 2, 6.0), _figures("peer", 2, 1.5), "0.0.29")
    assert "read CPU-s: 0.250 (1.50 / 6.00)" in fast
    assert "read CPU-s: 4.000 (6.00 / 1.50)" in slow
    assert "| liberty-parser 0.0.29 | 6.00 | none |" in fast


def test_report_refuses_a_peer_time_of_zero():
    with pytest.raises(BenchError, match="no ratio"):
        report(CASES / "small.lib", _figures("cusp", 2, 1.5), _figures("peer", 2, 0.0), "0.0.29")


def test_unknown_reader_is_refused():
    with pytest.raises(BenchError, match="unknown reader"):
        bench_read.measure("other", str(CASES / "small.lib"))
