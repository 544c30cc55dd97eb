"""giera lane bench"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import compare, energy, eye, lanedeck, prbs, spice, stimulus, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = lanedeck.UI
START = 1e-9

# Slicer aperture delay after its clock's mid-rail rising crossing, 26.6 ps at tt on the slicer block bench
SLICER_APERTURE = 27e-12

# ngspice caps its time step at the print step, so this sets the lane's longest step and most of its CPU time
TIME_STEP = 10e-12

OP_LIMIT = 0.020
DRIVER_COMMON_MODES = (0.0, 0.8, 1.6)

# One symbol at +a from an idle, settled lane, then a stair of the four levels
PULSE_TAIL = 16
STAIR_STEP = 16
CHARACTERISE_SIDE = ([prbs.LEVEL_VOLTS[2]] + [0.0] * (PULSE_TAIL - 1)
                     + [volts for volts in prbs.LEVEL_VOLTS for _ in range(STAIR_STEP)])
STAIR_START = PULSE_TAIL

CLOCK_SETTLE = 4e-9
LANE_SYMBOLS = 330
WARM_UP = 12e-9
SHIFTS = range(0, 64)

DAC_PROBE_CODES = (0, 16, 32, 48, 63, 64, 80, 96, 112, 127)

WAVE_NODES = {
    "dp": "v(xlane.dp)", "dn": "v(xlane.dn)",
    "ck_e": "v(xlane.ck_e)", "ck_o": "v(xlane.ck_o)",
    "rx_clk": "v(rx_clk)", "iavdd": "i(vavdd)", "idvdd": "i(vdvdd)",
}


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


@dataclass
class Characterisation:
    settled: np.ndarray
    pulse_time: np.ndarray
    pulse: np.ndarray
    peak_delay: float
    cursors: dict
    clock_delay: float
    duty_error: float


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set; run this bench through signoff")
    return Corner(os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def write_deck(corner, title, side, codes, crossing, analysis, cal=0):
    """A lane deck whose driver sends the per-symbol matched-load volts SIDE after an idle lead-in."""
    def driver(common_mode):
        times, plus, minus = stimulus.side_waveforms(side, common_mode, start=START, idle=True)
        return [stimulus.pwl_element("vdrv_p", "drv_p", "0", times, plus).strip(),
                stimulus.pwl_element("vdrv_n", "drv_n", "0", times, minus).strip()]
    return lanedeck.deck(title, corner.header, corner.netlist, ROOT, driver, codes, crossing, analysis, cal=cal)


def control(commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc"]


def midscale_codes():
    return {name: 64 for name in lanedeck.CODE_NAMES}


# Operating point

def operating_point(corner):
    """CTLE gate CM against vcm_rx and clock-pad CM against vcm_ck, with the driver's CM at each of DRIVER_COMMON_MODES."""
    worst = 0.0
    for common_mode in DRIVER_COMMON_MODES:
        def driver(_cm, common_mode=common_mode):
            return [f"vdrv_p drv_p 0 {common_mode}", f"vdrv_n drv_n 0 {common_mode}"]
        text = lanedeck.deck(f"giera lane operating point {corner.name}", corner.header, corner.netlist, ROOT, driver,
                             midscale_codes(), 0.0, control([
                                 "op",
                                 "let pad_cm = (v(xlane.xctle.gp) + v(xlane.xctle.gn)) / 2 - v(xlane.vcm_rx)",
                                 "let clock_cm = (v(ckpadp) + v(ckpadn)) / 2 - v(xlane.vcm_ck)",
                                 "print pad_cm clock_cm v(xlane.vcm_rx) v(xlane.vcm_ck) v(xlane.dp) v(xlane.dn)"]))
        found = spice.values(spice.run(text, corner.folder, f"op_cm{common_mode:g}"))
        pad, clock = found["pad_cm"], found["clock_cm"]
        print(f"lane: driver CM {common_mode:.1f} V, CTLE gate CM off vcm_rx by {pad * 1e3:.2f} mV, "
              f"clock pad CM off vcm_ck by {clock * 1e3:.2f} mV, vcm_rx {found['v(xlane.vcm_rx)']:.4f} V, "
              f"vcm_ck {found['v(xlane.vcm_ck)']:.4f} V", flush=True)
        worst = max(worst, abs(pad), abs(clock))
    if worst > OP_LIMIT:
        raise SystemExit(f"lane: operating point off by {worst * 1e3:.1f} mV, more than {OP_LIMIT * 1e3:.0f} mV")
    return worst


# Pulse response, settled levels and clock delay

