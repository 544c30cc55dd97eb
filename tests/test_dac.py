"""Threshold DAC reader tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import dac

DECK = Path(__file__).resolve().parent.parent / "benches" / "dac.sp"
SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}

# Staircase with 6 mV steps up to code 63, 6 mV from 63 to 64 and 8 mV above: mid-scale sits 3 mV above
# code 63, so the reach towards code 0 is 63 * 6 + 3 = 381 mV and towards code 127 is 3 + 63 * 8 = 507 mV.
LOW_STEP, HIGH_STEP, MID_STEP = 6e-3, 8e-3, 6e-3


def staircase(low_step=LOW_STEP, high_step=HIGH_STEP):
    index = np.arange(dac.CODES - 1)
    step = np.where(index < 63, low_step, np.where(index == 63, MID_STEP, high_step))
    return np.concatenate([[0.0], np.cumsum(step)]) - 0.4


def write_codes(path, output, ref_cm=None, main_cm=None, codes=None):
    codes = range(dac.CODES) if codes is None else codes
    ref_cm = np.full(dac.CODES, 1.296) if ref_cm is None else ref_cm
    main_cm = np.full(dac.CODES, 1.302) if main_cm is None else main_cm
    path.write_text("".join(f"{code} {output[code]:.9g} {ref_cm[code]:.9g} {main_cm[code]:.9g} 0\n" for code in codes))
    return path


def test_known_staircase():
    print("staircase of 6 and 8 mV steps: span 381 mV, steps 8 and 6 mV")
    output = staircase()
    assert dac.mid_scale(output) == pytest.approx(output[63] + 3e-3, abs=1e-12)
    assert dac.reaches(output) == pytest.approx((0.507, 0.381), abs=1e-12)
    assert dac.span(output) == pytest.approx(0.381, abs=1e-12)
    assert dac.steps(output).max() == pytest.approx(HIGH_STEP, abs=1e-12)
    assert dac.steps(output).min() == pytest.approx(LOW_STEP, abs=1e-12)
    assert dac.lsb(output) == pytest.approx(0.888 / 127, abs=1e-12)


@pytest.mark.parametrize("low_step, high_step, shorter", [(LOW_STEP, HIGH_STEP, "code 0"), (HIGH_STEP, LOW_STEP, "code 127")])
def test_span_takes_the_shorter_reach(low_step, high_step, shorter):
    print(f"span is the reach towards {shorter}, 381 mV")
    output = staircase(low_step, high_step)
    assert dac.span(output) == pytest.approx(0.381, abs=1e-12)
    up, down = dac.reaches(output)
    assert (up < down) == (shorter == "code 127")


def test_figures_scale_with_the_threshold_gain():
    print("figures in mV at the slicer input with a threshold gain of 1.5")
    figures = dac.transfer_figures({"output": staircase(), "ref_cm": np.full(128, 1.296), "main_cm": np.full(128, 1.302)},
                                   gain=1.5)
    assert figures["span_mv"] == pytest.approx(571.5, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(12.0, abs=1e-9)
    assert figures["step_min_mv"] == pytest.approx(9.0, abs=1e-9)
    assert figures["lsb_mv"] == pytest.approx(1.5 * 888 / 127, abs=1e-9)
    assert figures["cm_offset_mv"] == pytest.approx(6.0, abs=1e-9)


def test_negative_step_is_found():
    print("one step of -1 mV at code 20 gives step_min_mv = -1.2 with a gain of 1.2")
    output = staircase()
    output[21:] -= LOW_STEP + 1e-3
    assert dac.steps(output)[20] == pytest.approx(-1e-3, abs=1e-12)
    figures = dac.transfer_figures({"output": output, "ref_cm": np.zeros(128), "main_cm": np.zeros(128)}, gain=1.2)
    assert figures["step_min_mv"] == pytest.approx(-1.2, abs=1e-9)


def test_falling_dac_has_negative_span_and_steps():
    print("a DAC that falls with code gives a negative span and step_min")
    output = -staircase()
    assert dac.span(output) < 0
    assert dac.steps(output).min() == pytest.approx(-HIGH_STEP, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_cm_offset_is_the_worst_magnitude(sign):
    print(f"CM difference of {sign * 12} mV at code 5 and {-sign * 20} mV at code 90: worst 20 mV")
    ref_cm = np.full(128, 1.300)
    ref_cm[5] += sign * 12e-3
    ref_cm[90] -= sign * 20e-3
    assert dac.cm_offset(ref_cm, np.full(128, 1.300)) == pytest.approx(0.020, abs=1e-12)


def test_code_table_round_trip(tmp_path):
    print("code table read back in code order from a shuffled file")
    output = staircase()
    order = np.random.default_rng(1).permutation(dac.CODES)
    table = dac.read_codes(write_codes(tmp_path / "dac_codes.txt", output, codes=order))
    assert table["output"] == pytest.approx(output, abs=1e-9)
    assert table["main_cm"] == pytest.approx(np.full(128, 1.302), abs=1e-12)


def test_missing_code_fails(tmp_path):
    print("a code table without code 77 fails")
    path = write_codes(tmp_path / "dac_codes.txt", staircase(), codes=[code for code in range(128) if code != 77])
    with pytest.raises(dac.ReadError, match="missing \\[77\\]"):
        dac.read_codes(path)


def test_repeated_code_fails(tmp_path):
    print("a code table with code 12 twice and no code 13 fails")
    path = write_codes(tmp_path / "dac_codes.txt", staircase(), codes=[12 if code == 13 else code for code in range(128)])
    with pytest.raises(dac.ReadError):
        dac.read_codes(path)


@pytest.mark.parametrize("line", ["40 0.1 1.3 1.3", "40 0.1 1.3 1.3 0 7", "40 nan 1.3 1.3 0", "40 0.1 1.3 oops 0",
                                  "Error: no such vector out"])
def test_garbled_code_table_fails(tmp_path, line):
    print(f"a code table with the line {line!r} fails")
    path = write_codes(tmp_path / "dac_codes.txt", staircase())
    lines = path.read_text().splitlines()
    lines[40] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dac.ReadError):
        dac.read_codes(path)


def test_missing_file_fails(tmp_path):
    print("a missing code table fails")
    with pytest.raises(dac.ReadError, match="missing"):
        dac.read_codes(tmp_path / "dac_codes.txt")


@pytest.mark.parametrize("gain, intercept", [(1.02, -3e-3), (0.85, 2e-3), (-0.98, 0.0)])
def test_known_threshold_gain(gain, intercept):
    print(f"trip points on a line of slope {gain} and intercept {intercept * 1e3:g} mV")
    outputs = np.array([-0.437, -0.218, 0.003, 0.225, 0.437])
    slope, offset = dac.threshold_gain(outputs, gain * outputs + intercept)
    assert slope == pytest.approx(gain, abs=1e-9)
    assert offset == pytest.approx(intercept, abs=1e-9)


def test_threshold_gain_needs_two_outputs():
    print("one trip point gives no gain")
    with pytest.raises(dac.ReadError):
        dac.threshold_gain([0.1], [0.1])


def write_trips(path, rows):
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def test_trip_points_add_the_ctle_difference(tmp_path):
    print("trip point is the bracket's middle plus the CTLE's own difference")
    rows = [(code, 0.1 + code * 1e-3, 0.1004 + code * 1e-3, -0.3, 0.5) for code in dac.TRIP_CODES]
    trips = dac.read_trips(write_trips(tmp_path / "dac_trips.txt", rows))
    main_diff = np.zeros(128)
    main_diff[32] = 2e-3
    found = dac.trip_points(trips, main_diff)
    assert found[32] == pytest.approx(0.1002 + 0.032 + 0.002, abs=1e-12)
    assert found[0] == pytest.approx(0.1002, abs=1e-12)


@pytest.mark.parametrize("row, problem", [((64, 0.1, 0.1008, -0.2, 0.2), "bracket"), ((64, 0.1996, 0.2, -0.2, 0.2), "edge"),
                                          ((64, -0.2, -0.1996, -0.2, 0.2), "edge"), ((64, 0.1002, 0.1, -0.2, 0.2), "bracket")])
def test_unfinished_bisection_fails(row, problem):
    print(f"a bisection ending with a bad {problem} fails")
    with pytest.raises(dac.ReadError):
        dac.trip_points({row[0]: row[1:]}, np.zeros(128))


def test_missing_trip_code_fails(tmp_path):
    print("trip points without code 96 fail")
    rows = [(code, 0.1, 0.1004, -0.3, 0.5) for code in dac.TRIP_CODES if code != 96]
    with pytest.raises(dac.ReadError, match="96"):
        dac.read_trips(write_trips(tmp_path / "dac_trips.txt", rows))


def exponential_step(tau=1e-9, band=3e-3):
    """Step from -0.44 to +0.44 V at 1 ns and back at 13 ns, each with time constant TAU."""
    time = np.linspace(0, dac.STEP_END, 25001)
    rise = np.clip(time - dac.STEP_EDGES[0], 0, None)
    fall = np.clip(time - dac.STEP_EDGES[1], 0, None)
    output = -0.44 + 0.88 * (1 - np.exp(-rise / tau)) - 0.88 * (1 - np.exp(-fall / tau)) * (fall > 0)
    return time, output


def test_known_settling_time():
    # A 0.88 V step with 1 ns time constant is within 3 mV after ln(880 / 3) ns
    expected = math.log(0.88 / 3e-3) * 1e-9
    print(f"single-pole step settles to 3 mV in {expected * 1e9:.3f} ns, in both directions")
    time, output = exponential_step()
    rising = dac.settle_time(time, output, dac.STEP_EDGES[0], dac.STEP_EDGES[1], 0.44, 3e-3)
    falling = dac.settle_time(time, output, dac.STEP_EDGES[1], dac.STEP_END, -0.44, 3e-3)
    assert rising == pytest.approx(expected, abs=2e-12)
    assert falling == pytest.approx(expected, abs=0.02e-9)


def test_unsettled_output_fails():
    print("a step with a 3 ns time constant is not within 0.5 mV after 12 ns, so it fails")
    time, output = exponential_step(tau=3e-9)
    with pytest.raises(dac.ReadError, match="still outside"):
        dac.settle_time(time, output, dac.STEP_EDGES[0], dac.STEP_EDGES[1], 0.44, 0.5e-3)


def run_folder(tmp_path, gain=1.02):
    output = staircase()
    write_codes(tmp_path / "dac_codes.txt", output)
    rows = [(code, gain * output[code] - 2e-4, gain * output[code] + 2e-4, output[code] - 0.2, output[code] + 0.2)
            for code in dac.TRIP_CODES]
    write_trips(tmp_path / "dac_trips.txt", rows)
    time, wave = exponential_step()
    wave = output[0] + (wave + 0.44) / 0.88 * (output[127] - output[0])
    (tmp_path / "dac_settle.txt").write_text("".join(f" {t:.10e} {v:.10e} \n" for t, v in zip(time, wave)))
    return tmp_path


def test_main_prints_the_figures(tmp_path, capsys):
    print("the reader prints span, steps, gain and settling of a written run folder")
    assert dac.main(["--dir", str(run_folder(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["threshold_gain"]) == pytest.approx(1.02, abs=1e-6)
    assert float(printed["span_mv"]) == pytest.approx(1.02 * 381, abs=1e-3)
    assert float(printed["step_min_mv"]) == pytest.approx(1.02 * 6, abs=1e-3)
    assert float(printed["cm_offset_mv"]) == pytest.approx(6.0, abs=1e-3)
    assert 5.0 < float(printed["dac_settle_ns"]) < 7.0


@pytest.mark.parametrize("name", ["dac_codes.txt", "dac_trips.txt", "dac_settle.txt"])
def test_main_fails_on_a_missing_file(tmp_path, name):
    print(f"the reader exits 1 without {name}")
    (run_folder(tmp_path) / name).unlink()
    assert dac.main(["--dir", str(tmp_path)]) == 1


def test_codes_only_needs_no_trips(tmp_path, capsys):
    print("the mismatch reader prints steps from the code table alone")
    folder = run_folder(tmp_path)
    (folder / "dac_trips.txt").unlink()
    assert dac.main(["--codes-only", "--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_min_mv"]) == pytest.approx(6.0, abs=1e-3)
    assert "threshold_gain" not in printed


@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-9, 1.5e-9), (1.5e-9, 1e-9)])
def test_slower_direction_is_reported(tmp_path, capsys, rise_tau, fall_tau):
    print(f"time constants {rise_tau * 1e9:g} ns rising and {fall_tau * 1e9:g} ns falling: the slower one is reported")
    folder = run_folder(tmp_path)
    output = dac.read_codes(folder / "dac_codes.txt")["output"]
    low, high = output[0], output[127]
    time = np.linspace(0, dac.STEP_END, 25001)
    rise = np.clip(time - dac.STEP_EDGES[0], 0, None)
    fall = np.clip(time - dac.STEP_EDGES[1], 0, None)
    level = np.where(time < dac.STEP_EDGES[1], low + (high - low) * (1 - np.exp(-rise / rise_tau)),
                     high - (high - low) * (1 - np.exp(-fall / fall_tau)))
    (folder / "dac_settle.txt").write_text("".join(f" {t:.10e} {v:.10e} \n" for t, v in zip(time, level)))
    band = dac.lsb(output) / 2
    rising, falling = dac.step_settling(time, level, output)
    assert rising == pytest.approx(rise_tau * math.log((high - low) / band), abs=0.01e-9)
    assert falling == pytest.approx(fall_tau * math.log((high - low) / band), abs=0.01e-9)
    assert dac.main(["--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["dac_settle_ns"]) == pytest.approx(max(rising, falling) * 1e9, rel=1e-5)


def test_reversed_dac_settles_and_reads_negative_steps():
    print("a DAC whose output falls with code: the settling band is half the LSB's magnitude, every step is negative")
    codes = np.arange(128)
    output = 0.44 - codes * 7e-3
    tau = 1e-9
    time = np.linspace(0, dac.STEP_END, 25001)
    rise = np.clip(time - dac.STEP_EDGES[0], 0, None)
    fall = np.clip(time - dac.STEP_EDGES[1], 0, None)
    low, high = output[0], output[127]
    level = np.where(time < dac.STEP_EDGES[1], low + (high - low) * (1 - np.exp(-rise / tau)),
                     high - (high - low) * (1 - np.exp(-fall / tau)))
    rising, falling = dac.step_settling(time, level, output)
    assert rising == pytest.approx(tau * math.log(abs(high - low) / 3.5e-3), abs=0.01e-9)
    assert falling == pytest.approx(rising, abs=0.01e-9)
    assert dac.steps(output).max() < 0


def seconds(word):
    return float(word[:-1]) * SCALE[word[-1]]


def test_deck_steps_the_code_where_the_reader_looks():
    print("the deck's code pulses and settling run end where the reader's windows do, each longer than 11 ns")
    if not DECK.is_file():
        pytest.fail(f"{DECK} is missing")
    text = DECK.read_text()
    pulses = re.findall(r"^alter @vc(\d)\[pulse\] = \[ 0 \$high (\S+) (\S+) (\S+) (\S+) (\S+) \]$", text, flags=re.MULTILINE)
    assert sorted(bit for bit, *_ in pulses) == [str(bit) for bit in range(7)]
    assert len({tuple(times) for _, *times in pulses}) == 1
    delay, rise, fall, width, period = map(seconds, pulses[0][1:])
    assert delay == pytest.approx(dac.STEP_EDGES[0], abs=1e-15)
    assert delay + rise + width == pytest.approx(dac.STEP_EDGES[1], abs=1e-15)
    assert period >= dac.STEP_END - delay
    runs = re.findall(r"^tran (\S+) (\S+)$", text, flags=re.MULTILINE)
    assert seconds(runs[-1][1]) == pytest.approx(dac.STEP_END, abs=1e-15)
    assert dac.STEP_EDGES[1] - dac.STEP_EDGES[0] > dac.SETTLE_ALLOWED
    assert dac.STEP_END - dac.STEP_EDGES[1] > dac.SETTLE_ALLOWED
