"""Phase interpolator figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches.blocks import divider
from benches.lane import waves

COLUMNS = ["clock", "cke", "cko", "pid"]
CODES = 128
INTERP_STRIDE = 8

# Code windows of the pi bench, which steps the code down once a window: 0, 127, 126, ..., 1, 0.
# A window of two output periods less a step keeps ck_e's last edge in each window the same time after its
# select edge.
TCODE = 1.9921875e-9
TFIRST = 16e-9

# Steps of the settling deck: (select edge, end of the new code's hold, code before, code after)
SETTLE_STEPS = ((21e-9, 34e-9, 31, 32), (34e-9, 47e-9, 32, 33), (60e-9, 73e-9, 127, 0))

# A settled code must hold its phase at least this long before its hold ends, so that the final value is
# not a phase still on its way
SETTLED_RUN = 2e-9

# Phase band of the settling figure.
# 0.5 ps is a sixteenth of a code step and half the 1 ps that the interpolated table is held to, so a code
# counted as settled is wrong by less than any row resolves, and it is well above the crossings' timing
# resolution at the deck's time step.
SETTLE_TOLERANCE = 0.5e-12

# Code-0 deck: the ck_e edges of the last 10 ns of its hold give the clock path delay
TEMP_END = 26e-9
TEMP_SETTLED = 16e-9
TEMP_EDGES = 8
TEMP_SPREAD = 1e-12

# Slice 0 deck: code 126 holds to SLICE0_FIRST and every later code for SLICE0_HOLD, so it reads the wrap and
# slice 0's first move
SLICE0_CODES = (126, 127, 0, 1, 2)
SLICE0_FIRST = 12e-9
SLICE0_HOLD = 6e-9

# ngspice may end a record a rounding error short of its stop time
END_SLACK = 1e-12

# A CMOS clock swings rail to rail, and edges are taken with a tenth of that as hysteresis
MIN_RAIL_SWING = 0.5
RAIL_HYSTERESIS = 0.1


class ReadError(ValueError):
    """A record of the bench that is missing, garbled or does not give a figure."""


def read_record(path, end_time=None):
    try:
        data = waves.read(path, COLUMNS, min_rows=100)
    except ValueError as error:
        raise ReadError(str(error)) from None
    if end_time is not None and data["time"][-1] < end_time - END_SLACK:
        raise ReadError(f"{Path(path).name}: record ends at {data['time'][-1] * 1e9:.3f} ns, before "
                        f"{end_time * 1e9:.3f} ns")
    return data


# Edges

def cmos_rising(time, values, name, after=None):
    """Rising crossings of a CMOS clock at the mid of its own rails, the rails taken from AFTER on."""
    rails = values if after is None else values[time >= after]
    if rails.size < 2:
        raise ReadError(f"{name} has no samples after {after * 1e9:.3f} ns")
    low, high = float(np.min(rails)), float(np.max(rails))
    if high - low < MIN_RAIL_SWING:
        raise ReadError(f"{name} swings {(high - low) * 1e3:.0f} mV, not rail to rail")
    middle = (low + high) / 2
    rising, _ = divider.edges(time, values - middle, RAIL_HYSTERESIS * (high - low))
    if rising.size == 0:
        raise ReadError(f"{name} has no rising edge")
    return rising


def clock_rising(time, clock):
    rising, _ = divider.edges(time, clock)
    if rising.size < 4:
        raise ReadError(f"the bench clock has {rising.size} rising edges")
    return rising


def output_period(clock_edges):
    """The divided clock's period, two bench clock periods."""
    return 2 * float(clock_edges[-1] - clock_edges[0]) / (clock_edges.size - 1)


def latest_before(clock_edges, moment, name):
    index = int(np.searchsorted(clock_edges, moment, side="right")) - 1
    if index < 0:
        raise ReadError(f"{name} at {moment * 1e9:.3f} ns comes before the first bench clock edge")
    return index


