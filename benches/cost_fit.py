#!/usr/bin/env python3
# ============================================================================
# cost_fit.py  Cost of one transient iteration, measured and fitted
# ============================================================================
import argparse
import hashlib
import os
import pathlib
import re
import statistics
import subprocess
import sys

from cpu_per_clock import LogError
from solver_cost import MODEL, OutOfRange, deck_options, load_model, predict, read_counts

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/tile.sp"
BENCH_CELL = "vcdl_pair_5"
CORNERS = ("tt", "ss", "ff")

# circuits of the fit beside the tile bench's extracted vcdl_pair_5; an
# empty netlist is the extracted cell that sign-off hands the command
CIRCUITS = (
    ("schematic_5", "build/tiles/vcdl_pair_5.spice", "vcdl_pair_5"),
    ("schematic_10", "build/tiles/vcdl_pair_10.spice", "vcdl_pair_10"),
    ("extracted_10", "", "vcdl_pair_10"),
)
TILE_CIRCUIT = "extracted_5"

# predicted over measured seconds a clock that the cross-check accepts
AGREEMENT = (0.7, 1.3)


# ------------------------------------------------------------------ decks ---
def fit_deck(bench, header, netlist, cell):
    """The tile bench's first clock, on CELL from NETLIST."""
    lines = bench.splitlines()
    try:
        start = lines.index(".control")
        stop = next(index for index, line in enumerate(lines) if line.startswith("echo tile_clocks"))
    except (ValueError, StopIteration):
        raise LogError("the tile bench has no .control block with a clock count") from None
    duts = [line for line in lines[1:start] if line.startswith("xdut")]
    if len(duts) != 1 or not re.search(rf"\b{BENCH_CELL}\s*$", duts[0]):
        raise LogError(f"the tile bench has no single xdut line of {BENCH_CELL}")

    body = [re.sub(rf"\b{BENCH_CELL}\s*$", cell, line) if line.startswith("xdut") else line
            for line in lines[1:start] if not line.startswith((".lib", ".include"))]
    # the header's supply follows the bench's, so that it takes effect
    return "\n".join([f"* Cost fit: first clock of the tile bench on {cell}",
                      f".include {netlist}", *body, f".include {header}",
                      *lines[start:stop + 1], ".endc", ".end", ""])


def measure(folder, header, circuits):
    """Run each circuit once in FOLDER; its counts and solver options."""
    bench = BENCH.read_text()
    results = {}
    for name, netlist, cell in circuits:
        deck = folder / f"{name}.sp"
        deck.write_text(fit_deck(bench, header, netlist, cell))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise LogError(f"ngspice failed on {name} (exit {done.returncode}), see {folder / (name + '.log')}")
        results[name] = (read_counts(log), deck_options(deck.read_text()))
    return results


def current(model, results):
    """Reasons why the model was not fitted on these circuits, if any."""
    recorded = {circuit.get("name"): circuit for circuit in model.get("circuit", [])}
    reasons = []
    for name, (counts, options) in results.items():
        circuit = recorded.get(name)
        if circuit is None:
            reasons.append(f"{name} is not a circuit of the fit")
            continue
        for key, value in (("equations", counts.equations), ("mos", counts.mos)):
            if circuit.get(key) != value:
                reasons.append(f"{name} has {value} {key}, the fit {circuit.get(key)}")
        if sorted(options) != sorted(model["options"]):
            reasons.append(f"{name} runs with {' '.join(options)}, the fit with {' '.join(model['options'])}")
    return reasons


# ------------------------------------------------------------------ runs ---
def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None


def read_run(folder):
    """Counts, solver options and extracted netlist of every fit circuit in
    every run folder of one saved sign-off run, by circuit and folder.

    FOLDER holds the spec folder of a whole run of signoff/tiles.toml. The
    tile bench has a folder for each corner, supply point and mismatch
    sample, the cost-fit bench one for each corner. A schematic circuit
    has no extracted netlist.
    """
    folder = pathlib.Path(folder)
    places = [(TILE_CIRCUIT, folder / "tile" / corner, "run") for corner in CORNERS]
    places += [(TILE_CIRCUIT, place, "run") for place in sorted((folder / "tile").glob("*"))
               if place.name not in CORNERS]
    places += [(name, folder / "cost_fit" / corner, name) for corner in CORNERS for name, _, _ in CIRCUITS]
    points = {}
    for name, place, stem in places:
        log = place / f"{stem}.log"
        try:
            counts = read_counts(log.read_text(errors="replace"))
            options = deck_options((place / f"{stem}.sp").read_text(errors="replace"))
        except OSError as error:
            raise LogError(f"{folder}: {error}") from None
        except LogError as error:
            raise LogError(f"{log}: {error}") from None
        netlist = digest(place / "cells.spice") if name.startswith("extracted") else None
        points[name, place.name] = (counts, options, netlist)
    return points


