# ============================================================================
# test_cost_fit.py  Tests of the cost fit and its measurement
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from benchrun import KIT_SPICEINIT

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import cost_fit  # noqa: E402
import solver_cost  # noqa: E402
from cpu_per_clock import LogError  # noqa: E402

BENCH = (ROOT / "benches/tile.sp").read_text()
OPTIONS = ["klu", "reltol=1e-4", "trtol=1"]
PER_EQUATION, PER_MOS = 2e-6, 5e-6
# equations and MOS devices of the four circuits in the synthetic runs
SIZES = {"extracted_5": (552, 79), "schematic_5": (289, 79), "schematic_10": (487, 134), "extracted_10": (919, 134)}


def log_text(cpu, iterations, equations, mos):
    return (f"Transient analysis time = {cpu}\nTransient iterations = {iterations}\n"
            f"Accepted timepoints = {iterations // 3}\nCircuit Equations = {equations}\n"
            f"Circuit Inventory\n\nVsource: 4\nPSP103VA: {mos}\n\ntile_clocks = 1\n")


def write_run(folder, scale=None, iterations=None, netlist="* extracted cells\n"):
    """A saved sign-off run whose circuits cost the model's seconds an
    iteration times SCALE[name] and take ITERATIONS[name] (1 and 2000 where
    not given), with NETLIST as the extracted cells of every run folder."""
    deck = f"* deck\n.option seed=1\n.option {' '.join(OPTIONS)}\n"
    for name, (equations, mos) in SIZES.items():
        cost = (PER_EQUATION * equations + PER_MOS * mos) * (scale or {}).get(name, 1)
        count = (iterations or {}).get(name, 2000)
        for corner in cost_fit.CORNERS:
            if name == cost_fit.TILE_CIRCUIT:
                place, stem = folder / "tile" / corner, "run"
            else:
                place, stem = folder / "cost_fit" / corner, name
            place.mkdir(parents=True, exist_ok=True)
            (place / f"{stem}.log").write_text(log_text(cost * count, count, equations, mos))
            (place / f"{stem}.sp").write_text(deck)
            (place / "cells.spice").write_text(netlist)
    return folder


# ---------------------------------------------------------------- decks ---
def test_deck_is_the_benchs_first_clock_on_the_cell():
    deck = cost_fit.fit_deck(BENCH, "/run/header.spice", "/run/cells.spice", "vcdl_pair_10")
    lines = deck.splitlines()
    assert lines[1] == ".include /run/cells.spice"
    assert [line for line in lines if line.startswith("xdut")] == [
        "xdut   launch end1 end2 ved vcal vdd 0  vcdl_pair_10"]
    assert not any(line.startswith(".lib") or "build/tiles" in line for line in lines)
    # the header's supply comes after the bench's, so that it counts
    assert lines.index(".include /run/header.spice") > lines.index(".param vdd  = 0.4")
    assert lines.index(".include /run/header.spice") < lines.index(".control")
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert lines[-3:] == ["echo tile_clocks = 1", ".endc", ".end"]
    assert solver_cost.deck_options(deck) == OPTIONS


@pytest.mark.parametrize("old, new", [("xdut   launch", "xpair  launch"),
                                      ("0  vcdl_pair_5\n", "0  vcdl_pair_5\nxdut a b c d e f 0 vcdl_pair_5\n"),
                                      ("echo tile_clocks = 1", "echo clocks = 1")])
def test_deck_from_an_unexpected_bench_fails(old, new):
    assert old in BENCH
    with pytest.raises(LogError):
        cost_fit.fit_deck(BENCH.replace(old, new), "h", "n", "vcdl_pair_10")


# ----------------------------------------------------------------- fit ---
def test_fit_recovers_known_costs(tmp_path):
    runs = [cost_fit.read_run(write_run(tmp_path / f"run{index}")) for index in range(3)]
    per_equation, per_mos = cost_fit.fit(cost_fit.worst_points(runs))
    assert per_equation == pytest.approx(PER_EQUATION, rel=1e-9)
    assert per_mos == pytest.approx(PER_MOS, rel=1e-9)


