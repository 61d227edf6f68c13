#!/usr/bin/env python3
# ============================================================================
# solver_cost.py  Solver counts and fitted cost of a bench run
# ============================================================================
import argparse
import dataclasses
import os
import re
import sys
import tomllib

from cpu_per_clock import LogError, last_time, take_clocks, take_time

NAMES = r"(Transient iterations|Accepted timepoints|Circuit Equations)\s*="
COUNT = re.compile(rf"^\s*{NAMES}\s*(\S+)\s*$")
COUNT_LINE = re.compile(rf"^\s*{NAMES}")
INVENTORY = re.compile(r"^\s*(\w+):\s*(\S+)\s*$")
WHOLE = re.compile(r"^\d+$")

# OSDI modules of the kit's MOS devices, by the names that inventory prints
MOS_MODULES = {"PSP103VA"}

MODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cost_model.toml")


class OutOfRange(Exception):
    pass


@dataclasses.dataclass
class Counts:
    clocks: int
    cpu_s: float
    iterations: int
    points: int
    equations: int
    mos: int

    @property
    def iterations_per_clock(self):
        return self.iterations / self.clocks

    @property
    def points_per_clock(self):
        return self.points / self.clocks

    @property
    def s_per_iteration(self):
        return self.cpu_s / self.iterations


# ------------------------------------------------------------ log reader ---
def whole(text, line):
    if not WHOLE.match(text):
        raise LogError(f"unparsed count: {line.strip()}")
    return int(text)


def last_count(values, name):
    # rusage counts add up over the transients of one circuit, as the
    # transient time does
    if not values:
        raise LogError(f"no '{name}' count in the log")
    if any(later < earlier for earlier, later in zip(values, values[1:])):
        raise LogError(f"'{name}' falls between runs, so it is not cumulative")
    if values[-1] <= 0:
        raise LogError(f"'{name}' is not positive")
    return values[-1]


def read_inventory(lines, start):
    """Device counts of the inventory that begins after line START."""
    devices = {}
    for line in lines[start + 1:]:
        if not line.strip() and not devices:
            continue
        match = INVENTORY.match(line)
        if not match:
            break
        devices[match[1]] = devices.get(match[1], 0) + whole(match[2], line)
    if not devices:
        raise LogError("empty circuit inventory")
    return devices


def read_counts(text, clock_name=None):
    lines = text.splitlines()
    times, clocks, inventories = [], [], []
    counts = {"Transient iterations": [], "Accepted timepoints": [], "Circuit Equations": []}
    for index, line in enumerate(lines):
        if take_time(line, times):
            continue
        if match := COUNT.match(line):
            counts[match[1]].append(whole(match[2], line))
        elif COUNT_LINE.match(line):
            raise LogError(f"unparsed count line: {line.strip()}")
        elif line.strip() == "Circuit Inventory":
            inventories.append(read_inventory(lines, index))
        else:
            take_clocks(line, clocks, clock_name)

    for name, values in counts.items():
        if len(values) != len(times):
            raise LogError(f"{len(times)} transient times but {len(values)} '{name}' counts")
    if len(clocks) != len(times):
        raise LogError(f"{len(times)} transient times but {len(clocks)} clock counts")
    equations = counts["Circuit Equations"]
    if equations and len(set(equations)) != 1:
        raise LogError("the circuit equations change between runs")
    if not inventories:
        raise LogError("no circuit inventory in the log")
    if any(inventory != inventories[0] for inventory in inventories):
        raise LogError("the circuit inventory changes between runs")

    return Counts(clocks=sum(clocks),
                  cpu_s=last_time(times),
                  iterations=last_count(counts["Transient iterations"], "Transient iterations"),
                  points=last_count(counts["Accepted timepoints"], "Accepted timepoints"),
                  equations=last_count(equations, "Circuit Equations"),
                  mos=sum(count for module, count in inventories[0].items() if module in MOS_MODULES))


