# ============================================================================
# test_rectifier_bench.py  Tests of the rectifier bench on stand-in stages
# ============================================================================

import pytest

from benchrun import run


@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    return run(tmp_path_factory.mktemp("fast"), "rectifier", "rectifier_stage",
               "rectifier_fast.spice")


def test_conductance_capacitance_and_coupling(fast):
    code, figures, log = fast
    assert code == 0, log
    assert figures["g0_ns"] == pytest.approx(2.0101, rel=1e-3)
    assert figures["c_ff"] == pytest.approx(40, rel=1e-3)
    assert figures["tau_us"] == pytest.approx(19.9, rel=1e-3)
    assert figures["ladder4_us"] == pytest.approx(6.4 * 19.9, rel=1e-3)
    assert figures["ladder20_us"] == pytest.approx(160 * 19.9, rel=1e-3)
    assert figures["coupling"] == pytest.approx(0.75, rel=1e-3)


def test_ideality_of_a_junction_diode(fast):
    code, figures, log = fast
    assert figures["n_anode"] == pytest.approx(1.5, rel=0.01)
    assert figures["n_cathode"] == pytest.approx(1.5, rel=0.01)


def test_conversion_follows_the_square_law(fast):
    code, figures, log = fast
    law = (0.75 * 2e-3) ** 2 / (4 * 1.5 * 0.0258649) * 1e6
    assert figures["law_uv"] == pytest.approx(law, rel=0.01)
    assert figures["conversion_1_uv"] == pytest.approx(law, rel=0.02)
    assert figures["conversion_ratio"] == pytest.approx(1, abs=0.02)
    assert figures["conversion_2_uv"] / figures["conversion_1_uv"] == pytest.approx(6.25, rel=0.02)
    assert figures["conversion_3_uv"] / figures["conversion_1_uv"] == pytest.approx(25, rel=0.03)


# ------------------------------------------------------ stage-count limit ---
def test_five_stages_just_inside(fast):
    assert fast[1]["largest_stages"] == 5


def test_five_stages_just_outside(tmp_path):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", "rectifier_slow.spice")
    assert code == 0, log
    assert figures["tau_us"] == pytest.approx(20.1, rel=1e-3)
    assert figures["largest_stages"] == 4


# --------------------------------------------------------- RF conversion ---
@pytest.fixture(scope="module")
def depletion(tmp_path_factory):
    return run(tmp_path_factory.mktemp("depletion"), "rectifier", "rectifier_stage",
               "rectifier_depletion.spice")


def assert_rf_equals_quasi_static(figures):
    for index in (1, 2, 3):
        rf = figures[f"rf_conversion_{index}_uv"]
        assert rf == pytest.approx(figures[f"conversion_{index}_uv"], rel=2e-3)
        assert figures[f"isc_{index}_pa"] == pytest.approx(rf * figures["g0_ns"] * 1e-3, rel=1e-4)
    assert figures["rf_excess"] == pytest.approx(1, abs=2e-3)


def test_rf_conversion_without_depletion_capacitance(fast):
    code, figures, log = fast
    assert_rf_equals_quasi_static(figures)


def test_rf_conversion_with_depletion_capacitance(depletion):
    code, figures, log = depletion
    assert code == 0, log
    assert_rf_equals_quasi_static(figures)


# stand-ins on either side of 0.9 and 1.1, where the figure must be exact
@pytest.mark.parametrize("case, ratio", [
    ("rectifier_rf_loss_inside.spice", 0.91),
    ("rectifier_rf_loss_outside.spice", 0.89),
    ("rectifier_rf_gain_inside.spice", 1.09),
    ("rectifier_rf_gain_outside.spice", 1.11),
])
def test_rf_excess_near_its_limits(tmp_path, case, ratio):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", case)
    assert code == 0, log
    assert figures["rf_excess"] == pytest.approx(ratio, rel=5e-3)


# ------------------------------------------------------------ bad inputs ---
def test_reversed_diode_converts_downwards(tmp_path):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", "rectifier_reversed.spice")
    assert figures["conversion_1_uv"] < 0
    assert figures["n_anode"] < 0


def test_missing_cell_prints_no_figure(tmp_path):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", "absent.spice")
    assert "conversion_1_uv" not in figures
    assert "g0_ns" not in figures


def test_garbled_cell_prints_no_figure(tmp_path):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", "garbled.spice")
    assert "g0_ns" not in figures


@pytest.mark.parametrize("case", ["absent.spice", "garbled.spice"])
def test_bad_cell_prints_no_rf_figure(tmp_path, case):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", case)
    assert not {"isc_1_pa", "rf_conversion_1_uv", "rf_excess"} & figures.keys()


def test_window_past_the_run_prints_no_conversion(tmp_path):
    code, figures, log = run(tmp_path, "rectifier", "rectifier_stage", "rectifier_fast.spice",
                             edits=[("let stop = 41 * period", "let stop = 39 * period")])
    assert "g0_ns" in figures
    missing = ("isc_1_pa", "rf_conversion_1_uv", "conversion_1_uv", "conversion_ratio", "rf_excess")
    assert not set(missing) & figures.keys()
