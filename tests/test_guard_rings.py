# ============================================================================
# test_guard_rings.py  Tests of the guard-ring and shield check
# ============================================================================

import collections
import concurrent.futures
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks/guard_rings.py"
LIST = ROOT / "checks/guard_rings.list"
CASES = ROOT / "tests/cases/rings"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", "magic/project.magicrc"]

KINDS = {"ntap_ring", "ptap_ring", "ptap_ring_isolated", "shield", "unshielded"}
Row = collections.namedtuple("Row", "kind net tie isolation layer box")

# layout cases: script in tests/cases/rings and its settings
LAYOUTS = {
    "guard_ring_p":             ("leaf", {"RING_CELL": "guard_ring_p"}),
    "guard_ring_p_wide":        ("leaf", {"RING_CELL": "guard_ring_p_wide"}),
    "guard_ring_n":             ("leaf", {"RING_CELL": "guard_ring_n"}),
    "guard_ring_n_wide":        ("leaf", {"RING_CELL": "guard_ring_n_wide"}),
    "cap_unit":                 ("leaf", {"RING_CELL": "cap_unit"}),
    "rectifier_stage":          ("leaf", {"RING_CELL": "rectifier_stage"}),
    "ring_cut":                 ("ring_cut", {}),
    "ring_erased":              ("ring_erased", {}),
    "ntap_deleted":             ("ntap_deleted", {}),
    "ntap_uncontacted":         ("ntap_uncontacted", {}),
    "ring_label":               ("ring_label", {}),
    "ring_short":               ("ring_short", {}),
    "label_apart":              ("label_apart", {}),
    "label_up_via":             ("label_up", {"RING_VIA": "yes"}),
    "label_up_bare":            ("label_up", {"RING_VIA": "no"}),
    "ring_double":              ("ring_double", {}),
    "nbulay_notch":             ("nbulay_notch", {}),
    "notch_left":               ("n_pair", {"RING_ORDER": "notch_left"}),
    "notch_right":              ("n_pair", {"RING_ORDER": "notch_right"}),
    "narrow_first":             ("p_pair", {"RING_ORDER": "narrow_first"}),
    "wide_first":               ("p_pair", {"RING_ORDER": "wide_first"}),
    "shield_missing":           ("shield_missing", {}),
    "bare_left":                ("cap_pair", {"RING_ORDER": "bare_left"}),
    "bare_right":               ("cap_pair", {"RING_ORDER": "bare_right"}),
    "covers_VSS_VDD":           ("cap_covers", {"RING_LOWER": "VSS", "RING_UPPER": "VDD"}),
    "covers_VDD_VSS":           ("cap_covers", {"RING_LOWER": "VDD", "RING_UPPER": "VSS"}),
    "covers_VSS_GND":           ("cap_covers", {"RING_LOWER": "VSS", "RING_UPPER": "GND"}),
    "covers_GND_VSS":           ("cap_covers", {"RING_LOWER": "GND", "RING_UPPER": "VSS"}),
    "covers_VDD_VDD":           ("cap_covers", {"RING_LOWER": "VDD", "RING_UPPER": "VDD"}),
    "vcdl_5_ring_p":            ("leaf", {"RING_CELL": "vcdl_5_ring_p"}),
    "vcdl_5_ring_p_cut":        ("wrap_cut", {"RING_CELL": "vcdl_5_ring_p", "RING_KIND": "p"}),
    "cap_array_5x6_ring_n":     ("leaf", {"RING_CELL": "cap_array_5x6_ring_n"}),
    "cap_array_5x6_ring_n_cut": ("wrap_cut", {"RING_CELL": "cap_array_5x6_ring_n", "RING_KIND": "n"}),
}


