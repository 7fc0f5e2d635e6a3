"""The characterisation engine: jobs (each one ngspice run over a batch of cells or points, or one
extraction) scheduled on Dask, results cached per item under build/.

A job is a picklable module-level function with its arguments; it returns
{"results": {item key: JSON-able result}, "cpu": CPU seconds of its tool runs, "runs": tool runs}.
Item keys are content hashes chosen by the caller (netlist, corner, point set, tool versions,
characteriser source), so an item whose inputs did not change is read from the cache and never
submitted: a re-run after a one-cell change simulates that cell only.

Scheduling: a Dask LocalCluster of `workers` single-threaded worker processes (the cores the run
may use) by default, or any running Dask scheduler given by address (`--scheduler
tcp://host:8786`, e.g. one started by dask-jobqueue on a Slurm cluster; its workers need the same
tools, $PDK_ROOT and a shared build/ directory)."""
from __future__ import annotations

import contextlib
import hashlib
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable

from ..errors import CellAuditError


@dataclass(frozen=True)
class Job:
    name: str                   # shown in progress and errors
    fn: Callable                # module-level (picklable) function
    args: tuple
    keys: tuple[str, ...]       # cache keys of the items fn returns
    cost: float = 1.0           # relative cost (table points): big jobs are submitted first


@dataclass
class Stats:
    jobs: int = 0
    runs: int = 0
    cpu: float = 0.0            # CPU seconds of the tool runs, summed over workers
    wall: float = 0.0
    cached: int = 0             # items read from the cache
    items: int = 0              # items computed
    cached_cpu: float = 0.0     # CPU seconds recorded with the cached items when they were made
    uncosted: int = 0           # cached items made before costs were recorded
    errors: list[str] = field(default_factory=list)
    by_fn: dict = field(default_factory=dict)    # job function -> [jobs, runs, CPU s]


class Cache:
    """One JSON file per item key under `root` (written to a temp file, then renamed), and beside
    it `<key>.cost`: the CPU seconds and tool runs that made the item (its job's, shared evenly
    among the job's items), so a run served from the cache still knows what its tables cost."""

    def __init__(self, root: Path | None):
        self.root = Path(root) if root else None

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str):
        if self.root is None:
            return None
        try:
            return json.loads(self._path(key).read_text())
        except (OSError, ValueError):
            return None

    def put(self, key: str, value, cost: dict | None = None) -> None:
        if self.root is None:
            return
        if cost is not None:
            write_atomic(self._path(key).with_suffix(".cost"), json.dumps(cost))
        write_atomic(self._path(key), json.dumps(value))

    def cost(self, key: str) -> dict | None:
        if self.root is None:
            return None
        try:
            return json.loads(self._path(key).with_suffix(".cost").read_text())
        except (OSError, ValueError):
            return None