# the worst run is kept for each circuit, whichever run it is
def test_worst_of_three_runs_in_either_order(tmp_path):
    runs = [cost_fit.read_run(write_run(tmp_path / "run1", {"schematic_5": 1.4, "extracted_10": 1.1})),
            cost_fit.read_run(write_run(tmp_path / "run2")),
            cost_fit.read_run(write_run(tmp_path / "run3", {"schematic_5": 1.1, "extracted_10": 1.4}))]
    worst = {name: seconds for name, _, _, seconds in cost_fit.worst_points(runs)}
    for name, scale in (("schematic_5", 1.4), ("extracted_10", 1.4), ("extracted_5", 1.0)):
        equations, mos = SIZES[name]
        assert worst[name] == pytest.approx(scale * (PER_EQUATION * equations + PER_MOS * mos))


def test_corners_are_averaged_within_a_run(tmp_path):
    folder = write_run(tmp_path / "run1")
    log = folder / "cost_fit/ss/schematic_5.log"
    equations, mos = SIZES["schematic_5"]
    cost = PER_EQUATION * equations + PER_MOS * mos
    log.write_text(log_text(cost * 2000 * 4, 2000, equations, mos))
    points = {name: seconds for name, _, _, seconds in cost_fit.worst_points([cost_fit.read_run(folder)])}
    assert points["schematic_5"] == pytest.approx(cost * 2)


def test_every_run_folder_of_the_tile_bench_counts(tmp_path):
    folder = write_run(tmp_path / "run1")
    shutil.copytree(folder / "tile/tt", folder / "tile/tt_sample_1")
    equations, mos = SIZES["extracted_5"]
    cost = PER_EQUATION * equations + PER_MOS * mos
    (folder / "tile/tt_sample_1/run.log").write_text(log_text(cost * 2000 * 5, 2000, equations, mos))
    points = {name: seconds for name, _, _, seconds in cost_fit.worst_points([cost_fit.read_run(folder)])}
    assert points["extracted_5"] == pytest.approx(cost * 2)


def test_runs_whose_equations_differ_fail(tmp_path):
    folder = write_run(tmp_path / "run2")
    (folder / "cost_fit/ss/schematic_5.log").write_text(log_text(1.0, 2000, 290, 79))
    runs = [cost_fit.read_run(write_run(tmp_path / "run1")), cost_fit.read_run(folder)]
    with pytest.raises(LogError):
        cost_fit.worst_points(runs)


def fitted(tmp_path):
    folders = [str(write_run(tmp_path / f"run{index}")) for index in range(3)]
    model = tmp_path / "model.toml"
    assert cost_fit.main(["cost_fit", "fit", "--write", str(model), *folders]) == 0
    return model, folders


# one iteration more on the same netlist is the simulator's; on another
# extracted netlist it is the extraction's, and is only printed
@pytest.mark.parametrize("netlist, verdict", [("* extracted cells\n", 1), ("* extracted again\n", 0)])
def test_check_of_an_iteration_more(tmp_path, capsys, netlist, verdict):
    model, folders = fitted(tmp_path)
    other = write_run(tmp_path / "other", iterations={"extracted_10": 2001}, netlist=netlist)
    assert cost_fit.main(["cost_fit", "--model", str(model), "check", str(other), folders[0]]) == verdict
    assert "run 2 gives 2000 iterations for extracted_10" in capsys.readouterr().out


@pytest.mark.parametrize("points", [
    [("a", 300, 80, 1e-3), ("b", 300, 80, 2e-3)],
    [("a", 300, 80, 1e-3), ("b", 600, 160, 2e-3)],
    [("a", 300, 80, 1e-3), ("b", 600, 80, 0.5e-3)],
])
def test_fit_refuses_one_circuit_a_line_or_circuits_it_misses(points):
    with pytest.raises(LogError):
        cost_fit.fit(points)


# Seconds an iteration that follow the equations alone (the worst of the
# first three sign-off runs here, rounded), where a MOS term would fit
# below zero, in either order of the circuits
@pytest.mark.parametrize("order", [1, -1])
def test_fit_keeps_each_cost_at_least_zero(order):
    points = [("a", 289, 79, 0.90e-3), ("b", 552, 79, 1.82e-3),
              ("c", 487, 134, 1.66e-3), ("d", 919, 134, 3.42e-3)][::order]
    per_equation, per_mos = cost_fit.fit(points)
    assert per_mos == 0
    ratios = [e / s for _, e, _, s in points]
    assert per_equation == pytest.approx(sum(ratios) / sum(r * r for r in ratios))


