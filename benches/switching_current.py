#!/usr/bin/env python3
# ============================================================================
# switching_current.py  Logic supply current from leakage and switched charge
# ============================================================================
import argparse
import os
import re
import sys

import numpy

from cpu_per_clock import LogError
from solver_cost import read_counts

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(rf"^({NUMBER})(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*(\S+)\s*$")
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUNDS = {"0", "gnd"}

# figures that the logic bench prints for this script
NEEDED = ["current_na", "leakage_na", "window_from_s", "window_to_s", "supply_v",
          "ref_gate_n_ff", "ref_drain_n_ff", "ref_source_n_ff",
          "ref_gate_p_ff", "ref_drain_p_ff", "ref_source_p_ff"]


def value(text):
    """A SPICE number with its scale suffix."""
    match = VALUE.match(text.strip())
    if not match:
        raise LogError(f"unparsed value '{text}'")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


# --------------------------------------------------------------- netlist ---
def read_subcircuits(text):
    """name -> {ports, mos, caps, instances}, all names in lower case."""
    circuits, inside = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            inside = {"ports": [w for w in words[2:] if "=" not in w], "mos": [], "caps": [], "instances": []}
            circuits[words[1]] = inside
        elif words[0] == ".ends":
            inside = None
        elif inside is None:
            continue
        elif words[0].startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = nets.pop()
            if model in MOS_MODELS:
                if len(nets) != 4 or "w" not in parameters:
                    raise LogError(f"unparsed device line: {line.strip()}")
                inside["mos"].append((MOS_MODELS[model], nets, value(parameters["w"]) * 1e6))
            else:
                inside["instances"].append((words[0], nets, model))
        elif words[0].startswith("c"):
            if len(words) < 4:
                raise LogError(f"unparsed capacitor line: {line.strip()}")
            inside["caps"].append((words[1], words[2], value(words[3])))
    return circuits


def flatten(circuits, name, nets, prefix, trail=()):
    """MOS devices and capacitors of one instance, with ngspice's vector names."""
    if name not in circuits:
        raise LogError(f"no subcircuit {name} in the netlist")
    if name in trail:
        raise LogError(f"{name} holds itself")
    circuit = circuits[name]
    if len(nets) != len(circuit["ports"]):
        raise LogError(f"{name} has {len(circuit['ports'])} ports, not {len(nets)}")
    names = dict(zip(circuit["ports"], nets))

    def node(net):
        if net in GROUNDS:
            return "0"
        return names.get(net, f"{prefix}.{net}")

    mos = [(kind, [node(n) for n in terminals], width) for kind, terminals, width in circuit["mos"]]
    caps = [(node(a), node(b), farad) for a, b, farad in circuit["caps"]]
    for instance, inner, model in circuit["instances"]:
        more_mos, more_caps = flatten(circuits, model, [node(n) for n in inner], f"{prefix}.{instance}",
                                      trail + (name,))
        mos += more_mos
        caps += more_caps
    return mos, caps


def read_bench(text):
    """The device under test as (subcircuit, nets, instance), and the nets that sources drive."""
    dut, driven = None, set(GROUNDS)
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0].startswith("v") and len(words) >= 3:
            driven.update(words[1:3])
        elif words[0] == "xdut":
            nets = [w for w in words[1:] if "=" not in w]
            dut = (nets[-1], nets[:-1], words[0])
    if dut is None:
        raise LogError("the bench holds no xdut instance")
    return dut, driven


# ---------------------------------------------------------- capacitances ---
def node_capacitance(mos, caps, reference):
    """Capacitance on each node in farad, from the reference devices' values
    per um of width and the wiring capacitors."""
    total = {}
    for kind, (drain, gate, source, _bulk), width in mos:
        for node, part in ((gate, "gate"), (drain, "drain"), (source, "source")):
            total[node] = total.get(node, 0.0) + reference[f"{part}_{kind}"] * width
    for a, b, farad in caps:
        for node in (a, b):
            total[node] = total.get(node, 0.0) + farad
    return total


def rising_edges(samples, half):
    high = samples >= half
    return int(numpy.count_nonzero(high[1:] & ~high[:-1]))


def read_samples(path):
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
        try:
            rows = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LogError(f"{path}: garbled samples: {error}") from None
    if not header or header[0] != "time":
        raise LogError(f"{path}: no vector names in the first line")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise LogError(f"{path}: {rows.shape[1] if rows.size else 0} columns for {len(header)} names")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in NEEDED:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise LogError(f"unparsed figure: {line.strip()}") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise LogError(f"the log lacks {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------- main ---
def switched_charge(figures, mos, caps, driven, samples):
    """Charge drawn from the supply in the window by rising nodes, in coulomb."""
    reference = {key[4:-3]: figures[key] * 1e-15 for key in NEEDED if key.startswith("ref_")}
    time = samples["time"]
    inside = (time >= figures["window_from_s"]) & (time <= figures["window_to_s"])
    if numpy.count_nonzero(inside) < 2:
        raise LogError("fewer than two samples in the current window")
    half = 0.5 * figures["supply_v"]
    charge = 0.0
    for node, farad in node_capacitance(mos, caps, reference).items():
        if node in driven:
            continue
        if node not in samples:
            raise LogError(f"no samples of node {node}")
        charge += farad * figures["supply_v"] * rising_edges(samples[node][inside], half)
    return charge


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", "")
    parser = argparse.ArgumentParser(prog="switching_current",
                                     description="supply current of the logic from leakage and switched charge")
    parser.add_argument("--deck", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--cells", default=os.path.join(folder, "cells.spice"))
    parser.add_argument("--samples", default=os.path.join(folder, "switching.txt"))
    parser.add_argument("log", nargs="?", default=os.path.join(folder, "run.log"))
    options = parser.parse_args(argv[1:])
    try:
        with open(options.log, errors="replace") as handle:
            text = handle.read()
        # the bench also prints period_clocks, a figure and no clock count
        counts = read_counts(text, "logic")
        figures = read_figures(text)
        with open(options.deck, errors="replace") as handle:
            (name, nets, instance), driven = read_bench(handle.read())
        with open(options.cells, errors="replace") as handle:
            mos, caps = flatten(read_subcircuits(handle.read()), name, nets, instance)
        charge = switched_charge(figures, mos, caps, driven, read_samples(options.samples))
    except (OSError, ValueError, LogError) as error:
        print(f"switching_current: {error}", file=sys.stderr)
        return 1

    window = figures["window_to_s"] - figures["window_from_s"]
    switching_na = charge / window * 1e9
    hand_na = figures["leakage_na"] + switching_na
    print(f"cpu_s_per_clock = {counts.cpu_s / counts.clocks:.6g}")
    print(f"iterations_per_clock = {counts.iterations_per_clock:.6g}")
    print(f"points_per_clock = {counts.points_per_clock:.6g}")
    print(f"equations = {counts.equations}")
    print(f"mos_devices = {counts.mos}")
    print(f"switching_na = {switching_na:.6g}")
    print(f"current_hand_na = {hand_na:.6g}")
    print(f"current_hand_ratio = {figures['current_na'] / hand_na:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