def characterise(corner):
    stop = START + len(CHARACTERISE_SIDE) * UI
    vectors = " ".join(WAVE_NODES[name] for name in ("dp", "dn", "ck_e", "ck_o"))
    text = write_deck(corner, f"giera lane characterisation {corner.name}", CHARACTERISE_SIDE, midscale_codes(), 0.0,
                      control([f"tran {TIME_STEP:g} {stop:.4e}", f"wrdata characterise.txt {vectors}"]))
    spice.run(text, corner.folder, "characterise")
    record = waves.read(corner.folder / "characterise.txt", list(WAVE_NODES[n] for n in ("dp", "dn", "ck_e", "ck_o")), end_time=stop * 0.999)
    return analyse_characterisation(record, corner.vdd)


def analyse_characterisation(record, vdd):
    time = record["time"]
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]

    # Average the last 1.5 ns of each stair step
    settled = []
    for level in range(4):
        end = START + (STAIR_START + (level + 1) * STAIR_STEP) * UI
        window = (time > end - 3 * UI) & (time <= end)
        if not window.any():
            raise ValueError(f"no samples in the settled window of level {level}")
        settled.append(float(np.mean(signal[window])))
    settled = np.array(settled)
    if not np.all(np.diff(settled) > 0):
        raise ValueError(f"settled levels {settled} are not in order")

    # Take the pulse against the idle lane before it
    pulse_start = START
    base_window = (time > pulse_start - 3 * UI) & (time <= pulse_start)
    if not base_window.any():
        raise ValueError("no samples before the pulse")
    base = float(np.mean(signal[base_window]))
    step = prbs.LEVEL_VOLTS[2]
    pulse_window = (time >= pulse_start - 2 * UI) & (time <= pulse_start + PULSE_TAIL * UI)
    pulse_time = time[pulse_window] - pulse_start
    pulse = (signal[pulse_window] - base) / step
    peak_delay, cursors = pulse_cursors(pulse_time, pulse)

    # Clock delay from the bench clock's rising crossings to each slicer clock edge
    edges_e = waves.crossings(time, record[WAVE_NODES["ck_e"]], vdd / 2, rising=True)
    edges_o = waves.crossings(time, record[WAVE_NODES["ck_o"]], vdd / 2, rising=True)
    edges_e, edges_o = edges_e[edges_e > CLOCK_SETTLE], edges_o[edges_o > CLOCK_SETTLE]
    if edges_e.size < 4 or edges_o.size < 4:
        raise ValueError(f"the divider gave {edges_e.size} ck_e and {edges_o.size} ck_o edges after 4 ns")
    delay_e = lanedeck.circular_mean(list(edges_e), UI)
    delay_o = lanedeck.circular_mean(list(edges_o), UI)
    clock_delay = lanedeck.circular_mean([delay_e, delay_o], UI)
    duty_error = ((delay_o - delay_e + UI / 2) % UI) - UI / 2
    return Characterisation(settled, pulse_time, pulse, peak_delay, cursors, clock_delay, duty_error)


def pulse_cursors(pulse_time, pulse, before=2, after=8):
    """Peak delay and cursors h-before..h+after at whole UIs from the peak."""
    if pulse_time.size < 3 or not np.all(np.diff(pulse_time) > 0):
        raise ValueError("pulse record is too short or out of order")
    index = int(np.argmax(pulse))
    if index == 0 or index == pulse.size - 1:
        raise ValueError("pulse peak lies at the edge of its record")
    peak_delay = float(pulse_time[index])
    cursors = {}
    for k in range(-before, after + 1):
        instant = peak_delay + k * UI
        if not pulse_time[0] <= instant <= pulse_time[-1]:
            raise ValueError(f"cursor {k} at {instant:.3e} s lies outside the pulse record")
        cursors[k] = float(np.interp(instant, pulse_time, pulse))
    return peak_delay, cursors


def clock_crossing(peak_delay, clock_delay, aperture=SLICER_APERTURE):
    """The bench clock's rising crossing that puts every slicer's sampling instant on a pulse peak."""
    return (START + peak_delay - clock_delay - aperture) % UI


# DAC transfer and stand-in codes

