"""Kit look-ups: short names, ambiguity, absence, a wrong kit name, area from the LEF."""
import os

import pytest

from cusp.errors import KitError
from cusp.spice.kit import Kit


def test_pdk_root_is_set():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit folder"


def test_short_name_resolves():
    assert Kit().resolve("dfxtp_4") == "sky130_fd_sc_hd__dfxtp_4"


def test_two_matches_name_the_candidates():
    with pytest.raises(KitError) as e:
        Kit().resolve("dfxtp")
    assert "sky130_fd_sc_hd__dfxtp_1" in str(e.value) and "sky130_fd_sc_hd__dfxtp_4" in str(e.value)


def test_no_match_is_an_error():
    with pytest.raises(KitError):
        Kit().resolve("nocell_9")


def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit(name="nokit")


def test_subckt_ports_and_area_from_lef():
    text, ports = Kit().subckt("sky130_fd_sc_hd__dfxtp_4")
    assert ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert text.lower().startswith(".subckt sky130_fd_sc_hd__dfxtp_4")
    # LEF: SIZE 8.740 BY 2.720 (um)
    assert Kit().area("sky130_fd_sc_hd__dfxtp_4") == pytest.approx(8.74 * 2.72, rel=1e-9)
