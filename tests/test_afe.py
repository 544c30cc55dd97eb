"""Lane model tests"""

import dataclasses
import hashlib
import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from model import afe, prbs, pulse

TT_CURSORS = {-2: 0.004, -1: -0.012, 0: 0.648, 1: 0.055, 2: 0.02, 3: 0.009, 4: -0.006, 5: 0.004, 6: -0.003,
              7: 0.001, 8: 0.0}
TT_MAP = {"gain": 1.01, "cubic": -0.05, "offset": 0.0}
TT_STEP = 6.84e-3
PROBES = [0, 16, 32, 48, 63, 64, 80, 96, 112, 127]


def tt_params(**changes):
    """The nominal lane at tt: DAC 6.84 mV a code centred between 63 and 64, no offsets, no noise."""
    params = afe.AfeParams(corner="tt", cursors=dict(TT_CURSORS), level_map=dict(TT_MAP), dac_codes=list(PROBES),
                           dac_volts=[(c - 63.5) * TT_STEP for c in PROBES], offsets_v=[0.0] * 6, noise_v=0.0,
                           latency_cycles=4, order="even_first")
    return dataclasses.replace(params, **changes)


def plain_params(step=10e-3, **changes):
    """Main cursor 1, linear map and a DAC of STEP a code centred between 63 and 64, so v is the driver level."""
    params = afe.AfeParams(corner="tt", cursors={k: float(k == 0) for k in pulse.CURSOR_KEYS},
                           level_map={"gain": 1.0, "cubic": 0.0, "offset": 0.0}, dac_codes=[0, 127],
                           dac_volts=[-63.5 * step, 63.5 * step], offsets_v=[0.0] * 6, noise_v=0.0, latency_cycles=0,
                           order="even_first")
    return dataclasses.replace(params, **changes)


def stream_of_words(words, order):
    """Stream levels from rx_data words, undoing the pair swap of odd_first."""
    levels = []
    for word in words:
        symbols = [(word >> 2 * k + 1 & 1, word >> 2 * k & 1) for k in range(8)]
        symbols = [prbs.GRAY_TO_LEVEL[s] for s in symbols]
        if order == "odd_first":
            symbols = [symbols[k ^ 1] for k in range(8)]
        levels.extend(symbols)
    return np.array(levels)


# Codes on the 10 mV DAC for thresholds near -270, 0 and +270 mV
PLAIN_CODES = [37, 64, 90] * 2


@pytest.mark.parametrize("order, word", [("even_first", 0x3080), ("odd_first", 0xC020)])
def test_known_first_word(order, word):
    # PRBS7 from the all-ones seed starts 00 00 00 10 00 00 11 00, levels 0 0 0 3 0 0 2 0
    print(f"{order}: first word of PRBS7 with thresholds at -265, +5 and +265 mV")
    model = afe.Afe(plain_params(order=order))
    found = model.step(PLAIN_CODES, 0)
    print(f"word {found:#06x}, expected {word:#06x}")
    assert found == word


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_decisions_follow_the_pattern(order):
    print(f"{order}: 40 words against the pattern, then hi above +400 mV")
    model = afe.Afe(plain_params(order=order), start_symbol=11)
    words = [model.step(PLAIN_CODES, 0) for _ in range(40)]
    expected = prbs.pam4_prbs7_symbols(11 + 320)[11:]
    assert np.array_equal(stream_of_words(words, order), expected)

    # Code 127 puts hi at +635 mV, so every +3a symbol reads as +a
    words = [model.step([37, 64, 127] * 2, 0) for _ in range(40)]
    levels = model.levels(320, 320)
    assert np.array_equal(stream_of_words(words, order), np.where(levels == 3, 2, levels))


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_halves_decide_their_own_symbols(order):
    print(f"{order}: only the even half's hi at 127")
    model = afe.Afe(plain_params(order=order))
    words = [model.step([37, 64, 127, 37, 64, 90], 0) for _ in range(32)]
    received = stream_of_words(words, order)
    sent = model.levels(0, 256)
    even_half = np.arange(256) % 2 == (0 if order == "even_first" else 1)
    assert np.array_equal(received[~even_half], sent[~even_half])
    assert np.array_equal(received[even_half], np.where(sent == 3, 2, sent)[even_half])
    assert np.any(sent[even_half] == 3)


def trip_code(model, slicer, cal_codes):
    """Lowest code at which the slicer stops firing on v = 0."""
    position = 0 if slicer < 3 else 1
    for code in range(128):
        codes = list(cal_codes)
        codes[slicer] = code
        word = model.step(codes, 1)
        bits = word >> 2 * position & 3
        fired = bits >> 1 if slicer % 3 == 1 else bits & 1
        if not fired:
            return code
    raise AssertionError("the slicer never stopped firing")


@pytest.mark.parametrize("slicer, offset_mv", [(1, 5), (1, -12), (3, 7), (0, -3)])
def test_offset_moves_trip_point(slicer, offset_mv):
    print(f"slicer {slicer}: trip point on a 1 mV DAC with {offset_mv:+d} mV of offset")
    cal_codes = [64, 64, 127, 64, 64, 127]
    base = trip_code(afe.Afe(plain_params(step=1e-3)), slicer, cal_codes)
    offsets = [0.0] * 6
    offsets[slicer] = offset_mv * 1e-3
    moved = trip_code(afe.Afe(plain_params(step=1e-3, offsets_v=offsets)), slicer, cal_codes)
    print(f"trip code {base} without, {moved} with the offset")
    assert base == 64
    assert base - moved == offset_mv


