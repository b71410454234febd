import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ratedcoil import netlist

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["rectifier", "bias_reference", "regulator", "clock_comparator", "modulator"]
BEFORE = ROOT / "tests" / "cases" / "drawn_before"
BUILT = ROOT / "build" / "netlist"

PAIR = """** sch_path: pair.sch
**.subckt pair inp inn out vdd vss
XM1 tail inp mid vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM2 tail inn out vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 mult=1 m=1
XM3 mid mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
Cw1 out vss 10f m=1
**.ends
.end
"""


def drawn(text):
    return netlist.drawn_cell(text, "case")


# comparison of two drawings
def test_same_circuit_with_new_internal_names_matches():
    redrawn = PAIR.replace("tail", "net1").replace("mid", "net2")
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn)) == []


def test_device_order_does_not_matter():
    lines = PAIR.splitlines()
    redrawn = "\n".join(lines[:2] + [lines[5], lines[6], lines[4], lines[2], lines[3]] + lines[7:])
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn)) == []


def test_swapped_pins_name_the_device():
    redrawn = PAIR.replace("XM2 tail inn out", "XM2 tail out inn")
    differences = netlist.drawing_differences(drawn(PAIR), drawn(redrawn))
    assert differences and all(line.startswith("XM2:".lower()) for line in differences)


def test_shorted_internal_nets_name_the_device():
    redrawn = PAIR.replace("XM3 mid mid vdd", "XM3 tail mid vdd")
    differences = netlist.drawing_differences(drawn(PAIR), drawn(redrawn))
    assert any(line.startswith("xm3:") for line in differences)


def test_changed_size_names_the_device_and_parameter():
    redrawn = PAIR.replace("L=2 W=4", "L=2 W=5")
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn)) == ["xm3: parameters w differ"]


def test_missing_and_new_devices_are_named():
    redrawn = PAIR.replace("Cw1 out", "Cw2 out")
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn)) == ["cw1 is missing", "cw2 is new"]


def test_port_order_counts():
    redrawn = PAIR.replace("pair inp inn", "pair inn inp")
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn))[0] == "ports inp inn out vdd vss became inn inp out vdd vss"


def test_port_cannot_become_internal_net():
    redrawn = PAIR.replace("Cw1 out vss", "Cw1 net9 vss")
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn)) == ["cw1: pin 1 on net9, expected out (earlier out)"]


def test_drain_and_source_may_swap_on_an_odd_finger_count():
    redrawn = PAIR.replace("XM3 mid mid vdd vdd", "XM3 vdd mid mid vdd")
    assert netlist.drawing_differences(drawn(PAIR), drawn(redrawn)) == []


def test_swap_is_settled_by_the_devices_that_cannot_swap():
    chain = """** sch_path: chain.sch
**.subckt chain vdd vss
XM7 limit x n1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1 mult=1 m=1
XM8 n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 mult=1 m=1
XM9 limit x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=2 mult=1 m=1
**.ends
.end
"""
    redrawn = chain.replace("XM7 limit x n1 vdd", "XM7 n1 x limit vdd")
    assert netlist.drawing_differences(drawn(chain), drawn(redrawn)) == []


def test_drain_and_source_may_not_swap_on_an_even_finger_count():
    case = PAIR.replace("XM3 mid mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1",
                        "XM3 mid mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=2")
    redrawn = case.replace("XM3 mid mid vdd vdd", "XM3 vdd mid mid vdd")
    differences = netlist.drawing_differences(drawn(case), drawn(redrawn))
    assert differences[0] == "xm3: pin 1 joins mid to vdd on vdd"


def test_two_cells_in_one_netlist_fail():
    with pytest.raises(ValueError, match="2 subcircuits"):
        drawn(PAIR + PAIR.replace("pair", "other"))


def earlier_and_present(cell):
    """The cell's netlist from its earlier drawing and from its present one."""
    built = BUILT / f"{cell}.spice"
    assert built.exists(), f"{built} is missing: run make netlists"
    before = netlist.drawn_cell((BEFORE / f"{cell}.spice").read_text(), f"{cell} before")
    return before, netlist.drawn_cell(built.read_text(), f"{cell} now")


# every leaf cell against its drawing before the redraw
@pytest.mark.parametrize("cell", CELLS)
def test_redrawn_cell_is_the_same_circuit(cell):
    print(f"comparing {cell}.spice with the netlist of the earlier drawing")
    before, after = earlier_and_present(cell)
    differences = netlist.drawing_differences(before, after)
    assert not differences, f"{cell} differs from its earlier drawing:\n" + "\n".join(differences)


# the testbenches probe internal nets by name, so a redraw must keep them
@pytest.mark.parametrize("cell", CELLS)
def test_redrawn_cell_keeps_its_net_names(cell):
    print(f"comparing the net names of {cell}.spice with the earlier drawing")
    before, after = earlier_and_present(cell)
    nets_before = {net for element in before[1].values() for net in element.nets}
    nets_after = {net for element in after[1].values() for net in element.nets}
    lost = sorted(nets_before - nets_after)
    new = sorted(nets_after - nets_before)
    assert not lost and not new, f"{cell}: names lost {' '.join(lost)}, new names {' '.join(new)}"


# symbols placed in a schematic
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*name=(\w+)", re.MULTILINE)


def symbol_pins(cell):
    """(name, x, y) of each pin of a cell's symbol, in file order."""
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    return [(name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name in PIN.findall(text)]


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_places_ports_in_the_top_level_order(cell, tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    ports, _ = netlist.drawn_cell((BEFORE / f"{cell}.spice").read_text(), f"{cell} before")
    pins = symbol_pins(cell)
    assert [pin for pin, _, _ in pins] == ports

    # place the symbol with a port on each pin
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=xdut}}"]
    for index, (pin, x, y) in enumerate(pins):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=net_{pin}}}")
    (tmp_path / "placed.sch").write_text("\n".join(lines) + "\n")

    # netlist it with the project's symbols on the library path
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    print(f"netlisting {cell}.sym placed in a schematic")
    (tmp_path / ".xschem").mkdir()
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
                    "-o", str(tmp_path), "--netlist_filename", "placed.spice", str(tmp_path / "placed.sch")],
                   cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)}, check=True, timeout=120)
    instances = [line.split() for line in (tmp_path / "placed.spice").read_text().splitlines()
                 if line.lower().startswith("xdut ")]
    assert instances == [["xdut", *(f"net_{port}" for port in ports), cell]]
