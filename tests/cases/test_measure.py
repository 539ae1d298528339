"""Level, edge and stress measurement."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "measure.py"
NS = 1e-9
VDD = 4.2
VDD_LV = 1.8
PERIOD = 2500 * NS
FIRST = 300 * NS
T1 = 30 * NS
T2 = 30 * NS
GROUND = 60 * NS
EDGE = 0.5 * NS
SETTLE = 2 * NS
BASE_CURRENT = 20e-6
LV_CURRENT = 5e-6
RAMP = 0.2 * NS


def run(mode, folder, *, argument=True, environment=None):
    """Run the script and split its figures from its other lines."""
    command = [sys.executable, str(SCRIPT), mode] + ([str(folder)] if argument else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"} | (environment or {}))
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def write_wrdata(path, names, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def ramp(time, points):
    """A piecewise-linear wave through (time, value) points."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def exponential(time, start, begin, target, constant):
    return target + (begin - target) * np.exp(-(time - start) / constant)


def fine(start, stop, rng):
    """Uneven steps of 0.03 to 0.07 ns."""
    steps = rng.uniform(0.03, 0.07, int((stop - start) / (0.05 * NS)) + 10) * NS
    points = start + np.cumsum(steps)
    return points[points < stop]


# Pulse waveforms

def edge_delays(start_level, supply_level, plateau, target, rise_constant, peak, floor, fall_constant):
    """The three delays and two widths that the exponential edges give, in ns, where the edges cross."""
    supply = SETTLE * math.log((supply_level - start_level) / (supply_level - 0.5 * VDD)) / NS
    if target <= 1.5 * VDD:
        return {"delay_supply": supply}
    doubled = rise_constant * math.log((target - plateau) / (target - 1.5 * VDD)) / NS
    ground = fall_constant * math.log((peak - floor) / (1.5 * VDD - floor)) / NS
    return {"delay_supply": supply, "delay_doubled": doubled, "delay_ground": ground,
            "supply_width": T1 / NS + doubled - supply, "doubled_width": T2 / NS + ground - doubled}


