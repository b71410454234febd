from pathlib import Path

import pytest

from ratedcoil.waveform import WaveformError, column, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_a_good_table():
    table = read_table(CASES / "good.dat")
    assert list(column(table, "v(vrect)")) == [3.2, 3.1, 3.3]
    assert column(table, "time")[-1] == pytest.approx(2e-6)


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "no such waveform file"),
    ("empty.dat", "empty waveform file"),
    ("garbled.dat", "not a number"),
    ("short_row.dat", "columns where the header has"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / name)


def test_absent_vector_is_named():
    with pytest.raises(WaveformError, match="no vector v\\(clk\\)"):
        column(read_table(CASES / "good.dat"), "v(clk)")
