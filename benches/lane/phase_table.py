"""Clock path phase table"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.blocks import pi
from benches.lane import lanedeck, spice, waves
from tb import harness

CODES = pi.CODES
SLICES = CODES // 4
STRIDE = pi.INTERP_STRIDE
TABLE_CODES = tuple(range(0, CODES, STRIDE))
PERIOD = 2 / lanedeck.CLOCK_HZ
COLUMNS = ["clock", "cke", "cko"]
RECORD = "phase_table"

# Code windows, one for each table code from TFIRST on, each entered by an 8-code step up. The last table code
# holds until TFIRST, so code 0 is entered by the wrap from 120 as every other code is entered from the one
# before it. A window of whole periods plus the phase of 8 codes keeps ck_e's last edge in every window the
# same time after its select edge.
# After an 8-code step ck_e rings, and it stays within 0.5 ps of its final phase only from 5.7 ns on at tt,
# 6.8 ns at ss and 3.6 ns at ff. A window of 6 periods reads each code 5.06 to 6.06 ns after its select edge,
# wherever the bench clock's crossing puts ck_e's edges. With a 15 ps step, its table stayed within 0.22 ps at tt
# and 1.11 ps at ss, after one common offset, of a deck with 8-period windows and a 12.5 ps step, for about 80 %
# of its CPU time. Code 0's window ends a period after the pi bench's TFIRST, so that its last edge comes after
# ckbuf's self-biased stages have settled from the start.
WINDOW_PERIODS = 6
TWINDOW = WINDOW_PERIODS * PERIOD + STRIDE * PERIOD / CODES
TFIRST = pi.TFIRST + PERIOD - TWINDOW
SELECT_EDGE = 50e-12
RECORD_LEAD = 1e-9

# At 25 ps every delay came 2.1 to 2.8 ps later, for 58 % of the CPU time of 12.5 ps
TIME_STEP = 15e-12

# ck_e's last two edges in a window must lie a period apart within this fraction of it
SPACING_TOLERANCE = 1 / 16

# The extracted divider's start, moved from the lane's instance to this deck's top level
LANE_PREFIX = "xlane."


@dataclass
class PhaseTable:
    """Delays (s) from the bench clock's rising crossing to each slicer clock's rising mid-rail crossing."""
    codes: np.ndarray
    ck_e: np.ndarray
    ck_o: np.ndarray
    duty: np.ndarray
    period: float


# Deck

def selects(code):
    """Levels of pi_sel[0] to pi_sel[63] at CODE, from the logic's select map."""
    value = harness.phase_select(code)
    return [value >> wire & 1 for wire in range(2 * SLICES)]


def window_starts(tfirst=TFIRST, twindow=TWINDOW):
    return [tfirst + index * twindow for index in range(len(TABLE_CODES))]


def select_sources(tfirst=TFIRST, twindow=TWINDOW):
    """One PWL source a select wire, stepping at each window's start with 50 ps edges."""
    levels = ("0", "{vdd}")
    lead = selects(TABLE_CODES[-1])
    steps = [selects(code) for code in TABLE_CODES]
    lines = []
    for wire in range(2 * SLICES):
        points, level = [(0.0, lead[wire])], lead[wire]
        for start, found in zip(window_starts(tfirst, twindow), steps):
            if found[wire] != level:
                points += [(start, level), (start + SELECT_EDGE, found[wire])]
                level = found[wire]
        if len(points) == 1:
            lines.append(f"vsel{wire} sel{wire} 0 {levels[level]}")
            continue
        words = " ".join(f"{moment:.12g} {levels[value]}" for moment, value in points)
        lines.append(f"vsel{wire} sel{wire} 0 pwl({words})")
    return lines


def divider_start():
    """lanedeck.DIVIDER_START for the divider placed at the deck's top level."""
    if LANE_PREFIX not in lanedeck.DIVIDER_START:
        raise ValueError(f"lanedeck.DIVIDER_START names no node under {LANE_PREFIX!r}: {lanedeck.DIVIDER_START}")
    return lanedeck.DIVIDER_START.replace(LANE_PREFIX, "")


def stop_time(tfirst=TFIRST, twindow=TWINDOW):
    return tfirst + len(TABLE_CODES) * twindow


