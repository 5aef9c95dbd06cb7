"""The cores this process may use, the one figure behind every default count of runs and threads.

A process started under `taskset -c 0,1`, or in a cgroup cpuset, may run on fewer cores than the
machine has; os.cpu_count() counts the machine's. usable_cores() counts the process's own (its
CPU affinity), so the ngspice pool, the --workers bound and KLayout's DRC threads follow it.
"""
from __future__ import annotations

import os


def usable_cores() -> int:
    """Cores this process may run on (count): its CPU affinity; os.cpu_count() only on a system
    without sched_getaffinity."""
    if hasattr(os, "sched_getaffinity"):
        return max(1, len(os.sched_getaffinity(0)))
    return max(1, os.cpu_count() or 1)


def default_workers() -> int:
    """ngspice runs at once when --workers is not given (count): $ILBEND_WORKERS, else usable_cores()."""
    return int(os.environ.get("ILBEND_WORKERS", 0)) or usable_cores()
