"""Pulse response and level map at the slicer input"""

import math
from numbers import Real

import numpy as np

from model.prbs import LEVEL_VOLTS

# The fewest cursors a pulse may have; a longer record adds post-cursors beyond h8
CURSOR_KEYS = tuple(range(-2, 9))
MAP_KEYS = ("gain", "cubic", "offset")
UI = 500e-12

# Geometric tail past the measured cursors, summing to the mid-band gain. At the outer level the floor moves the
# slicer input by 4 uV, under the statistical eye's grid step.
TAIL_FLOOR = 1e-5
TAIL_LONGEST = 200

# Decay of a tail that cannot start from the last measured cursor, a time constant of about 20 UIs. The
# peak-distortion eye takes the tail's sum alone, so the shape matters to the statistical eye and the model.
TAIL_FALLBACK_RATIO = 0.95

# A tail from the last cursor that would leave more than this share of its sum undelivered takes the fixed decay
TAIL_DROP_SHARE = 0.1


def finite_number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def check_cursors(cursors, at_peak=True):
    """Return the cursors h-2..hN (N at least 8, none missing) as a dict of floats, or raise ValueError.

    The main cursor must be positive and the largest, as it is when the cursors are taken at the pulse peak. With
    at_peak false the cursors may be taken up to half a UI off the peak, where a neighbour can exceed h0, so only a
    positive h0 is required. The rule sum |h_k| >= |DC - h0| (k not 0, DC the sum of every cursor) is the triangle
    inequality, so only a non-finite cursor can break it, and such a set is refused.
    """
    if not isinstance(cursors, dict):
        raise ValueError(f"cursors must be a dict, got {type(cursors).__name__}")
    keys = set(cursors)
    if any(isinstance(k, bool) or not isinstance(k, int) for k in keys):
        raise ValueError(f"cursor keys must be integers, got {sorted(keys, key=str)}")
    last = max(keys, default=CURSOR_KEYS[-1])
    if last < CURSOR_KEYS[-1] or keys != set(range(CURSOR_KEYS[0], last + 1)):
        raise ValueError(f"cursors must be h{CURSOR_KEYS[0]}..hN with N >= {CURSOR_KEYS[-1]}, "
                         f"got keys {sorted(keys, key=str)}")
    checked = {k: finite_number(cursors[k], f"cursor h{k}") for k in sorted(keys)}

    main = checked[0]
    if main <= 0:
        raise ValueError(f"main cursor h0 = {main} is not positive")
    larger = [k for k, v in checked.items() if v > main]
    if larger and at_peak:
        raise ValueError(f"cursors {larger} exceed h0 = {main}, so they were not taken at the pulse peak")
    return checked


