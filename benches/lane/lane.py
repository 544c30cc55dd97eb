"""giera lane bench"""

import argparse
import math
import os
import sys
import time as time_module
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.lane import compare, energy, eye, lanedeck, margin, noise, spice, stimulus, waves  # noqa: E402
from model import afe, budget, pda, prbs, pulse  # noqa: E402
from tb import harness, train as training  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
UI = lanedeck.UI
START = 1e-9

# Slicer aperture delay after its clock's mid-rail rising crossing, 26.6 ps at tt on the slicer block bench
SLICER_APERTURE = 27e-12

# ngspice caps its time step at the print step, so this sets the lane's longest step and most of its CPU time.
# The PRBS runs take twice that. Against 10 ps at tt they moved the smallest eye by 1.0 mV, the sampling margin by
# 1.6 mV and the slicer clock delay by 2.2 ps, and took 339 s instead of 554 s.
TIME_STEP = 10e-12
PRBS_TIME_STEP = 2 * TIME_STEP

OP_LIMIT = 0.020
DRIVER_COMMON_MODES = (0.0, 0.8, 1.6)

# Mid-band gain, above the board capacitors' corner near 30 kHz and below the CTLE's 90 MHz shelf, with a second
# point to show that it is flat there
MIDBAND_HZ = 1e6
LOW_HZ = 3e5
MIDBAND_START_HZ = 1e5
MIDBAND_STOP_HZ = 1e7
MIDBAND_POINTS_PER_DECADE = 10

# One symbol at +a from an idle, settled lane, then a short PRBS7 run for the level map. The map is fitted to
# random data rather than to a stair, because the CTLE compresses fast swings more than slow ones.
PULSE_TAIL = 22
POST_CURSORS = 20
LEVEL_RUN_START = 96
LEVEL_RUN = 40
LEVEL_RUN_LEVELS = np.roll(prbs.pam4_prbs7_symbols(prbs.PRBS7_PERIOD), -LEVEL_RUN_START)[:LEVEL_RUN]
CHARACTERISE_SIDE = ([prbs.LEVEL_VOLTS[2]] + [0.0] * (PULSE_TAIL - 1)
                     + list(prbs.LEVEL_VOLTS[LEVEL_RUN_LEVELS]))
LEVEL_RUN_FIRST = PULSE_TAIL

# Only the main cursor, the peak and the clock delay are taken from the first pulse
FIRST_PULSE_TAIL = 10

# The level run's first edge reaches the slicers a channel delay after it leaves the driver
PULSE_GUARD = 250e-12

# The level run's last samples arrive a pulse delay after the driver's last symbol
CHARACTERISE_TAIL = 2e-9

CLOCK_SETTLE = 4e-9
WARM_UP = 12e-9
SHIFTS = range(0, 64)

# One PRBS7 run of 296 symbols, about 272 of them compared after the warm-up. PRBS7's period is odd, so 254
# compared symbols show each half all 127 positions.
LANE_SYMBOLS = 296
RUN_STARTS = (0,)
MIN_COMPARED = 128

DAC_CODES = (0, 16, 32, 48, 63, 64, 80, 96, 112, 127)

# Code-to-rx_data latency of the model, and the DAC's settling allowed for in the measured one. The settling is
# the dac bench's full-scale step at ss (10.2 ns), the slowest corner, rounded up.
MODEL_LATENCY_CYCLES = 4
RX_CLK_PERIOD = 4e-9
DAC_SETTLE = 10.5e-9

# Training over seeds for the lock time, with the slicer offset and noise that the model states
TRAINING_SEEDS = (1, 2, 3, 4, 5)
OFFSET_SIGMA = 30e-3
NOISE_SIGMA = 2e-3

WAVE_NODES = {
    "dp": "v(xlane.dp)", "dn": "v(xlane.dn)",
    "ck_e": "v(xlane.ck_e)", "ck_o": "v(xlane.ck_o)", "ck_q": "v(xlane.ck_q)", "ck_qb": "v(xlane.ck_qb)",
    "rx_clk": "v(rx_clk)", "iavdd": "i(vavdd)", "idvdd": "i(vdvdd)",
    "s2p": "v(xlane.xckbuf_i.s2p)", "s2n": "v(xlane.xckbuf_i.s2n)",
}

# The characterisation also records ckbuf's inner nodes, whose slopes time the model bench's clock jitter
CHARACTERISE_NODES = ("dp", "dn", "ck_e", "ck_o", "s2p", "s2n")

# Slicer clock levels between which its rise time is taken as the slicer's aperture window
APERTURE_LEVELS = (0.2, 0.8)


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