def delay_from(clock_edges, moment, parity_index, name):
    """Time from the latest bench clock edge of PARITY_INDEX's parity to MOMENT, 0 to one output period."""
    index = latest_before(clock_edges, moment, name)
    index -= (index - parity_index) % 2
    if index < 0:
        raise ReadError(f"{name} at {moment * 1e9:.3f} ns has no bench clock edge of its parity before it")
    return float(moment - clock_edges[index])


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def in_window(edges, start, end):
    return edges[(edges >= start) & (edges < end)]


# Code table

def code_windows(time, tfirst=TFIRST, tcode=TCODE, codes=CODES + 1):
    """(start, end) of the window that holds each code 0 to 128, each with at least its second half in the record.

    The bench holds code 0 in its first and last windows and steps down between them, so code c is read in
    window 128 - c, and code 128, code 0 a period on, in the first. Every figure comes from a window's second
    half, so a record that starts a little after tfirst loses nothing.
    """
    windows = [(tfirst + (codes - 1 - code) * tcode, tfirst + (codes - code) * tcode) for code in range(codes)]
    for code, (start, end) in enumerate(windows):
        if start + tcode / 2 < time[0] or end > time[-1] + END_SLACK:
            raise ReadError(f"the record holds {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, so code {code}'s "
                            f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns is missing")
    return windows


def last_edges(edges, windows, name):
    """The last edge in each window, the one furthest from the select edge."""
    found = []
    for code, (start, end) in enumerate(windows):
        inside = in_window(edges, start, end)
        if inside.size == 0:
            raise ReadError(f"code {code}'s window {start * 1e9:.3f} to {end * 1e9:.3f} ns has no {name} "
                            "rising edge")
        found.append(inside[-1])
    return np.array(found)


def unwrap(raw, period, codes=None):
    """Phases modulo PERIOD made continuous from one code to the next, each step within a quarter period.

    CODES names the code of each phase in an error, by default its index.
    """
    codes = range(len(raw)) if codes is None else codes
    steps = wrapped(np.diff(raw), period)
    large = np.flatnonzero(np.abs(steps) > period / 4)
    if large.size:
        index = int(large[0])
        raise ReadError(f"the phase moves {steps[index] * 1e12:.1f} ps from code {codes[index]} to "
                        f"{codes[index + 1]}, more than a quarter period either way, so the table does not unwrap")
    return raw[0] + np.concatenate([[0.0], np.cumsum(steps)])


def phase_table(clock_edges, cke_edges, windows):
    """Unwrapped phase of ck_e against the bench clock at codes 0 to 128, and the output period.

    Code 0's edge is timed from the latest bench clock edge before it, so its phase is the clock path delay modulo
    the bench clock period, and every other code from the latest edge of the same parity.
    """
    period = output_period(clock_edges)
    if windows[0][1] - windows[0][0] < 1.9 * period:
        raise ReadError(f"a code window holds less than two periods of {period * 1e12:.1f} ps")
    moments = last_edges(cke_edges, windows, "ck_e")
    reference = latest_before(clock_edges, moments[0], "code 0's ck_e edge")
    raw = np.array([delay_from(clock_edges, moment, reference, f"code {code}'s ck_e edge")
                    for code, moment in enumerate(moments)])
    phase = unwrap(raw, period)

    # Check that code 128 is code 0 again, one period on
    span = phase[-1] - phase[0]
    turns = round(span / period)
    if abs(turns) != 1:
        raise ReadError(f"the table turns {turns} periods from code 0 to code {CODES}, not one, so it does not "
                        "unwrap")
    if abs(span - turns * period) > period / 16:
        raise ReadError(f"code {CODES} lands {(span - turns * period) * 1e12:.1f} ps from code 0 a period on, so "
                        "the table does not close")
    if turns < 0:
        print("pi: the phase falls as the code rises")
    return phase, period


def step_figures(phase):
    """Largest and smallest step with their codes, the wrap from 127 to 0 included."""
    steps = np.diff(phase)
    if steps.size != CODES:
        raise ReadError(f"the table has {steps.size} steps, {CODES} needed")
    largest, smallest = int(np.argmax(steps)), int(np.argmin(steps))
    return (float(steps[largest]), largest), (float(steps[smallest]), smallest)


def inl(phase):
    """Largest deviation from the best line over one period, slope fixed at the table's period over 128 codes."""
    period = phase[CODES] - phase[0]
    deviation = phase[:CODES] - phase[0] - period / CODES * np.arange(CODES)
    return float(np.max(deviation) - np.min(deviation)) / 2


def interpolation_error(phase, stride=INTERP_STRIDE):
    """Largest error of the table interpolated linearly from every STRIDE-th code."""
    codes = np.arange(phase.size)
    anchors = codes[::stride]
    if anchors[-1] != codes[-1]:
        raise ReadError(f"the table's last code {codes[-1]} is not a multiple of {stride}")
    error = phase - np.interp(codes, anchors, phase[anchors])
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), worst


