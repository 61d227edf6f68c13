# ============================================================================
# test_klayout_lvs.py  Tests of the KLayout LVS runner
# ============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/klayout_lvs"
sys.path.insert(0, str(ROOT / "checks"))

import klayout_lvs  # noqa: E402


# ---------------------------------------------------------- netlist view ---
def test_kit_devices_become_elements():
    text = """.subckt cell A B VDD VSS
XN  A B VSS VSS sg13_lv_nmos w=1u l=0.13u
XP  A B VDD VDD sg13_lv_pmos w=2u
+ l=0.13u
XC  A B cap_cmim w=5u l=5u
XS  A B VDD VSS other_cell
.ends cell
"""
    view, circuits, dropped = klayout_lvs.cdl_view(text)
    lines = view.splitlines()
    assert "MN  A B VSS VSS sg13_lv_nmos w=1u l=0.13u" in lines
    assert "MP  A B VDD VDD sg13_lv_pmos w=2u l=0.13u" in lines
    assert "CC  A B cap_cmim w=5u l=5u" in lines
    assert "XS  A B VDD VSS other_cell" in lines
    assert circuits == ["cell"]
    assert dropped == 0


def test_shorted_devices_are_left_out_and_counted():
    text = """.subckt cell VDD VSS
XA  VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u
XB  VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
XC  VSS VSS VDD VSS sg13_lv_nmos w=1u l=1u
.ends cell
"""
    view, circuits, dropped = klayout_lvs.cdl_view(text)
    assert dropped == 2
    assert "MC  VSS VSS VDD VSS sg13_lv_nmos w=1u l=1u" in view.splitlines()
    assert "XA" not in view and "XB" not in view


@pytest.mark.parametrize("text", [
    ".subckt cell A B\nXN A B sg13_lv_nmos w=1u l=1u\n.ends cell\n",
    ".subckt cell A B\nR1 A B 1k\n.ends cell\n",
    ".subckt cell A B\nXC A B cap_cmim w=1u l=1u\n",
    "XC A B cap_cmim w=1u l=1u\n",
    "+ w=1u\n",
    ".ends cell\n",
])
def test_unreadable_netlists_are_refused(text):
    with pytest.raises(klayout_lvs.Unreadable):
        klayout_lvs.cdl_view(text)


def test_includes_are_read_and_loops_refused():
    text = klayout_lvs.expanded(ROOT / "tests/cases/abutment_row.spice")
    assert ".subckt dstage_pair" in text and ".subckt dstage_dummy" in text
    with pytest.raises(klayout_lvs.Unreadable):
        klayout_lvs.expanded(CASES / "loop_a.spice")
    with pytest.raises(klayout_lvs.Unreadable):
        klayout_lvs.expanded(CASES / "absent.spice")


# ------------------------------------------------------------- kit's deck ---
@pytest.fixture(scope="module")
def rectifier_gds(tmp_path_factory):
    mag = ROOT / "build/mag/rectifier_stage.mag"
    if not mag.is_file():
        pytest.fail("build/mag/rectifier_stage.mag is missing: run make layouts")
    folder = tmp_path_factory.mktemp("gds")
    environment = dict(os.environ, CELL="rectifier_stage", GDS_DIR=str(folder))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "magic/project.magicrc", "magic/gds.tcl"],
                   cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return folder / "rectifier_stage.gds"


def lvs(tmp_path, layout, netlist):
    return klayout_lvs.main(["--cell", "rectifier_stage", "--layout", str(layout),
                             "--netlist", str(netlist), "--run-dir", str(tmp_path / "run")])


def test_leaf_matches_its_netlist(tmp_path, rectifier_gds):
    assert lvs(tmp_path, rectifier_gds, ROOT / "leaves/rectifier_stage.spice") == 0


@pytest.mark.parametrize("case", ["rectifier_narrow.spice", "rectifier_gate_on_out.spice"])
def test_wrong_netlist_mismatches(tmp_path, rectifier_gds, case):
    assert lvs(tmp_path, rectifier_gds, CASES / case) == 1


def test_garbled_layout_is_an_error(tmp_path):
    layout = tmp_path / "garbled.gds"
    layout.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream file")
    assert lvs(tmp_path, layout, ROOT / "leaves/rectifier_stage.spice") == 2


@pytest.mark.parametrize("netlist", ["rectifier_garbled.spice", "absent.spice"])
def test_bad_netlist_is_an_error(tmp_path, rectifier_gds, netlist):
    assert lvs(tmp_path, rectifier_gds, CASES / netlist) == 2


def test_missing_layout_is_an_error(tmp_path):
    assert lvs(tmp_path, tmp_path / "absent.gds", ROOT / "leaves/rectifier_stage.spice") == 2


def test_cell_absent_from_netlist_is_an_error(tmp_path, rectifier_gds):
    assert klayout_lvs.main(["--cell", "nokit_cell", "--layout", str(rectifier_gds),
                             "--netlist", str(ROOT / "leaves/rectifier_stage.spice"),
                             "--run-dir", str(tmp_path / "run")]) == 2


def test_missing_kit_is_an_error(tmp_path, rectifier_gds, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert lvs(tmp_path, rectifier_gds, ROOT / "leaves/rectifier_stage.spice") == 2
