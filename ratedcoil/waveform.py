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


def read_raw(path, names=None):
    """Read an ngspice binary raw file of one real transient plot.

    Returns a dict from vector name in lower case to array, with the scale
    under "time". names, when given, keeps only those vectors (and time).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: not a binary raw file (no 'Binary:' line)")
    header = data[:marker].decode(errors="replace").splitlines()

    # read the header
    fields, variables, reading = {}, [], False
    for line in header:
        if reading and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) < 3:
                raise WaveformError(f"{path}: unreadable variable line {line!r}")
            variables.append(words[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
            reading = key.strip().lower() == "variables"
    if "complex" in fields.get("flags", ""):
        raise WaveformError(f"{path}: complex data, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: header lacks the variable or point count") from None
    if len(variables) != count or not variables or variables[0] != "time":
        raise WaveformError(f"{path}: header lists {len(variables)} variables for {count}, or no time scale first")

    # take the values, point by point
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise WaveformError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if points < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    keep = variables if names is None else ["time"] + [name.lower() for name in names]
    table = {}
    for name in keep:
        if name not in variables:
            raise WaveformError(f"{path}: no vector {name}")
        table[name] = values[:, variables.index(name)].copy()
    if not np.all(np.isfinite(table["time"])):
        raise WaveformError(f"{path}: non-finite time")
    return table
