from dataclasses import replace

import pytest

from cusp.char import cellspec
from cusp.errors import ExtractError
from cusp.extract.devices import compare_devices
from cusp.extract.netlist import Mos, read_subckt, spice_number
from cusp.extract.plain_form import check_models, check_nodes, check_ports, geometry_text, write
from cusp.spice.kit import Kit

FULL = "sky130_fd_sc_hd__dfxtp_4"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def plain(cell: str = FULL):
    return read_subckt(Kit().subckt(cell)[0], cell, f"plain {cell}")


def device(sub, name: str) -> int:
    return next(k for k, m in enumerate(sub.mos) if m.name == name)


def changed(name: str, **fields):
    sub = plain()
    k = device(sub, name)
    sub.mos[k] = replace(sub.mos[k], **fields)
    return sub


def test_identical_netlists_pass():
    assert compare_devices(FULL, plain(), plain()) == 30


def test_one_w_changed_fails_naming_cell_and_device():
    # X1 a_1062_300# a_891_413# VGND VNB nfet w=650000u
    sub = changed("X1", params={"w": "700000u", "l": "150000u"})
    with pytest.raises(ExtractError) as e:
        compare_devices(FULL, plain(), sub)
    msg = str(e.value)
    assert FULL in msg
    assert "W=0.7" in msg and "gate a_891_413#" in msg and "a_1062_300#" in msg


def test_gate_and_drain_swapped_fails():
    sub = changed("X1", d="a_891_413#", g="a_1062_300#")
    with pytest.raises(ExtractError, match=FULL):
        compare_devices(FULL, plain(), sub)


def test_stack_order_changed_fails():
    # stack VPWR -X10(D)- a_381_47# -X28(a_193_47#)- a_475_413#, both pfet 0.42/0.15
    sub = plain()
    x10, x28 = device(sub, "X10"), device(sub, "X28")
    assert (sub.mos[x10].d, sub.mos[x10].s, sub.mos[x28].d, sub.mos[x28].s) == \
        ("VPWR", "a_381_47#", "a_381_47#", "a_475_413#")
    sub.mos[x10] = replace(sub.mos[x10], d="a_475_413#")
    sub.mos[x28] = replace(sub.mos[x28], s="VPWR")
    with pytest.raises(ExtractError, match=FULL):
        compare_devices(FULL, plain(), sub)


def test_drain_and_source_of_one_transistor_swapped_passes_as_mos_is_symmetric():
    sub = changed("X1", d="VGND", s="a_1062_300#")
    assert compare_devices(FULL, plain(), sub) == 30


def test_missing_port_fails_naming_it():
    sub = plain()
    ports = Kit().subckt(FULL)[1]
    sub.ports = [p for p in ports if p != "Q"]
    with pytest.raises(ExtractError, match="missing Q"):
        write(sub, ports, [])


def test_extra_port_fails_naming_it():
    ports = Kit().subckt(FULL)[1]
    with pytest.raises(ExtractError, match="extra a_27_47#"):
        check_ports(FULL, ports + ["a_27_47#"], ports)


def test_extra_device_fails_naming_it():
    sub = plain()
    sub.mos.append(Mos("X30", "a_975_413#", "CLK", "VPWR", "VPB", PFET, {"w": "420000u", "l": "150000u"}))
    with pytest.raises(ExtractError) as e:
        compare_devices(FULL, plain(), sub)
    msg = str(e.value)
    assert "31 extracted, 30 plain" in msg
    assert f"extracted only (1x): {PFET} W=0.42 L=0.15 gate CLK bulk VPB" in msg


def test_removed_device_fails():
    sub = plain()
    del sub.mos[device(sub, "X3")]
    with pytest.raises(ExtractError) as e:
        compare_devices(FULL, plain(), sub)
    assert "29 extracted, 30 plain" in str(e.value)
    assert "plain only (1x): sky130_fd_pr__special_nfet_01v8" in str(e.value)


def test_undefined_model_fails():
    models = Kit().device_models("tt")
    assert "sky130_fd_pr__special_nfet_01v8" in models
    check_models(FULL, plain(), models, "tt")
    sub = changed("X3", model="sky130_fd_pr__nokit_nfet")
    with pytest.raises(ExtractError, match="sky130_fd_pr__nokit_nfet"):
        check_models(FULL, sub, models, "tt")


def test_missing_stored_node_fails():
    with pytest.raises(ExtractError, match="a_999_999#"):
        check_nodes(FULL, plain(), ["a_475_413#", "a_999_999#"], "cells/dfxtp_4.toml (stored_nodes)")


@pytest.mark.parametrize("short", ["dfxtp_4", "dfrtp_1"])
def test_plain_netlist_holds_stored_nodes(short):
    nodes = cellspec.load(short).stored_nodes
    assert nodes
    full = f"sky130_fd_sc_hd__{short}"
    check_nodes(full, plain(full), nodes, f"cells/{short}.toml (stored_nodes)")


@pytest.mark.parametrize("um, text", [(0.65, "650000u"), (1.0, "1e+06u"), (0.15, "150000u")])
def test_geometry_text_is_the_kit_form(um, text):
    assert geometry_text(um) == text


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("0.13254f", 1.3254e-16), ("1meg", 1e6),
                                         ("0.65", 0.65), ("1e+06u", 1.0)])
def test_spice_number_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.65x", "w=0.65", "1.2.3", ""])
def test_garbled_number_fails(text):
    with pytest.raises(ExtractError, match="not a SPICE number"):
        spice_number(text, "here")


SUB = """.subckt cell A B VGND VNB
X0 A B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
{extra}.ends
"""


def test_resistor_inside_subckt_names_file_and_line():
    with pytest.raises(ExtractError, match=r"cell\.spice:3: only transistors"):
        read_subckt(SUB.format(extra="R0 A B 1k\n"), "cell", "cell.spice")


def test_unknown_line_inside_subckt_names_file_and_line():
    with pytest.raises(ExtractError, match=r"cell\.spice:3:"):
        read_subckt(SUB.format(extra=".param x=1\n"), "cell", "cell.spice")


def test_transistor_without_l_names_file_and_line():
    text = SUB.format(extra="X1 A B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\n")
    with pytest.raises(ExtractError, match=r"cell\.spice:3: transistor X1 has no l"):
        read_subckt(text, "cell", "cell.spice")


def test_leading_continuation_line_names_file_and_line():
    with pytest.raises(ExtractError, match=r"cell\.spice:1:"):
        read_subckt("+ w=1\n" + SUB.format(extra=""), "cell", "cell.spice")


def test_unclosed_subckt_fails():
    text = SUB.format(extra="").replace(".ends\n", "")
    with pytest.raises(ExtractError, match=r"cell\.spice: subckt cell is not closed"):
        read_subckt(text, "cell", "cell.spice")


def test_missing_subckt_fails():
    with pytest.raises(ExtractError, match=r"cell\.spice: no subckt nokit_dfxtp_9"):
        read_subckt(SUB.format(extra=""), "nokit_dfxtp_9", "cell.spice")