@pytest.mark.parametrize("latency", [0, 1, 3, 6])
def test_latency_delays_codes_and_cal(latency):
    print(f"latency {latency}: mid code 0 -> 127 at cycle 10, cal 1 -> 0 at cycle 20")
    model = afe.Afe(plain_params(step=1e-3, latency_cycles=latency))
    reference = afe.Afe(plain_params(step=1e-3))
    words, msb, constant = [], [], []
    for cycle in range(40):
        code = 0 if cycle < 10 else 127
        word = model.step([64, code, 127, 64, code, 127], 1 if cycle < 20 else 0)
        words.append(word)
        msb.append(word >> 1 & 1)
        constant.append(word in (0x0000, 0xAAAA, 0x5555, 0xFFFF))

    # Codes 64 with cal 0 fill the pipeline at the start
    assert words[:latency] == [reference.step([64] * 6, 0) for _ in range(latency)]
    assert msb[latency:10 + latency] == [1] * 10
    assert msb[10 + latency:20 + latency] == [0] * 10
    assert all(constant[latency:20 + latency])
    assert not all(constant[20 + latency:])


def test_noise_is_seeded():
    print("noise: same seed, same words; another seed, other words")
    params = plain_params(step=1e-3, noise_v=2e-3)
    words = [[model.step([64] * 6, 1) for _ in range(50)] for model in
             (afe.Afe(params, seed=3), afe.Afe(params, seed=3), afe.Afe(params, seed=4))]
    assert words[0] == words[1]
    assert words[0] != words[2]
    assert len(set(words[0])) > 10


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_injected_errors(order):
    errors = (5, 100, 101, 300, 1001, 1023)
    print(f"{order}: errors at {errors}, then 20 corrupted symbols from word 200")
    model = afe.Afe(tt_params(order=order, latency_cycles=0), errors=errors, start_symbol=40)
    codes = model.ideal_codes()
    words = [model.step(codes, 0) for _ in range(200)]
    model.corrupt(20)
    words += [model.step(codes, 0) for _ in range(100)]
    wrong = np.flatnonzero(stream_of_words(words, order) != model.levels(0, 8 * len(words)))
    print(f"wrong symbols at {wrong.tolist()}")
    assert wrong.tolist() == list(errors) + list(range(1600, 1620))


def test_refuses_bad_errors_and_codes():
    print("negative or fractional error index, unknown pattern, bad codes and cal")
    with pytest.raises(ValueError):
        afe.Afe(tt_params(), errors=[-1])
    with pytest.raises(ValueError):
        afe.Afe(tt_params(), errors=[2.0])
    with pytest.raises(ValueError):
        afe.Afe(tt_params(), pattern="prbs9")
    model = afe.Afe(tt_params())
    for codes in ([64] * 5, [64] * 5 + [128], [64] * 5 + [-1], [64] * 5 + [6.5]):
        with pytest.raises(ValueError):
            model.step(codes, 0)
    with pytest.raises(ValueError):
        model.step([64] * 6, 2)


def test_falling_dac_decides_the_other_way():
    print("a DAC that falls with code: mid fires at code 127 on v = 0, not at code 0")
    rising = afe.Afe(plain_params(step=1e-3))
    falling = afe.Afe(plain_params(step=1e-3, dac_volts=[63.5e-3, -63.5e-3]))
    assert falling.threshold(1, 0) == pytest.approx(63.5e-3)
    for model, expected in ((rising, (1, 0)), (falling, (0, 1))):
        low = model.step([64, 0, 127] * 2, 1) >> 1 & 1
        high = model.step([64, 127, 127] * 2, 1) >> 1 & 1
        assert (low, high) == expected
    fires = [falling.step([64, code, 127] * 2, 1) >> 1 & 1 for code in range(128)]
    assert fires == [0] * 64 + [1] * 64


def test_dac_interpolates_and_extrapolates():
    print("DAC table 10, 20 and 40 mV at codes 10, 20, 40")
    model = afe.Afe(plain_params(dac_codes=[10, 20, 40], dac_volts=[0.010, 0.020, 0.040]))
    assert model.threshold(0, 15) == pytest.approx(0.015)
    assert model.threshold(0, 30) == pytest.approx(0.030)
    assert model.threshold(0, 0) == pytest.approx(0.0)
    assert model.threshold(0, 127) == pytest.approx(0.127)

    # End segments of 2 and 0.5 mV a code carry on as lines
    offsets = [0.0, 0.002, 0.0, 0.0, 0.0, 0.0]
    bent = afe.Afe(plain_params(dac_codes=[10, 20, 40], dac_volts=[0.0, 0.020, 0.030], offsets_v=offsets))
    assert bent.threshold(0, 0) == pytest.approx(-0.020)
    assert bent.threshold(0, 60) == pytest.approx(0.040)
    assert bent.threshold(1, 60) == pytest.approx(0.042)
    with pytest.raises(ValueError):
        bent.threshold(6, 0)
    with pytest.raises(ValueError):
        bent.threshold(0, 128)