@dataclass
class Characterisation:
    level_means: np.ndarray
    pulse_time: np.ndarray
    pulse: np.ndarray
    peak_delay: float
    cursors: dict
    clock_delay: float
    duty_error: float
    level_index: np.ndarray
    level_values: np.ndarray


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set; run this bench through signoff")
    return Corner(os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def write_deck(corner, title, side, codes, crossing, analysis, cal=0, front_end=False):
    """A lane deck whose driver sends the per-symbol matched-load volts SIDE after an idle lead-in.

    With FRONT_END, the deck holds rx_front, the lane without its digital cells.
    """
    def driver(common_mode):
        times, plus, minus = stimulus.side_waveforms(side, common_mode, start=START, idle=True)
        return [stimulus.pwl_element("vdrv_p", "drv_p", "0", times, plus).strip(),
                stimulus.pwl_element("vdrv_n", "drv_n", "0", times, minus).strip()]
    return lanedeck.deck(title, corner.header, corner.netlist, ROOT, driver, codes, crossing, analysis, cal=cal,
                         front_end=front_end_file(corner) if front_end else None)


def front_end_file(corner):
    """rx_front for this corner, written into the bench's folder."""
    path = corner.folder / "rx_front.spice"
    path.write_text(lanedeck.front_end_subckt((ROOT / "cells" / "rx_lane.spice").read_text(), corner.name))
    return path


def control(commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc"]


def midscale_codes():
    return {name: 64 for name in lanedeck.CODE_NAMES}


# Operating point

def front_end_deck(corner, common_mode):
    """Terminations, bias and CTLE behind the channel and board capacitors, the driver idle at COMMON_MODE."""
    lines = [f"giera front end operating point {corner.name}",
             f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{ROOT}/benches/parts/channel.spice"', "",
             "vavdd avdd 0 {vdd}", "iref avdd iref 100u", "vcal cal 0 0", "",
             "* Bench driver idle at its CM, and the bench clock",
             f"vdrv_p drv_p 0 {common_mode}", f"vdrv_n drv_n 0 {common_mode}",
             "rdrv_p drv_p tx_p 50", "rdrv_n drv_n tx_n 50",
             "xchannel tx_p tx_n rx_p rx_n channel",
             f"cac_p rx_p padp {lanedeck.BOARD_CAP}", f"cac_n rx_n padn {lanedeck.BOARD_CAP}",
             *lanedeck.clock_source(0.0), "",
             "* Front end",
             "xterm_data padp padn vcm_rx 0 term", "xterm_clock ckpadp ckpadn vcm_ck 0 term",
             "xesd_data padp padn avdd 0 pad_esd", "xesd_clock ckpadp ckpadn avdd 0 pad_esd",
             "xbias iref ib vcm_rx vcm_ck avdd 0 bias",
             "xctle padp padn dp dn cal ib vcm_rx avdd 0 ctle", "",
             ".option klu",
             *control(["op",
                       "let pad_cm = (v(xctle.gp) + v(xctle.gn)) / 2 - v(vcm_rx)",
                       "let clock_cm = (v(ckpadp) + v(ckpadn)) / 2 - v(vcm_ck)",
                       "print pad_cm clock_cm v(vcm_rx) v(vcm_ck)"]),
             ".end", ""]
    return "\n".join(lines)


def operating_point(corner, whole_lane=True):
    """CTLE gate CM against vcm_rx and clock-pad CM against vcm_ck.

    The driver CM cases run on the front end alone. The lane, whole or without its digital cells, is checked once
    at the bench's own CM.
    """
    worst = 0.0
    for common_mode in DRIVER_COMMON_MODES:
        found = spice.values(spice.run(front_end_deck(corner, common_mode), corner.folder, f"op_cm{common_mode:g}"))
        worst = max(worst, report_op(f"front end, driver CM {common_mode:.1f} V", found, "v(vcm_rx)", "v(vcm_ck)"))

    def driver(_cm):
        return ["vdrv_p drv_p 0 0", "vdrv_n drv_n 0 0"]
    what = "whole lane" if whole_lane else "lane without its digital cells"
    text = lanedeck.deck(f"giera {what} operating point {corner.name}", corner.header, corner.netlist, ROOT, driver,
                         midscale_codes(), 0.0, control([
                             "op",
                             "let pad_cm = (v(xlane.xctle.gp) + v(xlane.xctle.gn)) / 2 - v(xlane.vcm_rx)",
                             "let clock_cm = (v(ckpadp) + v(ckpadn)) / 2 - v(xlane.vcm_ck)",
                             "print pad_cm clock_cm v(xlane.vcm_rx) v(xlane.vcm_ck)"]),
                         front_end=None if whole_lane else front_end_file(corner))
    found = spice.values(spice.run(text, corner.folder, "op_lane"))
    worst = max(worst, report_op(f"{what}, driver CM 0.0 V", found, "v(xlane.vcm_rx)", "v(xlane.vcm_ck)"))
    if worst > OP_LIMIT:
        raise SystemExit(f"lane: operating point off by {worst * 1e3:.1f} mV, more than {OP_LIMIT * 1e3:.0f} mV")
    return worst


def midband_deck(corner, codes):
    """The front end of front_end_deck, the CTLE loaded by its six slicers in reset and their DACs at CODES, and an
    .ac run with the driver at +1 on p and -1 on n, so that v(dp) - v(dn) is the gain per matched-load side volt."""
    lines = noise.loaded_front_end(f"giera front end mid-band gain {corner.name}", corner.header, corner.netlist,
                                   ROOT, list(codes.values()), "0 ac 1 180")
    commands = [f"ac dec {MIDBAND_POINTS_PER_DECADE} {MIDBAND_START_HZ:g} {MIDBAND_STOP_HZ:g}",
                "let gain_re = real(v(dp) - v(dn))", "let gain_im = imag(v(dp) - v(dn))"]
    for label, frequency in (("midband", MIDBAND_HZ), ("low", LOW_HZ)):
        commands += [f"meas ac {label}_re find gain_re at={frequency:g}",
                     f"meas ac {label}_im find gain_im at={frequency:g}",
                     f"echo {label}_re = $&{label}_re", f"echo {label}_im = $&{label}_im"]
    lines += ["", *control(commands), ".end", ""]
    return "\n".join(lines)


def midband_gain(corner, codes):
    """Differential gain from the driver's side volts to the slicer input at MIDBAND_HZ and at LOW_HZ.

    Pulse samples add up to this gain, so it is the DC level that the cursors and their tail must reach.
    """
    found = spice.values(spice.run(midband_deck(corner, codes), corner.folder, "midband"))
    gains = {}
    for label, frequency in (("midband", MIDBAND_HZ), ("low", LOW_HZ)):
        parts = [found.get(f"{label}_{part}") for part in ("re", "im")]
        if any(part is None or not math.isfinite(part) for part in parts):
            raise ValueError(f"the mid-band run printed no gain at {frequency:g} Hz")
        gains[frequency] = complex(*parts)
    for frequency, gain in gains.items():
        print(f"lane: front-end gain at {frequency / 1e3:g} kHz {abs(gain):.4f} per side volt, phase "
              f"{math.degrees(math.atan2(gain.imag, gain.real)):.2f} deg", flush=True)
    return abs(gains[MIDBAND_HZ]), abs(gains[LOW_HZ])


def report_op(what, found, vcm_rx, vcm_ck):
    pad, clock = found["pad_cm"], found["clock_cm"]
    print(f"lane: {what}, CTLE gate CM off vcm_rx by {pad * 1e3:.2f} mV, clock pad CM off vcm_ck by "
          f"{clock * 1e3:.2f} mV, vcm_rx {found[vcm_rx]:.4f} V, vcm_ck {found[vcm_ck]:.4f} V", flush=True)
    return max(abs(pad), abs(clock))


# Pulse response, level run and clock delay

def characterise(corner, codes, crossing):
    """The pulse and the level run with the slicers clocking at the given codes and bench clock crossing."""
    stop = START + len(CHARACTERISE_SIDE) * UI + CHARACTERISE_TAIL
    names = [WAVE_NODES[name] for name in CHARACTERISE_NODES]
    text = write_deck(corner, f"giera front end characterisation {corner.name}", CHARACTERISE_SIDE, codes, crossing,
                      control([f"tran {TIME_STEP:g} {stop:.4e}", "wrdata characterise.txt " + " ".join(names)]),
                      front_end=True)
    spice.run(text, corner.folder, "characterise")
    record = waves.read(corner.folder / "characterise.txt", names, end_time=stop * 0.999)
    return analyse_characterisation(record, corner.vdd, crossing)


def first_pulse(corner):
    """Main cursor, peak delay and clock delay of a pulse taken with every DAC at mid-scale.

    They place the characterisation's codes and its bench clock, so that the slicers kick back there as they will
    in the PRBS runs.
    """
    stop = START + FIRST_PULSE_TAIL * UI + CHARACTERISE_TAIL
    names = [WAVE_NODES[name] for name in ("dp", "dn", "ck_e", "ck_o")]
    text = write_deck(corner, f"giera front end first pulse {corner.name}", CHARACTERISE_SIDE[:FIRST_PULSE_TAIL],
                      midscale_codes(), 0.0,
                      control([f"tran {TIME_STEP:g} {stop:.4e}", "wrdata first_pulse.txt " + " ".join(names)]),
                      front_end=True)
    spice.run(text, corner.folder, "first_pulse")
    record = waves.read(corner.folder / "first_pulse.txt", names, end_time=stop * 0.999)
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]
    pulse_time, per_volt = pulse_record(record["time"], signal, stop)
    peak_delay, cursors = pulse.pulse_cursors(pulse_time, per_volt, after=2)
    clock_delay, _ = clock_delays(record, corner.vdd)
    return cursors[0], peak_delay, clock_delay


def placed_codes(main_cursor, dac_codes, dac_volts):
    """Codes that put lo, mid and hi midway between the isolated levels at the main cursor.

    The slicers' kickback depends on where their thresholds sit, so the characterisation runs near the codes that
    training will find. A DAC that does not rise with code gets mid-scale codes.
    """
    dac_codes, dac_volts = np.asarray(dac_codes, dtype=float), np.asarray(dac_volts, dtype=float)
    if main_cursor <= 0 or not np.isfinite(main_cursor):
        raise ValueError(f"main cursor {main_cursor} is not positive")
    if not np.all(np.diff(dac_volts) > 0):
        return midscale_codes()
    levels = main_cursor * prbs.LEVEL_VOLTS
    thresholds = {"lo": (levels[0] + levels[1]) / 2, "mid": 0.0, "hi": (levels[2] + levels[3]) / 2}
    codes = {}
    for half in "eo":
        for slicer, threshold in thresholds.items():
            code = int(round(float(np.interp(threshold, dac_volts, dac_codes))))
            codes[f"c{half}_{slicer}"] = min(max(code, 0), 127)
    return codes


def pulse_record(time, signal, end):
    """The pulse from START to END against the idle lane before it, per volt of the driver's +a symbol."""
    base_window = (time > START - 3 * UI) & (time <= START)
    window = (time >= START - 2 * UI) & (time <= end)
    if not base_window.any() or not window.any():
        raise ValueError("the record misses the idle lane before the pulse or the pulse itself")
    return time[window] - START, (signal[window] - float(np.mean(signal[base_window]))) / prbs.LEVEL_VOLTS[2]


def analyse_characterisation(record, vdd, crossing=0.0):
    """Pulse cursors, level run and clock delay of a characterisation record whose bench clock rises at CROSSING."""
    time = record["time"]
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]
    pulse_time, per_volt = pulse_record(time, signal, START + PULSE_TAIL * UI + PULSE_GUARD)
    peak_delay, cursors = pulse.pulse_cursors(pulse_time, per_volt, after=POST_CURSORS)

    # Sample the level run at its sampling instants, and check that its level means are in order
    level_index = np.arange(LEVEL_RUN_FIRST, LEVEL_RUN_FIRST + LEVEL_RUN)
    level_values = waves.sample(time, signal, START + peak_delay + level_index * UI)
    level_means = np.array([level_values[LEVEL_RUN_LEVELS == level].mean() for level in range(4)])
    if not np.all(np.diff(level_means) > 0):
        raise ValueError(f"level means {level_means} of the level run are not in order")

    clock_delay, duty_error = clock_delays(record, vdd, crossing)
    return Characterisation(level_means, pulse_time, per_volt, peak_delay, cursors, clock_delay, duty_error,
                            level_index, level_values)