# a circuit just inside and just outside the fit's own bounds
@pytest.mark.parametrize("scale, fits", [(1.52, True), (1.55, False)])
def test_fit_bound_on_its_own_circuits(scale, fits):
    points = [("a", 300, 80, (300 * 2e-6 + 80 * 5e-6) * scale), ("b", 600, 80, 600 * 2e-6 + 80 * 5e-6),
              ("c", 300, 160, 300 * 2e-6 + 160 * 5e-6), ("d", 600, 160, 600 * 2e-6 + 160 * 5e-6)]
    if fits:
        cost_fit.fit(points)
    else:
        with pytest.raises(LogError):
            cost_fit.fit(points)


def test_missing_log_in_a_run_fails(tmp_path):
    folder = write_run(tmp_path / "run1")
    (folder / "cost_fit/ff/extracted_10.log").unlink()
    with pytest.raises(LogError):
        cost_fit.read_run(folder)


def test_garbled_log_in_a_run_fails(tmp_path):
    folder = write_run(tmp_path / "run1")
    (folder / "tile/tt/run.log").write_text("Transient iterations = 2000\n")
    with pytest.raises(LogError):
        cost_fit.read_run(folder)


def test_written_model_reads_back_and_predicts_its_circuits(tmp_path):
    model, folders = fitted(tmp_path)
    loaded = solver_cost.load_model(model)
    assert loaded["options"] == OPTIONS
    assert loaded["equations"] == [289, 919] and loaded["mos"] == [79, 134]
    assert {circuit["name"] for circuit in loaded["circuit"]} == set(SIZES)
    assert cost_fit.main(["cost_fit", "--model", str(model), "check", *folders]) == 0


def test_check_fails_when_prediction_is_off_by_half(tmp_path):
    model, folders = fitted(tmp_path)
    slow = write_run(tmp_path / "slow", {"extracted_5": 1.5})
    assert cost_fit.main(["cost_fit", "--model", str(model), "check", str(slow)]) == 1


# -------------------------------------------------------------- current ---
def test_reasons_of_a_model_that_is_not_current():
    model = {"options": OPTIONS, "circuit": [{"name": "a", "equations": 300, "mos": 80}]}
    counts = solver_cost.Counts(clocks=1, cpu_s=1.0, iterations=10, points=5, equations=300, mos=80)
    assert cost_fit.current(model, {"a": (counts, OPTIONS)}) == []
    assert len(cost_fit.current(model, {"b": (counts, OPTIONS)})) == 1
    assert len(cost_fit.current(model, {"a": (counts, ["klu"])})) == 1
    counts.equations = 301
    assert len(cost_fit.current(model, {"a": (counts, OPTIONS)})) == 1


# ------------------------------------------------- measurement by ngspice ---
def measure(tmp_path, model, netlist="tests/cases/benches/tile_known.spice"):
    shutil.copy(KIT_SPICEINIT, tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(CASES / "cost_fit/header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none"))
    done = subprocess.run([sys.executable, str(ROOT / "benches/cost_fit.py"), "--model", str(model), "measure",
                           "--circuit", f"standin:{netlist}:vcdl_pair_5"],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    return done, dict(line.split(" = ") for line in done.stdout.splitlines())


def test_measured_circuit_is_current_only_in_its_own_fit(tmp_path):
    stale = tmp_path / "stale.toml"
    stale.write_text((CASES / "solver_cost/model.toml").read_text())
    done, printed = measure(tmp_path, stale)
    assert done.returncode == 0, done.stderr
    # the bench's four loads are the stand-in's only MOS devices
    assert printed["standin_mos"] == "4"
    assert int(printed["standin_iterations_per_clock"]) > 0
    assert printed["fit_current"] == "0"
    assert "standin is not a circuit of the fit" in done.stderr

    model = tmp_path / "model.toml"
    model.write_text(cost_fit.model_text([("standin", int(printed["standin_equations"]), 4, 1e-3)],
                                         1e-6, 1e-6, OPTIONS, ["run1"]))
    done, printed = measure(tmp_path, model)
    assert printed["fit_current"] == "1", done.stderr


def test_failed_simulation_fails_the_command(tmp_path):
    done, printed = measure(tmp_path, CASES / "solver_cost/model.toml", "tests/cases/benches/garbled.spice")
    assert done.returncode != 0
    assert "fit_current" not in printed
