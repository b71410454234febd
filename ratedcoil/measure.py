"""Envelope, ripple, clock and stress measurements."""

import numpy as np


def window(time, values, start, stop):
    """The samples of values with start <= time <= stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return time[keep], values[keep]


def ripple_pp(time, values, start, stop):
    """Peak-to-peak of values over a time window."""
    _, part = window(time, values, start, stop)
    return float(part.max() - part.min())


def cycle_amplitudes(time, values, frequency, start, stop):
    """Fundamental amplitude of each whole carrier cycle in a window.

    Returns the centre time and amplitude of every cycle, from the in-phase and
    quadrature parts, so that the answer does not depend on the time step.
    """
    period = 1.0 / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise ValueError("window shorter than one carrier cycle")
    centres, amplitudes = [], []
    for index in range(count):
        begin = start + index * period
        fine = np.linspace(begin, begin + period, 257)
        sample = np.interp(fine, time, values)
        phase = 2 * np.pi * frequency * fine
        inphase = 2 * np.trapezoid(sample * np.cos(phase), fine) / period
        quadrature = 2 * np.trapezoid(sample * np.sin(phase), fine) / period
        centres.append(begin + period / 2)
        amplitudes.append(np.hypot(inphase, quadrature))
    return np.array(centres), np.array(amplitudes)


def rising_crossings(time, values, level):
    """Times at which values rises through level, interpolated."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, values, level):
    """Times at which values falls through level, interpolated."""
    return rising_crossings(time, -values, -level)


def edge_errors(time, coil, clock, level, start, stop, frequency):
    """Carrier cycles in a window without exactly one rising clock edge.

    Cycles are cut half a period away from the clock's median phase against the
    coil's rising zero crossings, so a steady delay never splits a cycle's edge.
    """
    period = 1.0 / frequency
    zeros = rising_crossings(time, coil, 0.0)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    edges = rising_crossings(time, clock, level)
    if len(zeros) < 2:
        raise ValueError("fewer than two carrier cycles in the window")
    if len(edges) == 0:
        return len(zeros) - 1
    delays = [(edge - zeros[zeros <= edge][-1]) for edge in edges if np.any(zeros <= edge)]
    shift = (np.median(delays) + period / 2) % period if delays else 0.0
    cuts = zeros + shift
    counts = np.histogram(edges, bins=cuts)[0]
    return int(np.count_nonzero(counts != 1))


def stress_margin(rating, nodes):
    """Least margin of the widest spread between any two nodes to a voltage rating.

    nodes is a list of arrays on one time scale (ground included as zeros where it
    matters). The spread at each instant bounds the voltage across any device
    that sits between those nodes.
    """
    stack = np.vstack(nodes)
    spread = stack.max(axis=0) - stack.min(axis=0)
    return float(rating - spread.max())