def dac_transfer(corner):
    """Least-squares line of refp - refn against code at the corner, from operating points."""
    lines = [f"giera thr_dac transfer {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             "vavdd avdd 0 {vdd}", "vcode code_hi 0 {vdd}", "iref avdd ib 100u",
             "xbias_ref ib ib 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1"]
    for code in DAC_PROBE_CODES:
        bits = " ".join("code_hi" if code >> bit & 1 else "0" for bit in range(6, -1, -1))
        lines.append(f"xdac{code} {bits} refp{code} refn{code} ib avdd 0 thr_dac")
    prints = " ".join(f"v(refp{code})-v(refn{code})" for code in DAC_PROBE_CODES)
    lines += control(["op", *(f"let dac{code} = v(refp{code}) - v(refn{code})" for code in DAC_PROBE_CODES),
                      "print " + " ".join(f"dac{code}" for code in DAC_PROBE_CODES)]) + [".end", ""]
    found = spice.values(spice.run("\n".join(lines), corner.folder, "dac_transfer"))
    outputs = np.array([found[f"dac{code}"] for code in DAC_PROBE_CODES])
    return fit_dac(np.array(DAC_PROBE_CODES), outputs)


def fit_dac(codes, outputs):
    if codes.size < 2 or codes.shape != outputs.shape or not np.isfinite(outputs).all():
        raise ValueError("DAC transfer needs two finite points or more")
    if not np.all(np.diff(outputs) > 0):
        raise ValueError(f"DAC transfer is not monotonic at the probe codes: {outputs}")
    slope, intercept = np.polyfit(codes, outputs, 1)
    return float(slope), float(intercept)


def standin_codes(settled, cursors, dac):
    """Codes that put lo, mid and hi midway between the level estimates at the cursor.

    The estimate of level k at the sampling instant is its settled value scaled by h0 over the pulse's DC sum,
    since the other symbols of a PRBS average to zero. The nominal lane is symmetric, so levels k and 3 - k are
    averaged as mirror images, which cancels what the stair's slow tail leaves of the previous step.
    """
    slope, intercept = dac
    if slope <= 0:
        raise ValueError("DAC slope must be positive")
    dc_sum = sum(cursors.values())
    if dc_sum <= 0:
        raise ValueError("pulse response sums to zero or less")
    settled = np.asarray(settled, dtype=float)
    estimates = (settled - settled[::-1]) / 2 * cursors[0] / dc_sum
    thresholds = {"lo": (estimates[0] + estimates[1]) / 2, "mid": (estimates[1] + estimates[2]) / 2,
                  "hi": (estimates[2] + estimates[3]) / 2}
    codes = {}
    for half in "eo":
        for slicer, threshold in thresholds.items():
            code = int(round((threshold - intercept) / slope))
            if not 0 <= code <= 127:
                raise ValueError(f"threshold {threshold * 1e3:.1f} mV of {slicer} is outside the DAC's reach")
            codes[f"c{half}_{slicer}"] = code
    return codes, estimates, thresholds


# The lane with PRBS7

def run_lane(corner, codes, crossing, peak_delay):
    levels = prbs.pam4_prbs7_symbols(LANE_SYMBOLS + SHIFTS[-1] + 8)
    driven = prbs.LEVEL_VOLTS[levels[:LANE_SYMBOLS]]
    stop = START + LANE_SYMBOLS * UI
    names = [WAVE_NODES[name] for name in ("dp", "dn", "ck_e", "ck_o", "rx_clk", "iavdd", "idvdd")]
    names += [f"v(rx_data{bit})" for bit in range(lanedeck.DATA_BITS)]
    text = write_deck(corner, f"giera lane PRBS7 {corner.name}", driven, codes, crossing,
                      control([f"tran {TIME_STEP:g} {stop:.4e}", "wrdata lane.txt " + " ".join(names)]))
    spice.run(text, corner.folder, "lane")
    record = waves.read(corner.folder / "lane.txt", names, end_time=stop * 0.999)
    return record, analyse_lane(record, levels, corner.vdd, stop, peak_delay)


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


def analyse_lane(record, levels, vdd, stop, peak_delay):
    time = record["time"]

    # Compare rx_data with the sent symbols
    strobes, words = received_words(record, vdd, WARM_UP, stop - 0.2e-9)
    symbols = compare.decode_words(words)
    even, odd = symbols[0::2], symbols[1::2]
    alignment = compare.compare(levels, even, odd, SHIFTS)

    # Sample the slicer input at each slicer's sampling instant
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]
    halves = {}
    for half in ("ck_e", "ck_o"):
        instants = waves.crossings(time, record[WAVE_NODES[half]], vdd / 2, rising=True) + SLICER_APERTURE
        instants = instants[(instants > WARM_UP) & (instants < stop - UI)]
        halves[half] = instants

    # Name each sampling instant's symbol from the pulse peak's own timing
    values, sent, half_of = [], [], []
    for half, instants in halves.items():
        index = np.rint((instants - START - peak_delay) / UI).astype(int)
        keep = (index >= 0) & (index < levels.size)
        values.append(waves.sample(time, signal, instants[keep]))
        sent.append(levels[index[keep]])
        half_of.append(np.full(np.count_nonzero(keep), half))
    values, sent, half_of = np.concatenate(values), np.concatenate(sent), np.concatenate(half_of)
    heights, centres = eye.eyes(values, sent)
    per_half = {half: eye.eyes(values[half_of == half], sent[half_of == half])[0] for half in halves}

    # Average the analog and digital supply currents
    window = (WARM_UP, stop - UI)
    analog = energy.average_current(time, record[WAVE_NODES["iavdd"]], *window, sign=energy.NGSPICE_SOURCE)
    digital = energy.average_current(time, record[WAVE_NODES["idvdd"]], *window, sign=energy.NGSPICE_SOURCE)
    return {"alignment": alignment, "words": words.size, "heights": heights, "centres": centres, "per_half": per_half,
            "analog_a": analog, "digital_a": digital, "samples": values.size, "instants": halves}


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
    for value in thresholds.values():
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


