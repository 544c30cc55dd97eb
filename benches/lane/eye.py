"""Eye heights and openings at the slicer inputs"""

from dataclasses import dataclass

import numpy as np

from benches.lane import waves
from benches.lane.lanedeck import UI
from model.prbs import check_levels

EYE_NAMES = ("lo", "mid", "hi")
STEP = 1e-12
MIN_JUDGED = 16
TIE = 1e-15

# An opening is judged against one symbol throughout, the instant's own or a neighbour, rather than switching symbol
# at +-ui/2: an opening that straddles half a UI is then measured whole instead of being cut at the switch.
SHIFTS = (-1, 0, 1)


@dataclass(frozen=True)
class Opening:
    eye: int
    early: float
    late: float
    width: float
    centre: float
    shift: int


@dataclass(frozen=True)
class Centring:
    openings: dict
    smallest: dict
    centre_offset_ui: float
    half: str
    eye: int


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


def _check_opening_inputs(time, signal, instants, index, levels, thresholds, ui, step):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"{np.size(time)} time points for {np.size(signal)} signal points")
    if time.size < 2:
        raise ValueError(f"record of {time.size} points, at least 2 needed")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise ValueError("record has NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")

    # Check the instants and their symbols
    instants = np.asarray(instants, dtype=float)
    index = np.asarray(index)
    if instants.ndim != 1 or instants.shape != index.shape:
        raise ValueError(f"{np.size(instants)} instants for {np.size(index)} symbol indices")
    if instants.size == 0:
        raise ValueError("no sampling instants")
    if not np.isfinite(instants).all():
        raise ValueError("sampling instants must be finite")
    if index.dtype.kind == "f" and np.isfinite(index).all() and (index == np.rint(index)).all():
        index = index.astype(np.int64)
    if index.dtype.kind not in "iu":
        raise ValueError("symbol indices must be integers")
    levels = check_levels(levels)
    if index.min() < 0 or index.max() >= levels.size:
        raise ValueError(f"symbol indices {index.min()} to {index.max()} leave the {levels.size} levels")
    index = index.astype(np.int64)

    # Check the thresholds and the grid
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,):
        raise ValueError(f"{thresholds.size} thresholds, lo, mid and hi needed")
    if not np.isfinite(thresholds).all() or not (np.diff(thresholds) > 0).all():
        raise ValueError(f"thresholds {thresholds.tolist()} must be finite and rise from lo to hi")
    if not (np.isfinite(ui) and np.isfinite(step) and 0 < 2 * step <= ui):
        raise ValueError(f"grid step {step!r} s must be positive and at most half the UI {ui!r} s")
    return time, signal, instants, index, levels, thresholds


def _runs(passing):
    padded = np.concatenate(([0], passing.astype(np.int8), [0]))
    change = np.flatnonzero(np.diff(padded))
    return list(zip(change[0::2], change[1::2] - 1))


def _edge(offsets, margin, judged, right, inner, outer):
    if outer < 0 or outer >= offsets.size:
        return offsets[inner]

    # Stay on the last passing offset when a failing instant was not judged there, as at the record's ends: its
    # margin has no point to interpolate from
    failing = judged[outer] & ~right[outer]
    crossing = failing & judged[inner]
    if not crossing.any() or (failing & ~judged[inner]).any():
        return offsets[inner]

    # Take the first zero crossing among the failing instants
    before, after = margin[inner, crossing], margin[outer, crossing]
    drop = before - after
    fraction = np.where(drop > 0, before / np.where(drop > 0, drop, 1.0), 0.0)
    return offsets[inner] + (offsets[outer] - offsets[inner]) * float(np.clip(fraction, 0.0, 1.0).min())


def _nearness(candidate):
    holds_zero, early, late, shift = candidate
    centre = (early + late) / 2
    return not holds_zero, abs(centre), -centre, abs(shift)


