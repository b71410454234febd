"""Waveform tables written by ngspice."""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or unreadable."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, with the scale under "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: empty waveform file (need a header and at least two rows)")

    names = lines[0].split()
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: header does not start with the time scale: {lines[0][:80]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line[:80]!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """One vector of a table, with a clear error when it is absent."""
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name} among {', '.join(sorted(table))}") from None
