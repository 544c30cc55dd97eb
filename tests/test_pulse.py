"""Pulse response and level map tests"""


import numpy as np
import pytest

from model import afe, prbs, pulse

UI = 500e-12
A = prbs.LEVEL_VOLTS[2]

# Typed-in lane at tt: h0 0.648, DC 0.720
TT_CURSORS = {-2: 0.004, -1: -0.012, 0: 0.648, 1: 0.055, 2: 0.02, 3: 0.009, 4: -0.006, 5: 0.004, 6: -0.003,
              7: 0.001, 8: 0.0}


def main_cursor_only(h0):
    return {k: (h0 if k == 0 else 0.0) for k in pulse.CURSOR_KEYS}


def test_cubic_compression_at_rlm_0_9():
    # Inputs +-u and +-3u through f(x) = g1 x + g3 x^3, with c = g3 u^2:
    #   middle eye  f(u) - f(-u) = 2 g1 u + 2 c u
    #   outer eye   f(3u) - f(u) = 2 g1 u + 26 c u
    #   span        f(3u) - f(-3u) = 6 g1 u + 54 c u
    # RLM = 3 (2 g1 u + 26 c u) / (6 g1 u + 54 c u) = (g1 + 13 c) / (g1 + 9 c) = 0.9 gives c = -g1 / 49.
    # With g1 = 1 and u = 0.1 V, g3 = -1 / (49 u^2) = -2.0408 /V^2, and against the 200 mV of a linear map:
    #   middle eye  200 * 48 / 49 = 195.92 mV (1/49 lost)
    #   outer eye   200 * 36 / 49 = 146.94 mV (13/49 = 53.06 mV lost), 0.75 of the middle eye
    u = 0.1
    level_map = {"gain": 1.0, "cubic": -1.0 / (49 * u ** 2), "offset": 0.0}
    dc = u / A
    levels = pulse.mapped_levels(level_map, dc)
    print(f"mapped levels (mV) {np.round(levels * 1e3, 2)}, RLM {pulse.level_mismatch_ratio(levels):.4f}")
    assert levels == pytest.approx([-0.3 * 120 / 147, -0.1 * 48 / 49, 0.1 * 48 / 49, 0.3 * 120 / 147])
    assert pulse.level_mismatch_ratio(levels) == pytest.approx(0.9, abs=1e-12)

    # The same eyes from the model's slicer input, no ISI
    params = afe.AfeParams("nokit", main_cursor_only(dc), level_map, [0, 127], [-0.635, 0.635], [0.0] * 6, 0.0, 0,
                           "even_first")
    model = afe.Afe(params)
    stream = prbs.pam4_prbs7_symbols(127)
    values = model.slicer_input(stream)
    lowest = [values[stream == level].min() for level in range(4)]
    highest = [values[stream == level].max() for level in range(4)]
    eyes = [lowest[k + 1] - highest[k] for k in range(3)]
    print(f"eyes (mV) {np.round(np.array(eyes) * 1e3, 2)}, outer over middle {eyes[2] / eyes[1]:.4f}")
    assert eyes[1] == pytest.approx(0.2 * 48 / 49, abs=1e-12)
    assert eyes[0] == eyes[2] == pytest.approx(0.2 * 36 / 49, abs=1e-12)
    assert 0.2 - eyes[2] == pytest.approx(0.2 * 13 / 49, abs=1e-12)
    assert eyes[2] / eyes[1] == pytest.approx(0.75, abs=1e-12)


