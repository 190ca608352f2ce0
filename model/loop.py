"""The ideal loop: the modulator's difference equations with no error."""

import numpy as np

A1, A2, B2 = 0.5, 0.5, 0.25


def ideal_bits(inputs, a1=A1, a2=A2, b2=B2):
    """Bits (0/1) for inputs in units of the reference, from reset (both states 0, last bit 0)."""
    y1 = y2 = 0.0
    last = -1.0
    bits = np.empty(len(inputs), dtype=int)
    for n, u in enumerate(inputs):
        y1 += a1 * (u - last)
        y2 += a2 * y1 - b2 * last
        last = 1.0 if y2 >= 0 else -1.0
        bits[n] = last > 0
    return bits
