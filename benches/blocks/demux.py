"""rx_clk to rx_data timing"""

import os
import sys
from pathlib import Path

import numpy as np

from benches.lane import waves

RECORD = "demux.txt"
DATA_BITS = 16
CLOCK = "v(rx_clk)"
SUPPLY = "v(dvdd)"


def bit_name(bit):
    return f"v(rx_data{bit})"


def clock_edges(time, clock, level):
    """Rising and falling mid-rail crossings of rx_clk, with at least two rising edges."""
    rising = waves.crossings(time, clock, level, rising=True)
    falling = waves.crossings(time, clock, level, rising=False)
    if rising.size < 2:
        raise ValueError(f"rx_clk has {rising.size} rising edges through {level:.3f} V, at least 2 needed")
    return rising, falling


def changes(time, bits, edges, level):
    """Every mid-rail crossing of every bit after the first rising edge, as (delay, bit, rising, edge).

    A crossing before the first rising edge has no edge in the record to belong to, so it is left out. Every
    other crossing belongs to the last rising edge at or before it.
    """
    found = []
    for bit, values in enumerate(bits):
        for rising in (True, False):
            for moment in waves.crossings(time, values, level, rising):
                if moment < edges[0]:
                    continue
                edge = edges[np.searchsorted(edges, moment, side="right") - 1]
                found.append((moment - edge, bit, rising, edge))
    return found


def check_activity(found, count):
    """Raise unless every bit both rises and falls after the first edge."""
    seen = {(bit, rising) for _, bit, rising, _ in found}
    missing = [f"rx_data{bit} {'rising' if rising else 'falling'}"
               for bit in range(count) for rising in (True, False) if (bit, rising) not in seen]
    if missing:
        raise ValueError(f"no change found for {', '.join(missing)}")


def capture_window(found, falling):
    """Smallest distances from a change to the next and from the previous falling edge of rx_clk."""
    moments = np.array([delay + edge for delay, _, _, edge in found])
    after = np.searchsorted(falling, moments, side="left")
    before = np.searchsorted(falling, moments, side="right") - 1
    to_next = [falling[i] - t for i, t in zip(after, moments) if i < falling.size]
    from_last = [t - falling[i] for i, t in zip(before, moments) if i >= 0]
    if not to_next or not from_last:
        raise ValueError("no falling edge of rx_clk on both sides of the rx_data changes")
    return min(to_next), min(from_last)


def duty(rising, falling):
    """Mean high time over the period, for every full period with a falling edge inside."""
    ratios = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise ValueError(f"rx_clk period from {start:.6g} s has {inside.size} falling edges")
        ratios.append((inside[0] - start) / (end - start))
    return float(np.mean(ratios))


def measure(data, count=DATA_BITS):
    """Timing figures of one record, a dict from waves.read."""
    supply = data[SUPPLY]
    vdd = float(np.mean(supply))
    if not 0.5 < vdd < 5 or np.ptp(supply) > 0.05 * vdd:
        raise ValueError(f"dvdd is not a steady supply (mean {vdd:.4g} V, spread {np.ptp(supply):.4g} V)")
    level = vdd / 2
    time = data["time"]
    rising, falling = clock_edges(time, data[CLOCK], level)
    bits = [data[bit_name(bit)] for bit in range(count)]
    found = changes(time, bits, rising, level)
    check_activity(found, count)
    fastest = min(found)
    slowest = max(found)
    setup, hold = capture_window(found, falling)
    periods = np.diff(rising)
    return {
        "clk_q_min_ns": fastest[0] * 1e9,
        "clk_q_max_ns": slowest[0] * 1e9,
        "rx_clk_period_ns": float(np.mean(periods)) * 1e9,
        "rx_clk_period_spread_ps": float(np.ptp(periods)) * 1e12,
        "rx_clk_duty_pct": duty(rising, falling) * 100,
        "capture_setup_ns": setup * 1e9,
        "capture_hold_ns": hold * 1e9,
        "data_changes": len(found),
        "clock_edges": int(rising.size),
        "fastest": fastest,
        "slowest": slowest,
    }


def describe(change):
    delay, bit, rising, edge = change
    return (f"rx_data{bit} {'rising' if rising else 'falling'}, {delay * 1e9:.3f} ns after the rx_clk edge "
            f"at {edge * 1e9:.3f} ns")


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / RECORD
    print(f"reading {path}")
    try:
        data = waves.read(path, [CLOCK, SUPPLY] + [bit_name(bit) for bit in range(DATA_BITS)], min_rows=100)
        figures = measure(data)
    except ValueError as problem:
        print(f"demux: {problem}", file=sys.stderr)
        return 1

    # Report the extreme bits, then the figures
    print(f"fastest change: {describe(figures.pop('fastest'))}")
    print(f"slowest change: {describe(figures.pop('slowest'))}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
