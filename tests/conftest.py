# ============================================================================
# conftest.py  Listed misses of the own tests
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

from pending import rows  # noqa: E402


# A test listed in signoff/pending as miss:FILE:NAME (the file's stem and
# the test's name without its test_ prefix) still runs. Its failure is
# reported as a miss and does not fail the run, and its passing does,
# because the row must then be removed.
def pytest_collection_modifyitems(config, items):
    misses = {key: reason for key, reason in rows(ROOT / "signoff/pending") if key.startswith("miss:")}
    for item in items:
        name = item.originalname.removeprefix("test_")
        key = f"miss:{pathlib.Path(str(item.fspath)).stem}:{name}"
        if key in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[key], strict=True))
