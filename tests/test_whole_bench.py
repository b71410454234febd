import numpy as np
import pytest

from ratedcoil import whole_bench


@pytest.mark.parametrize("coil_peak, temperature, current", [
    (3.5, 27, 8.8), (5.0, 27, 9.25), (3.5, -40, 6.0), (5.0, -40, 5.8), (3.5, 85, 13.7), (5.0, 85, 14.85)])
def test_first_guess_follows_the_corner_and_the_field(coil_peak, temperature, current):
    assert whole_bench.first_guess_ua(coil_peak, temperature) == pytest.approx(current)


def test_compose_puts_models_and_cells_after_the_title_and_extra_lines_last(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param a=1\n.end\n")
    text = whole_bench.compose(deck, "header.spice", "cells.spice", [".param a=2"]).splitlines()
    assert text == ["title line", ".include header.spice", ".include cells.spice", ".param a=1", ".param a=2", ".end"]


def test_source_nodes_are_the_top_level_voltage_sources_nodes():
    text = """* bench
vdrive drive 0 sin(0 0.5 125k)
Vref REF mid 1.2
+ ac 1
.subckt inner a b
vinner a b 0
.ends inner
rload mid 0 1k
xdut drive mid inner
"""
    assert whole_bench.source_nodes(text) == {"drive", "ref", "mid"}


def test_state_lines_leave_out_driven_nodes():
    settle = {"time": np.array([0.0, 1.0, 2.0]), "v(drive)": np.array([0.0, 0.5, 0.4]),
              "v(coil_a)": np.array([0.0, 1.0, 3.0]), "v(xdut.x1.n#body)": np.array([0.0, 1.0, 1.0]),
              "i(l.xcoil.l1)": np.array([0.0, 1e-3, 2e-3]), "i(l.xcoil.l2)": np.array([0.0, -1e-3, -2e-3])}
    time, lines, currents = whole_bench.state_lines(settle, 1.5, {"drive"})
    assert time == 1.0
    assert lines == [".ic v(coil_a)=1"]
    assert currents == {"il1": pytest.approx(1e-3), "il2": pytest.approx(-1e-3)}
    with pytest.raises(whole_bench.BenchError, match="no point before"):
        whole_bench.state_lines(settle, 0.5, {"drive"})
