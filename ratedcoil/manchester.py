"""Manchester decoding from the reader-coil envelope."""

import numpy as np


def decode(time, envelope, first_bit, bit_period, bits, rises_with_load=True, tail=0.2):
    """Decode Manchester bits by comparing the envelope at the ends of the two halves.

    A '1' is load on in the first half of the bit. With rises_with_load the
    envelope is higher at the end of an on half than at the end of the following
    off half. The envelope of this tank rises slowly and falls fast, so the half
    means carry the previous half's tail: only the last fraction tail of each half
    is used. Returns the bits and the relative step of each, (first - second) /
    mean, signed so that a '1' is positive.
    """
    half = bit_period / 2
    decoded, steps = [], []
    for index in range(bits):
        start = first_bit + index * bit_period
        ends = (start + half, start + bit_period)
        levels = []
        for end in ends:
            keep = (time >= end - tail * half) & (time <= end)
            if not np.any(keep):
                raise ValueError(f"no envelope samples at the end of a half of bit {index}")
            levels.append(float(np.mean(envelope[keep])))
        step = (levels[0] - levels[1]) / np.mean(levels)
        if not rises_with_load:
            step = -step
        decoded.append(1 if step > 0 else 0)
        steps.append(step)
    return decoded, steps
