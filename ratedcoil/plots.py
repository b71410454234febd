"""Datasheet plots from the testbench runs."""

import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ratedcoil import manchester, measure
from ratedcoil.waveform import WaveformError, column, read_table
from ratedcoil.whole_post import CARRIER, PATTERN


def whole_run(path, output, title):
    """Reader-coil envelope, mod and rail of one whole-circuit run."""
    table = read_table(path)
    time = column(table, "time")
    release = measure.rising_crossings(time, column(table, "v(rst_n)"), 0.9)[0]
    start, stop = release - 200e-6, time[-1]
    centres, envelope = measure.cycle_amplitudes(time, column(table, "v(reader)"), CARRIER, start, stop)
    _, coil = measure.cycle_amplitudes(time, column(table, "v(coil_a)") - column(table, "v(coil_b)"), CARRIER,
                                       start, stop)
    keep = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(centres * 1e3, 100 * (envelope / envelope[centres < release].mean() - 1), color="tab:blue")
    axes[0].set_ylabel("reader coil\namplitude (%)")
    axes[1].plot(centres * 1e3, coil, color="tab:green")
    axes[1].set_ylabel("tag coil\nfundamental (V)")
    axes[2].plot(time[keep] * 1e3, column(table, "v(xdut.mod)")[keep], color="tab:red")
    axes[2].set_ylabel("mod (V)")
    axes[3].plot(time[keep] * 1e3, column(table, "v(vdd18)")[keep], color="tab:purple")
    axes[3].set_ylabel("vdd18 (V)")
    axes[3].set_xlabel("time (ms)")
    after = time > release
    clk_bit = column(table, "v(clk_bit)")[after]
    boundaries = manchester.half_bit_boundaries(measure.rising_crossings(time[after], clk_bit, 0.9),
                                                measure.falling_crossings(time[after], clk_bit, 0.9), len(PATTERN))
    for index, boundary in enumerate(boundaries):
        for axis in axes:
            axis.axvline(boundary * 1e3, color="grey", linewidth=0.8 if index % 2 == 0 else 0.3)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def start_up(path, output, title):
    """Tag coil amplitude, vrect and rail of one whole-circuit run from zero field to the release."""
    table = read_table(path)
    time = column(table, "time")
    release = measure.rising_crossings(time, column(table, "v(rst_n)"), 0.9)[0]
    coil = np.abs(column(table, "v(coil_a)") - column(table, "v(coil_b)"))
    # the coil's peak in each carrier cycle, the figure that start_coil_peak_v judges
    edges = np.arange(0, release, 1 / CARRIER)
    cycle = np.searchsorted(edges, time, side="right") - 1
    keep = time <= release
    peaks = np.zeros(len(edges))
    np.maximum.at(peaks, cycle[keep], coil[keep])

    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].step((edges + 0.5 / CARRIER) * 1e3, peaks, where="mid", color="tab:green")
    axes[0].set_ylabel("tag coil peak\nin each cycle (V)")
    axes[1].plot(time[keep] * 1e3, column(table, "v(vrect)")[keep], color="tab:orange", label="vrect")
    axes[1].plot(time[keep] * 1e3, column(table, "v(vdd18)")[keep], color="tab:purple", label="vdd18")
    axes[1].axhline(1.95, color="grey", linewidth=0.8, linestyle="--")
    axes[1].set_ylabel("voltage (V)")
    axes[1].set_xlabel("time (ms)")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="whole.dat written by the whole-circuit testbench")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="whole circuit")
    parser.add_argument("--start-up", action="store_true",
                        help="plot the start-up from zero field to the release instead of the bits")
    arguments = parser.parse_args()
    try:
        plot = start_up if arguments.start_up else whole_run
        plot(arguments.waveform, arguments.output, arguments.title)
    except (WaveformError, ValueError, IndexError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