def make_pulses(shapes, end=None, seed=1):
    """Waves of reference pulses and what each pulse should measure."""
    rng = np.random.default_rng(seed)
    starts = [FIRST + number * PERIOD for number in range(len(shapes))]
    end = end or starts[-1] + PERIOD + 200 * NS
    marks = [0.0, end]
    for start in starts:
        supply_end, doubled_end = start + T1, start + T1 + T2
        marks += [start, supply_end, doubled_end, doubled_end + 30 * NS, start - 100 * NS]
        marks += [start + RAMP, supply_end - RAMP, start - 60 * NS, start - 50 * NS, start - 40 * NS]
        marks += [when + side * EDGE / 2 for when in (start, supply_end, doubled_end, doubled_end + GROUND) for side in (-1, 1)]
    pieces = [np.arange(0, end, 5 * NS), np.array(marks)]
    pieces += [fine(start - 2 * NS, start + T1 + T2 + 45 * NS, rng) for start in starts]
    time = np.unique(np.round(np.concatenate(pieces), 14))
    time = time[time <= end]

    out = np.zeros_like(time)
    gpb, gpbb, cb = (np.zeros_like(time) for _ in range(3))
    i1, i2, i3 = (np.zeros_like(time) for _ in range(3))
    idd = np.full_like(time, BASE_CURRENT)
    expected, level = [], 0.0
    for start, shape in zip(starts, shapes):
        supply_end, doubled_end = start + T1, start + T1 + T2
        low, high = start - EDGE / 2, start + EDGE / 2

        # Drive the three inputs
        for pin, rise, fall in ((i1, start, supply_end), (i2, supply_end, doubled_end), (i3, doubled_end, doubled_end + GROUND)):
            pin += ramp(time, [(0, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, VDD_LV), (fall - EDGE / 2, VDD_LV),
                               (fall + EDGE / 2, 0), (end, 0)])

        # Shape the output
        level_before = level
        supply_level = shape["supply"] * VDD
        inside = time >= start
        out[inside] = exponential(time[inside], start, level, supply_level, SETTLE)
        plateau = float(exponential(supply_end, start, level, supply_level, SETTLE))
        rise_constant = shape["rise_ns"] * NS / math.log(9)
        target = shape["peak"] * VDD
        inside = time >= supply_end
        out[inside] = exponential(time[inside], supply_end, plateau, target, rise_constant)
        peak = float(exponential(doubled_end, supply_end, plateau, target, rise_constant))
        floor, fall_constant = shape["floor"], shape["fall_tau_ns"] * NS
        inside = time >= doubled_end
        out[inside] = exponential(time[inside], doubled_end, peak, floor, fall_constant)
        level = floor

        # Lift the bottom plate
        cb += ramp(time, [(0, 0), (supply_end + 1 * NS, 0), (supply_end + 3 * NS, VDD), (doubled_end + 1 * NS, VDD),
                          (doubled_end + 3 * NS, 0), (end, 0)])

        # Offset the latch outputs
        doubled = (time > supply_end + 5 * NS) & (time <= doubled_end + 1 * NS)
        gpb_supply, gpb_doubled, gpbb_doubled = shape["gpb"]
        bump = ramp(time, [(0, 0), (supply_end - 2 * NS, 0), (supply_end, gpb_supply), (supply_end + 2 * NS, 0), (end, 0)])
        bump += ramp(time, [(0, 0), (start + 10 * NS, 0), (start + 12 * NS, shape.get("glitch", 0)), (start + 14 * NS, 0), (end, 0)])
        gpb += np.where(doubled, 0, bump)
        gpb += np.where(doubled, ramp(time, [(0, 0), (doubled_end - 2 * NS, 0), (doubled_end, gpb_doubled), (end, gpb_doubled)]), 0)
        gpbb += ramp(time, [(0, 0), (doubled_end - 2 * NS, 0), (doubled_end, gpbb_doubled), (doubled_end + 2 * NS, 0), (end, 0)])

        # Draw charge in T1 and just before the pulse
        idd += ramp(time, [(0, 0), (start, 0), (start + RAMP, shape["current"]), (supply_end - RAMP, shape["current"]),
                           (supply_end, 0), (end, 0)])
        early = shape.get("early", 0.0)
        idd += ramp(time, [(0, 0), (start - 60 * NS, 0), (start - 50 * NS, early), (start - 40 * NS, 0), (end, 0)])

        ground = float(exponential(doubled_end + 30 * NS, doubled_end, peak, floor, fall_constant))
        rise = fall = None
        if target > plateau:
            rise = rise_constant * math.log((target - plateau - 0.1 * (peak - plateau)) / (target - plateau - 0.9 * (peak - plateau))) / NS
        if 0.1 * peak > floor:
            fall = fall_constant * math.log((0.9 * peak - floor) / (0.1 * peak - floor)) / NS
        expected.append({"supply": plateau / VDD, "peak": peak / VDD, "ground": ground / VDD, "rise": rise,
                         "vdd_peak": (BASE_CURRENT + max(shape["current"], shape.get("early", 0.0))) / 1e-3,
                         "fall": fall, "charge": shape["current"] * (T1 - RAMP) + shape.get("early", 0.0) * 10 * NS}
                        | edge_delays(level_before, supply_level, plateau, target, rise_constant, peak, floor, fall_constant))

    gpb += cb
    for start in starts:
        supply_end, doubled_end = start + T1, start + T1 + T2
        doubled = (time > supply_end + 5 * NS) & (time <= doubled_end + 1 * NS)
        gpb[doubled] += out[doubled] - cb[doubled]
    gpbb += cb

    # Integrate each period by hand
    begins = [start - 100 * NS for start in starts]
    for number, begin in enumerate(begins):
        if number + 1 < len(begins):
            finish = begins[number + 1]
        elif number:
            finish = min(begin + PERIOD, time[-1])
        else:
            finish = time[-1]
        width = finish - begin
        expected[number]["energy"] = (VDD * (BASE_CURRENT * width + expected[number]["charge"]) + VDD_LV * LV_CURRENT * width) / NS
        expected[number]["vdd_charge"] = (BASE_CURRENT * width + expected[number]["charge"]) / 1e-12

    waves = {"time": time, "i1": i1, "i2": i2, "i3": i3, "vdd": np.full_like(time, VDD), "vdd_lv": np.full_like(time, VDD_LV),
             "out": out, "cb": cb, "gpb": gpb, "gpbb": gpbb, "idd": idd, "idd_lv": np.full_like(time, LV_CURRENT)}
    return waves, expected


