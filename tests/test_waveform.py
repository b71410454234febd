from pathlib import Path

import numpy as np
import pytest

from ratedcoil.waveform import WaveformError, column, read_raw, read_table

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


def raw_bytes(names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_reads_a_binary_raw_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(vdd18)", "v(xdut.mod)"], [[0, 1.8, 0], [1e-6, 1.79, 1.8], [2e-6, 1.81, 0]]))
    table = read_raw(path)
    assert list(table["v(vdd18)"]) == [1.8, 1.79, 1.81]
    assert list(read_raw(path, ["v(xdut.mod)"])) == ["time", "v(xdut.mod)"]


@pytest.mark.parametrize("content, message", [
    (b"Title: test\nNo. Points: 2\n", "no 'Binary:' line"),
    (raw_bytes(["time", "v(a)"], [[0, 1], [1e-6, 2]], points=3), "bytes of data for 3 points"),
    (raw_bytes(["v(a)", "time"], [[0, 1], [1e-6, 2]]), "no time scale first"),
])
def test_bad_raw_files_fail(tmp_path, content, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(WaveformError, match=message):
        read_raw(path)


def test_missing_raw_file_and_vector_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such raw file"):
        read_raw(tmp_path / "missing.raw")
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [[0, 1], [1e-6, 2]]))
    with pytest.raises(WaveformError, match="no vector v\\(b\\)"):
        read_raw(path, ["v(b)"])
