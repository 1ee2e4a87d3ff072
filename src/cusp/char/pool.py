"""Cells in a process pool, one process a cell at a time; results in the order of the jobs."""
from __future__ import annotations

import multiprocessing
from concurrent.futures import ProcessPoolExecutor


def run_all(fn, jobs: list, workers: int) -> list:
    if workers < 1:
        raise ValueError(f"workers {workers} is not at least 1")
    if workers == 1 or len(jobs) <= 1:
        return [fn(j) for j in jobs]
    ctx = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=ctx) as ex:
        return list(ex.map(fn, jobs))
