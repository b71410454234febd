import numpy as np
import pytest

from ratedcoil import manchester, measure

PERIOD = 8e-6
BIT = 32 * PERIOD
RISE_ON_LOAD = 140e-6
FALL_OFF_LOAD = 175e-6
PATTERN = [1, 1, 0, 1]
RIGHT_HALVES = [1, 0, 1, 0, 0, 1, 1, 0]
# put the 32nd carrier edge on the first bit of reader_envelope
RELEASE = 1e-3 - 31.5 * PERIOD


def reader_envelope(bits, step=0.02, rises_with_load=True, settle=1e-3):
    """Envelope per carrier cycle: the load pulls it one way with one time constant and releases it with the other."""
    load = []
    for bit in bits:
        load += [bit] * 16 + [1 - bit] * 16
    load = [0] * int(settle / PERIOD) + load
    level, levels = 1.0, []
    for on in load:
        target = 1.0 + step if on else 1.0
        constant = RISE_ON_LOAD if on else FALL_OFF_LOAD
        level += (target - level) * (1 - np.exp(-PERIOD / constant))
        levels.append(level if rises_with_load else 2.0 - level)
    centres = (np.arange(len(levels)) + 0.5) * PERIOD
    return centres, np.array(levels), settle


@pytest.mark.parametrize("bits", [[1, 1, 0, 1], [0, 0, 1, 0], [1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 0]])
@pytest.mark.parametrize("rises_with_load", [True, False])
def test_decodes_known_bits_in_both_polarities(bits, rises_with_load):
    centres, envelope, first = reader_envelope(bits, rises_with_load=rises_with_load)
    decoded, steps = manchester.decode(centres, envelope, first, BIT, len(bits), rises_with_load=rises_with_load)
    assert decoded == bits
    assert min(abs(step) for step in steps) > 0.002


def test_wrong_polarity_inverts_every_bit():
    centres, envelope, first = reader_envelope([1, 1, 0, 1])
    decoded, _ = manchester.decode(centres, envelope, first, BIT, 4, rises_with_load=False)
    assert decoded == [0, 0, 1, 0]


def test_first_one_after_a_settled_field():
    # whole-half means read this first '1' as a '0', because the slow fall drags into the off half
    centres, envelope, first = reader_envelope([1, 0, 0, 0])
    decoded, steps = manchester.decode(centres, envelope, first, BIT, 4)
    assert decoded[0] == 1
    assert steps[0] > 0


def test_step_scales_with_the_envelope_step():
    centres, envelope, first = reader_envelope([1, 1, 0, 1], step=0.02)
    _, small = manchester.decode(centres, envelope, first, BIT, 4)
    centres, envelope, first = reader_envelope([1, 1, 0, 1], step=0.04)
    _, large = manchester.decode(centres, envelope, first, BIT, 4)
    assert np.mean(np.abs(large)) / np.mean(np.abs(small)) == pytest.approx(2.0, rel=0.05)


def test_missing_samples_fail():
    centres, envelope, first = reader_envelope([1, 1, 0, 1])
    with pytest.raises(ValueError, match="no envelope samples"):
        manchester.decode(centres, envelope, first, BIT, 8)


def edge(number):
    return RELEASE + (number - 0.5) * PERIOD