def openings(time, signal, instants, index, levels, thresholds, ui=UI, step=STEP):
    """Return the lo, mid and hi eyes' horizontal openings (s) about one half's sampling instants.

    Each offset of the grid from -ui to +ui passes when every judged sample, taken at instant + offset, lies on the
    correct side of the eye's threshold; an opening is a run of passing offsets, refined to the zero of its worst
    margin at each end. The run that holds offset 0 is taken, or else the one centred nearest 0 that reaches within
    half a UI of it. A positive centre lies after the instants.
    """
    time, signal, instants, index, levels, thresholds = _check_opening_inputs(
        time, signal, instants, index, levels, thresholds, ui, step)

    # Lay the offset grid, nudging the counts so that a step that divides the UI keeps its end points
    count = int(np.floor(ui / step * (1 + 1e-9)))
    half_count = int(np.floor(ui / 2 / step * (1 + 1e-9)))
    offsets = np.arange(-count, count + 1) * step
    zero = count

    # Sample the record at every shifted instant
    shifted = instants[None, :] + offsets[:, None]
    inside = (shifted >= time[0]) & (shifted <= time[-1])
    judged_at_zero = int(np.count_nonzero(inside[zero]))
    if judged_at_zero < MIN_JUDGED:
        raise ValueError(f"{judged_at_zero} instants inside the record, at least {MIN_JUDGED} needed")
    samples = np.zeros(shifted.shape)
    samples[inside] = waves.sample(time, signal, shifted[inside])

    # Judge each offset against each symbol shift
    candidates = [[] for _ in EYE_NAMES]
    for shift in SHIFTS:
        symbol = index + shift
        valid = (symbol >= 0) & (symbol < levels.size)
        high = levels[np.clip(symbol, 0, levels.size - 1)][:, None] >= np.arange(1, 4)
        judged = inside & valid
        margin = np.where(high, samples[:, :, None] - thresholds, thresholds - samples[:, :, None])
        right = np.where(high, margin > 0, margin >= 0) | ~judged[:, :, None]
        enough = np.count_nonzero(judged, axis=1) >= MIN_JUDGED
        passing = right.all(axis=1) & enough[:, None]

        # Refine the runs that reach within half a UI
        for eye in range(len(EYE_NAMES)):
            for first, last in _runs(passing[:, eye]):
                if first > zero + half_count or last < zero - half_count:
                    continue
                early = _edge(offsets, margin[:, :, eye], judged, right[:, :, eye], first, first - 1)
                late = _edge(offsets, margin[:, :, eye], judged, right[:, :, eye], last, last + 1)
                holds_zero = first <= zero <= last
                candidates[eye].append((holds_zero, early, late, shift))

    # Pick each eye's opening, the one holding offset 0 first, then the nearest centre, then the later one
    result = []
    for eye, name in enumerate(EYE_NAMES):
        if not candidates[eye]:
            raise ValueError(f"the {name} eye is closed: no offset within half a UI of the instants passes")
        _, early, late, shift = min(candidates[eye], key=_nearness)
        early, late = float(early), float(late)
        result.append(Opening(eye, early, late, late - early, (early + late) / 2, shift))
    return result


def centring(halves, time, signal, levels, ui=UI, step=STEP):
    """Return each half's openings and narrowest eye, and the largest narrowest-eye centre offset in UI.

    halves maps each half's name to its (instants, index, thresholds). Eyes within TIE of the narrowest go to the
    lower eye, halves within TIE of the largest offset to the earlier half.
    """
    if not halves:
        raise ValueError("no halves to measure")
    per_half, smallest = {}, {}
    worst_half, worst_eye, worst = None, None, 0.0
    for half, entry in halves.items():
        if len(entry) != 3:
            raise ValueError(f"{half}: expected (instants, index, thresholds)")
        instants, index, thresholds = entry
        try:
            found = openings(time, signal, instants, index, levels, thresholds, ui, step)
        except ValueError as error:
            raise ValueError(f"{half}: {error}") from None

        # Pick the narrowest eye
        narrowest = 0
        for eye in range(1, len(found)):
            if found[eye].width < found[narrowest].width - TIE:
                narrowest = eye
        per_half[half] = found
        smallest[half] = narrowest

        # Keep the half whose narrowest eye sits furthest off
        offset = abs(found[narrowest].centre)
        if worst_half is None or offset > worst + TIE:
            worst_half, worst_eye, worst = half, narrowest, offset
    return Centring(per_half, smallest, worst / ui, worst_half, worst_eye)
