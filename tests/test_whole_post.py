import numpy as np
import pytest

from ratedcoil import whole_post
from ratedcoil.netlist import Device
from ratedcoil.waveform import WaveformError


def table(time, **nets):
    return {"time": np.asarray(time, dtype=float), **{f"v({name})": np.asarray(values, dtype=float)
                                                      for name, values in nets.items()}}


def test_joined_takes_the_settle_then_the_shifted_run():
    settle = table([0, 1, 2, 3], a=[0, 1, 2, 3])
    run = table([0, 0, 0.5, 1.5], a=[2, 2, 7, 8])
    time, values = whole_post.joined(settle, run, 2, "v(a)")
    assert list(time) == [0, 1, 2, 2.5, 3.5]
    assert list(values) == [0, 1, 2, 7, 8]


def test_device_stress_finds_the_worst_pair_in_either_order():
    time = [0, 1, 2]
    first = table(time, d=[5.0, 1.0, 1.0], g=[0.5, 0, 0], s=[0, 0.1, 0], d2=[0, 0, 0], g2=[0, -5.3, 0])
    second = table(time, d=[1.0, 1.0, 1.0], g=[4.0, 0, 5.4], s=[0, 0, 0], d2=[0, 0, 0], g2=[0, 0, 0])
    devices = [Device("xm1", "nfet", "d", "g", "s", "0"), Device("xm2", "pfet", "d2", "g2", "0", "0")]
    for parts in ([first, second], [second, first]):
        for order in (devices, devices[::-1]):
            assert whole_post.device_stress(parts, order) == (pytest.approx(5.4), "xm1", "gs", 2.0)
    assert whole_post.device_stress([first], devices) == (pytest.approx(5.3), "xm2", "gs", 1.0)
    assert whole_post.device_stress([first], devices[:1]) == (pytest.approx(5.0), "xm1", "ds", 0.0)


def test_device_stress_needs_devices_and_their_nets():
    with pytest.raises(WaveformError, match="no g5v0d10v5 device"):
        whole_post.device_stress([table([0, 1], d=[0, 1])], [])
    with pytest.raises(WaveformError, match="no vector v\\(x\\)"):
        whole_post.device_stress([table([0, 1], d=[0, 1])], [Device("xm1", "nfet", "d", "x", "0", "0")])



def test_device_stress_fails_a_device_stressed_only_gate_to_body():
    time = [0, 1, 2]
    parts = [table(time, d=[0, 6.0, 0.2], g=[0, 6.0, 0.2], s=[0, 6.0, 0.2], w=[0, 0, 0])]
    devices = [Device("xm1", "nfet", "d", "g", "s", "w")]
    volts, device, pair, when = whole_post.device_stress(parts, devices)
    assert (volts, device, pair, when) == (pytest.approx(6.0), "xm1", "gb", 1.0)
    assert whole_post.DEVICE_RATING - volts < 0


def test_split_at_keeps_the_settle_to_the_restart_and_shifts_the_run():
    settle = table([0, 1, 2, 3], a=[0, 7.0, 1, 9.0])
    run = table([0, 0.5, 1], a=[1, 1, 6.5])
    first, second = whole_post.split_at(settle, run, 2)
    assert list(first["time"]) == [0, 1, 2] and list(first["v(a)"]) == [0, 7.0, 1]
    assert list(second["time"]) == [2, 2.5, 3] and list(second["v(a)"]) == [1, 1, 6.5]
    devices = [Device("xm1", "nfet", "a", "0", "0", "0")]
    assert whole_post.device_stress([first, second], devices) == (pytest.approx(7.0), "xm1", "gd", 1.0)
    assert whole_post.device_stress([second, first], devices) == (pytest.approx(7.0), "xm1", "gd", 1.0)
    assert whole_post.device_stress([second], devices) == (pytest.approx(6.5), "xm1", "gd", 3.0)
