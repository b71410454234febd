import numpy as np
import pytest

from ratedcoil import measure

CARRIER = 125e3


def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(20e-9, 150e-9, int(stop / 50e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_ripple_of_a_known_sine():
    time = uneven_time(100e-6)
    rail = 1.8 + 0.005 * np.sin(2 * np.pi * 250e3 * time)
    assert measure.ripple_pp(time, rail, 10e-6, 90e-6) == pytest.approx(0.010, rel=0.01)


def test_cycle_amplitude_ignores_the_time_step():
    time = uneven_time(200e-6)
    wave = 3.0 * np.sin(2 * np.pi * CARRIER * time + 0.4)
    _, amplitudes = measure.cycle_amplitudes(time, wave, CARRIER, 16e-6, 192e-6)
    assert len(amplitudes) == 22
    assert amplitudes == pytest.approx(3.0, rel=2e-3)


def clock_from(time, edges, width=2e-6):
    return np.where(np.any([(time >= edge) & (time < edge + width) for edge in edges], axis=0), 1.8, 0.0)


def test_edge_errors_count_missing_and_extra_edges():
    time = np.arange(0, 200e-6, 20e-9)
    coil = np.sin(2 * np.pi * CARRIER * time)
    edges = list(np.arange(25) * 8e-6 + 1.5e-6)
    assert measure.edge_errors(time, coil, clock_from(time, edges), 0.9, 0, 200e-6, CARRIER) == 0
    missing = edges[:10] + edges[11:]
    assert measure.edge_errors(time, coil, clock_from(time, missing), 0.9, 0, 200e-6, CARRIER) == 1
    extra = sorted(edges + [edges[5] + 4e-6])
    assert measure.edge_errors(time, coil, clock_from(time, extra), 0.9, 0, 200e-6, CARRIER) == 1


def test_stress_margin_takes_the_widest_spread_in_either_order():
    time = np.linspace(0, 1, 11)
    high = np.where(time > 0.5, 5.2, 4.0)
    low = np.where(time > 0.5, -0.2, 0.0)
    ground = np.zeros_like(time)
    assert measure.stress_margin(5.5, [high, low, ground]) == pytest.approx(0.1)
    assert measure.stress_margin(5.5, [ground, low, high]) == pytest.approx(0.1)
    assert measure.stress_margin(5.5, [ground, high]) == pytest.approx(0.3)


def test_crossings_split_by_direction():
    time = np.linspace(0, 10e-6, 11)
    wave = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 1.8, 0.0, 0.0, 0.0])
    assert measure.rising_crossings(time, wave, 0.9) == pytest.approx([1.5e-6, 6.5e-6])
    assert measure.falling_crossings(time, wave, 0.9) == pytest.approx([4.5e-6, 7.5e-6])
