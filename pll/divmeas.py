"""Divider counts and delay from sampled waveforms."""

import math

import numpy as np


class DividerError(ValueError):
    pass


def _samples(time, values, name):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise DividerError(f"{name} holds a value that is not a number: {error}") from error
    if time.ndim != 1 or time.shape != values.shape:
        raise DividerError(f"{name}: time and values differ in shape")
    if time.size < 3:
        raise DividerError(f"{name} has fewer than 3 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DividerError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise DividerError(f"{name}: time does not increase")
    return time, values


def rising_edges(time, values, vdd, name="signal"):
    """Times where values rises through vdd/2, interpolated.

    An edge counts only when the signal has been below 0.4 vdd since the last one, so
    ringing at the threshold gives one edge and a droop that a gate would read as a
    low level gives a new one.
    """
    time, values = _samples(time, values, name)
    if not vdd > 0:
        raise DividerError(f"supply {vdd} must be positive")
    half, low = 0.5 * vdd, 0.4 * vdd
    edges = []
    armed = values[0] < low
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if after < low:
            armed = True
        if armed and before < half <= after:
            fraction = (half - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def period_counts(clock_edges, output_edges, settle=1):
    """Input edges in each output period, after the first settle output edges.

    The first output edge after reset comes from a counter that has not yet fallen
    into its cycle, so by default the first counted period starts at the second edge.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)[settle:]
    counts = []
    for start, stop in zip(output_edges[:-1], output_edges[1:]):
        counts.append(int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop))))
    return counts


def miscounts(counts, divide, expected):
    """Periods that are not divide input periods, with each missing period counted."""
    if divide < 2 or expected < 1:
        raise DividerError(f"divide {divide} and expected periods {expected} are out of range")
    wrong = sum(1 for count in counts if count != divide)
    return wrong + max(0, expected - len(counts))


def divider_delay(clock_edges, middle_edges, output_edges):
    """Mean delay from the input edge that causes each output edge to that edge.

    Each output edge is traced back to the last middle edge (the prescaler output)
    before it, and that one to the last input edge before it, so each hop must be
    shorter than its own period.
    """
    clock_edges, middle_edges, output_edges = (np.asarray(edges, dtype=float) for edges in
                                               (clock_edges, middle_edges, output_edges))
    delays = []
    for edge in output_edges:
        middle = middle_edges[middle_edges < edge]
        if middle.size == 0:
            continue
        clock = clock_edges[clock_edges < middle[-1]]
        if clock.size == 0:
            continue
        delays.append(edge - clock[-1])
    if not delays:
        raise DividerError("no output edge can be traced back to an input edge")
    return float(np.mean(delays))


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then names."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DividerError(f"cannot read {path}: {error}") from error
    if data.shape[1] != len(names) + 1:
        raise DividerError(f"{path} has {data.shape[1]} columns, expected {len(names) + 1}")
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise DividerError(f"{path} holds too few rows or a value that is not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def fastest_codes(codes):
    """(range, band) codes that no other code beats on both range and band.

    A higher range code adds starving current and a higher band code removes bank
    capacitance, so only these codes can give the highest frequency.
    """
    codes = sorted(set(tuple(code) for code in codes))
    if not codes:
        raise DividerError("no seed code was given")
    return [code for code in codes
            if not any(other != code and other[0] >= code[0] and other[1] >= code[1] for other in codes)]


def highest(frequencies):
    """Highest of a mapping of seeds to frequencies, with its key."""
    if not frequencies:
        raise DividerError("no frequency was measured")
    for key, value in frequencies.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DividerError(f"{key}: {value} is not a positive frequency")
    key = max(frequencies, key=lambda item: frequencies[item])
    return key, frequencies[key]