def write_atomic(path: Path, text: str) -> None:
    """Write a file through a temp file and a rename: a reader never sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.tmp{os.getpid()}")
    tmp.write_text(text)
    tmp.replace(path)


def digest(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(repr(p).encode() if not isinstance(p, bytes) else p)
        h.update(b"\0")
    return h.hexdigest()


def source_digest(*modules) -> str:
    """Hash of the source files of the given modules (part of every cache key)."""
    return digest(*(Path(m.__file__).read_bytes() for m in modules))


_VERSIONS: dict[str, str] = {}


def tool_version(argv: list[str]) -> str:
    """First line of a tool's version output (cache keys); '-' when it cannot be run."""
    key = " ".join(argv)
    if key not in _VERSIONS:
        try:
            p = subprocess.run(argv, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
            lines = [l for l in (p.stdout + p.stderr).splitlines() if l.strip()]
            _VERSIONS[key] = next((l for l in lines if any(ch.isdigit() for ch in l)), "-").strip()
        except (OSError, subprocess.TimeoutExpired):
            _VERSIONS[key] = "-"
    return _VERSIONS[key]


def child_cpu() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


@contextlib.contextmanager
def client(scheduler: str | None = None, workers: int = 2):
    """A Dask client: on `scheduler` (an address) or on a LocalCluster of `workers` processes."""
    import dask
    from distributed import Client, LocalCluster
    # ngspice threads are pinned to 1 a run (tools/ngspice.py); no worker memory spilling games
    dask.config.set({"distributed.worker.daemon": False, "logging.distributed": "error"})
    if scheduler:
        try:
            c = Client(scheduler, timeout="30s")
        except OSError as exc:
            raise CellAuditError(f"dask: cannot reach scheduler {scheduler}: {exc}") from None
        try:
            yield c
        finally:
            c.close()
        return
    cluster = LocalCluster(n_workers=max(1, workers), threads_per_worker=1, processes=True,
                           dashboard_address=None, silence_logs=40,
                           env={"OMP_NUM_THREADS": "1"})
    c = Client(cluster)
    try:
        yield c
    finally:
        c.close()
        cluster.close()


class Progress:
    """A one-line progress bar on stderr (a new line every 10 % when stderr is not a terminal)."""

    def __init__(self, label: str, total: float, enabled: bool = True):
        self.label, self.total, self.done, self.n = label, max(total, 1e-9), 0.0, 0
        self.enabled = enabled and total > 0
        self.tty = sys.stderr.isatty()
        self.t0 = time.monotonic()
        self.last_decile = -1

    def step(self, cost: float, what: str) -> None:
        self.done += cost
        self.n += 1
        if not self.enabled:
            return
        frac = min(self.done / self.total, 1.0)
        el = time.monotonic() - self.t0
        eta = el / frac - el if frac > 0 else 0
        bar = "#" * int(30 * frac) + "." * (30 - int(30 * frac))
        line = f"{self.label} [{bar}] {100 * frac:5.1f} % {el:6.0f} s, ~{eta:.0f} s left ({what})"
        if self.tty:
            print("\r" + line[:150].ljust(150), end="", file=sys.stderr, flush=True)
        elif int(10 * frac) > self.last_decile:
            self.last_decile = int(10 * frac)
            print(line, file=sys.stderr, flush=True)

    def close(self) -> None:
        if self.enabled and self.tty:
            print(file=sys.stderr)


def run(jobs: Iterable[Job], *, cache: Cache, dask_client=None, scheduler: str | None = None,
        workers: int = 2, label: str = "char", progress: bool = True, stats: Stats | None = None) -> dict:
    """Run the jobs (biggest first) and return {item key: result}, every result also cached.
    A failed job does not stop the others; at the end the first error is raised (all are in
    stats.errors and printed)."""
    from distributed import as_completed
    jobs = sorted(jobs, key=lambda j: -j.cost)
    stats = stats if stats is not None else Stats()
    out: dict = {}
    if not jobs:
        return out
    t0 = time.monotonic()
    with contextlib.ExitStack() as stack:
        c = dask_client or stack.enter_context(client(scheduler, workers))
        futs = {c.submit(j.fn, *j.args, pure=False, key=f"{j.name}-{digest(j.keys)[:12]}"): j for j in jobs}
        bar = Progress(label, sum(j.cost for j in jobs), progress)
        for fut in as_completed(futs):
            j = futs[fut]
            try:
                r = fut.result()
            except CellAuditError as exc:
                stats.errors.append(str(exc))
                print(f"error: {label}: {exc}", file=sys.stderr)
                bar.step(j.cost, f"{j.name} FAILED")
                continue
            share = {"cpu": r.get("cpu", 0.0) / max(len(r["results"]), 1),
                     "runs": r.get("runs", 0) / max(len(r["results"]), 1)}
            for k, v in r["results"].items():
                cache.put(k, v, share)
                out[k] = v
            stats.items += len(r["results"])
            stats.cpu += r.get("cpu", 0.0)
            stats.runs += r.get("runs", 0)
            stats.jobs += 1
            row = stats.by_fn.setdefault(f"{j.fn.__module__.split('.')[-1]}.{j.fn.__name__}", [0, 0, 0.0])
            row[0] += 1
            row[1] += r.get("runs", 0)
            row[2] += r.get("cpu", 0.0)
            bar.step(j.cost, j.name)
        bar.close()
    stats.wall += time.monotonic() - t0
    if stats.errors:
        raise CellAuditError(stats.errors[0] + (f" (and {len(stats.errors) - 1} more failed jobs)"
                                                if len(stats.errors) > 1 else ""))
    return out


def fetch(keys: Iterable[str], cache: Cache, stats: Stats | None = None) -> tuple[dict, list[str]]:
    """({key: cached result}, [keys not cached])."""
    hit, miss = {}, []
    for k in keys:
        v = cache.get(k)
        if v is None:
            miss.append(k)
        else:
            hit[k] = v
    if stats is not None:
        stats.cached += len(hit)
        for k in hit:
            c = cache.cost(k)
            if c is None:
                stats.uncosted += 1
            else:
                stats.cached_cpu += float(c.get("cpu", 0.0))
    return hit, miss
