"""Timing an audit run as make audit-scale and make audit-hd/-hdll do: wall time, the CPU time
and largest resident set of the audit's own process tree, and on pinned cores the CPU time other
processes of the (shared) machine took on them meanwhile."""
from __future__ import annotations

import os
import shlex
import subprocess
import sys
import tempfile
import time


def pinned_cores(taskset: str) -> list[int] | None:
    """The cores of a 'taskset -c LIST' prefix (None when the runs are not pinned)."""
    words = shlex.split(taskset)
    if "-c" not in words or words.index("-c") + 1 >= len(words):
        return None
    cores = []
    for part in words[words.index("-c") + 1].split(","):
        lo, _, hi = part.partition("-")
        cores += list(range(int(lo), int(hi or lo) + 1))
    return cores


def _busy_seconds(cores: list[int] | None) -> float:
    """CPU seconds the given cores have spent busy (user, nice, system, irq, softirq) since boot."""
    if not cores:
        return 0.0
    tick = os.sysconf("SC_CLK_TCK")
    total = 0
    with open("/proc/stat") as fh:
        for line in fh:
            w = line.split()
            if w[0].startswith("cpu") and w[0][3:].isdigit() and int(w[0][3:]) in cores:
                total += sum(int(v) for v in (w[1], w[2], w[3], w[6], w[7]))
    return total / tick


def quiet_cores(n: int = 2, sample_s: float = 0.5) -> list[int]:
    """The n cores (of those this process may use) least busy over the next sample_s seconds."""
    mine = sorted(os.sched_getaffinity(0))
    before = {c: _busy_seconds([c]) for c in mine}
    time.sleep(sample_s)
    return sorted(sorted(mine, key=lambda c: (_busy_seconds([c]) - before[c], c))[:n])


def timed(argv: list, taskset: str) -> dict:
    """Run the audit; wall time, and CPU time and largest resident set of its process tree alone
    (os.wait4 on it: the other children of this process do not count); on pinned cores also the
    CPU time other processes of the machine took on them meanwhile."""
    if taskset == "auto":
        taskset = "taskset -c " + ",".join(map(str, quiet_cores()))
    cmd = shlex.split(taskset) + [sys.executable, "-m", "cellaudit.checks.cli_audit", *argv]
    load = os.getloadavg()[0]
    cores = pinned_cores(taskset)
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        busy0 = _busy_seconds(cores)
        t0 = time.perf_counter()
        proc = subprocess.Popen(cmd, stdout=out, stderr=err)
        _, status, ru = os.wait4(proc.pid, 0)
        wall = time.perf_counter() - t0
        busy = _busy_seconds(cores) - busy0
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    if proc.returncode not in (0, 1):
        raise SystemExit(f"timed audit failed (exit {proc.returncode}): {stderr.strip()}")
    cpu = ru.ru_utime + ru.ru_stime
    return {"wall": wall, "cpu": cpu, "rss_mb": ru.ru_maxrss / 1024, "load": load, "cores": cores,
            "others": max(0.0, busy - cpu) if cores else None, "line": stdout.strip().splitlines()[-1]}


def median(values):
    v = sorted(values)
    return v[len(v) // 2] if len(v) % 2 else (v[len(v) // 2 - 1] + v[len(v) // 2]) / 2