def test_ideal_codes_known_answer():
    # v is the driver level: medians -400, -133, +133, +400 mV, boundaries at -266.7, 0, +266.7 mV
    print("ideal codes on the plain lane, 10 mV a code, offsets on e_hi and o_mid")
    model = afe.Afe(plain_params())
    assert model.ideal_codes() == [37, 63, 90, 37, 63, 90]
    offsets = [0.0, 0.0, 0.020, 0.0, -0.007, 0.0]
    assert afe.Afe(plain_params(offsets_v=offsets)).ideal_codes() == [37, 63, 88, 37, 64, 90]


def test_ideal_codes_of_the_typical_lane():
    model = afe.Afe(tt_params())
    codes = model.ideal_codes()
    print(f"ideal codes at tt: {codes}")
    values = model.slicer_input(model.levels(0, 127), periodic=True)
    medians = [np.median(values[model.levels(0, 127) == level]) for level in range(4)]
    assert codes[1] == codes[4] == 63
    assert codes[2] == codes[5] == round((medians[2] + medians[3]) / 2 / TT_STEP + 63.5)
    assert codes[0] == codes[3] == round((medians[0] + medians[1]) / 2 / TT_STEP + 63.5)


def test_offset_for_the_logic_bench_leaves_nominal_codes():
    print("a +30 mV offset on o_hi in the logic bench's copy leaves the nominal lane's ideal codes")
    nominal = tt_params()
    before = afe.Afe(nominal).ideal_codes()
    logic = dataclasses.replace(nominal, offsets_v=[0.0, 0.0, 0.0, 0.0, 0.0, 0.030])
    shifted = afe.Afe(logic).ideal_codes()
    after = afe.Afe(nominal).ideal_codes()
    print(f"nominal {before}, logic bench's copy {shifted}, nominal again {after}")
    assert nominal.offsets_v == [0.0] * 6
    assert after == before
    assert shifted[:5] == before[:5]

    # 30 mV is 4.39 codes, so the copy's o_hi sits 4 or 5 codes lower
    assert before[5] - shifted[5] in (4, 5)


def test_error_free_range_known_answer():
    # Error-free thresholds: lo in (-400, -133.3), mid in (-133.3, +133.3), hi in (+133.3, +400) mV
    print("error-free ranges on the plain lane, 10 mV a code")
    model = afe.Afe(plain_params())
    expected = [(24, 50), (51, 76), (77, 103)]
    for slicer in range(6):
        assert model.error_free_range(slicer, PLAIN_CODES) == expected[slicer % 3]

    # An offset moves the range, and a broken neighbour leaves no error-free code
    moved = afe.Afe(plain_params(offsets_v=[0.0] * 5 + [0.05]))
    assert moved.error_free_range(5, PLAIN_CODES) == (72, 98)
    assert moved.error_free_range(2, PLAIN_CODES) == (77, 103)
    with pytest.raises(ValueError):
        model.error_free_range(1, [37, 64, 60, 37, 64, 90])
    assert model.error_free_range(4, [37, 64, 60, 37, 64, 90]) == (51, 76)


def test_slicer_input_isi():
    print("slicer input of a lone +3a symbol between idle symbols is the pulse, mapped")
    model = afe.Afe(tt_params())
    levels = np.array([1, 2] * 6 + [3] + [1, 2] * 6)
    values = model.slicer_input(levels)
    volts = prbs.LEVEL_VOLTS[levels]
    n = 12
    x = sum(h * volts[n - k] for k, h in TT_CURSORS.items())
    assert values[n] == pytest.approx(1.01 * x - 0.05 * x ** 3, abs=1e-15)

    # Idle 0 V before the first symbol, and the pattern's own symbols when periodic
    first = 0.4 * 0.648 + 0.4 / 3 * (-0.012) + -0.4 / 3 * 0.004
    lone = model.slicer_input([3, 2, 1])
    assert lone[0] == pytest.approx(1.01 * first - 0.05 * first ** 3, abs=1e-15)
    pattern = model.levels(0, 127)
    assert model.slicer_input(pattern, periodic=True)[:3] == pytest.approx(
        model.slicer_input(np.concatenate([pattern, pattern, pattern]))[127:130], abs=1e-15)


def test_json_round_trip(tmp_path):
    print("parameters to JSON and back")
    params = tt_params(noise_v=0.001, offsets_v=[0.001, -0.002, 0.0, 0.0, 0.003, 0.0], order="odd_first")
    path = tmp_path / "afe_tt.json"
    params.to_json(path)
    assert afe.AfeParams.from_json(path) == params
    assert set(json.loads(path.read_text())["cursors"]) == {str(k) for k in range(-2, 9)}


def garbled(data, key, value):
    data = json.loads(json.dumps(data))
    if value is KeyError:
        del data[key]
    else:
        data[key] = value
    return data


