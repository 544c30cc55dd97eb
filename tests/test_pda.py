"""Peak-distortion and statistical eye tests"""

import itertools
import math

import numpy as np
import pytest
from scipy.stats import norm

from model import pda, prbs

A = prbs.LEVEL_VOLTS[2]
Q = norm.isf(1e-12)

# Hand-worked pulse: h-1 0.02, h0 0.6, h1 0.1, h2 -0.05, so sum |h_k| = 0.17 and 3 sum = 0.51.
# The worst eye is 2 a (0.6 - 0.51) = 2 * 0.13333 * 0.09 = 0.024 V.
HAND = {-2: 0.0, -1: 0.02, 0: 0.6, 1: 0.1, 2: -0.05, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.0, 7: 0.0, 8: 0.0}


def single(h0, **extra):
    cursors = {k: 0.0 for k in range(-2, 9)}
    cursors[0] = h0
    cursors.update({int(k[1:]): v for k, v in extra.items()})
    return cursors


def test_worst_eye_of_a_hand_worked_pulse():
    print("peak-distortion eye of h-1 0.02, h0 0.6, h1 0.1, h2 -0.05")
    assert pda.worst_eye(HAND) == pytest.approx(0.024, abs=1e-12)


def test_worst_eye_against_every_symbol_sequence():
    print("peak-distortion eye against an enumeration of all 4^3 neighbour sequences")
    others = [(k, v) for k, v in HAND.items() if k != 0 and v != 0]
    isi = [sum(v * s for (_, v), s in zip(others, symbols))
           for symbols in itertools.product(prbs.LEVEL_VOLTS, repeat=len(others))]
    eyes = [(HAND[0] * prbs.LEVEL_VOLTS[i + 1] + min(isi)) - (HAND[0] * prbs.LEVEL_VOLTS[i] + max(isi))
            for i in range(3)]
    assert min(eyes) == pytest.approx(pda.worst_eye(HAND), abs=1e-12)


def test_worst_eye_is_negative_when_closed():
    print("a pulse with more ISI than a third of h0 gives a closed, negative eye")
    closed = {**HAND, 1: 0.2}
    assert pda.worst_eye(closed) == pytest.approx(2 * A * (0.6 - 3 * 0.27), abs=1e-12)
    assert pda.worst_eye(closed) < 0


@pytest.mark.parametrize("cursors", [
    {**HAND, 1: math.nan}, {**HAND, 2: math.inf}, {**HAND, 0: 0.0}, {**HAND, 0: -0.6},
    {k: v for k, v in HAND.items() if k != 0}, {**HAND, 1: "0.1"}, {**HAND, 1: True}, {}, [0.6]])
def test_garbled_cursors_are_refused(cursors):
    print(f"refuse {cursors!r}")
    with pytest.raises(ValueError):
        pda.worst_eye(cursors)


def test_a_stated_dc_level_beyond_the_cursor_sum_is_refused():
    # sum |h_k| (k not 0) = 0.17, so a DC of 0.75 (|DC - h0| = 0.15) passes and one of 0.9 (0.30) cannot be
    print("cursor sum against a stated DC level")
    assert pda.check_sum(HAND, 0.75)[0] == 0.6
    assert pda.check_sum(HAND, 0.6 - 0.17)[0] == 0.6
    with pytest.raises(ValueError):
        pda.check_sum(HAND, 0.9)
    with pytest.raises(ValueError):
        pda.check_sum(HAND, 0.6 - 0.2)
    with pytest.raises(ValueError):
        pda.check_sum(HAND, math.nan)


def test_single_cursor_with_gaussian_noise_against_the_closed_form():
    # Levels h0 s with s = +-a, +-3a, noise 2 mV rms: every eye is 2 a h0 - 2 Q sigma at 1e-12,
    # 2 * 0.13333 * 0.5 - 2 * 7.0345 * 0.002 = 0.133333 - 0.028138 = 0.105195 V
    sigma = 2e-3
    eye = pda.statistical_eye(single(0.5), noise_v=sigma)
    print(f"eyes {np.round(eye.heights * 1e3, 4)} mV against {(2 * A * 0.5 - 2 * Q * sigma) * 1e3:.4f} mV")
    assert eye.heights == pytest.approx([2 * A * 0.5 - 2 * Q * sigma] * 3, abs=2e-5)
    assert eye.thresholds == pytest.approx([-2 * A * 0.5, 0.0, 2 * A * 0.5], abs=1e-5)
    assert pda.q_factor() == pytest.approx(7.0345, abs=1e-4)


