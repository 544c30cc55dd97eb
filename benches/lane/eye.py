"""Eye heights at the slicer inputs"""

import numpy as np

from model.prbs import check_levels


def eyes(values, levels):
    """Return the three eye heights and centres, in the units of values."""
    values = np.asarray(values, dtype=float)
    levels = check_levels(levels)
    if values.ndim != 1 or values.shape != levels.shape:
        raise ValueError(f"{values.size} values for {levels.size} levels")
    if not np.isfinite(values).all():
        raise ValueError("values contain NaN or infinite samples")

    # Find the extremes of each level
    lowest = np.empty(4)
    highest = np.empty(4)
    for level in range(4):
        group = values[levels == level]
        if group.size == 0:
            raise ValueError(f"no samples of level {level}")
        lowest[level] = group.min()
        highest[level] = group.max()

    heights = lowest[1:] - highest[:-1]
    centres = (lowest[1:] + highest[:-1]) / 2
    return heights, centres


def eye_min(values, levels):
    """Return the smallest of the three eye heights."""
    heights, _ = eyes(values, levels)
    return float(heights.min())
