"""Voltage and timing budget tests"""

import math

import numpy as np
import pytest
from scipy.stats import norm

from model import budget, prbs

A = prbs.LEVEL_VOLTS[2]
Q = norm.isf(1e-12)
UI = 500e-12
LINEAR = {"gain": 1.0, "cubic": 0.0, "offset": 0.0}
COMPRESSING = {"gain": 1.0, "cubic": -1 / (49 * 0.1 ** 2), "offset": 0.0}


def single(h0):
    cursors = {k: 0.0 for k in range(-2, 9)}
    cursors[0] = h0
    return cursors


def test_noise_parts_add_as_root_sum_of_squares():
    print("3 and 4 add to 5; a negative or nan part is refused")
    assert budget.total_noise(3.0, 4.0) == pytest.approx(5.0)
    assert budget.total_noise(1e-3) == pytest.approx(1e-3)
    for bad in (-1.0, math.nan, math.inf):
        with pytest.raises(ValueError):
            budget.total_noise(1.0, bad)


def test_voltage_budget_of_a_linear_lane():
    # x = +-0.1, +-0.3 V (h0 0.75), 1 mV rms: half eye 100 - 7.0345 = 92.97 mV. A 6 mV step takes 6 mV of trimmed
    # offset and 3 mV of placement from each side: 83.97 mV, so the eye budget is 167.93 mV.
    result = budget.voltage_budget(single(0.75), LINEAR, 1e-3, 6e-3)
    print(f"per side (mV) {np.round(result.per_side * 1e3, 3).tolist()}, eye {result.eye * 1e3:.3f} mV")
    assert result.half_eyes * 1e3 == pytest.approx([100 - Q] * 3, abs=0.02)
    assert result.compression * 1e3 == pytest.approx(np.zeros((3, 2)), abs=0.02)
    assert result.per_side * 1e3 == pytest.approx(np.full((3, 2), 100 - Q - 9), abs=0.02)
    assert result.eye * 1e3 == pytest.approx(2 * (100 - Q - 9), abs=0.04)


def test_voltage_budget_takes_the_outer_eyes_compression():
    # g3 = -1/0.49: the levels map to 97.959 and 244.898 mV, the hi threshold sits at 171.429 mV. Each side of it is
    # 73.469 - 7.034 = 66.435 mV against a linear half eye of 92.966 mV, a compression of 26.531 mV (13/49 of
    # 100 mV). The mid threshold's sides are 97.959 - 7.034 = 90.925 mV, a compression of 2.041 mV (1/49).
    result = budget.voltage_budget(single(0.75), COMPRESSING, 1e-3, 6e-3)
    print(f"compression (mV) {np.round(result.compression * 1e3, 3).tolist()}")
    assert result.compression[[0, 2]] * 1e3 == pytest.approx(np.full((2, 2), 1300 / 49), abs=0.03)
    assert result.compression[1] * 1e3 == pytest.approx([100 / 49] * 2, abs=0.03)
    assert result.outer_compression * 1e3 == pytest.approx(1300 / 49, abs=0.03)
    assert result.mapped.thresholds[2] * 1e3 == pytest.approx((97.959 + 244.898) / 2, abs=0.01)
    assert result.eye * 1e3 == pytest.approx(2 * (73.469 - Q - 9), abs=0.05)


def test_voltage_budget_takes_the_inner_eye_when_the_map_expands():
    # g3 = +1/0.49: the mid threshold's sides are f(0.1) - 7.034 = 102.041 - 7.034 = 95.006 mV, and the outer
    # eyes' sides (355.102 - 102.041) / 2 - 7.034 = 119.496 mV, so the inner eye sets the budget, 2 (95.006 - 9)
    result = budget.voltage_budget(single(0.75), {**COMPRESSING, "cubic": 1 / (49 * 0.1 ** 2)}, 1e-3, 6e-3)
    print(f"per side (mV) {np.round(result.per_side * 1e3, 3).tolist()}, eye {result.eye * 1e3:.3f} mV")
    assert result.per_side[1] * 1e3 == pytest.approx([102.041 - Q - 9] * 2, abs=0.03)
    assert result.per_side[[0, 2]] * 1e3 == pytest.approx(np.full((2, 2), 126.531 - Q - 9), abs=0.03)
    assert result.eye * 1e3 == pytest.approx(2 * (102.041 - Q - 9), abs=0.05)


