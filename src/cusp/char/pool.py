"""Cells in a process pool, one process a cell at a time; results in the order of the jobs.

fn(job, send) may call send(event) with plain (picklable) data; report(event) gets each event in this
process, one at a time, as it is sent (from the workers through a pipe read by one thread here).
"""
from __future__ import annotations

import multiprocessing
import threading
from concurrent.futures import ProcessPoolExecutor
from functools import partial

_send = None          # the worker's queue.put


def _start(queue) -> None:
    global _send
    _send = queue.put


def _call(fn, job):
    return fn(job, _send)


def run_all(fn, jobs: list, workers: int, report=None) -> list:
    if workers < 1:
        raise ValueError(f"workers {workers} is not at least 1")
    report = report or (lambda event: None)
    if workers == 1 or len(jobs) <= 1:
        return [fn(j, report) for j in jobs]
    ctx = multiprocessing.get_context("spawn")
    queue = ctx.SimpleQueue()
    failed = []

    def drain():
        while (event := queue.get()) is not None:
            if not failed:
                try:
                    report(event)
                except BaseException as e:
                    failed.append(e)

    reader = threading.Thread(target=drain, daemon=True)
    reader.start()
    try:
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=ctx, initializer=_start,
                                 initargs=(queue,)) as ex:
            out = list(ex.map(partial(_call, fn), jobs))
    finally:
        queue.put(None)
        reader.join()
    if failed:
        raise failed[0]
    return out
