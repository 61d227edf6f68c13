# ============================================================================
# test_detector_bench.py  Tests of the detector bench on stand-in ladders
# ============================================================================

import math
import subprocess
import sys

import pytest

from benchrun import CASES, ROOT, run

INCLUDE = ".include ../build/tiles/detector_4.spice"

# stand-in stage (detector_stage*.spice) and load (detector_load*.spice)
SATURATION = 7.7595e-11
IDEALITY = 1.5
COUPLING_C = 30e-15
GROUND_C = 10e-15
LOAD_C = 20e-15
LOAD_CURRENT = 0.5e-12
# ngspice puts gmin across every junction
GMIN = 1e-12

VT = 1.380649e-23 * 300.15 / 1.602176634e-19
AMPLITUDES = (4e-3, 8e-3, 16e-3)
OMEGA_RF = 2 * math.pi * 433e6


def bessel_i0(x):
    total, term = 0.0, 1.0
    for m in range(1, 40):
        total += term
        term *= (x / 2) ** 2 / m ** 2
    return total


def tridiagonal(diagonal, off, right):
    """Solve a tridiagonal system whose off-diagonal terms are all OFF."""
    size = len(diagonal)
    upper, values = [0j] * size, [0j] * size
    pivot = diagonal[0]
    upper[0], values[0] = off / pivot, right[0] / pivot
    for k in range(1, size):
        pivot = diagonal[k] - off * upper[k - 1]
        upper[k] = off / pivot
        values[k] = (right[k] - off * values[k - 1]) / pivot
    for k in range(size - 2, -1, -1):
        values[k] -= upper[k] * values[k + 1]
    return values


class Ladder:
    """Figures of a stand-in ladder worked out from its elements."""

    def __init__(self, stages, ground_c=GROUND_C, across_c=0.0, reversed_diode=False, load_c=LOAD_C):
        self.stages = stages
        self.node_c = COUPLING_C + ground_c
        self.across_c = across_c
        self.load_c = load_c
        self.sign = -1 if reversed_diode else 1

        # The load's current runs down the ladder, against a forward diode
        # and along a reversed one, and drops the same voltage on each.
        low, high = 0.0, 0.1
        for _ in range(200):
            drop = (low + high) / 2
            current = self.sign * SATURATION * (1 - math.exp(-self.sign * drop / (IDEALITY * VT))) \
                + GMIN * drop
            low, high = (low, drop) if current > LOAD_CURRENT else (drop, high)
        self.drop = drop
        self.conductance = SATURATION / (IDEALITY * VT) * math.exp(-self.sign * drop / (IDEALITY * VT)) \
            + GMIN

    # baseband
    def ved_dc_mv(self):
        return self.stages * self.drop * 1e3

    def rout(self):
        return self.stages / self.conductance

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        link = self.conductance + 1j * omega * self.across_c
        value = 0j
        for stage in range(1, self.stages + 1):
            node_c = self.node_c + (self.load_c if stage == self.stages else 0)
            value = 1 / (1j * omega * node_c + 1 / (value + 1 / link))
        return value

    def pole_hz(self):
        target = abs(self.impedance(1e-9)) / math.sqrt(2)
        low, high = 1e-3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.impedance(middle)) > target else (low, middle)
        return low

    # RF
    def swings(self, ved_held):
        """RF swing of every node over RF_IN, from VREF to VED."""
        nodes = self.stages - 1 if ved_held else self.stages
        link = self.conductance + 1j * OMEGA_RF * self.across_c
        diagonal, right = [], []
        for stage in range(1, nodes + 1):
            node_c = self.node_c + (self.load_c if stage == self.stages else 0)
            links = 2 if stage < self.stages else 1
            diagonal.append(1j * OMEGA_RF * node_c + links * link)
            coupled = (self.stages - stage) % 2 == 1
            right.append(1j * OMEGA_RF * COUPLING_C if coupled else 0j)
        return [0j] + tridiagonal(diagonal, -link, right) + ([0j] if ved_held else [])

    def coupling(self):
        return abs(self.swings(ved_held=False)[self.stages - 1])

    def factor(self):
        """Mean square swing across the diodes of the open ladder over that
        across the two end diodes with both ends held."""
        held = self.swings(ved_held=True)
        ends = (abs(held[1] - held[0]) ** 2 + abs(held[-1] - held[-2]) ** 2) / 2
        swings = self.swings(ved_held=False)
        return sum(abs(high - low) ** 2 for low, high in zip(swings, swings[1:])) / self.stages / ends

    def isc(self, amplitude):
        """Mean rectified current of the two end diodes, both ends held,
        scaled by the ladder factor."""
        swings = self.swings(ved_held=True)
        ends = (abs(swings[1] - swings[0]), abs(swings[-1] - swings[-2]))
        return self.sign * self.factor() * sum(
            SATURATION * (bessel_i0(amplitude * swing / (IDEALITY * VT)) - 1) for swing in ends) / 2

    def conversion_mv(self, amplitude):
        return self.isc(amplitude) * self.rout() * 1e3

    def amplitude_3mv(self):
        conversions = [self.conversion_mv(amplitude) for amplitude in AMPLITUDES]
        for lower in range(2):
            if 0 < conversions[lower] <= 3 <= conversions[lower + 1]:
                slope = math.log(AMPLITUDES[lower + 1] / AMPLITUDES[lower]) \
                    / math.log(conversions[lower + 1] / conversions[lower])
                return AMPLITUDES[lower] * math.exp(slope * math.log(3 / conversions[lower]))
        return None


def sensitivity_dbm(amplitude):
    return 10 * math.log10((amplitude / 10 ** (28 / 20)) ** 2 / (2 * 50) / 1e-3)


def bench(tmp_path, stage, ladders="detector_ladders.spice", load="detector_load.spice", edits=()):
    edits = ((".include ../build/tiles/detector_20.spice", f".include {CASES / stage}"),
             (".include ../build/tiles/vcdl_pair_5.spice", f".include {CASES / load}"), *edits)
    return run(tmp_path, "detector", "detector_4", ladders, edits=edits, include=INCLUDE)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("plain"), "detector_stage.spice")


@pytest.fixture(scope="module")
def bare(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("bare"), "detector_stage.spice", load="detector_load_bare.spice")


LADDERS = {"": Ladder(4), "_20": Ladder(20)}


# ------------------------------------------------------------- baseband ---
@pytest.mark.parametrize("suffix", ["", "_20"])
def test_resistance_and_open_output(plain, suffix):
    code, figures, log = plain
    assert code == 0, log
    ladder = LADDERS[suffix]
    assert figures[f"rout_gohm{suffix}"] == pytest.approx(ladder.rout() * 1e-9, rel=1e-3)
    assert figures[f"ved_dc_mv{suffix}"] == pytest.approx(ladder.ved_dc_mv(), rel=1e-3)


@pytest.mark.parametrize("suffix", ["", "_20"])
def test_pole_of_the_loaded_ladder(plain, suffix):
    code, figures, log = plain
    pole = LADDERS[suffix].pole_hz()
    assert figures[f"pole_hz{suffix}"] == pytest.approx(pole, rel=2e-3)
    assert figures[f"tau_us{suffix}"] == pytest.approx(1e6 / (2 * math.pi * pole), rel=2e-3)


@pytest.mark.parametrize("suffix, stages, above", [("", 4, 0.0298), ("_20", 20, 0.0497)])
def test_section_time_constant_without_load(bare, suffix, stages, above):
    # The dominant pole of an unloaded ladder is 1 / (4 sin^2(pi / (2 (2N + 1))))
    # sections, and the 3 dB point of its output impedance lies above it.
    code, figures, log = bare
    assert code == 0, log
    ladder = Ladder(stages, load_c=0)
    section_s = ladder.node_c / ladder.conductance
    sections = 1 / (4 * math.sin(math.pi / (2 * (2 * stages + 1))) ** 2)
    assert ladder.pole_hz() * 2 * math.pi * section_s * sections == pytest.approx(1 + above, abs=5e-4)
    assert figures[f"tau_us{suffix}"] == pytest.approx(section_s * sections / (1 + above) * 1e6, rel=2e-3)


# ------------------------------------------------------------------- RF ---
def test_coupling(plain):
    code, figures, log = plain
    assert figures["coupling"] == pytest.approx(0.75, rel=1e-4)
    assert figures["coupling_20"] == pytest.approx(0.75, rel=1e-4)


@pytest.mark.parametrize("suffix", ["", "_20"])
def test_ladder_factor(plain, suffix):
    code, figures, log = plain
    assert figures[f"ladder_factor{suffix}"] == pytest.approx(LADDERS[suffix].factor(), rel=1e-3)


def test_ladder_factor_with_capacitors_across_the_diodes(capacitive):
    # the uncoupled nodes follow their neighbours, so an inner diode sees
    # less swing than a held end
    code, figures, log = capacitive
    factor = Ladder(4, across_c=5e-15).factor()
    assert factor < 0.9
    assert figures["ladder_factor"] == pytest.approx(factor, rel=1e-3)


@pytest.mark.parametrize("suffix", ["", "_20"])
def test_short_circuit_current_and_conversion(plain, suffix):
    code, figures, log = plain
    ladder = LADDERS[suffix]
    for index, amplitude in enumerate(AMPLITUDES, 1):
        assert figures[f"isc_{index}_pa{suffix}"] == pytest.approx(ladder.isc(amplitude) * 1e12, rel=2e-3)
        assert figures[f"conversion_{index}_mv{suffix}"] == pytest.approx(
            ladder.conversion_mv(amplitude), rel=3e-3)


@pytest.mark.parametrize("suffix", ["", "_20"])
def test_conversion_against_the_square_law(plain, suffix):
    code, figures, log = plain
    ladder = LADDERS[suffix]
    law = ladder.stages * (0.75 * 4e-3) ** 2 / (4 * 1.2 * VT) * 1e3
    assert figures[f"law_mv{suffix}"] == pytest.approx(law, rel=1e-3)
    assert figures[f"law_ratio{suffix}"] == pytest.approx(ladder.conversion_mv(4e-3) / law, rel=3e-3)
    # the stand-in's diode has n = 1.5 against the law's 1.2
    assert figures[f"law_ratio{suffix}"] == pytest.approx(1.2 / 1.5, rel=0.01)