GARBLED = [
    ("corner", KeyError), ("cursors", KeyError), ("latency_cycles", KeyError),
    ("latency_cycles", -1), ("latency_cycles", 2.0), ("latency_cycles", "4"), ("latency_cycles", True),
    ("noise_v", "0"), ("noise_v", -0.001), ("noise_v", None),
    ("dac_codes", [64]), ("dac_volts", [0.0]), ("dac_codes", [0, 16, 32, 48, 64, 63, 80, 96, 112, 127]),
    ("dac_codes", [0, 16, 32, 48, 63, 64, 80, 96, 112, 200]),
    ("dac_codes", [0.0, 127.0]), ("dac_volts", [0.0, "0.1"]),
    ("offsets_v", [0.0] * 5), ("offsets_v", [0.0] * 5 + [None]), ("order", "even"), ("corner", 3),
    ("level_map", {"gain": 1.0, "cubic": 0.0}), ("level_map", {"gain": 1.0, "cubic": 0.0, "offset": "0"}),
    ("cursors", {str(k): 0.1 for k in range(-2, 8)}), ("cursors", {"a": 0.1}), ("cursors", [0.648]),
    ("cursors", dict({str(k): v for k, v in TT_CURSORS.items()}, **{"1": 0.7})),
    ("extra", 1),
]


@pytest.mark.parametrize("key, value", GARBLED)
def test_garbled_json_fails(tmp_path, key, value):
    path = tmp_path / "good.json"
    tt_params().to_json(path)
    data = garbled(json.loads(path.read_text()), key, value)
    print(f"refusing {key} = {'(missing)' if value is KeyError else value}")
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        afe.AfeParams.from_json(path)


def test_non_finite_and_broken_files_fail(tmp_path):
    print("NaN and infinity in the file, a broken file and a missing one")
    path = tmp_path / "afe.json"
    tt_params().to_json(path)
    text = path.read_text()
    for spoiled in (text.replace('"noise_v": 0.0', '"noise_v": NaN'),
                    text.replace('"gain": 1.01', '"gain": Infinity'),
                    text.replace('"1": 0.055', '"1": Infinity').replace('"2": 0.02', '"2": -Infinity'),
                    text[:-20]):
        assert spoiled != text
        path.write_text(spoiled)
        with pytest.raises(ValueError):
            afe.AfeParams.from_json(path)
    with pytest.raises(ValueError):
        afe.AfeParams.from_json(tmp_path / "missing.json")
    with pytest.raises(ValueError):
        tt_params(offsets_v=[0.0] * 5 + [float("nan")])


@pytest.mark.parametrize("changes", [
    {"dac_codes": [64], "dac_volts": [0.0]}, {"dac_codes": [], "dac_volts": []}, {"latency_cycles": -2},
    {"cursors": TT_CURSORS | {2: float("nan")}}, {"cursors": TT_CURSORS | {1: float("inf"), 2: float("-inf")}},
    {"cursors": {k - 1: v for k, v in TT_CURSORS.items()}}, {"level_map": {"gain": 1.0, "cubic": -20.0, "offset": 0.0}},
])
def test_garbled_parameters_fail(changes):
    print(f"refusing {sorted(changes)}")
    with pytest.raises(ValueError):
        tt_params(**changes)


def test_step_cost():
    model = afe.Afe(tt_params(noise_v=0.002), pattern="prbs15", errors=range(0, 100000, 97))
    codes = model.ideal_codes()
    best = float("inf")
    for _ in range(3):
        begin = time.process_time()
        for _ in range(2000):
            model.step(codes, 0)
        best = min(best, (time.process_time() - begin) / 2000)
    print(f"Afe.step costs {best * 1e6:.1f} us a call (PRBS15, noise, injected errors)")
    assert best < 100e-6


# Sampling at the interpolator's instant

PEAK = 800e-12
HEIGHT = 0.6
RECORD_STEP = 10e-12
CODE_STEP = afe.PERIOD / afe.PHASES
PLAIN_MAP = {"gain": 1.0, "cubic": 0.0, "offset": 0.0}


def triangle(times, height=HEIGHT, fall=2):
    """A pulse of HEIGHT at PEAK that rises over one UI and falls over FALL UIs.

    With the default fall of two UIs its cursors sum to 1.5 HEIGHT wherever they are taken.
    """
    rise = np.clip(1 + (times - PEAK) / pulse.UI, 0.0, None)
    decay = np.clip(1 - (times - PEAK) / (fall * pulse.UI), 0.0, None)
    return height * np.where(times < PEAK, rise, decay)


def triangle_record(start=-2 * pulse.UI, stop=22.5 * pulse.UI, dc_gain=1.5 * HEIGHT, tail=None, **shape):
    """The triangle sampled every 10 ps, the bench's record span by default, with an optional tail added."""
    times = start + RECORD_STEP * np.arange(round((stop - start) / RECORD_STEP) + 1)
    volts = triangle(times, **shape) if tail is None else triangle(times, **shape) + tail(times)
    return {"start_s": start, "step_s": RECORD_STEP, "volts": [float(v) for v in volts], "dc_gain": dc_gain}


def linear_table(first=PEAK - 0.4 * pulse.UI):
    """Code c at first + c T/128: code 0 samples 200 ps before the peak."""
    return {"codes": list(afe.PHASE_TABLE_CODES), "instants_s": [first + c * CODE_STEP for c in afe.PHASE_TABLE_CODES]}


def phase_params(record=None, table=None, **changes):
    return tt_params(level_map=dict(PLAIN_MAP), pulse=record or triangle_record(), phase=table or linear_table(),
                     **changes)


