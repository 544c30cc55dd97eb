"""Voltage and timing budget"""

import math
from dataclasses import dataclass

import numpy as np

from model import pda, pulse
from model.prbs import LEVEL_VOLTS

UI = pulse.UI
TARGET_RATE = pda.TARGET_RATE

# Random jitter of the bench clock, and the slicer's own input-referred noise, both stated assumptions
BENCH_CLOCK_JITTER = 1.0e-12
SLICER_NOISE = 1.0e-3

# Bathtub grid: the statistical eye at every PHASE_STEP, its error rates interpolated to JITTER_STEP in log10
PHASE_STEP = 2e-12
PHASE_REACH = 0.6 * UI
JITTER_STEP = 0.1e-12
JITTER_SPAN = 9.0
APERTURE_POINTS = 9

# Off the peak, the cursors may miss this share of the peak set's DC level before the set is refused
DC_TOLERANCE = 0.05

# Voltage bins of the statistical eye's density, for plots
DENSITY_STEP = 1e-3

# Error rates are interpolated between phases in log10, held above this floor, far below any target rate
RATE_FLOOR = 1e-20

# Drift of the trained phase with temperature at tt, for a lane trained anywhere in DRIFT_RANGE_C and run anywhere in
# it. The clock path's code-0 delay is 95.37, 94.21 and 101.24 ps at -40, 27 and 125 C (pi_temp bench, CI run of
# d546084, schematics with the extracted divider). The data path's eye centre, as the RTL trains it on the training
# bench's short model with its ideal interpolator, lies at codes 35, 36 and 37 (signoff sim of the training bench at
# the three temperatures on the sources of b43c4f4). The worst net drift between two of the temperatures is 9.7 ps
# (the eye 15.6 ps later at 125 C than at -40 C, the clock path 5.9 ps), and one code more covers the codes'
# rounding.
DRIFT_ALLOWANCE = 17.5e-12
DRIFT_RANGE_C = (-40, 125)


def total_noise(*parts):
    """Root sum of squares of independent rms figures, refusing any that is not finite and non-negative."""
    values = [float(part) for part in parts]
    if any(not math.isfinite(v) or v < 0 for v in values):
        raise ValueError(f"noise and jitter parts must be finite and non-negative, got {values}")
    return math.sqrt(math.fsum(v * v for v in values))


# Voltage budget

@dataclass
class VoltageBudget:
    linear: pda.StatisticalEye
    mapped: pda.StatisticalEye
    offset_v: float
    placement_v: float

    @property
    def half_eyes(self):
        """Half of each linear statistical eye at the rate, volts."""
        return self.linear.heights / 2

    @property
    def compression(self):
        """Per side of each threshold, what the level map takes from the half eye, volts, shape (3, 2)."""
        return self.half_eyes[:, None] - self.mapped.sides

    @property
    def per_side(self):
        """Half eye, less compression, trimmed offset and placement, per side of each threshold, shape (3, 2)."""
        return self.half_eyes[:, None] - self.compression - self.offset_v - self.placement_v

    @property
    def eye(self):
        """Twice the smallest per-side budget, so that it reads as an eye height."""
        return 2 * float(self.per_side.min())

    @property
    def outer_compression(self):
        """The larger compression of the two outer eyes' four sides, volts."""
        return float(max(self.compression[0].max(), self.compression[2].max()))


def voltage_budget(cursors, level_map, noise_v, dac_lsb_v, rate=TARGET_RATE):
    """The budget at each threshold: the statistical eye with noise at RATE, a trimmed offset of one DAC step and
    half a step of threshold placement, with the outer eyes' compression from the level map."""
    dac_lsb_v = float(dac_lsb_v)
    if not math.isfinite(dac_lsb_v) or dac_lsb_v <= 0:
        raise ValueError(f"DAC step {dac_lsb_v} V is not a positive number")
    linear = pda.statistical_eye(cursors, noise_v, rate)
    mapped = pda.statistical_eye(cursors, noise_v, rate, level_map=level_map)
    return VoltageBudget(linear, mapped, dac_lsb_v, dac_lsb_v / 2)


# Timing budget

