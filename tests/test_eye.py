"""Eye height and opening tests"""

import time as clock

import numpy as np
import pytest

from benches.lane.eye import centring, eye_min, eyes, openings
from model.prbs import pam4_prbs7_symbols

# Two samples per level, eyes of 160, 170 and 140 mV
VALUES = np.array([-0.30, -0.28, -0.12, -0.08, 0.09, 0.13, 0.27, 0.31])
LEVELS = np.array([0, 0, 1, 1, 2, 2, 3, 3])


def test_known_heights():
    print("checking known eyes")
    heights, centres = eyes(VALUES, LEVELS)
    assert heights == pytest.approx([0.16, 0.17, 0.14], abs=1e-12)
    assert centres == pytest.approx([-0.20, 0.005, 0.20], abs=1e-12)
    assert eye_min(VALUES, LEVELS) == pytest.approx(0.14, abs=1e-12)


def test_order_does_not_matter():
    print("checking shuffled and reversed inputs")
    rng = np.random.default_rng(3)
    for order in (rng.permutation(VALUES.size), np.arange(VALUES.size)[::-1]):
        heights, _ = eyes(VALUES[order], LEVELS[order])
        assert heights == pytest.approx([0.16, 0.17, 0.14], abs=1e-12)


def test_smallest_eye_in_either_place():
    print("checking the smallest eye at the bottom and at the top")
    low = VALUES.copy()
    low[1] = -0.20
    assert eye_min(low, LEVELS) == pytest.approx(0.08, abs=1e-12)
    high = VALUES.copy()
    high[6] = 0.20
    assert eye_min(high, LEVELS) == pytest.approx(0.07, abs=1e-12)


def test_closed_eye_is_negative():
    print("checking a closed eye")
    closed = VALUES.copy()
    closed[3] = 0.12
    heights, _ = eyes(closed, LEVELS)
    assert heights[1] == pytest.approx(-0.03, abs=1e-12)
    assert eye_min(closed, LEVELS) == pytest.approx(-0.03, abs=1e-12)


def test_bad_inputs():
    with pytest.raises(ValueError):
        eyes(VALUES[:6], LEVELS[:6])
    with pytest.raises(ValueError):
        eyes(VALUES, LEVELS[:-1])
    nan = VALUES.copy()
    nan[2] = np.nan
    with pytest.raises(ValueError):
        eyes(nan, LEVELS)
    with pytest.raises(ValueError):
        eyes(VALUES, np.where(LEVELS == 3, 4, LEVELS))
    with pytest.raises(ValueError):
        eye_min([], [])


# Piecewise-linear PAM4 records, symbol n centred at START + n UI with its ramps centred on the symbol boundaries
UI = 500e-12
START = 2e-9
VOLTS = np.array([-0.3, -0.1, 0.1, 0.3])
THRESHOLDS = [-0.2, 0.0, 0.2]
SYMBOLS = pam4_prbs7_symbols(300)
JUDGED = np.arange(2, 297)
PS = 1e-12


def record(levels=SYMBOLS, rise=120e-12, fall=120e-12, spacing=2e-12, jitter=0.0):
    volts = VOLTS[levels] + np.random.default_rng(5).uniform(-jitter, jitter, levels.size)
    times, values = [START - 2 * UI], [volts[0]]
    for n in range(levels.size - 1):
        if volts[n] == volts[n + 1]:
            continue
        ramp = rise if volts[n + 1] > volts[n] else fall
        boundary = START + (n + 0.5) * UI
        times += [boundary - ramp / 2, boundary + ramp / 2]
        values += [volts[n], volts[n + 1]]
    times.append(START + levels.size * UI)
    values.append(volts[-1])

    # Resample on an even grid unless the corners are wanted
    if spacing is None:
        return np.array(times), np.array(values)
    grid = np.arange(times[0], times[-1], spacing)
    return grid, np.interp(grid, times, values)


def analytic(threshold, rise=120e-12, fall=120e-12):
    """Early and late edges of one eye about its symbol centres, from every pair of levels that crosses it."""
    early, late = [], []
    for a in VOLTS:
        for b in VOLTS:
            if (a > threshold) == (b > threshold):
                continue
            ramp = rise if b > a else fall
            crossing = ramp * ((threshold - a) / (b - a) - 0.5)
            early.append(crossing - UI / 2)
            late.append(crossing + UI / 2)
    return max(early), min(late)


def measure(offset, thresholds=THRESHOLDS, symbols=JUDGED, **options):
    time, signal = record(**options)
    return openings(time, signal, START + symbols * UI + offset, symbols, SYMBOLS, thresholds)


def halves(even_offset, odd_offset, even_thresholds=THRESHOLDS, odd_thresholds=THRESHOLDS):
    even, odd = JUDGED[JUDGED % 2 == 0], JUDGED[JUDGED % 2 == 1]
    return {"ck_e": (START + even * UI + even_offset, even, even_thresholds),
            "ck_o": (START + odd * UI + odd_offset, odd, odd_thresholds)}


