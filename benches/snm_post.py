"""Apurel bit cell butterflies and write margin"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.snm import CurveError, butterfly_snm, curves_from_files, read_wrdata  # noqa: E402


def write_margin(path):
    # Q starts high and BL is swept down, so the margin is the BL voltage at the
    # first point where Q is below VVDD/2; a cell that never flips gives the last BL.
    sweep, q, bitline = read_wrdata(path)
    supply = sweep[0]
    below = np.flatnonzero(q < supply / 2)
    if below.size == 0:
        print(f"ERROR: the cell did not write with BL down to {bitline[-1]:.3f} V", file=sys.stderr)
        return bitline[-1], False
    index = below[0]
    if index == 0:
        return supply, True
    # interpolate between the points either side of the flip
    fraction = (q[index - 1] - supply / 2) / (q[index - 1] - q[index])
    return bitline[index - 1] + fraction * (bitline[index] - bitline[index - 1]), True


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    hold, write = folder / "hold.txt", folder / "write.txt"

    # The deck writes the hold butterfly below 0.7 V and the write sweep above
    if not hold.exists() and not write.exists():
        print(f"ERROR: neither hold.txt nor write.txt in {folder}", file=sys.stderr)
        return 1
    try:
        if hold.exists():
            result = butterfly_snm(*curves_from_files([str(hold)]))
            print(f"hold_snm_mv = {result['snm'] * 1e3:.2f}")
        if write.exists():
            margin, _ = write_margin(write)
            print(f"write_margin_mv = {margin * 1e3:.2f}")
    except CurveError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
