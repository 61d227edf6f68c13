# ============================================================================
# test_tilers.py  Tests of the VCDL tilers' placements and parameters
# ============================================================================

import collections
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["dstage_pair", "dstage_dummy", "dstage_single", "dstage_offset", "vcdl_branch",
          "rectifier_stage"]


def tile(tmp_path, tiler, cell, arguments):
    """Run a tiler in a scratch folder that sees the built leaves."""
    mags = tmp_path / "build/mag"
    mags.mkdir(parents=True, exist_ok=True)
    for leaf in LEAVES:
        link = mags / f"{leaf}.mag"
        if not link.exists():
            link.symlink_to(ROOT / "build/mag" / f"{leaf}.mag")
    environment = dict(os.environ)
    environment.pop("TILE", None)
    environment.pop("TILE_ARGS", None)
    if cell is not None:
        environment["TILE"] = cell
    if arguments is not None:
        environment["TILE_ARGS"] = arguments
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(ROOT / "magic/project.magicrc"),
         str(ROOT / "tilers" / f"{tiler}.tcl")],
        cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result, tmp_path / "build/mag" / f"{cell}.mag", tmp_path / "build/tiles" / f"{cell}.spice"


def leaves_of_layout(path):
    return collections.Counter(re.findall(r"^use (\S+)", path.read_text(), re.M))


def leaves_of_netlist(path):
    body = re.search(r"^\.subckt .*?^\.ends", path.read_text(), re.M | re.S).group(0)
    return collections.Counter(line.split()[-1] for line in body.splitlines() if line.startswith("X"))


# --------------------------------------------- layout and netlist agree ---
@pytest.mark.parametrize("stages", [1, 3])
def test_line_places_what_its_netlist_holds(tmp_path, stages):
    result, mag, spice = tile(tmp_path, "vcdl", f"line_{stages}", str(stages))
    assert result.returncode == 0, result.stdout + result.stderr
    expected = {"dstage_dummy": 2, "dstage_single": stages, "vcdl_branch": 1}
    assert leaves_of_layout(mag) == expected
    assert leaves_of_netlist(spice) == expected
    assert "DRC errors in Magic: 0" in result.stdout


@pytest.mark.parametrize("arguments, offset_leaf, offset", [("2 1", "dstage_offset", 1),
                                                            ("3 2 dstage_single", "dstage_single", 2)])
def test_pair_places_what_its_netlist_holds(tmp_path, arguments, offset_leaf, offset):
    stages = int(arguments.split()[0])
    result, mag, spice = tile(tmp_path, "vcdl_pair", "pair", arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = collections.Counter({"dstage_dummy": 2, "dstage_pair": stages, "vcdl_branch": 2})
    expected[offset_leaf] += offset
    assert leaves_of_layout(mag) == expected
    assert leaves_of_netlist(spice) == expected
    assert "DRC errors in Magic: 0" in result.stdout


@pytest.mark.parametrize("stages", [2, 6])
def test_detector_places_what_its_netlist_holds(tmp_path, stages):
    result, mag, spice = tile(tmp_path, "detector", "ladder", str(stages))
    assert result.returncode == 0, result.stdout + result.stderr
    assert leaves_of_layout(mag) == {"rectifier_stage": stages}
    assert leaves_of_netlist(spice) == {"rectifier_stage": stages}
    assert "DRC errors in Magic: 0" in result.stdout


def test_detector_ladder_and_coupling(tmp_path):
    result, mag, spice = tile(tmp_path, "detector", "ladder", "4")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.split() for line in spice.read_text().splitlines() if line.startswith("XS")]
    assert [line[1:5] for line in lines] == [["VREF", "N1", "RF_IN", "VSS"], ["N1", "N2", "VSS", "VSS"],
                                             ["N2", "N3", "RF_IN", "VSS"], ["N3", "VED", "VSS", "VSS"]]
    assert ".subckt ladder RF_IN VED VREF VSS" in spice.read_text()


# ------------------------------------------------------ bad parameters ---
@pytest.mark.parametrize("tiler, arguments", [
    ("vcdl", "0"), ("vcdl", "2.5"), ("vcdl", "five"), ("vcdl", ""),
    ("vcdl_pair", "3 0"), ("vcdl_pair", "0 1"), ("vcdl_pair", "3"),
    ("vcdl_pair", "3 1 dstage_wide"),
    ("detector", "0"), ("detector", "3"), ("detector", "5"), ("detector", "4.0"), ("detector", ""),
])
def test_bad_parameters_write_nothing(tmp_path, tiler, arguments):
    result, mag, spice = tile(tmp_path, tiler, "bad", arguments)
    assert result.returncode != 0
    assert not mag.exists()
    assert not spice.exists()


@pytest.mark.parametrize("cell, arguments", [(None, "3"), ("bad", None)])
def test_missing_settings_write_nothing(tmp_path, cell, arguments):
    result, mag, spice = tile(tmp_path, "vcdl", cell, arguments)
    assert result.returncode != 0
    assert not (tmp_path / "build/tiles").exists()
