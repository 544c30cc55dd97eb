"""Lane bench: the whole transistor lane on the codes that the RTL trained on the model"""

import math

import numpy as np

from benches.blocks import pi
from benches.lane import characterise, compare, energy, eye, lanedeck, margin, spice, waves
from benches.lane.characterise import START, UI, WAVE_NODES, report, step
from model import afe, prbs
from tb import harness

# The whole lane's print step. Against 10 ps at tt, 20 ps moved the smallest eye by 1.0 mV, the sampling margin by
# 1.6 mV and the slicer clock delay by 2.2 ps, and took 339 s instead of 554 s.
PRBS_TIME_STEP = 20e-12

WARM_UP = 12e-9
SHIFTS = range(0, 64)

# One PRBS7 run of 288 symbols, about 264 of them compared after the warm-up. PRBS7's period is odd, so 254
# compared symbols show each half all 127 positions.
LANE_SYMBOLS = 288
RUN_STARTS = (0,)
MIN_COMPARED = 128

# Code-to-rx_data latency measured against the model's, with the DAC's settling allowed for. The settling is the
# dac bench's full-scale step at ss (10.2 ns), the slowest corner, rounded up.
RX_CLK_PERIOD = 4e-9
DAC_SETTLE = 10.5e-9


def run_lane(corner, codes, pi_sel, peak_delay, start_symbol, name=None):
    """One PRBS7 run whose pattern starts START_SYMBOL symbols into the sequence, its files under NAME."""
    pattern = prbs.pam4_prbs7_symbols(start_symbol + LANE_SYMBOLS + SHIFTS[-1] + 8)
    levels = pattern[start_symbol:]
    driven = prbs.LEVEL_VOLTS[levels[:LANE_SYMBOLS]]
    stop = START + LANE_SYMBOLS * UI
    names = [WAVE_NODES[node] for node in ("dp", "dn", "ck_e", "ck_o", "rx_clk", "iavdd", "idvdd")]
    names += [f"v(rx_data{bit})" for bit in range(lanedeck.DATA_BITS)]
    name = name or f"lane{start_symbol}"
    text = characterise.write_deck(corner, f"giera lane PRBS7 {corner.name}, pattern from symbol {start_symbol}",
                                   driven, codes, pi_sel, characterise.control([
                                       f"tran {PRBS_TIME_STEP:g} {stop:.4e}", f"wrdata {name}.txt " + " ".join(names)]))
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
        instants = waves.crossings(time, record[WAVE_NODES[half]], vdd / 2, rising=True) + characterise.SLICER_APERTURE
        instants = instants[(instants > WARM_UP) & (instants < stop - UI)]
        halves[half] = instants

    # Name each sampling instant's symbol from the pulse peak's own timing
    values, sent, index_of, half_of, instant_of = [], [], [], [], []
    for half, instants in halves.items():
        index = np.rint((instants - START - peak_delay) / UI).astype(int)
        keep = (index >= 0) & (index < levels.size)
        values.append(waves.sample(time, signal, instants[keep]))
        sent.append(levels[index[keep]])
        index_of.append(index[keep])
        half_of.append(np.full(np.count_nonzero(keep), half))
        instant_of.append(instants[keep])
    values, sent = np.concatenate(values), np.concatenate(sent)
    index_of, half_of = np.concatenate(index_of), np.concatenate(half_of)
    instant_of = np.concatenate(instant_of)
    heights, centres = eye.eyes(values, sent)
    per_half = {half: eye.eyes(values[half_of == half], sent[half_of == half])[0] for half in halves}

    # Average the analog and digital supply currents
    window = (WARM_UP, stop - UI)
    analog = energy.average_current(time, record[WAVE_NODES["iavdd"]], *window, sign=energy.NGSPICE_SOURCE)
    digital = energy.average_current(time, record[WAVE_NODES["idvdd"]], *window, sign=energy.NGSPICE_SOURCE)
    return {"alignment": alignment, "words": words.size, "heights": heights, "centres": centres, "per_half": per_half,
            "analog_a": analog, "digital_a": digital, "samples": values.size, "instants": halves,
            "values": values, "sent": sent, "index": index_of, "half": half_of, "instant": instant_of,
            "pipeline_s": pipeline}


def pattern_positions(alignment, start_symbol, period=prbs.PRBS7_PERIOD):
    """PRBS7 positions seen by each half, counted in the pattern rather than in this run's stream."""
    return ({int(r + start_symbol) % period for r in alignment.even_residues},
            {int(r + start_symbol) % period for r in alignment.odd_residues})