def lane_bench(corner):
    print(f"lane: corner {corner.name}, vdd {corner.vdd} V, every block of the data path on transistors", flush=True)
    worst_op = operating_point(corner)
    report("op_cm_error_mv", worst_op * 1e3)

    characterisation = characterise(corner)
    cursors = characterisation.cursors
    others = {k: v for k, v in cursors.items() if k != 0}
    a = prbs.LEVEL_VOLTS[2]
    predicted = 2 * a * (cursors[0] - 3 * sum(abs(v) for v in others.values()))
    print("lane: settled levels at the slicer input (mV): "
          + " ".join(f"{v * 1e3:.1f}" for v in characterisation.settled), flush=True)
    report("h0", cursors[0])
    report("isi_sum", sum(others.values()))
    report("isi_abs_sum", sum(abs(v) for v in others.values()))
    report("pda_eye_mv", predicted * 1e3)
    report("peak_delay_ps", characterisation.peak_delay * 1e12)
    report("clock_delay_ps", characterisation.clock_delay * 1e12)
    report("duty_error_ps", abs(characterisation.duty_error) * 1e12)

    dac = dac_transfer(corner)
    report("dac_lsb_mv", dac[0] * 1e3)
    codes, estimates, thresholds = standin_codes(characterisation.settled, cursors, dac)
    print("lane: codes are stand-ins computed from this corner's nominal pulse response and settled levels "
          "(outer thresholds midway between level estimates, no offsets, no noise); the logic does not train them yet",
          flush=True)
    print("lane: level estimates (mV) " + " ".join(f"{v * 1e3:.1f}" for v in estimates)
          + ", thresholds (mV) " + " ".join(f"{k} {v * 1e3:.1f}" for k, v in thresholds.items())
          + ", codes " + " ".join(f"{k} {v}" for k, v in codes.items()), flush=True)

    crossing = clock_crossing(characterisation.peak_delay, characterisation.clock_delay)
    report("clock_phase_ps", crossing * 1e12)
    record, result = run_lane(corner, codes, crossing, characterisation.peak_delay)
    plot_eye(record, result["instants"], thresholds, corner.folder / "eye.png",
             f"giera lane at {corner.name}, transistors, {2 * LANE_SYMBOLS} bits simulated, stand-in codes")
    alignment = result["alignment"]
    print(f"lane: {result['words']} words compared, shift {alignment.shift}, order {alignment.order}, "
          f"even half saw {alignment.even_residues.size} and odd half {alignment.odd_residues.size} "
          f"of the 127 PRBS7 positions", flush=True)
    report("symbol_errors", alignment.errors)
    report("symbols_compared", alignment.compared)
    report("even_errors", alignment.even_errors)
    report("odd_errors", alignment.odd_errors)
    report("even_compared", alignment.even_compared)
    report("odd_compared", alignment.odd_compared)
    heights = result["heights"]
    for index, height in enumerate(heights):
        report(f"eye{index}_mv", height * 1e3)
    report("eye_min_mv", min(heights) * 1e3)
    report("eye_even_min_mv", min(result["per_half"]["ck_e"]) * 1e3)
    report("eye_odd_min_mv", min(result["per_half"]["ck_o"]) * 1e3)
    report("energy_pj_bit", energy.energy_pj_per_bit(result["analog_a"], corner.vdd))
    report("avdd_mw", result["analog_a"] * corner.vdd * 1e3)
    report("dvdd_mw", result["digital_a"] * corner.vdd * 1e3)
    report("bits_simulated", 2 * LANE_SYMBOLS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="giera lane bench")
    parser.add_argument("bench", choices=["lane"])
    parser.parse_args(argv)
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        lane_bench(corner)
    except (spice.SimulationError, ValueError) as error:
        print(f"lane: failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
