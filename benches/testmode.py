#!/usr/bin/env python3
"""Test-mode frames read back from TDO."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import Failure, edges, need, read_data, run_post, value_at  # noqa: E402

COLUMNS = ("te", "tck", "tdo", "cmp_clk", "div_rst", "out", "vdd", "vdd_lv")
SCREENS = ("supply", "doubled", "ground")
FRAMES = 2
# A pin reads as a level only within a fifth of VDD_LV of its rail
LOW = 0.2
HIGH = 0.8
LEAST_LV = 1.0


def say(text):
    print(f"testmode: {text}", file=sys.stderr, flush=True)


def level(value, supply, what):
    if value >= HIGH * supply:
        return 1
    if value <= LOW * supply:
        return 0
    raise Failure(f"{what} is {value:.3g} V, neither low nor high")


def read_frame(columns, start, stop, number):
    """Strobe levels and TDO flags of the frame whose TE rises at start."""
    time = columns["time"]
    supply = value_at(time, columns["vdd_lv"], start)
    if supply < LEAST_LV:
        raise Failure(f"VDD_LV is {supply:.3g} V when frame {number} starts")
    half = supply / 2

    # find the strobes
    strobes, _ = edges(time, columns["cmp_clk"], half)
    strobes = strobes[(strobes > start) & (strobes < stop)]
    if len(strobes) != len(SCREENS):
        raise Failure(f"frame {number} has {len(strobes)} CMP_CLK strobes, not {len(SCREENS)}")
    ratios = [value_at(time, columns["out"], when) / value_at(time, columns["vdd"], when) for when in strobes]

    # read TDO on rising TCK after the last strobe
    clocks, _ = edges(time, columns["tck"], half)
    clocks = clocks[(clocks > strobes[-1]) & (clocks < stop)]
    bits = [level(value_at(time, columns["tdo"], when), supply, f"TDO at {when / 1e-9:.1f} ns")
            for when in clocks]
    if 1 not in bits:
        raise Failure(f"frame {number} has no start bit on TDO in {len(bits)} clocks")
    first = bits.index(1)
    flags = bits[first + 1:first + 1 + len(SCREENS)]
    if len(flags) < len(SCREENS):
        raise Failure(f"frame {number} ends {len(flags)} clocks after its start bit")
    say(f"frame {number}: strobes at {', '.join(f'{when / 1e-9:.1f}' for when in strobes)} ns, "
        f"start bit at {clocks[first] / 1e-9:.1f} ns, flags {' '.join(map(str, flags))}")
    return ratios, flags


def reset_level(columns, start):
    """Largest OUT over VDD while DIV_RST is high after start."""
    time = columns["time"]
    half = value_at(time, columns["vdd_lv"], start) / 2
    held = (time > start) & (columns["div_rst"] > half)
    if not held.any():
        raise Failure("DIV_RST is never high")
    return float(np.max(columns["out"][held] / columns["vdd"][held]))


def measure(folder):
    path = Path(folder) / "testmode.dat"
    columns = read_data(path)
    need(columns, COLUMNS, path)
    time = columns["time"]

    # split the frames at TE
    half = float(np.max(columns["vdd_lv"])) / 2
    starts, _ = edges(time, columns["te"], half)
    if len(starts) != FRAMES:
        raise Failure(f"TE rises {len(starts)} times, not {FRAMES}")
    stops = list(starts[1:]) + [float(time[-1])]
    frames = [read_frame(columns, start, stop, number + 1)
              for number, (start, stop) in enumerate(zip(starts, stops))]

    # first frame: references set before CMP_AZ
    (ratios, flags), (_, late) = frames
    figures = {"passes": int(sum(flags))}
    for screen, flag in zip(SCREENS, flags):
        figures[f"{screen}_flag"] = flag
    for screen, ratio in zip(SCREENS, ratios):
        figures[f"strobe_{screen}_ratio"] = ratio

    # second frame: references set in the pacing wait, doubled one outside
    for screen, flag in zip(SCREENS, late):
        figures[f"late_{screen}_flag"] = flag
    figures["late_passes"] = late[0] + late[2]
    figures["bad_vref_caught"] = int(late[1] == 0)
    figures["reset_out_ratio"] = reset_level(columns, float(starts[0]))
    return figures


def main(arguments):
    return run_post("testmode.py", arguments, (), measure, say)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