def same_inputs(runs):
    """The model's inputs, equations, MOS devices and solver options, are
    those of the first run in every run and every run folder."""
    for index, run in enumerate(runs[1:], start=2):
        if set(run) != set(runs[0]):
            raise LogError(f"run {index} has other circuits or run folders than run 1")
    for index, run in enumerate(runs, start=1):
        for key, (counts, options, _) in run.items():
            other, other_options, _ = runs[0][key[0], CORNERS[0]]
            for field in ("equations", "mos"):
                if getattr(counts, field) != getattr(other, field):
                    raise LogError(f"run {index} gives {getattr(counts, field)} {field} for {key[0]} in "
                                   f"{key[1]}, run 1 {getattr(other, field)} in {CORNERS[0]}")
            if options != other_options:
                raise LogError(f"run {index} runs {key[0]} in {key[1]} with other solver options")


def count_differences(runs):
    """Clocks, iterations and points that differ from the first run's, each
    with whether the extracted netlist differs too."""
    differences = []
    for index, run in enumerate(runs[1:], start=2):
        for key, (counts, _, netlist) in sorted(runs[0].items()):
            other, _, other_netlist = run[key]
            for field in ("clocks", "iterations", "points"):
                if getattr(counts, field) != getattr(other, field):
                    differences.append((f"run {index} gives {getattr(other, field)} {field} for {key[0]} in "
                                        f"{key[1]}, run 1 {getattr(counts, field)}", netlist != other_netlist))
    return differences


def worst_points(runs):
    """Each circuit's equations, MOS devices and worst seconds an iteration.

    Within a run the seconds are averaged over the circuit's run folders,
    because they move with the moment at which each folder ran, and the
    worst of the runs is kept.
    """
    same_inputs(runs)
    names = sorted({name for name, _ in runs[0]})
    points = []
    for name in names:
        counts = runs[0][name, CORNERS[0]][0]
        means = [statistics.fmean(point[0].s_per_iteration for key, point in run.items() if key[0] == name)
                 for run in runs]
        points.append((name, counts.equations, counts.mos, max(means)))
    return points


def one_term(points, index):
    """Seconds of one term alone, fitted on relative error."""
    ratios = [point[index] / point[3] for point in points]
    return sum(ratios) / sum(ratio ** 2 for ratio in ratios)


def fit(points):
    """Seconds an equation and a MOS device, at least 0, fitted on
    relative error; each circuit must lie within the cross-check's bounds
    of its fitted value."""
    if len({(equations, mos) for _, equations, mos, _ in points}) < 2:
        raise LogError("the fit needs at least two circuits that differ")
    # least squares of (a E + b M) / s against 1
    see = sum((e / s) ** 2 for _, e, m, s in points)
    sem = sum(e * m / s ** 2 for _, e, m, s in points)
    smm = sum((m / s) ** 2 for _, e, m, s in points)
    se = sum(e / s for _, e, m, s in points)
    sm = sum(m / s for _, e, m, s in points)
    determinant = see * smm - sem ** 2
    if determinant <= 1e-9 * see * smm:
        raise LogError("the circuits do not separate equations from MOS devices")
    per_equation = (se * smm - sm * sem) / determinant
    per_mos = (sm * see - se * sem) / determinant

    # A negative cost is no cost: the term drops out and the other is
    # fitted alone, whichever of the two fits better.
    if per_equation < 0 or per_mos < 0:
        def error(pair):
            return sum(((pair[0] * e + pair[1] * m) / s - 1) ** 2 for _, e, m, s in points)
        per_equation, per_mos = min((one_term(points, 1), 0.0), (0.0, one_term(points, 2)), key=error)

    for name, e, m, s in points:
        ratio = (per_equation * e + per_mos * m) / s
        if not AGREEMENT[0] <= ratio <= AGREEMENT[1]:
            raise LogError(f"the fit gives {name} {ratio:.3f} of its worst seconds an iteration")
    return per_equation, per_mos


def strings(values):
    return "[" + ", ".join(f'"{value}"' for value in values) + "]"