def clock_delays(record, vdd, crossing=0.0):
    """Delay from the bench clock's rising crossings to the slicer clocks' rising edges, and their duty error."""
    time = record["time"]
    edges_e = waves.crossings(time, record[WAVE_NODES["ck_e"]], vdd / 2, rising=True)
    edges_o = waves.crossings(time, record[WAVE_NODES["ck_o"]], vdd / 2, rising=True)
    edges_e, edges_o = edges_e[edges_e > CLOCK_SETTLE], edges_o[edges_o > CLOCK_SETTLE]
    if edges_e.size < 4 or edges_o.size < 4:
        raise ValueError(f"the divider gave {edges_e.size} ck_e and {edges_o.size} ck_o edges after 4 ns")
    delay_e = lanedeck.circular_mean(list(edges_e - crossing), UI)
    delay_o = lanedeck.circular_mean(list(edges_o - crossing), UI)
    clock_delay = lanedeck.circular_mean([delay_e, delay_o], UI)
    duty_error = ((delay_o - delay_e + UI / 2) % UI) - UI / 2
    return clock_delay, duty_error


def iq_skew(record, vdd, first, last):
    """Mean lag of ck_q behind ck_e + T/4 and of ck_qb behind ck_o + T/4, mid-rail rising edges, T the period.

    Only I edges between FIRST and LAST less a period count, each against the Q edge nearest a quarter period
    after it, so a skew comes out between -T/2 and +T/2.
    """
    missing = [name for name in ("ck_e", "ck_o", "ck_q", "ck_qb") if WAVE_NODES[name] not in record]
    if missing or "time" not in record:
        raise ValueError(f"the record holds no {', '.join(missing or ['time'])}")
    time = record["time"]
    edges = {name: waves.crossings(time, record[WAVE_NODES[name]], vdd / 2, rising=True)
             for name in ("ck_e", "ck_o", "ck_q", "ck_qb")}

    # Take the period from the settled I edges
    for name in ("ck_e", "ck_o"):
        edges[name] = edges[name][(edges[name] > first) & (edges[name] < last)]
        if edges[name].size < 4:
            raise ValueError(f"{name} has {edges[name].size} rising edges between {first * 1e9:.1f} and "
                             f"{last * 1e9:.1f} ns, at least 4 needed")
    period = float(np.mean([np.mean(np.diff(edges[name])) for name in ("ck_e", "ck_o")]))

    # Pair each I edge with the Q edge nearest a quarter period after it
    skews = {}
    for in_phase, quadrature in (("ck_e", "ck_q"), ("ck_o", "ck_qb")):
        starts = edges[in_phase][edges[in_phase] < last - period]
        if edges[quadrature].size < 2 or starts.size < 2:
            raise ValueError(f"{quadrature} has {edges[quadrature].size} rising edges, too few to time against "
                             f"{in_phase}")
        lags = edges[quadrature][None, :] - starts[:, None] - period / 4
        skews[in_phase] = float(np.mean(lags[np.arange(starts.size), np.argmin(np.abs(lags), axis=1)]))
    return skews["ck_e"], skews["ck_o"], period


