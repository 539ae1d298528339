#!/usr/bin/env python3
"""Pulse levels, edges and device stress."""

import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

from netlist import NetlistError, flatten, read_netlist

NS = 1e-9
PC = 1e-12
MA = 1e-3
PULSE_COLUMNS = ("i1", "i2", "i3", "vdd", "vdd_lv", "out", "cb", "gpb", "gpbb", "idd", "idd_lv")
# Every isolated p-well (an NMOS body off ground) sits in the deep n-well at CT
DEEP_WELL = "out"
SUPPLY_LEVEL = 0.95
DOUBLED_LEVEL = 1.75
GROUND_LEVEL = 0.10
SUPPLY_EDGE = 0.5
DOUBLED_EDGE = 1.5
GROUND_DELAY = 30 * NS
PEAK_TAIL = 10 * NS
PERIOD_LEAD = 100 * NS
RAIL_TOLERANCE = 0.5
# Keep the input threshold above noise while VDD_LV ramps up from zero
LEAST_THRESHOLD = 0.4


class Failure(Exception):
    pass


def say(text):
    print(f"measure: {text}", file=sys.stderr, flush=True)


def show(name, value):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


# Data files

def vector_name(word):
    word = word.lower()
    match = re.fullmatch(r"v\((.+)\)", word)
    return match[1] if match else word


def read_data(path):
    """The columns of a wrdata file by name, the first of each name."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path} is missing")
    with open(path, errors="replace") as stream:
        header, skipped = "", 0
        for header in stream:
            skipped += 1
            if header.strip():
                break
    names = [vector_name(word) for word in header.split()]
    if not names:
        raise Failure(f"{path} is empty")
    if re.fullmatch(r"[-+.\d].*", names[0]):
        raise Failure(f"{path} has no header line of names (set wr_vecnames)")
    if names[0] != "time":
        raise Failure(f"{path} begins with column {names[0]}, not time")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=skipped, ndmin=2, comments=None, dtype=float)
    except ValueError as problem:
        raise Failure(f"{path} is garbled: {problem}") from None
    if table.shape[0] < 2:
        raise Failure(f"{path} has {table.shape[0]} rows of data")
    if table.shape[1] != len(names):
        raise Failure(f"{path} has {table.shape[1]} columns of data under {len(names)} names")
    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise Failure(f"{path} holds {table[row, column]} at data row {row + 1}, column {names[column]}")
    steps = np.diff(table[:, 0])
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise Failure(f"{path}: time does not increase at data row {row + 1} ({table[row, 0]:.6g} s)")

    # Keep the last of equal times, which the printed digits can merge
    repeated = np.flatnonzero(steps == 0)
    if len(repeated):
        say(f"{path}: {len(repeated)} rows repeat the time of the next row and are left out")
        table = np.delete(table, repeated, axis=0)
        if table.shape[0] < 2:
            raise Failure(f"{path} has {table.shape[0]} distinct times")

    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    say(f"read {table.shape[0]} rows of {len(columns)} vectors from {path}")
    return columns


def need(columns, names, path):
    missing = [name for name in names if name not in columns]
    if missing:
        raise Failure(f"{path} lacks the column{'s' * (len(missing) > 1)} {', '.join(missing)}")


# Waveform helpers

def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def span(time, wave, start, stop):
    """The samples in [start, stop] with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return times, values


def integral(time, wave, start, stop):
    times, values = span(time, wave, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def crossing(times, values, index, level):
    """The time at which the segment ending at sample index meets level."""
    before, after = values[index - 1], values[index]
    if after == before:
        return float(times[index])
    return float(times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before))


def first_reach(time, wave, level, start, stop, above):
    """The first time in [start, stop] at which wave is at or above (or below) level."""
    times, values = span(time, wave, start, stop)
    reached = values >= level if above else values <= level
    if not reached.any():
        return None
    index = int(np.argmax(reached))
    return float(times[0]) if index == 0 else crossing(times, values, index, level)


