"""OUT's least value after each release to receive."""

import numpy as np
import pytest

from post_scripts import run_script

NS = 1e-9
US = 1e-6
PC = 1e-12
HIGH = 1.8
START = 2 * US
SPACING = 4 * US
HOLD = 600 * NS
CHARGE = 5 * PC
RING_DOWN = 0.9 * US


def run(kind, folder):
    return run_script("release.py", kind, folder)


def pin(time, windows):
    """A pin high inside each (start, stop) window, with 0.5 ns edges."""
    wave = np.zeros_like(time)
    for start, stop in windows:
        wave = np.maximum(wave, np.interp(time, [start, start + 0.5 * NS, stop, stop + 0.5 * NS], [0, HIGH, HIGH, 0],
                                          left=0, right=0))
    return wave


def make_cases(folder, cycles=1, steps=12, step=10 * NS, float_for=3 * US, spacing=SPACING):
    """Cases of `cycles` 30/30/60 ns cycles whose last ground grows by `step`; OUT dips after each release."""
    time = np.arange(0, START + steps * spacing, 1 * NS)
    supply, doubled, ground, dips = [], [], [], []
    out = np.zeros_like(time)
    charge = np.full_like(time, 1e-3 * PC)
    for case in range(steps):
        begin = START + case * spacing
        for cycle in range(cycles):
            at = begin + cycle * 120 * NS
            supply.append((at, at + 30 * NS))
            doubled.append((at + 30 * NS, at + 60 * NS))
            last = cycle == cycles - 1
            ground.append((at + 60 * NS, at + 60 * NS + (HOLD + case * step if last else 60 * NS)))
        ground_start, release = ground[-1]

        # Give OUT its level in each phase, then a dip after the release
        out += np.interp(time, [begin, begin + 5 * NS, ground_start, ground_start + 10 * NS], [0, 8.0, 8.0, 0],
                         left=0, right=0)
        depth = -0.05 - 0.01 * ((case * 7) % steps)
        dips.append((depth, (release - ground_start) / NS))
        after = (time > release) & (time < release + float_for)
        out[after] = depth * np.sin(np.pi * (time[after] - release) / (float_for)) ** 2

        # Let the arm decay from the time OUT is grounded
        grounded = ground_start + 10 * NS
        held = (time >= ground_start) & (time < begin + spacing)
        charge[held] = CHARGE * np.exp(-(time[held] - grounded) / RING_DOWN)
    columns = [time, pin(time, supply), pin(time, doubled), pin(time, ground), out, charge]
    np.savetxt(folder / "release.dat", np.column_stack(columns), fmt="%.10e",
               header="time i1 i2 i3 out q_arm", comments="")
    return dips


@pytest.mark.parametrize("kind, cycles", [("pulse", 1), ("burst", 4)])
def test_least_value_after_each_release(tmp_path, kind, cycles):
    dips = make_cases(tmp_path, cycles=cycles)
    done, figures = run(kind, tmp_path)
    assert done.returncode == 0, done.stderr

    # Check each release, the worst and its ground width
    for depth, width in dips:
        assert figures[f"release_{kind}_{width:.0f}ns_min_v"] == pytest.approx(depth, abs=2e-3)
    worst = min(dips)
    assert figures[f"release_{kind}_min_v"] == pytest.approx(worst[0], abs=2e-3)
    assert figures[f"release_{kind}_worst_ground_ns"] == pytest.approx(worst[1], abs=1)

    # Check the arm's charge and ring-down fitted over the hold
    assert figures[f"{kind}_q_arm_pc"] == pytest.approx(CHARGE / PC, rel=0.01)
    assert figures[f"{kind}_ring_down_us"] == pytest.approx(RING_DOWN / US, rel=0.01)


@pytest.mark.parametrize("case", ["coarse steps", "short span", "wrong kind", "short float", "no data"])
def test_bad_cases_fail_and_print_nothing(tmp_path, case):
    if case == "coarse steps":
        make_cases(tmp_path, steps=6, step=20 * NS)
    elif case == "short span":
        make_cases(tmp_path, steps=6)
    elif case == "wrong kind":
        make_cases(tmp_path, cycles=1)
    elif case == "short float":
        make_cases(tmp_path, float_for=300 * NS, spacing=1.2 * US)
    done, figures = run("burst" if case == "wrong kind" else "pulse", tmp_path)
    assert done.returncode != 0
    assert figures == {}
    assert "error" in done.stderr