@pytest.mark.parametrize("suffix", ["", "_20"])
def test_amplitude_and_sensitivity(plain, suffix):
    code, figures, log = plain
    amplitude = LADDERS[suffix].amplitude_3mv()
    assert figures[f"amplitude_3mv_mv{suffix}"] == pytest.approx(amplitude * 1e3, rel=2e-3)
    assert figures[f"sensitivity_dbm{suffix}"] == pytest.approx(sensitivity_dbm(amplitude), abs=0.02)


def test_amplitudes_bracket_where_expected(plain):
    code, figures, log = plain
    assert 8 < figures["amplitude_3mv_mv"] < 16
    assert 4 < figures["amplitude_3mv_mv_20"] < 8


def test_step_check(plain):
    code, figures, log = plain
    assert figures["rf_step_check"] == pytest.approx(1, abs=0.01)


@pytest.fixture(scope="module")
def capacitive(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("capacitive"), "detector_stage_capacitive.spice")


def test_displacement_current_cancels(capacitive):
    # 5 fF across each diode carries tens of nanoamperes of 433 MHz current
    # into the sense sources, against a rectified current of 0.1 pA
    code, figures, log = capacitive
    assert code == 0, log
    ladder = Ladder(4, across_c=5e-15)
    assert figures["coupling"] == pytest.approx(ladder.coupling(), rel=1e-3)
    for index, amplitude in enumerate(AMPLITUDES, 1):
        assert figures[f"isc_{index}_pa"] == pytest.approx(ladder.isc(amplitude) * 1e12, rel=5e-3)
    assert figures["rf_step_check"] == pytest.approx(1, abs=0.01)


def test_step_check_flags_a_capacitor_across_the_diode(capacitive):
    # A capacitor element across the diode takes about (2 pi / 32)^2 off the
    # figure at 32 points a cycle and a quarter of that at 64.
    code, figures, log = capacitive
    assert figures["rf_step_check"] > 1.01


# ------------------------------------------------------------ CPU seconds ---
def test_cpu_seconds_of_every_transient(plain, tmp_path):
    code, figures, log = plain
    assert log.count("Transient analysis time") == 8
    (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(ROOT / "benches/cpu_per_clock.py"), "--total",
                           str(tmp_path / "run.log")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "cpu_s"
    assert float(value) > 0


# ------------------------------------------------------- 3 mV bracketing ---
def test_just_inside_the_amplitudes(tmp_path):
    code, figures, log = bench(tmp_path, "detector_stage_inside.spice")
    assert code == 0, log
    ladder = Ladder(4, ground_c=14.51e-15)
    assert figures["conversion_3_mv"] == pytest.approx(3.03, abs=0.01)
    assert figures["amplitude_3mv_mv"] == pytest.approx(ladder.amplitude_3mv() * 1e3, rel=2e-3)
    assert 15.8 < figures["amplitude_3mv_mv"] < 16


def test_just_outside_the_amplitudes(tmp_path):
    code, figures, log = bench(tmp_path, "detector_stage_outside.spice")
    assert code == 0, log
    assert figures["conversion_3_mv"] == pytest.approx(2.97, abs=0.01)
    assert "amplitude_3mv_mv" not in figures
    assert "sensitivity_dbm" not in figures
    assert "amplitude_3mv_mv_20" in figures


# ------------------------------------------------------------ bad inputs ---
def test_reversed_diode_converts_downwards(tmp_path):
    code, figures, log = bench(tmp_path, "detector_stage_reversed.spice")
    assert code == 0, log
    ladder = Ladder(4, reversed_diode=True)
    assert figures["conversion_1_mv"] == pytest.approx(ladder.conversion_mv(4e-3), rel=3e-3)
    assert figures["conversion_1_mv"] < 0
    assert figures["law_ratio"] < 0
    assert "amplitude_3mv_mv" not in figures
    assert "amplitude_3mv_mv_20" not in figures


def test_unsettled_operating_point_prints_no_figure(tmp_path):
    # With the homotopies off ngspice goes straight to its short transient
    # operating point, which ends long before the ladder settles.
    code, figures, log = bench(tmp_path, "detector_stage.spice", edits=(
        (".option reltol=1e-4", ".option reltol=1e-4 noopiter gminsteps=0 srcsteps=0"),))
    assert "Transient op started" in log
    assert code != 0
    assert "ved_dc_mv" not in figures
    assert "rout_gohm" not in figures


def test_missing_cell_prints_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "detector_stage.spice", ladders="absent.spice")
    assert "pole_hz" not in figures
    assert "conversion_1_mv" not in figures
    assert "conversion_1_mv_20" not in figures


def test_garbled_cell_prints_no_figure(tmp_path):
    code, figures, log = bench(tmp_path, "detector_stage.spice", ladders="garbled.spice")
    assert "pole_hz" not in figures
    assert "conversion_1_mv" not in figures
    assert "conversion_1_mv_20" not in figures
