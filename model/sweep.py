"""Screen escapes and overkill over T1, T2 and VDD"""

import argparse
import dataclasses
import json
import multiprocessing
import re
import sys
import time
from pathlib import Path

import numpy as np

from .pulser import NS, Edge, ModelError, Parameters, Switch, levels
from .screen import K_NOMINAL, SETTINGS, Comparator, ScreenError, outcome, trip

VDDS = (4.0, 4.5, 5.0)
T1S = (10, 15, 20, 25, 30, 40, 60, 100)
# T2 runs up to the sequencer's largest setting, 255 TCK periods
T2S = (10, 15, 20, 25, 30, 40, 60, 100, 250, 500, 1000, 1500, 2000, 2550)
LONGEST_T2 = 2550
TCK_NS = 10
DROOP_T1 = 30
# Process points: z = 0 is tt, z = +3 the slow corner and z = -3 the fast one
SLOW, TYPICAL, FAST = "ss_hot", "tt", "ff_hot"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PROCESS_POINTS = (-3.0, -1.5, 0.0, 1.5, 3.0)
FINE = np.linspace(-3, 3, 121)
LEVELS = ("supply", "peak", "doubled", "ground", "ground_strobe")


class SweepError(Exception):
    pass


def say(text):
    print(f"sweep: {text}", file=sys.stderr, flush=True)


# Inputs from the runs

def read_parameters(folder):
    """Parameter sets by (corner, VDD) from the model_blocks runs."""
    found = {}
    for path in sorted(Path(folder).rglob("parameters.json")):
        try:
            record = json.loads(path.read_text())
            parameters = Parameters.from_dict(record["parameters"])
        except (json.JSONDecodeError, KeyError, ModelError) as problem:
            raise SweepError(f"{path} is garbled: {problem}") from None
        key = (record.get("corner", ""), round(parameters.vdd, 3))
        if key in found:
            raise SweepError(f"{path} repeats corner {key[0]} at {key[1]} V")
        found[key] = parameters
    missing = [f"{corner} at {vdd} V" for corner in CORNERS for vdd in VDDS if (corner, vdd) not in found]
    if missing:
        raise SweepError(f"no parameters for {', '.join(missing)} under {folder}")
    say(f"read {len(found)} parameter sets from {folder}")
    return found


def read_comparator(folder):
    """Offset mean and sigma at each common mode, from the comparator bench's mismatch samples."""
    samples = {}
    logs = sorted(Path(folder).rglob("run.log"))
    for path in logs:
        text = path.read_text(errors="replace")
        found = {mode: float(value) for mode, value in re.findall(r"(?m)^vos_mv_cm(\d+p\d+) = (\S+)$", text)}
        if len(found) != 2:
            raise SweepError(f"{path} lacks the offset at both common modes")
        for mode, value in found.items():
            samples.setdefault(mode, []).append(value)
    if len(logs) < 10:
        raise SweepError(f"{len(logs)} comparator samples under {folder}; at least 10 are needed")
    modes = sorted(samples, key=lambda mode: float(mode.replace("p", ".")))
    values = [np.array(samples[mode]) * 1e-3 for mode in modes]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise SweepError("a comparator offset is not finite")
    say(f"read {len(logs)} comparator samples from {folder}")
    return (tuple(float(mode.replace("p", ".")) for mode in modes), tuple(float(value.mean()) for value in values),
            tuple(float(value.std(ddof=1)) for value in values), len(logs))


# Process spread

def blend(first, second, share):
    """Parameters a share of the way from first to second, tables and edges too."""

    def mix(a, b):
        return a + share * (b - a)

    fields = {}
    for field in dataclasses.fields(Parameters):
        a, b = getattr(first, field.name), getattr(second, field.name)
        if isinstance(a, Switch):
            if a.drain.shape != b.drain.shape or not np.allclose(a.drain, b.drain) or not np.allclose(a.gate, b.gate):
                raise SweepError(f"the {field.name} tables of two corners lie on different grids")
            fields[field.name] = Switch(a.drain, a.gate, mix(a.current, b.current))
        elif field.name == "edges":
            fields[field.name] = {name: Edge(mix(a[name].delay, b[name].delay), mix(a[name].width, b[name].width)) for name in a}
        else:
            fields[field.name] = mix(a, b)
    return Parameters(**fields)


def at_process(found, vdd, z):
    typical = found[(TYPICAL, vdd)]
    if z == 0:
        return typical
    return blend(typical, found[(SLOW if z > 0 else FAST, vdd)], abs(z) / 3)


def solve(task):
    vdd, z, t1, t2, fields = task
    found = levels(Parameters.from_dict(fields), vdd, t1 * NS, t2 * NS)
    return (vdd, z, t1, t2), {name: found[name] for name in LEVELS}


