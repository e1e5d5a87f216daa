#!/usr/bin/env python3
"""Parallel simulation count that fits this machine."""
import os

# Memory of one whole-macro ngspice run with the kit's models, with some room (kB)
RUN_KB = 4_600_000


def main():
    with open("/proc/meminfo") as meminfo:
        fields = dict(line.split(":", 1) for line in meminfo)
    available_kb = int(fields["MemAvailable"].split()[0])
    cores = len(os.sched_getaffinity(0))
    print(max(1, min(cores, available_kb // RUN_KB)))


if __name__ == "__main__":
    main()
