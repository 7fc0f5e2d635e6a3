"""The corner lists: the shipped corners of operating_points.yaml are the Liberty corners, every
unshipped kit corner says why it is left out, and the CI sample names shipped corners only."""
from __future__ import annotations

import pytest

from cellaudit import oppoints
from cellaudit.char import liberty_run
from cellaudit.errors import CellAuditError


def test_shipped_corners_are_the_liberty_corners():
    kit = oppoints.corners(shipped_only=False)
    assert set(oppoints.corners()) == {k for k, c in kit.items() if c.ship}
    assert set(liberty_run.LIBERTY_CORNERS) == set(oppoints.corners())


def unexplained() -> list[str]:
    """Unshipped corners of operating_points.yaml without a stated reason (five words at least)."""
    return [name for name, c in oppoints.corners(shipped_only=False).items()
            if not c.ship and not (c.why and len(c.why.split()) >= 5)]


def test_every_unshipped_corner_says_why():
    assert unexplained() == []


def test_an_unshipped_corner_without_a_reason_is_caught(monkeypatch):
    data = dict(oppoints._data())
    data["corners"] = {**data["corners"], "sf_025C_1v80": {"model": "sf", "temp": 25.0, "vdd": 1.8, "rc": "nom", "ship": False}}
    monkeypatch.setattr(oppoints, "_data", lambda: data)
    assert unexplained() == ["sf_025C_1v80"]


def test_a_sample_on_an_unshipped_corner_is_refused(monkeypatch):
    unshipped = [k for k, c in oppoints.corners(shipped_only=False).items() if not c.ship]
    off = unshipped[0] if unshipped else "sf_025C_1v80"
    sample = dict(liberty_run.CI_SAMPLE, inv_1=liberty_run.CI_SAMPLE["inv_1"] + (off,))
    monkeypatch.setattr(liberty_run, "CI_SAMPLE", sample)
    with pytest.raises(CellAuditError, match="not shipped"):
        liberty_run.ci_sample()
