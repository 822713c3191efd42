# ==============================================================================
# test_pool.py   Worker pools sized to the cores this process may use
# ==============================================================================

import json
import os
import subprocess
import sys
import time

import pytest

from spokelay import pool


def test_workers_are_the_cores_this_process_may_use():
    assert pool.workers() == len(os.sched_getaffinity(0))


def test_workers_follow_the_affinity_not_the_machine(root):
    cores = sorted(os.sched_getaffinity(0))
    result = subprocess.run(["taskset", "-c", str(cores[0]), sys.executable, "-c",
                             "from spokelay import pool; print(pool.workers())"],
                            capture_output=True, text=True, check=True, cwd=root)
    assert result.stdout.strip() == "1"


def test_asked_count_is_capped_by_the_cores():
    cores = len(os.sched_getaffinity(0))
    assert pool.workers(1) == 1
    assert pool.workers(cores + 5) == cores


@pytest.mark.parametrize("asked", [0, -1, 1.5, True, "2"])
def test_garbled_count_fails(asked):
    with pytest.raises(pool.PoolError):
        pool.workers(asked)


def slow_first(value):
    time.sleep(0.2 if value == 0 else 0.0)
    return value * 2


def test_rows_keep_the_job_order(tmp_path):
    out = tmp_path / "rows" / "rows.json"
    rows = pool.run_jobs(slow_first, [0, 1, 2, 3], out, count=2)
    assert rows == [0, 2, 4, 6]
    assert json.loads(out.read_text()) == [0, 2, 4, 6]


def test_one_worker_runs_in_process():
    assert pool.run_jobs(slow_first, [3, 1], count=1) == [6, 2]


def test_no_jobs_fail():
    with pytest.raises(pool.PoolError, match="no jobs"):
        pool.run_jobs(slow_first, [])
