"""Training bench: the RTL trained on a short model of the lane"""

import numpy as np

from benches.lane import characterise
from benches.lane.characterise import report, step
from model import afe, pda
from tb import train as training

# A pulse long enough for the cursors that the model needs, h-2 to h8, after the latest corner's peak (865 ps at
# ff), and no level run, so that the bench takes a fraction of the model bench's time
PULSE_SYMBOLS = 12
PULSE_RECORD = 5.5e-9
POST_CURSORS = 8

# A linear slicer input: the short pulse carries no level run to fit the CTLE's compression to
LINEAR_MAP = {"gain": 1.0, "cubic": 0.0, "offset": 0.0}


def short_model(corner, cursors, pulse_time, per_volt, dac_codes, dac_volts):
    """The nominal lane's model from the short pulse and the DAC transfer, with an ideal interpolator.

    The bench has no clock path, so code c samples c/128 of ck_e's period after the launch, and the logic's phase
    training finds the pulse on the record. The record ends before the tail, so the cursors that it holds make the
    DC level.
    """
    times = np.arange(pulse_time[0], pulse_time[-1], characterise.PULSE_STEP)
    volts = np.interp(times, pulse_time, per_volt)
    instants = [code * afe.PERIOD / afe.PHASES for code in afe.PHASE_TABLE_CODES]
    return afe.AfeParams(corner=corner.name, cursors=dict(cursors), level_map=dict(LINEAR_MAP),
                         dac_codes=[int(c) for c in dac_codes], dac_volts=[float(v) for v in dac_volts],
                         offsets_v=[0.0] * 6, noise_v=0.0, latency_cycles=characterise.MODEL_LATENCY_CYCLES,
                         order="even_first",
                         pulse={"start_s": float(times[0]), "step_s": characterise.PULSE_STEP,
                                "volts": [float(v) for v in volts], "dc_gain": float(sum(cursors.values()))},
                         phase={"codes": list(afe.PHASE_TABLE_CODES), "instants_s": instants})


def training_bench(corner):
    print(f"lane: training bench, corner {corner.name}, vdd {corner.vdd} V, the RTL trained on a short model of the "
          "front end", flush=True)

    # Measure the DAC and a short pulse on transistors
    with step("DAC transfer"):
        dac_codes, dac_volts = characterise.dac_transfer(corner)
    report("dac_lsb_mv", characterise.fit_dac(dac_codes, dac_volts)[0] * 1e3)
    with step("short pulse"):
        peak_delay, cursors, pulse_time, per_volt = characterise.first_pulse(
            corner, tail=PULSE_SYMBOLS, record=PULSE_RECORD, after=POST_CURSORS, name="short_pulse")
    print("lane: cursors " + " ".join(f"h{k} {v:.4f}" for k, v in sorted(cursors.items())), flush=True)
    report("h0", cursors[0])
    report("peak_delay_ps", peak_delay * 1e12)
    report("pda_eye_mv", pda.worst_eye(cursors) * 1e3)

    # Train the RTL on it; a time-out is a figure here, not a failed bench
    params = short_model(corner, cursors, pulse_time, per_volt, dac_codes, dac_volts)
    params.to_json(corner.folder / "afe_short.json")
    with step("training on the short model"):
        result = training.train(params, corner.folder / "train_short")
    characterise.print_training("short model", result)
    report("lock_us", result["lock_us"])
    report("phase_code", result["phase"])
