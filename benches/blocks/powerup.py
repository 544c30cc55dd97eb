"""Power-up, CM-step settle times and pad ratings"""

import os
import sys
from pathlib import Path

import numpy as np

from benches.lane import waves

BAND = 0.02
SETTLED_TAIL = 0.1
NODES = ["v(vcm_rx)", "v(vcm_ck)", "v(padp)", "v(padn)", "v(ckpadp)", "v(ckpadn)", "v(xctle.gp)", "v(xctle.gn)",
         "v(avdd)", "v(drv_p)", "v(drv_n)", "v(ck_src_p)", "v(ck_src_n)"]
FINAL = "powerup_final.txt"
RAMPS = {"0 V": "powerup_ramp_0v.txt", "1.6 V": "powerup_ramp_1v6.txt"}
STEP = "powerup_step.txt"
RATED = "powerup_rated.txt"

# Nodes on 1.8 V devices, each with the name of its figure
RATING = 1.95
STRESSED = {"v(padp)": "padp", "v(padn)": "padn", "v(ckpadp)": "ckpadp", "v(ckpadn)": "ckpadn",
            "v(xctle.gp)": "gatep", "v(xctle.gn)": "gaten"}

# Sources whose CM each search steps, and the prefix of its records
SOURCES = {"data": ("v(drv_p)", "v(drv_n)"), "clock": ("v(ck_src_p)", "v(ck_src_n)")}
SEARCHES = {"data": "powerup_search_data_step", "clock": "powerup_search_clock_step"}
SEARCH_RESOLUTION = 0.005
STILL = 1e-3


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


def node_stress(values, supply):
    """(volts, side): the worse of a node's highest value over vss and its deepest value under SUPPLY.

    A node on 1.8 V devices is rated against both rails. The CTLE pair's gate and a pass device's PMOS gate at
    vss see the node itself, and the NMOS pass device's gate at avdd sees avdd less the node, so a dip below
    avdd - 1.95 V breaks the rating as a rise above 1.95 V does.
    """
    values, supply = np.asarray(values, dtype=float), np.asarray(supply, dtype=float)
    if values.ndim != 1 or values.shape != supply.shape or values.size < 2:
        raise ValueError("node and supply must be equal records of two points or more")
    if not (np.isfinite(values).all() and np.isfinite(supply).all()):
        raise ValueError("record holds NaN or infinite values")
    above, under = float(values.max()), float((supply - values).max())
    return (above, "above vss") if above >= under else (under, "under avdd")


def worst_stress(record, nodes=STRESSED):
    """(node, volts, side) of the node whose stress is highest."""
    if not nodes:
        raise ValueError("no nodes to rate")
    missing = [node for node in nodes if node not in record]
    if missing or "v(avdd)" not in record:
        raise ValueError(f"the record holds no {', '.join(missing or ['v(avdd)'])}")
    stresses = {node: node_stress(record[node], record["v(avdd)"]) for node in nodes}
    node = max(stresses, key=lambda name: stresses[name][0])
    return (node, *stresses[node])


def driven_step(record, source):
    """The CM step of a pair of sources, from the start of the record to its end."""
    plus, minus = (record[name] for name in SOURCES[source])
    common = (plus + minus) / 2
    return float(common[-1] - common[0])


def largest_step(trials, rating=RATING, resolution=SEARCH_RESOLUTION):
    """The largest step of TRIALS, (step, stress) pairs, whose stress is within RATING.

    Every passing step must lie below every failing one, and the two must bracket the limit within RESOLUTION,
    or the search has not found it.
    """
    if not trials:
        raise ValueError("no search trials")
    passed = [step for step, stress in trials if stress <= rating]
    failed = [step for step, stress in trials if stress > rating]
    if not passed:
        raise ValueError(f"every searched step puts a node above {rating} V")
    if not failed:
        raise ValueError(f"no searched step puts a node above {rating} V, so the limit is not bracketed")
    if max(passed) >= min(failed):
        raise ValueError(f"a step of {min(failed):.4f} V fails below a passing step of {max(passed):.4f} V")
    if min(failed) - max(passed) > resolution:
        raise ValueError(f"the search brackets the limit only between {max(passed):.4f} and {min(failed):.4f} V")
    return max(passed)


def search_records(folder, kind):
    """The records of one search in FOLDER, in trial order."""
    prefix = SEARCHES[kind]
    found = []
    for path in Path(folder).glob(prefix + "*"):
        suffix = path.name[len(prefix):]
        if not suffix.isdigit():
            raise ValueError(f"{path}: not a numbered search record")
        found.append((int(suffix), path))
    if not found:
        raise ValueError(f"{folder}: no records of the {kind} step search")
    return [path for _, path in sorted(found)]


def search_figures(folder):
    """The largest data and clock CM steps within the rating, from the search records in FOLDER."""
    figures = {}
    for kind in SEARCHES:
        trials = []
        for path in search_records(folder, kind):
            record = waves.read(path, NODES)
            for other in SOURCES:
                if other != kind and abs(driven_step(record, other)) > STILL:
                    raise ValueError(f"{path}: the {other} CM steps in the {kind} search")
            step = driven_step(record, kind)
            node, volts, side = worst_stress(record)
            print(f"powerup: {kind} step {step:.4f} V, {node} {volts:.4f} V {side}", flush=True)
            trials.append((step, volts))
        figures[f"{kind}_step_max_v"] = largest_step(trials)
    return figures


def rated_figures(folder):
    """Peak of every rated node at the stated steps."""
    record = waves.read(Path(folder) / RATED, NODES)
    figures = {f"{kind}_step_v": driven_step(record, kind) for kind in SOURCES}
    for node, name in STRESSED.items():
        volts, side = node_stress(record[node], record["v(avdd)"])
        print(f"powerup: at the stated steps {node} peaks {volts:.4f} V {side}", flush=True)
        figures[f"rated_{name}_v"] = volts
    node, volts, side = worst_stress(record)
    print(f"powerup: worst at the stated steps is {node}, {volts:.4f} V {side}", flush=True)
    figures["rated_peak_v"] = volts
    return figures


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
    drive = (record["v(drv_p)"] + record["v(drv_n)"]) / 2
    start = step_time(record["time"], drive)
    signals = {name: record[name] for name in ("v(vcm_rx)", "v(padp)", "v(padn)")}
    signal, settled = worst_settle(record["time"], signals, finals, start=start)
    node, volts, side = worst_stress(record)
    figures["pad_peak_v"] = volts
    figures["cm_recover_us"] = (settled - start) * 1e6
    print(f"powerup: CM step at {start * 1e6:.2f} us, {signal} settles last, {node} peaks {volts:.4f} V {side}",
          flush=True)
    return figures


def all_figures(folder):
    return {**settle_figures(folder), **search_figures(folder), **rated_figures(folder)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("powerup: SIGNOFF_DIR is not set; run this script as the post of bench powerup")
    try:
        figures = all_figures(folder)
    except ValueError as problem:
        sys.exit(f"powerup: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