def test_level_mismatch_ratio_known_levels():
    print("RLM of a linear map, of the typical lane's levels and of an uneven set")
    assert pulse.level_mismatch_ratio([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0)
    assert pulse.level_mismatch_ratio([-0.290, -0.097, 0.097, 0.290]) == pytest.approx(3 * 0.193 / 0.580)
    assert pulse.level_mismatch_ratio([-0.3, -0.15, 0.1, 0.3]) == pytest.approx(3 * 0.15 / 0.6)
    assert pulse.level_mismatch_ratio([-0.3, -0.1, 0.15, 0.3]) == pytest.approx(3 * 0.15 / 0.6)


@pytest.mark.parametrize("levels", [[-0.3, -0.1, 0.1], [-0.3, 0.1, -0.1, 0.3], [-0.3, -0.1, 0.1, np.nan]])
def test_level_mismatch_ratio_refuses_garbled_levels(levels):
    print(f"RLM refuses {levels}")
    with pytest.raises(ValueError):
        pulse.level_mismatch_ratio(levels)


def triangle_record(peak_at=900e-12, height=0.7, width=2 * UI, step=1e-12):
    time = np.arange(-2 * UI, 16 * UI, step)
    return time, height * np.clip(1 - np.abs(time - peak_at) / width, 0, None)


def test_cursors_from_a_known_pulse():
    print("cursors of a triangle pulse, 0.7 high and 2 UI wide at half height")
    time, record = triangle_record()
    peak, cursors = pulse.pulse_cursors(time, record)
    assert peak == pytest.approx(900e-12, abs=1.5e-12)
    assert sorted(cursors) == list(range(-2, 9))
    assert cursors[0] == pytest.approx(0.7, rel=1e-6)
    assert cursors[1] == pytest.approx(0.35, rel=1e-2)
    assert cursors[-1] == pytest.approx(0.35, rel=1e-2)
    assert cursors[2] == pytest.approx(0.0, abs=1e-3)
    assert sum(cursors.values()) == pytest.approx(1.4, rel=1e-2)
    assert pulse.check_cursors(cursors) == cursors


def test_pulse_cursors_refuse_an_edge_peak_or_a_short_record():
    print("a peak at the record's edge, and cursors past its end, fail")
    time = np.linspace(0, 5 * UI, 500)
    with pytest.raises(ValueError):
        pulse.pulse_cursors(time, time.copy())
    time, record = triangle_record(peak_at=300e-12)
    short = time < 3 * UI
    with pytest.raises(ValueError):
        pulse.pulse_cursors(time[short], record[short], after=8)
    assert pulse.pulse_cursors(time[short], record[short], after=2)[1][0] == pytest.approx(0.7, rel=1e-6)


def test_garbled_pulse_records():
    time, record = triangle_record()

    print("NaN sample, wrong length, reversed time")
    spoiled = record.copy()
    spoiled[100] = np.nan
    with pytest.raises(ValueError):
        pulse.pulse_cursors(time, spoiled)
    with pytest.raises(ValueError):
        pulse.pulse_cursors(time[:-1], record)
    with pytest.raises(ValueError):
        pulse.pulse_cursors(time[::-1], record)


def test_cursor_rule_and_garbled_sets():
    print("cursor sets: the typical one passes, garbled ones fail")
    assert pulse.check_cursors(TT_CURSORS) == TT_CURSORS

    # With DC the sum of the same cursors, sum |h_k| >= |DC - h0| fails only when DC is undefined
    with pytest.raises(ValueError):
        pulse.check_cursors(TT_CURSORS | {1: float("inf"), 2: float("-inf")})
    with pytest.raises(ValueError):
        pulse.check_cursors(TT_CURSORS | {3: float("nan")})

    # Cursors shifted by one UI put the peak on h-1
    shifted = {k: TT_CURSORS.get(k + 1, 0.0) for k in pulse.CURSOR_KEYS}
    with pytest.raises(ValueError):
        pulse.check_cursors(shifted)
    with pytest.raises(ValueError):
        pulse.check_cursors({k: -v for k, v in TT_CURSORS.items()})
    with pytest.raises(ValueError):
        pulse.check_cursors({k: v for k, v in TT_CURSORS.items() if k != 8})
    with pytest.raises(ValueError):
        pulse.check_cursors(TT_CURSORS | {10: 0.0})
    assert set(pulse.check_cursors(TT_CURSORS | {9: 0.001, 10: 0.0005})) == set(range(-2, 11))
    with pytest.raises(ValueError):
        pulse.check_cursors(TT_CURSORS | {4: "0.01"})


def test_level_map_refuses_garbled_maps():
    print("level maps with a missing key, a NaN, or levels out of order")
    with pytest.raises(ValueError):
        pulse.check_level_map({"gain": 1.0, "cubic": 0.0})
    with pytest.raises(ValueError):
        pulse.check_level_map({"gain": 1.0, "cubic": float("nan"), "offset": 0.0})
    with pytest.raises(ValueError):
        pulse.check_level_map({"gain": 1.0, "cubic": -20.0, "offset": 0.0}, dc=0.72)
    assert pulse.check_level_map({"gain": 1.0, "cubic": -0.05, "offset": 0.0}, dc=0.72)["cubic"] == -0.05


def test_linear_response_of_a_known_sequence():
    print("linear slicer input of a pulse and a step, with post-cursors past h8")
    cursors = {k: 0.0 for k in range(-2, 13)}
    cursors.update({-1: 0.05, 0: 0.6, 1: 0.1, 12: 0.02})
    side = np.zeros(30)
    side[5] = 0.4
    x = pulse.linear_response(cursors, side, np.arange(30))
    assert x[5] == pytest.approx(0.24)
    assert x[4] == pytest.approx(0.02)
    assert x[6] == pytest.approx(0.04)
    assert x[17] == pytest.approx(0.008)
    assert x[16] == pytest.approx(0.0)
    step = np.full(30, -0.4)
    x = pulse.linear_response(cursors, step, np.array([20, 29]))
    assert x[0] == pytest.approx(-0.4 * 0.77)
    assert x[1] == pytest.approx(-0.4 * 0.72)
    with pytest.raises(ValueError):
        pulse.linear_response(cursors, side, np.array([1.5]))
    with pytest.raises(ValueError):
        pulse.linear_response(cursors, np.array([np.nan]), np.array([0]))


def test_fit_level_map_samples_recovers_a_cubic():
    print("a cubic through stair samples is recovered, and a stair short of the outer levels fails")
    x = np.concatenate([np.linspace(-0.29, -0.27, 4), np.linspace(-0.1, -0.09, 4),
                        np.linspace(0.09, 0.1, 4), np.linspace(0.27, 0.29, 4)])
    v = 0.98 * x - 0.4 * x ** 3
    fit = pulse.fit_level_map_samples(x, v, 0.72)
    assert fit["gain"] == pytest.approx(0.98, rel=1e-9)
    assert fit["cubic"] == pytest.approx(-0.4, rel=1e-9)
    assert fit["offset"] == 0.0
    with pytest.raises(ValueError):
        pulse.fit_level_map_samples(x[4:12], v[4:12], 0.72)
    with pytest.raises(ValueError):
        pulse.fit_level_map_samples(x, v[:-1], 0.72)
    with pytest.raises(ValueError):
        pulse.fit_level_map_samples(x, np.where(x > 0.2, np.nan, v), 0.72)


def geometric_pulse(ratio=0.9, first=0.02, last=20):
    """h0 = 0.7 and h_k = FIRST * RATIO^k after it, measured to h_LAST, and the DC level of the whole decay."""
    cursors = {k: 0.0 for k in range(-2, last + 1)}
    cursors[0] = 0.7
    for k in range(1, last + 1):
        cursors[k] = first * ratio ** k
    return cursors, 0.7 + first * ratio / (1 - ratio)


def test_extend_tail_recovers_a_geometric_pulse():
    print("a pulse decaying by 0.9 a UI, measured to h20, gets its own tail back from its DC level")
    cursors, dc = geometric_pulse()
    shortfall = dc - sum(cursors.values())
    assert shortfall == pytest.approx(0.2 * 0.9 ** 21)
    start, ratio, sign = pulse.tail_shape(cursors[20], shortfall)
    assert (start, sign) == (pytest.approx(0.02 * 0.9 ** 20), 1.0)
    assert ratio == pytest.approx(0.9, rel=1e-12)

    extended = pulse.extend_tail(cursors, dc)
    assert all(extended[k] == cursors[k] for k in cursors)
    assert extended[21] == pytest.approx(0.02 * 0.9 ** 21, rel=1e-12)
    assert extended[50] == pytest.approx(0.02 * 0.9 ** 50, rel=1e-12)
    last = max(extended)
    assert 0.02 * 0.9 ** last >= pulse.TAIL_FLOOR > 0.02 * 0.9 ** (last + 1)
    tail = sum(v for k, v in extended.items() if k > 20)
    assert tail == pytest.approx(shortfall - 0.2 * 0.9 ** (last + 1), rel=1e-9)
    assert sum(extended.values()) == pytest.approx(dc, abs=pulse.TAIL_FLOOR * 10)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tail_sum_is_dc_less_the_measured_cursors(sign):
    print(f"a tail of sign {sign:+.0f} after an h20 of the same sign sums to DC less the partial sum")
    cursors = dict(TT_CURSORS) | {k: sign * 0.001 for k in range(9, 21)}
    partial = sum(cursors.values())
    for shortfall in (0.004, 0.03):
        extended = pulse.extend_tail(cursors, partial + sign * shortfall)
        tail = [v for k, v in extended.items() if k > 20]
        _, ratio, _ = pulse.tail_shape(cursors[20], sign * shortfall)
        assert ratio == pytest.approx(shortfall / (0.001 + shortfall))
        assert all(v * sign > 0 for v in tail)
        assert abs(tail[0]) == pytest.approx(0.001 * ratio)
        assert sum(tail) == pytest.approx(sign * shortfall, abs=pulse.TAIL_FLOOR / (1 - ratio))
        assert len(tail) <= pulse.TAIL_LONGEST


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tail_against_the_last_cursor_takes_the_fixed_decay(sign):
    print(f"an h20 against the tail's sign ({sign:+.0f}), or too small to carry it, gives the fixed decay")
    cursors = dict(TT_CURSORS) | {k: -sign * 0.0002 for k in range(9, 21)}
    partial = sum(cursors.values())
    extended = pulse.extend_tail(cursors, partial + sign * 0.03)
    tail = [v for k, v in extended.items() if k > 20]
    assert tail[0] == pytest.approx(sign * 0.03 * (1 - pulse.TAIL_FALLBACK_RATIO))
    assert tail[1] / tail[0] == pytest.approx(pulse.TAIL_FALLBACK_RATIO)
    assert sum(tail) == pytest.approx(sign * 0.03, abs=pulse.TAIL_FLOOR / (1 - pulse.TAIL_FALLBACK_RATIO))

    # From an h20 of 2e-4, a sum of 0.03 needs a ratio of 0.9934 and leaves a quarter of itself past 200 cursors,
    # while a sum of 0.004 is carried at 0.952
    small = dict(TT_CURSORS) | {k: sign * 2e-4 for k in range(9, 21)}
    assert pulse.tail_shape(small[20], sign * 0.03)[1] == pulse.TAIL_FALLBACK_RATIO
    assert pulse.tail_shape(small[20], sign * 0.004)[1] == pytest.approx(0.004 / 0.0042)


def test_tail_without_shortfall_is_empty():
    print("a DC level equal to the measured sum adds no cursor, and one just above it adds under the floor")
    cursors, _ = geometric_pulse()
    partial = sum(cursors.values())
    assert pulse.extend_tail(cursors, partial) == cursors
    assert pulse.extend_tail(cursors, partial + 1e-7) == cursors


@pytest.mark.parametrize("dc", [float("nan"), float("inf"), -float("inf"), "0.88", None, True, 0.0, -0.5])
def test_extend_tail_refuses_a_garbled_dc_level(dc):
    print(f"DC level {dc!r} fails")
    cursors, _ = geometric_pulse()
    with pytest.raises(ValueError):
        pulse.extend_tail(cursors, dc)


def test_extend_tail_refuses_a_dc_level_that_outgrows_h0():
    print("a DC level whose tail would need a cursor as large as h0 fails, in both signs of h20")
    cursors, _ = geometric_pulse()
    partial = sum(cursors.values())
    assert max(abs(v) for k, v in pulse.extend_tail(cursors, partial + 5.0).items() if k > 20) < 0.7
    with pytest.raises(ValueError):
        pulse.extend_tail(cursors, partial + 0.7 / (1 - pulse.TAIL_FALLBACK_RATIO))
    negative = cursors | {20: -0.001}
    with pytest.raises(ValueError):
        pulse.extend_tail(negative, partial + 20.0)
    with pytest.raises(ValueError):
        pulse.extend_tail({k: v for k, v in cursors.items() if k != 8}, 0.88)
    with pytest.raises(ValueError):
        pulse.extend_tail(cursors | {5: float("nan")}, 0.88)