def duty_errors(cke_edges, cko_edges, windows, period):
    """ck_o's rising edge less ck_e's plus half a period, from each window's last edges; positive when ck_o is late.

    Each signal's last rising edge lies in its window's last period, so both come a period or more after the
    select edge.
    """
    last_e = last_edges(cke_edges, windows, "ck_e")
    last_o = last_edges(cko_edges, windows, "ck_o")
    return wrapped(last_o - last_e - period / 2, period)


def swings(time, pid, windows, period):
    """Peak-to-peak of pid at each code, over its window's last period."""
    found = []
    for code, (start, end) in enumerate(windows):
        settled = pid[(time >= end - period) & (time <= end)]
        if settled.size < 8:
            raise ReadError(f"code {code}'s window holds {settled.size} samples of pid in its last period")
        found.append(float(np.ptp(settled)))
    return np.array(found)


def table_figures(data, tfirst=TFIRST, tcode=TCODE):
    time = data["time"]
    windows = code_windows(time, tfirst, tcode)
    clock_edges = clock_rising(time, data["clock"])
    cke_edges = cmos_rising(time, data["cke"], "ck_e", tfirst)
    cko_edges = cmos_rising(time, data["cko"], "ck_o", tfirst)

    phase, period = phase_table(clock_edges, cke_edges, windows)
    (step_max, at_max), (step_min, at_min) = step_figures(phase)
    interp, at_interp = interpolation_error(phase)
    duty = duty_errors(cke_edges, cko_edges, windows, period)
    worst_duty = int(np.argmax(np.abs(duty)))
    swing = swings(time, data["pid"], windows, period)
    at_swing = int(np.argmin(swing))

    # Print the table
    print(f"pi: output period {period * 1e12:.3f} ps from the bench clock, table over codes 0 to {CODES}")
    print("pi:  code  phase_ps  step_ps  duty_ps  swing_mv")
    for code in range(CODES + 1):
        step = f"{(phase[code + 1] - phase[code]) * 1e12:8.3f}" if code < CODES else " " * 8
        print(f"pi: {code:5d} {phase[code] * 1e12:9.3f} {step} {duty[code] * 1e12:8.3f} {swing[code] * 1e3:9.1f}")
    print(f"pi: largest step {step_max * 1e12:.3f} ps from code {at_max} to {(at_max + 1) % CODES}")
    direction = "backwards" if step_min < 0 else ("none" if step_min == 0 else "forwards")
    print(f"pi: smallest step {step_min * 1e12:.3f} ps ({direction}) from code {at_min} to "
          f"{(at_min + 1) % CODES}")
    print(f"pi: worst duty error at code {worst_duty}, ck_o {'late' if duty[worst_duty] > 0 else 'early'} by "
          f"{abs(duty[worst_duty]) * 1e12:.3f} ps")
    print(f"pi: least swing at code {at_swing}, interpolation's largest error at code {at_interp}")

    return {"step_max_ps": step_max * 1e12, "step_min_ps": step_min * 1e12, "inl_ps": inl(phase) * 1e12,
            "swing_min_mv": swing[at_swing] * 1e3, "duty_ps": abs(float(duty[worst_duty])) * 1e12,
            "interp_ps": interp * 1e12, "period_ps": (phase[CODES] - phase[0]) * 1e12, "delay_ps": phase[0] * 1e12}