def clock_crossing(peak_delay, clock_delay, aperture=SLICER_APERTURE):
    """The bench clock's rising crossing that puts every slicer's sampling instant on a pulse peak."""
    return (START + peak_delay - clock_delay - aperture) % UI


# DAC transfer

def dac_transfer(corner):
    """refp - refn of thr_dac at every code, from one operating point of 128 instances."""
    lines = [f"giera thr_dac transfer {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             "vavdd avdd 0 {vdd}", "vcode code_hi 0 {vdd}", "iref avdd ib 100u",
             "xbias_ref ib ib 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1"]
    for code in DAC_CODES:
        bits = " ".join("code_hi" if code >> bit & 1 else "0" for bit in range(6, -1, -1))
        lines.append(f"xdac{code} {bits} refp{code} refn{code} ib avdd 0 thr_dac")
    lines += [".option klu"]
    lines += control(["op", *(f"let dac{code} = v(refp{code}) - v(refn{code})" for code in DAC_CODES),
                      *(f"print dac{code}" for code in DAC_CODES)]) + [".end", ""]
    found = spice.values(spice.run("\n".join(lines), corner.folder, "dac_transfer"))
    missing = [code for code in DAC_CODES if f"dac{code}" not in found]
    if missing:
        raise ValueError(f"the DAC transfer run printed no output for codes {missing[:5]}")
    return np.array(DAC_CODES), np.array([found[f"dac{code}"] for code in DAC_CODES])


def fit_dac(codes, outputs):
    """Least-squares slope and intercept of the DAC transfer; a falling DAC gives a negative slope."""
    codes, outputs = np.asarray(codes, dtype=float), np.asarray(outputs, dtype=float)
    if codes.size < 2 or codes.shape != outputs.shape or not np.isfinite(outputs).all():
        raise ValueError("DAC transfer needs two finite points or more")
    slope, intercept = np.polyfit(codes, outputs, 1)
    return float(slope), float(intercept)


# Model parameters

def afe_parameters(corner, characterisation, dc_gain, dac_codes, dac_volts):
    """The model of the nominal lane at this corner, its tail summing to DC_GAIN: no offsets and no noise."""
    cursors = pulse.extend_tail(characterisation.cursors, dc_gain)
    linear = pulse.linear_response(cursors, CHARACTERISE_SIDE, characterisation.level_index)
    fit = pulse.fit_level_map_samples(linear, characterisation.level_values, sum(cursors.values()))
    return afe.AfeParams(corner=corner.name, cursors=dict(cursors), level_map=fit,
                         dac_codes=[int(c) for c in dac_codes], dac_volts=[float(v) for v in dac_volts],
                         offsets_v=[0.0] * 6, noise_v=0.0, latency_cycles=MODEL_LATENCY_CYCLES,
                         order="even_first")


def prepare(corner, whole_lane=True):
    """Steps 1 to 3: operating point, characterisation and the model's parameters.

    The pulse and level runs are on the front end, the lane without its digital cells. WHOLE_LANE also checks the
    whole lane's operating point.
    """
    with step("operating point"):
        report("op_cm_error_mv", operating_point(corner, whole_lane) * 1e3)

    with step("DAC transfer"):
        dac_codes, dac_volts = dac_transfer(corner)
    report("dac_lsb_mv", fit_dac(dac_codes, dac_volts)[0] * 1e3)

    with step("first pulse"):
        main_cursor, first_peak, first_delay = first_pulse(corner)
    codes = placed_codes(main_cursor, dac_codes, dac_volts)
    first_crossing = clock_crossing(first_peak, first_delay)

    with step("mid-band gain"):
        dc_gain, low_gain = midband_gain(corner, codes)
    report("dc_gain", dc_gain)
    report("low_gain", low_gain)
    print(f"lane: first pulse h0 {main_cursor:.4f}, peak {first_peak * 1e12:.1f} ps, clock delay "
          f"{first_delay * 1e12:.1f} ps; characterisation codes "
          + " ".join(f"{name} {code}" for name, code in codes.items())
          + f", bench clock crossing {first_crossing * 1e12:.1f} ps", flush=True)

    with step("characterisation"):
        characterisation = characterise(corner, codes, first_crossing)
    cursors = characterisation.cursors
    others = {k: v for k, v in cursors.items() if k != 0}
    print("lane: level means of the characterisation's PRBS7 run at the slicer input (mV): "
          + " ".join(f"{v * 1e3:.1f}" for v in characterisation.level_means), flush=True)
    print("lane: cursors " + " ".join(f"h{k} {v:.4f}" for k, v in sorted(cursors.items())), flush=True)
    report("h0", cursors[0])
    report("isi_sum", sum(others.values()))
    report("isi_abs_sum", sum(abs(v) for v in others.values()))
    report("peak_delay_ps", characterisation.peak_delay * 1e12)
    report("clock_delay_ps", characterisation.clock_delay * 1e12)
    report("duty_error_ps", abs(characterisation.duty_error) * 1e12)

    # Extend the cursors with a tail that brings their sum to the mid-band gain
    params = afe_parameters(corner, characterisation, dc_gain, dac_codes, dac_volts)
    measured = math.fsum(cursors.values())
    tailed = math.fsum(params.cursors.values())
    _, ratio, _ = pulse.tail_shape(cursors[max(cursors)], dc_gain - measured)
    tail = [v for k, v in params.cursors.items() if k > max(cursors)]
    first = f", first {tail[0]:.5f}" if tail else ""
    print(f"lane: cursors h{min(cursors)}..h{max(cursors)} sum to {measured:.4f} against a mid-band gain of "
          f"{dc_gain:.4f}; tail of {len(tail)} cursors{first}, ratio {ratio:.4f}, sums to {math.fsum(tail):.4f} and "
          f"leaves {dc_gain - tailed:.2e} past its last cursor", flush=True)
    report("cursor_sum", measured)
    report("tail_sum", math.fsum(tail))
    report("tail_ratio", ratio)
    report("tail_dropped", abs(dc_gain - tailed))
    report("isi_abs_sum_tail", sum(abs(v) for k, v in params.cursors.items() if k != 0))
    report("pda_eye_mv", pda.worst_eye(params.cursors) * 1e3)
    levels = pulse.mapped_levels(params.level_map, cursors[0])
    print(f"lane: level map gain {params.level_map['gain']:.4f}, cubic {params.level_map['cubic']:.4f} per V^2, "
          f"{len(params.cursors)} cursors with the tail summing to {tailed:.4f}; "
          "isolated levels at the main cursor (mV) " + " ".join(f"{v * 1e3:.1f}" for v in levels), flush=True)
    params.to_json(corner.folder / "afe.json")
    print(f"lane: model parameters written to {corner.folder / 'afe.json'}", flush=True)
    return characterisation, params


