# ----------------------------------------------------------------------------
# prbs.py : PRBS7 pattern generator
# ----------------------------------------------------------------------------

import numpy as np


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit seed.

    Each output bit is the feedback bit, which is shifted into the register
    LSB. Seed 0x7F gives 0000001 0000011 ...
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed!r}")

    state = int(seed)
    bits = np.zeros(int(n), dtype=np.uint8)
    for index in range(int(n)):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits
