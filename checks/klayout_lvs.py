# ============================================================================
# klayout_lvs.py  Kit's KLayout LVS deck on one layout
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

DECK = pathlib.Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")

# Kit devices that the project's netlists call as subcircuits, as ngspice
# wants them, and the element letter that the deck's reader expects
ELEMENTS = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "cap_cmim":     "C",
}
TERMINALS = {"M": 4, "C": 2}
OUTCOME = re.compile(r"Outcome\s*\|\s*Comparison mode: (PASS|FAIL)")


class Unreadable(Exception):
    pass


# ---------------------------------------------------------------- netlist ---
def expanded(path, within=()):
    """The netlist's text with every .include put in place."""
    path = pathlib.Path(path).resolve()
    if path in within:
        raise Unreadable(f"{path.name} includes itself")
    if not path.is_file():
        raise Unreadable(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise Unreadable(f"{path.name}: {line}")
            name = fields[1].strip("'\"")
            lines.append(expanded(path.parent / name, within + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def cdl_view(text):
    """The netlist in the form the deck's reader takes.

    Returns the text, the subcircuit names and the count of devices left
    out because all their terminals share one net.
    """
    out = []
    circuits = []
    dropped = 0
    inside = False
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields or line.startswith("*"):
            out.append(line)
            continue

        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside or len(fields) < 2:
                raise Unreadable(f"line {number}: {line}")
            inside = True
            circuits.append(fields[1])
            out.append(line)
        elif keyword == ".ends":
            if not inside:
                raise Unreadable(f"line {number}: .ends outside a subcircuit")
            inside = False
            out.append(line)
        elif keyword == ".end":
            out.append(line)
        elif keyword.startswith("x") and inside:
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise Unreadable(f"line {number}: {line}")
            model = nodes[-1].lower()
            element = ELEMENTS.get(model)
            if element is None:
                out.append(line)
                continue
            terminals = nodes[:-1]
            if len(terminals) != TERMINALS[element]:
                raise Unreadable(f"line {number}: {model} with {len(terminals)} terminals")
            # The kit's extractor never reports a device whose terminals
            # all share one net, so the schematic leaves it out as well.
            if element == "M" and len(set(terminals)) == 1:
                dropped += 1
                continue
            out.append(element + line[1:])
        else:
            raise Unreadable(f"line {number}: {line}")

    if inside:
        raise Unreadable("subcircuit without .ends")
    return "\n".join(out) + "\n", circuits, dropped


# ----------------------------------------------------------------- result ---
def verdict(run_dir, cell):
    """Match or not, from the deck's log and its database, which must agree."""
    logs = sorted(run_dir.glob("lvs_run_*.log"))
    outcomes = [match.group(1) for log in logs
                for match in OUTCOME.finditer(log.read_text(errors="replace"))]
    if not outcomes:
        raise Unreadable("no comparison outcome in the deck's log")

    database = run_dir / f"{cell}.lvsdb"
    if not database.is_file():
        raise Unreadable(f"no {database.name}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    if lvs.reference is None or lvs.netlist() is None:
        raise Unreadable(f"{database.name} holds no netlists")

    pair = None
    xref = lvs.xref()
    for candidate in xref.each_circuit_pair():
        first, second = candidate.first(), candidate.second()
        names = {circuit.name.lower() for circuit in (first, second) if circuit}
        if cell.lower() in names:
            pair = candidate
    if pair is None or pair.first() is None or pair.second() is None:
        raise Unreadable(f"{cell} is not on both sides of the comparison")

    matched = pair.status() in (db.NetlistCrossReference.Match,
                                db.NetlistCrossReference.MatchWithWarning)
    if matched != (outcomes[-1] == "PASS"):
        raise Unreadable(f"log says {outcomes[-1]}, database says {pair.status()}")

    # Nets are counted through the cross-reference: walking the layout
    # circuit's own nets leaves klayout with a heap fault at exit.
    devices = tuple(len(list(circuit.each_device())) + len(list(circuit.each_subcircuit()))
                    for circuit in (pair.first(), pair.second()))
    net_pairs = list(xref.each_net_pair(pair))
    nets = (sum(1 for net in net_pairs if net.first()),
            sum(1 for net in net_pairs if net.second()))
    return matched, devices, nets


# ------------------------------------------------------------------- main ---
def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True)
    parser.add_argument("--layout", required=True)
    parser.add_argument("--netlist", required=True, action="append")
    parser.add_argument("--run-dir", required=True)
    options = parser.parse_args(arguments)

    try:
        layout = pathlib.Path(options.layout).resolve()
        if not layout.is_file():
            raise Unreadable(f"no layout {layout}")
        text = "".join(expanded(path) for path in options.netlist)
        view, circuits, dropped = cdl_view(text)
        if options.cell.lower() not in (name.lower() for name in circuits):
            raise Unreadable(f"no subcircuit {options.cell} in the netlist")

        kit = os.environ.get("PDK_ROOT")
        python = os.environ.get("PYTHON_EXE")
        if not kit or not (pathlib.Path(kit) / DECK).is_file():
            raise Unreadable("the kit's LVS deck is not under PDK_ROOT")
        if not python or not os.access(python, os.X_OK):
            raise Unreadable("PYTHON_EXE does not name a Python with klayout")

        run_dir = pathlib.Path(options.run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        for old in run_dir.iterdir():
            if old.is_file():
                old.unlink()
        schematic = run_dir / f"{options.cell}.cdl"
        schematic.write_text(view)

        command = [python, str(pathlib.Path(kit) / DECK), f"--layout={layout}",
                   f"--netlist={schematic}", f"--topcell={options.cell}",
                   f"--run_dir={run_dir}", "--run_mode=deep"]
        with open(run_dir / "run_lvs.out", "w") as output:
            code = subprocess.run(command, cwd=run_dir, stdout=output,
                                  stderr=subprocess.STDOUT).returncode
        if code != 0:
            raise Unreadable(f"run_lvs.py stopped with code {code}, see {run_dir}/run_lvs.out")

        matched, devices, nets = verdict(run_dir, options.cell)
    except Exception as error:
        print(f"{options.cell}: klayout lvs error: {error}")
        return 2

    print(f"{options.cell}: {'match' if matched else 'MISMATCH'}, "
          f"devices and instances {devices[0]} layout {devices[1]} schematic, "
          f"nets {nets[0]} layout {nets[1]} schematic, "
          f"{dropped} shorted devices left out")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main())
