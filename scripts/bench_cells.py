#!/usr/bin/env python3
"""Copy the kit cells that the benches place around the macro into the build folder."""
import argparse
import re
import sys
from pathlib import Path


def subckts(text):
    """Map of kit cell name to its .subckt ... .ends text."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I):
        found[match.group(1)] = match.group(0)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", required=True)
    parser.add_argument("--exclude", required=True, help="netlist whose cells are already defined")
    parser.add_argument("--output", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    kit = subckts(Path(args.kit).read_text())
    defined = set(subckts(Path(args.exclude).read_text()))
    lines = ["* Kit cells for the benches, copied from the PDK at build time"]
    for name in args.cells:
        if name not in kit:
            sys.exit(f"bench_cells: {name} is not in {args.kit}")
        if name in defined:
            print(f"bench_cells: {name} already defined by {args.exclude}")
            continue
        print(f"bench_cells: copying {name}")
        lines.append(kit[name])
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"bench_cells: wrote {args.output}")


if __name__ == "__main__":
    main()