# ---------------------------------------------------------------- helpers ---
@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")

    def write(name):
        script, settings = LAYOUTS[name]
        gds = folder / f"{name}.gds"
        environment = dict(os.environ, RING_GDS=str(gds), **settings)
        result = subprocess.run(MAGIC + [str(CASES / f"{script}.tcl")], cwd=ROOT,
                                env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        return gds, result.returncode, result.stdout + result.stderr

    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        return dict(zip(LAYOUTS, pool.map(write, LAYOUTS)))


def layout(layouts, name):
    gds, code, log = layouts[name]
    assert code == 0 and gds.is_file(), log
    assert "Error parsing" not in log and "not editable" not in log, log
    return gds


def check(*arguments, listing=LIST):
    command = [sys.executable, str(CHECK), "--list", str(listing), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def rows(output):
    found = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 9 and fields[0] in KINDS:
            found.append(Row(*fields[:5], tuple(float(value) for value in fields[5:9])))
    return found


def verdict(output):
    return output.strip().splitlines()[-1]


def listing(tmp_path, text):
    path = tmp_path / "rings.list"
    path.write_text(text)
    return path


# ------------------------------------------------------------ clean leaves ---
# Tap boxes from the painter's offsets: the n+ tap from 0.24 um and the
# p+ tap of the NMOS ring from 1.44 um inside the outer edge
DRAWN = {
    "guard_ring_p":      {"ntap_ring": (0.24, 0.24, 9.76, 7.76)},
    "guard_ring_p_wide": {"ntap_ring": (0.24, 0.24, 39.76, 15.76)},
    "guard_ring_n":      {"ntap_ring": (0.24, 0.24, 13.76, 11.76),
                          "ptap_ring_isolated": (1.44, 1.44, 12.56, 10.56)},
    "guard_ring_n_wide": {"ntap_ring": (0.24, 0.24, 39.76, 19.76),
                          "ptap_ring_isolated": (1.44, 1.44, 38.56, 18.56)},
    "cap_unit":          {"shield": (0.0, 0.0, 7.8, 7.8)},
}


def test_reported_places_are_the_drawn_ones(layouts):
    for name, drawn in DRAWN.items():
        code, output = check(layout(layouts, name))
        found = {row.kind: row.box for row in rows(output)}
        assert found.keys() == drawn.keys(), output
        for kind, box in drawn.items():
            assert found[kind] == pytest.approx(box, abs=1e-3), output


def test_p_ring_clean(layouts):
    for name in ("guard_ring_p", "guard_ring_p_wide"):
        code, output = check(layout(layouts, name))
        assert code == 0, output
        assert [(row.kind, row.net, row.tie) for row in rows(output)] == \
            [("ntap_ring", "VDD", "tied")], output
        assert verdict(output).startswith(f"GUARD RINGS PASS {name}:")


def test_n_ring_clean_and_isolated(layouts):
    for name in ("guard_ring_n", "guard_ring_n_wide"):
        code, output = check(layout(layouts, name))
        assert code == 0, output
        found = [(row.kind, row.net, row.tie, row.isolation) for row in rows(output)]
        assert found == [("ntap_ring", "VDD", "tied", "-"),
                         ("ptap_ring_isolated", "VSS", "tied", "isolated")], output


def test_cap_unit_shield_clean(layouts):
    code, output = check(layout(layouts, "cap_unit"))
    assert code == 0, output
    assert [(row.kind, row.net, row.layer) for row in rows(output)] == \
        [("shield", "VSS", "Metal1")], output


def test_unlisted_leaf_is_reported(layouts):
    code, output = check(layout(layouts, "rectifier_stage"))
    assert code == 0, output
    assert [row.kind for row in rows(output)] == ["unshielded"], output
    assert "not listed" in verdict(output)


# ------------------------------------------------------------ broken rings ---
def test_ring_cut_open(layouts):
    code, output = check(layout(layouts, "ring_cut"))
    assert code == 1, output
    assert rows(output) == []
    assert "miss ntap_ring VDD: 0 found, 1 expected" in output
    assert "GUARD RINGS FAIL" in verdict(output)


def test_ring_deleted(layouts):
    code, output = check(layout(layouts, "ntap_deleted"))
    assert code == 1, output
    assert [row.kind for row in rows(output)] == ["ptap_ring_isolated"], output
    assert "miss ntap_ring VDD: 0 found, 1 expected" in output


def test_ring_erased_with_its_layers(layouts):
    code, output = check(layout(layouts, "ring_erased"))
    assert code == 1, output
    assert "layer Activ (1/0) is absent" in output
    assert "GUARD RINGS FAIL" in verdict(output)


def test_ring_without_contacts_is_open(layouts):
    code, output = check(layout(layouts, "ntap_uncontacted"))
    assert code == 1, output
    ntap = [row for row in rows(output) if row.kind == "ntap_ring"]
    assert [(row.net, row.tie) for row in ntap] == [("-", "open")], output
    assert "is open" in output


def test_ring_tied_to_wrong_label(layouts):
    code, output = check(layout(layouts, "ring_label"))
    assert code == 1, output
    assert [(row.kind, row.net) for row in rows(output)] == [("ntap_ring", "VSS")], output
    assert "is tied to VSS, not VDD" in output


def test_ring_on_two_supply_labels(layouts):
    code, output = check(layout(layouts, "ring_short"))
    assert code == 1, output
    assert [(row.kind, row.net) for row in rows(output)] == [("ntap_ring", "VDD,VSS")], output
    assert "is tied to VDD,VSS, not VDD" in output


def test_label_on_other_metal_is_no_tie(layouts):
    code, output = check(layout(layouts, "label_apart"))
    assert code == 1, output
    assert [(row.net, row.tie) for row in rows(output)] == [("-", "open")], output


def test_label_above_a_via_ties(layouts):
    code, output = check(layout(layouts, "label_up_via"))
    assert code == 0, output
    code, output = check(layout(layouts, "label_up_bare"))
    assert code == 1, output
    assert [(row.net, row.tie) for row in rows(output)] == [("-", "open")], output


def test_count_past_expected(layouts):
    code, output = check(layout(layouts, "ring_double"))
    assert code == 1, output
    assert len(rows(output)) == 2
    assert "miss ntap_ring VDD: 2 found, 1 expected" in output


def test_isolation_lost_with_nbulay_notch(layouts):
    code, output = check(layout(layouts, "nbulay_notch"))
    assert code == 1, output
    ptap = [row for row in rows(output) if row.kind.startswith("ptap")]
    assert [(row.kind, row.isolation) for row in ptap] == [("ptap_ring", "not_isolated")]
    assert "miss ptap_ring_isolated VSS: 0 found, 1 expected" in output


# ----------------------------------------------------------- wrapped tiles ---
# Rings of the ring tiler's outputs, each found whole and missed once a
# short piece of every tap is cut out of one side
WRAPPED = {
    "vcdl_5_ring_p":        [("ntap_ring", "VDD")],
    "cap_array_5x6_ring_n": [("ntap_ring", "VDD"), ("ptap_ring_isolated", "VSS")],
}


@pytest.mark.parametrize("cell", WRAPPED)
def test_wrapped_ring_found(layouts, cell):
    code, output = check(layout(layouts, cell))
    assert code == 0, output
    rings = [(row.kind, row.net) for row in rows(output) if "ring" in row.kind]
    assert rings == WRAPPED[cell], output
    assert verdict(output).startswith(f"GUARD RINGS PASS {cell}: expectations held"), output


@pytest.mark.parametrize("cell", WRAPPED)
def test_wrapped_ring_cut_open(layouts, cell):
    code, output = check(layout(layouts, f"{cell}_cut"))
    assert code == 1, output
    assert [row for row in rows(output) if "ring" in row.kind] == [], output
    for kind, net in WRAPPED[cell]:
        assert f"miss {kind} {net}: 0 found, 1 expected" in output
    assert verdict(output).startswith(f"GUARD RINGS FAIL {cell}:"), output


# ------------------------------------------------- several rings, both orders ---
@pytest.mark.parametrize("order", ["notch_left", "notch_right"])
def test_isolation_goes_to_the_right_ring(layouts, tmp_path, order):
    expected = listing(tmp_path, "guard_ring_n  ptap_ring_isolated  VSS  1\n"
                                 "guard_ring_n  ptap_ring           VSS  1\n"
                                 "guard_ring_n  ntap_ring           VDD  2\n")
    code, output = check(layout(layouts, order), listing=expected)
    assert code == 0, output
    ptap = {row.kind: row.box for row in rows(output) if row.kind.startswith("ptap")}
    notched, intact = ptap["ptap_ring"], ptap["ptap_ring_isolated"]
    if order == "notch_left":
        assert notched[0] < intact[0], output
    else:
        assert intact[0] < notched[0], output


@pytest.mark.parametrize("order", ["narrow_first", "wide_first"])
def test_nets_go_to_the_right_ring(layouts, tmp_path, order):
    expected = listing(tmp_path, "ring_pair  ntap_ring  VDD  1\n"
                                 "ring_pair  ntap_ring  VSS  1\n")
    code, output = check(layout(layouts, order), listing=expected)
    assert code == 0, output
    boxes = {row.net: row.box for row in rows(output)}
    narrow, wide = boxes["VDD"], boxes["VSS"]
    assert narrow[2] - narrow[0] < wide[2] - wide[0], output
    assert (narrow[0] < wide[0]) == (order == "narrow_first"), output


# ---------------------------------------------------------------- shields ---
def test_shield_missing(layouts):
    code, output = check(layout(layouts, "shield_missing"))
    assert code == 1, output
    assert [row.kind for row in rows(output)] == ["unshielded"], output
    assert "miss shield VSS: 0 found, 1 expected" in output


@pytest.mark.parametrize("order", ["bare_left", "bare_right"])
def test_each_mim_has_its_own_shield(layouts, order):
    code, output = check(layout(layouts, order))
    assert code == 0, output
    found = {row.kind: row.box for row in rows(output)}
    assert set(found) == {"shield", "unshielded"}, output
    bare_on_left = found["unshielded"][0] < found["shield"][0]
    assert bare_on_left == (order == "bare_left"), output


# The grounded cover nearest the MiM is its shield.
@pytest.mark.parametrize("case, code, shield", [
    ("covers_VSS_VDD", 0, ("Metal1", "VSS")),
    ("covers_VDD_VSS", 0, ("Metal3", "VSS")),
    ("covers_VSS_GND", 1, ("Metal3", "GND")),
    ("covers_GND_VSS", 0, ("Metal3", "VSS")),
    ("covers_VDD_VDD", 1, None),
])
def test_shield_among_several_covers(layouts, case, code, shield):
    result, output = check(layout(layouts, case))
    assert result == code, output
    found = rows(output)
    if shield is None:
        assert [row.kind for row in found] == ["unshielded"], output
        assert "Metal3 VDD, Metal1 VDD" in output
    else:
        assert [(row.kind, row.layer, row.net) for row in found] == [("shield", *shield)], output


# ----------------------------------------------------------------- errors ---
def test_missing_file(tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2, output
    assert "GUARD RINGS ERROR: cannot read layout" in verdict(output)


@pytest.mark.parametrize("content", ["text", "truncated", "empty"])
def test_garbled_file(layouts, tmp_path, content):
    whole = layout(layouts, "guard_ring_p").read_bytes()
    data = {"text": b"guard_ring_p VDD\n", "truncated": whole[:len(whole) // 2],
            "empty": b""}[content]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data)
    code, output = check(garbled)
    assert code == 2, output
    assert "GUARD RINGS ERROR" in verdict(output)


@pytest.mark.parametrize("line", [
    "guard_ring_p  ntap_ring  VDD",
    "guard_ring_p  ntap_loop  VDD  1",
    "guard_ring_p  ntap_ring  VDD  one",
    "guard_ring_p  ntap_ring  VDD  0",
    "guard_ring_p  ntap_ring  VDD  1  extra",
])
def test_garbled_list_line(layouts, tmp_path, line):
    text = LIST.read_text() + line + "\n"
    code, output = check(layout(layouts, "guard_ring_p"), listing=listing(tmp_path, text))
    assert code == 2, output
    assert f"rings.list:{len(text.splitlines())}:" in output


def test_list_line_twice(layouts, tmp_path):
    text = LIST.read_text() + "guard_ring_p  ntap_ring  VDD  1\n"
    code, output = check(layout(layouts, "guard_ring_p"), listing=listing(tmp_path, text))
    assert code == 2, output
    assert "listed twice" in output


def test_missing_list(layouts, tmp_path):
    code, output = check(layout(layouts, "guard_ring_p"), listing=tmp_path / "absent.list")
    assert code == 2, output
    assert "cannot read list" in output


def test_listed_cell_not_a_top_cell(layouts):
    code, output = check("--cell", "guard_ring_n", layout(layouts, "guard_ring_p"))
    assert code == 2, output
    assert "guard_ring_n is not a top cell" in output


def test_several_top_cells_need_a_name(layouts, tmp_path):
    merged = db.Layout()
    merged.read(str(layout(layouts, "guard_ring_p")))
    merged.create_cell("spare")
    both = tmp_path / "both.gds"
    merged.write(str(both))
    code, output = check(both)
    assert code == 2, output
    assert "several top cells" in output
    code, output = check("--cell", "guard_ring_p", both)
    assert code == 0, output
