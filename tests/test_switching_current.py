# ============================================================================
# test_switching_current.py  Tests of the logic bench's switched-charge post
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/switching_current"
sys.path.insert(0, str(ROOT / "benches"))

import switching_current  # noqa: E402
from cpu_per_clock import LogError  # noqa: E402


def run(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches/switching_current.py")],
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return result, figures


@pytest.fixture
def case(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------ hand values ---
def test_buffer_by_hand(case):
    # mid: drains 0.5 + 2 x 0.6, gates 1.0 + 2 x 1.2 and 1 fF of wire, two
    # rises in the window; out: drains 1.7 fF, two rises. 0.4 V over 8 us.
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    switching = (6.1e-15 * 2 + 1.7e-15 * 2) * 0.4 / 8e-6 * 1e9
    assert figures["switching_na"] == pytest.approx(switching, rel=1e-6)
    assert figures["current_hand_ratio"] == pytest.approx(2.0 / (1.0 + switching), rel=1e-5)
    assert figures["cpu_s_per_clock"] == pytest.approx(2.0)


def test_driven_nodes_carry_no_charge(case):
    # the input swings in every sample but a source drives it
    result, figures = run(case)
    edit(case / "run.sp", "vin   in   0", "rin   in   0")
    result, undriven = run(case)
    assert result.returncode == 0, result.stderr
    assert undriven["switching_na"] > figures["switching_na"]


def test_only_rising_nodes_count():
    samples = numpy.array([0.0, 0.4, 0.0, 0.4])
    assert switching_current.rising_edges(samples, 0.2) == 2
    assert switching_current.rising_edges(samples[::-1], 0.2) == 1
    assert switching_current.rising_edges(numpy.array([0.19, 0.2]), 0.2) == 1
    assert switching_current.rising_edges(numpy.array([0.2, 0.19]), 0.2) == 0


def test_window_bounds_the_count(case):
    edit(case / "run.log", "window_to_s = 9.5e-6", "window_to_s = 8.5e-6")
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    assert figures["switching_na"] == pytest.approx((6.1e-15 + 1.7e-15) * 0.4 / 7e-6 * 1e9, rel=1e-6)


def test_values_take_their_suffix():
    assert switching_current.value("79.8f") == pytest.approx(79.8e-15)
    assert switching_current.value("0.36237p") == pytest.approx(0.36237e-12)
    assert switching_current.value("1.12u") == pytest.approx(1.12e-6)
    assert switching_current.value("2meg") == pytest.approx(2e6)
    with pytest.raises(LogError):
        switching_current.value("1.2.3f")


# -------------------------------------------------------- inputs that fail ---
@pytest.mark.parametrize("name", ["switching.txt", "cells.spice", "run.sp", "run.log"])
def test_missing_input_fails(case, name):
    (case / name).unlink()
    result, figures = run(case)
    assert result.returncode == 1
    assert "switching_na" not in figures


@pytest.mark.parametrize("path, old, new, says", [
    ("run.log", "leakage_na = 1.0\n", "", "lacks leakage_na"),
    ("run.log", "current_na = 2.0", "current_na = two", "unparsed figure"),
    ("run.log", "Transient iterations = 4000\n", "", "transient times but"),
    ("cells.spice", "C1 mid 0 1f", "C1 mid 0 1x.f", "unparsed value"),
    ("cells.spice", "X1 out in vss vss sg13_lv_nmos w=1u", "X1 out in vss sg13_lv_nmos w=1u", "device line"),
    ("run.sp", "xdut  in out vdd 0  buffer", "xdut  in out vdd 0  nobuffer", "no subcircuit nobuffer"),
    ("run.sp", "xdut  in out vdd 0  buffer", "xdut  in out 0  buffer", "4 ports, not 3"),
    ("run.sp", "xdut", "xother", "no xdut instance"),
    ("switching.txt", " time in xdut.mid out", " time in xdut.middle out", "no samples of node xdut.mid"),
    ("switching.txt", " 5.0e-6 0.4 0.0 0.4", " 5.0e-6 0.4 0.0", "garbled samples"),
    ("switching.txt", " time in", " clock in", "no vector names"),
    ("run.log", "window_from_s = 1.5e-6", "window_from_s = 9.2e-6", "fewer than two samples"),
])
def test_garbled_input_fails(case, path, old, new, says):
    edit(case / path, old, new)
    result, figures = run(case)
    assert result.returncode == 1
    assert says in result.stderr
    assert "current_hand_ratio" not in figures


def test_period_figure_is_no_clock_count(case):
    # the logic bench prints period_clocks beside its own clock count
    edit(case / "run.log", "logic_clocks = 10", "logic_clocks = 10\nperiod_clocks = 32")
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    assert figures["cpu_s_per_clock"] == pytest.approx(2.0)


def test_empty_clock_count_fails(case):
    edit(case / "run.log", "logic_clocks = 10", "logic_clocks =\nperiod_clocks = 32")
    result, figures = run(case)
    assert result.returncode == 1
    assert "clock counts" in result.stderr
