#!/usr/bin/env python3
"""Parallel simulation count that fits this machine."""
import os
from pathlib import Path

# Memory of one whole-macro ngspice run with the kit's models, with some room (kB)
RUN_KB = 4_600_000

# Five whole-macro runs fill 23 GB beside the operating system and the single-cell runs,
# so more memory or cores never raise the count above this.
MAX_RUNS = 5


def cgroup_free_kb():
    """Memory left under this process's cgroup limit, or None where there is no limit."""
    limit = Path("/sys/fs/cgroup/memory.max")
    used = Path("/sys/fs/cgroup/memory.current")
    if not (limit.exists() and used.exists()):
        return None
    text = limit.read_text().strip()
    if text == "max":
        return None
    return (int(text) - int(used.read_text())) // 1024


def main():
    with open("/proc/meminfo") as meminfo:
        fields = dict(line.split(":", 1) for line in meminfo)
    available_kb = int(fields["MemAvailable"].split()[0])
    limited_kb = cgroup_free_kb()
    if limited_kb is not None:
        available_kb = min(available_kb, limited_kb)
    cores = len(os.sched_getaffinity(0))
    print(max(1, min(MAX_RUNS, cores, available_kb // RUN_KB)))


if __name__ == "__main__":
    main()
