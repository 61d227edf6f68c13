# ============================================================================
# test_latchup.py  Tests of the latch-up distance check
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks/latchup.py"
CASES = ROOT / "tests/cases/latchup"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", "magic/project.magicrc"]
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
FIGURE = re.compile(r"(-?\d+\.\d+) um at \((-?\d+\.\d+), (-?\d+\.\d+)\)")
MARGIN = 0.01 * 2 ** 0.5 / 2


# ---------------------------------------------------------------- helpers ---
def case(tmp_path, name):
    """The GDS of a case: one cell 'case' with the listed shapes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in (CASES / f"{name}.rects").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, *numbers = line.split()
        index = layout.layer(*LAYERS[layer])
        points = [db.DPoint(float(x), float(y)) for x, y in zip(numbers[::2], numbers[1::2])]
        if len(points) == 2:
            cell.shapes(index).insert(db.DBox(points[0], points[1]))
        else:
            cell.shapes(index).insert(db.DPolygon(points))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def check(layout, cell="case", environment=None):
    result = subprocess.run([sys.executable, str(CHECK), "--cell", cell, str(layout)],
                            capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout + result.stderr


def figure(output):
    found = FIGURE.search(output)
    assert found, output
    return tuple(float(value) for value in found.groups())


# ------------------------------------------------------------------ limits ---
def test_just_past_the_limit_fails(tmp_path):
    code, output = check(case(tmp_path, "past_limit"))
    assert code == 1 and ": fail," in output, output
    assert figure(output) == pytest.approx((20.05, 0.0, 0.0), abs=1e-6), output


def test_just_within_the_limit_passes(tmp_path):
    code, output = check(case(tmp_path, "within_limit"))
    assert code == 0 and ": pass," in output, output
    assert figure(output)[0] == pytest.approx(19.95, abs=1e-6), output


def test_within_the_sampling_margin_is_undecided(tmp_path):
    code, output = check(case(tmp_path, "undecided"))
    assert code == 1 and ": undecided," in output, output


# ------------------------------------------------- worst piece, nearest tie ---
# The farthest of two N+ pieces, and the nearer of two ties, each way round
@pytest.mark.parametrize("name, value, place", [
    ("worst_left",    15.0, 5.0),
    ("worst_right",   15.0, 35.3),
    ("nearest_left",  16.0, 21.0),
    ("nearest_right", 16.0, 20.0),
])
def test_worst_piece_and_nearest_tie(tmp_path, name, value, place):
    code, output = check(case(tmp_path, name))
    assert code == 0, output
    found, x, y = figure(output)
    assert found == pytest.approx(value, abs=1e-6) and x == pytest.approx(place), output


def test_distance_is_euclidean(tmp_path):
    code, output = check(case(tmp_path, "diagonal"))
    assert code == 0, output
    assert figure(output) == pytest.approx((13 * 2 ** 0.5, 0.0, 0.0), abs=1e-3), output


# ------------------------------------------------------------------ wells ---
def test_a_tap_in_nwell_is_no_tie(tmp_path):
    code, output = check(case(tmp_path, "tie_in_nwell"))
    assert code == 2 and "no substrate tie" in output, output


def test_nplus_in_nwell_is_not_measured(tmp_path):
    code, output = check(case(tmp_path, "nplus_in_nwell"))
    assert code == 0 and "no N+Activ in PWell" in output, output


# ----------------------------------------------------------- bad inputs ---
def test_slanted_shape_fails(tmp_path):
    code, output = check(case(tmp_path, "slanted"))
    assert code == 2 and "not Manhattan" in output, output


def test_missing_layout_fails(tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2 and "cannot run" in output, output


def test_garbled_layout_fails(tmp_path):
    whole = case(tmp_path, "within_limit").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[:len(whole) // 2])
    code, output = check(garbled)
    assert code == 2 and "cannot run" in output, output


def test_wrong_cell_fails(tmp_path):
    code, output = check(case(tmp_path, "within_limit"), cell="nocell")
    assert code == 2 and "nocell is not a top cell" in output, output


def test_missing_rule_table_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = check(case(tmp_path, "within_limit"), environment=environment)
    assert code == 2 and "no LU_b" in output, output


# ------------------------------------------------------------ the leaves ---
# The mirror diode of each tuning branch has a tie at each end, the left
# one's Activ ending at 15.09 um and the right one's starting at 48.42 um
# (leaves/ved_branch.tcl), so by hand its middle lies (48.42 - 15.09) / 2
# = 16.665 um from both.
@pytest.mark.parametrize("leaf", ["ved_branch", "vcal_branch"])
def test_branch_leaf_against_hand_figure(tmp_path, leaf):
    environment = dict(os.environ, CELL=leaf, GDS_DIR=str(tmp_path))
    result = subprocess.run(MAGIC + ["magic/gds.tcl"], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code, output = check(tmp_path / f"{leaf}.gds", cell=leaf)
    assert code == 0, output
    value, x, y = figure(output)
    assert 16.665 - MARGIN <= value <= 16.665 + 1e-9, output
    assert abs(x - 31.755) <= 0.01, output
