"""Test-mode frame reading."""

from pathlib import Path

import numpy as np
import pytest

from post_scripts import run_script

NS = 1e-9
VDD = 4.2
VDD_LV = 1.8
PERIOD = 10 * NS
EDGE = 0.5 * NS
STEP = 0.1 * NS
FRAME = 500 * NS
COLUMNS = ("te", "tck", "tdo", "cmp_clk", "div_rst", "out", "vdd", "vdd_lv")


def ramp(time, start, stop, high):
    """A pulse from start to stop with linear edges."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - stop) / EDGE, 0, 1)
    return high * (rise - fall)


def frame_waves(time, begin, ratios, flags, resets):
    """One frame: TE, TCK, strobes at given OUT/VDD levels, then TDO."""
    waves = {name: np.zeros_like(time) for name in ("te", "tck", "tdo", "cmp_clk", "div_rst", "out")}
    waves["te"] += ramp(time, begin, begin + FRAME - 20 * NS, VDD_LV)
    for edge in range(int((FRAME - 20 * NS) / PERIOD)):
        rise = begin + 2 * NS + edge * PERIOD
        waves["tck"] += ramp(time, rise, rise + PERIOD / 2, VDD_LV)

    # hold OUT at ground under DIV_RST
    for index, level in enumerate(resets):
        start = begin + (20 + 60 * index) * NS
        waves["div_rst"] += ramp(time, start, start + 30 * NS, VDD_LV)
        waves["out"] += ramp(time, start - 5 * NS, start + 35 * NS, level * VDD)

    # strobe each level
    for index, ratio in enumerate(ratios):
        strobe = begin + (200 + 60 * index) * NS
        waves["out"] += ramp(time, strobe - 20 * NS, strobe + 20 * NS, ratio * VDD)
        waves["cmp_clk"] += ramp(time, strobe, strobe + PERIOD, VDD_LV)

    # shift the start bit and flags out on falling edges
    first = begin + (200 + 60 * 2 + 27) * NS
    for index, bit in enumerate([0, 1] + list(flags) + [0]):
        change = first + index * PERIOD
        waves["tdo"] += ramp(time, change, change + PERIOD, bit * VDD_LV)
    return waves


def write_run(folder, frames, *, drop=None, tdo_scale=1.0, skip_strobe=False):
    """Write testmode.dat holding the given frames."""
    time = np.arange(0, len(frames) * (FRAME + 50 * NS), STEP)
    columns = {"time": time, "vdd": np.full_like(time, VDD), "vdd_lv": np.full_like(time, VDD_LV)}
    for name in ("te", "tck", "tdo", "cmp_clk", "div_rst", "out"):
        columns[name] = np.zeros_like(time)
    for number, frame in enumerate(frames):
        waves = frame_waves(time, 20 * NS + number * (FRAME + 50 * NS), *frame)
        for name, wave in waves.items():
            columns[name] += wave
    columns["tdo"] *= tdo_scale
    if skip_strobe:
        columns["cmp_clk"][time > FRAME] = 0.0
    names = ["time"] + [name for name in COLUMNS if name != drop]
    table = np.column_stack([columns[name] for name in names])
    path = Path(folder) / "testmode.dat"
    np.savetxt(path, table, fmt="%.7e", header=" ".join(names), comments=" ")
    return path


def run(folder):
    return run_script("testmode.py", folder)


GOOD = ((0.998, 1.84, 0.004), (1, 1, 1), (0.02, 0.01, 0.005))
LATE = ((1.001, 1.83, 0.003), (1, 0, 1), (0.004, 0.006, 0.003))


def test_good_part(tmp_path):
    write_run(tmp_path, [GOOD, LATE])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["passes"] == 3
    assert (figures["supply_flag"], figures["doubled_flag"], figures["ground_flag"]) == (1, 1, 1)
    assert figures["strobe_supply_ratio"] == pytest.approx(0.998, abs=1e-4)
    assert figures["strobe_doubled_ratio"] == pytest.approx(1.84, abs=1e-4)
    assert figures["strobe_ground_ratio"] == pytest.approx(0.004, abs=1e-4)
    assert figures["bad_vref_caught"] == 1
    assert (figures["late_supply_flag"], figures["late_doubled_flag"], figures["late_ground_flag"]) == (1, 0, 1)
    assert figures["late_passes"] == 2
    assert figures["reset_out_ratio"] == pytest.approx(0.02, abs=1e-4)


def test_flags_keep_their_screens(tmp_path):
    write_run(tmp_path, [((0.97, 1.70, 0.12), (0, 1, 0), (0.004, 0.03, 0.01)),
                         ((0.99, 1.85, 0.002), (0, 1, 1), (0.01, 0.002, 0.002))])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["passes"] == 1
    assert (figures["supply_flag"], figures["doubled_flag"], figures["ground_flag"]) == (0, 1, 0)
    assert figures["strobe_supply_ratio"] == pytest.approx(0.97, abs=1e-4)
    assert figures["strobe_doubled_ratio"] == pytest.approx(1.70, abs=1e-4)
    assert figures["strobe_ground_ratio"] == pytest.approx(0.12, abs=1e-4)
    assert (figures["late_supply_flag"], figures["late_doubled_flag"], figures["late_ground_flag"]) == (0, 1, 1)
    assert figures["late_passes"] == 1
    assert figures["bad_vref_caught"] == 0
    assert figures["reset_out_ratio"] == pytest.approx(0.03, abs=1e-4)


def test_reset_level_is_the_largest_in_either_order(tmp_path):
    for order, expected in (((0.01, 0.04, 0.02), 0.04), ((0.04, 0.01, 0.02), 0.04)):
        frame = (GOOD[0], GOOD[1], order)
        write_run(tmp_path, [frame, LATE])
        done, figures = run(tmp_path)
        assert done.returncode == 0, done.stderr
        assert figures["reset_out_ratio"] == pytest.approx(expected, abs=1e-4)


def test_missing_file_fails(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path, [GOOD, LATE])
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, [GOOD, LATE], drop="tdo")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures


def test_undecided_tdo_fails(tmp_path):
    write_run(tmp_path, [GOOD, LATE], tdo_scale=0.5)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures
    assert "neither low nor high" in done.stderr


def test_missing_strobe_fails(tmp_path):
    write_run(tmp_path, [GOOD, LATE], skip_strobe=True)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures
    assert "strobes" in done.stderr


def test_missing_start_bit_fails(tmp_path):
    write_run(tmp_path, [GOOD, ((1.0, 1.83, 0.003), (0, 0, 0), (0.004, 0.006, 0.003))])
    path = tmp_path / "testmode.dat"
    table = np.loadtxt(path, skiprows=1)
    table[table[:, 0] > FRAME, 3] = 0.0
    np.savetxt(path, table, fmt="%.7e", header=" ".join(("time",) + COLUMNS), comments=" ")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures
    assert "start bit" in done.stderr


def test_one_frame_fails(tmp_path):
    write_run(tmp_path, [GOOD])
    done, figures = run(tmp_path)
    assert done.returncode != 0 and not figures
    assert "TE rises 1 times" in done.stderr
