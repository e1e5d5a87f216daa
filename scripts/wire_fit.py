#!/usr/bin/env python3
"""Wire capacitance per load of the routed logic."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np


def nets(text):
    """(load pins, wire capacitance in fF) of every net in a SPEF file written with PIN_CAP NONE."""
    if '"PIN_CAP NONE"' not in text:
        raise ValueError("the SPEF counts pin capacitance in its totals")
    unit = re.search(r"^\*C_UNIT 1 (PF|FF)$", text, re.M)
    if not unit:
        raise ValueError("the SPEF gives no capacitance unit of 1 PF or 1 FF")
    scale = 1000.0 if unit.group(1) == "PF" else 1.0
    found = []
    for block in text.split("*D_NET")[1:]:
        lines = [line.strip() for line in block.splitlines()]
        total = float(lines[0].split()[1]) * scale
        for section in ("*CONN", "*CAP", "*END"):
            if section not in lines:
                raise ValueError(f"a net has no {section} section")
        connections = lines[lines.index("*CONN") + 1:lines.index("*CAP")]
        pins = [line for line in connections if line.startswith(("*I ", "*P "))]
        if len(pins) < 2:
            continue
        found.append((len(pins) - 1, total))
    if not found:
        raise ValueError("the SPEF holds no net with a load")
    return found


def fit(found):
    """Least-squares base and per-load capacitance (fF)."""
    loads = np.array([count for count, _ in found], dtype=float)
    capacitance = np.array([value for _, value in found])
    matrix = np.vstack([np.ones_like(loads), loads]).T
    base, per_load = np.linalg.lstsq(matrix, capacitance, rcond=None)[0]
    return base, per_load


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spef", nargs="?", default="build/flow/results/sky130hd/apurel_logic/base/6_final.spef")
    args = parser.parse_args()
    try:
        found = nets(Path(args.spef).read_text())
    except (OSError, ValueError, IndexError) as error:
        print(f"wire_fit: error: {error}", file=sys.stderr)
        return 1
    base, per_load = fit(found)
    print(f"wire_fit: {len(found)} nets from {args.spef}")
    print(f"wire_fit: {base:.2f} fF plus {per_load:.2f} fF per load pin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
