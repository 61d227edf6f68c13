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
# the kit's start-up file, read where the kit keeps it
KIT_SPICEINIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run(tmp_path, bench, cell, case, edits=(), include=None):
    """Run benches/BENCH.sp with the include of CELL swapped for a case.

    INCLUDE is the include line of the cell where it is not a leaf's.

    Returns the return code, the figures printed as 'name = number' and
    the whole log.
    """
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    include = include or f".include ../leaves/{cell}.spice"
    assert include in deck
    deck = deck.replace(include, f".include {CASES / case}")
    for old, new in edits:
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / f"{bench}.sp").write_text(deck)
    shutil.copy(KIT_SPICEINIT, tmp_path / ".spiceinit")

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
