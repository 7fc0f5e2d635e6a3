"""The background lanes of the session's slow artifacts (tests/background.py): a lane returns each
job's result in turn with its CPU and wall time, hands a job's exception to the reader, keeps the
environment it started with when a test changes os.environ afterwards, lets a job start worker
processes of its own (the engine's Dask workers), and a lane that dies is named instead of waited
for forever."""
from __future__ import annotations

import operator
import os

import pytest

import background
import background_probe


def test_results_in_turn_errors_raised_and_the_start_environment_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("CELLAUDIT_LANE_PROBE", "at start")
    lanes = background.Lanes(tmp_path)
    lanes.add("a", "sum", sum, [1, 2, 3])
    lanes.add("a", "div", operator.truediv, 1, 0)
    lanes.add("b", "env", os.getenv, "CELLAUDIT_LANE_PROBE")
    lanes.start()
    monkeypatch.setenv("CELLAUDIT_LANE_PROBE", "changed by a test")
    try:
        assert lanes.result("env") == "at start"
        assert lanes.result("sum") == 6
        with pytest.raises(ZeroDivisionError):
            lanes.result("div")
        with pytest.raises(RuntimeError, match="was not started"):
            lanes.result("nosuch")
        assert set(lanes.done) == {"sum", "div", "env"} and lanes.consumed_cpu >= 0
        assert any(line.startswith("div: ") and line.endswith("(failed)") for line in lanes.summary())
    finally:
        lanes.stop()
    assert (tmp_path / "a.log").is_file() and (tmp_path / "b.log").is_file()


def test_a_refused_job_and_a_dead_lane_are_named(tmp_path):
    lanes = background.Lanes(tmp_path)
    lanes.refuse("block", RuntimeError("block: GDS missing"))
    lanes.add("dies", "exit", os._exit, 3)
    lanes.start()
    try:
        with pytest.raises(RuntimeError, match="GDS missing"):
            lanes.result("block")
        with pytest.raises(RuntimeError, match=r"background lane dies died \(exit code 3\) before exit"):
            lanes.result("exit")
    finally:
        lanes.stop()


def test_a_job_starts_worker_processes_of_its_own(tmp_path):
    lanes = background.Lanes(tmp_path)
    lanes.add("pool", "squares", background_probe.squares_in_a_pool, [1, 2, 3])
    lanes.start()
    try:
        assert lanes.result("squares") == [1, 4, 9]
    finally:
        lanes.stop()
