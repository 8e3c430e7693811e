# ---------------------------------------------------------------------------
# prbs.py    PRBS7 bits, Gray-coded PAM4 symbols and thermometer codes
# ---------------------------------------------------------------------------

import numpy as np

PERIOD = 127
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_TO_GRAY = {level: bits for bits, level in GRAY_TO_LEVEL.items()}


def lfsr7_bits(count, taps=(7, 6), seed=0x7F):
    """Degree-7 Fibonacci LFSR whose feedback XORs the two tapped stages, one bit a shift.

    The default taps give PRBS7, x^7 + x^6 + 1.
    """
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    first, second = taps
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def prbs7_bits(count, seed=0x7F):
    """x^7 + x^6 + 1, one bit a shift, starting from a nonzero seed."""
    return lfsr7_bits(count, (7, 6), seed)


def levels_from_bits(bits):
    """Level indices 0..3 (lowest first) from bit pairs, MSB first, Gray mapped."""
    return np.array([GRAY_TO_LEVEL[(int(bits[2 * k]), int(bits[2 * k + 1]))]
                     for k in range(len(bits) // 2)], dtype=np.int8)


def pam4_levels(count, seed=0x7F):
    """Level indices of PRBS7 bit pairs, MSB first, Gray mapped."""
    return levels_from_bits(prbs7_bits(2 * count, seed))


def level_volts(levels, swing_ppd):
    """Differential level of each index for a peak-to-peak swing."""
    return (2.0 * np.asarray(levels, dtype=float) - 3.0) / 3.0 * swing_ppd / 2.0


def thermometer(levels):
    """Lower, middle and upper slicer decisions of each level."""
    levels = np.asarray(levels)
    return np.stack([levels >= 1, levels >= 2, levels >= 3], axis=1).astype(np.int8)


def decode_thermometer(lower, middle, upper):
    """Level index of each decision triple; a broken code gives -1."""
    lower, middle, upper = (np.asarray(x, dtype=int) for x in (lower, middle, upper))
    levels = lower + middle + upper
    valid = (lower >= middle) & (middle >= upper)
    return np.where(valid, levels, -1)


def gray_bits(levels):
    """Two bits a symbol, MSB first."""
    out = []
    for level in levels:
        out.extend(LEVEL_TO_GRAY[int(level)])
    return np.array(out, dtype=np.int8)