def phase_cursors(pulse_time, pulse_values, peak_delay, phase, peak_cursors, before=2, measured=10, aperture=0.0,
                  ui=UI):
    """Cursors of a pulse record sampled PHASE from its peak.

    h-before..h+measured are read from the record, each the mean over an aperture window of width APERTURE centred
    on its instant. Later cursors come from PEAK_CURSORS, the set at the peak with its tail from the mid-band gain, interpolated at
    k + PHASE / UI. The record carries the slicers' kickback at the clock phase of its own run, which in the lane
    moves with the clock, so the small late cursors are taken from the peak's set rather than read off phase.
    """
    pulse_time = np.asarray(pulse_time, dtype=float)
    pulse_values = np.asarray(pulse_values, dtype=float)
    if pulse_time.ndim != 1 or pulse_time.shape != pulse_values.shape or pulse_time.size < 3:
        raise ValueError("the pulse record needs three or more times with one value each")
    if not (np.isfinite(pulse_time).all() and np.isfinite(pulse_values).all()):
        raise ValueError("the pulse record holds values that are not finite")
    if not np.all(np.diff(pulse_time) > 0):
        raise ValueError("the pulse record's times do not rise")
    peak_cursors = pda.check_cursors(peak_cursors)
    offsets = np.linspace(-aperture / 2, aperture / 2, APERTURE_POINTS) if aperture > 0 else np.zeros(1)
    keys = np.arange(-before, measured + 1)
    instants = peak_delay + phase + keys[:, None] * ui + offsets[None, :]
    if instants.min() < pulse_time[0] or instants.max() > pulse_time[-1]:
        raise ValueError(f"cursors h{-before}..h{measured} at phase {phase * 1e12:.1f} ps reach past the pulse record")
    cursors = {int(k): float(v) for k, v in zip(keys, np.interp(instants, pulse_time, pulse_values).mean(axis=1))}

    # Continue with the peak's late cursors, shifted by the phase
    peak_keys = np.array(sorted(peak_cursors), dtype=float)
    peak_values = np.array([peak_cursors[int(k)] for k in peak_keys])
    for k in range(measured + 1, int(peak_keys[-1]) + 1):
        cursors[k] = float(np.interp(k + phase / ui, peak_keys, peak_values, right=0.0))
    return pda.check_cursors(cursors)


def with_jitter(fine_phases, rates, jitter_s):
    """Error rates averaged over Gaussian random jitter of JITTER_S rms, on a uniform phase grid."""
    step = fine_phases[1] - fine_phases[0]
    weights = pda.gaussian_kernel(jitter_s, step, JITTER_SPAN)
    half = weights.size // 2
    padded = np.concatenate([np.full(half, rates[0]), rates, np.full(half, rates[-1])])
    return np.convolve(padded, weights, mode="valid")


