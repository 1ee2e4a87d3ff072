import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from clirun import typed
from cusp.check import clock_gating as G
from cusp.liberty.model import Library
from cusp.spice.kit import Kit
from libedit import edited

ROOT = Path(__file__).resolve().parents[1]
KIT_TT = Kit().liberty("tt_025C_1v80")
WRITTEN = ROOT / "lib" / "extracted" / "cusp_tt_025C_1v80.lib"
# made with: cusp subset $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
#   -c dlclkp_2,dfxtp_4 -o build/stand_in.lib
#   LIBERTY=build/stand_in.lib sta -no_init -no_splash -exit tests/sta/clock_gate.tcl > tests/cases/sta/clock_gate_kit.out
CAPTURE = ROOT / "tests" / "cases" / "sta" / "clock_gate_kit.out"


def one_error(err: str) -> str:
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("python -m cusp.check.clock_gating: error: "), err
    return lines[0]


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    """The kit's tt file cut to dlclkp_2 and dfxtp_4 (the capture's library) and to dfxtp_4 alone."""
    base = tmp_path_factory.mktemp("clock_gating")
    out = {}
    for name, cells in (("both", "dlclkp_2,dfxtp_4"), ("flop", "dfxtp_4")):
        done = typed("subset", KIT_TT, "-c", cells, "-o", base / f"{name}.lib")
        assert done.returncode == 0, done.stderr
        out[name] = base / f"{name}.lib"
    return out


def root_with(tmp_path, sdc_extra="", script=None):
    """A copy of the design, SDC and script under tmp_path, the SDC with lines added or the script replaced."""
    for name in (G.SCRIPT,) + G.CASES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    sdc = tmp_path / G.CASES[1]
    sdc.write_text(sdc.read_text() + sdc_extra)
    if script is not None:
        (tmp_path / G.SCRIPT).write_text(script)
    return tmp_path


# sta output

def test_capture_parsed():
    checks, trouble = G.read_output(CAPTURE.read_text(), "capture")
    assert trouble == []
    setup, hold = checks["setup"], checks["hold"]
    assert setup.endpoint == "u_cg (rising clock gating-check end-point clocked by clk)"
    assert (setup.edge, setup.clock_edge, setup.clock_slew, setup.data_slew) == ("fall", "rise", 0.1, 0.027551)
    assert (setup.library_time, setup.arrival, setup.required, setup.slack) == (0.111975, 0.342424, 9.888026, 9.545602)
    assert (hold.edge, hold.clock_edge, hold.clock_slew, hold.data_slew) == ("rise", "rise", 0.1, 0.028816)
    assert (hold.library_time, hold.arrival, hold.required, hold.slack) == (-0.051054, 0.341069, -0.051054, 0.392123)
    assert setup.met and hold.met and setup.decimals == hold.decimals == 6


def test_capture_agrees_with_its_tables_and_not_with_the_other_edge_or_2_fs_off(libs):
    lib, tables = G.gate_tables(libs["both"])
    checks, _ = G.read_output(CAPTURE.read_text(), "capture")
    for check in checks.values():
        v = G.judge(check, lib, tables)
        assert v.agrees and v.inside and v.allowed == pytest.approx(1e-6), G.line(v)
        assert v.table_kind == f"{check.edge}_constraint"
        other = replace(check, edge="rise" if check.edge == "fall" else "fall")
        assert not G.judge(other, lib, tables).agrees
        assert not G.judge(replace(check, library_time=v.table_time + 2e-6), lib, tables).agrees


def test_warning_line_kept_apart():
    checks, trouble = G.read_output("Warning 351: clock_gate.sdc line 4, clock 'clk' not found.\n"
                                    + CAPTURE.read_text(), "out")
    assert trouble == ["Warning 351: clock_gate.sdc line 4, clock 'clk' not found."] and set(checks) == {"setup", "hold"}


GOOD = CAPTURE.read_text()


@pytest.mark.parametrize("bad", [
    GOOD.replace("0.342424 v r_en/Q", "0.342424 x r_en/Q"),                       # an edge that is neither ^ nor v
    GOOD.replace("-0.111975    9.888026   library setup time",
                 "-0.11197     9.888026   library setup time"),                   # five decimals
    GOOD.replace("   library hold time", "   library hold tme"),                 # a line no reader knows
    GOOD.replace("Path Type: min", "Path Type: max"),                             # the hold section's paths are max
    GOOD.replace("rising clock gating-check end-point", "rising edge-triggered flip-flop"),
    GOOD.replace("clock_gate end: 2 checks\n", ""),                               # stopped early
    GOOD.replace("clock_gate end: 2 checks", "clock_gate end: 3 checks"),
    GOOD + "extra\n",                                                              # after the end
    GOOD[:GOOD.index("clock_gate hold:")] + "clock_gate end: 2 checks\n",          # no hold section
    GOOD[:GOOD.index("clock_gate hold:")] + GOOD[GOOD.index("clock_gate setup:"):],  # setup twice, no hold
    GOOD[:GOOD.index("Startpoint:")] + "No paths found.\n" + GOOD[GOOD.index("clock_gate hold:"):],  # no check
    GOOD.replace("Path Type: max\n", "Path Type: max\n(Path is unconstrained)\n"),      # unconstrained
])
def test_garbled_output_fails(bad):
    assert bad != GOOD
    with pytest.raises(G.ClockGatingError):
        G.read_output(bad, "out")


