# ============================================================================
# test_solver_cost.py  Tests of the solver-count reader and cost model
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/solver_cost"
sys.path.insert(0, str(ROOT / "benches"))

import solver_cost  # noqa: E402
from cpu_per_clock import LogError  # noqa: E402

LOG = (CASES / "two_runs.txt").read_text()
DECK = (CASES / "deck.sp").read_text()
OPTIONS = ["klu", "reltol=1e-4", "trtol=1"]


def edited(old, new, text=LOG):
    assert old in text
    return text.replace(old, new)


@pytest.fixture(scope="module")
def model():
    return solver_cost.load_model(CASES / "model.toml")


# ------------------------------------------------------------ good log ---
def test_counts_of_the_last_run_over_all_clocks():
    counts = solver_cost.read_counts(LOG)
    assert (counts.clocks, counts.iterations, counts.points) == (3, 2000, 600)
    assert (counts.equations, counts.mos) == (400, 100)
    assert counts.cpu_s == pytest.approx(3.0)
    assert counts.iterations_per_clock == pytest.approx(2000 / 3)
    assert counts.points_per_clock == pytest.approx(200)
    assert counts.s_per_iteration == pytest.approx(1.5e-3)


def test_only_the_kit_mos_counts_as_mos():
    counts = solver_cost.read_counts(edited("Resistor: 900", "Resistor: 900\nPSP103VA: 20\nDiode: 3"))
    assert counts.mos == 120


def test_the_last_time_point_line_of_rusage_all_is_no_count():
    text = edited("Circuit Equations = 400\ntile_clocks = 2",
                  "Circuit Equations = 400\nTransient iterations for the last time point = 0\ntile_clocks = 2")
    assert solver_cost.read_counts(text).iterations == 2000


# ------------------------------------------------------------- bad logs ---
@pytest.mark.parametrize("old, new", [
    ("Transient iterations = 2000", "Transient iterations = 20x0"),
    ("Accepted timepoints = 600", "Accepted timepoints = 6.5e2"),
    ("Circuit Equations = 400\ntile", "Circuit Equations = \ntile"),
    ("PSP103VA: 100", "PSP103VA: 1e2"),
    ("Transient iterations = 2000", "Transient iterations = 900"),
    ("Circuit Equations = 400\ntile", "Circuit Equations = 401\ntile"),
    ("Accepted timepoints = 600\n", ""),
    ("Circuit Inventory", "Circuit inventory follows"),
    ("Vsource: 4\nResistor: 900\nPSP103VA: 100\n", "Vsource 4\n"),
    ("tile_clocks = 2", "tile_clocks = 1.5"),
    ("tile_clocks = 2", ""),
    ("Transient analysis time = 3.0", "Transient analysis time = 1.0"),
])
def test_garbled_or_short_log_fails(old, new):
    with pytest.raises(LogError):
        solver_cost.read_counts(edited(old, new))


def test_log_without_rusage_counts_fails():
    text = "\n".join(line for line in LOG.splitlines()
                     if not line.startswith(("Transient iterations", "Accepted", "Circuit Equations")))
    with pytest.raises(LogError):
        solver_cost.read_counts(text)


def test_empty_log_fails():
    with pytest.raises(LogError):
        solver_cost.read_counts("")


def test_two_inventories_that_differ_fail():
    text = edited("tile_clocks = 2", "Circuit Inventory\n\nVsource: 4\nPSP103VA: 99\n\ntile_clocks = 2")
    with pytest.raises(LogError):
        solver_cost.read_counts(text)


# ------------------------------------------------------- solver options ---
def test_options_follow_continuations_and_drop_the_seed():
    assert solver_cost.deck_options(DECK) == OPTIONS


def test_options_of_a_deck_without_option_lines_are_none():
    assert solver_cost.deck_options("* deck\n.param vdd = 0.4\n.end\n") == []


def test_option_spelling_is_normalised():
    assert solver_cost.deck_options(".OPTIONS RELTOL = 1e-4 trtol=1 KLU\n") == OPTIONS


# ------------------------------------------------------------ cost model ---
def test_prediction_by_hand(model):
    counts = solver_cost.read_counts(LOG)
    # 2000 iterations over 3 clocks at 400 x 2 us + 100 x 5 us an iteration
    assert solver_cost.predict(model, counts, OPTIONS) == pytest.approx(2000 / 3 * 1.3e-3)