def logic_waves(halves, delay=0.1 * PERIOD):
    """clk_bit and mod on a fine grid, up to just past the last half-bit boundary."""
    time = np.arange(RELEASE - 20e-6, edge(len(halves) * 16 + 34), 0.1e-6)
    count = np.clip(np.floor((time - RELEASE) / PERIOD + 0.5), 0, None).astype(int)
    clk_bit = 1.8 * ((count // 16) % 2)
    late = np.clip(np.floor((time - delay - RELEASE) / PERIOD + 0.5), 0, None).astype(int) // 16 - 2
    levels = np.array(list(halves) + [0])
    mod = 1.8 * np.where(late >= 0, levels[np.clip(late, 0, len(halves))], 0)
    return time, clk_bit, mod


def boundaries_of(time, clk_bit, bits=4):
    rising = measure.rising_crossings(time, clk_bit, 0.9)
    falling = measure.falling_crossings(time, clk_bit, 0.9)
    return manchester.half_bit_boundaries(rising, falling, bits)


def counted(time, clk_bit, mod, threshold=0.004):
    boundaries = boundaries_of(time, clk_bit)
    halves = manchester.mod_halves(time, mod, boundaries, PERIOD)
    early = manchester.mod_high_early(time, mod, RELEASE, boundaries[0])
    centres, envelope, _ = reader_envelope(PATTERN)
    _, steps = manchester.decode(centres, envelope, boundaries[0], BIT, len(PATTERN))
    return manchester.bits_correct(PATTERN, halves, steps, threshold, early)


def test_boundaries_start_at_the_first_falling_edge():
    time, clk_bit, _ = logic_waves(RIGHT_HALVES)
    boundaries = boundaries_of(time, clk_bit)
    assert boundaries == pytest.approx([edge(32 + 16 * k) for k in range(9)], abs=0.1e-6)


def test_missing_clk_bit_edge_fails():
    time, clk_bit, _ = logic_waves(RIGHT_HALVES)
    rising = measure.rising_crossings(time, clk_bit, 0.9)
    falling = measure.falling_crossings(time, clk_bit, 0.9)
    manchester.half_bit_boundaries(rising, falling, 4)
    with pytest.raises(ValueError, match="an edge is missing"):
        manchester.half_bit_boundaries(np.delete(rising, 2), falling, 4)


def test_right_run_counts_every_bit():
    time, clk_bit, mod = logic_waves(RIGHT_HALVES)
    boundaries = boundaries_of(time, clk_bit)
    assert manchester.mod_halves(time, mod, boundaries, PERIOD) == RIGHT_HALVES
    assert not manchester.mod_high_early(time, mod, RELEASE, boundaries[0])
    assert counted(time, clk_bit, mod) == 4


def test_wrong_mod_half_is_not_counted():
    halves = list(RIGHT_HALVES)
    halves[5] = 0
    assert counted(*logic_waves(halves)) == 3


@pytest.mark.parametrize("delay, expected", [(0.9 * PERIOD, 4), (1.5 * PERIOD, 0)])
def test_mod_may_lag_its_boundary_by_one_cycle(delay, expected):
    assert counted(*logic_waves(RIGHT_HALVES, delay=delay)) == expected


def test_glitch_inside_a_half_reads_none():
    time, clk_bit, mod = logic_waves(RIGHT_HALVES)
    mod[(time > edge(72)) & (time < edge(72) + 2e-6)] = 0.0
    assert manchester.mod_halves(time, mod, boundaries_of(time, clk_bit), PERIOD)[2] is None
    assert counted(time, clk_bit, mod) == 3


def test_early_mod_counts_no_bit():
    time, clk_bit, mod = logic_waves(RIGHT_HALVES)
    mod[(time > edge(31)) & (time < edge(32))] = 1.8
    assert manchester.mod_high_early(time, mod, RELEASE, boundaries_of(time, clk_bit)[0])
    assert counted(time, clk_bit, mod) == 0


@pytest.mark.parametrize("steps, expected", [
    ([0.015, 0.015, -0.015, 0.015], 4),
    ([0.015, 0.009, -0.015, 0.015], 3),
    ([0.015, 0.015, -0.009, 0.015], 3),
    ([0.015, 0.015, 0.015, 0.015], 3),
    ([-0.015, 0.015, -0.015, 0.015], 3),
])
def test_steps_count_with_the_right_sign_beyond_the_threshold(steps, expected):
    assert manchester.bits_correct(PATTERN, RIGHT_HALVES, steps, 0.01, False) == expected


def test_scatter_of_a_known_ripple_beside_a_drift():
    centres = (np.arange(400) + 0.5) * PERIOD
    ripple = 1.0 + 0.001 * np.sin(2 * np.pi * centres / BIT)
    drift, scatter = manchester.envelope_scatter(centres, ripple, 0, centres[-1], BIT)
    assert scatter == pytest.approx(0.002, rel=0.03)
    assert abs(drift) < 1e-4
    falling = ripple - 0.0005 * centres / (BIT / 2)
    drift, scatter = manchester.envelope_scatter(centres, falling, 0, centres[-1], BIT)
    assert drift == pytest.approx(0.0005, rel=0.05)
    assert scatter == pytest.approx(0.002, rel=0.05)


def test_a_steady_drift_has_no_scatter():
    centres = (np.arange(200) + 0.5) * PERIOD
    drift, scatter = manchester.envelope_scatter(centres, 1.0 + 0.0002 * centres / (BIT / 2), 0, centres[-1], BIT)
    assert drift == pytest.approx(-0.0002, rel=0.01)
    assert scatter < 1e-6


@pytest.mark.parametrize("first, second", [(0.004, -0.002), (-0.002, 0.004)])
def test_scatter_takes_the_largest_deviation_in_either_order(first, second):
    envelope = np.ones(160)
    envelope[30:38] += first
    envelope[110:118] += second
    centres = (np.arange(len(envelope)) + 0.5) * PERIOD
    _, scatter = manchester.envelope_scatter(centres, envelope, 0, centres[-1], BIT)
    assert scatter == pytest.approx(0.004, rel=0.05)


def test_scatter_needs_a_window_longer_than_a_half():
    centres = (np.arange(100) + 0.5) * PERIOD
    with pytest.raises(ValueError, match="too short"):
        manchester.envelope_scatter(centres, np.ones(100), 0, BIT / 2, BIT)
