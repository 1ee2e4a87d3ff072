"""Deck text: template fields and piecewise-linear waves (checked in ngspice against a hand calculation)."""
import re
import shutil
import subprocess

import pytest

from cusp.spice import deck


def test_render_refuses_missing_and_unknown_fields():
    with pytest.raises(KeyError, match="missing fields"):
        deck.render("tail", extra=1)
    assert "DONE" in deck.render("tail")


def test_pwl_lines_count_out_of_order_breakpoints():
    lines = deck.pwl_lines("d", "0", [("t1", "1.8", "tf")], "x")
    text = "\n".join(lines)
    assert "let order_bad = order_bad + (e_x_d_0a le 0)" in text
    assert "let order_bad = order_bad + (tlast le e_x_d_0b)" in text
    assert lines[-1] == "alter @v_d[pwl] = pw_x_d"


def test_pwl_wave_crosses_half_swing_at_t50(tmp_path):
    """A ramp whose 50% point is asked at 1.2345678 ns with a 0.1 ns full swing crosses 0.9 V there
    (to 1e-15 s: full precision, not six digits) and reaches 1.8 V at t50 + 0.05 ns."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    body = "\n".join(["let order_bad = 0", "let tstop = 3e-9", "let tlast = tstop - 1e-12",
                      "let t1 = 1.2345678e-9", "let tf = 1e-10"]
                     + deck.pwl_lines("d", "0", [("t1", "1.8", "tf")], "x"))
    text = f"""pwl check
v_d d 0 pwl(0 0 1 0)
r1 d 0 1k
.control
{body}
tran 1e-12 3e-9 0 1e-12
meas tran t50 when v(d)=0.9 rise=1
meas tran vtop find v(d) at=1.2846e-9
let err = t50 - t1
echo "RES err = $&err"
echo "RES vtop = $&vtop"
echo "RES order_bad = $&order_bad"
.endc
.end
"""
    (tmp_path / "d.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    got = dict(re.findall(r"^RES (\w+) = (\S+)", out.stdout, re.M))
    assert abs(float(got["err"])) < 1e-15
    assert abs(float(got["vtop"]) - 1.8) < 1e-9
    assert float(got["order_bad"]) == 0