# Settling

def settle_time(clock_edges, cke_edges, edge, end, tolerance=SETTLE_TOLERANCE, settled_run=SETTLED_RUN):
    """Time from the select EDGE until every later ck_e phase up to END stays within TOLERANCE of the last one."""
    period = output_period(clock_edges)
    inside = cke_edges[(cke_edges > edge) & (cke_edges <= end)]
    before = cke_edges[cke_edges <= edge]
    if inside.size < 2 or before.size == 0:
        raise ReadError(f"the hold from {edge * 1e9:.3f} to {end * 1e9:.3f} ns has {inside.size} ck_e edges and "
                        f"{before.size} before it")
    if end - inside[-1] > period:
        raise ReadError(f"ck_e stops before the hold ends at {end * 1e9:.3f} ns")
    reference = latest_before(clock_edges, inside[-1], "the hold's last ck_e edge")
    final = delay_from(clock_edges, inside[-1], reference, "the hold's last ck_e edge")
    deviation = np.array([wrapped(delay_from(clock_edges, moment, reference, "a ck_e edge") - final, period)
                          for moment in inside])

    # Check that the select edge moved the phase at all
    moved = wrapped(delay_from(clock_edges, before[-1], reference, "the ck_e edge before the select") - final, period)
    if abs(moved) <= tolerance:
        raise ReadError(f"the phase moves {abs(moved) * 1e12:.3f} ps at the select edge at {edge * 1e9:.3f} ns, "
                        f"within the {tolerance * 1e12:.1f} ps band")

    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    first = outside[-1] + 1 if outside.size else 0
    if end - inside[first] < settled_run:
        raise ReadError(f"the phase after the select edge at {edge * 1e9:.3f} ns is still moving "
                        f"{settled_run * 1e9:.1f} ns before its hold ends")
    return float(inside[first] - edge), float(moved)


def settle_figures(data, steps=None):
    steps = SETTLE_STEPS if steps is None else steps
    time = data["time"]
    clock_edges = clock_rising(time, data["clock"])
    cke_edges = cmos_rising(time, data["cke"], "ck_e", steps[0][0])
    times = []
    for edge, end, old, new in steps:
        if end > time[-1] + END_SLACK:
            raise ReadError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the hold of code {new} ends at "
                            f"{end * 1e9:.3f} ns")
        settle, moved = settle_time(clock_edges, cke_edges, edge, end)
        print(f"pi_settle: code {old} to {new} at {edge * 1e9:.3f} ns, phase {moved * 1e12:+.3f} ps from its final "
              f"value, within {SETTLE_TOLERANCE * 1e12:.1f} ps after {settle * 1e9:.3f} ns")
        times.append(settle)
    return {"settle_ns": max(times) * 1e9}


# Clock path delay at code 0

def temp_figures(data, start=TEMP_SETTLED):
    """Mean delay from each bench clock rising crossing to the next ck_e rising crossing, after START."""
    time = data["time"]
    clock_edges = clock_rising(time, data["clock"])
    cke_edges = cmos_rising(time, data["cke"], "ck_e", start)
    settled = cke_edges[cke_edges > start]
    if settled.size < TEMP_EDGES:
        raise ReadError(f"ck_e has {settled.size} rising edges after {start * 1e9:.1f} ns, {TEMP_EDGES} needed")
    delays = np.array([moment - clock_edges[latest_before(clock_edges, moment, "a ck_e edge")] for moment in settled])
    spread = float(np.ptp(delays))
    if spread > TEMP_SPREAD:
        raise ReadError(f"the clock path delay spreads {spread * 1e12:.3f} ps over {settled.size} edges, more than "
                        f"{TEMP_SPREAD * 1e12:.1f} ps: still settling, or within reach of a bench clock edge")
    print(f"pi_temp: {settled.size} ck_e edges after {start * 1e9:.1f} ns, delay spread {spread * 1e12:.3f} ps")
    return {"delay_ps": float(np.mean(delays)) * 1e12}


# Slice 0 steps

