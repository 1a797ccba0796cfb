"""Independent simulations side by side, sized to the cores the run has.

Each worker thread starts one ngspice session (one thread each, sim.py), so a
pool of `cores()` threads keeps every core of the run busy.  Results come back
in the order of the inputs, whatever finishes first."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from typing import Callable, Iterable, TypeVar

T = TypeVar("T")
R = TypeVar("R")

# Set to a whole number to hold a run to fewer sessions than it has cores.
ENV = "IRTICK_JOBS"


def cores() -> int:
    """The cores this process may run on (its CPU affinity, so `taskset` counts),
    or IRTICK_JOBS when that is set to a smaller whole number."""
    have = len(os.sched_getaffinity(0))
    want = os.environ.get(ENV, "").strip()
    if want:
        try:
            n = int(want)
        except ValueError as e:
            raise ValueError(f"{ENV}={want!r} is not a whole number") from e
        if n < 1:
            raise ValueError(f"{ENV}={want!r}: at least 1")
        return min(n, have)
    return have


def map_ordered(fn: Callable[[T], R], items: Iterable[T], workers: int | None = None) -> list[R]:
    """fn over items, up to `workers` (default cores()) at once; results in input order.
    The first exception raised by fn is raised here, after the others have ended."""
    items = list(items)
    if not items:
        return []
    n = max(1, min(workers or cores(), len(items)))
    if n == 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=n) as pool:
        return list(pool.map(fn, items))
