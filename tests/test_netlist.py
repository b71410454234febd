import pytest

from ratedcoil import netlist

CELLS = """
* two levels of subcircuits
.subckt pair in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XM2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4
XM3 out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends
.subckt top a b supply vss
x1 a mid supply vss pair
x2 mid b supply vss pair
.ends
"""


def test_devices_carry_hierarchical_names_and_nets():
    devices = netlist.thick_oxide_devices(netlist.subcircuits(CELLS), "top", "xdut", ["in", "out", "vdd", "0"])
    assert [device.name for device in devices] == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"]
    first, second = devices[0], devices[3]
    assert (first.drain, first.gate, first.source, first.body) == ("xdut.mid", "in", "0", "0")
    assert (second.drain, second.gate, second.source) == ("out", "xdut.mid", "vdd")
    assert second.model == "sky130_fd_pr__pfet_g5v0d10v5"


def test_wrong_port_count_fails():
    with pytest.raises(ValueError, match="3 connections for the 4 ports of top"):
        netlist.thick_oxide_devices(netlist.subcircuits(CELLS), "top", "xdut", ["in", "out", "vdd"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="not closed"):
        netlist.subcircuits(".subckt open a b\nr1 a b 1k\n")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    with pytest.raises(ValueError, match="no subcircuit nothere"):
        netlist.read_devices([path], "nothere", "xdut", [])
