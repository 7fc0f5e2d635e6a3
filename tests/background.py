"""Slow session artifacts made in the background while the other tests run (tests/conftest.py).

A lane is one worker process (spawned: it keeps the environment the session started with, whatever
a test monkeypatches later) that runs its jobs one after the other; its output goes to
build/pytest_background/<lane>.log. A job is a function and its arguments; the worker returns its
result (or the exception it raised) with the CPU seconds of the job (the worker and every tool it
waited for) and its wall seconds. A worker stays until stop(): reaped earlier, its CPU would land
in the session's own (RUSAGE_CHILDREN) during whichever test was running."""
from __future__ import annotations

import multiprocessing
import os
import queue as queue_mod
import resource
import time
from pathlib import Path


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + tools.ru_utime + tools.ru_stime


def _lane(jobs: list, results, log: str, stop) -> None:
    fd = os.open(log, os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644)
    os.dup2(fd, 1)
    os.dup2(fd, 2)
    for name, fn, args, kwargs in jobs:
        c0, t0 = cpu_seconds(), time.monotonic()
        try:
            out, err = fn(*args, **kwargs), None
        except Exception as exc:            # handed to the test that reads the artifact
            out, err = None, exc
        done = (name, out, err, cpu_seconds() - c0, time.monotonic() - t0)
        try:
            results.put(done)
        except Exception as exc:            # an unpicklable result or exception
            results.put((name, None, RuntimeError(f"{name}: {exc!r}"), done[3], done[4]))
    stop.wait()


class Lanes:
    """Jobs by lane; result(name) waits for one job and returns its result or raises its error."""

    def __init__(self, log_dir: Path):
        self.log_dir = Path(log_dir)
        self.jobs: dict[str, list] = {}
        self.errors: dict[str, Exception] = {}     # jobs refused before they could start
        self.done: dict[str, tuple] = {}            # name: (result, error, cpu s, wall s)
        self.consumed_cpu = 0.0                     # CPU of the jobs whose result was read
        self._procs: dict[str, multiprocessing.Process] = {}
        self._queues: dict = {}
        self._lane_of: dict[str, str] = {}
        self._stop = None

    def add(self, lane: str, name: str, fn, *args, **kwargs) -> None:
        self.jobs.setdefault(lane, []).append((name, fn, args, kwargs))
        self._lane_of[name] = lane

    def refuse(self, name: str, error: Exception) -> None:
        self.errors[name] = error

    def start(self) -> None:
        ctx = multiprocessing.get_context("spawn")
        self.log_dir.mkdir(parents=True, exist_ok=True)
        self._stop = ctx.Event()
        for lane, jobs in self.jobs.items():
            q = ctx.Queue()
            # not a daemon: a job may start processes of its own (the engine's Dask workers);
            # stop() ends every lane
            p = ctx.Process(target=_lane, args=(jobs, q, str(self.log_dir / f"{lane}.log"), self._stop),
                            name=f"background-{lane}", daemon=False)
            p.start()
            self._procs[lane], self._queues[lane] = p, q

    def result(self, name: str):
        if name in self.errors:
            raise self.errors[name]
        if name not in self._lane_of:
            raise RuntimeError(f"background job {name} was not started (its test was not collected)")
        lane = self._lane_of[name]
        while name not in self.done:
            try:
                n, out, err, cpu, wall = self._queues[lane].get(timeout=1)
            except queue_mod.Empty:
                if not self._procs[lane].is_alive():
                    raise RuntimeError(f"background lane {lane} died (exit code "
                                       f"{self._procs[lane].exitcode}) before {name} finished; log: "
                                       f"{self.log_dir / f'{lane}.log'}") from None
                continue
            self.done[n] = (out, err, cpu, wall)
            self.consumed_cpu += cpu
        out, err, _, _ = self.done[name]
        if err is not None:
            raise err
        return out

    def stop(self) -> None:
        """Ends the lanes: done ones at once, those still running (a session stopped early) killed
        (a tool the job had started runs on in its own session: tools/common.py)."""
        if self._stop is not None:
            self._stop.set()
        for p in self._procs.values():
            p.join(timeout=5)
            if p.is_alive():
                p.terminate()
                p.join(timeout=10)

    def summary(self) -> list[str]:
        return [f"{name}: {cpu:.0f} CPU-s, {wall:.0f} s wall{' (failed)' if err else ''}"
                for name, (_, err, cpu, wall) in self.done.items()]