def slice0_holds(time, codes=SLICE0_CODES, first=SLICE0_FIRST, hold=SLICE0_HOLD):
    """(start, end) of each code's hold, the first code's taken as its last HOLD before FIRST."""
    holds = [(first + (index - 1) * hold, first + index * hold) for index in range(len(codes))]
    for code, (start, end) in zip(codes, holds):
        if start + hold / 2 < time[0] or end > time[-1] + END_SLACK:
            raise ReadError(f"the record holds {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, so code {code}'s "
                            f"hold {start * 1e9:.3f} to {end * 1e9:.3f} ns is missing")
    return holds


def slice0_phases(clock_edges, cke_edges, holds, codes, period):
    """Unwrapped phase of ck_e at each code from the last rising edge of its hold, against the bench clock."""
    moments = []
    for code, (start, end) in zip(codes, holds):
        inside = in_window(cke_edges, start, end)
        if inside.size == 0 or end - inside[-1] > period:
            raise ReadError(f"code {code}'s hold {start * 1e9:.3f} to {end * 1e9:.3f} ns has no ck_e rising edge "
                            "in its last period")
        moments.append(inside[-1])
    reference = latest_before(clock_edges, moments[0], f"code {codes[0]}'s ck_e edge")
    raw = np.array([delay_from(clock_edges, moment, reference, f"code {code}'s ck_e edge")
                    for code, moment in zip(codes, moments)])
    return unwrap(raw, period, codes)


def slice0_figures(data, codes=SLICE0_CODES, first=SLICE0_FIRST, hold=SLICE0_HOLD):
    time = data["time"]
    holds = slice0_holds(time, codes, first, hold)
    clock_edges = clock_rising(time, data["clock"])
    cke_edges = cmos_rising(time, data["cke"], "ck_e", holds[0][0])
    period = output_period(clock_edges)
    phase = slice0_phases(clock_edges, cke_edges, holds, codes, period)
    steps = np.diff(phase)
    smallest, largest = int(np.argmin(steps)), int(np.argmax(steps))

    # Print the codes and their steps
    print(f"pi_slice0: output period {period * 1e12:.3f} ps from the bench clock, {hold * 1e9:.3f} ns holds")
    print("pi_slice0:  code  phase_ps  step_ps")
    for index, code in enumerate(codes):
        step = f"{steps[index] * 1e12:8.3f}" if index < steps.size else ""
        print(f"pi_slice0: {code:5d} {phase[index] * 1e12:9.3f} {step}".rstrip())
    direction = "backwards" if steps[smallest] < 0 else ("none" if steps[smallest] == 0 else "forwards")
    print(f"pi_slice0: smallest step {steps[smallest] * 1e12:.3f} ps ({direction}) from code {codes[smallest]} to "
          f"{codes[smallest + 1]}")
    print(f"pi_slice0: largest step {steps[largest] * 1e12:.3f} ps from code {codes[largest]} to "
          f"{codes[largest + 1]}")
    return {"step_min_ps": float(steps[smallest]) * 1e12, "step_max_ps": float(steps[largest]) * 1e12}


# Report

def report(figures):
    """Print every figure, once all of them are finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ReadError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--settle", action="store_true", help="the settling deck's record")
    mode.add_argument("--temp", action="store_true", help="the code-0 deck's record")
    mode.add_argument("--slice0", action="store_true", help="the slice 0 deck's record")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    name = "pi_settle" if args.settle else "pi_temp" if args.temp else "pi_slice0" if args.slice0 else "pi"
    path = Path(args.dir) / f"{name}.dat"
    print(f"{name}: reading {path}", flush=True)
    try:
        if args.settle:
            figures = settle_figures(read_record(path, SETTLE_STEPS[-1][1]))
        elif args.temp:
            figures = temp_figures(read_record(path, TEMP_END))
        elif args.slice0:
            figures = slice0_figures(read_record(path, SLICE0_FIRST + (len(SLICE0_CODES) - 1) * SLICE0_HOLD))
        else:
            figures = table_figures(read_record(path))
        report(figures)
    except ReadError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