def last_leave(time, wave, level, start, stop):
    """The last time in [start, stop] at which wave falls through level."""
    times, values = span(time, wave, start, stop)
    above = np.flatnonzero(values >= level)
    if not len(above) or above[-1] == len(values) - 1:
        return None
    return crossing(times, values, above[-1] + 1, level)


def edges(time, wave, threshold):
    """Rising and falling crossing times of wave against threshold."""
    margin = wave - threshold
    high = margin > 0
    turns = np.flatnonzero(high[1:] != high[:-1]) + 1
    times = np.array([crossing(time, margin, index, 0.0) for index in turns])
    rising = high[turns]
    return times[rising], times[~rising]


def next_after(times, when):
    later = times[times > when]
    return float(later[0]) if len(later) else None


# Pulse bench

def find_pulses(columns):
    time = columns["time"]
    threshold = np.maximum(columns["vdd_lv"] / 2, LEAST_THRESHOLD)
    starts, ends = edges(time, columns["i1"], threshold)
    doubled = edges(time, columns["i2"], threshold)[0]
    grounded = edges(time, columns["i3"], threshold)[0]
    if not len(starts):
        raise Failure("no pulse: i1 never rises above vdd_lv/2")

    pulses = []
    for number, start in enumerate(starts, 1):
        following = starts[number] if number < len(starts) else np.inf
        lift = next_after(doubled, start)
        ground = next_after(grounded, lift) if lift is not None else None
        if lift is None or ground is None or ground >= following:
            raise Failure(f"no pulse at {start / NS:.1f} ns: i1 rises but i2 and then i3 do not follow before i1 rises again")
        if ground + GROUND_DELAY > time[-1]:
            raise Failure(f"pulse {number}: the data ends before 30 ns into the ground phase")
        release = next_after(ends, start)
        pulses.append({"start": float(start), "supply_end": min(lift, release) if release is not None else lift,
                       "lift": float(lift), "doubled_end": ground, "next": float(following)})
    return pulses


def energy_windows(pulses, time):
    starts = [pulse["start"] - PERIOD_LEAD for pulse in pulses]
    windows = []
    for number, begin in enumerate(starts):
        if number + 1 < len(starts):
            end = starts[number + 1]
        elif number > 0:
            end = min(begin + begin - starts[number - 1], time[-1])
        else:
            end = time[-1]
        if begin < time[0]:
            say(f"pulse {number + 1}: energy taken from the start of the data, {(time[0] - begin) / NS:.1f} ns short")
            begin = time[0]
        windows.append((begin, end))
    return windows


def crossing_after(time, wave, level, start, stop, above):
    """The first time after start at which wave passes level, if it starts on the other side."""
    if (value_at(time, wave, start) >= level) == above:
        return None
    return first_reach(time, wave, level, start, stop, above)


def output_edges(time, out, pulse, supply):
    """The three delays from the pins and the two output phase widths, in ns."""
    stop = min(pulse["next"], time[-1])
    rise = crossing_after(time, out, SUPPLY_EDGE * supply, pulse["start"], stop, True)
    lift = crossing_after(time, out, DOUBLED_EDGE * supply, pulse["lift"], stop, True)
    drop = crossing_after(time, out, DOUBLED_EDGE * supply, pulse["doubled_end"], stop, False)
    edges = {"delay_supply": None, "delay_doubled": None, "delay_ground": None, "supply_width": None, "doubled_width": None}
    if rise is not None:
        edges["delay_supply"] = (rise - pulse["start"]) / NS
    if lift is not None:
        edges["delay_doubled"] = (lift - pulse["lift"]) / NS
    if drop is not None:
        edges["delay_ground"] = (drop - pulse["doubled_end"]) / NS
    if rise is not None and lift is not None:
        edges["supply_width"] = (lift - rise) / NS
    if lift is not None and drop is not None:
        edges["doubled_width"] = (drop - lift) / NS
    edges["supply_target"] = (pulse["lift"] - pulse["start"]) / NS
    edges["doubled_target"] = (pulse["doubled_end"] - pulse["lift"]) / NS
    return edges


