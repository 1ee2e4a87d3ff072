import os

import pytest

from cusp import cli
from cusp.errors import ExtractError, KitError
from cusp.extract import magic
from cusp.extract.cells import extract_cells
from cusp.extract.devices import compare_devices
from cusp.extract.netlist import read_subckt
from cusp.spice.kit import Kit

FULL = "sky130_fd_sc_hd__dfxtp_4"

GARBLED = """#!/bin/sh
if [ "$1" = "--version" ]; then echo 8.3.629; exit 0; fi
printf '.subckt %s CLK D\\nR0 CLK D 1k\\n.ends\\n' "$CUSP_CELL" > "$CUSP_CELL.spice"
echo "CUSP-EXTRACT-DONE $CUSP_CELL"
"""

FAILING = """#!/bin/sh
if [ "$1" = "--version" ]; then echo 8.3.629; exit 0; fi
echo "CUSP-EXTRACT-ERROR layout nokit is not there"
echo "CUSP-EXTRACT-DONE $CUSP_CELL"
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    magic.version.cache_clear()
    out = tmp_path_factory.mktemp("netlists")
    written = extract_cells(Kit(), ["dfxtp_4"], out, jobs=1)
    assert written == [out / f"{FULL}.spice"]
    return written[0]


@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    def put(script: str):
        folder = tmp_path / "bin"
        folder.mkdir()
        exe = folder / "magic"
        exe.write_text(script)
        exe.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        magic.version.cache_clear()
    yield put
    magic.version.cache_clear()


def test_written_netlist(extracted):
    assert sorted(p.name for p in extracted.parent.iterdir()) == [f"{FULL}.spice"]
    text = extracted.read_text()
    first = text.splitlines()[0]
    assert "generated" in first.lower() and "`cusp extract dfxtp_4`" in first
    sub = read_subckt(text, FULL, str(extracted))
    plain_text, plain_ports = Kit().subckt(FULL)
    assert sub.ports == plain_ports
    assert len(sub.mos) == 30
    assert len(sub.caps) > 0
    assert compare_devices(FULL, read_subckt(plain_text, FULL, "plain"), sub) == 30


def test_same_bytes_when_extracted_twice(extracted, tmp_path):
    again = extract_cells(Kit(), [FULL], tmp_path, jobs=1)[0]
    assert again.read_bytes() == extracted.read_bytes()


def test_kit_mag_folder_gains_no_file(tmp_path):
    mag = Kit().layout(FULL).parent
    before = sorted(os.listdir(mag))
    extract_cells(Kit(), ["dfxtp_4"], tmp_path / "out", jobs=1)
    assert sorted(os.listdir(mag)) == before


def test_magic_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    magic.version.cache_clear()
    out = tmp_path / "out"
    try:
        with pytest.raises(ExtractError, match="magic is not on PATH"):
            extract_cells(Kit(), ["dfxtp_4"], out, work_root=tmp_path / "work")
    finally:
        magic.version.cache_clear()
    assert not out.exists()


def test_made_up_cell_name(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(KitError, match="nokit_dfxtp_9"):
        extract_cells(Kit(), ["nokit_dfxtp_9"], out)
    assert not out.exists()


def test_garbled_magic_netlist(tmp_path, fake_magic):
    fake_magic(GARBLED)
    out = tmp_path / "out"
    with pytest.raises(ExtractError, match=rf"{FULL}\.spice:2: only transistors"):
        extract_cells(Kit(), ["dfxtp_4"], out, work_root=tmp_path / "work")
    assert not out.exists()


def test_magic_log_error_line(tmp_path, fake_magic):
    fake_magic(FAILING)
    out = tmp_path / "out"
    with pytest.raises(ExtractError, match="CUSP-EXTRACT-ERROR layout nokit"):
        extract_cells(Kit(), ["dfxtp_4"], out, work_root=tmp_path / "work")
    assert not out.exists()


def test_cli_made_up_cell(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["extract", "nokit_dfxtp_9", "-o", str(out)]) == 2
    err = capsys.readouterr().err
    assert "error" in err and "nokit_dfxtp_9" in err
    assert not out.exists()


def test_kit_finds_extracted_netlist(extracted, tmp_path):
    kit = Kit(extracted_dir=extracted.parent)
    assert kit.netlist_file("dfxtp_4", "extracted") == extracted
    text, ports = kit.subckt("dfxtp_4", "extracted")
    assert ports == Kit().subckt(FULL)[1]
    assert text.startswith(f".subckt {FULL}")
    with pytest.raises(KitError, match="cusp extract"):
        Kit(extracted_dir=tmp_path).netlist_file("dfxtp_4", "extracted")
    with pytest.raises(KitError, match="nokit"):
        Kit().netlist_file("dfxtp_4", "nokit")