def write_pulses(folder, waves, drop=()):
    """Write pulse.dat as ngspice does, with v(out) and repeated names."""
    names = [name for name in waves if name not in drop]
    header = ["v(out)" if name == "out" else name for name in names] + ["time", "out"]
    columns = [waves[name] for name in names] + [waves["time"][::-1], np.zeros_like(waves["time"])]
    write_wrdata(folder / "pulse.dat", header, columns)


def shape(peak=1.85, supply=0.99, rise_ns=3.0, fall_tau_ns=2.0, floor=0.05, current=10e-3, gpb=(0.0, 0.0, 0.0), **more):
    return {"peak": peak, "supply": supply, "rise_ns": rise_ns, "fall_tau_ns": fall_tau_ns, "floor": floor,
            "current": current, "gpb": gpb} | more


def rotate(values, shift):
    return values[shift:] + values[:shift]


def check_figures(figures, expected):
    assert figures["pulses"] == len(expected)
    assert figures["peak_ratio"] == pytest.approx(min(pulse["peak"] for pulse in expected), abs=1e-4)
    assert figures["supply_ratio"] == pytest.approx(min(pulse["supply"] for pulse in expected), abs=1e-4)
    assert figures["ground_ratio"] == pytest.approx(max(pulse["ground"] for pulse in expected), abs=1e-4)
    assert figures["rise_ns"] == pytest.approx(max(pulse["rise"] for pulse in expected), abs=0.02)
    assert figures["fall_ns"] == pytest.approx(max(pulse["fall"] for pulse in expected), abs=0.02)
    assert figures["energy_nj"] == pytest.approx(max(pulse["energy"] for pulse in expected), rel=1e-4)
    assert figures["vdd_charge_pc"] == pytest.approx(max(pulse["vdd_charge"] for pulse in expected), rel=1e-4)
    assert figures["vdd_peak_ma"] == pytest.approx(max(pulse["vdd_peak"] for pulse in expected), rel=1e-6)


# Pulse figures

