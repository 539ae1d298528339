#!/usr/bin/env python3
"""OUT's least value after each release to receive."""

import sys
from pathlib import Path

import numpy as np

from measure import Failure, read_data, run_post

NS = 1e-9
US = 1e-6
PC = 1e-12
CYCLES = {"pulse": 1, "burst": 4}
STEP = 10 * NS
PERIOD = 120 * NS
# A pin that rises this soon after I3 falls starts the next cycle, not a float
NEXT_CYCLE = 20 * NS
LEAST_FLOAT = 500 * NS
# OUT is taken as grounded, and the arm as ringing freely, below this level
GROUNDED = 0.2
# Fit the arm's decay only over holds of two periods or more
LEAST_FIT = 240 * NS


def say(text):
    print(f"release: {text}", file=sys.stderr, flush=True)


def edges(time, wave, threshold, rising):
    above = wave >= threshold
    turned = np.flatnonzero(above[1:] != above[:-1]) + 1
    found = []
    for index in turned:
        if above[index] != rising:
            continue
        before, after = wave[index - 1], wave[index]
        share = (threshold - before) / (after - before)
        found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return np.array(found)


def find_releases(columns):
    time = columns["time"]
    threshold = 0.5 * max(columns[pin].max() for pin in ("i1", "i2", "i3"))
    if threshold < 0.4:
        raise Failure(f"the phase pins never rise (highest {2 * threshold:.3g} V)")
    rises = {pin: edges(time, columns[pin], threshold, True) for pin in ("i1", "i2", "i3")}
    any_rise = np.sort(np.concatenate(list(rises.values())))
    falls = edges(time, columns["i3"], threshold, False)

    releases, previous = [], 0.0
    for fall in falls:
        # A pin that rises with I3's fall, as in a burst, is the next cycle
        later = any_rise[any_rise > fall - 1 * NS]
        stop = later[0] if len(later) else time[-1]
        if stop - fall < NEXT_CYCLE:
            continue

        # Count the cycles since the last release and time the last ground phase
        ours = rises["i1"][(rises["i1"] > previous) & (rises["i1"] < fall)]
        ground_start = rises["i3"][rises["i3"] < fall][-1]
        releases.append({"first": ours[0] if len(ours) else None, "cycles": len(ours),
                         "ground_start": ground_start, "start": fall, "stop": stop,
                         "ground_ns": (fall - ground_start) / NS})
        previous = fall
    return releases


def judge_steps(kind, widths):
    if len(widths) < 2:
        raise Failure(f"{kind}: {len(widths)} release{'s' * (len(widths) != 1)}, too few to step the phase")
    steps = np.diff(widths)
    if (steps > (STEP + 1 * NS) / NS).any() or (steps < 0).any():
        raise Failure(f"{kind}: ground widths {', '.join(f'{w:.1f}' for w in widths)} ns do not rise by {STEP / NS:.0f} ns steps")
    if widths[-1] - widths[0] < (PERIOD - STEP - 1 * NS) / NS:
        raise Failure(f"{kind}: ground widths span {widths[-1] - widths[0]:.1f} ns, short of one {PERIOD / NS:.0f} ns period")


def arm_decay(time, out, charge, case):
    """The arm's charge once OUT is grounded, and its ring-down time, fitted over the hold."""
    times, levels = time[time >= case["ground_start"]], out[time >= case["ground_start"]]
    grounded = times[np.argmax(levels <= GROUNDED)] if (levels <= GROUNDED).any() else None
    if grounded is None or grounded >= case["start"]:
        raise Failure(f"OUT is not grounded before the release at {case['start'] / NS:.1f} ns")
    if case["start"] - grounded < LEAST_FIT:
        return None
    inside = (time >= grounded) & (time <= case["start"])
    if np.count_nonzero(inside) < 10 or (charge[inside] <= 0).any():
        raise Failure(f"too few samples of the arm's charge in the hold before {case['start'] / NS:.1f} ns")
    slope, offset = np.polyfit(time[inside] - grounded, np.log(charge[inside]), 1)
    if slope >= 0:
        raise Failure(f"the arm's charge does not decay in the hold before {case['start'] / NS:.1f} ns")
    return np.exp(offset), -1 / slope, grounded - case["ground_start"]


def measure(folder, kind):
    path = folder / "release.dat"
    columns = read_data(path)
    missing = [name for name in ("i1", "i2", "i3", "out", "q_arm") if name not in columns]
    if missing:
        raise Failure(f"{path} lacks {', '.join(missing)}")
    time, out, charge = columns["time"], columns["out"], columns["q_arm"]

    releases = find_releases(columns)
    say(f"found {len(releases)} releases")
    others = sorted({release["cycles"] for release in releases} - {CYCLES[kind]})
    if others:
        raise Failure(f"releases after {', '.join(map(str, others))} cycles, where each {kind} case has {CYCLES[kind]}")
    judge_steps(kind, np.array([release["ground_ns"] for release in releases]))

    figures, worst, charges, ring_downs = {}, None, [], []
    for release in releases:
        if release["stop"] - release["start"] < LEAST_FLOAT:
            raise Failure(f"OUT floats only {(release['stop'] - release['start']) / NS:.0f} ns after the release at {release['start'] / NS:.1f} ns")

        # Take OUT's least value while it floats
        inside = (time >= release["start"]) & (time <= release["stop"])
        least = float(out[inside].min())
        figures[f"release_{kind}_{release['ground_ns']:.0f}ns_min_v"] = least
        if worst is None or least < worst[0]:
            worst = (least, release["ground_ns"])

        say(f"{kind}: ground {release['ground_ns']:.1f} ns, released at {release['start'] / NS:.1f} ns, OUT down to {least:.4f} V")

        # Fit the arm's decay over the hold
        left = float(np.interp(release["first"], time, charge))
        decay = arm_decay(time, out, charge, release)
        if decay is None:
            say(f"{kind}: hold too short to fit the arm's decay, {left / PC:.3f} pC left at the case's start")
            continue
        arm, ring_down, fall = decay
        charges.append(arm)
        ring_downs.append(ring_down)
        say(f"{kind}: arm {arm / PC:.3f} pC when OUT is grounded {fall / NS:.1f} ns into the phase, "
            f"ring-down {ring_down / US:.3f} us, {left / PC:.3f} pC left at the case's start")

    if len(charges) == len(releases):
        figures[f"{kind}_q_arm_pc"] = max(charges) / PC
        figures[f"{kind}_ring_down_us"] = float(np.mean(ring_downs)) / US
    figures[f"release_{kind}_worst_ground_ns"] = round(worst[1], 1)
    figures[f"release_{kind}_min_v"] = worst[0]
    say(f"{kind}: worst release {worst[0]:.4f} V after {worst[1]:.1f} ns of ground")
    return figures


def main(arguments):
    return run_post("release.py", arguments, tuple(CYCLES), measure, say)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
