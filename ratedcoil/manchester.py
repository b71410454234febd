"""Manchester decoding from the reader-coil envelope."""

import numpy as np


def end_level(time, envelope, end, length):
    """Mean envelope over the length of time before end."""
    keep = (time >= end - length) & (time <= end)
    if not np.any(keep):
        raise ValueError(f"no envelope samples in the {length:g} s before {end:g} s")
    return float(np.mean(envelope[keep]))


def decode(time, envelope, first_bit, bit_period, bits, rises_with_load=True, tail=0.2):
    """Decode Manchester bits by comparing the envelope at the ends of the two halves.

    A '1' is load on in the first half of the bit. With rises_with_load the
    envelope is higher at the end of an on half than at the end of the following
    off half. The envelope of this tank rises slowly and falls fast, so the half
    means carry the previous half's tail: only the last fraction tail of each half
    is used. Returns the bits and the relative step of each, (first - second) /
    mean, signed so that a '1' is positive.
    """
    boundaries = first_bit + np.arange(2 * bits + 1) * bit_period / 2
    steps = steps_at(time, envelope, boundaries, rises_with_load, tail)
    return [1 if step > 0 else 0 for step in steps], steps


def steps_at(time, envelope, boundaries, rises_with_load=True, tail=0.2):
    """Relative envelope step of each bit whose half-bits end at the given boundaries."""
    steps = []
    for first, middle, last in zip(boundaries[:-2:2], boundaries[1:-1:2], boundaries[2::2]):
        length = tail * (last - first) / 2
        levels = [end_level(time, envelope, end, length) for end in (middle, last)]
        step = (levels[0] - levels[1]) / np.mean(levels)
        steps.append(step if rises_with_load else -step)
    return steps


def half_bit_boundaries(rising, falling, bits):
    """The 2 * bits + 1 edges of clk_bit from its first falling edge on."""
    if len(falling) == 0:
        raise ValueError("clk_bit never falls after the release")
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges >= np.min(falling)]
    needed = 2 * bits + 1
    if len(edges) < needed:
        raise ValueError(f"clk_bit has {len(edges)} edges from its first falling edge on, "
                         f"{needed} are needed for {bits} bits: an edge is missing")
    return edges[:needed]


def mod_halves(time, mod, boundaries, lag, level=0.9, guard=0.0):
    """Level of mod in each half-bit from the lag to guard before its end: 1, 0, or None where it changed.

    mod and clk_bit switch on the same carrier edge, so mod may cross its level
    a little before clk_bit does; guard leaves that moment out.
    """
    halves = []
    for begin, end in zip(boundaries[:-1], boundaries[1:]):
        keep = (time >= begin + lag) & (time <= end - guard)
        if not np.any(keep):
            raise ValueError(f"no mod samples between {begin + lag:g} s and {end - guard:g} s")
        high = mod[keep] >= level
        if high.all():
            halves.append(1)
        elif not high.any():
            halves.append(0)
        else:
            halves.append(None)
    return halves


def mod_high_early(time, mod, release, first_boundary, level=0.9):
    """Whether mod went high between the release and the first half-bit boundary."""
    keep = (time >= release) & (time <= first_boundary)
    return bool(np.any(mod[keep] >= level))


def half_differences(time, envelope, start, stop, bit_period, tail=0.2):
    """Relative differences between end-of-half levels one half apart, at every sample of a window."""
    half = bit_period / 2
    length = tail * half
    inside = time[(time >= start) & (time <= stop)]
    # Put the ends midway between samples so that rounding never moves a sample across a level window's edge.
    ends = (inside[:-1] + inside[1:]) / 2
    ends = ends[(ends - length >= start) & (ends + half <= stop)]
    if len(ends) == 0:
        raise ValueError(f"the window from {start:g} s to {stop:g} s is too short for two levels one half apart")
    differences = []
    for end in ends:
        first = end_level(time, envelope, end, length)
        second = end_level(time, envelope, end + half, length)
        differences.append((first - second) / np.mean([first, second]))
    return np.array(differences)


def envelope_scatter(time, envelope, start, stop, bit_period, tail=0.2):
    """Drift and scatter of an unmodulated envelope from half to half.

    The drift is the mean of the half-to-half differences, signed as a bit's
    step, and the scatter is their largest deviation from it.
    """
    differences = half_differences(time, envelope, start, stop, bit_period, tail)
    drift = float(np.mean(differences))
    return drift, float(np.max(np.abs(differences - drift)))


def bits_correct(pattern, mod_halves, steps, threshold, mod_early):
    """Bits that mod sent right and whose envelope step has the right sign beyond threshold."""
    if len(mod_halves) < 2 * len(pattern) or len(steps) < len(pattern):
        raise ValueError(f"{len(mod_halves)} mod halves and {len(steps)} steps for {len(pattern)} bits")
    if mod_early:
        return 0
    count = 0
    for index, bit in enumerate(pattern):
        sent = list(mod_halves[2 * index:2 * index + 2]) == ([1, 0] if bit else [0, 1])
        shown = (steps[index] if bit else -steps[index]) > threshold
        count += int(sent and shown)
    return count
