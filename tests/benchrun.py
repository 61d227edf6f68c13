# ============================================================================
# benchrun.py  Runs a bench deck on a stand-in cell
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/benches"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run(tmp_path, bench, cell, case, edits=()):
    """Run benches/BENCH.sp with the include of CELL swapped for a case.

    Returns the return code, the figures printed as 'name = number' and
    the whole log.
    """
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    include = f".include ../leaves/{cell}.spice"
    assert include in deck
    deck = deck.replace(include, f".include {CASES / case}")
    for old, new in edits:
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / f"{bench}.sp").write_text(deck)
    shutil.copy(ROOT / "benches/.spiceinit", tmp_path / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, log
