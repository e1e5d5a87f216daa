#!/usr/bin/env python3
"""Run time of each bench in a sign-off run."""
import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_folders(spec):
    """Every folder that holds one run of a bench, deck or command."""
    return sorted({path.parent for pattern in ("*/*/run.log", "*/*/command.log")
                   for path in spec.glob(pattern)})


def run_time(folder):
    """ngspice's analysis time where the deck prints it, else the folder's wall time."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not log.exists():
        deck, log = folder / "command.log.cmd", folder / "command.log"
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if found:
        return float(found[-1]), "analysis"
    return log.stat().st_mtime - deck.stat().st_mtime, "wall"


def table(spec):
    benches = {}
    for folder in run_folders(spec):
        seconds, kind = run_time(folder)
        bench = benches.setdefault(folder.parent.name, {"runs": 0, "total": 0.0, "longest": 0.0,
                                                         "kinds": set()})
        bench["runs"] += 1
        bench["total"] += seconds
        bench["longest"] = max(bench["longest"], seconds)
        bench["kinds"].add(kind)
    return benches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a sign-off run")
    args = parser.parse_args()
    if not args.spec.is_dir():
        sys.exit(f"run_times: no folder {args.spec}")

    print(f"run_times: reading {args.spec}", file=sys.stderr)
    benches = table(args.spec)
    if not benches:
        sys.exit(f"run_times: no runs under {args.spec}")

    # Print the longest bench first
    rows = sorted(benches.items(), key=lambda item: -item[1]["total"])
    print("| Bench | Runs | Total (s) | Longest run (s) | Time |")
    print("|---|---|---|---|---|")
    for name, bench in rows:
        kind = "ngspice analysis" if bench["kinds"] == {"analysis"} else "wall, under load"
        print(f"| {name} | {bench['runs']} | {bench['total']:.0f} | {bench['longest']:.0f} | {kind} |")


if __name__ == "__main__":
    main()
