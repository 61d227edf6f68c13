# ============================================================================
# test_cpu_per_clock.py  Tests of the CPU-per-clock log reader
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cpu_per_clock"
sys.path.insert(0, str(ROOT / "benches"))

import cpu_per_clock  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------ good logs ---
def test_cumulative_time_over_all_clocks():
    assert cpu_per_clock.cpu_per_clock(read("two_runs.txt")) == pytest.approx(0.75)


def test_one_clock_is_enough():
    assert cpu_per_clock.cpu_per_clock(read("one_clock.txt")) == pytest.approx(0.8)


def test_small_positive_time():
    assert cpu_per_clock.cpu_per_clock(read("tiny_time.txt")) == pytest.approx(5e-7)


# ------------------------------------------------------------- bad logs ---
@pytest.mark.parametrize("measure, name", [
    *(("cpu_per_clock", name) for name in (
        "zero_clocks.txt", "half_clock.txt", "falling_time.txt", "count_missing.txt", "garbled_time.txt",
        "garbled_clocks.txt", "empty_time.txt", "no_time.txt", "zero_time.txt")),
    *(("cpu_total", name) for name in (
        "total_falling.txt", "total_zero.txt", "total_garbled.txt", "total_no_time.txt", "empty_time.txt")),
])
def test_bad_log_fails(measure, name):
    with pytest.raises(cpu_per_clock.LogError):
        getattr(cpu_per_clock, measure)(read(name))


# ----------------------------------------------------------- as a script ---
def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches/cpu_per_clock.py"), *arguments],
                          capture_output=True, text=True, env=env)


def test_script_prints_figure():
    done = run(str(CASES / "two_runs.txt"))
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_s_per_clock = 0.75"


def test_script_reads_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(read("one_clock.txt"))
    done = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_s_per_clock = 0.8"


def test_script_fails_on_missing_log(tmp_path):
    done = run(str(tmp_path / "absent.log"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_fails_on_garbled_log():
    done = run(str(CASES / "garbled_time.txt"))
    assert done.returncode != 0
    assert done.stdout == ""


# --------------------------------------------------- benches without clock ---
def test_total_is_the_last_cumulative_time():
    assert cpu_per_clock.cpu_total(read("total_runs.txt")) == pytest.approx(2.5)


def test_total_ignores_clock_counts():
    assert cpu_per_clock.cpu_total(read("two_runs.txt")) == pytest.approx(3.0)


# a time that stays level and a tiny positive time pass, just short of the
# limits that the next two cases pass
@pytest.mark.parametrize("name, value", [("total_equal.txt", 1.2), ("total_tiny.txt", 1e-6)])
def test_total_at_its_limits(name, value):
    assert cpu_per_clock.cpu_total(read(name)) == pytest.approx(value)


def test_script_prints_total():
    done = run("--total", str(CASES / "total_runs.txt"))
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_s = 2.5"


def test_script_total_reads_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(read("total_runs.txt"))
    done = run("--total", env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_s = 2.5"


@pytest.mark.parametrize("name", ["total_falling.txt", "total_garbled.txt", "total_no_time.txt"])
def test_script_total_fails_on_bad_log(name):
    done = run("--total", str(CASES / name))
    assert done.returncode != 0
    assert done.stdout == ""


# ------------------------------------------------------------ named counts ---
def test_named_count_skips_other_clock_figures():
    clocks = []
    assert not cpu_per_clock.take_clocks("period_clocks = 32", clocks, "logic")
    assert cpu_per_clock.take_clocks("logic_clocks = 72", clocks, "logic")
    assert cpu_per_clock.take_clocks("period_clocks = 32", clocks)
    assert clocks == [72, 32]
