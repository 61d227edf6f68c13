# ============================================================================
# test_pd_bench.py  Tests of the phase-detector bench on stand-in flops
# ============================================================================

import pytest

from benchrun import run


def bench(tmp_path, case):
    code, figures, log = run(tmp_path, "pd", "pd_flop", case)
    assert code == 0, log
    return figures


def test_offset_of_a_late_data_input(tmp_path):
    figures = bench(tmp_path, "pd_sharp.spice")
    assert figures["offset_ns"] == pytest.approx(-500, abs=2)
    assert abs(figures["hysteresis_ns"]) < 2
    assert figures["q_lead_1000ns"] == 1
    assert figures["q_lag_1000ns"] == 0
    assert figures["wrong_decisions"] == 0
    assert figures["resolved_ns"] <= 3
    assert figures["idd_na"] == pytest.approx(0, abs=1e-6)


# ---------------------------------------------- resolution at its limit ---
def test_resolved_at_ten_nanoseconds(tmp_path):
    figures = bench(tmp_path, "pd_ten.spice")
    assert figures["resolved_ns"] == 10
    assert figures["wrong_decisions"] == 0
    assert figures["q_lead_3ns"] == 0.5


def test_blunt_flop_counts_wrong_decisions(tmp_path):
    figures = bench(tmp_path, "pd_blunt.spice")
    assert figures["wrong_decisions"] >= 2
    assert figures["resolved_ns"] >= 100


# ---------------------------------------- slowest settling, either order ---
# Q falls slowly in the first case and rises slowly in the second, so the
# slow decision is the last of a pair in one and the first in the other.
@pytest.mark.parametrize("case", ["pd_sharp.spice", "pd_sharp_slow_rise.spice"])
def test_settling_takes_the_slowest_decision(tmp_path, case):
    figures = bench(tmp_path, case)
    assert 10 < figures["settle_us"] < 12.5


# ------------------------------------------------------------ bad inputs ---
def test_missing_cell_prints_no_figure(tmp_path):
    code, figures, log = run(tmp_path, "pd", "pd_flop", "absent.spice")
    assert "offset_ns" not in figures
    assert "wrong_decisions" not in figures


def test_garbled_cell_prints_no_figure(tmp_path):
    code, figures, log = run(tmp_path, "pd", "pd_flop", "garbled.spice")
    assert "offset_ns" not in figures
