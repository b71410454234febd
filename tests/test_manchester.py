import numpy as np
import pytest

from ratedcoil import manchester

PERIOD = 8e-6
BIT = 32 * PERIOD
RISE_ON_LOAD = 140e-6
FALL_OFF_LOAD = 175e-6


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