# library

def test_library_without_dlclkp_2_fails(libs, capsys):
    assert G.main([str(libs["flop"]), "--root", str(ROOT)]) == 2
    assert "holds 0 cells sky130_fd_sc_hd__dlclkp_2" in one_error(capsys.readouterr().err)


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_dlclkp_2_without_a_gate_check_group_fails(libs, tmp_path, capsys, timing_type):
    def drop(lib: Library):
        pin = lib.cell("dlclkp_2").pin("GATE").group
        pin.items = [g for g in pin.items if not (getattr(g, "kind", None) == "timing"
                                                   and g.get("timing_type").as_str() == timing_type)]
    path = edited(libs["both"], tmp_path, "cut.lib", drop)
    assert G.main([str(path), "--root", str(ROOT)]) == 2
    assert f"has 0 {timing_type} timing groups" in one_error(capsys.readouterr().err)


def test_dlclkp_2_without_a_fall_constraint_table_fails(libs, tmp_path, capsys):
    def drop(lib: Library):
        timing = next(t for t in lib.cell("dlclkp_2").pin("GATE").timings() if t.timing_type == "hold_rising")
        timing.group.items = [g for g in timing.group.items if getattr(g, "kind", None) != "fall_constraint"]
    path = edited(libs["both"], tmp_path, "cut.lib", drop)
    assert G.main([str(path), "--root", str(ROOT)]) == 2
    assert "hold_rising group of sky130_fd_sc_hd__dlclkp_2 pin GATE has 0 fall_constraint" in \
        one_error(capsys.readouterr().err)


def test_missing_liberty_file_fails(tmp_path, capsys):
    assert G.main([str(tmp_path / "absent.lib"), "--root", str(ROOT)]) == 2
    assert "no Liberty file" in one_error(capsys.readouterr().err)


# with sta

def test_sta_missing_fails(libs, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert G.main([str(libs["both"]), "--root", str(ROOT)]) == 2
    assert one_error(capsys.readouterr().err).endswith("sta (OpenSTA) is not on PATH")


def test_missing_script_fails(libs, tmp_path, capsys):
    root = root_with(tmp_path)
    (root / G.SCRIPT).unlink()
    assert G.main([str(libs["both"]), "--root", str(root)]) == 2
    assert "no file" in one_error(capsys.readouterr().err)


def test_sta_exit_non_zero_fails(libs, tmp_path, capsys):
    root = root_with(tmp_path, script="read_liberty $env(LIBERTY)\nno_such_command\n")
    assert G.main([str(libs["both"]), "--root", str(root)]) == 2
    assert "exited with 1" in one_error(capsys.readouterr().err)


def test_sta_warning_fails(libs, tmp_path, capsys):
    root = root_with(tmp_path, sdc_extra="set_load 0.001 [get_ports no_such_port]\n")
    assert G.main([str(libs["both"]), "--root", str(root)]) == 2
    assert "no_such_port" in one_error(capsys.readouterr().err)


def test_unconstrained_gate_fails(libs, tmp_path, capsys):
    root = root_with(tmp_path, sdc_extra="set_false_path -to [get_pins u_cg/GATE]\n")
    assert G.main([str(libs["both"]), "--root", str(root)]) == 2
    assert "no setup check at u_cg/GATE" in one_error(capsys.readouterr().err)


def test_kit_cut_passes_and_matches_the_capture(libs, tmp_path, capsys):
    report = tmp_path / "clock_gating.md"
    assert G.main([str(libs["both"]), "--root", str(ROOT), "--report", str(report)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 3 and out[-1].endswith("setup and hold agree with the tables"), out
    assert out[0].startswith("setup u_cg/GATE data fall, u_cg/CLK rise: library setup time 0.111975 ns (sta)")
    assert out[1].startswith("hold u_cg/GATE data rise, u_cg/CLK rise: library hold time -0.051054 ns (sta)")
    checks, _ = G.run_sta(libs["both"], ROOT)
    assert checks == G.read_output(CAPTURE.read_text(), "capture")[0]
    assert "Verdict: both checks agree with the tables." in report.read_text()


def test_written_library_passes(capsys):
    assert G.main([str(WRITTEN), "--root", str(ROOT)]) == 0, capsys.readouterr()
    out = capsys.readouterr().out
    assert out.count("inside the grid") == 2, out
