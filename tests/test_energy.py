"""Energy per bit tests"""

import numpy as np
import pytest

from benches.lane.energy import (BIT_RATE, DRAWN, NGSPICE_SOURCE, SYMBOL_RATE,
                          average_current, energy_pj_per_bit)


def test_rates():
    assert SYMBOL_RATE == 2e9
    assert BIT_RATE == 4e9


def test_known_energy():
    print("10 mA at 1.8 V and 4 Gb/s")
    assert energy_pj_per_bit(10e-3, 1.8, BIT_RATE) == pytest.approx(4.5, rel=1e-12)
    assert energy_pj_per_bit(10e-3, 1.8) == pytest.approx(4.5, rel=1e-12)
    assert energy_pj_per_bit(10e-3, 1.8, SYMBOL_RATE) == pytest.approx(9.0, rel=1e-12)


def test_bad_energy_inputs():
    for args in ((-1e-3, 1.8), (1e-3, 0.0), (1e-3, 1.8, 0.0), (np.nan, 1.8)):
        with pytest.raises(ValueError):
            energy_pj_per_bit(*args)


def test_sign_both_ways():
    print("checking both current conventions")
    t = np.linspace(0, 10e-9, 101)
    drawn = np.full_like(t, 10e-3)
    assert average_current(t, -drawn, 1e-9, 9e-9, sign=NGSPICE_SOURCE) == pytest.approx(10e-3)
    assert average_current(t, drawn, 1e-9, 9e-9, sign=DRAWN) == pytest.approx(10e-3)
    assert average_current(t, -drawn, 1e-9, 9e-9, sign=DRAWN) == pytest.approx(-10e-3)
    with pytest.raises(ValueError):
        energy_pj_per_bit(average_current(t, drawn, 1e-9, 9e-9, sign=NGSPICE_SOURCE), 1.8)


def test_trapezoid_window():
    print("averaging a ramp over an unaligned window")
    t = np.array([0.0, 1e-9, 3e-9, 4e-9, 8e-9])
    current = 1e-3 * t / 1e-9
    # A linear record averages to its value at the window centre
    assert average_current(t, current, 0.5e-9, 3.5e-9, sign=DRAWN) == pytest.approx(2e-3)
    assert average_current(t, current, 2e-9, 7e-9, sign=DRAWN) == pytest.approx(4.5e-3)
    # A pulse counts by its area over the window
    t = np.array([0.0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 10e-9])
    pulse = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert average_current(t, pulse, 0.0, 10e-9, sign=DRAWN) == pytest.approx(0.1)
    assert average_current(t, pulse, 0.5e-9, 1.5e-9, sign=DRAWN) == pytest.approx(0.45)


def test_bad_windows():
    t = np.linspace(0, 10e-9, 11)
    current = np.ones_like(t)
    for start, stop in ((-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)):
        with pytest.raises(ValueError):
            average_current(t, current, start, stop, sign=DRAWN)
    for sign in (0, 2, True):
        with pytest.raises(ValueError):
            average_current(t, current, 1e-9, 5e-9, sign=sign)
    with pytest.raises(TypeError):
        average_current(t, current, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        average_current(t[::-1], current, 1e-9, 5e-9, sign=DRAWN)
    nan = current.copy()
    nan[4] = np.nan
    with pytest.raises(ValueError):
        average_current(t, nan, 1e-9, 5e-9, sign=DRAWN)
