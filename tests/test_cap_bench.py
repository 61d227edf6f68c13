# ============================================================================
# test_cap_bench.py  Tests of the capacitor bench's separation of plates
# ============================================================================

import pytest

from benchrun import run


def test_three_capacitances_come_apart(tmp_path):
    code, figures, log = run(tmp_path, "cap", "cap_unit", "cap_known.spice")
    assert code == 0, log
    assert figures["c_mim_ff"] == pytest.approx(50, rel=1e-4)
    assert figures["c_top_ff"] == pytest.approx(2, rel=1e-4)
    assert figures["c_bottom_ff"] == pytest.approx(7, rel=1e-4)
    assert figures["hand_ratio"] == pytest.approx(50 / 54.96, rel=1e-4)
    assert figures["top_share"] == pytest.approx(0.04, rel=1e-4)
    assert figures["bottom_share"] == pytest.approx(0.14, rel=1e-4)


def test_missing_cell_prints_no_figure(tmp_path):
    code, figures, log = run(tmp_path, "cap", "cap_unit", "absent.spice")
    assert "c_mim_ff" not in figures
    assert code != 0 or "rror" in log


def test_garbled_cell_prints_no_figure(tmp_path):
    code, figures, log = run(tmp_path, "cap", "cap_unit", "garbled.spice")
    assert "c_mim_ff" not in figures
