import numpy as np
import pytest

from ratedcoil import whole_post
from ratedcoil.netlist import Device
from ratedcoil.waveform import WaveformError


def table(time, **nets):
    return {"time": np.asarray(time, dtype=float), **{f"v({name})": np.asarray(values, dtype=float)
                                                      for name, values in nets.items()}}


def test_device_stress_finds_the_worst_pair_in_either_order():
    time = [0, 1, 2]
    run = table(time, d=[5.0, 1.0, 1.0], g=[0.5, 0, 5.4], s=[0, 0.1, 0], d2=[0, 0, 0], g2=[0, -5.3, 0])
    devices = [Device("xm1", "nfet", "d", "g", "s", "0"), Device("xm2", "pfet", "d2", "g2", "0", "0")]
    for order in (devices, devices[::-1]):
        assert whole_post.device_stress(run, order) == (pytest.approx(5.4), "xm1", "gs", 2.0)
    assert whole_post.device_stress(run, devices[1:]) == (pytest.approx(5.3), "xm2", "gs", 1.0)
    early = table(time, d=[5.0, 1.0, 1.0], g=[0, 0, 0], s=[0, 0, 0])
    assert whole_post.device_stress(early, devices[:1]) == (pytest.approx(5.0), "xm1", "gd", 0.0)


def test_device_stress_fails_a_device_stressed_only_gate_to_body():
    time = [0, 1, 2]
    run = table(time, d=[0, 6.0, 0.2], g=[0, 6.0, 0.2], s=[0, 6.0, 0.2], w=[0, 0, 0])
    devices = [Device("xm1", "nfet", "d", "g", "s", "w")]
    volts, device, pair, when = whole_post.device_stress(run, devices)
    assert (volts, device, pair, when) == (pytest.approx(6.0), "xm1", "gb", 1.0)
    assert whole_post.DEVICE_RATING - volts < 0


def test_device_stress_needs_devices_and_their_nets():
    with pytest.raises(WaveformError, match="no g5v0d10v5 device"):
        whole_post.device_stress(table([0, 1], d=[0, 1]), [])
    with pytest.raises(WaveformError, match="no vector v\\(x\\)"):
        whole_post.device_stress(table([0, 1], d=[0, 1]), [Device("xm1", "nfet", "d", "x", "0", "0")])
