"""Symbol comparison tests"""

import numpy as np
import pytest

from benches.lane.compare import compare, decode_levels, decode_words
from model.prbs import pam4_prbs7_symbols

SENT = pam4_prbs7_symbols(600)
N = 254
SHIFTS = range(0, 200)


def halves(stream, order="even_first"):
    first, second = stream[0::2], stream[1::2]
    return (first, second) if order == "even_first" else (second, first)


def test_identical_streams():
    print("comparing identical streams")
    result = compare(SENT, *halves(SENT[:N]), SHIFTS)
    assert (result.errors, result.compared, result.shift) == (0, N, 0)
    assert result.order == "even_first"
    assert result.even_compared == result.odd_compared == N // 2
    assert len(result.even_residues) == len(result.odd_residues) == 127


@pytest.mark.parametrize("shift", [1, 37, 126, 128])
@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_shift_and_swap_found(shift, order):
    print(f"finding shift {shift} with {order}")
    result = compare(SENT, *halves(SENT[shift:shift + N], order), SHIFTS)
    assert result.errors == 0
    assert result.order == order
    assert result.shift % 127 == shift % 127


@pytest.mark.parametrize("place, half", [(100, "even"), (101, "odd")])
@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_one_wrong_symbol(place, half, order):
    print(f"one wrong symbol at {place} with {order}")
    stream = SENT[40:40 + N].copy()
    stream[place] = (stream[place] + 2) % 4
    even, odd = halves(stream, order)
    result = compare(SENT, even, odd, SHIFTS)
    assert result.errors == 1
    assert list(result.error_indices) == [place]
    assert result.shift == 40
    # The slot's half follows the interleaving
    first = "even" if order == "even_first" else "odd"
    second = "odd" if first == "even" else "even"
    expected = first if half == "even" else second
    assert (result.even_errors, result.odd_errors) == ((1, 0) if expected == "even" else (0, 1))


def brute_force_minimum(sent, stream, shifts):
    best = None
    for shift in shifts:
        for candidate in (stream, np.ravel(np.column_stack((stream[1::2], stream[0::2])))):
            errors = int(np.count_nonzero(candidate != sent[shift:shift + stream.size]))
            best = errors if best is None else min(best, errors)
    return best


def test_garbled_stream():
    print("comparing a random stream")
    rng = np.random.default_rng(7)
    stream = rng.integers(0, 4, N)
    result = compare(SENT, *halves(stream), SHIFTS)
    assert result.errors == brute_force_minimum(SENT, stream, SHIFTS)
    assert result.errors > N // 2
    assert result.even_errors + result.odd_errors == result.errors


@pytest.mark.parametrize("level", [0, 3])
def test_dead_stream(level):
    print(f"comparing a stream stuck at level {level}")
    stream = np.full(N, level)
    result = compare(SENT, *halves(stream), SHIFTS)
    window = SENT[result.shift:result.shift + N]
    assert result.errors == int(np.count_nonzero(window != level))
    assert result.errors > N // 2


def test_bad_inputs():
    even, odd = halves(SENT[:N])
    with pytest.raises(ValueError):
        compare(SENT, even[:100], odd[:100], SHIFTS)
    with pytest.raises(ValueError):
        compare(SENT, [], [], SHIFTS)
    with pytest.raises(ValueError):
        compare(SENT, np.where(even == 3, 4, even), odd, SHIFTS)
    with pytest.raises(ValueError):
        compare(SENT, even, odd - 1, SHIFTS)
    with pytest.raises(ValueError):
        compare(SENT[:300], even, odd, SHIFTS)
    with pytest.raises(ValueError):
        compare(SENT, even, odd, [-1, 0])
    with pytest.raises(ValueError):
        compare(SENT, even, odd, [])


def test_decode_levels():
    print("checking the Gray decode")
    assert list(decode_levels([0, 0, 1, 1], [0, 1, 1, 0])) == [0, 1, 2, 3]
    with pytest.raises(ValueError):
        decode_levels([0, 1], [1])
    with pytest.raises(ValueError):
        decode_levels([2], [0])


def test_decode_words():
    print("checking rx_data word decode")
    # Symbol 0 sits in bits 1:0, msb at bit 1
    assert list(decode_words([0x0001])) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert list(decode_words([0x0002])) == [3, 0, 0, 0, 0, 0, 0, 0]
    assert list(decode_words([0xC000])) == [0, 0, 0, 0, 0, 0, 0, 2]
    assert list(decode_words([0x0000, 0x0003])) == [0] * 8 + [2] + [0] * 7
    with pytest.raises(ValueError):
        decode_words([0x10000])
    with pytest.raises(ValueError):
        decode_words([-1])
    with pytest.raises(ValueError):
        decode_words([])


def test_words_round_trip():
    print("decoding words built from PRBS7 symbols")
    levels = SENT[5:5 + 8 * 40]
    msb = levels >> 1
    lsb = msb ^ (levels & 1)
    k = np.arange(8)
    words = ((msb.reshape(-1, 8) << (2 * k + 1)) | (lsb.reshape(-1, 8) << (2 * k))).sum(axis=1)
    decoded = decode_words(words)
    assert np.array_equal(decoded, levels)
    result = compare(SENT, decoded[0::2], decoded[1::2], SHIFTS)
    assert (result.errors, result.shift, result.compared) == (0, 5, 320)
