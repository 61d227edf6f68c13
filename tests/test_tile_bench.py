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
    # equal relative gains: K is the ratio of the delays
    assert figures["k_ratio"] == pytest.approx(10.01 / 12.01, rel=0.005)


def test_balance_by_search_and_by_hand(known):
    code, figures, log = known
    assert figures["vcal_balance_mv"] == pytest.approx(60 * math.log(12.01 / 10.01), abs=0.02)
    assert figures["balance_ved_mv"] == pytest.approx(
        figures["vcal_balance_mv"] * figures["k_ratio"], rel=1e-4)
    # the straight line through the two runs at 0 and 3 mV
    slope = 10.01 * (math.exp(3 / 60) - 1) / 3
    assert figures["balance_hand_mv"] == pytest.approx(2 / slope, rel=0.01)
    assert figures["balance_check"] == pytest.approx(
        figures["vcal_balance_mv"] / figures["balance_hand_mv"], rel=1e-4)
    assert figures["search_steps"] >= 1


def test_cost_counts_every_clock(known):
    code, figures, log = known
    assert log.count("tile_clocks = 1") == 3 + figures["search_steps"]


def test_solver_counts_cover_every_clock(known):
    code, figures, log = known
    counts = solver_cost.read_counts(log)
    assert counts.clocks == 3 + figures["search_steps"]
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
    assert figures["cross_1_pct"] == pytest.approx(100 * (math.exp(3 / 60) - 1), rel=0.01)
    assert figures["cross_2_pct"] == pytest.approx(100 * (math.exp(3 / 60) - 1), rel=0.01)
    assert "vcal_balance_mv" not in figures


def test_path_1_ahead_gives_a_negative_balance(tmp_path):
    code, figures, log = bench(tmp_path, "tile_path1_wins.spice")
    assert code == 0, log
    assert figures["lead_pct"] < 0
    assert figures["offset_ln"] == pytest.approx(math.log(10.01 / 12.01), abs=5e-4)
    assert figures["vcal_balance_mv"] == pytest.approx(60 * math.log(10.01 / 12.01), abs=0.02)


# a lead just either side of zero, the bound of the path2_wins rows
@pytest.mark.parametrize("case, delay_1", [("tile_just_behind.spice", 10.05),
                                           ("tile_just_ahead.spice", 9.95)])
def test_lead_just_either_side_of_zero(tmp_path, case, delay_1):
    code, figures, log = bench(tmp_path, case)
    assert code == 0, log
    expected = 60 * math.log((delay_1 + 0.01) / 10.01)
    assert math.copysign(1, figures["lead_pct"]) == math.copysign(1, expected)
    assert figures["vcal_balance_mv"] == pytest.approx(expected, abs=0.02)


# ------------------------------------------- unequal gains, either order ---
@pytest.mark.parametrize("case, vg1, vg2", [("tile_vcdl2_steeper.spice", 60, 40),
                                            ("tile_vcdl1_steeper.spice", 40, 60)])
def test_ratio_of_unequal_gains(tmp_path, case, vg1, vg2):
    code, figures, log = bench(tmp_path, case)
    assert code == 0, log
    assert figures["gain_1_pct_per_mv"] == pytest.approx(gain(vg1), rel=0.01)
    assert figures["gain_2_pct_per_mv"] == pytest.approx(gain(vg2), rel=0.01)
    expected = 10.01 * (math.exp(3 / vg2) - 1) / (12.01 * (math.exp(3 / vg1) - 1))
    assert figures["k_ratio"] == pytest.approx(expected, rel=0.01)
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
