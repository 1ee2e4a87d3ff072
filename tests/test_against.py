"""cusp.char.against: which deck sections make up a table, and the one-step comparison of two runs' tables."""
import pytest

from cusp.char import against as A

VDD = 1.8
STEP = VDD / 512


@pytest.mark.parametrize("name, key", [
    ("setup_rise_0", "setup_rise"), ("setup_rise", "setup_rise"), ("hold_scd_fall_1", "hold_scd_fall"),
    ("mpw_clk_rise_3", "mpw_clk_rise"), ("recovery", "recovery"),
    ("noise_clk_low_0", "noise_clk_low"), ("noise_clk_low_1_inner", "noise_clk_low"),
    ("noise_reset_b_high_static", "noise_reset_b_high"), ("noise_d_low_refine", "noise_d_low"),
    ("noise_d_low", "noise_d_low"), ("clk2q_0", A.TIMING_KEY), ("step_noise", A.TIMING_KEY),
    ("pincap_clk", A.TIMING_KEY), ("leakage", "leakage")])
def test_section_key(name, key):
    assert A.section_key(name) == key


def _t(kind, values, i1=(0.1, 0.5), i2=(0.01, 0.2)):
    return {("c", "D", "CLK", "setup_rising" if "constraint" in kind else "low", kind): (list(i1), list(i2), values)}


def test_constraint_just_within_and_just_past_one_step():
    # 1% of 0.2 ns is 2 ps: 0.2019 is within, 0.2021 past; below 0.1 ns the step is 1 ps
    old = _t("rise_constraint", [[0.2, 0.05], [-0.3, 0.1]])
    moved, misses = A.compare(old, _t("rise_constraint", [[0.2019, 0.0509], [-0.3029, 0.1]]), 1e-9, VDD)
    assert misses == [] and moved[0][3] == 0
    moved, misses = A.compare(old, _t("rise_constraint", [[0.2021, 0.0511], [-0.2969, 0.1]]), 1e-9, VDD)
    assert len(misses) == 3 and moved[0][3] == 3 and "0.2 before, 0.2021 after" in misses[0]


def test_immunity_one_step_both_ways():
    old = _t("noise_immunity_low", [[1.0, 1.2], [0.9, 0.8]])
    _, misses = A.compare(old, _t("noise_immunity_low", [[1.0 + STEP, 1.2 - STEP], [0.9, 0.8]]), 1e-9, VDD)
    assert misses == []
    _, misses = A.compare(old, _t("noise_immunity_low", [[1.0 + 1.01 * STEP, 1.2], [0.9, 0.8 - 2 * STEP]]), 1e-9, VDD)
    assert len(misses) == 2


def test_delay_may_not_move_at_all():
    old = _t("cell_rise", [[0.3, 0.4], [0.5, 0.6]])
    moved, misses = A.compare(old, old, 1e-9, VDD)
    assert moved == [] and misses == []
    moved, misses = A.compare(old, _t("cell_rise", [[0.3, 0.4], [0.5, 0.6001]]), 1e-9, VDD)
    assert len(moved) == 1 and len(misses) == 1


def test_grid_and_table_differences_are_misses():
    old = _t("noise_immunity_low", [[1.0, 1.2], [0.9, 0.8]])
    new = _t("noise_immunity_low", [[1.0, 1.2], [0.95, 0.95], [0.9, 0.8]], i1=(0.1, 0.3, 0.5))
    moved, misses = A.compare(old, new, 1e-9, VDD)
    assert misses == ["c D CLK low noise_immunity_low: index_1 0.3 only in the new run's grid"] and len(moved) == 1
    _, misses = A.compare(old, {}, 1e-9, VDD)
    assert misses == ["c D CLK low noise_immunity_low: only in the earlier run"]
    moved, misses = A.compare(old, _t("noise_immunity_low", [[1.0], [0.9 + 2 * STEP]], i2=(0.01,)), 1e-9, VDD)
    assert misses == ["c D CLK low noise_immunity_low: index_2 0.2 only in the earlier run's grid",
                      "c D CLK low noise_immunity_low at (0.5, 0.01): 0.9 before, 0.907031 after"]
    assert moved[0][3] == 1


def test_missing_run_record_fails(tmp_path):
    with pytest.raises(A.AgainstError, match="cannot read the run record"):
        A.run_record(tmp_path)
    (tmp_path / "char.json").write_text("{garbled")
    with pytest.raises(A.AgainstError, match="not JSON"):
        A.run_record(tmp_path)
