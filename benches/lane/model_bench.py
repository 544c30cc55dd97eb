"""Model bench: training over seeds, noise, jitter and the budget"""

import numpy as np

from benches.blocks import pi
from benches.lane import characterise, lanedeck, noise, spice
from benches.lane.characterise import ROOT, UI, WAVE_NODES, report, step
from model import afe, budget, pda
from tb import harness, train as training

# Training over seeds for the lock time, with the slicer offset and noise that the model states
TRAINING_SEEDS = (1, 2, 3, 4, 5)
OFFSET_SIGMA = 30e-3
NOISE_SIGMA = 2e-3

# Slicer clock levels between which its rise time is taken as the slicer's aperture window
APERTURE_LEVELS = (0.2, 0.8)


def measure_noise(corner, codes, phase_code):
    """CTLE output and DAC noise at CODES, and the noise of the interpolator at PHASE_CODE and ckbuf at ckbuf's
    crossing, from .noise runs at the corner."""
    text = spice.run(noise.ctle_deck(f"giera CTLE noise {corner.name}", corner.header, corner.netlist, ROOT, codes),
                     corner.folder, "ctle_noise")
    front = ["ctle_noise_v", "dac_noise_v"]
    front_end = noise.positive_noise(noise.read_figures(text, front), front)

    selects = lanedeck.select_nodes(harness.phase_select(phase_code))
    text = spice.run(noise.clock_deck(f"giera clock path noise {corner.name}", corner.header, corner.netlist, selects),
                     corner.folder, "clock_noise")
    noises = [f"noise_{node}_v" for node in noise.CLOCK_NODES]
    clock = noise.read_figures(text, noises + [f"op_{node}_v" for node in noise.CLOCK_NODES])
    return front_end, noise.positive_noise(clock, noises)


def clock_jitter(record, clock):
    """The clock path's jitter on each slicer clock: the noise of the interpolator and ckbuf at s2p or s2n over its
    slope where it crosses its operating point on the edge that becomes the clock's rising edge, in the
    characterisation run."""
    found = {}
    for node, output in noise.CLOCK_OUTPUT_NODES.items():
        slopes = noise.crossing_slopes(record["time"], record[WAVE_NODES[node]], clock[f"op_{node}_v"], rising=True,
                                       after=characterise.CLOCK_SETTLE)
        found[output] = noise.jitter(clock[f"noise_{node}_v"], float(np.mean(slopes)))
        print(f"lane: {output}: {node} at {clock[f'op_{node}_v']:.3f} V carries "
              f"{clock[f'noise_{node}_v'] * 1e3:.2f} mV rms, slope {np.mean(slopes) * 1e-9:.2f} mV/ps over "
              f"{slopes.size} edges, {found[output] * 1e12:.3f} ps rms", flush=True)
    return max(found.values())


def slicer_aperture(record, vdd):
    """The slicer clocks' rise time between APERTURE_LEVELS of the supply, taken as the aperture window."""
    low, high = (level * vdd for level in APERTURE_LEVELS)
    return float(np.mean([noise.rise_time(record["time"], record[WAVE_NODES[clock]], low, high,
                                          after=characterise.CLOCK_SETTLE)
                          for clock in ("ck_e", "ck_o")]))


def model_budget(corner, characterisation, params, codes, phase_code):
    """Noise and jitter from .noise runs at the trained codes, the voltage budget at each threshold, the bathtub and
    the timing margin at the trained phase."""
    with step("noise runs"):
        front_end, clock = measure_noise(corner, codes, phase_code)
    record = characterise.characterisation_record(corner)
    clock_path_jitter = clock_jitter(record, clock)
    aperture = slicer_aperture(record, corner.vdd)

    # Sum the noise and jitter parts
    dac_noise = front_end["dac_noise_v"]
    noise_v = budget.total_noise(front_end["ctle_noise_v"], dac_noise, budget.SLICER_NOISE)
    jitter_s = budget.total_noise(budget.BENCH_CLOCK_JITTER, clock_path_jitter)
    print(f"lane: noise integrated from {noise.NOISE_START_HZ:.0e} to {noise.NOISE_STOP_HZ:.0e} Hz: CTLE output "
          f"{front_end['ctle_noise_v'] * 1e3:.3f} mV rms with six slicers in reset and their DACs as load, DAC "
          f"{dac_noise * 1e3:.3f} mV rms, slicer {budget.SLICER_NOISE * 1e3:.1f} mV rms assumed; jitter: bench clock "
          f"{budget.BENCH_CLOCK_JITTER * 1e12:.1f} ps rms assumed, interpolator and ckbuf "
          f"{clock_path_jitter * 1e12:.3f} ps rms", flush=True)
    report("ctle_noise_mv", front_end["ctle_noise_v"] * 1e3)
    report("dac_noise_mv", dac_noise * 1e3)
    report("slicer_noise_mv", budget.SLICER_NOISE * 1e3)
    report("noise_mv", noise_v * 1e3)
    report("clock_path_jitter_ps", clock_path_jitter * 1e12)
    report("bench_jitter_ps", budget.BENCH_CLOCK_JITTER * 1e12)
    report("jitter_ps", jitter_s * 1e12)
    report("aperture_ps", aperture * 1e12)
    report("q_factor", pda.q_factor())

    # Voltage budget, with the DAC step as a magnitude so that a falling DAC still gives a budget
    step_v = abs(characterise.fit_dac(params.dac_codes, params.dac_volts)[0])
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
    report("timing_width_ui", tub.width / UI)

    # Margin at the trained code, whose instant the measured table gives, the two halves' mean taken
    phase = trained_phase(params, characterisation, phase_code)
    early, late, margin = budget.trained_margin(tub.interval, phase)
    print(f"lane: the trained code {phase_code} samples {phase * 1e12:.1f} ps from the pulse peak (mean of the "
          f"halves, through the phase table); allowing {budget.DRIFT_ALLOWANCE * 1e12:.2f} ps of drift over "
          f"{budget.DRIFT_RANGE_C[0]} to {budget.DRIFT_RANGE_C[1]} C each way, the margin is "
          + ("none, the eye being closed" if early is None else
             f"{early * 1e12:.1f} ps early and {late * 1e12:.1f} ps late"), flush=True)
    if early is not None:
        report("timing_early_ps", early * 1e12)
        report("timing_late_ps", late * 1e12)
    report("drift_allowance_ps", budget.DRIFT_ALLOWANCE * 1e12)
    report("timing_margin_ui", margin / UI)
    phases = np.array([trained_phase(params, characterisation, code) for code in range(afe.PHASES)])
    write_budget_records(corner, voltage, tub, noise_v, jitter_s, aperture, characterisation.duty_error, phase,
                         phase_code, phases)


