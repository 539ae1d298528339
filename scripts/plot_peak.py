#!/usr/bin/env python3
"""Plot the doubled peak against VDD and load, model and transistors."""
import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.pulser import Load, Parameters, reference  # noqa: E402

FOLDER = re.compile(r"^tt_cstatic_(\d+(?:\.\d+)?)p_vdd_(\d+(?:\.\d+)?)$")
FIGURE = re.compile(r"^peak_ratio = (\S+)\s*$")


def transistor_points(pulse_folder):
    points = {}
    for folder in sorted(Path(pulse_folder).glob("spec/pulse/tt_cstatic_*")):
        match = FOLDER.match(folder.name)
        log = folder / "post.log"
        if not match or not log.exists():
            continue
        for line in log.read_text().splitlines():
            found = FIGURE.match(line.strip())
            if found:
                points[(float(match.group(1)), float(match.group(2)))] = float(found.group(1))
    if not points:
        sys.exit(f"plot_peak: no pulse runs under {pulse_folder}")
    loads = sorted({load for load, _ in points})
    vdds = sorted({vdd for _, vdd in points})
    missing = [f"{load:g} pF at {vdd:g} V" for load in loads for vdd in vdds if (load, vdd) not in points]
    if missing:
        sys.exit(f"plot_peak: no peak for {', '.join(missing)}")
    print(f"plot_peak: {len(points)} transistor runs", file=sys.stderr)
    return points


def model_parameters(model_folder):
    found = {}
    for path in sorted(Path(model_folder).rglob("parameters.json")):
        record = json.loads(path.read_text())
        parameters = Parameters.from_dict(record["parameters"])
        found[round(parameters.vdd, 3)] = parameters
    if not found:
        sys.exit(f"plot_peak: no model parameters under {model_folder}")
    print(f"plot_peak: model parameters at {sorted(found)} V", file=sys.stderr)
    return found


def main(pulse_folder, model_folder, png_path):
    points = transistor_points(pulse_folder)
    parameters = model_parameters(model_folder)
    loads = sorted({load for load, _ in points})
    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    for number, load in enumerate(loads):
        color = f"C{number}"
        vdds = sorted(vdd for other, vdd in points if other == load)
        axis.plot(vdds, [points[(load, vdd)] for vdd in vdds], "o", color=color, label=f"{load:g} pF, transistors")

        # Run the model at each VDD it has parameters for
        model_vdds = sorted(parameters)
        peaks = []
        for vdd in model_vdds:
            result, _ = reference(parameters[vdd], vdd, load=Load(c_static=load * 1e-12))
            peaks.append(result["peak"])
            print(f"plot_peak: {load:g} pF at {vdd} V: model {peaks[-1]:.4f}, "
                  f"transistors {points.get((load, vdd), float('nan')):.4f}", file=sys.stderr)
        axis.plot(model_vdds, peaks, "-", color=color, label=f"{load:g} pF, model")
    axis.axhline(1.8, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("doubled peak / VDD")
    axis.set_title("Doubled peak at tt: transistors (every block but nov extracted) and model")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_peak: wrote {png_path}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_peak.py PULSE_RUN_FOLDER MODEL_RUN_FOLDER PNG")
    main(*sys.argv[1:])
