#!/usr/bin/env python3
"""Run time of each bench in a sign-off run."""
import argparse
import re
import sys
from pathlib import Path

FIGURES = {
    "analysis": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M),
    "transient": re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.M),
    "points": re.compile(r"^Transient timepoints = ([0-9.eE+-]+)", re.M),
    "iterations": re.compile(r"^Transient iterations = ([0-9.eE+-]+)", re.M),
}


def run_folders(spec):
    """Every folder that holds one run of a bench, deck or command."""
    return sorted({path.parent for pattern in ("*/*/run.log", "*/*/command.log")
                   for path in spec.glob(pattern)})


def run_figures(folder):
    """ngspice's analysis figures where the deck prints them, else the folder's wall time."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not log.exists():
        deck, log = folder / "command.log.cmd", folder / "command.log"
    text = log.read_text(errors="replace")
    figures = {}
    for name, pattern in FIGURES.items():
        found = pattern.findall(text)
        if found:
            figures[name] = float(found[-1])
    if "analysis" in figures:
        return figures, "analysis"
    return {"analysis": log.stat().st_mtime - deck.stat().st_mtime}, "wall"


def pwl_times(deck_text, name):
    """Times (ns) of a PWL source's corners, or None where the deck has no such source."""
    match = re.search(rf"^V{name} {name} 0 pwl\((.*?)\)", deck_text, re.S | re.M)
    if not match:
        return None
    words = match.group(1).replace("+", " ").split()
    return [float(word.rstrip("n")) for word in words[0::2]], [float(word) for word in words[1::2]]


def fine_windows(deck_text):
    """The windows (ns) in which a deck's step guard holds the step fine."""
    guard = pwl_times(deck_text, "guard")
    if not guard:
        return []
    times, levels = guard
    starts = [t for t, prev, level in zip(times[1:], levels, levels[1:]) if level > prev]
    stops = [t for t, prev, level in zip(times[1:], levels, levels[1:]) if level < prev]
    return list(zip(starts, stops))


def point_density(folder):
    """Accepted time points per simulated ns inside and outside the fine windows."""
    points = folder / "timepoints.txt"
    if not points.exists():
        return {}
    times = [float(line.split()[0]) * 1e9 for line in points.read_text().split("\n")[1:] if line.strip()]
    windows = fine_windows((folder / "run.sp").read_text(errors="replace"))
    inside = sum(1 for t in times if any(start <= t < stop for start, stop in windows))
    span = sum(stop - start for start, stop in windows)
    return {"inside points": inside, "inside ns": span,
            "outside points": len(times) - inside, "outside ns": times[-1] - span}


def table(spec):
    benches = {}
    for folder in run_folders(spec):
        figures, kind = run_figures(folder)
        figures.update(point_density(folder))
        bench = benches.setdefault(folder.parent.name, {"runs": 0, "longest": 0.0, "kinds": set()})
        bench["runs"] += 1
        bench["longest"] = max(bench["longest"], figures["analysis"])
        bench["kinds"].add(kind)
        for name, value in figures.items():
            bench[name] = bench.get(name, 0.0) + value
    return benches


def cell(bench, name, digits=0):
    return f"{bench[name]:.{digits}f}" if name in bench else ""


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

    # Split the analysis into operating point and transient where the deck prints both
    for bench in benches.values():
        if "transient" in bench:
            bench["operating point"] = bench["analysis"] - bench["transient"]

    # Points per simulated ns inside and outside the fine windows
    for bench in benches.values():
        for side in ("inside", "outside"):
            if bench.get(f"{side} ns"):
                bench[f"{side} per ns"] = bench[f"{side} points"] / bench[f"{side} ns"]

    # Print the longest bench first
    rows = sorted(benches.items(), key=lambda item: -item[1]["analysis"])
    print("| Bench | Runs | Total (s) | Operating point (s) | Transient (s) | Points | Iterations "
          "| Points a ns inside | Points a ns outside | Longest run (s) | Time |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, bench in rows:
        kind = "ngspice analysis" if bench["kinds"] == {"analysis"} else "wall"
        print(f"| {name} | {bench['runs']} | {bench['analysis']:.0f} | {cell(bench, 'operating point')} "
              f"| {cell(bench, 'transient')} | {cell(bench, 'points')} | {cell(bench, 'iterations')} "
              f"| {cell(bench, 'inside per ns', 2)} | {cell(bench, 'outside per ns', 2)} "
              f"| {bench['longest']:.0f} | {kind} |")
    total = sum(bench["analysis"] for bench in benches.values())
    print(f"run_times: {total:.0f} s in {sum(b['runs'] for b in benches.values())} runs",
          file=sys.stderr)


if __name__ == "__main__":
    main()
