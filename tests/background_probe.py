"""A job for tests/test_background.py that starts worker processes of its own, as the session's
characterisation starts the engine's Dask workers: a lane must not be a daemon process."""
from __future__ import annotations

import multiprocessing


def squares_in_a_pool(values: list[int]) -> list[int]:
    with multiprocessing.get_context("spawn").Pool(2) as pool:
        return pool.map(_square, values)


def _square(x: int) -> int:
    return x * x