def test_voltage_budget_refuses_a_bad_dac_step():
    print("refuse a DAC step of zero, below zero or nan")
    for bad in (0.0, -6e-3, math.nan):
        with pytest.raises(ValueError):
            budget.voltage_budget(single(0.75), LINEAR, 1e-3, bad)


def triangle(height=0.75, half_width=UI, step=1e-12):
    # A triangle 2 UI wide at its base, the pulse of a one-UI symbol through a channel that only spreads it
    time = np.arange(-3 * UI, 14 * UI, step)
    return time, height * np.clip(1 - np.abs(time) / half_width, 0, None)


# Slicer-input noise of 1.2 mV rms, which the triangle's 1.2 mV/ps slope where the eye closes turns into 1 ps rms
NOISE = 1.2e-3
NOISE_AS_TIME = 1e-12


def triangle_width(jitter, displacement=0.0, height=0.75):
    # At phase t from the peak, h0 = H (1 - |t|/UI) and one neighbour is H |t|/UI. The level at 3 a with the
    # neighbour at -3 a, a quarter of the symbols, falls to 3 a H (1 - 2|t|/UI) and crosses the hi threshold 2 a H
    # plus the displacement d at t0 = UI/6 (1 - d / (a H)) = 83.33 ps with d = 0, falling 6 a H / UI = 1.2 mV/ps.
    # The other eyes close later (inner at UI/4). Noise and Gaussian jitter add as times in quadrature there, and
    # the rate is a quarter of their tail past t0, so the eye is 1e-12 wide over 2 (t0 - isf(4e-12) sigma).
    t0 = UI / 6 * (1 - displacement / (A * height))
    return 2 * (t0 - norm.isf(4e-12) * math.hypot(jitter, NOISE_AS_TIME))


def run_triangle(jitter=2e-12, duty=0.0, aperture=0.0, displacement=0.0):
    time, pulse = triangle()
    thresholds = [-2 * A * 0.75, 0.0, 2 * A * 0.75]
    return budget.bathtub(time, pulse, 0.0, single(0.75), thresholds, NOISE, jitter, duty, aperture, displacement,
                          phase_step=1e-12, reach=0.3 * UI)


def test_bathtub_of_a_triangle_pulse_with_gaussian_jitter():
    tub = run_triangle()
    expected = triangle_width(2e-12)
    print(f"width {tub.width * 1e12:.2f} ps against {expected * 1e12:.2f} ps, open {tub.interval}")
    assert tub.width == pytest.approx(expected, abs=0.5e-12)
    assert tub.interval[0] == pytest.approx(-tub.interval[1], abs=0.3e-12)


@pytest.mark.parametrize("jitter", [0.0, 4e-12])
def test_bathtub_with_no_jitter_and_with_twice_as_much(jitter):
    tub = run_triangle(jitter=jitter)
    print(f"jitter {jitter * 1e12:.0f} ps: width {tub.width * 1e12:.2f} ps against "
          f"{triangle_width(jitter) * 1e12:.2f} ps")
    assert tub.width == pytest.approx(triangle_width(jitter), abs=0.5e-12)


def test_bathtub_with_displaced_thresholds():
    tub = run_triangle(displacement=10e-3)
    print(f"width {tub.width * 1e12:.2f} ps against {triangle_width(2e-12, 10e-3) * 1e12:.2f} ps")
    assert tub.width == pytest.approx(triangle_width(2e-12, 10e-3), abs=0.5e-12)


@pytest.mark.parametrize("duty", [10e-12, -10e-12])
def test_duty_cycle_error_narrows_the_bathtub_by_its_size(duty):
    tub = run_triangle(duty=duty)
    print(f"duty error {duty * 1e12:+.0f} ps: width {tub.width * 1e12:.2f} ps, open {tub.interval}")
    assert tub.width == pytest.approx(triangle_width(2e-12) - abs(duty), abs=0.5e-12)


def test_centred_aperture_keeps_the_edges_of_a_straight_pulse():
    # The triangle is straight where the eye closes, so a centred window's mean is the value at its centre
    tub = run_triangle(aperture=20e-12)
    print(f"aperture 20 ps: width {tub.width * 1e12:.2f} ps")
    assert tub.width == pytest.approx(triangle_width(2e-12), abs=0.5e-12)


