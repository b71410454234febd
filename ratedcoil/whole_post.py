"""Figures of the whole-circuit run."""

import os
import sys
from pathlib import Path

import numpy as np

from ratedcoil import manchester, measure
from ratedcoil.waveform import WaveformError, column, read_table

CARRIER = 125e3
CYCLES_PER_BIT = 32
PATTERN = [1, 1, 0, 1]
DEVICE_RATING = 5.5
RAIL_RATING = 1.95


def figures(table):
    time = column(table, "time")
    coil = column(table, "v(coil_a)") - column(table, "v(coil_b)")
    rail = column(table, "v(vdd18)")
    vrect = column(table, "v(vrect)")
    clock = column(table, "v(clk_carrier)")
    reader = column(table, "v(reader)")
    period = 1 / CARRIER

    # find the release and the bit grid from the carrier clock
    release = measure.rising_crossings(time, column(table, "v(rst_n)"), 0.9)
    if len(release) != 1:
        raise WaveformError(f"expected one release of rst_n, found {len(release)}")
    release = release[0]
    edges = measure.rising_crossings(time, clock, 0.9)
    edges = edges[edges > release]
    if len(edges) < CYCLES_PER_BIT:
        raise WaveformError(f"only {len(edges)} clock edges after the release")
    first_bit = edges[CYCLES_PER_BIT - 1]
    bit_period = CYCLES_PER_BIT * period
    end = first_bit + len(PATTERN) * bit_period
    if end > time[-1] + 1e-9:
        raise WaveformError(f"the run stops at {time[-1]:.4g} s, before the fourth bit ends at {end:.4g} s")

    # settled field before the release
    _, settled = measure.window(time, coil, release - 100e-6, release)
    centres, envelope = measure.cycle_amplitudes(time, reader, CARRIER, release - 100e-6, end)
    bits, steps = manchester.decode(centres, envelope, first_bit, bit_period, len(PATTERN))

    # rail and rectified node while the logic runs and modulates
    start = release
    return {
        "coil_peak_v": settled.max(),
        "rail_min_v": measure.window(time, rail, start, end)[1].min(),
        "rail_max_v": measure.window(time, rail, start, end)[1].max(),
        "ripple_mv": 1e3 * measure.ripple_pp(time, rail, start, end),
        "vrect_min_v": measure.window(time, vrect, start, end)[1].min(),
        "bits_correct": sum(int(a == b) for a, b in zip(bits, PATTERN)),
        "envelope_step_pct": 100 * min(abs(step) for step in steps),
        "edge_errors": measure.edge_errors(time, coil, clock, 0.9, start, end, CARRIER),
        "stress_margin_v": min(
            measure.stress_margin(DEVICE_RATING, [column(table, "v(coil_a)"), column(table, "v(coil_b)"),
                                                  vrect, np.zeros_like(time)]),
            RAIL_RATING - rail.max()),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_table(folder / "whole.dat"))
    except (WaveformError, ValueError) as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
