"""Sampling margin at the slicer input"""

import math
from numbers import Real

import numpy as np

from model.prbs import check_levels


def sampling_margin(values, levels, thresholds):
    """Least distance (volts) from a sample to the nearest threshold of its level, negative for a wrong decision.

    values holds the slicer input at each sampling instant, levels the sent level of each, and thresholds one
    row (lo, mid, hi) a sample, because each half has its own. Every level must occur.
    """
    values = np.asarray(values, dtype=float)
    levels = check_levels(levels)
    thresholds = np.asarray(thresholds, dtype=float)
    if values.ndim != 1 or values.shape != levels.shape or thresholds.shape != (values.size, 3):
        raise ValueError(f"{values.size} values, {levels.size} levels and thresholds of shape {thresholds.shape} "
                         "do not match")
    if not (np.isfinite(values).all() and np.isfinite(thresholds).all()):
        raise ValueError("values or thresholds contain NaN or infinite samples")
    missing = [level for level in range(4) if not np.any(levels == level)]
    if missing:
        raise ValueError(f"no samples of level {missing}")

    # Distance above the threshold below and below the threshold above
    lo, mid, hi = thresholds.T
    floor = np.stack([np.full(values.size, -np.inf), lo, mid, hi])
    ceiling = np.stack([lo, mid, hi, np.full(values.size, np.inf)])
    column = np.arange(values.size)
    above = values - floor[levels, column]
    below = ceiling[levels, column] - values
    return float(np.minimum(above, below).min())


def margin_error_pct(model, transistors):
    """100 * |model - transistors| / |transistors|; a closed eye on transistors cannot be judged."""
    for name, value in (("model", model), ("transistor", transistors)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{name} margin must be a finite number, got {value!r}")
    if transistors <= 0:
        raise ValueError(f"transistor margin {transistors * 1e3:.2f} mV leaves no open eye to compare against")
    return 100 * abs(model - transistors) / abs(transistors)