def train_codes(params, folder, **options):
    """Step 4: the RTL trained in Icarus on the model, and the codes read from its registers."""
    result = training.train(params, folder, **options)
    if not result["locked"] or len(result["codes"]) != 6:
        raise ValueError(f"training on the model did not lock: state {result['state']}, "
                         f"time-outs {result['timeouts']}, unreachable {result['unreachable']}")
    return result


# The lane with PRBS7

def run_lane(corner, codes, crossing, peak_delay, start_symbol):
    """One PRBS7 run whose pattern starts START_SYMBOL symbols into the sequence."""
    pattern = prbs.pam4_prbs7_symbols(start_symbol + LANE_SYMBOLS + SHIFTS[-1] + 8)
    levels = pattern[start_symbol:]
    driven = prbs.LEVEL_VOLTS[levels[:LANE_SYMBOLS]]
    stop = START + LANE_SYMBOLS * UI
    names = [WAVE_NODES[name] for name in ("dp", "dn", "ck_e", "ck_o", "ck_q", "ck_qb", "rx_clk", "iavdd", "idvdd")]
    names += [f"v(rx_data{bit})" for bit in range(lanedeck.DATA_BITS)]
    name = f"lane{start_symbol}"
    text = write_deck(corner, f"giera lane PRBS7 {corner.name}, pattern from symbol {start_symbol}", driven, codes,
                      crossing, control([f"tran {PRBS_TIME_STEP:g} {stop:.4e}", f"wrdata {name}.txt " + " ".join(names)]))
    spice.run(text, corner.folder, name)
    record = waves.read(corner.folder / f"{name}.txt", names, end_time=stop * 0.999)
    return record, levels, analyse_lane(record, levels, corner.vdd, stop, peak_delay)


def received_words(record, vdd, first, last):
    """rx_data sampled at each falling rx_clk crossing between FIRST and LAST."""
    time = record["time"]
    strobes = waves.crossings(time, record[WAVE_NODES["rx_clk"]], vdd / 2, rising=False)
    strobes = strobes[(strobes > first) & (strobes < last)]
    if strobes.size < 2:
        raise ValueError("rx_clk gave fewer than two strobes in the compare window")
    words = np.zeros(strobes.size, dtype=np.int64)
    for bit in range(lanedeck.DATA_BITS):
        samples = waves.sample(time, record[f"v(rx_data{bit})"], strobes)
        undecided = np.abs(samples - vdd / 2) < 0.3 * vdd
        if undecided.any():
            raise ValueError(f"rx_data{bit} sits between the rails at {np.count_nonzero(undecided)} strobes")
        words |= (samples > vdd / 2).astype(np.int64) << bit
    return strobes, words


def analyse_lane(record, levels, vdd, stop, peak_delay, min_symbols=MIN_COMPARED):
    time = record["time"]

    # Compare rx_data with the sent symbols
    strobes, words = received_words(record, vdd, WARM_UP, stop - 0.2e-9)
    symbols = compare.decode_words(words)
    even, odd = symbols[0::2], symbols[1::2]
    alignment = compare.compare(levels, even, odd, SHIFTS, min_symbols=min_symbols)

    # Time each word's earliest symbol from its sampling instant to the strobe that captures it
    earliest = START + peak_delay + (8 * np.arange(strobes.size) + alignment.shift) * UI
    pipeline = float(np.max(strobes - earliest))

    # Sample the slicer input at each slicer's sampling instant
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]
    halves = {}
    for half in ("ck_e", "ck_o"):
        instants = waves.crossings(time, record[WAVE_NODES[half]], vdd / 2, rising=True) + SLICER_APERTURE
        instants = instants[(instants > WARM_UP) & (instants < stop - UI)]
        halves[half] = instants

    # Name each sampling instant's symbol from the pulse peak's own timing
    values, sent, index_of, half_of = [], [], [], []
    for half, instants in halves.items():
        index = np.rint((instants - START - peak_delay) / UI).astype(int)
        keep = (index >= 0) & (index < levels.size)
        values.append(waves.sample(time, signal, instants[keep]))
        sent.append(levels[index[keep]])
        index_of.append(index[keep])
        half_of.append(np.full(np.count_nonzero(keep), half))
    values, sent = np.concatenate(values), np.concatenate(sent)
    index_of, half_of = np.concatenate(index_of), np.concatenate(half_of)
    heights, centres = eye.eyes(values, sent)
    per_half = {half: eye.eyes(values[half_of == half], sent[half_of == half])[0] for half in halves}

    # Average the analog and digital supply currents
    window = (WARM_UP, stop - UI)
    analog = energy.average_current(time, record[WAVE_NODES["iavdd"]], *window, sign=energy.NGSPICE_SOURCE)
    digital = energy.average_current(time, record[WAVE_NODES["idvdd"]], *window, sign=energy.NGSPICE_SOURCE)
    return {"alignment": alignment, "words": words.size, "heights": heights, "centres": centres, "per_half": per_half,
            "analog_a": analog, "digital_a": digital, "samples": values.size, "instants": halves,
            "values": values, "sent": sent, "index": index_of, "half": half_of, "pipeline_s": pipeline}


