"""cusp read: the summary line, each --dump kind with exact lines, --cell, and bad input."""

import pytest

from clirun import CASES, cusp, one_line_error, typed

SMALL = CASES / "small.lib"

CELLS = ["cell small__dff_1 area=20.0192 pins=CLK,D,Q pg_pins=VGND,VPWR"]

PINS = [
    "pg_pin small__dff_1/VGND pg_type=primary_ground voltage_name=VGND",
    "pg_pin small__dff_1/VPWR pg_type=primary_power voltage_name=VPWR",
    "pin small__dff_1/CLK group=pin direction=input capacitance=0.0017000000 rise_capacitance=0.0018000000 "
    "fall_capacitance=0.0016000000 max_capacitance=- max_transition=1.5000000000",
    "pin small__dff_1/D group=pin direction=input capacitance=0.0017500000 rise_capacitance=0.0018500000 "
    "fall_capacitance=0.0016500000 max_capacitance=- max_transition=1.5000000000",
    "pin small__dff_1/Q group=pin direction=output capacitance=- rise_capacitance=- fall_capacitance=- "
    "max_capacitance=0.3000000000 max_transition=1.5000000000",
]

ARCS = [
    "arc small__dff_1/D/timing related_pin=CLK timing_type=setup_rising timing_sense=- when=- "
    "tables=fall_constraint,rise_constraint",
    "arc small__dff_1/Q/timing related_pin=CLK timing_type=rising_edge timing_sense=non_unate when=- "
    "tables=cell_fall,cell_rise,fall_transition,rise_transition",
]

TABLES = [
    "table /normalized_driver_waveform group=normalized_driver_waveform template=driver_waveform_template "
    "size=2x3 values=6",
    "table small__dff_1/CLK/internal_power/fall_power group=fall_power template=power_inputs_1 size=2 values=2",
    "table small__dff_1/CLK/internal_power/rise_power group=rise_power template=power_inputs_1 size=2 values=2",
    "table small__dff_1/D/timing/fall_constraint group=fall_constraint template=vio_2_2 size=2x2 values=4",
    "table small__dff_1/D/timing/rise_constraint group=rise_constraint template=vio_2_2 size=2x2 values=4",
    "table small__dff_1/Q/internal_power/fall_power group=fall_power template=power_outputs_1 size=2x2 values=4",
    "table small__dff_1/Q/internal_power/rise_power group=rise_power template=power_outputs_1 size=2x2 values=4",
    "table small__dff_1/Q/timing/cell_fall group=cell_fall template=del_2_2 size=2x2 values=4",
    "table small__dff_1/Q/timing/cell_rise group=cell_rise template=del_2_2 size=2x2 values=4",
    "table small__dff_1/Q/timing/fall_transition group=fall_transition template=del_2_2 size=2x2 values=4",
    "table small__dff_1/Q/timing/rise_transition group=rise_transition template=del_2_2 size=2x2 values=4",
]

HEADER = [
    "library small cells=1 templates=6 delay_model=table_lookup default_operating_conditions=tt_025C_1v80 "
    "nom_process=1.0 nom_temperature=25.0 nom_voltage=1.8",
    "unit time_unit value=1ns in_effect=1ns",
    "unit capacitive_load_unit value=1.0000000000,pf in_effect=1pf",
    "unit voltage_unit value=1V in_effect=1V",
    "unit current_unit value=1mA in_effect=1mA",
    "unit pulling_resistance_unit value=1kohm in_effect=1kohm",
    "unit leakage_power_unit value=1nW in_effect=1nW",
    "threshold input_threshold_pct_rise value=50.0",
    "threshold input_threshold_pct_fall value=50.0",
    "threshold output_threshold_pct_rise value=50.0",
    "threshold output_threshold_pct_fall value=50.0",
    "threshold slew_lower_threshold_pct_rise value=20.0",
    "threshold slew_lower_threshold_pct_fall value=20.0",
    "threshold slew_upper_threshold_pct_rise value=80.0",
    "threshold slew_upper_threshold_pct_fall value=80.0",
    "threshold slew_derate_from_library value=1.0",
    "voltage_map VGND value=0.0000000000",
    "voltage_map VPWR value=1.8000000000",
    "operating_conditions tt_025C_1v80 process=1.0 temperature=25.0 voltage=1.8000000000 tree_type=balanced_tree",
    "template power_inputs_1 group=power_lut_template variables=input_transition_time size=2",
    "template power_outputs_1 group=power_lut_template variables=input_transition_time,"
    "total_output_net_capacitance size=2x2",
    "template del_2_2 group=lu_table_template variables=input_net_transition,total_output_net_capacitance size=2x2",
    "template driver_waveform_template group=lu_table_template variables=input_net_transition,normalized_voltage "
    "size=2x2",
    "template vio_2_2 group=lu_table_template variables=related_pin_transition,constrained_pin_transition size=2x2",
    "template unused_3 group=lu_table_template variables=input_net_transition size=3",
]


def test_summary_line(capsys):
    assert cusp(capsys, "read", SMALL) == (0, "library small cells=1 templates=6\n", "")


@pytest.mark.parametrize("kind, lines", [("cells", CELLS), ("pins", PINS), ("arcs", ARCS), ("tables", TABLES),
                                         ("header", HEADER)])
def test_dump_lines(capsys, kind, lines):
    assert cusp(capsys, "read", SMALL, "--dump", kind) == (0, "".join(f"{x}\n" for x in lines), "")


