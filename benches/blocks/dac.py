"""Threshold DAC figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 128
MID_CODES = (63, 64)
TRIP_CODES = (0, 32, 64, 96, 127)
TRIP_RESOLUTION = 0.5e-3

# Code step of the settling run: 0 to 127 at the first edge, back to 0 at the second, each window 12 ns
STEP_EDGES = (1e-9, 13e-9)
STEP_END = 25e-9

# Settling that the model's code latency leaves after the lane's pipeline
SETTLE_ALLOWED = 11e-9


class ReadError(ValueError):
    """A record of the bench that is missing, garbled or not finite."""


def _rows(path, columns, what):
    """The numeric rows of a whitespace-separated file, each with exactly COLUMNS finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{what}: {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadError(f"{what}: line {number} of {path.name} is not numeric: {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise ReadError(f"{what}: line {number} of {path.name} needs {columns} finite numbers: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ReadError(f"{what}: {path.name} is empty")
    return np.array(rows)


def read_codes(path):
    """The code table as arrays indexed by code: output, reference CM, main CM and main difference (volts)."""
    rows = _rows(path, 5, "code table")
    codes = rows[:, 0]
    if not np.all(codes == np.round(codes)):
        raise ReadError(f"code table: a code is not an integer: {codes[codes != np.round(codes)][:3]}")
    codes = codes.astype(int)
    counts = np.bincount(codes[(codes >= 0) & (codes < CODES)], minlength=CODES)
    if codes.size != CODES or np.any(counts != 1):
        missing = [code for code in range(CODES) if counts[code] == 0]
        raise ReadError(f"code table: needs each code 0..{CODES - 1} once, got {codes.size} rows, missing {missing[:8]}")
    table = rows[np.argsort(codes)]
    return {"output": table[:, 1], "ref_cm": table[:, 2], "main_cm": table[:, 3], "main_diff": table[:, 4]}


def read_trips(path):
    """{code: (low, top, window low, window top)} of the bisection's last bracket and its search window."""
    rows = _rows(path, 5, "trip points")
    trips = {}
    for code, low, top, window_low, window_top in rows:
        if code != round(code) or int(code) in trips:
            raise ReadError(f"trip points: code {code:g} is repeated or not an integer")
        trips[int(code)] = (low, top, window_low, window_top)
    missing = [code for code in TRIP_CODES if code not in trips]
    if missing:
        raise ReadError(f"trip points: no bisection for codes {missing}")
    return trips


def read_waveform(path):
    """Time and DAC output of the settling run, from wrdata's two columns."""
    rows = _rows(path, 2, "settling run")
    time, output = rows[:, 0], rows[:, 1]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ReadError("settling run: time does not rise")
    return time, output


# Transfer

def mid_scale(output):
    """The DAC's own mid-scale, the mean of codes 63 and 64, between which half of its 127 units swap sides."""
    return float(np.mean([output[code] for code in MID_CODES]))


def reaches(output):
    """Reach from mid-scale towards code 127 and towards code 0, each positive for a rising DAC."""
    middle = mid_scale(output)
    return float(output[CODES - 1] - middle), float(middle - output[0])


def span(output):
    """The smaller of the two reaches."""
    return min(reaches(output))


def steps(output):
    """Output change from each code to the next; a negative step is a non-monotonic DAC."""
    return np.diff(np.asarray(output, dtype=float))


def lsb(output):
    """Mean step over the whole range."""
    return float((output[CODES - 1] - output[0]) / (CODES - 1))


def cm_offset(ref_cm, main_cm):
    """Largest magnitude of the CM difference between the reference pair and the main pair."""
    return float(np.max(np.abs(np.asarray(ref_cm) - np.asarray(main_cm))))


# Slicer trip points

def trip_points(trips, main_diff, resolution=TRIP_RESOLUTION):
    """{code: trip point at the slicer's main inputs}, the bracket's middle plus the CTLE's own difference.

    A bracket wider than the resolution, or one that ends on its search window, means the bisection did not find
    the trip point.
    """
    found = {}
    for code, (low, top, window_low, window_top) in sorted(trips.items()):
        if not low < top or top - low > resolution:
            raise ReadError(f"trip points: code {code} ends with a bracket of {(top - low) * 1e3:.3f} mV")
        if low <= window_low or top >= window_top:
            raise ReadError(f"trip points: code {code} ran to the edge of its window "
                            f"{window_low * 1e3:.1f} to {window_top * 1e3:.1f} mV")
        found[code] = (low + top) / 2 + main_diff[code]
    return found


def threshold_gain(dac_outputs, trips):
    """Least-squares slope and intercept of the trip points over the DAC outputs at the same codes."""
    dac_outputs, trips = np.asarray(dac_outputs, dtype=float), np.asarray(trips, dtype=float)
    if dac_outputs.size < 2 or dac_outputs.shape != trips.shape or np.ptp(dac_outputs) == 0:
        raise ReadError("threshold gain needs two trip points or more at different DAC outputs")
    slope, intercept = np.polyfit(dac_outputs, trips, 1)
    return float(slope), float(intercept)


# Settling

def settle_time(time, output, start, end, final, band):
    """Time from START until OUTPUT last lies outside FINAL +- BAND, within START..END.

    An output still outside the band at the end of the window has not settled, and raises.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2 or time[inside][-1] < end - 0.01 * (end - start):
        raise ReadError(f"settling run: no samples up to {end * 1e9:.1f} ns")
    window_time, window_output = time[inside], output[inside]
    outside = np.flatnonzero(np.abs(window_output - final) > band)
    if outside.size and outside[-1] == window_output.size - 1:
        raise ReadError(f"settling run: the output is still outside {band * 1e3:.2f} mV of its final value "
                        f"at {end * 1e9:.1f} ns")
    return float(window_time[outside[-1] + 1] - start) if outside.size else 0.0


def step_settling(time, output, transfer):
    """Settling after the step from code 0 to 127 and after the step back, each to half an LSB of its code's
    operating point."""
    band = abs(lsb(transfer)) / 2
    rising = settle_time(time, output, STEP_EDGES[0], STEP_EDGES[1], transfer[CODES - 1], band)
    falling = settle_time(time, output, STEP_EDGES[1], STEP_END, transfer[0], band)
    return rising, falling


# Report

def report(name, value):
    if not math.isfinite(value):
        raise ReadError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def transfer_figures(table, gain=1.0):
    """span, steps, LSB and CM offset in mV, the DAC output scaled by GAIN to the slicer's input."""
    output = table["output"]
    step = steps(output)
    return {"span_mv": gain * span(output) * 1e3, "step_max_mv": gain * float(step.max()) * 1e3,
            "step_min_mv": gain * float(step.min()) * 1e3, "lsb_mv": gain * lsb(output) * 1e3,
            "cm_offset_mv": cm_offset(table["ref_cm"], table["main_cm"]) * 1e3}


def full_bench(folder):
    print(f"dac: reading the code table, trip points and settling run in {folder}")
    table = read_codes(folder / "dac_codes.txt")
    trips = trip_points(read_trips(folder / "dac_trips.txt"), table["main_diff"])
    codes = sorted(trips)
    gain, intercept = threshold_gain([table["output"][code] for code in codes], [trips[code] for code in codes])

    figures = transfer_figures(table, gain)
    figures["threshold_gain"] = gain
    figures["trip_offset_mv"] = abs(intercept) * 1e3
    figures["mid_offset_mv"] = abs(mid_scale(table["output"])) * 1e3

    # Settle to half an LSB of the DAC's own output after each full-scale step
    time, output = read_waveform(folder / "dac_settle.txt")
    rising, falling = step_settling(time, output, table["output"])
    figures["dac_settle_rise_ns"] = rising * 1e9
    figures["dac_settle_fall_ns"] = falling * 1e9
    figures["dac_settle_ns"] = max(rising, falling) * 1e9
    print(f"dac: settling {'within' if max(rising, falling) <= SETTLE_ALLOWED else 'beyond'} the "
          f"{SETTLE_ALLOWED * 1e9:.0f} ns that the model's code latency leaves")
    return figures


def codes_only(folder):
    print(f"dac: reading the code table in {folder}")
    table = read_codes(folder / "dac_codes.txt")
    figures = transfer_figures(table)
    del figures["cm_offset_mv"]
    figures["mid_offset_mv"] = abs(mid_scale(table["output"])) * 1e3
    figures["full_scale_mv"] = (table["output"][CODES - 1] - table["output"][0]) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes-only", action="store_true", help="the code table alone, as the mismatch bench writes")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    try:
        figures = codes_only(args.dir) if args.codes_only else full_bench(args.dir)
        for name, value in figures.items():
            report(name, value)
    except ReadError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
