# ============================================================================
# test_tile_bench.py  Tests of the tile bench on stand-in pairs
# ============================================================================

import math
import pathlib
import sys

import pytest

from benchrun import run

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import solver_cost  # noqa: E402

INCLUDE = ".include ../build/tiles/vcdl_pair_5.spice"
# V_top is 0.575 of the 0.4 V rail
VTOP_MV = 230
# the stand-in's end adds about 10 ns to each path (tile_standin.spice)
END_NS = 10


def bench(tmp_path, case):
    return run(tmp_path, "tile", "vcdl_pair_5", case, include=INCLUDE)


def gain(vg_mv):
    """Gain over the bench's 3 mV step, in %/mV."""
    return 100 * (math.exp(3 / vg_mv) - 1) / 3


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("known"), "tile_known.spice")


# ------------------------------------------------------------ known pair ---
def test_delays_and_lead(known):
    code, figures, log = known
    assert code == 0, log
    assert figures["delay_1_us"] == pytest.approx(12 + END_NS / 1000, abs=0.005)
    assert figures["delay_2_us"] == pytest.approx(10 + END_NS / 1000, abs=0.005)
    assert figures["lead_pct"] == pytest.approx(19.98, abs=0.05)
    assert figures["offset_ln"] == pytest.approx(math.log(12.01 / 10.01), abs=5e-4)


def test_gains_and_ratio(known):
    code, figures, log = known
    assert figures["gain_1_pct_per_mv"] == pytest.approx(gain(60), rel=0.01)
    assert figures["gain_2_pct_per_mv"] == pytest.approx(gain(60), rel=0.01)
    # K is taken at the balance point, where the two delays are equal
    assert figures["k_ratio"] == pytest.approx(1, rel=0.005)


def test_balance_by_search_and_by_hand(known):
    code, figures, log = known
    assert figures["vcal_balance_mv"] == pytest.approx(60 * math.log(12.01 / 10.01), abs=0.02)
    assert figures["balance_ved_mv"] == pytest.approx(
        figures["vcal_balance_mv"] * figures["k_ratio"], rel=1e-4)
    # the branch current cut by the share d / A of its cut at V_top: the
    # stand-in's current follows its delay, so both land on the balance
    share = figures["offset_ln"] / figures["authority_ln"]
    assert figures["balance_hand_mv"] == pytest.approx(60 * share, rel=0.005)
    assert figures["balance_check"] == pytest.approx(
        figures["vcal_balance_mv"] / figures["balance_hand_mv"], rel=1e-4)
    assert figures["search_steps"] >= 1


def test_window_edges(known):
    code, figures, log = known
    assert figures["vtop_mv"] == pytest.approx(VTOP_MV)
    # V_top lies past the stand-in's authority of 1 in ln(delay)
    assert figures["authority_ln"] == pytest.approx(math.log((10 * math.e + 0.01) / 10.01), abs=1e-3)
    assert figures["window_ln"] == pytest.approx(math.log((10 * math.e + 0.01) / 12.01), abs=1e-3)
    share = figures["slow_share"]
    assert 0 < share < 1
    assert figures["speedup_ln"] == pytest.approx(-math.log(1 - share / 5), rel=1e-4)
    assert figures["fault_margin_ln"] == pytest.approx(
        figures["speedup_ln"] - figures["window_ln"], abs=1e-5)


# ------------------------------------------------ authority, second method ---
@pytest.mark.parametrize("case, check", [("tile_known.spice", 1.0),
                                         ("tile_authority_doubled.spice", 0.5)])
def test_authority_against_branch_current(tmp_path, case, check):
    code, figures, log = bench(tmp_path, case)
    assert code == 0, log
    assert figures["delay_exponent"] == pytest.approx(1, rel=0.01)
    assert figures["authority_check"] == pytest.approx(check, rel=0.01)


# ----------------------------------------------------------------- hold ---
def test_hold_drift_by_hand(tmp_path):
    code, figures, log = bench(tmp_path, "tile_gate_leak.spice")
    assert code == 0, log
    assert figures["delay_exponent"] == pytest.approx(0.9, rel=0.01)
    leak = (0.4 - figures["vcal_balance_mv"] / 1000) / 100e9
    assert figures["vcal_gate_fa"] == pytest.approx(leak * 1e15, rel=0.01)
    hold = 40 * 61 * figures["delay_1_us"] * 1e-6
    drift_mv = leak * hold / 9e-12 * 1000
    assert figures["hold_drift_mv"] == pytest.approx(drift_mv, rel=0.01)
    # a third of the fine step in V_CAL, 0.5 mV over K = 1
    assert figures["hold_share"] == pytest.approx(drift_mv / (0.5 / 3), rel=0.01)