def triangle_cursors(offset):
    """Cursors of the triangle with h0 taken OFFSET seconds after its peak, |OFFSET| < UI/2."""
    late = offset / pulse.UI
    if offset >= 0:
        return {-1: HEIGHT * late, 0: HEIGHT * (1 - late / 2), 1: HEIGHT * (1 - late) / 2}
    return {0: HEIGHT * (1 + late), 1: HEIGHT * (1 - late) / 2, 2: -HEIGHT * late / 2}


def test_sampling_instant_interpolates_and_wraps():
    bow = [0, 3, -2, 1, 4, 0, -1, 2, 0, 3, -2, 1, 4, 0, -1, 2]
    instants = [1e-9 + c * CODE_STEP + b * 1e-12 for c, b in zip(afe.PHASE_TABLE_CODES, bow)]
    params = phase_params(table={"codes": list(afe.PHASE_TABLE_CODES), "instants_s": instants})
    print("instants at table codes, between them and across the wrap from 120 to 128")
    assert afe.sampling_instant(params, 0) == instants[0]
    assert afe.sampling_instant(params, 40) == instants[5]
    assert afe.sampling_instant(params, 12) == pytest.approx(1e-9 + 12 * CODE_STEP + 0.5e-12, abs=1e-16)
    assert afe.sampling_instant(params, 18) == pytest.approx(1e-9 + 18 * CODE_STEP - 1.25e-12, abs=1e-16)

    # Code 128 is code 0 a period later, 1 ns, so code 124 lies midway to it
    assert afe.sampling_instant(params, 124) == pytest.approx(1e-9 + 124 * CODE_STEP + 1e-12, abs=1e-16)
    assert afe.sampling_instant(params, 126) == pytest.approx(1e-9 + 126 * CODE_STEP + 0.5e-12, abs=1e-16)
    assert afe.sampling_instant(params, 127) > afe.sampling_instant(params, 126) > instants[-1]


@pytest.mark.parametrize("code, symbol", [(0, 0), (32, 0), (57, 0), (58, 1), (64, 1), (96, 1), (121, 1), (122, 2),
                                          (124, 2), (127, 2)])
def test_cursors_at_known_codes(code, symbol):
    params = phase_params()
    instant = PEAK - 0.4 * pulse.UI + code * CODE_STEP
    offset = instant - symbol * pulse.UI - PEAK
    cursors = afe.cursors_at(params, code)
    expected = triangle_cursors(offset)
    print(f"code {code}: instant {instant * 1e12:.2f} ps, symbol {symbol}, h0 {offset * 1e12:+.2f} ps off the peak")
    assert afe.sampling_instant(params, code) == pytest.approx(instant, abs=1e-16)
    assert afe.sampled_symbol(params, instant) == symbol
    assert min(cursors) == -2
    assert max(cursors) == math.floor((22.5 * pulse.UI - PEAK - offset) / pulse.UI + 1e-6)
    for k, value in cursors.items():
        assert value == pytest.approx(expected.get(k, 0.0), abs=1e-12), f"h{k}"
    assert math.fsum(cursors.values()) == pytest.approx(1.5 * HEIGHT, abs=1e-12)


def test_cursors_at_the_peak_match_the_peak_rule():
    params = phase_params(table=linear_table(PEAK - 48 * CODE_STEP))
    record = params.pulse
    times = record["start_s"] + record["step_s"] * np.arange(len(record["volts"]))
    peak, measured = pulse.pulse_cursors(times, record["volts"], after=20)
    print(f"code 48 samples the peak at {peak * 1e12:.1f} ps")
    assert afe.pulse_peak(params) == pytest.approx(PEAK, abs=1e-16)
    assert afe.cursors_at(params, 48) == pytest.approx(pulse.extend_tail(measured, 1.5 * HEIGHT), abs=1e-12)
    assert afe.cursors_at(params, 48)[0] == pytest.approx(HEIGHT, abs=1e-12)


def test_tail_extends_to_the_midband_gain():
    print("a mid-band gain 0.05 above the record's cursors gets pulse.extend_tail's tail")
    params = phase_params(record=triangle_record(dc_gain=1.5 * HEIGHT + 0.05))
    cursors = afe.cursors_at(params, 32)

    # h0 sits 850 ps after the launch, so h20 is the last cursor inside the record's 11.25 ns
    measured = {k: v for k, v in cursors.items() if k <= 20}
    assert measured == pytest.approx({k: triangle_cursors(50e-12).get(k, 0.0) for k in range(-2, 21)}, abs=1e-12)
    assert cursors == pulse.extend_tail(measured, 1.5 * HEIGHT + 0.05, at_peak=False)

    # The last measured cursor is 0, so the tail decays by 0.95 from 0.05 * 0.05
    assert cursors[21] == pytest.approx(0.05 * 0.05, rel=1e-9)
    assert cursors[22] == pytest.approx(0.05 * 0.05 * 0.95, rel=1e-9)

    # The tail stops below 10 uV, which leaves about 0.2 mV of the 50 mV undelivered
    assert 0 < 1.5 * HEIGHT + 0.05 - math.fsum(cursors.values()) < 5e-4