def test_open_interval_takes_the_widest_run_in_either_order():
    phases = np.arange(10.0)
    narrow_first = np.array([1, 0, 0, 1, 0, 0, 0, 0, 1, 1]) * 1.0
    wide_first = narrow_first[::-1].copy()
    print("widest run of open phases, narrow run first and last")
    assert budget.open_interval(phases, narrow_first, 0.5) == (4.0, 7.0)
    assert budget.open_interval(phases, wide_first, 0.5) == (2.0, 5.0)
    assert budget.open_interval(phases, np.ones(10), 0.5) is None


def test_phase_cursors_of_the_triangle():
    # At +100 ps: h0 = 0.75 * 0.8 = 0.6, h-1 = 0.75 * 0.2 = 0.15, the rest 0
    time, pulse = triangle()
    cursors = budget.phase_cursors(time, pulse, 0.0, 100e-12, single(0.75))
    print(f"h-1 {cursors[-1]:.4f}, h0 {cursors[0]:.4f}, h1 {cursors[1]:.4f}")
    assert cursors[0] == pytest.approx(0.6, abs=1e-9)
    assert cursors[-1] == pytest.approx(0.15, abs=1e-9)
    assert cursors[1] == pytest.approx(0.0, abs=1e-9)


def test_phase_cursors_refuse_a_short_or_garbled_record():
    time, pulse = triangle()
    print("refuse a record too short for the cursors, one with a nan, and one out of order")
    with pytest.raises(ValueError):
        budget.phase_cursors(time[time < 4 * UI], pulse[time < 4 * UI], 0.0, 0.0, single(0.75))
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        budget.phase_cursors(time, broken, 0.0, 0.0, single(0.75))
    with pytest.raises(ValueError):
        budget.phase_cursors(time[::-1], pulse[::-1], 0.0, 0.0, single(0.75))


def test_bathtub_refuses_bad_jitter_and_a_pulse_that_misses_its_dc():
    time, pulse = triangle()
    thresholds = [-2 * A * 0.75, 0.0, 2 * A * 0.75]
    print("refuse negative or nan jitter, and a peak set whose DC the record cannot reach")
    for jitter in (-1e-12, math.nan):
        with pytest.raises(ValueError):
            budget.bathtub(time, pulse, 0.0, single(0.75), thresholds, 0.0, jitter)
    with pytest.raises(ValueError):
        budget.bathtub(time, pulse, 0.0, {**single(0.75), 3: 0.3}, thresholds, 0.0, 1e-12)


def test_trained_margin_takes_the_nearer_edge_in_either_order():
    print("timing margin at a trained phase: twice the nearer side less the allowance, either side nearer")
    early, late, margin = budget.trained_margin((-100e-12, 150e-12), 20e-12, allowance=5e-12)
    assert early == pytest.approx(115e-12) and late == pytest.approx(125e-12)
    assert margin == pytest.approx(230e-12)
    early, late, margin = budget.trained_margin((-150e-12, 100e-12), -20e-12, allowance=5e-12)
    assert early == pytest.approx(125e-12) and late == pytest.approx(115e-12)
    assert margin == pytest.approx(230e-12)
    assert budget.trained_margin((-100e-12, 100e-12), 0.0, allowance=0.0)[2] == pytest.approx(200e-12)
    assert budget.trained_margin((-100e-12, 100e-12), 0.0)[2] == pytest.approx(200e-12 - 2 * budget.DRIFT_ALLOWANCE)


def test_trained_margin_outside_or_closed():
    print("a phase outside the interval gives a negative side, a closed eye no margin, garbled input fails")
    early, late, margin = budget.trained_margin((-100e-12, 100e-12), 130e-12, allowance=0.0)
    assert late == pytest.approx(-30e-12) and margin == pytest.approx(-60e-12)
    assert budget.trained_margin(None, 0.0) == (None, None, 0.0)
    for interval, phase, allowance in (((-1e-10, 1e-10), float("nan"), 0.0), ((1e-10, -1e-10), 0.0, 0.0),
                                       ((-1e-10, float("inf")), 0.0, 0.0), ((-1e-10, 1e-10), 0.0, -1e-12)):
        with pytest.raises(ValueError):
            budget.trained_margin(interval, phase, allowance=allowance)