def test_cost_counts_every_clock(known):
    code, figures, log = known
    assert log.count("tile_clocks = 1") == 4 + figures["search_steps"]


def test_solver_counts_cover_every_clock(known):
    code, figures, log = known
    counts = solver_cost.read_counts(log)
    assert counts.clocks == 4 + figures["search_steps"]
    # the bench's four loads are the stand-in's only MOS devices
    assert counts.mos == 4
    assert counts.iterations > counts.points > 0


def test_each_input_moves_its_own_path_only(known):
    code, figures, log = known
    assert abs(figures["cross_1_pct"]) < 0.01
    assert abs(figures["cross_2_pct"]) < 0.01


# ------------------------------------------------------------ sense ---
def test_swapped_inputs_show_no_gain_and_no_balance(tmp_path):
    code, figures, log = bench(tmp_path, "tile_swapped.spice")
    assert abs(figures["gain_1_pct_per_mv"]) < 0.01
    assert figures["cross_2_pct"] == pytest.approx(100 * (math.exp(3 / 60) - 1), rel=0.01)
    # V_CAL now slows path 1, which wins at both edges of the window
    assert figures["window_ln"] < 0
    assert "vcal_balance_mv" not in figures


def test_path_that_never_arrives_loses_the_window_edge(tmp_path):
    code, figures, log = bench(tmp_path, "tile_swapped_slow.spice")
    # path 1 would arrive 655 us after the launch, after the clock's half
    # period, so it is taken as the later path and only its measure fails
    assert "t_end1_top" not in figures
    assert figures["window_ln"] < -5
    assert "vcal_balance_mv" not in figures
    errors = [line for line in log.splitlines() if "Error" in line]
    assert len(errors) == 1 and "t_end1_top" in errors[0], errors


def test_path_1_ahead_leaves_no_balance_in_the_window(tmp_path):
    code, figures, log = bench(tmp_path, "tile_path1_wins.spice")
    assert code == 0, log
    assert figures["lead_pct"] < 0
    assert figures["offset_ln"] == pytest.approx(math.log(10.01 / 12.01), abs=5e-4)
    assert figures["window_ln"] > 0
    assert "vcal_balance_mv" not in figures


# a lead just either side of zero, the bound of the path2_wins rows
def test_lead_just_behind_zero(tmp_path):
    code, figures, log = bench(tmp_path, "tile_just_behind.spice")
    assert code == 0, log
    assert figures["lead_pct"] > 0
    assert figures["vcal_balance_mv"] == pytest.approx(60 * math.log(10.06 / 10.01), abs=0.02)


def test_lead_just_ahead_of_zero(tmp_path):
    code, figures, log = bench(tmp_path, "tile_just_ahead.spice")
    assert code == 0, log
    assert figures["lead_pct"] < 0
    assert "vcal_balance_mv" not in figures


# ------------------------------------------- unequal gains, either order ---
@pytest.mark.parametrize("case, vg1, vg2", [("tile_vcdl2_steeper.spice", 60, 40),
                                            ("tile_vcdl1_steeper.spice", 40, 60)])
def test_ratio_of_unequal_gains(tmp_path, case, vg1, vg2):
    code, figures, log = bench(tmp_path, case)
    assert code == 0, log
    assert figures["gain_1_pct_per_mv"] == pytest.approx(gain(vg1), rel=0.01)
    assert figures["gain_2_pct_per_mv"] == pytest.approx(gain(vg2), rel=0.01)
    assert figures["k_ratio"] == pytest.approx(gain(vg2) / gain(vg1), rel=0.01)
    assert figures["vcal_balance_mv"] == pytest.approx(vg2 * math.log(12.01 / 10.01), abs=0.02)


# ------------------------------------------------------------ bad inputs ---
def test_no_balance_point_prints_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "tile_dead_vcal.spice")
    assert "vcal_balance_mv" not in figures
    assert "balance_check" not in figures


def test_missing_cell_prints_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "absent.spice")
    assert "delay_1_us" not in figures
    assert "offset_ln" not in figures
    assert "vcal_balance_mv" not in figures


def test_garbled_cell_prints_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "garbled.spice")
    assert "delay_1_us" not in figures
    assert "offset_ln" not in figures
    assert "vcal_balance_mv" not in figures