# --------------------------------------------------------- solver options ---
def deck_options(text):
    """Solver options of a deck's .option lines, less the seed."""
    options, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"^\.options?\b", stripped, re.IGNORECASE):
            body, inside = re.sub(r"^\.options?", "", stripped, flags=re.IGNORECASE), True
        elif inside and stripped.startswith("+"):
            body = stripped[1:]
        else:
            inside = False
            continue
        body = re.sub(r"\s*=\s*", "=", body.lower())
        options += [token for token in body.split() if not token.startswith("seed=")]
    return sorted(set(options))


# ------------------------------------------------------------ cost model ---
def load_model(path=MODEL):
    try:
        with open(path, "rb") as handle:
            model = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise LogError(f"garbled cost model {path}: {error}") from None
    for key in ("seconds_per_equation", "seconds_per_mos"):
        if not isinstance(model.get(key), float) or model[key] < 0:
            raise LogError(f"cost model {path}: '{key}' is not a number of at least 0")
    for key in ("equations", "mos"):
        bounds = model.get(key)
        if (not isinstance(bounds, list) or len(bounds) != 2 or not all(isinstance(b, int) for b in bounds)
                or bounds[0] > bounds[1]):
            raise LogError(f"cost model {path}: '{key}' is not a range of two whole numbers")
    options = model.get("options")
    if not isinstance(options, list) or not options or not all(isinstance(o, str) for o in options):
        raise LogError(f"cost model {path}: 'options' is not a list of solver options")
    return model


def seconds_per_iteration(model, equations, mos):
    return model["seconds_per_equation"] * equations + model["seconds_per_mos"] * mos


def predict(model, counts, options):
    """Predicted CPU seconds a clock, from the run's own counts."""
    if sorted(set(options)) != sorted(set(model["options"])):
        raise OutOfRange(f"solver options {' '.join(options) or 'none'} are not the fitted "
                         f"{' '.join(model['options'])}")
    for name, value in (("equations", counts.equations), ("mos", counts.mos)):
        low, high = model[name]
        if not low <= value <= high:
            raise OutOfRange(f"{value} {name} lie outside the fitted {low} to {high}")
    return counts.iterations_per_clock * seconds_per_iteration(model, counts.equations, counts.mos)


# ------------------------------------------------------------------- main ---
def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", "")
    parser = argparse.ArgumentParser(prog="solver_cost",
                                     description="solver counts and fitted cost of an ngspice bench run")
    parser.add_argument("--model", default=MODEL, help="fitted cost model")
    parser.add_argument("--deck", default=os.path.join(folder, "run.sp"), help="deck that the run simulated")
    parser.add_argument("log", nargs="?", default=os.path.join(folder, "run.log"))
    options = parser.parse_args(argv[1:])
    try:
        with open(options.log, errors="replace") as log:
            counts = read_counts(log.read())
        with open(options.deck, errors="replace") as deck:
            solver = deck_options(deck.read())
    except (OSError, ValueError, LogError) as error:
        print(f"solver_cost: {error}", file=sys.stderr)
        return 1

    print(f"cpu_s_per_clock = {counts.cpu_s / counts.clocks:.6g}")
    print(f"iterations_per_clock = {counts.iterations_per_clock:.6g}")
    print(f"points_per_clock = {counts.points_per_clock:.6g}")
    print(f"equations = {counts.equations}")
    print(f"mos_devices = {counts.mos}")
    print(f"s_per_iteration = {counts.s_per_iteration:.6g}")

    try:
        model = load_model(options.model)
    except (OSError, LogError) as error:
        print(f"solver_cost: {error}", file=sys.stderr)
        return 1

    # Out of the fitted range the cost figure is left out, so that its row
    # fails with the reason below in the log, while the other rows of the
    # bench are still judged.
    try:
        cost = predict(model, counts, solver)
    except OutOfRange as reason:
        print(f"solver_cost: no predicted cost: {reason}; the cost model must be fitted again", file=sys.stderr)
        return 0
    print(f"cost_s_per_clock = {cost:.6g}")
    print(f"cost_over_measured = {cost / (counts.cpu_s / counts.clocks):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
