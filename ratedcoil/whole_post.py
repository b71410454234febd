"""Figures of the whole-circuit run."""

import numpy as np

from ratedcoil import manchester, measure
from ratedcoil.waveform import WaveformError, column

CARRIER = 125e3
PERIOD = 1 / CARRIER
CYCLES_PER_BIT = 32
BIT_PERIOD = CYCLES_PER_BIT * PERIOD
PATTERN = [1, 1, 0, 1]
DEVICE_RATING = 5.5
RAIL_RATING = 1.95
SCATTER_WINDOW = 256e-6
THRESHOLD_PER_SCATTER = 10
MOD_GUARD = 1e-6


def device_stress(table, devices):
    """Largest voltage across any terminal pair of any device: (volts, device, pair, time).

    The pairs are gate-source, gate-drain, drain-source, gate-body, source-body
    and drain-body.
    """
    worst = (-1.0, None, None, None)
    time = column(table, "time")

    def voltage(net):
        return np.zeros_like(time) if net == "0" else column(table, f"v({net})")

    for device in devices:
        drain, gate, source = voltage(device.drain), voltage(device.gate), voltage(device.source)
        body = voltage(device.body)
        pairs = (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source),
                 ("gb", gate - body), ("sb", source - body), ("db", drain - body))
        for pair, difference in pairs:
            index = int(np.argmax(np.abs(difference)))
            if abs(difference[index]) > worst[0]:
                worst = (float(abs(difference[index])), device.name, pair, float(time[index]))
    if worst[1] is None:
        raise WaveformError("no g5v0d10v5 device to judge")
    return worst


def figures(run, devices, log_to=None):
    """Figures of a whole run from zero field."""

    time, rail, vrect = column(run, "time"), column(run, "v(vdd18)"), column(run, "v(vrect)")
    coil = column(run, "v(coil_a)") - column(run, "v(coil_b)")
    clock, reader = column(run, "v(clk_carrier)"), column(run, "v(reader)")
    mod, clk_bit = column(run, "v(xdut.mod)"), column(run, "v(clk_bit)")

    # find the release and the half-bits from clk_bit's edges
    release = measure.rising_crossings(time, column(run, "v(rst_n)"), 0.9)
    if len(release) != 1:
        raise WaveformError(f"expected one release of rst_n, found {len(release)}")
    release = release[0]
    after = time > release
    boundaries = manchester.half_bit_boundaries(
        measure.rising_crossings(time[after], clk_bit[after], 0.9),
        measure.falling_crossings(time[after], clk_bit[after], 0.9), len(PATTERN))
    first_bit, end = boundaries[0], boundaries[-1]
    if end + PERIOD > time[-1] + 1e-9:
        raise WaveformError(f"the run stops at {time[-1]:.4g} s, before the fourth bit ends at {end:.4g} s")

    # read mod half-bit by half-bit, allowing one cycle of lag after each edge
    halves = manchester.mod_halves(time, mod, boundaries, PERIOD, guard=MOD_GUARD)
    early = manchester.mod_high_early(time, mod, release, first_bit)

    # judge the reader-envelope steps, less the settling drift, against the unmodulated scatter
    # The field still settles when the pattern starts, so every half-to-half
    # difference carries the same drift. It is taken out of each step, and the
    # threshold stands on the spread about it.
    start = first_bit - SCATTER_WINDOW
    centres, envelope = measure.cycle_amplitudes(time, reader, CARRIER, start, end + PERIOD)
    drift, scatter = manchester.envelope_scatter(centres, envelope, start, first_bit, BIT_PERIOD)
    steps = [step - drift for step in manchester.steps_at(centres, envelope, boundaries)]
    correct = manchester.bits_correct(PATTERN, halves, steps, THRESHOLD_PER_SCATTER * scatter, early)

    # settled field, rail and rectified node while the logic runs
    _, settled = measure.window(time, coil, first_bit - 100e-6, first_bit)
    _, running = measure.window(time, rail, release, end)

    # judge start-up before the release and device voltages from zero field
    _, starting = measure.window(time, np.abs(coil), 0, release)
    volts, device, pair, when = device_stress(run, devices)
    rail_peak = rail.max()
    if log_to is not None:
        print(f"whole: mod halves {halves}, early mod {early}, steps less the drift of {100 * drift:.4f}% "
              f"{', '.join(f'{100 * step:.3f}%' for step in steps)}, scatter {100 * scatter:.4f}%", file=log_to)
        print(f"whole: worst device {device}, |v{pair}| {volts:.3f} V at {1e3 * when:.4f} ms", file=log_to)
    return {
        "coil_peak_v": settled.max(),
        "start_coil_peak_v": starting.max(),
        "rail_min_v": running.min(),
        "rail_max_v": running.max(),
        "rail_peak_v": rail_peak,
        "ripple_mv": 1e3 * (running.max() - running.min()),
        "vrect_min_v": measure.window(time, vrect, release, end)[1].min(),
        "bits_correct": correct,
        "envelope_step_pct": 100 * min(abs(step) for step in steps),
        "envelope_drift_pct": 100 * drift,
        "envelope_scatter_pct": 100 * scatter,
        "edge_errors": measure.edge_errors(time, coil, clock, 0.9, release, end, CARRIER),
        "device_margin_v": DEVICE_RATING - volts,
        "stress_margin_v": min(DEVICE_RATING - volts, RAIL_RATING - rail_peak),
    }


def write_table(path, run, names):
    """Write the run's vectors as a table that waveform.read_table reads."""
    data = np.column_stack([column(run, "time")] + [column(run, name) for name in names])
    header = " ".join(["time", *names])
    np.savetxt(path, data, fmt=["%.15g"] + ["%.9g"] * len(names), header=header, comments="")