def eye_centring(runs, params, codes):
    """Each half's horizontal openings about its sampling instants in the PRBS run, at the trained thresholds."""
    if len(runs) != 1:
        raise ValueError(f"the eye centring reads one PRBS run, got {len(runs)}")
    record, levels, result = runs[0]
    model = afe.Afe(params)
    halves = {}
    for half, first in (("ck_e", 0), ("ck_o", 3)):
        chosen = result["half"] == half
        thresholds = [model.threshold(first + k, codes[first + k]) for k in range(3)]
        halves[half] = (result["instant"][chosen], result["index"][chosen], thresholds)
    signal = record[WAVE_NODES["dp"]] - record[WAVE_NODES["dn"]]
    return eye.centring(halves, record["time"], signal, levels)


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


def lane_bench(corner):
    print(f"lane: lane bench, corner {corner.name}, vdd {corner.vdd} V, every block of the data path on "
          "transistors", flush=True)
    characterisation, params = characterise.prepare(corner)

    # Train the RTL on the model, and take the DAC codes and the interpolator's selects from it
    with step("training on the nominal model"):
        trained = characterise.train_codes(params, corner.folder / "train_nominal")
    characterise.print_training("codes trained by the RTL on the nominal model", trained)
    report("lock_cycles", trained["lock_cycles"])
    codes = [int(c) for c in trained["codes"]]
    code_map = dict(zip(lanedeck.CODE_NAMES, codes))
    pi_sel = trained["pi_sel"]
    phase_code = harness.phase_code(pi_sel)
    report("phase_code", phase_code)
    report("phase_low_edge", trained["phase_edges"][0])
    report("phase_high_edge", trained["phase_edges"][1])
    peak_offset = pi.wrapped(afe.sampling_instant(params, phase_code) - afe.pulse_peak(params), UI)
    print(f"lane: the RTL trained the interpolator to code {phase_code} (edges {trained['phase_edges'][0]} and "
          f"{trained['phase_edges'][1]} on the model), pi_sel {pi_sel:#018x}, whose instant lies "
          f"{peak_offset * 1e12:.1f} ps from the characterised pulse peak by the model's table", flush=True)
    report("sampling_offset_ps", peak_offset * 1e12)

    # PRBS7 run
    with step("PRBS7 run"):
        runs = [run_lane(corner, code_map, pi_sel, characterisation.peak_delay, first) for first in RUN_STARTS]

    # Clock delay of the whole lane against the delay at which the model samples, from the front end's delay at
    # the characterisation's code and the table
    crossing = characterise.BENCH_CROSSING
    lane_delay = lanedeck.circular_mean([characterise.clock_delays(record, corner.vdd, crossing)[0]
                                         for record, _, _ in runs], UI)
    expected = afe.sampling_instant(params, phase_code) + START - characterise.SLICER_APERTURE - crossing
    shift = pi.wrapped(lane_delay - expected, UI)
    print(f"lane: slicer clock delay {lane_delay * 1e12:.1f} ps in the PRBS runs against "
          f"{expected % UI * 1e12:.1f} ps, modulo a UI, where the model samples at code {phase_code}", flush=True)
    report("lane_clock_delay_ps", lane_delay * 1e12)
    report("clock_delay_shift_ps", shift * 1e12)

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

    # Sampling instant against the centre of each eye's horizontal opening, on the same waveforms
    centring = eye_centring(runs, params, codes)
    for half, found in centring.openings.items():
        print(f"lane: {half} horizontal openings (ps from its sampling instant) "
              + ", ".join(f"{eye.EYE_NAMES[o.eye]} {o.early * 1e12:.1f} to {o.late * 1e12:.1f} (centre "
                          f"{o.centre * 1e12:.1f})" for o in found), flush=True)
        report(f"{half}_open_ui", min(o.width for o in found) / UI)
    print(f"lane: the narrowest eye, {eye.EYE_NAMES[centring.eye]} of {centring.half}, is centred "
          f"{centring.centre_offset_ui:.4f} UI from its sampling instant", flush=True)
    report("centre_offset_ui", centring.centre_offset_ui)

    # Model against transistors at the same codes, symbols and sampling instants
    model = afe.Afe(params, phase=phase_code)
    print(f"lane: at code {phase_code} the model samples {peak_offset * 1e12:.1f} ps from its pulse peak, symbol "
          f"{afe.sampled_symbol(params, model.instant_in_force)} of the pulse", flush=True)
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
             f"giera lane at {corner.name}, transistors, codes trained by the RTL on the model,\n"
             f"interpolator code {phase_code}")
    report("energy_pj_bit", energy.energy_pj_per_bit(analog, corner.vdd))
    report("avdd_mw", analog * corner.vdd * 1e3)
    report("dvdd_mw", digital * corner.vdd * 1e3)
    report("bits_simulated", 2 * LANE_SYMBOLS * len(RUN_STARTS))


