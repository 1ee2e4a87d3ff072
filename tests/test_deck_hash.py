"""The committed library's decks, regenerated without simulating: equal decks assemble from lib/'s
results, a changed template fails the hash check, and the pool's size does not change the output."""
from pathlib import Path

import pytest

from cusp.char.cellrun import DeckChanged
from cusp.char.run import char
from cusp.spice import deck as deck_module

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "extracted"


def _assemble(out, jobs=1):
    return char(LIB / "cells.txt", "tt_025C_1v80", "extracted", out, jobs=jobs, reuse=True, no_simulate=True,
                results_from=LIB / "results")


def test_unchanged_tree_passes_the_deck_check(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    got = _assemble(tmp_path / "out")
    assert got["record"]["reused"] == got["record"]["cells"]
    recorded = (LIB / "decks.csv").read_text()
    assert (tmp_path / "out" / "decks.csv").read_text() == recorded


def test_changed_template_fails_the_deck_check(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    plain = deck_module.template

    def changed(name):
        text = plain(name)
        return text.replace("let tf = s / ${swing}", "let tf = 2 * s / ${swing}") if name == "sweep" else text

    monkeypatch.setattr(deck_module, "template", changed)
    with pytest.raises(DeckChanged, match="deck hash"):
        _assemble(tmp_path / "out")


def test_one_and_four_workers_write_the_same_bytes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    _assemble(tmp_path / "j1", jobs=1)
    _assemble(tmp_path / "j4", jobs=4)
    files = sorted(p.relative_to(tmp_path / "j1") for p in (tmp_path / "j1").rglob("*")
                   if p.is_file() and p.name not in ("char.json", "report.md"))
    assert any(f.suffix == ".lib" for f in files)
    for f in files:
        assert (tmp_path / "j1" / f).read_bytes() == (tmp_path / "j4" / f).read_bytes(), f
