#!/usr/bin/env python3
"""Plot the reference pulse from a pulse bench run."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(data_path, png_path):
    with open(data_path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(data_path, skiprows=1)
    column = {name: data[:, names.index(name)] for name in dict.fromkeys(names)}
    time = column["time"]
    rises = np.flatnonzero(np.diff((column["i1"] > 0.9).astype(int)) == 1)
    if rises.size == 0:
        sys.exit("plot_pulse: no pulse in " + data_path)

    # Show the first pulse after the ramp
    start = time[rises[0]] - 20e-9
    window = (time >= start) & (time <= start + 160e-9)
    print(f"plot_pulse: pulse at {start * 1e6:.3f} us", file=sys.stderr)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("out", "OUT"), ("cb", "CB"), ("gpb", "GPB")):
        axis.plot((time[window] - start) * 1e9, column[name][window], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Reference pulse, tt, every block but nov extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_pulse: wrote {png_path}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse.py PULSE_DAT PNG")
    main(sys.argv[1], sys.argv[2])