@pytest.mark.parametrize("order, other", [("even_first", "odd_first"), ("odd_first", "even_first")])
def test_odd_symbol_flips_the_order(order, other):
    print(f"{order}: order at the codes where the sampled symbol steps from 0 to 1 and from 1 to 2")
    params = phase_params(order=order)
    expected = {0: order, 57: order, 58: other, 64: other, 121: other, 122: order, 127: order}
    assert {code: afe.order_at(params, code) for code in expected} == expected

    # Code 64 is code 0 one UI later: the same cursors with the pair order swapped
    assert afe.cursors_at(params, 64) == pytest.approx(afe.cursors_at(params, 0), abs=1e-12)
    codes = [40, 64, 90] * 2
    late = afe.Afe(params, phase=64)
    swapped = afe.Afe(dataclasses.replace(params, order=other), phase=0)
    same = afe.Afe(params, phase=0)
    words = [[model.step(codes, 0, phase) for _ in range(60)] for model, phase in ((late, 64), (swapped, 0), (same, 0))]
    assert late.order_in_force == other and swapped.order_in_force == other
    assert words[0] == words[1]
    assert words[0] != words[2]


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_injected_errors_at_a_phase(order):
    # A pulse of 1.2 that falls over one UI: h-1 0.12 and h0 1.08 at codes 32 and 96, 50 ps after the peak
    print(f"{order}: errors and a corrupted run at codes 32 and 96, mirrored through h0 = 1.08, not h0 = 0.648")
    errors = (5, 100, 101, 300, 1001, 1023)
    params = phase_params(record=triangle_record(height=1.2, fall=1, dc_gain=1.2), order=order, latency_cycles=0)
    for phase, expected in ((32, order), (96, "odd_first" if order == "even_first" else "even_first")):
        assert afe.cursors_at(params, phase)[0] == pytest.approx(1.08, abs=1e-12)
        model = afe.Afe(params, errors=errors, start_symbol=40, phase=phase)
        codes = model.ideal_codes()
        words = [model.step(codes, 0, phase) for _ in range(200)]
        model.corrupt(20)
        words += [model.step(codes, 0, phase) for _ in range(100)]
        wrong = np.flatnonzero(stream_of_words(words, expected) != model.levels(0, 8 * len(words)))
        assert model.order_in_force == expected
        assert wrong.tolist() == list(errors) + list(range(1600, 1620))

        # Each wrong symbol reads as its mirror level
        received = stream_of_words(words, expected)[wrong]
        assert np.array_equal(received, 3 - model.levels(0, 8 * len(words))[wrong])


@pytest.mark.parametrize("latency", [0, 3])
def test_phase_change_waits_for_the_latency(latency):
    print(f"latency {latency}: phase 32 -> 100 driven at cycle 10")
    params = phase_params(latency_cycles=latency)
    model = afe.Afe(params, start_symbol=5, phase=32)
    reference = afe.Afe(dataclasses.replace(params, latency_cycles=0), start_symbol=5, phase=32)
    codes = [40, 64, 90] * 2
    words, expected, in_force = [], [], []
    for cycle in range(40):
        words.append(model.step(codes, 0, 32 if cycle < 10 else 100))
        expected.append(reference.step(codes, 0, 32 if cycle < 10 + latency else 100))
        in_force.append((model.phase_in_force, model.order_in_force, model.cursors_in_force[0]))

    # The pipeline starts full of the constructor's phase with the reset codes
    assert words[latency:] == expected[latency:]
    switch = 10 + latency
    before = (32, "even_first", pytest.approx(triangle_cursors(50e-12)[0], abs=1e-12))
    after = (100, "odd_first", pytest.approx(triangle_cursors(81.25e-12)[0], abs=1e-12))
    assert in_force[:switch] == [before] * switch
    assert in_force[switch:] == [after] * (40 - switch)
    assert model.instant_in_force == pytest.approx(PEAK - 0.4 * pulse.UI + 100 * CODE_STEP, abs=1e-16)
    assert words[switch:] != [afe.Afe(params, start_symbol=5, phase=32).step(codes, 0, 32) for _ in range(40)][switch:]


def test_stream_follows_the_phase():
    print("StreamAfe sent the pattern against Afe, phase 20 -> 70 -> 110")
    params = phase_params(record=triangle_record(dc_gain=1.5 * HEIGHT + 0.05), latency_cycles=2)
    start = prbs.PRBS7_PERIOD - 8
    model, steady = (afe.Afe(params, start_symbol=start, phase=20) for _ in range(2))
    loop = afe.StreamAfe(params, phase=20)
    levels = model.levels(8, 8 * 200)
    codes = [40, 64, 90] * 2
    ours, theirs, unchanged = [], [], []
    for cycle in range(200):
        phase = 20 if cycle < 80 else 70 if cycle < 140 else 110
        theirs.append(model.step(codes, 0, phase))
        unchanged.append(steady.step(codes, 0, 20))
        loop.send(levels[8 * cycle:8 * cycle + 8])
        ours.append(loop.step(codes, 0, phase))

    # The cursors reach 129 symbols back, so the first 17 words still see the idle lane
    assert loop.phase_in_force == 110 and loop.order_in_force == "odd_first"
    assert ours[40:] == theirs[40:]
    assert theirs[40:82] == unchanged[40:82]
    assert sum(a != b for a, b in zip(theirs[82:], unchanged[82:])) > 50


