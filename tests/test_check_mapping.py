import subprocess
from pathlib import Path

import pytest

from clirun import typed
from cusp.check import mapping as M
from cusp.spice.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
KIT_TT = Kit().liberty("tt_025C_1v80")
WRITTEN = ROOT / "lib" / "extracted" / "cusp_tt_025C_1v80.lib"


def run(capsys, *argv) -> tuple[int, list[str], str]:
    capsys.readouterr()
    code = M.main([str(a) for a in argv] + ["--root", str(ROOT)])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """lib/extracted mapped and timed once: (exit code, output lines, its folder)."""
    out = tmp_path_factory.mktemp("mapping")
    code = M.main([str(WRITTEN), "--sta", str(WRITTEN), "-o", str(out), "--root", str(ROOT)])
    folders = [p for p in out.iterdir() if p.is_dir()]
    assert len(folders) == 1
    return code, out, folders[0]


def stat_lines(folder: Path) -> list[tuple[int, str]]:
    return M.read_log((folder / "yosys.log").read_text()).stat


def cut(tmp_path, cells: str) -> Path:
    done = typed("subset", WRITTEN if cells != "inv_1" else KIT_TT, "-c", cells, "-o", tmp_path / f"{cells}.lib")
    assert done.returncode == 0, done.stderr
    return tmp_path / f"{cells}.lib"


# real runs

def test_extracted_passes_and_sta_times_seven_register_paths(extracted):
    code, out, folder = extracted
    assert code == 0
    counts = M.read_stat(stat_lines(folder), "log")
    assert counts == {M.CELL: 8}
    assert M.read_netlist((folder / M.NETLIST).read_text(), "netlist") == counts
    log = M.read_log((folder / "yosys.log").read_text())
    assert M.liberty_reasons(log, "log") == (6, [])
    linked, paths, trouble = M.read_sta((folder / "sta.log").read_text(), "sta")
    assert (linked, len(paths), trouble) == (8, 7, [])
    assert all(M.path_reasons(p) == [] and p.setup < 0 and p.met for p in paths)
    assert "| pass |" in (out / "mapping.md").read_text()


def test_dfxtp_4_alone_maps_the_enable_to_logic_and_fails(tmp_path, capsys):
    code, lines, err = run(capsys, cut(tmp_path, "dfxtp_4"), "-o", tmp_path / "out")
    assert code == 1 and err == ""
    assert "8 sky130_fd_sc_hd__dfxtp_4, 8 sky130_fd_sc_hd__mux2_1 (16 cells)" in lines[0]
    assert "8 sky130_fd_sc_hd__dfxtp_4, a flop or latch of the written library other than" in lines[0]
    assert lines[-1].startswith("mapping check of shift8_en: 1 library: FAIL at ")


@pytest.mark.parametrize("garble", ["brace", "half"])
def test_garbled_library_fails_on_yosys_error(tmp_path, capsys, garble):
    text = WRITTEN.read_text().splitlines()
    start = next(n for n, ln in enumerate(text) if "sky130_fd_sc_hd__edfxtp_1" in ln and "cell (" in ln)
    if garble == "brace":
        closing = next(n for n in range(start, len(text)) if text[n].strip() == "}")
        del text[closing]
    else:
        text = text[:start + 60]
    bad = tmp_path / "bad.lib"
    bad.write_text("\n".join(text) + "\n")
    code, lines, _ = run(capsys, bad, "-o", tmp_path / "out")
    assert code == 1
    assert "cusp cannot read the library" in lines[0]
    assert "yosys while reading the library: ERROR: Syntax error in liberty file" in lines[0]


def test_no_edfxtp_1_fails_with_that_reason_before_yosys_runs(tmp_path, monkeypatch):
    lib = cut(tmp_path, "inv_1")
    names, flops = M.storage_cells(lib)
    assert names == {"sky130_fd_sc_hd__inv_1"} and flops == set()
    called = []

    def too_slow(argv, **kw):
        called.append(argv[0])
        raise subprocess.TimeoutExpired(argv, M.TIMEOUT_S)

    monkeypatch.setattr(M.subprocess, "run", too_slow)
    m = M.map_library(lib, KIT_TT, tmp_path / "out", ROOT, M.kit_storage(KIT_TT))
    assert called == ["yosys"]
    assert m.reasons == ["no sky130_fd_sc_hd__edfxtp_1 in the library (its flops and latches: none)",
                         f"yosys did not finish within {M.TIMEOUT_S} s"]


def test_missing_yosys_cannot_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    code, lines, err = run(capsys, WRITTEN, "-o", tmp_path / "out")
    assert (code, lines) == (2, [])
    assert err == "python -m cusp.check.mapping: error: yosys is not on PATH\n"


