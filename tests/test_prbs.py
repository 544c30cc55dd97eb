"""PRBS and PAM4 mapping tests"""

import numpy as np
import pytest

from model import prbs

# First 21 bits of PRBS7 from the all-ones seed
PRBS7_START = "000000100000110000101"


def recurrence(n, order, tap):
    bits = [1] * order
    for _ in range(n):
        bits.append(bits[-tap] ^ bits[-order])
    return np.array(bits[order:], dtype=np.uint8)


def test_prbs7_first_bits():
    print("checking PRBS7 start against the recurrence")
    bits = prbs.prbs7(len(PRBS7_START))
    assert "".join(map(str, bits)) == PRBS7_START
    assert np.array_equal(bits, recurrence(len(PRBS7_START), 7, 6))
    assert bits.dtype == np.uint8


@pytest.mark.parametrize("generator, order, tap", [(prbs.prbs7, 7, 6), (prbs.prbs15, 15, 14)])
def test_recurrence_over_three_periods(generator, order, tap):
    period = (1 << order) - 1
    print(f"checking PRBS{order} over {3 * period} bits")
    bits = generator(3 * period).astype(int)
    assert np.array_equal(bits[order:], bits[order - tap:-tap] ^ bits[:-order])
    assert np.array_equal(bits, recurrence(3 * period, order, tap))


# Every proper divisor of the period that could be a shorter period
@pytest.mark.parametrize("generator, period, divisors", [
    (prbs.prbs7, prbs.PRBS7_PERIOD, [1]),
    (prbs.prbs15, prbs.PRBS15_PERIOD, [4681, 1057, 217]),
])
def test_period_is_maximal(generator, period, divisors):
    print(f"checking period {period}")
    bits = generator(2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    assert int(bits[:period].sum()) == (period + 1) // 2
    for shorter in divisors:
        assert not np.array_equal(bits[:period], bits[shorter:shorter + period])


def test_seed_shifts_the_stream():
    print("checking seed handling")
    reference = prbs.prbs7(254)
    other = prbs.prbs7(127, seed=0x01)
    assert not np.array_equal(other, reference[:127])
    matches = [k for k in range(127) if np.array_equal(other, reference[k:k + 127])]
    assert len(matches) == 1


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0, True])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


def test_bad_length():
    for n in (-1, 2.5):
        with pytest.raises(ValueError):
            prbs.prbs7(n)


def test_gray_map():
    print("checking the Gray map in both directions")
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    assert list(prbs.symbol_levels(bits)) == [0, 1, 2, 3]
    assert list(prbs.bits_from_levels([0, 1, 2, 3])) == bits
    assert list(prbs.symbol_levels([1, 0, 0, 0])) == [3, 0]
    for (msb, lsb), level in prbs.GRAY_TO_LEVEL.items():
        assert prbs.symbol_levels([msb, lsb])[0] == level
    levels = prbs.pam4_prbs7_symbols(300)
    assert np.array_equal(prbs.symbol_levels(prbs.bits_from_levels(levels)), levels)


def test_bad_bits_and_levels():
    with pytest.raises(ValueError):
        prbs.symbol_levels([0, 1, 1])
    with pytest.raises(ValueError):
        prbs.symbol_levels([0, 2])
    with pytest.raises(ValueError):
        prbs.bits_from_levels([0, 4])
    with pytest.raises(ValueError):
        prbs.bits_from_levels([-1])
    with pytest.raises(ValueError):
        prbs.level_volts([1.5])


def test_level_volts():
    print("checking far-end levels")
    volts = prbs.level_volts([0, 1, 2, 3])
    assert volts == pytest.approx([-0.400, -0.1333, 0.1333, 0.400], abs=1e-4)
    assert volts[3] / volts[2] == pytest.approx(3.0)


def test_pam4_prbs7_symbols():
    print("checking PRBS7 symbols")
    levels = prbs.pam4_prbs7_symbols(381)
    # Bit pairs 00 00 00 10 00 00 11 00 00 10 10 of the pinned start
    assert list(levels[:10]) == [0, 0, 0, 3, 0, 0, 2, 0, 0, 3]
    assert np.array_equal(levels[:127], levels[127:254])
    assert np.array_equal(levels[:127], levels[254:381])
    assert list(np.bincount(levels[:127], minlength=4)) == [31, 32, 32, 32]
    with pytest.raises(ValueError):
        prbs.pam4_prbs7_symbols(-3)
