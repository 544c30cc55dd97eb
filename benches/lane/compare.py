"""Received symbol comparison"""

from dataclasses import dataclass

import numpy as np

from model.prbs import PRBS7_PERIOD, check_bits, check_levels, symbol_levels

ORDERS = ("even_first", "odd_first")


@dataclass
class Alignment:
    errors: int
    compared: int
    shift: int
    order: str
    error_indices: np.ndarray
    even_errors: int
    odd_errors: int
    even_compared: int
    odd_compared: int
    even_residues: np.ndarray
    odd_residues: np.ndarray


def decode_levels(msb, lsb):
    """Return Gray-map level indices from msb and lsb bit arrays."""
    msb = check_bits(np.atleast_1d(msb))
    lsb = check_bits(np.atleast_1d(lsb))
    if msb.shape != lsb.shape:
        raise ValueError(f"msb has {msb.size} bits, lsb has {lsb.size}")
    bits = np.empty(2 * msb.size, dtype=np.uint8)
    bits[0::2] = msb
    bits[1::2] = lsb
    return symbol_levels(bits)


def decode_words(words, width=16):
    """Return the symbol levels of rx_data words, symbol 0 earliest.

    Symbol k of a word is bits [2k+1:2k] with the msb at bit 2k+1.
    """
    words = np.atleast_1d(np.asarray(words))
    if words.ndim != 1 or words.size == 0:
        raise ValueError("words must be a non-empty 1-D sequence")
    if not np.issubdtype(words.dtype, np.integer):
        raise ValueError(f"words must be integers, got {words.dtype}")
    if width <= 0 or width % 2:
        raise ValueError(f"word width must be a positive even number, got {width}")
    words = words.astype(np.int64)
    if words.min() < 0 or words.max() >= (1 << width):
        raise ValueError(f"words must lie in 0..{(1 << width) - 1}")

    # Unpack symbol pairs, earliest first
    k = np.arange(width // 2)
    msb = (words[:, None] >> (2 * k + 1)) & 1
    lsb = (words[:, None] >> (2 * k)) & 1
    return decode_levels(msb.ravel(), lsb.ravel())


def interleave(first, second):
    """Return first[0], second[0], first[1], ... over the shorter length."""
    n = min(first.size, second.size)
    stream = np.empty(2 * n, dtype=np.int64)
    stream[0::2] = first[:n]
    stream[1::2] = second[:n]
    return stream


def compare(sent, even, odd, shifts, min_symbols=254, period=PRBS7_PERIOD):
    """Align the two received halves with the sent levels and count errors.

    Received symbol j of the interleaved stream is compared with sent symbol
    j + shift, for both interleavings and every shift in shifts (none
    negative). Both halves are cut to the shorter one. Equal error counts go
    to the smaller shift, then to even_first.
    """
    sent = check_levels(sent)
    even = check_levels(even)
    odd = check_levels(odd)
    shifts = sorted({int(s) for s in shifts})
    if not shifts:
        raise ValueError("no shifts to search")
    if shifts[0] < 0:
        raise ValueError(f"shifts must not be negative, got {shifts[0]}")
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    n = 2 * min(even.size, odd.size)
    if n == 0:
        raise ValueError("no received symbols")
    if n < min_symbols:
        raise ValueError(f"{n} received symbols, at least {min_symbols} needed")
    if sent.size < n + shifts[-1]:
        raise ValueError(f"{sent.size} sent symbols, the search needs {n + shifts[-1]}")

    # Search both interleavings and every shift
    streams = {"even_first": interleave(even, odd), "odd_first": interleave(odd, even)}
    best = None
    for shift in shifts:
        reference = sent[shift:shift + n]
        for order in ORDERS:
            stream = streams[order]
            errors = int(np.count_nonzero(stream != reference))
            if best is None or errors < best[0]:
                best = (errors, shift, order, stream != reference)

    # Split the result by half
    errors, shift, order, wrong = best
    index = np.arange(n)
    even_slots = index % 2 == (0 if order == "even_first" else 1)
    sent_index = index + shift
    return Alignment(
        errors=errors,
        compared=n,
        shift=shift,
        order=order,
        error_indices=np.nonzero(wrong)[0],
        even_errors=int(np.count_nonzero(wrong & even_slots)),
        odd_errors=int(np.count_nonzero(wrong & ~even_slots)),
        even_compared=int(np.count_nonzero(even_slots)),
        odd_compared=int(np.count_nonzero(~even_slots)),
        even_residues=np.unique(sent_index[even_slots] % period),
        odd_residues=np.unique(sent_index[~even_slots] % period),
    )