def test_known_openings():
    # 120 ps ramps: the earliest crossing of the lo and hi thresholds comes 20 ps into a ramp and of the mid one
    # 30 ps, so the eyes span +-210, +-220 and +-210 ps about the symbol centres
    for offset, sign in ((-40 * PS, 1), (40 * PS, -1)):
        print(f"checking the openings with the instants {offset / PS:+.0f} ps off the eye centres")
        found = measure(offset)
        for eye, half_width in enumerate((210 * PS, 220 * PS, 210 * PS)):
            assert found[eye].eye == eye
            assert found[eye].early == pytest.approx(-half_width - offset, abs=0.5 * PS)
            assert found[eye].late == pytest.approx(half_width - offset, abs=0.5 * PS)
            assert found[eye].width == pytest.approx(2 * half_width, abs=0.5 * PS)
            assert found[eye].centre == pytest.approx(sign * 40 * PS, abs=0.5 * PS)
            assert found[eye].shift == 0


def test_uneven_ramps():
    print("checking openings between 160 ps rises and 80 ps falls")
    thresholds = [-0.2, 0.06, 0.2]
    found = measure(17 * PS, thresholds, rise=160e-12, fall=80e-12)
    for eye, threshold in enumerate(thresholds):
        early, late = analytic(threshold, rise=160e-12, fall=80e-12)
        print(f"  eye {eye}: {found[eye].early / PS:.2f} to {found[eye].late / PS:.2f} ps, "
              f"expected {(early - 17 * PS) / PS:.2f} to {(late - 17 * PS) / PS:.2f} ps")
        assert found[eye].early == pytest.approx(early - 17 * PS, abs=0.5 * PS)
        assert found[eye].late == pytest.approx(late - 17 * PS, abs=0.5 * PS)

    # Report the narrowest eye's centre, not the furthest one
    print("checking that the centre offset is the narrowest eye's")
    time, signal = record(rise=160e-12, fall=80e-12)
    result = centring(halves(17 * PS, 17 * PS, thresholds, thresholds), time, signal, SYMBOLS)
    early, late = analytic(0.06, rise=160e-12, fall=80e-12)
    assert result.smallest == {"ck_e": 1, "ck_o": 1}
    assert result.centre_offset_ui == pytest.approx(abs((early + late) / 2 - 17 * PS) / UI, abs=0.001)
    assert result.centre_offset_ui < 0.01


def test_window_that_wraps():
    for offset in (0.45 * UI, -0.45 * UI):
        print(f"checking an opening across half a UI with the instants {offset / PS:+.0f} ps off the eye centres")
        found = measure(offset)
        for eye, half_width in enumerate((210 * PS, 220 * PS, 210 * PS)):
            assert found[eye].early == pytest.approx(-half_width - offset, abs=0.5 * PS)
            assert found[eye].late == pytest.approx(half_width - offset, abs=0.5 * PS)
            assert found[eye].centre == pytest.approx(-offset, abs=0.5 * PS)
            assert found[eye].shift == 0

    # Label each instant with the symbol 0.55 UI after it, so that the earlier symbol's opening is the nearer one
    print("checking instants labelled with the farther symbol")
    found = measure(-0.55 * UI)
    for eye, half_width in enumerate((210 * PS, 220 * PS, 210 * PS)):
        assert found[eye].early == pytest.approx(-half_width - 0.45 * UI, abs=0.5 * PS)
        assert found[eye].late == pytest.approx(half_width - 0.45 * UI, abs=0.5 * PS)
        assert found[eye].shift == -1


def test_edges_follow_below_a_step():
    print("checking that the edges move with the instants and not with the grid")
    time, signal = record(spacing=None)
    instants = START + JUDGED * UI
    reference = openings(time, signal, instants, JUDGED, SYMBOLS, THRESHOLDS)
    moved = openings(time, signal, instants + 0.37 * PS, JUDGED, SYMBOLS, THRESHOLDS)
    coarse = openings(time, signal, instants, JUDGED, SYMBOLS, THRESHOLDS, step=2.5 * PS)
    for eye in range(3):
        assert moved[eye].early == pytest.approx(reference[eye].early - 0.37 * PS, abs=0.01 * PS)
        assert moved[eye].late == pytest.approx(reference[eye].late - 0.37 * PS, abs=0.01 * PS)
        assert coarse[eye].early == pytest.approx(reference[eye].early, abs=0.01 * PS)
        assert coarse[eye].late == pytest.approx(reference[eye].late, abs=0.01 * PS)


def test_closed_opening():
    print("checking a mid threshold on a level, then levels scattered past the thresholds")
    with pytest.raises(ValueError, match="mid eye is closed"):
        measure(0.0, [-0.2, 0.1, 0.2])
    with pytest.raises(ValueError, match="closed"):
        measure(0.0, jitter=0.12)


