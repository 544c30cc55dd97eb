"""Horizontal eye opening of the lane model over the interpolator codes"""

import numpy as np

from model import prbs, pulse
from model.afe import PERIOD, PHASES, Afe, AfeParams, sampling_instant

EYES = ("mid", "all")


def _decisions_correct(model, levels, codes, eyes):
    """Whether every symbol of one pattern period decodes correctly at the code in force, noise-free."""
    inputs = model.slicer_input(levels, periodic=True)

    # Symbol n is decided by the half of its position parity, swapped for an odd-first lane
    half = (np.arange(levels.size) & 1) ^ (model.order_in_force == "odd_first")
    thresholds = np.array([[model.threshold(3 * h + k, codes[3 * h + k]) for k in range(3)] for h in range(2)])
    fired = inputs[:, None] > thresholds[half]
    msb = fired[:, 1]
    if eyes == "mid":
        return bool(np.all(msb == (levels >= 2)))
    lsb = fired[:, 0] & ~fired[:, 2]
    gray = np.array([prbs.GRAY_TO_LEVEL[(int(m), int(l))] for m, l in zip(msb, lsb)])
    return bool(np.all(gray == levels))


def error_free_codes(params, codes, eyes="all", pattern="prbs7"):
    """Per interpolator code, whether both halves decide every position of the pattern without an error at the six
    DAC codes.

    eyes "mid" judges the msb alone (the mid slicers), "all" the whole PAM4 decision. Decisions are noise-free and
    offsets are the model's own.
    """
    if not isinstance(params, AfeParams) or params.phase is None:
        raise ValueError("the model needs a phase table to open over the codes")
    if eyes not in EYES:
        raise ValueError(f"eyes must be one of {EYES}, got {eyes!r}")
    codes = [int(c) for c in codes]
    if len(codes) != 6:
        raise ValueError(f"need 6 DAC codes, got {len(codes)}")
    generator, period = {"prbs7": (prbs.prbs7, prbs.PRBS7_PERIOD),
                         "prbs15": (prbs.prbs15, prbs.PRBS15_PERIOD)}[pattern]
    # Two periods, because the period is odd and each half then decides every position of it
    levels = np.tile(prbs.symbol_levels(generator(2 * period)), 2)
    return np.array([_decisions_correct(Afe(params, pattern=pattern, phase=code), levels, codes, eyes)
                     for code in range(PHASES)])


def opening(passes, code):
    """Lowest and highest code of the circular run of passing codes that holds CODE, the lowest possibly above the
    highest after a wrap. Raises ValueError when CODE fails or every code passes."""
    passes = np.asarray(passes, dtype=bool)
    if passes.shape != (PHASES,):
        raise ValueError(f"need {PHASES} pass flags, got shape {passes.shape}")
    code = int(code)
    if not passes[code]:
        raise ValueError(f"code {code} is not error-free")
    if passes.all():
        raise ValueError("every code is error-free, so the opening has no edge")
    low = code
    while passes[(low - 1) % PHASES]:
        low = (low - 1) % PHASES
    high = code
    while passes[(high + 1) % PHASES]:
        high = (high + 1) % PHASES
    return low, high


def centre_offset_ui(params, code, low, high):
    """Instant of CODE less the midpoint of the instants of LOW and HIGH, in UI, through the phase table."""
    early = sampling_instant(params, low)
    late = sampling_instant(params, high)
    if late < early:
        late += PERIOD
    instant = sampling_instant(params, code)
    if instant < early:
        instant += PERIOD
    return (instant - (early + late) / 2) / pulse.UI
