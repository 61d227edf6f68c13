# ============================================================================
# test_tilers.py  Tests of the tilers' placements and parameters
# ============================================================================

import collections
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["dstage_pair", "dstage_dummy", "dstage_single", "dstage_offset", "vcdl_branch",
          "ved_branch", "vcal_branch", "rectifier_stage", "cap_unit"]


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
    expected = collections.Counter({"dstage_dummy": 2, "dstage_pair": stages,
                                    "ved_branch": 1, "vcal_branch": 1})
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


# Placements are written row by row from the bottom left, so a unit's
# place in the netlist gives its column and row
@pytest.mark.parametrize("rows, columns, split", [(5, 5, 1), (5, 6, 2), (6, 5, 2), (7, 7, 3)])
def test_cap_array_is_common_centroid(tmp_path, rows, columns, split):
    result, mag, spice = tile(tmp_path, "cap_array", "array", f"{rows} {columns} {split}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "DRC errors in Magic: 0" in result.stdout
    assert leaves_of_layout(mag) == {"cap_unit": rows * columns}
    assert ".subckt array S H BOT VSS" in spice.read_text()

    places = collections.defaultdict(list)
    lines = [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]
    for index, line in enumerate(lines):
        places[line[1]].append((index % columns, index // columns))
        assert line[2:5] == ["BOT", "VSS", "cap_unit"]
    inner = (rows - 2) * (columns - 2)
    assert len(places["S"]) == split
    assert len(places["H"]) == inner - split
    assert len(places["BOT"]) == rows * columns - inner
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for net in ("S", "H"):
        mean = tuple(sum(axis) / len(places[net]) for axis in zip(*places[net]))
        assert mean == pytest.approx(centre), net
    edge = {(j, i) for j, i in places["BOT"]}
    assert all(j in (0, columns - 1) or i in (0, rows - 1) for j, i in edge)


# ------------------------------------------------------ bad parameters ---
@pytest.mark.parametrize("tiler, arguments", [
    ("vcdl", "0"), ("vcdl", "2.5"), ("vcdl", "five"), ("vcdl", ""),
    ("vcdl_pair", "3 0"), ("vcdl_pair", "0 1"), ("vcdl_pair", "3"),
    ("vcdl_pair", "3 1 dstage_wide"),
    ("detector", "0"), ("detector", "3"), ("detector", "5"), ("detector", "4.0"), ("detector", ""),
    ("cap_array", "4 5 1"), ("cap_array", "5 4 1"), ("cap_array", "5 5 0"), ("cap_array", "5 6 1"),
    ("cap_array", "6 5 1"), ("cap_array", "5 5 2"), ("cap_array", "7 7 5"), ("cap_array", "5 5 9"),
    ("cap_array", "5 5"), ("cap_array", "5 5 one"),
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


# ------------------------------------------------------------ ring wrapper ---
def wrap(tmp_path, arguments):
    """The ring tiler around a built leaf, which it finds with its netlist."""
    (tmp_path / "leaves").symlink_to(ROOT / "leaves")
    return tile(tmp_path, "ring_wrap", "wrapped", arguments)


def port_labels(path):
    """Name and port index of every label, in the order of the file."""
    return re.findall(r"^[rf]label \S+ .* (\S+)\nport (\d+) ", path.read_text(), re.M)


@pytest.mark.parametrize("kind, ties", [("p", ["VDD"]), ("n", ["VSS", "VDD"])])
def test_wrapper_keeps_the_contents_ports(tmp_path, kind, ties):
    result, mag, spice = wrap(tmp_path, f"rectifier_stage {kind}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "DRC errors in Magic: 0" in result.stdout
    assert leaves_of_layout(mag) == {"rectifier_stage": 1}
    assert leaves_of_netlist(spice) == {"rectifier_stage": 1}

    # contents' ports, then the ties, with VSS once though labelled twice
    contents = ["IN", "OUT", "CB", "VSS"]
    ports = contents + [tie for tie in ties if tie not in contents]
    text = spice.read_text()
    assert f".subckt wrapped {' '.join(ports)}\n" in text
    assert "XC IN OUT CB VSS rectifier_stage\n" in text
    assert ".include ../../leaves/rectifier_stage.spice\n" in text

    labels = port_labels(mag)
    assert [name for name, _ in labels] == contents + ties
    indices = {}
    for name, index in labels:
        assert indices.setdefault(name, index) == index, labels
    assert [indices[name] for name in ports] == [str(number) for number in range(1, len(ports) + 1)]


@pytest.mark.parametrize("arguments", [
    "rectifier_stage q 1.8", "rectifier_stage p -0.1", "rectifier_stage p wide",
    "rectifier_stage p 0.62", "rectifier_stage p 1.795", "rectifier_stage n 0.595",
    "rectifier_stage n 0.5", "absent p 1.8", "rectifier_stage", "",
])
def test_wrapper_refuses_bad_parameters(tmp_path, arguments):
    result, mag, spice = wrap(tmp_path, arguments)
    assert result.returncode != 0
    assert not mag.exists()
    assert not spice.exists()


# A copy of the leaf's layout named orphan, with no netlist or with one
# whose ports are in another order
@pytest.mark.parametrize("netlist", [None, ".subckt orphan IN OUT VSS CB\n.ends orphan\n"])
def test_wrapper_refuses_contents_unlike_their_netlist(tmp_path, netlist):
    mags = tmp_path / "build/mag"
    mags.mkdir(parents=True)
    text = (ROOT / "build/mag/rectifier_stage.mag").read_text()
    (mags / "orphan.mag").write_text(text)
    if netlist is not None:
        (tmp_path / "build/tiles").mkdir()
        (tmp_path / "build/tiles/orphan.spice").write_text(netlist)
    result, mag, spice = wrap(tmp_path, "orphan n")
    assert result.returncode != 0
    assert not mag.exists()
    assert not spice.exists()


# ------------------------------------------------------------ stdcell rows ---
LOGIC = ROOT / "blocks/socl_logic.spice"

# Two levels of the file's own subcircuits, a cell that is not in the kit
# and an inverter short of a pin
NETLIST = """\
.subckt pair A Y VDD VSS
X1 MID A VDD VSS sg13g2_inv_1
X2 Y MID VDD VSS sg13g2_inv_1
.ends pair

.subckt chain A Y VDD VSS
Xfirst  A MID VDD VSS pair
Xsecond MID Y VDD VSS pair
.ends chain

.subckt foreign A Y VDD VSS
X1 Y A VDD VSS sg13g2_nokit_1
.ends foreign

.subckt short A Y VDD VSS
X1 Y A VDD sg13g2_inv_1
.ends short
"""


def rows(tmp_path, cell, arguments):
    """The row tiler in a scratch folder that sees the saved kit cells."""
    mags = tmp_path / "build/mag"
    mags.mkdir(parents=True, exist_ok=True)
    for mag in (ROOT / "build/mag").glob("sg13g2_*.mag"):
        (mags / mag.name).symlink_to(mag)
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tile(tmp_path, "stdcell_row", cell, arguments)


def kit_cells_of(path, circuit):
    body = re.search(rf"^\.subckt {circuit} .*?^\.ends", path.read_text(), re.M | re.S).group(0)
    return collections.Counter(line.split()[-1] for line in body.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("count", [1, 2])
def test_timer_rows_place_what_their_netlist_holds(tmp_path, count):
    result, mag, spice = rows(tmp_path, "timer", f"{LOGIC} socl_timer {count}")
    assert result.returncode == 0, result.stdout + result.stderr
    expected = kit_cells_of(LOGIC, "socl_timer")
    assert leaves_of_layout(mag) == expected
    assert leaves_of_netlist(spice) == expected
    assert "DRC errors in Magic: 0" in result.stdout

    ports = re.search(r"^\.subckt socl_timer (.*)$", LOGIC.read_text(), re.M).group(1).split()
    assert f".subckt timer {' '.join(ports)}\n" in spice.read_text()
    assert [name for name, _ in port_labels(mag)] == ports


def test_rows_flatten_the_files_subcircuits(tmp_path):
    result, mag, spice = rows(tmp_path, "chain", "cells.spice chain 2")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in spice.read_text().splitlines() if line.startswith("X")]
    assert lines == ["Xfirst_1 first_MID A VDD VSS sg13g2_inv_1",
                     "Xfirst_2 MID first_MID VDD VSS sg13g2_inv_1",
                     "Xsecond_1 second_MID MID VDD VSS sg13g2_inv_1",
                     "Xsecond_2 Y second_MID VDD VSS sg13g2_inv_1"]
    assert leaves_of_layout(mag) == {"sg13g2_inv_1": 4}


@pytest.mark.parametrize("arguments, message", [
    ("absent.spice chain 1", "no netlist absent.spice"),
    ("cells.spice missing 1", "holds no subcircuit missing"),
    ("cells.spice chain 0", "rows must be a whole number"),
    ("cells.spice chain 1.5", "rows must be a whole number"),
    ("cells.spice chain two", "rows must be a whole number"),
    ("cells.spice chain 5", "5 rows for 4 cells"),
    ("cells.spice chain", "parameters are a netlist, a subcircuit and a row count"),
    ("cells.spice foreign 1", "sg13g2_nokit_1 is neither a kit cell nor a subcircuit of cells.spice"),
    ("cells.spice short 1", "sg13g2_inv_1 has 4 pins, not 3"),
])
def test_rows_refuse_bad_parameters(tmp_path, arguments, message):
    result, mag, spice = rows(tmp_path, "bad", arguments)
    assert result.returncode != 0
    assert message in result.stdout
    assert not mag.exists()
    assert not spice.exists()

