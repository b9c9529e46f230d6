"""Lock, phase error, spur and power of a simulated loop."""

import math

import numpy as np

from pll.waves import WaveError, crossings


def phase_errors(time, ref, fb, level, period):
    """Feedback edge minus reference edge, one value a reference cycle.

    Each rising reference edge is paired with the nearest rising feedback edge, so a
    positive error means the feedback lags.
    """
    ref_edges = crossings(time, ref, level, rising=True)
    fb_edges = crossings(time, fb, level, rising=True)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise WaveError(f"too few edges: {ref_edges.size} reference, {fb_edges.size} feedback")
    pairs = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            pairs.append((edge, nearest - edge))
    if not pairs:
        raise WaveError("no feedback edge lies within half a period of a reference edge")
    pairs = np.array(pairs)
    return pairs[:, 0], pairs[:, 1]


def settled_error(errors, window):
    """Mean phase error over the last window cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window:
        raise WaveError(f"only {errors.size} cycles, fewer than the window of {window}")
    return float(np.mean(errors[-window:]))


def locked_cycles(errors, window, tolerance, limit):
    """Trailing reference cycles whose error stays within tolerance of the settled error.

    A loop whose settled error is beyond limit is not locked, and gives 0.
    """
    errors = np.asarray(errors, dtype=float)
    final = settled_error(errors, window)
    if abs(final) > limit:
        return 0
    count = 0
    for error in errors[::-1]:
        if abs(error - final) > tolerance:
            break
        count += 1
    return count


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone over whole periods between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise WaveError("the window holds no whole period of the tone")
    stop = start + periods / frequency
    slack = 1e-3 / frequency
    if time[0] > start + slack or time[-1] < stop - slack:
        raise WaveError(f"the waveform does not cover {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return float(math.hypot(in_phase, quadrature))


def spur_dbc(ripple, kvco, fref):
    """Reference sideband of a tone of peak ripple on the control voltage.

    Narrow-band FM gives each sideband a level of beta/2, with beta = Kvco ripple / fref.
    """
    if ripple <= 0 or kvco <= 0 or fref <= 0:
        raise ValueError("ripple, Kvco and reference frequency must be positive")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is negative when it delivers."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time[0] > start or time[-1] < stop or stop <= start:
        raise WaveError(f"the waveform does not cover {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 20001)
    return float(-vdd * np.mean(np.interp(grid, time, current)))