def open_interval(phases, rates, rate=TARGET_RATE):
    """The widest run of phases whose error rate is at most RATE, as (first, last), or None."""
    good = rates <= rate
    best, start = None, None
    for index, flag in enumerate(np.append(good, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = None
    if best is None:
        return None
    return float(phases[best[0]]), float(phases[best[1]])


@dataclass
class Bathtub:
    phases: np.ndarray
    rates: np.ndarray
    fine_phases: np.ndarray
    eye_rates: np.ndarray
    lane_rates: np.ndarray
    edges: np.ndarray
    interval: tuple
    rate: float
    density_grid: np.ndarray
    density: np.ndarray

    @property
    def width(self):
        """Width of the widest phase range where the smallest eye's error rate is at most the target, seconds."""
        if self.interval is None:
            return 0.0
        return self.interval[1] - self.interval[0]


def bathtub(pulse_time, pulse_values, peak_delay, peak_cursors, thresholds, noise_v, jitter_s, duty_error_s=0.0,
            aperture_s=0.0, displacement_v=0.0, level_map=None, rate=TARGET_RATE, phase_step=PHASE_STEP,
            reach=PHASE_REACH, fine_step=JITTER_STEP, ui=UI):
    """Error rate of the smallest eye over the sampling phase, with noise, random jitter, the duty-cycle error
    between the two halves and the slicer's aperture window.

    At each phase the error rates of both sides of the three thresholds come from the statistical eye, with each
    threshold moved by DISPLACEMENT_V against the side under test. They are averaged over the jitter on a fine grid.
    The even half samples DUTY_ERROR_S / 2 early and the odd half as much late, and the lane's rate at a phase is
    the worse of the two.
    """
    for name, value in (("jitter", jitter_s), ("duty-cycle error", duty_error_s), ("aperture", aperture_s),
                        ("displacement", displacement_v)):
        if not math.isfinite(float(value)):
            raise ValueError(f"{name} {value} is not finite")
    if jitter_s < 0 or aperture_s < 0 or displacement_v < 0:
        raise ValueError("jitter, aperture and displacement must not be negative")
    peak_cursors = pda.check_cursors(peak_cursors)
    dc = math.fsum(peak_cursors.values())

    # Rates and eye edges of every side at each phase
    count = int(round(reach / phase_step))
    phases = np.arange(-count, count + 1) * phase_step
    rates = np.empty((phases.size, 3, 2))
    edges = np.empty((phases.size, 3, 2))
    reach_v = max(abs(v) for v in LEVEL_VOLTS) * math.fsum(abs(v) for v in peak_cursors.values()) + 8 * noise_v
    density_grid = np.arange(-reach_v, reach_v + DENSITY_STEP, DENSITY_STEP)
    density = np.zeros((phases.size, density_grid.size - 1))
    for index, phase in enumerate(phases):
        cursors = phase_cursors(pulse_time, pulse_values, peak_delay, phase, peak_cursors, aperture=aperture_s, ui=ui)
        pda.check_sum(cursors, dc, tolerance=DC_TOLERANCE * dc)
        distributions = pda.level_distributions(cursors, noise_v, level_map)
        rates[index] = pda.error_rates(distributions, thresholds, displacement_v)
        edges[index, :, 0] = [d.upper_edge(rate) for d in distributions[:-1]]
        edges[index, :, 1] = [d.lower_edge(rate) for d in distributions[1:]]
        for distribution in distributions:
            bins = np.floor((distribution.grid - density_grid[0]) / DENSITY_STEP).astype(int)
            inside = (bins >= 0) & (bins < density.shape[1])
            density[index] += np.bincount(bins[inside], distribution.masses[inside], density.shape[1]) / 4

    # Average over the jitter in log10 between grid points
    fine = np.arange(phases[0], phases[-1] + fine_step / 2, fine_step)
    logs = np.log10(np.maximum(rates.reshape(phases.size, 6), RATE_FLOOR))
    jittered = np.empty((fine.size, 6))
    for column in range(6):
        jittered[:, column] = with_jitter(fine, 10 ** np.interp(fine, phases, logs[:, column]), jitter_s)
    eye_rates = jittered.reshape(fine.size, 3, 2).max(axis=2)

    # Both halves, the aperture window's mean already in the cursors
    worst = eye_rates.max(axis=1)
    even = np.interp(fine - duty_error_s / 2, fine, worst, left=1.0, right=1.0)
    odd = np.interp(fine + duty_error_s / 2, fine, worst, left=1.0, right=1.0)
    lane_rates = np.maximum(even, odd)
    interval = open_interval(fine, lane_rates, rate)
    if interval is not None and (interval[0] <= fine[0] or interval[1] >= fine[-1]):
        raise ValueError(f"the eye is still open at the end of the phase scan (+-{reach * 1e12:.0f} ps)")
    return Bathtub(phases, rates, fine, eye_rates, lane_rates, edges, interval, rate, density_grid, density)


def trained_margin(interval, phase, allowance=DRIFT_ALLOWANCE):
    """Early and late timing margins (s) of a sampling PHASE about the open INTERVAL, each less the drift
    ALLOWANCE, and twice the smaller of them, the margin that holds in both directions.

    A phase outside the interval gives a negative side. A closed eye (no interval) gives no sides and no margin.
    """
    for name, value in (("phase", phase), ("allowance", allowance)):
        if not math.isfinite(float(value)):
            raise ValueError(f"{name} {value} is not finite")
    if allowance < 0:
        raise ValueError(f"allowance {allowance} is negative")
    if interval is None:
        return None, None, 0.0
    early_edge, late_edge = (float(v) for v in interval)
    if not (math.isfinite(early_edge) and math.isfinite(late_edge)) or late_edge <= early_edge:
        raise ValueError(f"interval {interval} is not an open range")
    early = phase - early_edge - allowance
    late = late_edge - phase - allowance
    return early, late, 2 * min(early, late)