def run(found, comparator_figures, workers):
    modes, means, sigmas, _ = comparator_figures
    tasks = [(vdd, z, t1, t2, at_process(found, vdd, z).as_dict()) for vdd in VDDS for z in PROCESS_POINTS for t1 in T1S for t2 in T2S]
    say(f"running the model at {len(tasks)} points on {workers} processes")
    begin, results = time.monotonic(), {}
    with multiprocessing.Pool(workers) as pool:
        for number, (key, value) in enumerate(pool.imap_unordered(solve, tasks, chunksize=4), 1):
            results[key] = value
            if number % 120 == 0 or number == len(tasks):
                say(f"{number} of {len(tasks)} points after {time.monotonic() - begin:.0f} s")

    weights = np.exp(-FINE ** 2 / 2)
    weights /= weights.sum()
    table = {}
    for vdd in VDDS:
        for t1 in T1S:
            for t2 in T2S:
                spread = []
                for z in FINE:
                    level = {name: float(np.interp(z, PROCESS_POINTS, [results[(vdd, point, t1, t2)][name] for point in PROCESS_POINTS]))
                             for name in LEVELS}
                    parameters = at_process(found, vdd, float(np.clip(z, -3, 3)))
                    comparator = Comparator(modes, means, sigmas, parameters.noise)
                    trips = {name: trip(vdd, setting, parameters.divider_k, parameters.tap_injection, parameters.refs_injection, comparator)
                             for name, (setting, _, _) in SETTINGS.items()}
                    spread.append((level, trips))
                table[(vdd, t1, t2)] = outcome(spread, weights) | {"typical": results[(vdd, 0.0, t1, t2)]}
    return table


# Droop in a long doubled phase

def doubled_at(task):
    corner, vdd, t2, fields = task
    found = levels(Parameters.from_dict(fields), vdd, DROOP_T1 * NS, t2 * NS)
    return (corner, vdd, t2), found["doubled"]


def droop(found, comparator_figures, workers):
    """Per corner and supply: the droop, the level at the longest T2, and the longest T2 that the doubled screen passes.

    The part is the corner's own, without process spread, and the doubled
    screen's trip point is its mean at that corner. T2 moves in TCK periods.
    """
    modes, means, sigmas, _ = comparator_figures
    setting = SETTINGS["doubled"][0]
    points = {}
    for corner in CORNERS:
        for vdd in VDDS:
            parameters = found[(corner, vdd)]
            centre, _ = trip(vdd, setting, parameters.divider_k, parameters.tap_injection, parameters.refs_injection,
                             Comparator(modes, means, sigmas, parameters.noise))
            points[(corner, vdd)] = {"trip": centre}
    tasks = [(corner, vdd, t2, found[(corner, vdd)].as_dict()) for corner in CORNERS for vdd in VDDS for t2 in (30, 1030, LONGEST_T2)]
    say(f"running the droop at {len(tasks)} points on {workers} processes")
    with multiprocessing.Pool(workers) as pool:
        for (corner, vdd, t2), level in pool.imap_unordered(doubled_at, tasks):
            points[(corner, vdd)][t2] = level

    # Bisect the longest passing T2 in whole TCK periods
    for key, point in points.items():
        corner, vdd = key
        if point[LONGEST_T2] >= point["trip"]:
            point["longest"] = LONGEST_T2
        elif point[30] < point["trip"]:
            point["longest"] = 0
        else:
            low, high = 3, LONGEST_T2 // TCK_NS
            while high - low > 1:
                middle = (low + high) // 2
                _, level = doubled_at((corner, vdd, middle * TCK_NS, found[key].as_dict()))
                if level >= point["trip"]:
                    low = middle
                else:
                    high = middle
            point["longest"] = low * TCK_NS
        point["rate"] = (point[30] - point[1030]) * vdd
        say(f"{corner} at {vdd:g} V: droop {point['rate']:.3f} V/us, longest T2 {point['longest']} ns")
    return points


# Results

def ppm(value):
    return f"{value * 1e6:.0f}" if value * 1e6 >= 0.5 else "0"


def cell(result):
    if result["bad"] > 1 - 1e-9:
        return "all bad"
    return f"{100 * result['bad']:.1f} % / {ppm(result['escapes'])} / {ppm(result['overkill'])}"


