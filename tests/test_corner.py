"""Corner names, the shipped header and its refusal, and the kit: names, subckt, LEF area.

Tests that read the kit need $PDK_ROOT: without it Kit() raises KitError and they fail.
"""
from pathlib import Path

import pytest

from cusp.char.corner import header_of, kit_cell, read_header
from cusp.spice.corner import Corner, parse_corner
from cusp.errors import CornerError, KitError
from cusp.spice.kit import Kit

CASE = Path(__file__).parent / "cases" / "corner" / "header_tt_025C_1v80.lib"


def _header(tmp_path, temperature="25.000000000", voltage="1.8000000000"):
    p = tmp_path / "header.lib"
    p.write_text(CASE.read_text().replace("TEMPERATURE", temperature).replace("VOLTAGE", voltage))
    return p


def test_parse_corner():
    assert parse_corner("tt_025C_1v80") == Corner("tt_025C_1v80", "tt", 25.0, 1.80)
    assert parse_corner("ss_n40C_1v60") == Corner("ss_n40C_1v60", "ss", -40.0, 1.60)


@pytest.mark.parametrize("name", ["", "tt", "tt_025C", "tt025C_1v80", "tt_025_1v80", "tt_025C_1.80",
                                  "TT_025C_1v80", "tt_-40C_1v60", "tt_025C_1v8", "tt_025C_1v80_x"])
def test_garbled_corner_names(name):
    with pytest.raises(CornerError, match="is not <process>"):
        parse_corner(name)


def test_case_header_agrees(tmp_path):
    h = header_of(_header(tmp_path), "tt_025C_1v80")
    assert h["operating_conditions"]["tt_025C_1v80"]["temperature"] == 25.0
    assert h["units"]["capacitive_load_unit"] == (1.0, "pf")


def test_case_header_temperature_disagrees(tmp_path):
    with pytest.raises(CornerError) as e:
        header_of(_header(tmp_path, temperature="100.00000000"), "tt_025C_1v80")
    assert "temperature 100 C (operating_conditions tt_025C_1v80) against 25 C" in str(e.value)


def test_case_header_voltage_limit(tmp_path):
    header_of(_header(tmp_path, voltage="1.8000005"), "tt_025C_1v80")          # within 1e-6 V
    with pytest.raises(CornerError, match=r"voltage 1.800002 V \(operating_conditions tt_025C_1v80\) against 1.8 V"):
        header_of(_header(tmp_path, voltage="1.8000020"), "tt_025C_1v80")      # just past it


def test_real_tt_header():
    kit = Kit()
    h = read_header(kit, "tt_025C_1v80")
    f = h["figures"]
    assert (f["input_threshold_pct_rise"], f["output_threshold_pct_fall"]) == (50.0, 50.0)
    assert (f["slew_lower_threshold_pct_rise"], f["slew_upper_threshold_pct_fall"]) == (20.0, 80.0)
    assert f["slew_derate_from_library"] == 1.0 and f["nom_voltage"] == 1.8
    assert h["units"]["time_unit"] == "1ns" and h["units"]["capacitive_load_unit"] == (1.0, "pf")
    assert h["voltage_map"]["VPWR"] == 1.8 and h["default_operating_conditions"] == "tt_025C_1v80"
    kinds = [getattr(i, "kind", None) for i in h["items"]]
    assert kinds.count("operating_conditions") == 1 and kinds.count("wire_load") == 4
    # items: the library level but the templates and normalized_driver_waveform
    left_out = [g for g in h["library"].groups() if g.kind.endswith("_template") or g.kind == "normalized_driver_waveform"]
    assert [g.label() for g in left_out][-1] == "normalized_driver_waveform(driver_waveform_template)"
    assert len(h["items"]) + len(left_out) == len(h["library"].items)
    assert [i for i in h["library"].items if not any(i is g for g in left_out)] == h["items"]
    assert not h["library"].groups("cell")


def test_real_header_of_other_corner_is_refused():
    kit = Kit()
    with pytest.raises(CornerError) as e:
        header_of(kit.liberty("tt_100C_1v80"), "tt_025C_1v80")
    assert "tt_025C_1v80" in str(e.value) and "tt_100C_1v80" in str(e.value)
    assert "temperature 100 C" in str(e.value) and "against 25 C" in str(e.value)


def test_kit_cell_is_cut_out():
    cell = kit_cell(Kit(), "tt_025C_1v80", "dfxtp_4")
    assert cell.name == "sky130_fd_sc_hd__dfxtp_4"
    assert [p.name for p in cell.pins()] == ["CLK", "D", "Q"]


def test_wrong_kit_name():
    with pytest.raises(KitError, match="kit 'nokit' is not in PDK root .*sky130A"):
        Kit(name="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_resolve():
    kit = Kit()
    assert kit.resolve("dfxtp_4") == "sky130_fd_sc_hd__dfxtp_4"
    assert kit.resolve("sky130_fd_sc_hd__dfxtp_4") == "sky130_fd_sc_hd__dfxtp_4"
    with pytest.raises(KitError, match="ambiguous") as e:
        kit.resolve("dfxtp")
    for n in ("dfxtp_1", "dfxtp_2", "dfxtp_4"):
        assert f"sky130_fd_sc_hd__{n}" in str(e.value)
    with pytest.raises(KitError, match="no cell 'nocell_9'"):
        kit.resolve("nocell_9")


def test_subckt_text_and_ports():
    kit = Kit()
    text, ports = kit.subckt("dfxtp_4")
    assert ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert text.startswith(".subckt sky130_fd_sc_hd__dfxtp_4 ") and text.endswith(".ends")
    assert text in kit.netlist.read_text()
    # a header continued on a '+' line
    assert kit.subckt("lpflow_isobufsrckapwr_16")[1][-1] == "X"


def test_area_from_lef():
    # sky130_fd_sc_hd.lef, MACRO sky130_fd_sc_hd__dfxtp_4: "SIZE 8.740 BY 2.720 ;"
    assert Kit().area("dfxtp_4") == pytest.approx(8.740 * 2.720, abs=1e-9)
