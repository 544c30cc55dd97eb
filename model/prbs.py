"""PRBS generators and PAM4 mapping"""

import numpy as np

PRBS7_PERIOD = 127
PRBS15_PERIOD = 32767

# Gray map, level index from (msb, lsb)
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}

# Far-end levels into a matched load, differential volts
LEVEL_VOLTS = np.array([-0.4, -0.4 / 3.0, 0.4 / 3.0, 0.4])


# Fibonacci LFSR whose output is always the newest bit, b[k] = b[k-tap] XOR
# b[k-order]. Bit i of the seed holds b[-1-i], so from the all-ones seed
# PRBS7 starts 0000001 0000011 0000101.
def _lfsr(n, order, tap, seed):
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    seed = int(seed)
    if seed <= 0 or seed >= (1 << order):
        raise ValueError(f"seed must be a nonzero {order}-bit value, got {seed:#x}")
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")

    # Generate one period, then repeat it
    period = (1 << order) - 1
    history = [(seed >> (order - 1 - i)) & 1 for i in range(order)]
    for _ in range(min(int(n), period)):
        history.append(history[-tap] ^ history[-order])
    one_period = np.array(history[order:], dtype=np.uint8)
    if n <= period:
        return one_period
    return np.resize(one_period, int(n))


def prbs7(n, seed=0x7F):
    """Return n bits of PRBS7 (x^7 + x^6 + 1) as uint8."""
    return _lfsr(n, 7, 6, seed)


def prbs15(n, seed=0x7FFF):
    """Return n bits of PRBS15 (x^15 + x^14 + 1) as uint8."""
    return _lfsr(n, 15, 14, seed)


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a 1-D array")
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def check_levels(levels):
    levels = np.asarray(levels)
    if levels.ndim != 1:
        raise ValueError("levels must be a 1-D array")
    if levels.size and not np.isin(levels, (0, 1, 2, 3)).all():
        raise ValueError("levels must be integers 0..3")
    return levels.astype(np.int64)


def symbol_levels(bits):
    """Map bit pairs (first bit is the msb) to Gray-coded level indices 0..3."""
    bits = check_bits(bits)
    if bits.size % 2:
        raise ValueError(f"odd bit count {bits.size}, PAM4 needs bit pairs")
    msb = bits[0::2].astype(np.int64)
    lsb = bits[1::2].astype(np.int64)
    return (msb << 1) | (msb ^ lsb)


def bits_from_levels(levels):
    """Map level indices 0..3 back to bit pairs, msb first."""
    levels = check_levels(levels)
    bits = np.empty(2 * levels.size, dtype=np.uint8)
    bits[0::2] = levels >> 1
    bits[1::2] = (levels >> 1) ^ (levels & 1)
    return bits


def level_volts(levels):
    """Return the matched-load differential voltage of each level index."""
    return LEVEL_VOLTS[check_levels(levels)]


def pam4_prbs7_symbols(n, seed=0x7F):
    """Return n PAM4 level indices from a PRBS7 stream.

    The bit period is odd, so the symbol stream repeats every 127 symbols
    (254 bits) and every bit pair of the pattern appears as a symbol.
    """
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"symbol count must be a non-negative integer, got {n!r}")
    return symbol_levels(prbs7(2 * int(n), seed))
