"""Lane characterisation shared by the lane and model benches"""

import math
import os
import sys
import time as time_module
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.blocks import pi  # noqa: E402
from benches.lane import lanedeck, noise, phase_table, spice, stimulus, waves  # noqa: E402
from model import afe, pda, prbs, pulse  # noqa: E402
from tb import harness, train as training  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
UI = lanedeck.UI
START = 1e-9

# Slicer aperture delay after its clock's mid-rail rising crossing, 26.6 ps at tt on the slicer block bench
SLICER_APERTURE = 27e-12

# ngspice caps its time step at the print step, so this sets the front end's longest step and most of its CPU
# time. Against 10 ps at tt and ss, 15 ps moved h0 by 0.07 % and the level means by 0.5 mV at most, and the pulse
# peak by 0.7 ps, for 85 % of the CPU time.
TIME_STEP = 15e-12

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

# The level run's first edge reaches the slicers a channel delay after it leaves the driver
PULSE_GUARD = 250e-12

# The level run's last samples arrive a pulse delay after the driver's last symbol
CHARACTERISE_TAIL = 2e-9

CLOCK_SETTLE = 4e-9

DAC_CODES = (0, 16, 32, 48, 63, 64, 80, 96, 112, 127)

# Code-to-rx_data latency of the model, and the DAC's settling allowed for in the measured one. The settling is
# the dac bench's full-scale step at ss (10.2 ns), the slowest corner, rounded up.
MODEL_LATENCY_CYCLES = 4

# The bench clock's rising crossing, fixed against the data at every corner, so that the interpolator's code alone
# places the sampling instant
BENCH_CROSSING = 0.0

# The interpolator's code in the characterisation and the operating points, the logic's reset code. The bench knows
# nothing of where the pulse peaks, so the logic's training alone places the lane's sampling instant.
FIRST_CODE = 0
FIRST_SELECT = harness.phase_select(FIRST_CODE)

# DAC codes of the characterisation. The slicers' kickback depends on where their thresholds sit, so they run near
# the codes that training finds, which the CI run of d546084 gave as lo 33 to 36, mid 63 and hi 91 to 94 at every
# corner.
CHARACTERISE_CODES = {f"c{half}_{slicer}": code for half in "eo"
                      for slicer, code in (("lo", 35), ("mid", 64), ("hi", 92))}

# The model keeps the pulse at this spacing
PULSE_STEP = 10e-12

WAVE_NODES = {
    "dp": "v(xlane.dp)", "dn": "v(xlane.dn)",
    "ck_e": "v(xlane.ck_e)", "ck_o": "v(xlane.ck_o)",
    "rx_clk": "v(rx_clk)", "iavdd": "i(vavdd)", "idvdd": "i(vdvdd)",
    "s2p": "v(xlane.xckbuf.s2p)", "s2n": "v(xlane.xckbuf.s2n)",
}

