"""Edges, periods and phase of simulated waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale, as named arrays.

    The first column is time; names label the columns after it, in order.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise WaveError(f"{path}: expected {len(names) + 1} columns and 2 rows or more, "
                        f"got shape {data.shape}")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, index + 1]
    return waves


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    if not np.all(np.isfinite(value)):
        raise WaveError("waveform holds a value that is not finite")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, skip=2):
    """Mean frequency from rising crossings, after skipping the first few."""
    edges = crossings(time, value, level, rising=True)[skip:]
    if edges.size < 3:
        raise WaveError(f"only {edges.size} rising edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, skip=2):
    """Mean high fraction over whole periods, rise to rise."""
    rises = crossings(time, value, level, rising=True)[skip:]
    falls = crossings(time, value, level, rising=False)
    if rises.size < 3:
        raise WaveError(f"only {rises.size} rising edges after skipping {skip}")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveError(f"period at {start:g} s has {inside.size} falling edges")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def read_raw_point(path):
    """Values of the first point of an ngspice ASCII raw file, by lower-case variable name.

    The header must give the variable count, list that many variables and then the
    values, each point a line with its index and first value and one line a variable after.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    head, sep, values = text.partition("\nValues:\n")
    if not sep:
        raise WaveError(f"{path}: no Values section; the file may not be an ASCII raw file")
    count = [line for line in head.splitlines() if line.startswith("No. Variables:")]
    listed = head.partition("\nVariables:\n")[2].splitlines()
    if len(count) != 1 or not listed:
        raise WaveError(f"{path}: no variable count or list")
    try:
        total = int(count[0].split(":", 1)[1])
        names = [line.split()[1].lower() for line in listed]
        fields = values.split()
        first = int(fields[0])
        numbers = [float(field) for field in fields[1:1 + total]]
    except (ValueError, IndexError) as error:
        raise WaveError(f"{path}: unreadable raw file: {error}") from error
    if first != 0:
        raise WaveError(f"{path}: the first point is not point 0")
    if len(names) != total or len(numbers) != total:
        raise WaveError(f"{path}: {total} variables declared, {len(names)} listed and {len(numbers)} values read")
    if not all(np.isfinite(numbers)):
        raise WaveError(f"{path}: a value is not finite")
    return dict(zip(names, numbers))
