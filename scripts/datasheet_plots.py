#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: the pulse at the corners and the trip errors."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, names.index(name)] for name in dict.fromkeys(names)}


def plot_corners(spec_folder, png_path):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    drawn = 0
    for corner in CORNERS:
        path = spec_folder / "pulse" / corner / "pulse.dat"
        if not path.exists():
            print(f"datasheet_plots: no pulse at {corner}", file=sys.stderr)
            continue
        column = read_columns(path)
        time = column["time"]
        rises = np.flatnonzero(np.diff((column["i1"] > 0.9).astype(int)) == 1)
        if rises.size == 0:
            sys.exit(f"datasheet_plots: no pulse in {path}")

        # Show the second pulse, ringing of the first has decayed
        start = time[rises[min(1, rises.size - 1)]] - 20e-9
        window = (time >= start) & (time <= start + 160e-9)
        vdd = float(np.median(column["vdd"][window]))
        axis.plot((time[window] - start) * 1e9, column["out"][window] / vdd, label=f"{corner}, {vdd:.1f} V")
        drawn += 1
    if drawn == 0:
        sys.exit("datasheet_plots: no pulse run found")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUT / VDD")
    axis.set_title("Reference pulse at the corners, every block but nov extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"datasheet_plots: wrote {png_path}", file=sys.stderr)


def trip_values(spec_folder):
    values = {"supply_err_pct": [], "doubled_err_pct": []}
    for folder in sorted((spec_folder / "trip").glob("*_sample_*")):
        for line in (folder / "run.log").read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) in values:
                values[match.group(1)].append(float(match.group(2)))
    return values


def plot_trip(spec_folder, png_path):
    values = trip_values(spec_folder)
    if not all(values.values()):
        sys.exit("datasheet_plots: no trip samples found")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.arange(-3.25, 3.5, 0.25)
    for name, label in (("supply_err_pct", "supply screen"), ("doubled_err_pct", "doubled screen")):
        axis.hist(values[name], bins=bins, alpha=0.6, label=f"{label} ({len(values[name])} runs)")
    axis.axvline(-3, color="k", linestyle="--", linewidth=0.8)
    axis.axvline(3, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trip error against the setting (%)")
    axis.set_ylabel("runs")
    axis.set_title("Trip errors, every corner and mismatch sample, test channel extracted")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"datasheet_plots: wrote {png_path}", file=sys.stderr)


def main(run_folder, plot_folder="doc/plots"):
    spec_folder = Path(run_folder) / "spec"
    if not spec_folder.is_dir():
        sys.exit(f"datasheet_plots: {spec_folder} is not a signoff run's spec folder")
    plot_corners(spec_folder, Path(plot_folder) / "pulse_corners.png")
    plot_trip(spec_folder, Path(plot_folder) / "trip_errors.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER")
    main(sys.argv[1])
