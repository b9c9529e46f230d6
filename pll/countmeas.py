"""Counts, windows and the slow output of the fast counter, from sampled waveforms."""

import math

import numpy as np

from pll import waves

BITS = 12
# a bit reads as a level only below or above these fractions of the supply
LOW, HIGH = 0.2, 0.8


class CountError(ValueError):
    pass


def edges(time, values, vdd, rising, name):
    """Crossings of half supply, rising or falling."""
    try:
        return waves.crossings(time, values, vdd / 2, rising=rising)
    except waves.WaveError as error:
        raise CountError(f"{name}: {error}") from error


def windows(time, busy, vdd):
    """(rise, fall) times of every high stretch of busy, which must start and end low."""
    if not vdd > 0:
        raise CountError(f"supply {vdd} must be positive")
    rises = edges(time, busy, vdd, True, "busy")
    falls = edges(time, busy, vdd, False, "busy")
    if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise CountError(f"busy has {rises.size} rising and {falls.size} falling edges that do not pair")
    return list(zip(rises.tolist(), falls.tolist()))


def tap_cycles(tap_edges, start, stop):
    """Rising tap edges after start and up to stop."""
    tap_edges = np.asarray(tap_edges, dtype=float)
    return int(np.count_nonzero((tap_edges > start) & (tap_edges <= stop)))


def read_count(levels, vdd):
    """The count from the q voltages, LSB first; a bit between the levels cannot be read."""
    levels = list(levels)
    if len(levels) != BITS:
        raise CountError(f"{len(levels)} bits given, expected {BITS}")
    count = 0
    for index, level in enumerate(levels):
        if not (isinstance(level, (int, float, np.floating)) and math.isfinite(level)):
            raise CountError(f"q{index} = {level!r} is not a voltage")
        if level >= HIGH * vdd:
            count |= 1 << index
        elif level > LOW * vdd:
            raise CountError(f"q{index} sits at {level:.3f} V, neither low nor high")
    return count


def sample(time, values, at):
    """Value at a time inside the run, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise CountError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, values))


def judge(count, cycles, frequency, window):
    """Error of a window's count: whether it differs from the tap cycles seen, or by more
    than one from frequency times window."""
    expected = frequency * window
    return count != cycles or abs(count - expected) > 1


def worst(values):
    """The value farthest from zero, with its key."""
    if not values:
        raise CountError("no values to pick the worst from")
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise CountError(f"{key}: {value!r} is not a number")
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def slow_periods(tap_edges, slow_edges, ratio=16, settle=1):
    """Tap cycles in each whole period of slow after the first settle edges, and how many
    of them are not ratio."""
    slow_edges = np.asarray(slow_edges, dtype=float)[settle:]
    if slow_edges.size < 2:
        raise CountError(f"slow has {slow_edges.size} rising edges after the first {settle}")
    counts = [tap_cycles(tap_edges, start, stop) for start, stop in zip(slow_edges[:-1], slow_edges[1:])]
    return counts, sum(1 for count in counts if count != ratio)
