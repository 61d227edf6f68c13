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