def pattern_positions(alignment, start_symbol, period=prbs.PRBS7_PERIOD):
    """PRBS7 positions seen by each half, counted in the pattern rather than in this run's stream."""
    return ({int(r + start_symbol) % period for r in alignment.even_residues},
            {int(r + start_symbol) % period for r in alignment.odd_residues})


def half_thresholds(params, codes, half_of):
    """lo, mid and hi thresholds in use for each sample, from its half's codes."""
    model = afe.Afe(params)
    table = {}
    for half, first in (("ck_e", 0), ("ck_o", 3)):
        table[half] = [model.threshold(first + k, codes[first + k]) for k in range(3)]
    return np.array([table[half] for half in half_of])


def plot_eye(record, instants, thresholds, path, title):
    """Fold the slicer input over two UIs around each sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = record["time"]
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-UI, UI, 201)
    for half, colour in (("ck_e", "tab:blue"), ("ck_o", "tab:orange")):
        for instant in instants[half]:
            if time[0] <= instant - UI and instant + UI <= time[-1]:
                axes.plot(offsets * 1e12, np.interp(instant + offsets, time, signal) * 1e3, color=colour, alpha=0.08, lw=0.8)
    for value in thresholds:
        axes.axhline(value * 1e3, color="k", lw=0.6, ls="--")
    axes.axvline(0, color="k", lw=0.6)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"lane: wrote {path}", flush=True)


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""), flush=True)


@contextmanager
def step(name):
    """Print the wall time of one bench step."""
    begin = time_module.monotonic()
    print(f"lane: step {name} started", flush=True)
    yield
    print(f"lane: step {name} took {time_module.monotonic() - begin:.0f} s", flush=True)


def print_training(label, result):
    names = ("e_lo", "e_mid", "e_hi", "o_lo", "o_mid", "o_hi")
    print(f"lane: {label}: locked {result['locked']}, lock cycles {result['lock_cycles']}, "
          f"order {result['order']}, codes " + " ".join(f"{n} {c}" for n, c in zip(names, result["codes"])),
          flush=True)


# Noise, jitter and the budget

def measure_noise(corner, codes):
    """CTLE output and DAC noise at CODES, and ckbuf's noise at its crossing, from .noise runs at the corner."""
    text = spice.run(noise.ctle_deck(f"giera CTLE noise {corner.name}", corner.header, corner.netlist, ROOT, codes),
                     corner.folder, "ctle_noise")
    front = ["ctle_noise_v", "dac_noise_v"]
    front_end = noise.positive_noise(noise.read_figures(text, front), front)

    text = spice.run(noise.clock_deck(f"giera ckbuf noise {corner.name}", corner.header, corner.netlist),
                     corner.folder, "clock_noise")
    noises = [f"noise_{node}_v" for node in noise.CLOCK_NODES]
    clock = noise.read_figures(text, noises + [f"op_{node}_v" for node in noise.CLOCK_NODES])
    return front_end, noise.positive_noise(clock, noises)


def characterisation_record(corner):
    stop = START + len(CHARACTERISE_SIDE) * UI + CHARACTERISE_TAIL
    names = [WAVE_NODES[name] for name in CHARACTERISE_NODES]
    return waves.read(corner.folder / "characterise.txt", names, end_time=stop * 0.999)


def clock_jitter(record, clock):
    """ckbuf's jitter on each slicer clock: the noise at s2p or s2n over its slope where it crosses its operating
    point on the edge that becomes the clock's rising edge, in the characterisation run."""
    found = {}
    for node, output in noise.CLOCK_OUTPUT_NODES.items():
        slopes = noise.crossing_slopes(record["time"], record[WAVE_NODES[node]], clock[f"op_{node}_v"], rising=True,
                                       after=CLOCK_SETTLE)
        found[output] = noise.jitter(clock[f"noise_{node}_v"], float(np.mean(slopes)))
        print(f"lane: {output}: {node} at {clock[f'op_{node}_v']:.3f} V carries "
              f"{clock[f'noise_{node}_v'] * 1e3:.2f} mV rms, slope {np.mean(slopes) * 1e-9:.2f} mV/ps over "
              f"{slopes.size} edges, {found[output] * 1e12:.3f} ps rms", flush=True)
    return max(found.values())


def slicer_aperture(record, vdd):
    """The slicer clocks' rise time between APERTURE_LEVELS of the supply, taken as the aperture window."""
    low, high = (level * vdd for level in APERTURE_LEVELS)
    return float(np.mean([noise.rise_time(record["time"], record[WAVE_NODES[clock]], low, high, after=CLOCK_SETTLE)
                          for clock in ("ck_e", "ck_o")]))