def test_phase_refused_without_a_table():
    print("a phase on a model without a phase table, and codes out of range")
    for model in (afe.Afe(tt_params()), afe.StreamAfe(tt_params())):
        if isinstance(model, afe.StreamAfe):
            model.send([0] * 8)
        with pytest.raises(ValueError):
            model.step([64] * 6, 0, 0)
    with pytest.raises(ValueError):
        afe.Afe(tt_params(), phase=0)
    with pytest.raises(ValueError):
        afe.sampling_instant(tt_params(), 0)
    with pytest.raises(ValueError):
        afe.cursors_at_instant(tt_params(), 1e-9)

    model = afe.Afe(phase_params(latency_cycles=0))
    for phase in (128, -1, True, 5.0, np.float64(5.0), "5"):
        with pytest.raises(ValueError):
            model.step([64] * 6, 0, phase)
    model.step([64] * 6, 0, np.int64(5))
    assert model.phase_in_force == 5


def test_window_outside_the_record_refused():
    print("a record from -300 ps holds h-2 only while h0 sits 700 ps or more after the launch")
    record = triangle_record(start=-300e-12)
    params = tt_params(pulse=record)
    assert afe.cursors_at_instant(params, PEAK - 90e-12)[0] == pytest.approx(HEIGHT * 0.82, abs=1e-12)
    assert afe.cursors_at_instant(params, PEAK - 90e-12 + 2 * pulse.UI)[0] == pytest.approx(HEIGHT * 0.82, abs=1e-12)
    with pytest.raises(ValueError):
        afe.cursors_at_instant(params, PEAK - 110e-12)
    with pytest.raises(ValueError):
        afe.cursors_at_instant(params, PEAK - 110e-12 + 3 * pulse.UI)
    with pytest.raises(ValueError):
        afe.cursors_at_instant(params, float("nan"))

    # A table that reaches 200 ps before the peak is refused with this record, and so is a record ending early
    with pytest.raises(ValueError, match="phase code 0"):
        tt_params(pulse=record, phase=linear_table())
    with pytest.raises(ValueError):
        tt_params(pulse=triangle_record(stop=PEAK + 8.3 * pulse.UI), phase=linear_table())
    assert tt_params(pulse=triangle_record(stop=PEAK + 8.5 * pulse.UI), phase=linear_table()).phase is not None


def test_phase_none_keeps_todays_words():
    print("phase None: the words of the model before the interpolator, and of a model with a table")

    # Digests of the words that the model gave before it took a phase
    for order, digests in (("even_first", ("ac45c03342567b6e", "a7b19443ed339de7", "17cea3b8a82ff501")),
                           ("odd_first", ("e71c46f5e905426e", "6f0a4deeee394387", "c3412dd6f6bf0558"))):
        for params in (tt_params(order=order), tt_params(order=order, pulse=triangle_record(), phase=linear_table())):
            found = (digest(pinned_words(params, "prbs7")), digest(pinned_words(params, "prbs15")),
                     digest(pinned_stream_words(params)))
            print(f"{order}, {'with' if params.phase else 'without'} a table: {found}")
            assert found == digests

    noisy = [[model.step([40, 64, 90] * 2, 0, None) for _ in range(300)] for model in
             (afe.Afe(tt_params(noise_v=0.01), seed=3),
              afe.Afe(tt_params(noise_v=0.01, pulse=triangle_record(), phase=linear_table()), seed=3))]
    assert noisy[0] == noisy[1]


def digest(words):
    return hashlib.sha256(np.array(words, dtype=np.uint16).tobytes()).hexdigest()[:16]