def model_text(points, per_equation, per_mos, options, runs):
    equations = [e for _, e, _, _ in points]
    mos = [m for _, _, m, _ in points]
    lines = [
        "# " + "=" * 76,
        "# cost_model.toml  CPU seconds of one transient iteration",
        "# " + "=" * 76,
        "# Generated by benches/cost_fit.py (make cost-fit) from the worst of the",
        "# whole sign-off runs below; fit again rather than edit.",
        "",
        f"options              = {strings(options)}",
        f"seconds_per_equation = {per_equation:.6e}",
        f"seconds_per_mos      = {per_mos:.6e}",
        f"equations            = [{min(equations)}, {max(equations)}]",
        f"mos                  = [{min(mos)}, {max(mos)}]",
        f"runs                 = {strings(runs)}",
    ]
    for name, e, m, s in points:
        lines += ["", "[[circuit]]",
                  f'name                  = "{name}"',
                  f"equations             = {e}",
                  f"mos                   = {m}",
                  f"seconds_per_iteration = {s:.6e}",
                  f"fitted                = {per_equation * e + per_mos * m:.6e}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------ commands ---
def command_measure(arguments):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not header or not netlist:
        raise LogError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and cell")
    circuits = [(name, str((ROOT / path) if path else pathlib.Path(netlist)), cell)
                for name, path, cell in arguments.circuits or CIRCUITS]
    results = measure(folder, header, circuits)
    for name, (counts, _) in results.items():
        print(f"{name}_equations = {counts.equations}")
        print(f"{name}_mos = {counts.mos}")
        print(f"{name}_iterations_per_clock = {counts.iterations_per_clock:.6g}")
        print(f"{name}_s_per_iteration = {counts.s_per_iteration:.6g}")
    reasons = current(load_model(arguments.model), results)
    for reason in reasons:
        print(f"cost_fit: {reason}", file=sys.stderr)
    print(f"fit_current = {0 if reasons else 1}")
    return 0


def command_fit(arguments):
    runs = [read_run(folder) for folder in arguments.runs]
    options = {tuple(options) for run in runs for _, options, _ in run.values()}
    if len(options) != 1:
        raise LogError("the circuits of the fit run with different solver options")
    report_differences(runs)
    points = worst_points(runs)
    per_equation, per_mos = fit(points)
    print(f"seconds an equation {per_equation:.4g}, a MOS device {per_mos:.4g}")
    print(f"{'circuit':14} {'equations':>9} {'mos':>5} {'worst s':>11} {'fitted s':>11} {'error':>7}")
    for name, e, m, s in points:
        fitted = per_equation * e + per_mos * m
        print(f"{name:14} {e:9d} {m:5d} {s:11.4e} {fitted:11.4e} {100 * (fitted / s - 1):+6.1f}%")
    if arguments.write:
        pathlib.Path(arguments.write).write_text(
            model_text(points, per_equation, per_mos, list(options.pop()), arguments.runs))
    return 0


def report_differences(runs):
    """Print the count differences between runs; True where the netlist
    was the same, which the simulator alone cannot explain."""
    unexplained = False
    for difference, netlist_differs in count_differences(runs):
        print(f"{difference}{', from another extracted netlist' if netlist_differs else ''}")
        unexplained |= not netlist_differs
    return unexplained


def command_check(arguments):
    model = load_model(arguments.model)
    runs = [read_run(folder) for folder in arguments.runs]
    same_inputs(runs)
    failed = report_differences(runs)
    print(f"{'circuit':14} {'corner':6} {'iterations':>10} {'predicted s':>11} {'measured s':>11} {'ratio':>6}")
    for (name, corner), (counts, options, _) in sorted(runs[0].items()):
        if corner not in CORNERS:
            continue
        try:
            predicted = predict(model, counts, options)
        except OutOfRange as reason:
            print(f"{name:14} {corner:6} {reason}")
            failed = True
            continue
        measured = counts.cpu_s / counts.clocks
        ratio = predicted / measured
        failed |= not AGREEMENT[0] <= ratio <= AGREEMENT[1]
        print(f"{name:14} {corner:6} {counts.iterations_per_clock:10.0f} {predicted:11.4g} {measured:11.4g} "
              f"{ratio:6.3f}")
    print(f"{len(runs)} runs, counts equal on equal netlists and predicted within {AGREEMENT[0]} to "
          f"{AGREEMENT[1]} of measured: {'no' if failed else 'yes'}")
    return 1 if failed else 0


def circuit(text):
    parts = text.split(":")
    if len(parts) != 3 or not parts[0] or not parts[2]:
        raise argparse.ArgumentTypeError("a circuit is NAME:NETLIST:CELL, with an empty NETLIST for the run's cell")
    return tuple(parts)


def main(argv):
    parser = argparse.ArgumentParser(prog="cost_fit", description="cost of one transient iteration")
    parser.add_argument("--model", default=MODEL, help="fitted cost model")
    commands = parser.add_subparsers(dest="command", required=True)
    measuring = commands.add_parser("measure", help="run the fit circuits in a sign-off command bench")
    measuring.add_argument("--circuit", dest="circuits", action="append", type=circuit,
                           help="NAME:NETLIST:CELL in place of the fit's circuits")
    fitting = commands.add_parser("fit", help="fit the model on saved sign-off runs")
    fitting.add_argument("--write", help="model file to write")
    fitting.add_argument("runs", nargs=3, help="spec folders of three whole runs of signoff/tiles.toml")
    checking = commands.add_parser("check", help="predicted against measured seconds in saved runs")
    checking.add_argument("runs", nargs="+", help="spec folders of whole runs of signoff/tiles.toml")
    arguments = parser.parse_args(argv[1:])
    try:
        return {"measure": command_measure, "fit": command_fit, "check": command_check}[arguments.command](arguments)
    except (OSError, ValueError, LogError) as error:
        print(f"cost_fit: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
