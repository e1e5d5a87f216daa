#!/usr/bin/env python3
"""Clamp level against VREF at the two ends of the level."""
import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from make_benches import settled_level_lines

LEVEL_MIN_V = 0.6
LEVEL_MAX_V = 0.7
STEP_MV = 10
STEPS = 6

# Settle times (us) before the first level and for each VREF step after it. A step at 0 C
# waits longer because the entry discharge and the leakage are weaker there.
HOLD_US = {0: (100.0, 30.0), 70: (40.0, 12.0)}

SIGNOFF_CONFIG = Path("signoff/apurel.toml")

BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"
minutes = 60
"""


def configuration(benches):
    """The sign-off configuration's limits, solver and cells, with the search benches."""
    with SIGNOFF_CONFIG.open("rb") as handle:
        signoff = tomllib.load(handle)
    cells = ", ".join(f'"{cell}"' for cell in signoff["library"]["cells"])
    return (f'include = {json.dumps(signoff["include"])}\n\n'
            f'[spice]\noptions = "{signoff["spice"]["options"]}"\n\n'
            f'[library]\ncells = [{cells}]\nschematic = "{signoff["library"]["schematic"]}"\n'
            + benches)


def base_deck(clamp_deck):
    """The clamp deck up to its analysis, with the VREF source and value taken out."""
    lines = clamp_deck.read_text().splitlines()
    vref = None
    body = []
    for line in lines:
        if line.startswith(".param vref="):
            vref = float(line.split("=")[1])
            break
        if line.startswith("Vvref "):
            continue
        body.append(line)
    if vref is None or not any(line.startswith("Rvref ") for line in body):
        raise ValueError(f"{clamp_deck} has no VREF source or .param vref")
    return body, vref


def entry_end_ns(body):
    """Time of the last PWL point of RET, which is when the entry sequence has been requested."""
    for line in body:
        if line.startswith("Vret "):
            times = [word for word in line.split() if word.endswith("n")]
            return float(times[-1][:-1]) + 150.0
    raise ValueError("the clamp deck has no RET source")


def search_deck(body, vref, direction, limit, temp):
    """VREF held, then stepped by STEP_MV in one direction; the level of each step by Aitken."""
    hold_us, step_us = HOLD_US[temp]
    start = entry_end_ns(body)
    values = [vref + direction * STEP_MV * 1e-3 * k for k in range(STEPS + 1)]
    ends = [start + (hold_us + k * step_us) * 1000 for k in range(STEPS + 1)]

    points = ["0 {:.4f}".format(values[0])]
    for k in range(1, STEPS + 1):
        points += [f"{ends[k - 1]:.0f}n {values[k - 1]:.4f}", f"{ends[k - 1] + 200:.0f}n {values[k]:.4f}"]
    title = f"Apurel clamp level against VREF, {'falling' if direction < 0 else 'rising'} from {vref:g} V"
    lines = [title, "* Typed out by scripts/clamp_vref.py from benches/clamp.sp."] + body[2:]
    lines += ["* VREF steps through its source impedance",
              "Vvref vref_source 0 pwl(" + " ".join(points) + ")",
              "",
              f".tran 0.1n {ends[-1]:.0f}n 0 50n",
              ".save v(xmacro.VVDD) v(VREF)",
              ".control",
              "set num_threads=1",
              "run"]

    # measure each step, sampled on whole nanoseconds
    for k in range(STEPS + 1):
        length = (ends[k] - ends[k - 1]) if k else ends[0] - start
        t3 = ends[k]
        t2 = t3 - 0.3 * length
        t1 = t2 - 0.3 * length
        lines += settled_level_lines(round(t1), round(t2), round(t3), f"level_{k}")
        lines.append(f'echo "step {k}: VREF {values[k]:.4f} V, level $&level_{k} V"')

    # interpolate the first step that crosses the limit
    beyond = "gt" if direction > 0 else "lt"
    lines += ["let found = 0",
              "let vref_edge = 0",
              f"if level_0 {beyond} {limit}",
              f'  echo "the level is beyond {limit} V already at {values[0]:g} V"',
              "  let found = -1",
              "end"]
    for k in range(1, STEPS + 1):
        lines += [f"if (found eq 0) * (level_{k} {beyond} {limit}) gt 0.5",
                  f"  let vref_edge = {values[k - 1]:.4f} + ({limit} - level_{k - 1})*"
                  f"({values[k]:.4f} - {values[k - 1]:.4f})/(level_{k} - level_{k - 1})",
                  "  let found = 1",
                  "end"]
    lines += ["if found eq 1",
              '  echo "vref_edge_v = $&vref_edge"',
              "else",
              f'  echo "vref_edge_v is not given: no step crosses {limit} V"',
              "end",
              "rusage time tranpoints traniter",
              ".endc", ".end", ""]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--low", default="fs:70", help="corner:temperature of the lowest level")
    parser.add_argument("--high", default="sf:70", help="corner:temperature of the highest level")
    parser.add_argument("--out", default="build/clamp_vref")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    body, vref = base_deck(Path("benches/clamp.sp"))
    ends = {"low": (args.low, -1, LEVEL_MIN_V), "high": (args.high, +1, LEVEL_MAX_V)}

    # write the decks and their configuration
    benches = ""
    for name, (point, direction, limit) in ends.items():
        temp = int(point.split(":")[1])
        deck = out / f"clamp_vref_{name}.sp"
        deck.write_text("\n".join(search_deck(body, vref, direction, limit, temp)))
        benches += BENCH.format(name=f"clamp_vref_{name}", deck=deck)
        print(f"clamp_vref: wrote {deck}")
    config = out / "clamp_vref.toml"
    config.write_text(configuration(benches))

    # run each end, one whole-macro run at a time
    results = {}
    for name, (point, direction, limit) in ends.items():
        corner, temp = point.split(":")
        folder = out / name
        command = ["signoff", "sim", str(config), f"clamp_vref_{name}", "--corner", corner,
                   "--at", f"temp={temp}", "-j", "1", "--out", str(folder)]
        print("clamp_vref: " + " ".join(command), flush=True)
        subprocess.run(command, check=False)
        logs = sorted(folder.glob("spec/*/*/run.log"))
        if not logs:
            sys.exit(f"clamp_vref: no run log in {folder}")
        text = logs[0].read_text()
        for line in text.splitlines():
            if line.startswith("step ") or line.startswith("vref_edge_v") or "is not given" in line:
                print(f"clamp_vref: {name} end, {corner} {temp} C: {line}")
        edge = [line.split("=")[1] for line in text.splitlines() if line.startswith("vref_edge_v =")]
        if not edge:
            sys.exit(f"clamp_vref: the {name} end at {corner}, {temp} C gave no VREF edge")
        results[name] = float(edge[0])

    summary = (f"VREF {vref:g} V. The level stays within {LEVEL_MIN_V} to {LEVEL_MAX_V} V for VREF from "
               f"{results['low']:.4f} V (set at {args.low.replace(':', ', ')} C) to "
               f"{results['high']:.4f} V (set at {args.high.replace(':', ', ')} C), that is "
               f"{(results['low'] - vref) * 1e3:+.1f} mV and {(results['high'] - vref) * 1e3:+.1f} mV "
               "about the nominal value (schematic).")
    print("clamp_vref: " + summary)
    (out / "summary.txt").write_text(summary + "\n")


if __name__ == "__main__":
    main()
