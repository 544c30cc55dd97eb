"""Divider ratio and quadrature skew"""

import os
import sys
from pathlib import Path

import numpy as np

from benches.lane import waves

RECORD = "divider.dat"
HYSTERESIS = 0.05
PERIODS = 50


def edges(time, values, hysteresis=HYSTERESIS):
    """Return the rising and falling zero crossings of a differential record.

    An edge counts once the signal has gone from beyond one threshold to beyond the other, so ripple inside
    the band adds none. Its time is the last zero crossing before the far threshold, interpolated.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D arrays of two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise ValueError("record has NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    if not hysteresis > 0:
        raise ValueError(f"hysteresis must be positive, got {hysteresis!r}")

    # Hold the last threshold passed at every sample
    state = np.where(values >= hysteresis, 1, np.where(values <= -hysteresis, -1, 0))
    last = np.maximum.accumulate(np.where(state != 0, np.arange(state.size), 0))
    state = state[last]

    # Place each edge on its last zero crossing
    result = []
    for sign in (1, -1):
        index = np.nonzero((state[:-1] == -sign) & (state[1:] == sign))[0] + 1
        if sign > 0:
            zero = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        else:
            zero = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        before = zero[np.searchsorted(zero + 1, index, side="right") - 1]
        fraction = -values[before] / (values[before + 1] - values[before])
        result.append(time[before] + fraction * (time[before + 1] - time[before]))
    return result[0], result[1]


def mean_period(time, values, periods=PERIODS, name="record"):
    """Mean of the first PERIODS periods between rising edges."""
    rising, _ = edges(time, values)
    if rising.size == 0:
        raise ValueError(f"{name} is flat: it never swings from -{HYSTERESIS * 1e3:.0f} to "
                         f"+{HYSTERESIS * 1e3:.0f} mV")
    if rising.size < periods + 1:
        raise ValueError(f"{name} holds {max(rising.size - 1, 0)} periods, {periods} needed")
    return (rising[periods] - rising[0]) / periods


def ratio(time, clock, output, periods=PERIODS):
    """Mean output period over mean input period."""
    return mean_period(time, output, periods, "output") / mean_period(time, clock, periods, "clock")


def skew_signed(time, in_phase, quadrature, period):
    """Each Q edge less a quarter period after the I edge of the same direction; positive when Q is late."""
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    deviations = []
    for i_edges, q_edges in zip(edges(time, in_phase), edges(time, quadrature)):
        if q_edges.size < 2:
            continue
        targets = i_edges + period / 4

        # Use only targets with a Q edge on either side, so an edge at a record's end is never paired wrongly
        targets = targets[(targets >= q_edges[0]) & (targets <= q_edges[-1])]
        after = np.clip(np.searchsorted(q_edges, targets), 1, q_edges.size - 1)
        nearest = np.where(targets - q_edges[after - 1] <= q_edges[after] - targets,
                           q_edges[after - 1], q_edges[after])
        deviations.append(nearest - targets)
    deviations = np.concatenate(deviations) if deviations else np.array([])
    if deviations.size == 0:
        raise ValueError("no I edge has a Q edge to pair with")
    return deviations


def worst_skew(time, in_phase, quadrature, period):
    """The signed deviation of largest magnitude."""
    deviations = skew_signed(time, in_phase, quadrature, period)
    return float(deviations[np.argmax(np.abs(deviations))])


def measure(path):
    data = waves.read(path, ["clock", "i_out", "q_out"], min_rows=100)
    time = data["time"]
    input_period = mean_period(time, data["clock"], name="clock")
    output_period = mean_period(time, data["i_out"], name="I output")

    # Check that Q also holds 50 periods
    mean_period(time, data["q_out"], name="Q output")
    print(f"divider: input period {input_period * 1e12:.2f} ps, I output period {output_period * 1e12:.2f} ps "
          f"over {PERIODS} periods", flush=True)
    skew = worst_skew(time, data["i_out"], data["q_out"], output_period)
    print(f"divider: worst Q edge {'late' if skew > 0 else 'early'} by {abs(skew) * 1e12:.3f} ps", flush=True)
    return output_period / input_period, abs(skew)


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / RECORD
    else:
        print("divider: give a record or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"divider: reading {path}", flush=True)
    try:
        divide_ratio, skew = measure(path)
    except ValueError as error:
        print(f"divider: error: {error}", file=sys.stderr)
        return 1
    print(f"ratio = {divide_ratio:.5f}")
    print(f"iq_skew_ps = {skew * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
