"""Supply energy per bit"""

import numpy as np

SYMBOL_RATE = 2e9
BIT_RATE = 2 * SYMBOL_RATE

# Current signs. ngspice gives a voltage source's current flowing into its
# plus terminal, so the record of a supply that delivers current is negative.
NGSPICE_SOURCE = -1
DRAWN = 1


def energy_pj_per_bit(avg_current_a, vdd_v, bit_rate_bps=BIT_RATE):
    """Return vdd * I / bit rate in pJ per bit."""
    for name, value in (("current", avg_current_a), ("vdd", vdd_v), ("bit rate", bit_rate_bps)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if avg_current_a < 0:
        raise ValueError(f"negative supply current {avg_current_a!r} A, check the sign")
    if vdd_v <= 0 or bit_rate_bps <= 0:
        raise ValueError("vdd and bit rate must be positive")
    return vdd_v * avg_current_a / bit_rate_bps * 1e12


def average_current(t, current, start, stop, *, sign):
    """Return the mean drawn current over [start, stop] by trapezoid integral.

    sign is NGSPICE_SOURCE for a source current such as i(vdd), DRAWN for a
    record that is already positive when the circuit draws current.
    """
    if isinstance(sign, (bool, np.bool_)) or sign not in (NGSPICE_SOURCE, DRAWN):
        raise ValueError(f"sign must be NGSPICE_SOURCE (-1) or DRAWN (+1), got {sign!r}")
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("time and current must be equal 1-D arrays of two points or more")
    if not (np.isfinite(t).all() and np.isfinite(current).all()):
        raise ValueError("record has NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"empty window {start!r} to {stop!r} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s leaves the record "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")

    # Integrate over the window with interpolated end points
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return sign * charge / (stop - start)
