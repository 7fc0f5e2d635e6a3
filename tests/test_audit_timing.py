"""The timing of make audit-scale and make audit-hd/-hdll (src/cellaudit/checks/timing.py): the
pinned cores are read from the taskset prefix (or picked: the least busy), and a timed run reports
its wall and CPU time, its largest process and the CPU time other processes took on its cores."""
from __future__ import annotations

import os

from cellaudit.checks import timing
from tests.cases.audit.synth import write_library
from tests.test_audit_kit import TLEF


def test_pinned_cores():
    assert timing.pinned_cores("taskset -c 0,2-3") == [0, 2, 3]
    assert timing.pinned_cores("taskset -c 5") == [5]
    assert timing.pinned_cores("") is None
    assert timing.pinned_cores("nice -n 5") is None


def test_median():
    assert timing.median([3.0, 1.0, 2.0]) == 2.0
    assert timing.median([4.0, 1.0, 2.0, 3.0]) == 2.5


def test_timed_run_on_a_pinned_core(tmp_path):
    lef, gds = write_library(tmp_path)
    core = sorted(os.sched_getaffinity(0))[0]
    argv = ["audit", "--lef", str(TLEF), "--lef", str(lef), "--gds", str(gds), "--out", str(tmp_path / "out")]
    r = timing.timed(argv, f"taskset -c {core}")
    assert r["line"].startswith("audit: 4 cells")
    assert 0 < r["cpu"] and 0 < r["wall"] < 120
    assert r["rss_mb"] > 20
    # the core was busy at least as long as the audit's own CPU time: the rest is the others'
    assert r["others"] is not None and r["others"] >= 0
    assert timing._busy_seconds([core]) > 0
    assert timing.timed(argv, "")["others"] is None
    auto = timing.timed(argv, "auto")
    assert len(auto["cores"]) == min(2, len(os.sched_getaffinity(0))) and auto["others"] >= 0
