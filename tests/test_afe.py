"""Lane model tests"""

import dataclasses
import json
import time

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
        begin = time.perf_counter()
        for _ in range(2000):
            model.step(codes, 0)
        best = min(best, (time.perf_counter() - begin) / 2000)
    print(f"Afe.step costs {best * 1e6:.1f} us a call (PRBS15, noise, injected errors)")
    assert best < 100e-6