# The characterisation also records ckbuf's inner nodes, whose slopes time the model bench's clock jitter
CHARACTERISE_NODES = ("dp", "dn", "ck_e", "ck_o", "s2p", "s2n")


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
    even_delay: float
    duty_error: float
    level_index: np.ndarray
    level_values: np.ndarray


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set; run this bench through signoff")
    return Corner(os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def write_deck(corner, title, side, codes, pi_sel, analysis, cal=0, front_end=False):
    """A lane deck whose driver sends the per-symbol matched-load volts SIDE after an idle lead-in, the bench clock
    at BENCH_CROSSING and the interpolator's selects at PI_SEL.

    With FRONT_END, the deck holds rx_front, the lane without its digital cells.
    """
    def driver(common_mode):
        times, plus, minus = stimulus.side_waveforms(side, common_mode, start=START, idle=True)
        return [stimulus.pwl_source("bdrv_p", "drv_p", "0", times, plus).strip(),
                stimulus.pwl_source("bdrv_n", "drv_n", "0", times, minus).strip()]
    return lanedeck.deck(title, corner.header, corner.netlist, ROOT, driver, codes, pi_sel, BENCH_CROSSING, analysis,
                         cal=cal,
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
             *lanedeck.clock_source(BENCH_CROSSING), "",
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
                         midscale_codes(), FIRST_SELECT, BENCH_CROSSING, control([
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

def characterise(corner, codes, phase_code):
    """The pulse and the level run with the slicers clocking at the given DAC codes and interpolator code."""
    stop = START + len(CHARACTERISE_SIDE) * UI + CHARACTERISE_TAIL
    names = [WAVE_NODES[name] for name in CHARACTERISE_NODES]
    text = write_deck(corner, f"giera front end characterisation {corner.name}, interpolator code {phase_code}",
                      CHARACTERISE_SIDE, codes, harness.phase_select(phase_code),
                      control([f"tran {TIME_STEP:g} {stop:.4e}", "wrdata characterise.txt " + " ".join(names)]),
                      front_end=True)
    spice.run(text, corner.folder, "characterise")
    record = waves.read(corner.folder / "characterise.txt", names, end_time=stop * 0.999)
    return analyse_characterisation(record, corner.vdd, BENCH_CROSSING)


def first_pulse(corner, tail, record, after=2, name="first_pulse"):
    """Peak delay, cursors h-2..h+AFTER and the record (times after the launch, volts per side volt) of a pulse
    taken with every DAC at mid-scale and the interpolator at FIRST_CODE, the driver sending TAIL symbols and the
    run lasting RECORD after the launch."""
    stop = START + record
    names = [WAVE_NODES[node] for node in ("dp", "dn")]
    text = write_deck(corner, f"giera front end first pulse {corner.name}", CHARACTERISE_SIDE[:tail],
                      midscale_codes(), FIRST_SELECT,
                      control([f"tran {TIME_STEP:g} {stop:.4e}", f"wrdata {name}.txt " + " ".join(names)]),
                      front_end=True)
    spice.run(text, corner.folder, name)
    found = waves.read(corner.folder / f"{name}.txt", names, end_time=stop * 0.999)
    signal = found[WAVE_NODES["dp"]] - found[WAVE_NODES["dn"]]
    pulse_time, per_volt = pulse_record(found["time"], signal, stop)
    peak_delay, cursors = pulse.pulse_cursors(pulse_time, per_volt, after=after)
    return peak_delay, cursors, pulse_time, per_volt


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
    return Characterisation(level_means, pulse_time, per_volt, peak_delay, cursors, clock_delay,
                            even_clock_delay(record, vdd, crossing), duty_error, level_index, level_values)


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


def even_clock_delay(record, vdd, crossing=0.0):
    """Delay from the bench clock's rising crossings to ck_e's rising edges, modulo ck_e's period of two UIs."""
    edges = waves.crossings(record["time"], record[WAVE_NODES["ck_e"]], vdd / 2, rising=True)
    edges = edges[edges > CLOCK_SETTLE]
    if edges.size < 4:
        raise ValueError(f"the divider gave {edges.size} ck_e edges after {CLOCK_SETTLE * 1e9:g} ns")
    return lanedeck.circular_mean(list(edges - crossing), phase_table.PERIOD)


def sampling_instants(table, even_delay=None, anchor_code=0):
    """The even half's sampling instant after the symbol launch at START, at every code of the interpolator.

    The table gives the delays. With EVEN_DELAY, ck_e's delay measured on the lane at ANCHOR_CODE, they are moved
    to it, so that the clock path alone and the lane's own clock load differ by one offset only.
    """
    delays = phase_table.interpolate(table, np.arange(phase_table.CODES))
    if even_delay is not None:
        delays = delays + pi.wrapped(even_delay - delays[anchor_code], phase_table.PERIOD)
    return BENCH_CROSSING + delays + SLICER_APERTURE - START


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

def afe_parameters(corner, characterisation, dc_gain, dac_codes, dac_volts, instants):
    """The model of the nominal lane at this corner, its tail summing to DC_GAIN: no offsets and no noise.

    The model keeps the pulse and the even half's sampling instant at every table code, so that it samples where
    the logic's code puts the clock.
    """
    cursors = pulse.extend_tail(characterisation.cursors, dc_gain)
    linear = pulse.linear_response(cursors, CHARACTERISE_SIDE, characterisation.level_index)
    fit = pulse.fit_level_map_samples(linear, characterisation.level_values, sum(cursors.values()))
    times = np.arange(characterisation.pulse_time[0], characterisation.pulse_time[-1], PULSE_STEP)
    volts = np.interp(times, characterisation.pulse_time, characterisation.pulse)
    table_codes = list(phase_table.TABLE_CODES)
    return afe.AfeParams(corner=corner.name, cursors=dict(cursors), level_map=fit,
                         dac_codes=[int(c) for c in dac_codes], dac_volts=[float(v) for v in dac_volts],
                         offsets_v=[0.0] * 6, noise_v=0.0, latency_cycles=MODEL_LATENCY_CYCLES,
                         order="even_first",
                         pulse={"start_s": float(times[0]), "step_s": PULSE_STEP, "volts": [float(v) for v in volts],
                                "dc_gain": float(dc_gain)},
                         phase={"codes": table_codes, "instants_s": [float(instants[code]) for code in table_codes]})


def prepare(corner, whole_lane=True):
    """Steps 1 to 3: operating point, phase table, characterisation and the model's parameters.

    The pulse and level runs are on the front end, the lane without its digital cells. WHOLE_LANE also checks the
    whole lane's operating point.
    """
    # Run the clock path's table beside the front end's runs, which do not need it, to shorten the bench
    with ThreadPoolExecutor(max_workers=1) as pool:
        table_run = pool.submit(timed, "phase table", phase_table.measure, corner.header, corner.netlist,
                                BENCH_CROSSING, corner.folder)

        with step("operating point"):
            report("op_cm_error_mv", operating_point(corner, whole_lane) * 1e3)

        with step("DAC transfer"):
            dac_codes, dac_volts = dac_transfer(corner)
        report("dac_lsb_mv", fit_dac(dac_codes, dac_volts)[0] * 1e3)

        codes = dict(CHARACTERISE_CODES)
        with step("mid-band gain"):
            dc_gain, low_gain = midband_gain(corner, codes)
        report("dc_gain", dc_gain)
        report("low_gain", low_gain)

        # The characterisation needs no table either, because it runs at the reset code
        print("lane: characterisation codes " + " ".join(f"{name} {code}" for name, code in codes.items())
              + f", interpolator code {FIRST_CODE}", flush=True)
        with step("characterisation"):
            characterisation = characterise(corner, codes, FIRST_CODE)
        table = table_run.result()
    instants = sampling_instants(table, characterisation.even_delay, FIRST_CODE)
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
    params = afe_parameters(corner, characterisation, dc_gain, dac_codes, dac_volts, instants)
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

def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""), flush=True)


@contextmanager
def step(name):
    """Print the wall time of one bench step."""
    begin = time_module.monotonic()
    print(f"lane: step {name} started", flush=True)
    yield
    print(f"lane: step {name} took {time_module.monotonic() - begin:.0f} s", flush=True)


def timed(name, function, *args):
    """FUNCTION(*ARGS) as a step of its own."""
    with step(name):
        return function(*args)


def print_training(label, result):
    names = ("e_lo", "e_mid", "e_hi", "o_lo", "o_mid", "o_hi")
    print(f"lane: {label}: locked {result['locked']}, lock cycles {result['lock_cycles']}, "
          f"order {result['order']}, codes " + " ".join(f"{n} {c}" for n, c in zip(names, result["codes"])),
          flush=True)


# Noise, jitter and the budget

def characterisation_record(corner):
    stop = START + len(CHARACTERISE_SIDE) * UI + CHARACTERISE_TAIL
    names = [WAVE_NODES[name] for name in CHARACTERISE_NODES]
    return waves.read(corner.folder / "characterise.txt", names, end_time=stop * 0.999)


