"""Eye height tests"""

import numpy as np
import pytest

from benches.lane.eye import eye_min, eyes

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
