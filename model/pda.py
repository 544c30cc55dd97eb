"""Peak distortion and statistical eye"""

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np
from scipy.signal import fftconvolve
from scipy.stats import norm

from model.prbs import LEVEL_VOLTS
from model.pulse import apply_level_map, check_level_map

TARGET_RATE = 1e-12

# Voltage grid of the statistical eye. At 10 uV a tail of 200 cursors below one grid step widens the ISI by
# well under 0.1 mV rms, because each sub-step shift is split between two neighbouring bins.
GRID_STEP = 10e-6

# Gaussian noise is convolved out to this many sigma, where its tail is below 1e-15
NOISE_SPAN = 8.0

# Cursor sums are compared with this slack, because the DC level is itself a sum of rounded floats
SUM_TOLERANCE = 1e-9


def q_factor(rate=TARGET_RATE):
    """One-sided Gaussian tail: the number of sigma beyond which the probability is RATE (7.03 at 1e-12)."""
    return float(norm.isf(rate))


def check_cursors(cursors):
    """Return the cursors as {k: float}, sorted by k, or raise ValueError.

    The main cursor h0 must be present and positive and every cursor finite. The other cursors' magnitudes must add
    up to at least |DC - h0|, DC being the sum of every cursor. That holds for any finite set, so a set that breaks
    it is garbled, and it is refused rather than passed on.
    """
    if not isinstance(cursors, dict) or not cursors:
        raise ValueError(f"cursors must be a non-empty dict, got {cursors!r}")
    if any(isinstance(key, bool) or not isinstance(key, int) for key in cursors):
        raise ValueError(f"cursor keys must be integers, got {sorted(map(str, cursors))}")
    checked = {}
    for key in sorted(cursors):
        value = cursors[key]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real) or not math.isfinite(float(value)):
            raise ValueError(f"cursor h{key} = {value!r} is not a finite number")
        checked[key] = float(value)
    if 0 not in checked:
        raise ValueError("the cursors hold no main cursor h0")
    if checked[0] <= 0:
        raise ValueError(f"main cursor h0 = {checked[0]} is not positive")
    others = math.fsum(abs(v) for k, v in checked.items() if k != 0)
    dc = math.fsum(checked.values())
    if others < abs(dc - checked[0]) - SUM_TOLERANCE:
        raise ValueError(f"the other cursors' magnitudes add up to {others}, less than |DC - h0| = "
                         f"{abs(dc - checked[0])}")
    return checked


def check_sum(cursors, dc, tolerance=SUM_TOLERANCE):
    """Refuse a cursor set that cannot reach the stated DC level: sum |h_k| (k not 0) must be >= |DC - h0|."""
    cursors = check_cursors(cursors)
    dc = float(dc)
    if not math.isfinite(dc):
        raise ValueError(f"DC level {dc} is not finite")
    others = math.fsum(abs(v) for k, v in cursors.items() if k != 0)
    if others < abs(dc - cursors[0]) - tolerance:
        raise ValueError(f"sum |h_k| = {others:.6g} is smaller than |DC - h0| = {abs(dc - cursors[0]):.6g}")
    return cursors


def worst_eye(cursors, a=LEVEL_VOLTS[2]):
    """Peak-distortion eye between adjacent PAM4 levels, 2 a (h0 - 3 sum |h_k|), volts (negative when closed)."""
    cursors = check_cursors(cursors)
    others = math.fsum(abs(v) for k, v in cursors.items() if k != 0)
    return 2 * a * (cursors[0] - 3 * others)


# Statistical eye

