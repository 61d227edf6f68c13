# ============================================================================
# test_pending.py  Tests of own check results against the pending list
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import pending  # noqa: E402

LIST = """# open items
checks:klayout_lvs:guard_ring_*      tool: no device in a ring
checks:guard_rings                   every item of the check

unbuilt:tiler/vcdl                   not written yet
"""


@pytest.fixture
def listing(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LIST)
    return str(path)


def judge(listing, result, key):
    return pending.main(["--list", listing, "--result", str(result), key])


def test_failure_under_a_row_is_open(listing, capsys):
    assert judge(listing, 1, "checks:klayout_lvs:guard_ring_p_wide") == 0
    assert "open: checks:klayout_lvs:guard_ring_p_wide  tool: no device" in capsys.readouterr().out


def test_failure_under_a_row_without_item_is_open(listing):
    assert judge(listing, 2, "checks:guard_rings:cap_unit") == 0


def test_failure_without_a_row_fails(listing):
    assert judge(listing, 1, "checks:klayout_lvs:pd_flop") == 1
    assert judge(listing, 1, "checks:klayout_lvs_extra:guard_ring_p") == 1
    assert judge(listing, 1, "other:klayout_lvs:guard_ring_p") == 1


def test_pass_without_a_row_passes(listing):
    assert judge(listing, 0, "checks:klayout_lvs:pd_flop") == 0


def test_pass_under_a_row_fails_until_the_row_goes(listing):
    assert judge(listing, 0, "checks:klayout_lvs:guard_ring_n") == 1
    assert judge(listing, 0, "checks:guard_rings:guard_ring_n") == 1


def test_missing_list_is_an_error(tmp_path):
    assert judge(str(tmp_path / "absent"), 1, "checks:klayout_lvs:guard_ring_p") == 2


@pytest.mark.parametrize("line", ["checks:klayout_lvs:guard_ring_p", "no_colon reason", "a:b:c:d reason"])
def test_garbled_row_is_an_error(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(LIST + line + "\n")
    assert judge(str(path), 1, "checks:klayout_lvs:guard_ring_p") == 2


def test_key_without_item_is_an_error(listing):
    assert judge(listing, 1, "checks:klayout_lvs") == 2


def test_project_list_reads():
    assert pending.rows(ROOT / "signoff/pending")