def pinned_words(params, pattern):
    """300 words with errors, a corrupted run, codes moving every 50 words and a burst of cal."""
    model = afe.Afe(params, pattern=pattern, errors=(3, 50, 51, 700), start_symbol=17)
    codes = afe.Afe(tt_params(order=params.order), pattern=pattern).ideal_codes()
    words = []
    for cycle in range(300):
        if cycle == 120:
            model.corrupt(13)
        shifted = [c + (cycle // 50) % 3 - 1 for c in codes]
        words.append(model.step(shifted, 1 if 200 <= cycle < 210 else 0))
    return words


def pinned_stream_words(params):
    model = afe.StreamAfe(params)
    rng = np.random.default_rng(7)
    codes = afe.Afe(tt_params()).ideal_codes()
    words = []
    for cycle in range(300):
        model.send(rng.integers(0, 4, 8))
        if cycle == 100:
            model.corrupt(5, offset=3)
        words.append(model.step(codes, 0))
    return words


def test_phase_json_round_trip(tmp_path):
    print("pulse and phase through JSON and the case writer; a committed case written unchanged")
    params = phase_params(order="odd_first")
    path = tmp_path / "afe_tt.json"
    params.to_json(path)
    assert afe.AfeParams.from_json(path) == params
    afe.main(["--case", str(path), "--out", str(tmp_path / "case.json")])
    case = afe.AfeParams.from_json(tmp_path / "case.json")
    assert case.pulse == params.pulse and case.phase == params.phase
    assert afe.cursors_at(case, 100) == afe.cursors_at(params, 100)

    committed = Path(__file__).parent / "cases" / "afe_tt.json"
    afe.main(["--case", str(committed), "--out", str(tmp_path / "committed.json")])
    assert (tmp_path / "committed.json").read_text() == committed.read_text()
    print("the committed cases carry the model bench's pulse and table")
    for corner in ("tt", "ss", "ff"):
        case = afe.AfeParams.from_json(Path(__file__).parent / "cases" / f"afe_{corner}.json")
        assert case.phase["codes"] == list(afe.PHASE_TABLE_CODES) and case.pulse["step_s"] == pytest.approx(10e-12)


def spoiled(field, key, value):
    return garbled(phase_params().pulse if field == "pulse" else phase_params().phase, key, value)


RISING = [0.001 * n for n in range(100)]
GARBLED_PHASE = [
    ("pulse", "start_s", KeyError), ("pulse", "dc_gain", KeyError), ("pulse", "extra", 1),
    ("pulse", "start_s", "0"), ("pulse", "step_s", 0.0), ("pulse", "step_s", -1e-11), ("pulse", "step_s", 1e-9),
    ("pulse", "volts", [0.1, float("nan")] * 600), ("pulse", "volts", [0.0, 0.5]), ("pulse", "volts", RISING),
    ("pulse", "volts", "0.5"), ("pulse", "dc_gain", 0.0), ("pulse", "dc_gain", float("inf")),
    ("phase", "codes", KeyError), ("phase", "instants_s", KeyError), ("phase", "extra", []),
    ("phase", "codes", list(range(0, 120, 8))), ("phase", "codes", list(range(8, 136, 8))),
    ("phase", "codes", [float(c) for c in range(0, 128, 8)]), ("phase", "codes", list(range(0, 128, 8))[::-1]),
    ("phase", "codes", list(range(0, 64, 4))),
    ("phase", "instants_s", [1e-9 + 62.5e-12 * n for n in range(15)]),
    ("phase", "instants_s", [1e-9 + 62.5e-12 * n for n in range(15)] + [float("nan")]),
    ("phase", "instants_s", [2e-9 - 62.5e-12 * n for n in range(16)]),
    ("phase", "instants_s", [1e-9 + 62.5e-12 * n for n in range(15)] + [1e-9 + 62.5e-12 * 14]),
    ("phase", "instants_s", [1e-9 + 66.7e-12 * n for n in range(16)]),
    ("phase", "instants_s", "1e-9"),
]


@pytest.mark.parametrize("field, key, value", GARBLED_PHASE)
def test_garbled_pulse_and_phase_fail(tmp_path, field, key, value):
    path = tmp_path / "good.json"
    phase_params().to_json(path)
    data = json.loads(path.read_text())
    data[field] = spoiled(field, key, value)
    print(f"refusing {field} {key} = {'(missing)' if value is KeyError else str(value)[:40]}")
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=field):
        afe.AfeParams.from_json(path)


def test_phase_without_pulse_fails():
    print("a phase table without a pulse, and fields that are not objects")
    with pytest.raises(ValueError, match="pulse"):
        tt_params(phase=linear_table())
    for value in ([1.0], "pulse", 3):
        with pytest.raises(ValueError, match="pulse"):
            tt_params(pulse=value)
        with pytest.raises(ValueError, match="phase"):
            tt_params(pulse=triangle_record(), phase=value)


def test_phase_build_cost():
    # A slow tail past the record keeps about 200 cursors, as at the lane's corners
    record = triangle_record(dc_gain=1.5 * HEIGHT + 0.12,
                             tail=lambda t: np.where(t > PEAK, 0.004 * np.exp(-(t - PEAK) / (15 * pulse.UI)), 0.0))
    model = afe.Afe(phase_params(record=record, latency_cycles=0, noise_v=0.002), pattern="prbs15", phase=0,
                    errors=range(0, 100000, 97))
    codes = model.ideal_codes()
    costs = []
    for phase in (10, 50, 90):
        begin = time.process_time()
        model.step(codes, 0, phase)
        costs.append(time.process_time() - begin)
    print(f"{len(model.cursors_in_force)} cursors; a new code costs {min(costs) * 1e3:.1f} to "
          f"{max(costs) * 1e3:.1f} ms on PRBS15")
    assert len(model.cursors_in_force) > 150
    assert min(costs) < 50e-3

    # A code met before is taken from the cache
    best = float("inf")
    for _ in range(3):
        begin = time.process_time()
        for cycle in range(2000):
            model.step(codes, 0, (10, 50, 90)[cycle // 100 % 3])
        best = min(best, (time.process_time() - begin) / 2000)
    print(f"Afe.step with a phase costs {best * 1e6:.1f} us a call")
    assert best < 100e-6


def test_peak_code_known_answer():
    print("code 0 samples 200 ps before the peak at 7.8125 ps a code, so code 26 (3.1 ps late) is nearest it")
    assert afe.peak_code(phase_params()) == 26
    print("a table starting 100 ps before the peak moves it to code 13 (1.6 ps late)")
    assert afe.peak_code(phase_params(table=linear_table(PEAK - 100e-12))) == 13
    print("a table starting 300 ps after the peak is reached by the other half, code 26 of it too")
    assert afe.peak_code(phase_params(table=linear_table(PEAK + 0.6 * pulse.UI))) == 26


def test_nearest_code_counts_instants_modulo_a_ui():
    assert afe.nearest_code([0.0, 100e-12, 510e-12], 20e-12) == (2, pytest.approx(-10e-12))
    assert afe.nearest_code([0.0, 100e-12, 510e-12], 0.6e-9) == (1, pytest.approx(0.0, abs=1e-18))
    with pytest.raises(ValueError):
        afe.nearest_code([], 0.0)