def test_typed_read_dump_cells():
    got = typed("read", SMALL, "--dump", "cells")
    assert (got.returncode, got.stdout, got.stderr) == (0, CELLS[0] + "\n", "")


def test_absent_header_attributes_print_a_dash(capsys):
    code, out, _ = cusp(capsys, "read", CASES / "default_a.lib", "--dump", "header")
    lines = out.splitlines()
    assert code == 0
    assert lines[0] == ("library default_a cells=1 templates=0 delay_model=- default_operating_conditions=- "
                        "nom_process=- nom_temperature=- nom_voltage=-")
    assert "unit voltage_unit value=- in_effect=1V" in lines
    assert "unit leakage_power_unit value=- in_effect=-" in lines
    assert "threshold slew_derate_from_library value=-" in lines


def test_bus_and_bundle_pins_listed(capsys):
    lib = CASES / "dump_bus.lib"
    assert cusp(capsys, "read", lib, "--dump", "cells")[1] == "cell bus__reg_2 area=12.5 pins=D,Q,CLK pg_pins=-\n"
    rest = "rise_capacitance=- fall_capacitance=-"
    assert cusp(capsys, "read", lib, "--dump", "pins")[1].splitlines() == [
        f"pin bus__reg_2/D group=bus direction=input capacitance=0.002 {rest} max_capacitance=- max_transition=-",
        f"pin bus__reg_2/D/D[1] group=pin direction=- capacitance=0.0021 {rest} max_capacitance=- max_transition=-",
        f"pin bus__reg_2/D/D[0] group=pin direction=- capacitance=0.0019 {rest} max_capacitance=- max_transition=-",
        f"pin bus__reg_2/Q group=bundle direction=output capacitance=- {rest} max_capacitance=- max_transition=-",
        f"pin bus__reg_2/Q/Q0 group=pin direction=- capacitance=- {rest} max_capacitance=0.1 max_transition=-",
        f"pin bus__reg_2/Q/Q1 group=pin direction=- capacitance=- {rest} max_capacitance=- max_transition=-",
        f"pin bus__reg_2/CLK group=pin direction=input capacitance=0.0017 {rest} max_capacitance=- max_transition=-",
    ]
    assert cusp(capsys, "read", lib, "--dump", "arcs")[1].splitlines() == [
        'arc bus__reg_2/Q/Q0/timing#1 related_pin=CLK timing_type=rising_edge timing_sense=- '
        'when="D[0] & !D[1]" tables=cell_rise',
        'arc bus__reg_2/Q/Q0/timing#2 related_pin=CLK timing_type=rising_edge timing_sense=- '
        'when="D[1] & !D[0]" tables=cell_rise']
    assert cusp(capsys, "read", lib, "--dump", "tables")[1].splitlines() == [
        "table bus__reg_2/Q/Q0/timing#1/cell_rise group=cell_rise template=scalar size=- values=1",
        "table bus__reg_2/Q/Q0/timing#2/cell_rise group=cell_rise template=scalar size=- values=1"]


def test_vector_path_and_size(capsys):
    code, out, _ = cusp(capsys, "read", CASES / "scale_kinds.lib", "--dump", "tables")
    assert code == 0
    assert ("table kinds__inv_1/Y/timing/ccsn_first_stage/propagated_noise_high/vector group=vector "
            "template=ccsn_pnlh size=1x1x1x2 values=2") in out.splitlines()


def test_cell_narrows_each_kind(capsys):
    lib = CASES / "merge_b_ff.lib"
    whole = {k: cusp(capsys, "read", lib, "--dump", k)[1].splitlines() for k in ("cells", "pins", "arcs", "tables")}
    for kind, lines in whole.items():
        for name in ("inv_1", "merge__inv_1"):
            code, out, err = cusp(capsys, "read", lib, "--dump", kind, "--cell", name)
            assert (code, err) == (0, "")
            assert out.splitlines() == [x for x in lines if x.split()[1].split("/")[0] == "merge__inv_1"]
            assert out
    assert whole["tables"][0].startswith("table merge__buf_1/")


def test_unknown_cell_names_the_nearest(capsys):
    code, out, err = cusp(capsys, "read", CASES / "merge_b_ff.lib", "--dump", "pins", "--cell", "inv_2")
    line = one_line_error(err, "read")
    assert (code, out) == (2, "")
    assert "no cell 'inv_2'; nearest: merge__inv_1, merge__buf_1" in line


@pytest.mark.parametrize("argv, words", [
    (["--cell", "dff_1"], "--cell narrows a --dump listing"),
    (["--dump", "header", "--cell", "dff_1"], "not the header"),
    (["--dump", "wires"], "invalid choice: 'wires'"),
])
def test_usage_errors(capsys, argv, words):
    code, out, err = cusp(capsys, "read", SMALL, *argv)
    assert (code, out) == (2, "")
    assert words in one_line_error(err, "read")


def test_missing_file(capsys, tmp_path):
    missing = tmp_path / "nokit.lib"
    code, out, err = cusp(capsys, "read", missing, "--dump", "cells")
    assert (code, out) == (2, "")
    assert one_line_error(err, "read") == f"cusp read: error: {missing}: No such file or directory"


def test_garbled_file_names_line_and_column(capsys):
    path = CASES / "missing_semicolon.lib"
    code, out, err = cusp(capsys, "read", path, "--dump", "cells")
    assert (code, out) == (2, "")
    assert one_line_error(err, "read").startswith(f"cusp read: error: {path}:4:20: ")
