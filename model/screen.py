"""Test screen: divider, comparator, escapes and overkill"""

import dataclasses
import math

import numpy as np

K_NOMINAL = 0.0737

# Specification's rows for a good part, in units of VDD
SUPPLY_ROW = 0.95
PEAK_ROW = 1.80
GROUND_ROW = 0.10

# Screen settings: level, whether a good part lies above it, and the strobed level
SETTINGS = {
    "supply": (0.95, True, "supply"),
    "doubled": (1.75, True, "doubled"),
    "ground": (0.10, False, "ground_strobe"),
}


class ScreenError(Exception):
    pass


@dataclasses.dataclass
class Comparator:
    """Input-referred offset at the flip (TAP minus REFS) at two common modes, and noise, in volts."""

    modes: tuple
    offset_mean: tuple
    offset_sigma: tuple
    noise: float

    def __post_init__(self):
        values = [*self.modes, *self.offset_mean, *self.offset_sigma, self.noise]
        if len(self.modes) != 2 or not all(math.isfinite(value) for value in values):
            raise ScreenError("comparator figures are missing or not finite")
        if min(self.offset_sigma) < 0 or self.noise < 0 or self.modes[1] <= self.modes[0]:
            raise ScreenError("comparator spread is negative or its common modes are out of order")

    def at(self, mode):
        """Mean offset and total sigma at a common mode, linear between the two measured."""
        mean = float(np.interp(mode, self.modes, self.offset_mean))
        sigma = float(np.interp(mode, self.modes, self.offset_sigma))
        return mean, math.hypot(sigma, self.noise)


def normal_cdf(x):
    return 0.5 * (1 + np.vectorize(math.erf)(np.asarray(x, float) / math.sqrt(2)))


def trip(vdd, setting, divider_k, tap_injection, refs_injection, comparator):
    """Output-referred trip point of one screen: its mean and sigma, in units of VDD.

    The tester sets VREF = k_nom x setting x VDD. A part reads high when
    k V + tap injection - (VREF + refs injection) exceeds the comparator's offset.
    """
    vref = K_NOMINAL * setting * vdd
    mean, sigma = comparator.at(vref)
    centre = (vref + refs_injection - tap_injection + mean) / divider_k
    return centre / vdd, sigma / divider_k / vdd


def is_bad(found):
    """A part that misses a row of the specification at this operating point."""
    return found["supply"] < SUPPLY_ROW or found["peak"] < PEAK_ROW or found["ground"] > GROUND_ROW


def pass_probability(found, trips):
    """Chance that the part passes all three screens, the trip points being independent."""
    chance = 1.0
    for name, (_, above, strobed) in SETTINGS.items():
        centre, sigma = trips[name]
        margin = (found[strobed] - centre) if above else (centre - found[strobed])
        chance *= float(normal_cdf(margin / sigma)) if sigma > 0 else float(margin > 0)
    return chance


def outcome(spread, weights):
    """Bad fraction, escapes and overkill over a weighted population.

    spread holds, for each process point, its levels and its trip points.
    Escapes are bad parts that pass the screen and overkill good parts that
    fail it, both as fractions of all parts.
    """
    weights = np.asarray(weights, float)
    if len(weights) != len(spread) or not np.isclose(weights.sum(), 1.0) or (weights < 0).any():
        raise ScreenError("the population's weights do not add up to one")
    bad = np.array([is_bad(found) for found, _ in spread], float)
    passing = np.array([pass_probability(found, trips) for found, trips in spread])
    return {
        "bad": float(np.sum(weights * bad)),
        "escapes": float(np.sum(weights * bad * passing)),
        "overkill": float(np.sum(weights * (1 - bad) * (1 - passing))),
    }
