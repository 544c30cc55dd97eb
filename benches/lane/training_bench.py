"""Training bench: the RTL trained on a short model of the lane"""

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


def short_model(corner, cursors, dac_codes, dac_volts):
    """The nominal lane's model from the short pulse and the DAC transfer, sampling at the pulse peak."""
    return afe.AfeParams(corner=corner.name, cursors=dict(cursors), level_map=dict(LINEAR_MAP),
                         dac_codes=[int(c) for c in dac_codes], dac_volts=[float(v) for v in dac_volts],
                         offsets_v=[0.0] * 6, noise_v=0.0, latency_cycles=characterise.MODEL_LATENCY_CYCLES,
                         order="even_first")


def training_bench(corner):
    print(f"lane: training bench, corner {corner.name}, vdd {corner.vdd} V, the RTL trained on a short model of the "
          "front end", flush=True)

    # Measure the DAC and a short pulse on transistors
    with step("DAC transfer"):
        dac_codes, dac_volts = characterise.dac_transfer(corner)
    report("dac_lsb_mv", characterise.fit_dac(dac_codes, dac_volts)[0] * 1e3)
    with step("short pulse"):
        peak_delay, cursors = characterise.first_pulse(corner, tail=PULSE_SYMBOLS, record=PULSE_RECORD,
                                                       after=POST_CURSORS, name="short_pulse")
    print("lane: cursors " + " ".join(f"h{k} {v:.4f}" for k, v in sorted(cursors.items())), flush=True)
    report("h0", cursors[0])
    report("peak_delay_ps", peak_delay * 1e12)
    report("pda_eye_mv", pda.worst_eye(cursors) * 1e3)

    # Train the RTL on it; a time-out is a figure here, not a failed bench
    params = short_model(corner, cursors, dac_codes, dac_volts)
    params.to_json(corner.folder / "afe_short.json")
    with step("training on the short model"):
        result = training.train(params, corner.folder / "train_short")
    characterise.print_training("short model", result)
    report("lock_us", result["lock_us"])
