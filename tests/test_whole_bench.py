import pytest

from ratedcoil import whole_bench


@pytest.mark.parametrize("coil_peak, temperature, current", [
    (3.5, 27, 8.8), (5.0, 27, 8.65), (3.5, -40, 6.2), (5.0, -40, 5.35), (3.5, 85, 12.2), (5.0, 85, 12.15)])
def test_first_guess_follows_the_corner_and_the_field(coil_peak, temperature, current):
    assert whole_bench.first_guess_ua(coil_peak, temperature) == pytest.approx(current)


def test_compose_puts_models_and_cells_after_the_title_and_extra_lines_last(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param a=1\n.end\n")
    text = whole_bench.compose(deck, "header.spice", "cells.spice", [".param a=2"]).splitlines()
    assert text == ["title line", ".include header.spice", ".include cells.spice", ".param a=1", ".param a=2", ".end"]

