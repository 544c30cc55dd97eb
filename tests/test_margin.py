"""Sampling margin tests"""

import numpy as np
import pytest

from benches.lane import margin

# Even half thresholds -180, 0, +180 mV, odd half -170, +10, +190 mV
EVEN = (-0.180, 0.000, 0.180)
ODD = (-0.170, 0.010, 0.190)


def record(even_first=True):
    """Eight samples, two of each level, the even half's four first unless even_first is false."""
    even_values = [-0.300, -0.120, 0.100, 0.290]
    odd_values = [-0.250, -0.080, 0.150, 0.310]
    levels = [0, 1, 2, 3]
    halves = [(even_values, EVEN), (odd_values, ODD)]
    if not even_first:
        halves.reverse()
    values = np.concatenate([v for v, _ in halves])
    thresholds = np.array([t for _, t in halves for _ in range(4)])
    return values, np.array(levels * 2), thresholds


def test_known_record():
    # Even: level 0 120, level 1 min(60, 120) = 60, level 2 min(100, 80) = 80, level 3 110 (mV)
    # Odd:  level 0 80, level 1 min(90, 90) = 90, level 2 min(140, 40) = 40, level 3 120 (mV)
    print("least margin of a typed-in record: odd half, +a against hi, 40 mV")
    values, levels, thresholds = record()
    assert margin.sampling_margin(values, levels, thresholds) == pytest.approx(0.040, abs=1e-12)
    assert margin.sampling_margin(values[:4], levels[:4], thresholds[:4]) == pytest.approx(0.060, abs=1e-12)
    assert margin.sampling_margin(values[4:], levels[4:], thresholds[4:]) == pytest.approx(0.040, abs=1e-12)


@pytest.mark.parametrize("even_first", [True, False])
def test_worst_whichever_half_comes_first(even_first):
    print(f"worst half found with the even half {'first' if even_first else 'second'}")
    values, levels, thresholds = record(even_first)
    assert margin.sampling_margin(values, levels, thresholds) == pytest.approx(0.040, abs=1e-12)

    # Tighten the even half's level 3 to 15 mV above its hi, so the worst moves to the even half
    values = values.copy()
    values[3 if even_first else 7] = 0.195
    assert margin.sampling_margin(values, levels, thresholds) == pytest.approx(0.015, abs=1e-12)


def test_each_edge_of_each_level():
    print("worst on each side of each level")
    thresholds = np.array([EVEN] * 4)
    base = np.array([-0.300, -0.090, 0.090, 0.300])
    levels = np.arange(4)
    cases = [(0, -0.190, 0.010), (1, -0.165, 0.015), (1, -0.012, 0.012), (2, 0.007, 0.007), (2, 0.169, 0.011),
             (3, 0.186, 0.006)]
    for level, value, expected in cases:
        values = base.copy()
        values[level] = value
        assert margin.sampling_margin(values, levels, thresholds) == pytest.approx(expected, abs=1e-12)


def test_wrong_decision_is_negative():
    print("a level-1 sample above mid and a level-3 sample below hi give negative margins")
    values, levels, thresholds = record()
    values = values.copy()
    values[1] = 0.020
    assert margin.sampling_margin(values, levels, thresholds) == pytest.approx(-0.020, abs=1e-12)
    values[7] = 0.150
    assert margin.sampling_margin(values, levels, thresholds) == pytest.approx(-0.040, abs=1e-12)


def test_garbled_input_fails():
    values, levels, thresholds = record()
    print("missing level, wrong lengths, NaN, bad level index")
    with pytest.raises(ValueError):
        margin.sampling_margin(values[levels != 2], levels[levels != 2], thresholds[levels != 2])
    with pytest.raises(ValueError):
        margin.sampling_margin(values[:-1], levels, thresholds)
    with pytest.raises(ValueError):
        margin.sampling_margin(values, levels, thresholds[:-1])
    with pytest.raises(ValueError):
        margin.sampling_margin(values, levels, thresholds[:, :2])
    spoiled = values.copy()
    spoiled[2] = np.nan
    with pytest.raises(ValueError):
        margin.sampling_margin(spoiled, levels, thresholds)
    with pytest.raises(ValueError):
        margin.sampling_margin(values, np.where(levels == 3, 4, levels), thresholds)


def test_margin_error_pct():
    print("margin error: 40 mV against 50 mV is 20 %, both ways round")
    assert margin.margin_error_pct(0.040, 0.050) == pytest.approx(20.0)
    assert margin.margin_error_pct(0.060, 0.050) == pytest.approx(20.0)
    assert margin.margin_error_pct(0.050, 0.040) == pytest.approx(25.0)
    assert margin.margin_error_pct(-0.010, 0.040) == pytest.approx(125.0)
    for transistors in (0.0, -0.003, float("nan")):
        with pytest.raises(ValueError):
            margin.margin_error_pct(0.040, transistors)
    with pytest.raises(ValueError):
        margin.margin_error_pct(None, 0.040)