# the edges of the fitted range pass, one past either edge does not
@pytest.mark.parametrize("old, new, inside", [
    ("Circuit Equations = 400", "Circuit Equations = 300", True),
    ("Circuit Equations = 400", "Circuit Equations = 401", False),
    ("Circuit Equations = 400", "Circuit Equations = 299", False),
    ("PSP103VA: 100", "PSP103VA: 80", True),
    ("PSP103VA: 100", "PSP103VA: 101", False),
    ("PSP103VA: 100", "PSP103VA: 79", False),
])
def test_fitted_range(model, old, new, inside):
    counts = solver_cost.read_counts(LOG.replace(old, new))
    if inside:
        assert solver_cost.predict(model, counts, OPTIONS) > 0
    else:
        with pytest.raises(solver_cost.OutOfRange):
            solver_cost.predict(model, counts, OPTIONS)


@pytest.mark.parametrize("options", [["klu", "reltol=1e-3", "trtol=1"], ["reltol=1e-4", "trtol=1"],
                                     ["klu", "method=gear", "reltol=1e-4", "trtol=1"], []])
def test_other_solver_options_are_out_of_range(model, options):
    with pytest.raises(solver_cost.OutOfRange):
        solver_cost.predict(model, solver_cost.read_counts(LOG), options)


@pytest.mark.parametrize("old, new", [
    ("seconds_per_mos      = 5.0e-6", "seconds_per_mos      = -5.0e-6"),
    ("seconds_per_mos      = 5.0e-6", ""),
    ("equations            = [300, 400]", "equations            = [400, 300]"),
    ("mos                  = [80, 100]", "mos                  = [80]"),
    ('options              = ["klu", "reltol=1e-4", "trtol=1"]', "options              = []"),
    ("equations            = [300, 400]", "equations            = [300, 400"),
])
def test_garbled_model_fails(tmp_path, old, new):
    path = tmp_path / "model.toml"
    path.write_text(edited(old, new, (CASES / "model.toml").read_text()))
    with pytest.raises(LogError):
        solver_cost.load_model(path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(OSError):
        solver_cost.load_model(tmp_path / "absent.toml")


# ----------------------------------------------------------- as a script ---
def run(tmp_path, log=LOG, deck=DECK, model=CASES / "model.toml"):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "run.sp").write_text(deck)
    return subprocess.run([sys.executable, str(ROOT / "benches/solver_cost.py"), "--model", str(model)],
                          capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def test_script_prints_counts_and_cost(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done)
    assert printed["iterations_per_clock"] == "666.667"
    assert printed["equations"] == "400"
    assert printed["mos_devices"] == "100"
    assert float(printed["cpu_s_per_clock"]) == pytest.approx(1.0)
    assert float(printed["cost_s_per_clock"]) == pytest.approx(0.866667, rel=1e-5)
    assert float(printed["cost_over_measured"]) == pytest.approx(0.866667, rel=1e-5)


def test_script_out_of_range_gives_no_cost_and_says_why(tmp_path):
    done = run(tmp_path, log=edited("Circuit Equations = 400", "Circuit Equations = 401"))
    assert done.returncode == 0
    assert "cost_s_per_clock" not in figures(done)
    assert "equations" in figures(done)
    assert "401 equations lie outside the fitted 300 to 400" in done.stderr


def test_script_other_options_give_no_cost(tmp_path):
    done = run(tmp_path, deck=edited("reltol=1e-4", "reltol=1e-3", DECK))
    assert done.returncode == 0
    assert "cost_s_per_clock" not in figures(done)
    assert "not the fitted" in done.stderr


def test_script_fails_on_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/solver_cost.py"), str(tmp_path / "absent.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_fails_on_garbled_log(tmp_path):
    done = run(tmp_path, log=edited("Transient iterations = 2000", "Transient iterations = 2,000"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_fails_on_missing_model_after_the_counts(tmp_path):
    done = run(tmp_path, model=tmp_path / "absent.toml")
    assert done.returncode != 0
    assert "cost_s_per_clock" not in figures(done)
    assert "absent.toml" in done.stderr