def test_bad_opening_inputs():
    print("checking garbled opening inputs")
    time, signal = record()
    instants = START + JUDGED * UI

    # Record
    nan = signal.copy()
    nan[1000] = np.nan
    with pytest.raises(ValueError):
        openings(time, nan, instants, JUDGED, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time[:-1], signal, instants, JUDGED, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time[:1], signal[:1], instants, JUDGED, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time[::-1], signal, instants, JUDGED, SYMBOLS, THRESHOLDS)

    # Instants and symbols
    with pytest.raises(ValueError):
        openings(time, signal, instants[:-1], JUDGED, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time, signal, [], [], SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time, signal, np.where(JUDGED == 9, np.nan, instants), JUDGED, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time, signal, instants, JUDGED + 4, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time, signal, instants, JUDGED - 3, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time, signal, instants, JUDGED + 0.5, SYMBOLS, THRESHOLDS)
    with pytest.raises(ValueError):
        openings(time, signal, instants, JUDGED, np.where(SYMBOLS == 3, 4, SYMBOLS), THRESHOLDS)
    with pytest.raises(ValueError, match="at least 16"):
        openings(time, signal, instants[:15], JUDGED[:15], SYMBOLS, THRESHOLDS)

    # Thresholds and grid
    for thresholds in ([0.0, -0.2, 0.2], [-0.2, 0.0, 0.0], [-0.2, 0.2], [-0.2, np.nan, 0.2]):
        with pytest.raises(ValueError):
            openings(time, signal, instants, JUDGED, SYMBOLS, thresholds)
    with pytest.raises(ValueError):
        openings(time, signal, instants, JUDGED, SYMBOLS, THRESHOLDS, step=0.0)

    # Halves
    with pytest.raises(ValueError):
        centring({}, time, signal, SYMBOLS)
    with pytest.raises(ValueError, match="ck_o"):
        centring({"ck_e": (instants, JUDGED, THRESHOLDS), "ck_o": (instants, JUDGED, [0.2, 0.0, -0.2])},
                 time, signal, SYMBOLS)


def test_worst_half_either_order():
    time, signal = record()
    for even_offset, odd_offset, worst in ((60 * PS, -30 * PS, "ck_e"), (-30 * PS, 60 * PS, "ck_o")):
        print(f"checking halves {even_offset / PS:+.0f} and {odd_offset / PS:+.0f} ps off, {worst} the worse")
        result = centring(halves(even_offset, odd_offset), time, signal, SYMBOLS)
        assert result.half == worst
        assert result.eye == 0
        assert result.centre_offset_ui == pytest.approx(60 * PS / UI, abs=0.001)
        assert result.openings[worst][0].centre == pytest.approx(-60 * PS, abs=0.5 * PS)
        other = "ck_o" if worst == "ck_e" else "ck_e"
        assert result.openings[other][0].centre == pytest.approx(30 * PS, abs=0.5 * PS)


def test_narrowest_eye_either_place():
    time, signal = record()
    # Widths 404, 440 and 420 ps, then 420, 440 and 404 ps, then 420, 386 and 420 ps
    for thresholds, narrowest in (([-0.12, 0.0, 0.2], 0), ([-0.2, 0.0, 0.12], 2), ([-0.2, 0.09, 0.2], 1)):
        print(f"checking thresholds {thresholds}, eye {narrowest} the narrowest")
        result = centring(halves(-20 * PS, 50 * PS, thresholds, THRESHOLDS), time, signal, SYMBOLS)
        widths = [opening.width for opening in result.openings["ck_e"]]
        early, late = analytic(thresholds[narrowest])
        assert widths[narrowest] == pytest.approx(late - early, abs=0.5 * PS)
        assert int(np.argmin(widths)) == narrowest
        assert result.smallest["ck_e"] == narrowest

    # Ties go to the lower eye
    print("checking that the equal lo and hi eyes give the lo one")
    result = centring(halves(-20 * PS, 50 * PS), time, signal, SYMBOLS)
    widths = [opening.width for opening in result.openings["ck_o"]]
    assert widths[0] == pytest.approx(widths[2], abs=1e-15)
    assert result.smallest == {"ck_e": 0, "ck_o": 0}
    assert (result.half, result.eye) == ("ck_o", 0)
    assert result.centre_offset_ui == pytest.approx(50 * PS / UI, abs=0.001)


def test_opening_cost():
    print("timing 140 instants against a 15 000 point record")
    levels = SYMBOLS[:150]
    time, signal = record(levels)
    grid = np.linspace(time[0], time[-1], 15000)
    symbols = np.arange(4, 144)
    start = clock.process_time()
    openings(grid, np.interp(grid, time, signal), START + symbols * UI, symbols, levels, THRESHOLDS)
    spent = clock.process_time() - start
    print(f"  {spent * 1e3:.0f} ms")
    assert spent < 1.0