def model_budget(corner, characterisation, params):
    """Noise and jitter from .noise runs, the voltage budget at each threshold and the bathtub."""
    codes = list(placed_codes(params.cursors[0], params.dac_codes, params.dac_volts).values())
    with step("noise runs"):
        front_end, clock = measure_noise(corner, codes)
    record = characterisation_record(corner)
    ckbuf_jitter = clock_jitter(record, clock)
    aperture = slicer_aperture(record, corner.vdd)

    # Sum the noise and jitter parts
    dac_noise = front_end["dac_noise_v"]
    noise_v = budget.total_noise(front_end["ctle_noise_v"], dac_noise, budget.SLICER_NOISE)
    jitter_s = budget.total_noise(budget.BENCH_CLOCK_JITTER, ckbuf_jitter)
    print(f"lane: noise integrated from {noise.NOISE_START_HZ:.0e} to {noise.NOISE_STOP_HZ:.0e} Hz: CTLE output "
          f"{front_end['ctle_noise_v'] * 1e3:.3f} mV rms with six slicers in reset and their DACs as load, DAC "
          f"{dac_noise * 1e3:.3f} mV rms, slicer {budget.SLICER_NOISE * 1e3:.1f} mV rms assumed; jitter: bench clock "
          f"{budget.BENCH_CLOCK_JITTER * 1e12:.1f} ps rms assumed, ckbuf {ckbuf_jitter * 1e12:.3f} ps rms", flush=True)
    report("ctle_noise_mv", front_end["ctle_noise_v"] * 1e3)
    report("dac_noise_mv", dac_noise * 1e3)
    report("slicer_noise_mv", budget.SLICER_NOISE * 1e3)
    report("noise_mv", noise_v * 1e3)
    report("ckbuf_jitter_ps", ckbuf_jitter * 1e12)
    report("bench_jitter_ps", budget.BENCH_CLOCK_JITTER * 1e12)
    report("jitter_ps", jitter_s * 1e12)
    report("aperture_ps", aperture * 1e12)
    report("q_factor", pda.q_factor())

    # Voltage budget, with the DAC step as a magnitude so that a falling DAC still gives a budget
    step_v = abs(fit_dac(params.dac_codes, params.dac_volts)[0])
    voltage = budget.voltage_budget(params.cursors, params.level_map, noise_v, step_v)
    names = ("lo", "mid", "hi")
    print("lane: statistical eyes at 1e-12 (mV), linear "
          + " ".join(f"{v * 1e3:.2f}" for v in voltage.linear.heights) + ", with the level map "
          + " ".join(f"{v * 1e3:.2f}" for v in voltage.mapped.heights)
          + f"; trimmed offset {step_v * 1e3:.2f} mV, placement {step_v / 2 * 1e3:.2f} mV", flush=True)
    for index, name in enumerate(names):
        print(f"lane: {name} threshold at {voltage.mapped.thresholds[index] * 1e3:.2f} mV: half eye "
              f"{voltage.half_eyes[index] * 1e3:.2f} mV, compression above and below "
              f"{voltage.compression[index, 0] * 1e3:.2f} and {voltage.compression[index, 1] * 1e3:.2f} mV, budget "
              f"{voltage.per_side[index, 0] * 1e3:.2f} and {voltage.per_side[index, 1] * 1e3:.2f} mV", flush=True)
        report(f"budget_{name}_mv", voltage.per_side[index].min() * 1e3)
    report("stat_eye_mv", voltage.linear.heights.min() * 1e3)
    report("stat_eye_mapped_mv", voltage.mapped.heights.min() * 1e3)
    report("outer_compression_mv", voltage.outer_compression * 1e3)
    report("budget_eye_mv", voltage.eye * 1e3)

    # Bathtub over the sampling phase, thresholds and offsets as in the voltage budget
    with step("bathtub"):
        tub = budget.bathtub(characterisation.pulse_time, characterisation.pulse, characterisation.peak_delay,
                             params.cursors, voltage.mapped.thresholds, noise_v, jitter_s,
                             characterisation.duty_error, aperture, voltage.offset_v + voltage.placement_v,
                             params.level_map)
    if tub.interval is None:
        print("lane: the smallest eye is closed at 1e-12 at every sampling phase", flush=True)
    else:
        print(f"lane: the smallest eye is open at 1e-12 from {tub.interval[0] * 1e12:.1f} to "
              f"{tub.interval[1] * 1e12:.1f} ps about the pulse peak, with the thresholds moved "
              f"{(voltage.offset_v + voltage.placement_v) * 1e3:.2f} mV against each side", flush=True)
        report("timing_early_ps", -tub.interval[0] * 1e12)
        report("timing_late_ps", tub.interval[1] * 1e12)
    report("timing_margin_ui", tub.width / UI)
    write_budget_records(corner, voltage, tub, noise_v, jitter_s, aperture, characterisation.duty_error)


def write_budget_records(corner, voltage, tub, noise_v, jitter_s, aperture, duty_error):
    """The bathtub and statistical eye behind the figures, for make plots."""
    path = corner.folder / "budget.npz"
    np.savez(path, corner=corner.name, phases=tub.phases, rates=tub.rates, edges=tub.edges,
             fine_phases=tub.fine_phases, eye_rates=tub.eye_rates, lane_rates=tub.lane_rates,
             interval=np.array(tub.interval if tub.interval else (np.nan, np.nan)), rate=tub.rate,
             thresholds=voltage.mapped.thresholds, density_grid=tub.density_grid, density=tub.density,
             noise_v=noise_v, jitter_s=jitter_s, aperture_s=aperture, duty_error_s=duty_error,
             displacement_v=voltage.offset_v + voltage.placement_v)
    print(f"lane: bathtub and statistical eye written to {path}", flush=True)


def model_bench(corner):
    print(f"lane: model bench, corner {corner.name}, vdd {corner.vdd} V", flush=True)
    characterisation, params = prepare(corner, whole_lane=False)

    # A training that ends in a time-out is a figure here, not a failed bench
    with step("training on the nominal model, then a warm restart"):
        nominal = training.train(params, corner.folder / "train_nominal", warm=True)
    print_training("nominal model", nominal)
    report("nominal_lock_us", nominal["lock_us"])
    if "warm_lock_us" in nominal:
        print(f"lane: warm restart kept codes {nominal['warm_codes']}, locked {nominal['warm_locked']}", flush=True)
        report("warm_lock_us", nominal["warm_lock_us"])

    # Train again with seeded offsets and noise
    worst = nominal["lock_us"]
    with step(f"training over {len(TRAINING_SEEDS)} seeds"):
        for seed in TRAINING_SEEDS:
            offsets = np.random.default_rng(seed).normal(0.0, OFFSET_SIGMA, 6)
            result = training.train(params, corner.folder / f"train_seed{seed}", seed=seed,
                                    offsets_v=[float(v) for v in offsets], noise_v=NOISE_SIGMA)
            print(f"lane: seed {seed}, offsets (mV) " + " ".join(f"{v * 1e3:.1f}" for v in offsets)
                  + f", lock_us {result['lock_us']:.3f}, locked {result['locked']}", flush=True)
            worst = max(worst, result["lock_us"])
    print(f"lane: training assumed slicer offsets of {OFFSET_SIGMA * 1e3:.0f} mV sigma and "
          f"{NOISE_SIGMA * 1e3:.1f} mV rms noise a decision; a time-out counts as "
          f"{harness.WORST_TRAIN_US:.3f} us", flush=True)
    report("lock_us", worst)

    model_budget(corner, characterisation, params)