def deck(header, netlist, crossing, record=RECORD, tfirst=TFIRST, twindow=TWINDOW, time_step=TIME_STEP):
    """The clock path alone, stepping through the table codes, its record written to RECORD.dat."""
    ports = " ".join(f"sel{wire}" for wire in range(2 * SLICES - 1, -1, -1))
    lines = [f"* giera phase table, codes 0 to {TABLE_CODES[-1]} in steps of {STRIDE}, bench clock crossing "
             f"{crossing * 1e12:.3f} ps",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "* Supplies and reference",
             "vavdd avdd 0 {vdd}",
             "iref avdd iref 100u",
             "xbias iref ib vcm_rx vcm_ck avdd 0 bias",
             "",
             "* Clock pad diodes and termination",
             "xesd_clock ckpadp ckpadn avdd 0 pad_esd",
             "xterm_clock ckpadp ckpadn vcm_ck 0 term",
             "",
             "* Bench clock",
             *lanedeck.clock_source(crossing),
             "",
             "* Divider, interpolator and one clock buffer",
             "xdiv ckpadp ckpadn ip in qp qn ib avdd 0 cml_div",
             f"xpi ip in qp qn {ports} ib pp pn avdd 0 phase_interp",
             "xckbuf pp pn ck_e ck_o ib avdd 0 ckbuf",
             "",
             "* Slicer, retime and TSPC load as in the pi bench",
             "cload_e ck_e 0 125f",
             "cload_o ck_o 0 113f",
             "",
             f"* Selects, code {TABLE_CODES[-1]} until {tfirst * 1e9:g} ns, then one table code a window of "
             f"{twindow * 1e9:g} ns",
             *select_sources(tfirst, twindow),
             "",
             "* Start the divider from one latch",
             divider_start(),
             "",
             ".option klu",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 1p {stop_time(tfirst, twindow):.12g} {tfirst - RECORD_LEAD:.12g} {time_step:g}",
             "* Time from the source, whose crossing is the lane's, not from the pads, which lag it by about 5 ps",
             "let clock = v(ck_src_p) - v(ck_src_n)",
             "let cke = v(ck_e)",
             "let cko = v(ck_o)",
             f"wrdata {record}.dat clock cke cko",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


# Reader

def read_record(path):
    try:
        return waves.read(path, COLUMNS, min_rows=100)
    except ValueError as error:
        raise pi.ReadError(str(error)) from None


def code_windows(time, tfirst=TFIRST, twindow=TWINDOW):
    """(start, end) of each table code's window, every one whole in the record."""
    windows = [(start, start + twindow) for start in window_starts(tfirst, twindow)]
    for code, (start, end) in zip(TABLE_CODES, windows):
        if start < time[0] or end > time[-1] + pi.END_SLACK:
            raise pi.ReadError(f"the record holds {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, so code {code}'s "
                               f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns is missing")
    return windows


def last_edges(edges, windows, name, period):
    """The last edge in each window, checked against the one a period before it."""
    found = []
    for code, (start, end) in zip(TABLE_CODES, windows):
        inside = pi.in_window(edges, start, end)
        if inside.size < 2:
            raise pi.ReadError(f"code {code}'s window {start * 1e9:.3f} to {end * 1e9:.3f} ns has "
                               f"{inside.size or 'no'} {name} rising edge{'s' * (inside.size != 1)}, two needed")
        spacing = inside[-1] - inside[-2]
        if abs(spacing - period) > SPACING_TOLERANCE * period:
            raise pi.ReadError(f"{name}'s last two edges in code {code}'s window lie {spacing * 1e12:.1f} ps apart, "
                               f"not one period of {period * 1e12:.1f} ps")
        found.append(inside[-1])
    return np.array(found)


def table_from_record(data, tfirst=TFIRST, twindow=TWINDOW):
    """The phase table of a record: each code's delay unwrapped from code 0's, which lies within a bench clock
    period of the latest bench clock crossing before it."""
    time = data["time"]
    windows = code_windows(time, tfirst, twindow)
    clock_edges = pi.clock_rising(time, data["clock"])
    period = pi.output_period(clock_edges)
    cke_edges = pi.cmos_rising(time, data["cke"], "ck_e", tfirst)
    cko_edges = pi.cmos_rising(time, data["cko"], "ck_o", tfirst)
    last_e = last_edges(cke_edges, windows, "ck_e", period)
    last_o = last_edges(cko_edges, windows, "ck_o", period)

    # Unwrap from code 0's delay
    reference = pi.latest_before(clock_edges, last_e[0], "code 0's ck_e edge")
    raw = np.array([pi.delay_from(clock_edges, moment, reference, f"code {code}'s ck_e edge")
                    for code, moment in zip(TABLE_CODES, last_e)])
    delays = pi.unwrap(raw, period, TABLE_CODES)

    # Check that the table rises and closes
    steps = np.diff(delays)
    if np.any(steps <= 0):
        index = int(np.argmin(steps))
        raise pi.ReadError(f"the delay moves {steps[index] * 1e12:+.1f} ps from code {TABLE_CODES[index]} to "
                           f"{TABLE_CODES[index + 1]}, so the table does not rise with the code")
    span = delays[-1] - delays[0]
    if span >= period:
        raise pi.ReadError(f"the table spans {span * 1e12:.1f} ps from code 0 to {TABLE_CODES[-1]}, not less than "
                           f"the period of {period * 1e12:.1f} ps")

    duty = pi.wrapped(last_o - last_e - period / 2, period)
    return PhaseTable(np.array(TABLE_CODES), delays, delays + period / 2 + duty, duty, period)


def interpolate(table, code, clock="ck_e"):
    """CLOCK's delay (s) at any code 0 to 127, linear between table codes, code 128 being code 0 a period on."""
    if clock not in ("ck_e", "ck_o"):
        raise ValueError(f"no clock {clock!r}, only ck_e and ck_o")
    codes = np.asarray(code)
    if codes.size == 0 or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)) \
            or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}, got {code!r}")
    delays = getattr(table, clock)
    anchors = np.append(table.codes, CODES)
    values = np.append(delays, delays[0] + table.period)
    found = np.interp(codes.astype(float), anchors, values)
    return float(found) if found.ndim == 0 else found


def print_table(table):
    print(f"phase_table: output period {table.period * 1e12:.3f} ps", flush=True)
    print("phase_table:  code  ck_e_ps  ck_o_ps  duty_ps", flush=True)
    for code, delay_e, delay_o, duty in zip(table.codes, table.ck_e, table.ck_o, table.duty):
        print(f"phase_table: {code:5d} {delay_e * 1e12:8.3f} {delay_o * 1e12:8.3f} {duty * 1e12:8.3f}", flush=True)


def measure(header, netlist, crossing, folder, name=RECORD):
    """Run the phase table deck in FOLDER at the corner of HEADER and NETLIST, and read its table."""
    folder = Path(folder)
    spice.run(deck(header, netlist, crossing, record=name), folder, name)
    table = table_from_record(read_record(folder / f"{name}.dat"))
    print_table(table)
    return table
