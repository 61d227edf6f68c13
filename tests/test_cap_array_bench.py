# ============================================================================
# test_cap_array_bench.py  Tests of the capacitor-array bench
# ============================================================================

import pytest

from benchrun import run

LARGE = ".include ../build/tiles/cap_array_11x11.spice"
SMALL = ".include ../build/tiles/cap_array_5x6.spice"
UNIT = 1.5 * 36 + 0.04 * 24


def bench(tmp_path, case):
    return run(tmp_path, "cap_array", None, case, edits=[(SMALL, "")], include=LARGE)


def test_plates_come_apart_in_both_orders(tmp_path):
    code, figures, log = bench(tmp_path, "cap_array_known.spice")
    assert code == 0, log
    expected = {
        "c_s_ff_11x11": 60, "c_h_ff_11x11": 4400, "coupling_ff_11x11": 3,
        "s_shield_ff_11x11": 2, "h_shield_ff_11x11": 5, "bot_shield_ff_11x11": 100,
        "c_s_ff_5x6": 500, "c_h_ff_5x6": 100, "coupling_ff_5x6": 7,
        "s_shield_ff_5x6": 23, "h_shield_ff_5x6": 11, "bot_shield_ff_5x6": 17,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


def test_ratios_follow_the_plates(tmp_path):
    code, figures, log = bench(tmp_path, "cap_array_known.spice")
    assert code == 0, log
    assert figures["share_ratio_11x11"] == pytest.approx(60 / 4460, rel=1e-4)
    assert figures["share_ratio_5x6"] == pytest.approx(500 / 600, rel=1e-4)

    # BOT on VSS: each shield adds to its plate, the coupling to C_s
    assert figures["share_ratio_tied_11x11"] == pytest.approx(65 / 4467, rel=1e-4)
    assert figures["share_ratio_tied_5x6"] == pytest.approx(530 / 634, rel=1e-4)

    assert figures["hand_ratio_s_11x11"] == pytest.approx(60 / UNIT, rel=1e-4)
    assert figures["hand_ratio_h_11x11"] == pytest.approx(4400 / (80 * UNIT), rel=1e-4)
    assert figures["hand_ratio_s_5x6"] == pytest.approx(500 / (2 * UNIT), rel=1e-4)
    assert figures["hand_ratio_h_5x6"] == pytest.approx(100 / (10 * UNIT), rel=1e-4)


def test_missing_cells_print_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "absent.spice")
    assert "c_s_ff_11x11" not in figures
    assert code != 0 or "rror" in log


def test_garbled_cells_print_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "cap_array_garbled.spice")
    assert "c_s_ff_11x11" not in figures
    assert code != 0 or "rror" in log
