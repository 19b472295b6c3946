"""PRBS7 and PRBS31 bit sequences, as the lane's generator and checker define them."""

import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """count bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from a Fibonacci register."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; there are {sorted(TAPS)}")
    first, second = TAPS[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError(f"a PRBS{order} seed must be nonzero and below 2^{order}")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits[index] = bit
    return bits