@dataclass
class Distribution:
    """Probability masses on a uniform grid, origin + step * index."""
    origin: float
    step: float
    masses: np.ndarray

    @property
    def grid(self):
        return self.origin + self.step * np.arange(self.masses.size)

    def below(self, value):
        """P(v < value), with each mass spread evenly over its own bin."""
        position = (value - self.origin) / self.step + 0.5
        whole = int(math.floor(position))
        if whole <= 0:
            return 0.0
        if whole >= self.masses.size:
            return float(np.sum(self.masses))
        return float(np.sum(self.masses[:whole]) + (position - whole) * self.masses[whole])

    def above(self, value):
        """P(v > value)."""
        position = (value - self.origin) / self.step + 0.5
        whole = int(math.floor(position))
        if whole < 0:
            return float(np.sum(self.masses))
        if whole >= self.masses.size:
            return 0.0
        return float(np.sum(self.masses[whole + 1:]) + (1 - (position - whole)) * self.masses[whole])

    def lower_edge(self, rate):
        """The value below which the mass is RATE."""
        cumulative = np.cumsum(self.masses)
        index = int(np.searchsorted(cumulative, rate))
        if index >= self.masses.size:
            raise ValueError(f"the distribution holds less than {rate} in all")
        before = cumulative[index - 1] if index else 0.0
        fraction = (rate - before) / self.masses[index]
        return self.origin + self.step * (index - 0.5 + fraction)

    def upper_edge(self, rate):
        """The value above which the mass is RATE."""
        cumulative = np.cumsum(self.masses[::-1])
        index = int(np.searchsorted(cumulative, rate))
        if index >= self.masses.size:
            raise ValueError(f"the distribution holds less than {rate} in all")
        before = cumulative[index - 1] if index else 0.0
        fraction = (rate - before) / self.masses[-1 - index]
        return self.origin + self.step * (self.masses.size - 1 - index + 0.5 - fraction)

    def median(self):
        return self.lower_edge(0.5)


def deposit(masses, position, weight):
    """Add WEIGHT at fractional bin POSITION, split between the two neighbouring bins so that the mean is kept."""
    whole = np.floor(position).astype(int)
    fraction = position - whole
    np.add.at(masses, whole, weight * (1 - fraction))
    np.add.at(masses, np.minimum(whole + 1, masses.size - 1), weight * fraction)


def isi_distribution(cursors, step=GRID_STEP, levels=LEVEL_VOLTS):
    """Distribution of sum_k h_k s_k over the cursors other than h0, each s_k one of LEVELS with equal probability."""
    cursors = check_cursors(cursors)
    levels = np.asarray(levels, dtype=float)
    others = [v for k, v in cursors.items() if k != 0 and v != 0.0]
    reach = np.max(np.abs(levels)) * math.fsum(abs(v) for v in others)
    half = int(math.ceil(reach / step)) + 2
    masses = np.zeros(2 * half + 1)
    masses[half] = 1.0
    probability = 1.0 / levels.size
    for value in others:
        shifted = np.zeros_like(masses)
        for level in levels:
            offset = value * level / step
            whole = int(math.floor(offset))
            fraction = offset - whole
            lo = slice(max(0, whole), masses.size + min(0, whole))
            source = slice(max(0, -whole), masses.size - max(0, whole))
            shifted[lo] += probability * (1 - fraction) * masses[source]
            lo = slice(max(0, whole + 1), masses.size + min(0, whole + 1))
            source = slice(max(0, -whole - 1), masses.size - max(0, whole + 1))
            shifted[lo] += probability * fraction * masses[source]
        masses = shifted
    return Distribution(-half * step, step, masses)


def gaussian_kernel(sigma, step, span=NOISE_SPAN):
    """Masses of a zero-mean Gaussian on a grid of STEP out to SPAN sigma, centred on the middle bin."""
    if sigma == 0:
        return np.ones(1)
    half = int(math.ceil(span * sigma / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step / sigma
    kernel = np.diff(norm.cdf(edges))
    return kernel / kernel.sum()


def add_noise(distribution, sigma):
    """The distribution convolved with Gaussian noise of SIGMA volts rms."""
    sigma = float(sigma)
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"noise {sigma} V rms is not a finite, non-negative number")
    kernel = gaussian_kernel(sigma, distribution.step)
    if kernel.size == 1:
        return distribution
    half = kernel.size // 2
    masses = np.clip(fftconvolve(distribution.masses, kernel), 0.0, None)
    return Distribution(distribution.origin - half * distribution.step, distribution.step, masses)


def mapped(distribution, level_map, step):
    """The distribution of map(x) for x from DISTRIBUTION, on a grid of STEP."""
    x = distribution.grid
    v = apply_level_map(level_map, x)
    keep = distribution.masses > 0
    if np.any(np.diff(v[keep]) <= 0):
        raise ValueError("the level map does not rise over the levels' range, so it cannot be applied")
    origin = math.floor(v[keep].min() / step) * step - step
    size = int(math.ceil((v[keep].max() - origin) / step)) + 3
    masses = np.zeros(size)
    deposit(masses, (v[keep] - origin) / step, distribution.masses[keep])
    return Distribution(origin, step, masses)


@dataclass
class StatisticalEye:
    levels: list
    thresholds: np.ndarray
    lower: np.ndarray
    upper: np.ndarray
    rate: float
    noise_v: float

    @property
    def heights(self):
        """Eye heights at the rate, volts, lowest eye first."""
        return self.upper - self.lower

    @property
    def sides(self):
        """Distance from each threshold to its eye's upper and to its lower edge, volts, shape (3, 2)."""
        return np.column_stack([self.upper - self.thresholds, self.thresholds - self.lower])


def level_distributions(cursors, noise_v=0.0, level_map=None, step=GRID_STEP, levels=LEVEL_VOLTS):
    """The slicer input for each of the four sent levels: ISI, then the level map if given, then noise."""
    cursors = check_cursors(cursors)
    isi = isi_distribution(cursors, step, levels)
    if level_map is not None:
        level_map = check_level_map(level_map)

        # Refuse a map that folds over anywhere within the levels' reach
        reach = cursors[0] * np.max(np.abs(levels)) - isi.origin
        slopes = [level_map["gain"], level_map["gain"] + 3 * level_map["cubic"] * reach ** 2]
        if min(slopes) <= 0:
            raise ValueError(f"the level map's slope falls to {min(slopes):.4g} within +-{reach:.4f} V")
    found = []
    for level in np.asarray(levels, dtype=float):
        shifted = Distribution(isi.origin + cursors[0] * level, step, isi.masses)
        if level_map is not None:
            shifted = mapped(shifted, level_map, step)
        found.append(add_noise(shifted, noise_v))
    return found


def statistical_eye(cursors, noise_v=0.0, rate=TARGET_RATE, level_map=None, step=GRID_STEP, thresholds=None):
    """Eye edges at RATE between adjacent levels, and the thresholds midway between the levels' medians.

    An edge is where the conditional tail of one level holds RATE: the upper edge of an eye is the lower RATE point
    of the level above it, and the lower edge the upper RATE point of the level below.
    """
    distributions = level_distributions(cursors, noise_v, level_map, step)
    medians = np.array([d.median() for d in distributions])
    if thresholds is None:
        thresholds = (medians[:-1] + medians[1:]) / 2
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,) or not np.isfinite(thresholds).all():
        raise ValueError(f"need three finite thresholds, got {thresholds}")
    lower = np.array([d.upper_edge(rate) for d in distributions[:-1]])
    upper = np.array([d.lower_edge(rate) for d in distributions[1:]])
    return StatisticalEye(distributions, thresholds, lower, upper, rate, float(noise_v))


def error_rates(distributions, thresholds, displacement=0.0):
    """Conditional error rates of each eye's two sides, shape (3, 2): the level above falling below its threshold
    raised by DISPLACEMENT, and the level below rising above its threshold lowered by it."""
    rates = np.empty((3, 2))
    for eye, threshold in enumerate(thresholds):
        rates[eye, 0] = distributions[eye + 1].below(threshold + displacement)
        rates[eye, 1] = distributions[eye].above(threshold - displacement)
    return rates