def text(value, unit="ns"):
    return "none" if value is None else f"{value:.3f} {unit}"


def measure_pulse(folder):
    path = folder / "pulse.dat"
    columns = read_data(path)
    need(columns, PULSE_COLUMNS, path)
    time, out = columns["time"], columns["out"]
    pulses = find_pulses(columns)
    power = columns["vdd"] * columns["idd"] + columns["vdd_lv"] * columns["idd_lv"]
    say(f"found {len(pulses)} pulses")

    results = []
    for number, (pulse, window) in enumerate(zip(pulses, energy_windows(pulses, time)), 1):
        supply_end, doubled_end = pulse["supply_end"], pulse["doubled_end"]
        judged_end = doubled_end + GROUND_DELAY
        supply = integral(time, columns["vdd"], pulse["start"], judged_end) / (judged_end - pulse["start"])
        if supply <= 0:
            raise Failure(f"pulse {number}: vdd is not positive")

        # Take the three levels
        level = value_at(time, out, supply_end)
        times, values = span(time, out, supply_end, min(doubled_end + PEAK_TAIL, pulse["next"], time[-1]))
        peak, peak_time = float(values.max()), float(times[np.argmax(values)])
        ground = value_at(time, out, doubled_end + GROUND_DELAY)
        ok = level >= SUPPLY_LEVEL * supply and peak >= DOUBLED_LEVEL * supply and ground <= GROUND_LEVEL * supply

        # Time the doubling step
        rise = None
        if peak > level:
            low = first_reach(time, out, level + 0.1 * (peak - level), supply_end, time[-1], True)
            high = first_reach(time, out, level + 0.9 * (peak - level), supply_end, time[-1], True)
            if low is not None and high is not None:
                rise = (high - low) / NS

        # Time the fall from the peak
        fall = None
        stop = min(pulse["next"], time[-1])
        bottom = first_reach(time, out, 0.1 * peak, peak_time, stop, False) if peak > 0 else None
        if bottom is not None:
            top = last_leave(time, out, 0.9 * peak, peak_time, bottom)
            if top is not None:
                fall = (bottom - top) / NS

        # Check the floating latch
        gpb_supply = value_at(time, columns["gpb"] - columns["cb"], supply_end)
        gpb_doubled = value_at(time, columns["gpb"] - out, doubled_end)
        gpbb_doubled = value_at(time, columns["gpbb"] - columns["cb"], doubled_end)
        upsets = int(abs(gpb_supply) > RAIL_TOLERANCE) + int(abs(gpb_doubled) > RAIL_TOLERANCE)

        # Time the output against the pins
        timing = output_edges(time, out, pulse, supply)

        # Take the energy, and VDD's charge and peak current
        energy = integral(time, power, *window) / NS
        charge = integral(time, columns["idd"], *window) / PC
        drawn = span(time, columns["idd"], *window)[1]
        current = float(drawn.max()) / MA
        results.append({"ok": ok, "supply": supply, "level": level, "peak": peak, "ground": ground, "rise": rise,
                        "fall": fall, "upsets": upsets, "gpb": gpb_supply, "gpbb": gpbb_doubled, "energy": energy,
                        "charge": charge, "current": current} | timing)
        say(f"pulse {number} at {pulse['start'] / NS:.2f} ns: VDD {supply:.4g} V, T1 end {level:.4g} V, "
            f"peak {peak:.4g} V, ground {ground:.4g} V, rise {'none' if rise is None else f'{rise:.3f} ns'}, "
            f"fall {'none' if fall is None else f'{fall:.3f} ns'}, GPB-CB {gpb_supply:+.3f} V, GPB-OUT {gpb_doubled:+.3f} V, "
            f"GPBB-CB {gpbb_doubled:+.3f} V, energy {energy:.4g} nJ over {(window[1] - window[0]) / NS:.1f} ns, "
            f"VDD charge {charge:.4g} pC, peak {current:.4g} mA")
        say(f"pulse {number} delays: supply {text(timing['delay_supply'])}, doubled {text(timing['delay_doubled'])}, "
            f"ground {text(timing['delay_ground'])}; widths: supply {text(timing['supply_width'])} "
            f"of {timing['supply_target']:.3f} ns, doubled {text(timing['doubled_width'])} of {timing['doubled_target']:.3f} ns")

    figures = {
        "function_ok": int(all(result["ok"] for result in results)),
        "first_ok": int(results[0]["ok"]),
        "peak_ratio": min(result["peak"] / result["supply"] for result in results),
    }
    for name, key, what in (("rise_ns", "rise", "doubling step"), ("fall_ns", "fall", "fall")):
        missed = [number for number, result in enumerate(results, 1) if result[key] is None]
        if missed:
            say(f"{name} left out: the {what} crossings were not found in pulse {', '.join(map(str, missed))}")
        else:
            figures[name] = max(result[key] for result in results)
    figures |= {
        "hs_upsets": sum(result["upsets"] for result in results),
        "energy_nj": max(result["energy"] for result in results),
        "vdd_charge_pc": max(result["charge"] for result in results),
        "vdd_peak_ma": max(result["current"] for result in results),
        "supply_ratio": min(result["level"] / result["supply"] for result in results),
        "ground_ratio": max(result["ground"] / result["supply"] for result in results),
        "gpb_t1_v": max(abs(result["gpb"]) for result in results),
        "gpbb_t2_v": max(abs(result["gpbb"]) for result in results),
        "pulses": len(results),
    }

    # Report the slowest delay and the width farthest from its target
    for name, key in (("delay_supply_ns", "delay_supply"), ("delay_doubled_ns", "delay_doubled"), ("delay_ground_ns", "delay_ground")):
        missed = [number for number, result in enumerate(results, 1) if result[key] is None]
        if missed:
            say(f"{name} left out: the output crossing was not found in pulse {', '.join(map(str, missed))}")
        else:
            figures[name] = max(result[key] for result in results)
    if all(result[key] is not None for result in results for key in ("delay_supply", "delay_doubled", "delay_ground")):
        figures["delay_spread_ns"] = max(max(result[key] for key in ("delay_supply", "delay_doubled", "delay_ground"))
                                         - min(result[key] for key in ("delay_supply", "delay_doubled", "delay_ground"))
                                         for result in results)
    for name, key in (("supply_width_ns", "supply_width"), ("doubled_width_ns", "doubled_width")):
        missed = [number for number, result in enumerate(results, 1) if result[key] is None]
        if missed:
            say(f"{name} left out: the output crossings were not found in pulse {', '.join(map(str, missed))}")
        else:
            target = key.replace("width", "target")
            figures[name] = max((result for result in results), key=lambda result: abs(result[key] - result[target]))[key]
    return figures, []


