"""Hand check of the immunity bisection on the kit's inverter: the height it writes passes in a separate
transient one bisection step lower and fails one step higher (a swapped sense or a width read as the base
instead of the full width at half height would move the limit far more than one step)."""
import re
import subprocess

import pytest

from cusp.char import benches as B
from cusp.spice import session
from cusp.spice.deck import render
from cusp.spice.kit import Kit

ENV = B.Env(vdd=1.8)
W = 0.2e-9          # s: input_noise_width, full width at half height
C = 2e-15           # F: load on Y
TG = 0.5e-9         # s: the glitch starts


def _head(kit, sub: str) -> str:
    return "\n".join([f'.lib "{kit.models}" tt', ".temp 25", ".option noinit", sub.strip(),
                      "vvpwr vpwr 0 1.8", "vvgnd vgnd 0 0"])


def _bisection(kit, sub, tmp_path) -> float:
    state = dict(prep=["let order_bad = 0"], start=None, pre=[])
    sec = B.immunity("inv_1 A, Y monitored", "a", "low", ["v(y)"], [state], repr(TG), "1e-9", [W], [C], ENV, "imm_a",
                     "0.0625", "20e-12")
    text = "\n".join([_head(kit, sub), "v_a a 0 pwl(0 0 1 0)", "cload y 0 1e-15",
                      "xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1", ".control", "set num_threads=1",
                      "save v(y) v(a)", "let vdd = 1.8", sec.text, render("tail")]) + "\n"
    r = session.run(text, tmp_path / "bisect", "sky130_fd_sc_hd__inv_1", {sec.table: (sec.shape, sec.names)})
    got = r.values["imm_a"][(0, 0)]
    # both ends of the full range, then 9 halvings: k passes and k + 1 failed
    assert got["rail"] == 0 and got["bad"] == 0 and got["runs"] == 2 + B.NOISE_STEPS and got["widen"] == 0
    assert got["value"] == pytest.approx(got["k"] * 1.8 / B.NOISE_KFULL, abs=1e-5)
    return got["value"]


def _y_min(kit, sub, h: float, tmp_path) -> float:
    deck = "\n".join([_head(kit, sub), f"va a 0 pwl(0 0 {TG!r} 0 {TG + W!r} {h!r} {TG + 2 * W!r} 0)",
                      f"cy y 0 {C!r}", "x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1",
                      f".tran 1p {TG + 2 * W + 1e-9!r} 0 1p",
                      f".meas tran ymin min v(y) from={TG!r} to={TG + 2 * W + 1e-9!r}", ".end"]) + "\n"
    (tmp_path / "hand.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    m = re.search(r"^ymin\s*=\s*(\S+)", out, re.M)
    assert m, out[-2000:]
    return float(m.group(1))


def test_inverter_immunity_limit_holds_one_step_either_side(tmp_path):
    kit = Kit()
    sub, _ = kit.subckt("inv_1", "plain")
    h = _bisection(kit, sub, tmp_path)
    step = 1.8 / 2 ** B.NOISE_STEPS
    assert 0.3 < h < 1.8
    assert _y_min(kit, sub, h - step, tmp_path) > 0.9
    assert _y_min(kit, sub, h + step, tmp_path) < 0.9
