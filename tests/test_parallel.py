"""irtick.parallel: results in the order of the inputs whatever finishes first,
the pool no wider than the run's cores (or IRTICK_JOBS), a bad IRTICK_JOBS fails,
and an error in one item is raised."""
from __future__ import annotations

import os
import threading
import time

import pytest

from irtick import parallel


def test_results_keep_the_input_order_when_the_first_finishes_last():
    delays = [0.2, 0.0, 0.1]      # the first item ends last
    assert parallel.map_ordered(lambda d: (time.sleep(d), d)[1], delays, workers=3) == delays


def test_pool_is_no_wider_than_the_jobs_allowed(monkeypatch):
    monkeypatch.setenv(parallel.ENV, "2")
    live, peak, lock = [0], [0], threading.Lock()

    def work(_):
        with lock:
            live[0] += 1
            peak[0] = max(peak[0], live[0])
        time.sleep(0.05)
        with lock:
            live[0] -= 1
    parallel.map_ordered(work, range(8))
    assert peak[0] <= min(2, len(os.sched_getaffinity(0)))


def test_cores_follow_the_affinity():
    assert parallel.cores() <= len(os.sched_getaffinity(0))


@pytest.mark.parametrize("value", ["two", "0", "-1"])
def test_a_bad_jobs_setting_fails(monkeypatch, value):
    monkeypatch.setenv(parallel.ENV, value)
    with pytest.raises(ValueError):
        parallel.cores()


def test_an_error_in_one_item_is_raised():
    def f(x):
        if x == 2:
            raise RuntimeError("item 2")
        return x
    with pytest.raises(RuntimeError, match="item 2"):
        parallel.map_ordered(f, [1, 2, 3], workers=2)