def write_table(path, table, found, comparator_figures, droops, command):
    modes, means, sigmas, count = comparator_figures
    lines = [
        "# Screen escapes and overkill",
        "",
        f"This page is generated by `{command}` (`model/sweep.py`) from the Python model. Nothing on it comes",
        "from a whole-circuit transistor run: the model takes its parameters from block benches on the",
        "drawn cells extracted (boot, fls, ostack, tdiv, cmp) and the schematic of the drive path, run by the",
        "model_blocks bench at tt, ss_cold, ss_hot and ff_hot with VDD forced to 4.0, 4.5 and 5.0 V, and the comparator's offset from",
        f"the comparator bench's {count} mismatch samples at tt.",
        "",
        "## Definitions",
        "",
        "A part is bad at an operating point (VDD, T1, T2) when its own pulse there misses a row of the",
        "specification: the level at the end of T1 under 0.95 VDD, the doubled peak under 1.80 VDD, or the",
        "level 30 ns into the ground phase over 0.10 VDD. Phase ends are the pin edges, as the pulse bench",
        "takes them, and the ground phase is held past its strobe. The screen strobes the level at the end of T1",
        "against 0.95 VDD, the level at the end of T2 against 1.75 VDD, and the level 40 ns into ground against",
        f"0.10 VDD, with VREF = {K_NOMINAL} x setting x VDD, and passes a part that clears all three. An escape is a",
        "bad part that passes, and overkill is a good part that fails. Both are given in ppm of all parts.",
        "",
        "Parts spread in process along one normal variable z. At z = 0 the model takes the tt parameters,",
        f"and it moves linearly to the {SLOW} parameters at z = +3 and to the {FAST} parameters at z = -3,",
        "tables and gate edges included, and the population is cut off at 3 sigma. Each strobe's",
        "trip point is the divider's (its ratio and reset injection from the model's block bench) with the",
        "comparator's offset, whose mean and sigma are interpolated between the two measured common modes,",
        "and the comparator's noise (an estimate from `.noise` in the model's block bench, not a transient",
        "noise run) added in quadrature. Trip points of the three strobes are taken as independent.",
        "",
        "| Comparator input offset | " + " | ".join(f"{mode:g} V" for mode in modes) + " |",
        "|---|" + "---|" * len(modes),
        "| mean (mV) | " + " | ".join(f"{mean * 1e3:.3f}" for mean in means) + " |",
        "| sigma (mV) | " + " | ".join(f"{sigma * 1e3:.3f}" for sigma in sigmas) + " |",
        "",
        "| Model parameter at tt | " + " | ".join(f"{vdd:g} V" for vdd in VDDS) + " |",
        "|---|" + "---|" * len(VDDS),
        "| divider ratio k | " + " | ".join(f"{found[(TYPICAL, vdd)].divider_k:.5f}" for vdd in VDDS) + " |",
        "| TAP minus REFS injection (mV) | " + " | ".join(f"{(found[(TYPICAL, vdd)].tap_injection - found[(TYPICAL, vdd)].refs_injection) * 1e3:.3f}" for vdd in VDDS) + " |",
        "| comparator noise, .noise estimate (uV rms) | " + " | ".join(f"{found[(TYPICAL, vdd)].noise * 1e6:.0f}" for vdd in VDDS) + " |",
        "",
        f"The trip points that follow at tt, output-referred, are below. The tester's k_nom ({K_NOMINAL}) is",
        "the ratio that the extracted trip run gives at tt, so each trip point lies near its setting.",
        "",
        "| Trip point at tt, mean and sigma (x VDD) | " + " | ".join(f"{vdd:g} V" for vdd in VDDS) + " |",
        "|---|" + "---|" * len(VDDS),
    ]
    for name, (setting, _, _) in SETTINGS.items():
        cells = []
        for vdd in VDDS:
            typical = found[(TYPICAL, vdd)]
            centre, sigma = trip(vdd, setting, typical.divider_k, typical.tap_injection, typical.refs_injection,
                                 Comparator(modes, means, sigmas, typical.noise))
            cells.append(f"{centre:.4f} +- {sigma:.4f}")
        lines.append(f"| {name}, set at {setting:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Results",
        "",
        "Each cell gives the bad fraction, then escapes and overkill in ppm, for the programmed T1 (rows)",
        "and T2 (columns) in ns. \"all bad\" marks a point where every part misses a row, which the screen",
        "then rejects whole. The reference shape is T1 = T2 = 30 ns.",
    ]
    for vdd in VDDS:
        lines += ["", f"### VDD {vdd:g} V", "", "| T1 \\ T2 | " + " | ".join(str(t2) for t2 in T2S) + " |", "|---|" + "---|" * len(T2S)]
        for t1 in T1S:
            lines.append(f"| {t1} | " + " | ".join(cell(table[(vdd, t1, t2)]) for t2 in T2S) + " |")
    lines += [
        "",
        "## Droop in a long doubled phase",
        "",
        "NW's and GPB's resistors lead from OUT's side back to VDD through the doubled phase, so the level",
        "droops towards VDD while it is held. The model carries this as a conductance and a rest, both from",
        f"its load bench at each corner. The table gives, for T1 = {DROOP_T1} ns and each corner's own part (no process",
        "spread), the droop over the first microsecond after 30 ns, the level at the end of the sequencer's",
        f"longest T2 ({LONGEST_T2} ns), the doubled screen's mean trip point, and the longest T2 in whole TCK periods",
        "at which the level at the strobe still lies above that trip point. A longer T2 fails a good part.",
        "",
        "| Corner | VDD (V) | Droop (V/us) | Level at T2 = 30 ns (x VDD) | Level at T2 = 2550 ns (x VDD) | Trip point (x VDD) | Longest passing T2 (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for vdd in VDDS:
            point = droops[(corner, vdd)]
            longest = f"{point['longest']}" + (" (whole range)" if point["longest"] >= LONGEST_T2 else "")
            lines.append(f"| {corner} | {vdd:g} | {point['rate']:.3f} | {point[30]:.4f} | {point[LONGEST_T2]:.4f} | "
                         f"{point['trip']:.4f} | {longest} |")
    shortest = min(droops.items(), key=lambda item: item[1]["longest"])
    lines += ["", f"The shortest of these is {shortest[1]['longest']} ns ({shortest[0][0]}, {shortest[0][1]:g} V): keep T2 at or "
              "under it in test mode."]
    worst_escape = max(table.items(), key=lambda item: item[1]["escapes"])
    worst_overkill = max(table.items(), key=lambda item: item[1]["overkill"])
    lines += [
        "",
        "## Worst points",
        "",
        "| Figure | Value (ppm) | VDD (V) | T1 (ns) | T2 (ns) | Typical part: end of T1, peak, end of T2 (x VDD) |",
        "|---|---|---|---|---|---|",
    ]
    for name, (key, result) in (("escapes", worst_escape), ("overkill", worst_overkill)):
        typical = result["typical"]
        lines.append(f"| {name} | {ppm(result[name])} | {key[0]:g} | {key[1]} | {key[2]} | "
                     f"{typical['supply']:.4f}, {typical['peak']:.4f}, {typical['doubled']:.4f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")


def write_plot(path, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(VDDS), 3, figsize=(9, 2.6 * len(VDDS)), constrained_layout=True)
    for row, vdd in enumerate(VDDS):
        for column, (name, scale, unit) in enumerate((("bad", 100, "%"), ("escapes", 1e6, "ppm"), ("overkill", 1e6, "ppm"))):
            grid = np.array([[table[(vdd, t1, t2)][name] * scale for t2 in T2S] for t1 in T1S])
            axis = axes[row, column]
            image = axis.imshow(np.log10(grid + (0.01 if unit == "%" else 1)), origin="lower", cmap="viridis", aspect="auto")
            axis.set_xticks(range(len(T2S)), [str(t2) for t2 in T2S], fontsize=7)
            axis.set_yticks(range(len(T1S)), [str(t1) for t1 in T1S], fontsize=7)
            axis.set_title(f"{name} ({unit}), VDD {vdd:g} V", fontsize=8)
            axis.set_xlabel("T2 (ns)", fontsize=7)
            axis.set_ylabel("T1 (ns)", fontsize=7)
            for i in range(len(T1S)):
                for j in range(len(T2S)):
                    axis.text(j, i, f"{grid[i, j]:.2g}", ha="center", va="center", fontsize=5, color="white")
            bar = figure.colorbar(image, ax=axis, shrink=0.8)
            bar.set_label(f"log10({unit})", fontsize=6)
            bar.ax.tick_params(labelsize=6)
    figure.suptitle("Screen outcome predicted by the model (make sweep)", fontsize=9)
    figure.savefig(path, dpi=110)
    say(f"wrote {path}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Sweep T1, T2 and VDD with the model and predict the screen's escapes and overkill.")
    parser.add_argument("--parameters", required=True, help="folder holding the model_blocks runs")
    parser.add_argument("--comparator", required=True, help="folder holding the cmp_tb mismatch runs")
    parser.add_argument("--table", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--command", default="make sweep")
    options = parser.parse_args(arguments)
    try:
        found = read_parameters(options.parameters)
        comparator_figures = read_comparator(options.comparator)
        table = run(found, comparator_figures, options.workers)
        droops = droop(found, comparator_figures, options.workers)
        write_table(options.table, table, found, comparator_figures, droops, options.command)
        write_plot(options.plot, table)
    except (SweepError, ScreenError, ModelError, OSError) as problem:
        say(f"stopped: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