def test_sta_library_must_be_one_of_the_mapped(tmp_path, capsys):
    code, _, err = run(capsys, WRITTEN, "--sta", KIT_TT, "-o", tmp_path / "out")
    assert code == 2 and "is not one of the LIBs" in err


# stat and netlist

def test_seven_edfxtp_1_fail(extracted):
    lines = [(n, ln.replace(f"8   {M.CELL}", f"7   {M.CELL}").replace(" 8 cells", " 7 cells"))
             for n, ln in stat_lines(extracted[2])]
    counts = M.read_stat(lines, "log")
    assert counts == {M.CELL: 7}
    reasons, other, unmapped = M.cell_reasons(counts, M.storage_cells(WRITTEN), M.kit_storage(KIT_TT))
    assert reasons == [f"7 {M.CELL}, not 8"] and (other, unmapped) == (0, 0)


def test_unmapped_and_foreign_cells_fail():
    reasons, other, unmapped = M.cell_reasons({M.CELL: 8, "$_DFFE_PP_": 1, "$_MUX_": 2, "sky130_fd_sc_hd__dfxtp_1": 1,
                                               "nokit_cell": 1}, M.storage_cells(WRITTEN), M.kit_storage(KIT_TT))
    assert reasons == ["1 $_DFFE_PP_ left unmapped (a Yosys internal flop, latch or memory)",
                       "2 $_MUX_ left unmapped (a Yosys internal cell)",
                       "1 nokit_cell, a cell of neither library",
                       f"1 sky130_fd_sc_hd__dfxtp_1, a flop or latch of the kit's tt file other than {M.CELL}"]
    assert (other, unmapped) == (1, 3)


@pytest.mark.parametrize("bad", ["   Number of cells:                  8", "        8   cells of something",
                                 "Chip area for module '\\shift8_en': 240.230400"])
def test_stat_line_it_cannot_parse_fails(extracted, bad):
    lines = stat_lines(extracted[2])
    with pytest.raises(M.MappingError, match="unparsed stat line"):
        M.read_stat(lines + [(999, bad)], "log")


def test_stat_cells_that_do_not_add_up_fail(extracted):
    lines = [(n, ln.replace(" 8 cells", " 9 cells")) for n, ln in stat_lines(extracted[2])]
    with pytest.raises(M.MappingError, match="add up to 8, its cells line says 9"):
        M.read_stat(lines, "log")


def test_netlist_with_an_always_block_fails(extracted):
    text = (extracted[2] / M.NETLIST).read_text().replace("endmodule", "  always @(posedge clk) q0 <= din;\nendmodule")
    with pytest.raises(M.MappingError, match="always or initial"):
        M.read_netlist(text, "netlist")


def test_warning_while_reading_the_library_fails(extracted):
    text = (extracted[2] / "yosys.log").read_text().replace(
        M.LIB_END, "Warning: Found unsupported expression 'X' in pin attribute \"function\".\n" + M.LIB_END)
    imported, reasons = M.liberty_reasons(M.read_log(text), "log")
    assert imported == 6
    assert reasons == ["log: yosys while reading the library: Warning: Found unsupported expression 'X' in pin "
                       "attribute \"function\"."]


# sta report

def test_sta_warning_no_paths_unconstrained_and_no_setup_fail(extracted):
    text = (extracted[2] / "sta.log").read_text()
    warned = text.replace("shift8_en reg2reg", "Warning: shift8_en.sdc line 9, port 'nokit' not found.\n"
                          "shift8_en reg2reg")
    assert M.read_sta(warned, "sta")[2] == ["Warning: shift8_en.sdc line 9, port 'nokit' not found."]
    head, _, _ = text.partition("Startpoint:")
    with pytest.raises(M.MappingError, match="no register-to-register path"):
        M.read_sta(head + "No paths found.\nshift8_en end\n", "sta")
    with pytest.raises(M.MappingError, match="unconstrained"):
        M.read_sta(text.replace("Path Type: max", "Path Type: max\n(Path is unconstrained)", 1), "sta")
    no_setup = "\n".join(ln for ln in text.splitlines() if "library setup time" not in ln)
    _, paths, _ = M.read_sta(no_setup, "sta")
    assert "has no library setup time line" in M.path_reasons(paths[0])[0]
    with pytest.raises(M.MappingError, match="did not link"):
        M.read_sta(text.replace("shift8_en linked: 8 instances\n", "Error: shift8_en.v, module shift8_en not found.\n"),
                   "sta")
    with pytest.raises(M.MappingError, match="unparsed line"):
        M.read_sta(text.replace("slack (MET)", "slack (INF)", 1), "sta")