def trained_phase(params, characterisation, code):
    """Mean sampling instant of the two halves at CODE about the characterised pulse peak, wrapped to a UI."""
    even = afe.sampling_instant(params, code) - characterisation.peak_delay
    return pi.wrapped(even + characterisation.duty_error / 2, UI)


def write_budget_records(corner, voltage, tub, noise_v, jitter_s, aperture, duty_error, phase, code, code_phases):
    """The bathtub and statistical eye behind the figures, and the trained code with the phase of every code about
    the pulse peak (wrapped to a UI), for make plots."""
    path = corner.folder / "budget.npz"
    np.savez(path, corner=corner.name, phases=tub.phases, rates=tub.rates, edges=tub.edges,
             fine_phases=tub.fine_phases, eye_rates=tub.eye_rates, lane_rates=tub.lane_rates,
             interval=np.array(tub.interval if tub.interval else (np.nan, np.nan)), rate=tub.rate,
             thresholds=voltage.mapped.thresholds, density_grid=tub.density_grid, density=tub.density,
             noise_v=noise_v, jitter_s=jitter_s, aperture_s=aperture, duty_error_s=duty_error,
             displacement_v=voltage.offset_v + voltage.placement_v, trained_phase_s=phase, trained_code=code,
             code_phases_s=code_phases)
    print(f"lane: bathtub and statistical eye written to {path}", flush=True)


def model_bench(corner):
    print(f"lane: model bench, corner {corner.name}, vdd {corner.vdd} V", flush=True)
    characterisation, params = characterise.prepare(corner, whole_lane=False)

    # A training that ends in a time-out is a figure here, not a failed bench
    with step("training on the nominal model, then a warm restart"):
        nominal = training.train(params, corner.folder / "train_nominal", warm=True)
    characterise.print_training("nominal model", nominal)
    report("nominal_lock_us", nominal["lock_us"])
    phase_code = nominal["phase"]
    report("phase_code", phase_code)
    if "warm_lock_us" in nominal:
        print(f"lane: warm restart kept codes {nominal['warm_codes']} and interpolator code "
              f"{nominal['warm_phase']}, locked {nominal['warm_locked']}", flush=True)
        report("warm_phase_moved", int(nominal["warm_phase"] != phase_code))
        report("warm_lock_us", nominal["warm_lock_us"])

    # Train again with seeded offsets and noise
    worst = nominal["lock_us"]
    with step(f"training over {len(TRAINING_SEEDS)} seeds"):
        for seed in TRAINING_SEEDS:
            offsets = np.random.default_rng(seed).normal(0.0, OFFSET_SIGMA, 6)
            result = training.train(params, corner.folder / f"train_seed{seed}", seed=seed,
                                    offsets_v=[float(v) for v in offsets], noise_v=NOISE_SIGMA)
            print(f"lane: seed {seed}, offsets (mV) " + " ".join(f"{v * 1e3:.1f}" for v in offsets)
                  + f", lock_us {result['lock_us']:.3f}, locked {result['locked']}, interpolator code "
                  f"{result['phase']}", flush=True)
            worst = max(worst, result["lock_us"])
    print(f"lane: training assumed slicer offsets of {OFFSET_SIGMA * 1e3:.0f} mV sigma and "
          f"{NOISE_SIGMA * 1e3:.1f} mV rms noise a decision; a time-out counts as "
          f"{harness.WORST_TRAIN_US:.3f} us", flush=True)
    report("lock_us", worst)

    if not nominal["locked"]:
        raise SystemExit(f"lane: the nominal training ended in {nominal['state']}, so the budget has no trained "
                         "codes")
    model_budget(corner, characterisation, params, nominal["codes"], phase_code)