def test_single_pulse_levels_and_edges(tmp_path):
    waves, expected = make_pulses([shape(rise_ns=3.0, fall_tau_ns=2.0, floor=0.1)])
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr

    # Check a 3 ns step and a 2 ns fall constant
    assert figures["rise_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["fall_ns"] == pytest.approx(2.0 * math.log((0.9 * 1.85 * VDD - 0.1) / (0.1 * 1.85 * VDD - 0.1)), abs=0.1)
    assert figures["peak_ratio"] == pytest.approx(1.85, abs=1e-3)
    assert figures["supply_ratio"] == pytest.approx(0.99, abs=1e-3)
    assert figures["ground_ratio"] == pytest.approx(0.1 / VDD, abs=1e-4)
    assert figures["function_ok"] == 1 and figures["first_ok"] == 1
    assert figures["hs_upsets"] == 0

    # Check the energy of one pulse to the end of the data
    width = waves["time"][-1] - (FIRST - 100 * NS)
    energy = VDD * (BASE_CURRENT * width + 10e-3 * (T1 - RAMP)) + VDD_LV * LV_CURRENT * width
    assert figures["energy_nj"] == pytest.approx(energy / NS, rel=1e-5)
    check_figures(figures, expected)


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_worst_of_three_in_any_pulse(tmp_path, shift):
    peaks = rotate([1.80, 1.86, 1.92], shift)
    supplies = rotate([0.990, 0.960, 0.998], shift)
    rises = rotate([2.5, 3.0, 4.5], shift)
    falls = rotate([3.0, 1.5, 6.0], shift)
    floors = rotate([0.05, 0.30, 0.15], shift)
    currents = rotate([9e-3, 10e-3, 9.5e-3], shift)
    earlies = rotate([0.0, 0.0, 20e-3], shift)
    latch = rotate([(0.3, 0.1, -0.05), (-0.45, 0.2, 0.15), (0.1, -0.3, -0.25)], shift)
    shapes = [shape(peak=peak, supply=supply, rise_ns=rise, fall_tau_ns=fall, floor=floor, current=current, gpb=offsets, early=early)
              for peak, supply, rise, fall, floor, current, offsets, early in
              zip(peaks, supplies, rises, falls, floors, currents, latch, earlies)]
    waves, expected = make_pulses(shapes, seed=shift + 2)
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path, argument=shift != 1)
    assert done.returncode == 0, done.stderr
    check_figures(figures, expected)
    assert figures["peak_ratio"] == pytest.approx(1.80, abs=1e-3)
    assert figures["supply_ratio"] == pytest.approx(0.960, abs=1e-3)
    assert figures["rise_ns"] == pytest.approx(4.5, abs=0.1)
    assert figures["gpb_t1_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["gpbb_t2_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["hs_upsets"] == 0
    assert figures["function_ok"] == 1 and figures["first_ok"] == 1


@pytest.mark.parametrize("failing", [0, 1, 2])
def test_function_flags(tmp_path, failing):
    shapes = [shape() for _ in range(3)]
    shapes[failing] = shape(peak=1.70)
    waves, _ = make_pulses(shapes)
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["function_ok"] == 0
    assert figures["first_ok"] == (0 if failing == 0 else 1)


def test_supply_and_ground_flags(tmp_path):
    waves, _ = make_pulses([shape(), shape(supply=0.94)])
    write_pulses(tmp_path, waves)
    assert run("pulse", tmp_path)[1]["function_ok"] == 0
    waves, _ = make_pulses([shape(floor=0.11 * VDD), shape()])
    write_pulses(tmp_path, waves)
    figures = run("pulse", tmp_path)[1]
    assert figures["function_ok"] == 0 and figures["first_ok"] == 0


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_edge_delays_and_widths(tmp_path, shift):
    rises = rotate([1.5, 6.0, 3.0], shift)
    falls = rotate([3.0, 1.0, 0.5], shift)
    shapes = [shape(rise_ns=rise, fall_tau_ns=fall) for rise, fall in zip(rises, falls)]
    waves, expected = make_pulses(shapes, seed=shift + 5)
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr

    # Check the slowest delays and the widths farthest from 30 ns
    for name in ("delay_supply", "delay_doubled", "delay_ground"):
        assert figures[f"{name}_ns"] == pytest.approx(max(pulse[name] for pulse in expected), abs=0.02), name
    for name in ("supply_width", "doubled_width"):
        worst = max((pulse[name] for pulse in expected), key=lambda width: abs(width - 30))
        assert figures[f"{name}_ns"] == pytest.approx(worst, abs=0.02), name
    spread = max(max(pulse[name] for name in ("delay_supply", "delay_doubled", "delay_ground"))
                 - min(pulse[name] for name in ("delay_supply", "delay_doubled", "delay_ground")) for pulse in expected)
    assert figures["delay_spread_ns"] == pytest.approx(spread, abs=0.03)
    assert figures["doubled_width_ns"] < 30 and figures["supply_width_ns"] > 30


def test_short_doubled_phase_leaves_widths_out(tmp_path):
    waves, _ = make_pulses([shape(), shape(peak=1.40)])
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "delay_supply_ns" in figures
    assert "delay_doubled_ns" not in figures and "delay_ground_ns" not in figures
    assert "supply_width_ns" not in figures and "doubled_width_ns" not in figures
    assert "delay_doubled_ns left out" in done.stderr and "found in pulse 2" in done.stderr


def test_upsets_counted_at_phase_ends(tmp_path):
    shapes = [shape(gpb=(0.6, 0.0, 0.0), glitch=2.0), shape(gpb=(-0.2, -0.55, 0.0)), shape(gpb=(-0.7, 0.45, 0.0))]
    waves, _ = make_pulses(shapes)
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["hs_upsets"] == 3
    assert figures["gpb_t1_v"] == pytest.approx(0.7, abs=1e-3)


def test_last_period_cut_by_the_data(tmp_path):
    shapes = [shape(current=10e-3), shape(current=10e-3), shape(current=30e-3)]
    end = FIRST + 2 * PERIOD + 1300 * NS
    waves, expected = make_pulses(shapes, end=end)
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    width = end - (FIRST + 2 * PERIOD - 100 * NS)
    energy = VDD * (BASE_CURRENT * width + 30e-3 * (T1 - RAMP)) + VDD_LV * LV_CURRENT * width
    assert figures["energy_nj"] == pytest.approx(energy / NS, rel=1e-5)
    check_figures(figures, expected)


def test_missing_edges_leave_their_figure_out(tmp_path):
    waves, _ = make_pulses([shape(), shape(peak=0.9, supply=0.99), shape(floor=0.2 * 1.85 * VDD)])
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "rise_ns" not in figures and "fall_ns" not in figures
    assert "rise_ns left out" in done.stderr and "fall_ns left out" in done.stderr
    assert figures["pulses"] == 3 and figures["function_ok"] == 0


def test_fall_from_the_last_crossing(tmp_path):
    waves, _ = make_pulses([shape(floor=0.1, fall_tau_ns=2.0)])
    time, out = waves["time"], waves["out"]
    supply_end, doubled_end = FIRST + T1, FIRST + T1 + T2

    # Overshoot early in T2, then ring below 90 % of the peak
    out += ramp(time, [(0, 0), (supply_end + 8 * NS, 0), (supply_end + 9 * NS, 0.3), (supply_end + 11 * NS, 0.3),
                       (supply_end + 12 * NS, 0), (supply_end + 18 * NS, 0), (supply_end + 20 * NS, -1.2),
                       (supply_end + 22 * NS, 0), (time[-1], 0)])
    window = (time >= supply_end) & (time <= doubled_end + 10 * NS)
    peak = out[window].max()
    assert out[(time > supply_end + 19 * NS) & (time < supply_end + 21 * NS)].min() < 0.9 * peak
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["fall_ns"] == pytest.approx(2.0 * math.log((0.9 * peak - 0.1) / (0.1 * peak - 0.1)), abs=0.02)
    assert figures["peak_ratio"] == pytest.approx(peak / VDD, abs=1e-5)


def test_repeated_times_are_merged(tmp_path):
    waves, expected = make_pulses([shape(), shape(peak=1.81)])
    write_pulses(tmp_path, waves)
    lines = (tmp_path / "pulse.dat").read_text().split("\n")
    (tmp_path / "pulse.dat").write_text("\n".join(lines[:50] + [lines[50]] + lines[50:]))
    done, figures = run("pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "1 rows repeat" in done.stderr
    check_figures(figures, expected)


# Pulse failures

def garble(folder, row, column, text):
    lines = (folder / "pulse.dat").read_text().split("\n")
    words = lines[row].split()
    words[column] = text
    lines[row] = " ".join(words)
    (folder / "pulse.dat").write_text("\n".join(lines))


def drop_word(folder, row):
    lines = (folder / "pulse.dat").read_text().split("\n")
    lines[row] = " ".join(lines[row].split()[:-1])
    (folder / "pulse.dat").write_text("\n".join(lines))


def swap_times(folder, row):
    lines = (folder / "pulse.dat").read_text().split("\n")
    lines[row], lines[row + 1] = lines[row + 1], lines[row]
    (folder / "pulse.dat").write_text("\n".join(lines))


FAILURES = {
    "missing file": (lambda folder: (folder / "pulse.dat").unlink(), "missing"),
    "missing column": (lambda folder: write_pulses(folder, make_pulses([shape()])[0], drop=("gpbb",)), "lacks the column gpbb"),
    "garbled number": (lambda folder: garble(folder, 40, 6, "4.1e-0x"), "garbled"),
    "not a number": (lambda folder: garble(folder, 40, 6, "nan"), "nan"),
    "short row": (lambda folder: drop_word(folder, 40), "garbled"),
    "time going back": (lambda folder: swap_times(folder, 40), "time does not increase"),
    "empty file": (lambda folder: (folder / "pulse.dat").write_text(""), "empty"),
    "header only": (lambda folder: (folder / "pulse.dat").write_text(" time i1 i2\n"), "rows"),
    "no header": (lambda folder: (folder / "pulse.dat").write_text("0 1 2\n1 1 2\n"), "header"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_bad_input_fails(tmp_path, case):
    waves, _ = make_pulses([shape()])
    write_pulses(tmp_path, waves)
    spoil, message = FAILURES[case]
    spoil(tmp_path)
    done, figures = run("pulse", tmp_path)
    assert done.returncode != 0
    assert done.stdout == "" and not figures
    assert "error" in done.stderr and message in done.stderr


@pytest.mark.parametrize("case", ["no pulse", "no ground phase"])
def test_missing_pulse_fails(tmp_path, case):
    waves, _ = make_pulses([shape(), shape()])
    if case == "no pulse":
        waves["i1"] = np.zeros_like(waves["time"])
    else:
        waves["i3"] = np.where(waves["time"] > FIRST + PERIOD, 0, waves["i3"])
    write_pulses(tmp_path, waves)
    done, figures = run("pulse", tmp_path)
    assert done.returncode != 0
    assert done.stdout == "" and not figures
    assert "no pulse" in done.stderr


# Stress netlist

DECK = """* stress deck
.include "{kit}"
.include cells.spice
vsup vdd 0 {{vdd}}
XDUT out cb nwell   $ the cell under test
+ CELL k=2
r1 out 0 1k ; load
.control
xnever a b nothing
.endc
.end
xafter a b nothing
"""

CELLS = """* the cells
.subckt leaf d1 s1 nb sub
XMN d1 g s1 sub sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ pull-down
* a comment between the card and its continuation
XMP s1 g d1 nb sky130_fd_pr__pfet_g5v0d10v5
+ w = 20 l = 0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ wide
XC d1 mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; top plate on d1
XR g 0 sky130_fd_pr__res_high_po_0p35 l=10
R1 mid 0 1k
C1 g 0 1f
.ends
.SUBCKT Cell A B NW params: k=1
X1 A B NW 0 LEAF
XM3 B B GND 0 sky130_fd_pr__nfet_01v8 w={k*2} l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ENDS Cell
"""

KIT = """* a stand-in for the kit's models
xbad a b undefined_cell
"""

# Each device by its terminals as the data names them
DEVICES = {
    "xdut.x1.xmn": ("nfet", ("out", "xdut.x1.g", "cb", "0")),
    "xdut.x1.xmp": ("pfet", ("cb", "xdut.x1.g", "out", "nwell")),
    "xdut.xm3": ("nfet", ("cb", "cb", "0", "0")),
}
MIMS = {"xdut.x1.xc": ("out", "xdut.x1.mid")}
NODES = ("out", "cb", "nwell", "xdut.x1.g", "xdut.x1.mid")


def reference(voltages, devices=DEVICES):
    """The five figures, worked out device by device."""
    def volts(node):
        return np.zeros_like(voltages["out"]) if node == "0" else voltages[node]

    gate, junction, forward = [], [], []
    for kind, nodes in devices.values():
        drain, gate_node, source, body = map(volts, nodes)
        gate += [abs(gate_node - drain).max(), abs(gate_node - source).max(), abs(gate_node - body).max()]
        junction += [abs(drain - source).max(), abs(drain - body).max(), abs(source - body).max()]
        if nodes[3] != "0":
            junction.append(abs(body).max())
        if kind == "pfet":
            forward += [(drain - body).max(), (source - body).max()]
        elif nodes[3] != "0":
            forward += [(body - drain).max(), (body - source).max(), (body - voltages["out"]).max()]
    mim = max(abs(volts(top) - volts(bottom)).max() for top, bottom in MIMS.values())
    return {"vg_max_v": max(gate), "vj_max_v": max(junction), "vmim_max_v": mim, "nw_forward_v": max(forward),
            "cb_under_v": (-voltages["cb"]).max()}


def stress_case(swapped):
    """Node voltages with each worst value placed early or late."""
    time = np.array([0, 0.4, 1.0, 1.7, 3.0, 4.2, 6.0, 6.5]) * NS
    voltages = {"out": np.full(8, 1.0), "cb": np.full(8, 0.5), "nwell": np.full(8, 4.5),
                "xdut.x1.g": np.full(8, 0.8), "xdut.x1.mid": np.full(8, 0.2)}
    lesser, worst = (6, 2) if swapped else (2, 6)

    # Set the gate of the nfet against its grounded body, and of the pfet against its well
    voltages["xdut.x1.g"][lesser] = 5.2
    voltages["nwell"][worst] = 9.9
    voltages["xdut.x1.g"][worst] = 4.1
    voltages["out"][worst] = 4.4
    voltages["cb"][worst] = 4.4

    # Stress the capacitor and pull CB under
    voltages["xdut.x1.mid"][lesser] = -4.1
    voltages["xdut.x1.mid"][worst] = -1.0
    voltages["cb"][1 if swapped else 7] = -0.35

    # Bias a drain into the well
    voltages["nwell"][3 if swapped else 5] = 0.7
    return time, voltages, worst


def write_stress(folder, time, voltages, drop=(), kit_folder=None, cells=CELLS):
    kit = (kit_folder or folder) / "pdk" / "sky130A" / "libs.tech" / "combined" / "models.spice"
    kit.parent.mkdir(parents=True, exist_ok=True)
    kit.write_text(KIT)
    (folder / "run.sp").write_text(DECK.format(kit=kit))
    (folder / "cells.spice").write_text(cells)
    names = [name for name in NODES if name not in drop]
    header = ["time"] + [f"v({name})" if name == "xdut.x1.g" else name for name in names] + ["vdd", "vsup#branch"]
    write_wrdata(folder / "stress.dat", header, [time] + [voltages[name] for name in names] + [np.full_like(time, 5.0), -time])


@pytest.mark.parametrize("swapped", [False, True])
def test_stress_worst_values(tmp_path, swapped):
    time, voltages, worst = stress_case(swapped)
    write_stress(tmp_path, time, voltages)
    done, figures = run("stress", tmp_path)
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["vg_max_v", "vj_max_v", "vmim_max_v", "nw_forward_v", "cb_under_v"]
    for name, value in reference(voltages).items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name

    # Check the known worst values and where they fall
    assert figures["vg_max_v"] == pytest.approx(5.8)
    assert figures["vj_max_v"] == pytest.approx(9.9)
    assert figures["vmim_max_v"] == pytest.approx(5.4)
    assert figures["nw_forward_v"] == pytest.approx(0.3)
    assert figures["cb_under_v"] == pytest.approx(0.35)
    when = f"{time[worst] / NS:.3f} ns"
    assert f"vg_max_v 5.8 V at xdut.x1.xmp (g-b: xdut.x1.g to nwell), {when}" in done.stderr
    assert f"vj_max_v 9.9 V at xdut.x1.xmp (b-0: nwell to 0), {when}" in done.stderr
    assert f"vmim_max_v 5.4 V at xdut.x1.xc (c0-c1: out to xdut.x1.mid), {when}" in done.stderr


@pytest.mark.parametrize("device", ["xdut.x1.xmn", "xdut.xm3"])
def test_stress_gate_on_either_device(tmp_path, device):
    time, voltages, _ = stress_case(False)
    voltages["nwell"][:] = 4.5
    voltages["xdut.x1.g"][:] = 0.8
    if device == "xdut.x1.xmn":
        voltages["xdut.x1.g"][4] = 5.45
        expected = "vg_max_v 5.45 V at xdut.x1.xmn (g-b: xdut.x1.g to 0)"
    else:
        for node in ("xdut.x1.g", "out", "nwell"):
            voltages[node][4] = 5.45
        voltages["cb"][4] = 5.6
        expected = "vg_max_v 5.6 V at xdut.xm3 (g-s: cb to 0)"
    write_stress(tmp_path, time, voltages)
    done, figures = run("stress", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vg_max_v"] == pytest.approx(reference(voltages)["vg_max_v"])
    assert expected in done.stderr


def test_stress_reverse_bias_prints_negative(tmp_path):
    time, voltages, _ = stress_case(False)
    voltages["nwell"][:] = 4.5
    write_stress(tmp_path, time, voltages)
    done, figures = run("stress", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["nw_forward_v"] == pytest.approx(reference(voltages)["nw_forward_v"])
    assert figures["nw_forward_v"] == pytest.approx(-0.1)


# An NMOS in an isolated p-well at CB, drain on the leaf's inner node
WELL_CELLS = CELLS.replace("R1 mid 0 1k", "XMI mid g s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58\nR1 mid 0 1k")
WELL_DEVICES = DEVICES | {"xdut.x1.xmi": ("nfet", ("xdut.x1.mid", "xdut.x1.g", "cb", "cb"))}


@pytest.mark.parametrize("case", ["n+ into p-well", "p-well into deep n-well", "p+ into n-well"])
def test_stress_isolated_well_forward(tmp_path, case):
    time, voltages, _ = stress_case(False)
    voltages["nwell"][:] = 4.5
    voltages["cb"][:] = 0.1
    voltages["out"][:] = 1.0
    voltages["xdut.x1.mid"][:] = 0.2

    # Forward-bias one junction at a time
    if case == "n+ into p-well":
        voltages["cb"][4] = 0.65
        expected, label, value = 4, "xdut.x1.xmi (b-d: cb to xdut.x1.mid)", 0.45
    elif case == "p-well into deep n-well":
        voltages["cb"][3] = 0.6
        voltages["out"][3] = 0.05
        voltages["xdut.x1.mid"][3] = 0.6
        expected, label, value = 3, "xdut.x1.xmi (b-dnw: cb to out)", 0.55
    else:
        voltages["nwell"][6] = 0.62
        expected, label, value = 6, "xdut.x1.xmp (s-b: out to nwell)", 0.38
    write_stress(tmp_path, time, voltages, cells=WELL_CELLS)
    done, figures = run("stress", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["nw_forward_v"] == pytest.approx(reference(voltages, WELL_DEVICES)["nw_forward_v"], abs=1e-6)
    assert figures["nw_forward_v"] == pytest.approx(value, abs=1e-6)
    assert f"nw_forward_v {value:.4g} V at {label}, {time[expected] / NS:.3f} ns" in done.stderr


def test_stress_grounded_nmos_is_not_a_well(tmp_path):
    time, voltages, _ = stress_case(False)
    voltages["nwell"][:] = 4.5
    voltages["cb"][:] = 0.5
    voltages["out"][:] = 1.0

    # A drain far below its grounded body is the substrate's, not a well's
    voltages["cb"][2] = -0.9
    write_stress(tmp_path, time, voltages)
    done, figures = run("stress", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["nw_forward_v"] == pytest.approx(reference(voltages)["nw_forward_v"], abs=1e-6)
    assert figures["nw_forward_v"] < 0
    assert figures["cb_under_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("case", ["missing node", "missing cb", "missing out", "missing deck", "undefined cell", "missing include"])
def test_stress_failures(tmp_path, case):
    time, voltages, _ = stress_case(False)
    write_stress(tmp_path, time, voltages, drop={"missing node": ("xdut.x1.mid",), "missing cb": ("cb",), "missing out": ("out",)}.get(case, ()))
    if case == "missing deck":
        (tmp_path / "run.sp").unlink()
    elif case == "undefined cell":
        (tmp_path / "cells.spice").write_text(CELLS.replace("X1 A B NW 0 LEAF", "X1 A B NW 0 LEAVES"))
    elif case == "missing include":
        (tmp_path / "run.sp").write_text(DECK.format(kit="other.spice"))
    done, figures = run("stress", tmp_path)
    assert done.returncode != 0
    assert done.stdout == "" and not figures
    message = {"missing node": "lacks node xdut.x1.mid", "missing cb": "lacks the column cb", "missing out": "lacks the column out", "missing deck": "run.sp is missing",
               "undefined cell": "leaves, which is not defined", "missing include": "other.spice, which is missing"}[case]
    assert message in done.stderr
