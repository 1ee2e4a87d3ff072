from cusp.char import benches as B
from cusp.spice.corner import parse_corner
from cusp.report.extraction import clk2q_points
from cusp.spice.kit import Kit


def one_point(tmp_path, cell, slew, load):
    corner = parse_corner("tt_025C_1v80")
    return clk2q_points(Kit(), corner, B.Env(vdd=1.8), cell, "plain", [slew], [load], 1e-12, tmp_path)


def test_one_point_grids_run_to_the_stop_time(tmp_path):
    # a grid of one value on each axis (ngspice cannot index a one-value vector; the templates pad it);
    # both points aborted ngspice 45 with "Timestep too small" at a stop time on the 1 ps step grid
    for cell, slew, load in (("dfrtp_1", 1.5e-9, 5e-16), ("dfxtp_4", 1e-11, 5e-16)):
        got = one_point(tmp_path / cell, cell, slew, load)
        assert got["transients"] == 1
        assert 0.1e-9 < got["cell_rise"][0][0] < 2e-9, cell
        assert 0.1e-9 < got["cell_fall"][0][0] < 2e-9, cell