def lane_bench(corner):
    print(f"lane: lane bench, corner {corner.name}, vdd {corner.vdd} V, every block of the data path on "
          "transistors", flush=True)
    characterisation, params = prepare(corner)

    with step("training on the nominal model"):
        trained = train_codes(params, corner.folder / "train_nominal")
    print_training("codes trained by the RTL on the nominal model", trained)
    report("lock_cycles", trained["lock_cycles"])
    codes = [int(c) for c in trained["codes"]]
    code_map = dict(zip(lanedeck.CODE_NAMES, codes))

    # PRBS7 run
    crossing = clock_crossing(characterisation.peak_delay, characterisation.clock_delay)
    report("clock_phase_ps", crossing * 1e12)
    with step("PRBS7 run"):
        runs = [run_lane(corner, code_map, crossing, characterisation.peak_delay, first) for first in RUN_STARTS]

    # Clock delay of the whole lane against the front end's, which placed the bench clock
    lane_delay = lanedeck.circular_mean([clock_delays(record, corner.vdd, crossing)[0] for record, _, _ in runs], UI)
    shift = ((lane_delay - characterisation.clock_delay + UI / 2) % UI) - UI / 2
    print(f"lane: slicer clock delay {lane_delay * 1e12:.1f} ps in the PRBS runs against "
          f"{characterisation.clock_delay * 1e12:.1f} ps on the front end", flush=True)
    report("lane_clock_delay_ps", lane_delay * 1e12)
    report("clock_delay_shift_ps", shift * 1e12)

    # Q buffer's skew from I + T/4, ckload on Q and the real slicers and TSPC stages on I
    skews = np.array([iq_skew(record, corner.vdd, WARM_UP, record["time"][-1]) for record, _, _ in runs])
    skew_e, skew_o, period = skews.mean(axis=0)
    print(f"lane: ck_q lags ck_e + T/4 by {skew_e * 1e12:.2f} ps and ck_qb lags ck_o + T/4 by "
          f"{skew_o * 1e12:.2f} ps, T {period * 1e12:.1f} ps", flush=True)
    report("buffer_iq_skew_ps", max(abs(skew_e), abs(skew_o)) * 1e12)

    # Count errors and pattern positions over both runs
    errors = compared = even_errors = odd_errors = even_compared = odd_compared = 0
    even_positions, odd_positions = set(), set()
    for first, (_, _, result) in zip(RUN_STARTS, runs):
        alignment = result["alignment"]
        print(f"lane: run from symbol {first}: {result['words']} words, shift {alignment.shift}, order "
              f"{alignment.order}, {alignment.errors} errors in {alignment.compared} symbols", flush=True)
        errors += alignment.errors
        compared += alignment.compared
        even_errors += alignment.even_errors
        odd_errors += alignment.odd_errors
        even_compared += alignment.even_compared
        odd_compared += alignment.odd_compared
        seen_even, seen_odd = pattern_positions(alignment, first)
        even_positions |= seen_even
        odd_positions |= seen_odd
    report("symbol_errors", errors)
    report("symbols_compared", compared)
    report("even_errors", even_errors)
    report("odd_errors", odd_errors)
    report("even_compared", even_compared)
    report("odd_compared", odd_compared)
    report("even_positions", len(even_positions))
    report("odd_positions", len(odd_positions))

    # Eyes over both runs
    values = np.concatenate([result["values"] for _, _, result in runs])
    sent = np.concatenate([result["sent"] for _, _, result in runs])
    half_of = np.concatenate([result["half"] for _, _, result in runs])
    heights, centres = eye.eyes(values, sent)
    for index, height in enumerate(heights):
        report(f"eye{index}_mv", height * 1e3)
    report("eye_min_mv", min(heights) * 1e3)
    report("eye_even_min_mv", min(eye.eyes(values[half_of == "ck_e"], sent[half_of == "ck_e"])[0]) * 1e3)
    report("eye_odd_min_mv", min(eye.eyes(values[half_of == "ck_o"], sent[half_of == "ck_o"])[0]) * 1e3)

    # Model against transistors at the same codes, symbols and sampling instants
    model = afe.Afe(params)
    model_values = np.concatenate([model.slicer_input(levels)[result["index"]] for _, levels, result in runs])
    thresholds = half_thresholds(params, codes, half_of)
    model_heights, model_centres = eye.eyes(model_values, sent)
    transistor_levels = [float(np.mean(values[sent == level])) for level in range(4)]
    model_levels = [float(np.mean(model_values[sent == level])) for level in range(4)]
    print("lane: four levels (mV), transistors " + " ".join(f"{v * 1e3:.1f}" for v in transistor_levels)
          + ", model " + " ".join(f"{v * 1e3:.1f}" for v in model_levels), flush=True)
    print("lane: eye centres (mV), transistors " + " ".join(f"{v * 1e3:.1f}" for v in centres)
          + ", model " + " ".join(f"{v * 1e3:.1f}" for v in model_centres), flush=True)
    print("lane: eye heights (mV), transistors " + " ".join(f"{v * 1e3:.1f}" for v in heights)
          + ", model " + " ".join(f"{v * 1e3:.1f}" for v in model_heights), flush=True)
    transistor_margin = margin.sampling_margin(values, sent, thresholds)
    model_margin = margin.sampling_margin(model_values, sent, thresholds)
    report("margin_mv", transistor_margin * 1e3)
    report("model_margin_mv", model_margin * 1e3)
    report("margin_error_pct", margin.margin_error_pct(model_margin, transistor_margin))

    # Code latency against the model's
    pipeline = max(result["pipeline_s"] for _, _, result in runs)
    needed = math.ceil((pipeline + DAC_SETTLE - RX_CLK_PERIOD / 2) / RX_CLK_PERIOD)
    report("pipeline_ns", pipeline * 1e9)
    report("code_latency_cycles", needed)
    report("model_latency_cycles", params.latency_cycles)
    if needed > params.latency_cycles:
        print(f"lane: the model's code latency of {params.latency_cycles} rx_clk cycles is shorter than the "
              f"{needed} cycles measured here", flush=True)

    # Energy and eye plot from the first run
    record, _, first = runs[0]
    analog = np.mean([result["analog_a"] for _, _, result in runs])
    digital = np.mean([result["digital_a"] for _, _, result in runs])
    plot_eye(record, first["instants"], thresholds[0], corner.folder / "eye.png",
             f"giera lane at {corner.name}, transistors, codes trained by the RTL on the model")
    report("energy_pj_bit", energy.energy_pj_per_bit(analog, corner.vdd))
    report("avdd_mw", analog * corner.vdd * 1e3)
    report("dvdd_mw", digital * corner.vdd * 1e3)
    report("bits_simulated", 2 * LANE_SYMBOLS * len(RUN_STARTS))


def main(argv=None):
    parser = argparse.ArgumentParser(description="giera lane and model benches")
    parser.add_argument("bench", choices=["lane", "model"])
    args = parser.parse_args(argv)
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        (lane_bench if args.bench == "lane" else model_bench)(corner)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lane: failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