def test_error_rate_at_a_threshold_against_the_gaussian_tail():
    # Level +a h0 = 66.67 mV against the mid threshold with 10 mV rms: Q(6.667) = 1.31e-11
    sigma = 10e-3
    distributions = pda.level_distributions(single(0.5), sigma)
    rates = pda.error_rates(distributions, [-2 * A * 0.5, 0.0, 2 * A * 0.5])
    expected = norm.sf(A * 0.5 / sigma)
    print(f"rates {rates.ravel()} against {expected:.4g}")
    assert rates == pytest.approx(np.full((3, 2), expected), rel=0.02)
    moved = pda.error_rates(distributions, [-2 * A * 0.5, 0.0, 2 * A * 0.5], displacement=5e-3)
    assert moved == pytest.approx(np.full((3, 2), norm.sf((A * 0.5 - 5e-3) / sigma)), rel=0.02)


def test_statistical_eye_with_one_post_cursor_picks_the_worst_neighbour():
    # h0 0.5 and h1 0.1: the neighbour adds -40, -13.3, 13.3 or 40 mV, a quarter each. At 1e-12 the eye is the
    # peak-distortion eye 2 a (0.5 - 0.3) = 53.33 mV; at 0.3 the outermost quarter is allowed and the eye is
    # 2 (a h0 - a h1) = 2 (66.67 - 13.33) = 106.67 mV.
    cursors = single(0.5, h1=0.1)
    strict = pda.statistical_eye(cursors)
    loose = pda.statistical_eye(cursors, rate=0.3)
    print(f"eyes at 1e-12 {np.round(strict.heights * 1e3, 3)} mV, at 0.3 {np.round(loose.heights * 1e3, 3)} mV")
    assert strict.heights == pytest.approx([pda.worst_eye(cursors)] * 3, abs=2e-5)
    assert pda.worst_eye(cursors) == pytest.approx(2 * A * 0.2, abs=1e-12)
    assert loose.heights == pytest.approx([2 * (A * 0.5 - A * 0.1)] * 3, abs=4e-5)


@pytest.mark.parametrize("cubic, smallest", [(-1 / (49 * 0.1 ** 2), "outer"), (1 / (49 * 0.1 ** 2), "inner")])
def test_level_map_makes_the_outer_or_the_inner_eye_the_smallest(cubic, smallest):
    # x = +-0.1, +-0.3 V (h0 0.75) through g1 x + g3 x^3 with c = g3 0.01:
    #   inner eye 2 (0.1 + c 0.1) = 200 (1 + c) mV, outer eyes 200 + 2600 c mV.
    # g3 = -1/0.49 gives c = -1/49: inner 195.92 mV, outer 146.94 mV.
    # g3 = +1/0.49 gives c = +1/49: inner 204.08 mV, outer 253.06 mV.
    c = cubic * 0.01
    eye = pda.statistical_eye(single(0.75), level_map={"gain": 1.0, "cubic": cubic, "offset": 0.0})
    expected = [200 + 2600 * c, 200 * (1 + c), 200 + 2600 * c]
    print(f"eyes {np.round(eye.heights * 1e3, 3)} mV against {np.round(expected, 3)}, smallest {smallest}")
    assert eye.heights * 1e3 == pytest.approx(expected, abs=0.03)
    assert int(np.argmin(eye.heights)) in ((0, 2) if smallest == "outer" else (1,))


@pytest.mark.parametrize("noise", [-1e-3, math.nan, math.inf])
def test_bad_noise_is_refused(noise):
    print(f"refuse noise {noise}")
    with pytest.raises(ValueError):
        pda.statistical_eye(single(0.5), noise_v=noise)


def test_garbled_level_map_is_refused():
    print("refuse a level map without its cubic term, and one that folds the levels over")
    with pytest.raises(ValueError):
        pda.statistical_eye(single(0.5), level_map={"gain": 1.0, "offset": 0.0})
    with pytest.raises(ValueError):
        pda.statistical_eye(single(0.75), level_map={"gain": 1.0, "cubic": -20.0, "offset": 0.0})
