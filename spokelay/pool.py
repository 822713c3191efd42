# ==============================================================================
# pool.py   Worker pools sized to the cores this process may use
# ==============================================================================

import json
import multiprocessing
import os
from pathlib import Path


class PoolError(RuntimeError):
    pass


def workers(asked=None):
    """Cores this process may use, or fewer where asked."""
    cores = len(os.sched_getaffinity(0))
    if asked is None:
        return cores
    if not isinstance(asked, int) or isinstance(asked, bool) or asked < 1:
        raise PoolError(f"worker count must be a whole number of at least 1, not {asked!r}")
    return min(asked, cores)


def run_jobs(function, jobs, out=None, count=None):
    """Every job in a forked pool; the rows in job order, written to out as JSON."""
    jobs = list(jobs)
    if not jobs:
        raise PoolError("no jobs to run")
    size = min(workers(count), len(jobs))
    if size == 1:
        rows = [function(job) for job in jobs]
    else:
        with multiprocessing.get_context("fork").Pool(size) as pool:
            rows = pool.map(function, jobs, chunksize=1)
    if out is not None:
        write_rows(rows, out)
    return rows


def write_rows(rows, out):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(rows, indent=1) + "\n")
