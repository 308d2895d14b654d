"""The one way a test may be an expected failure: its figure is a row of spec/unmet.yaml.

    from tests.unmet import unmet

    @unmet("tile.postlayout.ampm.tt")
    def test_...():

or, for a parametrised case, `pytest.param(..., marks=unmet("tile.postlayout.ampm.ff"))`.
While the id is listed the test is marked xfail(strict=True): if it passes, CI fails until the
row is removed (the figure is met).  Once the row is gone the mark is a no-op and the test must
pass.  tests/test_unmet.py fails on any skip or xfail in tests/ that does not come through here.
"""
from __future__ import annotations

import pytest

from dutile import unmet as unmet_list

_IDS = None


def listed() -> set[str]:
    global _IDS
    if _IDS is None:
        _IDS = unmet_list.ids()
    return _IDS


def unmet(row_id: str):
    """A pytest mark: strict xfail while `row_id` is in spec/unmet.yaml, nothing otherwise."""
    if row_id in listed():
        return pytest.mark.xfail(strict=True, reason=f"unmet list row {row_id} (spec/unmet.yaml)")
    return pytest.mark.unmet_met(row_id)
