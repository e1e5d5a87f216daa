#!/usr/bin/env python3
"""Plot the typical write and read run."""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = ["CLK", "Q0", "Q1", "Q2", "Q3", "VVDD"]


def main():
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    waves = run / "func_waves.txt"
    if not waves.is_file():
        sys.exit(f"plot_func: no {waves}; the func run did not finish")
    print(f"plot_func: reading {waves}")

    # wrdata writes a time column before every vector
    data = np.loadtxt(waves)
    time_ns = data[:, 0] * 1e9
    figure, axes = plt.subplots(len(NAMES), 1, sharex=True, figsize=(8, 6))
    for k, (axis, name) in enumerate(zip(axes, NAMES)):
        axis.plot(time_ns, data[:, 2 * k + 1], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, labelpad=18)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Apurel writes four words and reads them back (tt, schematic)")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"plot_func: wrote {output}")


if __name__ == "__main__":
    main()