def pulse_cursors(pulse_time, pulse, before=2, after=8, ui=UI):
    """Peak delay (s) and cursors h-before..h+after at whole UIs from the peak of a pulse record."""
    pulse_time = np.asarray(pulse_time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if pulse_time.ndim != 1 or pulse_time.shape != pulse.shape:
        raise ValueError(f"pulse record has {pulse_time.size} times for {pulse.size} samples")
    if not (np.isfinite(pulse_time).all() and np.isfinite(pulse).all()):
        raise ValueError("pulse record contains NaN or infinite samples")
    if pulse_time.size < 3 or not np.all(np.diff(pulse_time) > 0):
        raise ValueError("pulse record is too short or out of order")
    index = int(np.argmax(pulse))
    if index == 0 or index == pulse.size - 1:
        raise ValueError("pulse peak lies at the edge of its record")
    peak_delay = float(pulse_time[index])
    cursors = {}
    for k in range(-before, after + 1):
        instant = peak_delay + k * ui
        if not pulse_time[0] <= instant <= pulse_time[-1]:
            raise ValueError(f"cursor {k} at {instant:.3e} s lies outside the pulse record")
        cursors[k] = float(np.interp(instant, pulse_time, pulse))
    return peak_delay, cursors


def check_level_map(level_map, dc=None):
    """Return the map {"gain", "cubic", "offset"} as floats, or raise ValueError.

    With the pulse's DC gain given, the map must also keep the four levels in order.
    """
    if not isinstance(level_map, dict) or set(level_map) != set(MAP_KEYS):
        raise ValueError(f"level map must hold exactly {', '.join(MAP_KEYS)}, got {level_map!r}")
    checked = {key: finite_number(level_map[key], f"level map {key}") for key in MAP_KEYS}
    if dc is not None:
        levels = apply_level_map(checked, finite_number(dc, "DC gain") * LEVEL_VOLTS)
        if not np.all(np.diff(levels) > 0):
            raise ValueError(f"level map puts the four levels out of order: {levels}")
    return checked


def apply_level_map(level_map, x):
    """v = c0 + g1 x + g3 x^3, elementwise."""
    x = np.asarray(x, dtype=float)
    return level_map["offset"] + level_map["gain"] * x + level_map["cubic"] * x ** 3


def linear_response(cursors, side, index):
    """Linear slicer input x[n] = sum_k h_k side[n - k] at the symbol indices INDEX of a driven sequence.

    side holds the matched-load level of each driven symbol in volts, and the driver is idle (0 V) outside it.
    """
    cursors = check_cursors(cursors)
    side = np.asarray(side, dtype=float)
    index = np.asarray(index)
    if side.ndim != 1 or side.size == 0 or not np.isfinite(side).all():
        raise ValueError("driven levels must be a non-empty, finite 1-D sequence")
    if index.ndim != 1 or index.size == 0 or not np.issubdtype(index.dtype, np.integer):
        raise ValueError("symbol indices must be a non-empty 1-D integer sequence")
    x = np.zeros(index.size)
    for k, h in cursors.items():
        source = index - k
        inside = (source >= 0) & (source < side.size)
        x[inside] += h * side[source[inside]]
    return x


def geometric_tail(start, ratio, sign, floor=TAIL_FLOOR, longest=TAIL_LONGEST):
    """Cursors sign * start * ratio^n for n = 1, 2, ..., up to LONGEST of them and none below FLOOR."""
    values = []
    value = start * ratio
    while len(values) < longest and value >= floor:
        values.append(sign * value)
        value *= ratio
    return values


def tail_shape(last, shortfall, floor=TAIL_FLOOR, longest=TAIL_LONGEST):
    """Start, ratio and sign of the tail after a last measured cursor LAST that must add up to SHORTFALL.

    The tail goes on from |LAST| with ratio r = |S| / (|LAST| + |S|), whose infinite sum is exactly |S|. A last
    cursor of the other sign, or one from which the tail would leave more than TAIL_DROP_SHARE of S beyond LONGEST
    cursors, is taken as ripple. The tail then starts from |S| alone and decays by TAIL_FALLBACK_RATIO, which also
    sums to |S|.
    """
    last = finite_number(last, "last cursor")
    shortfall = finite_number(shortfall, "tail sum")
    sign = math.copysign(1.0, shortfall)
    size = abs(shortfall)
    if size == 0.0:
        return 0.0, 0.0, sign
    if last * shortfall > 0:
        ratio = size / (abs(last) + size)
        delivered = math.fsum(geometric_tail(abs(last), ratio, 1.0, floor, longest))
        if size - delivered <= TAIL_DROP_SHARE * size:
            return abs(last), ratio, sign
    ratio = TAIL_FALLBACK_RATIO
    return size * (1 - ratio) / ratio, ratio, sign


def extend_tail(cursors, dc, floor=TAIL_FLOOR, longest=TAIL_LONGEST, at_peak=True):
    """The cursors with a geometric tail after the last one, so that the whole set adds up to the DC level DC.

    Pulse samples add up to the mid-band gain, so the tail must sum to S = DC - sum of the measured cursors. Its
    shape comes from tail_shape. The tail stops at its first cursor below FLOOR or after LONGEST cursors, and the
    rest of S is dropped: DC - sum(result) says how much. A DC level that is not a positive number, or one that
    needs a tail cursor as large as h0, is refused. at_peak is passed on to check_cursors.
    """
    cursors = check_cursors(cursors, at_peak)
    dc = finite_number(dc, "DC gain")
    if dc <= 0:
        raise ValueError(f"DC gain {dc} is not positive")
    last = max(cursors)
    shortfall = dc - math.fsum(cursors.values())
    start, ratio, sign = tail_shape(cursors[last], shortfall, floor, longest)
    tail = geometric_tail(start, ratio, sign, floor, longest) if start else []
    if tail and abs(tail[0]) >= cursors[0]:
        raise ValueError(f"DC gain {dc} needs a tail from h{last + 1} = {tail[0]:.4g}, not below h0 = {cursors[0]:.4g}")
    extended = dict(cursors)
    extended.update({last + 1 + n: value for n, value in enumerate(tail)})
    return check_cursors(extended, at_peak)


def fit_level_map_samples(x, v, dc):
    """Least-squares odd map v = g1 x + g3 x^3 through sampled pairs of linear prediction and slicer input.

    The nominal lane is symmetric, so the map has no offset term. The samples must reach both outer levels, so
    that the cubic term is defined by the data and not by noise.
    """
    x = np.asarray(x, dtype=float)
    v = np.asarray(v, dtype=float)
    if x.ndim != 1 or x.shape != v.shape or x.size < 4:
        raise ValueError(f"need four or more pairs of equal length, got {x.size} and {v.size}")
    if not (np.isfinite(x).all() and np.isfinite(v).all()):
        raise ValueError("level map samples are not finite")
    dc = finite_number(dc, "DC gain")
    if dc <= 0:
        raise ValueError(f"DC gain {dc} is not positive")
    reach = dc * LEVEL_VOLTS[-1]
    if x.max() < 0.5 * reach or x.min() > -0.5 * reach:
        raise ValueError(f"samples span {x.min():.3f} to {x.max():.3f} V, short of the outer levels near +-{reach:.3f} V")
    basis = np.column_stack([x, x ** 3])
    (gain, cubic), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return check_level_map({"gain": float(gain), "cubic": float(cubic), "offset": 0.0}, dc)


def mapped_levels(level_map, dc):
    """The four levels at the slicer input after a long run of each, volts."""
    return apply_level_map(check_level_map(level_map), finite_number(dc, "DC gain") * LEVEL_VOLTS)


def level_mismatch_ratio(levels):
    """RLM = 3 * min(level spacing) / (top - bottom) of four levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.isfinite(levels).all():
        raise ValueError(f"need four finite levels, got {levels}")
    spacing = np.diff(levels)
    if not np.all(spacing > 0):
        raise ValueError(f"levels are out of order: {levels}")
    return float(3 * spacing.min() / (levels[-1] - levels[0]))
