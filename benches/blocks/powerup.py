"""Power-up and CM-step settle times"""

import os
import sys
from pathlib import Path

import numpy as np

from benches.lane import waves

BAND = 0.02
SETTLED_TAIL = 0.1
NODES = ["v(vcm_rx)", "v(vcm_ck)", "v(padp)", "v(padn)", "v(ckpadp)", "v(ckpadn)", "v(drv_p)"]
FINAL = "powerup_final.txt"
RAMPS = {"0 V": "powerup_ramp_0v.txt", "1.6 V": "powerup_ramp_1v6.txt"}
STEP = "powerup_step.txt"


def settle_time(time, values, final, band=BAND, start=None):
    """The time at which VALUES last enters the band of +-BAND around FINAL, at or after START.

    A record that ends outside the band, or comes into it only in its last tenth after START, has not shown
    that it stays, so it raises.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal records of two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all() and np.isfinite(final)):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    start = time[0] if start is None else float(start)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s is outside the record {time[0]:.6g} to {time[-1]:.6g} s")

    # Find the last sample outside the band
    deviation = np.abs(values - final)
    outside = np.nonzero((deviation > band) & (time >= start))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError(f"record ends {deviation[-1] * 1e3:.1f} mV from its final value, outside the band")

    # Interpolate the entry into the band
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    if entry > time[-1] - SETTLED_TAIL * (time[-1] - start):
        raise ValueError(f"record enters the band at {entry:.6g} s, in the last tenth of its length")
    return entry


def worst_settle(time, signals, finals, start=None):
    """(name, time) of the signal that settles last."""
    times = {name: settle_time(time, signals[name], finals[name], start=start) for name in signals}
    name = max(times, key=times.get)
    return name, times[name]


def common_modes(record):
    return {"vcm_rx": record["v(vcm_rx)"], "vcm_ck": record["v(vcm_ck)"],
            "data pad CM": (record["v(padp)"] + record["v(padn)"]) / 2,
            "clock pad CM": (record["v(ckpadp)"] + record["v(ckpadn)"]) / 2}


def step_time(time, drive):
    """The time at which the driver's CM crosses halfway through its step."""
    if abs(drive[-1] - drive[0]) < 10 * BAND:
        raise ValueError("the driver's CM does not step in the record")
    middle = (drive[0] + drive[-1]) / 2
    found = waves.crossings(time, drive, middle, rising=drive[-1] > drive[0])
    if found.size != 1:
        raise ValueError(f"the driver's CM crosses its midpoint {found.size} times, not once")
    return found[0]


def final_values(path):
    record = waves.read(path, NODES)
    return {name: record[name][-1] for name in NODES}


def settle_figures(folder):
    """Figures of the ramp and step records in FOLDER, as {name: value}."""
    folder = Path(folder)
    finals = final_values(folder / FINAL)
    final_cm = common_modes(finals)
    figures = {}

    # Ramp avdd and IREF at each driver CM
    worst = []
    for label, name in RAMPS.items():
        record = waves.read(folder / name, NODES)
        signal, settled = worst_settle(record["time"], common_modes(record), final_cm)
        print(f"powerup: ramp with the driver's CM at {label}, {signal} settles last at {settled * 1e6:.1f} us", flush=True)
        worst.append(settled)
    figures["cm_settle_us"] = max(worst) * 1e6

    # Step the driver's CM with avdd up
    record = waves.read(folder / STEP, NODES)
    start = step_time(record["time"], record["v(drv_p)"])
    signals = {name: record[name] for name in ("v(vcm_rx)", "v(padp)", "v(padn)")}
    signal, settled = worst_settle(record["time"], signals, finals, start=start)
    after = record["time"] >= start
    figures["pad_peak_v"] = max(record["v(padp)"][after].max(), record["v(padn)"][after].max())
    figures["cm_recover_us"] = (settled - start) * 1e6
    print(f"powerup: CM step at {start * 1e6:.2f} us, {signal} settles last", flush=True)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("powerup: SIGNOFF_DIR is not set; run this script as the post of bench powerup")
    try:
        figures = settle_figures(folder)
    except ValueError as problem:
        sys.exit(f"powerup: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