# Stress bench

def measure_stress(folder):
    path = folder / "stress.dat"
    columns = read_data(path)
    need(columns, ("cb", DEEP_WELL), path)
    time = columns["time"]
    deck = folder / "run.sp"
    for place in (deck, folder / "cells.spice"):
        if not place.is_file():
            raise Failure(f"{place} is missing")
    devices = flatten(*read_netlist(deck, folder))
    mos = [device for device in devices if device[0] != "cap_mim_m3"]
    mims = [device for device in devices if device[0] == "cap_mim_m3"]
    say(f"found {len(mos)} MOS and {len(mims)} MIM devices")
    if not mos:
        raise Failure("the netlist holds no MOS device")
    if not mims:
        raise Failure("the netlist holds no MIM device")
    if not any(device[0] == "pfet" for device in mos):
        raise Failure("the netlist holds no pfet")

    missing = sorted({node for _, _, nodes in devices for node in nodes if node != "0" and node not in columns})
    if missing:
        raise Failure(f"{path} lacks node{'s' * (len(missing) > 1)} {', '.join(missing[:10])}"
                      + (f" and {len(missing) - 10} more" if len(missing) > 10 else ""))
    zero = np.zeros_like(time)

    def volts(node):
        return zero if node == "0" else columns[node]

    worst = {}

    def judge(figure, values, device, what, nets):
        index = int(np.argmax(values))
        if figure not in worst or values[index] > worst[figure][0]:
            first, second = what.split("-")
            worst[figure] = (float(values[index]), device, f"{what}: {nets[first]} to {nets[second]}",
                             float(time[index]))

    # Scan every device
    for kind, name, nodes in mos:
        drain, gate, source, body = map(volts, nodes)
        nets = dict(zip("dgsb", nodes)) | {"0": "0", "dnw": DEEP_WELL}
        for what, value in (("g-d", gate - drain), ("g-s", gate - source), ("g-b", gate - body)):
            judge("vg_max_v", np.abs(value), name, what, nets)
        for what, value in (("d-s", drain - source), ("d-b", drain - body), ("s-b", source - body)):
            judge("vj_max_v", np.abs(value), name, what, nets)
        if nodes[3] != "0":
            judge("vj_max_v", np.abs(body), name, "b-0", nets)
        if kind == "pfet":
            judge("nw_forward_v", drain - body, name, "d-b", nets)
            judge("nw_forward_v", source - body, name, "s-b", nets)
        elif nodes[3] != "0":
            judge("nw_forward_v", body - drain, name, "b-d", nets)
            judge("nw_forward_v", body - source, name, "b-s", nets)
            if nodes[3] != DEEP_WELL:
                judge("nw_forward_v", body - columns[DEEP_WELL], name, "b-dnw", nets)
    for _, name, (top, bottom) in mims:
        judge("vmim_max_v", np.abs(volts(top) - volts(bottom)), name, "c0-c1", {"c0": top, "c1": bottom})
    judge("cb_under_v", -columns["cb"], "cb", "0-cb", {"0": "0", "cb": "cb"})

    order = ("vg_max_v", "vj_max_v", "vmim_max_v", "nw_forward_v", "cb_under_v")
    notes = [f"{figure} {worst[figure][0]:.4g} V at {worst[figure][1]} ({worst[figure][2]}), {worst[figure][3] / NS:.3f} ns"
             for figure in order]
    return {figure: worst[figure][0] for figure in order}, notes


def run_post(script, arguments, kinds, measure, say):
    """Take KIND [DIR], or [DIR] where there are no kinds, measure the folder and print its figures and notes."""
    given = 1 if kinds else 0
    if (kinds and (not arguments or arguments[0] not in kinds)) or len(arguments) > given + 1:
        say(f"usage: {script} {'|'.join(kinds) + ' ' if kinds else ''}[DIR]")
        return 2
    folder = arguments[given] if len(arguments) > given else os.environ.get("SIGNOFF_DIR")
    if not folder:
        say("error: no folder given and SIGNOFF_DIR is not set")
        return 2
    try:
        result = measure(Path(folder), *arguments[:given])
    except (Failure, NetlistError) as problem:
        say(f"error: {problem}")
        return 1
    figures, notes = result if isinstance(result, tuple) else (result, [])
    for name, value in figures.items():
        show(name, value)
    for note in notes:
        say(note)
    return 0


def main(arguments):
    def measure(folder, kind):
        return (measure_pulse if kind == "pulse" else measure_stress)(folder)
    return run_post("measure.py", arguments, ("pulse", "stress"), measure, say)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
