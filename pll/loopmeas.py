"""Lock, phase error, spur and power of a simulated loop."""

import math

import numpy as np

from pll.waves import WaveError, crossings

LOCK_TOLERANCE = 1e-12


def _series(edges, errors):
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.shape != errors.shape:
        raise WaveError("edges and errors must be equal one-dimensional arrays")
    if edges.size < 2:
        raise WaveError(f"only {edges.size} compared cycles")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise WaveError("an edge time or phase error is not finite")
    if np.any(np.diff(edges) <= 0):
        raise WaveError("edge times do not rise")
    return edges, errors


def phase_errors(time, ref, fb, level, period):
    """Feedback edge minus reference edge, one value a reference cycle.

    Each rising reference edge is paired with the nearest rising feedback edge, so a
    positive error means the feedback lags. A reference edge with no feedback edge
    within half a period is left out.
    """
    ref_edges = crossings(time, ref, level, rising=True)
    fb_edges = crossings(time, fb, level, rising=True)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise WaveError(f"too few edges: {ref_edges.size} reference, {fb_edges.size} feedback")
    edges, errors = nearest_pairs(ref_edges, fb_edges, period)
    if not edges.size:
        raise WaveError("no feedback edge lies within half a period of a reference edge")
    return edges, errors


def nearest_pairs(ref_edges, fb_edges, period):
    """Each reference edge with the nearest feedback edge's lag, where that lies within half a period."""
    pairs = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            pairs.append((edge, nearest - edge))
    pairs = np.array(pairs, dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def lock_start(edges, errors, span, period, tolerance=LOCK_TOLERANCE):
    """Index of the first cycle from which the loop stays locked to the end, or None.

    A cycle is locked when the run covers span before it without a missing cycle and
    the errors over that span, itself included, lie within tolerance of each other.
    A loop counts as locked only from such a cycle on, so a swing or the filter zero's
    slow tail never passes while it still moves the error by tolerance over the span.
    """
    edges, errors = _series(edges, errors)
    if not (span > 0 and period > 0 and tolerance > 0):
        raise ValueError("span, period and tolerance must be positive")

    # break the run at missing cycles
    gaps = np.nonzero(np.diff(edges) > 1.5 * period)[0]
    first = gaps[-1] + 1 if gaps.size else 0

    start = None
    for index in range(edges.size - 1, first - 1, -1):
        window = np.nonzero((edges >= edges[index] - span) & (np.arange(edges.size) <= index))[0]
        if window[0] < first or edges[index] - edges[first] < span - period / 2:
            break
        values = errors[window]
        if values.max() - values.min() >= tolerance:
            break
        start = index
    return start


def lock_figures(edges, errors, span, period, tolerance=LOCK_TOLERANCE):
    """Locked cycles, and for a locked loop the static phase error over the locked stretch.

    Returns a dict with locked_cycles, and with lock_time and spe when the loop locked.
    """
    edges, errors = _series(edges, errors)
    start = lock_start(edges, errors, span, period, tolerance)
    if start is None:
        return {"locked_cycles": 0}
    return {"locked_cycles": int(edges.size - start), "lock_time": float(edges[start]),
            "spe": float(np.mean(errors[start:]))}


def largest_departure(errors):
    """The signed change from the first error to the one furthest from it."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise WaveError("two phase errors or more are needed")
    if not np.all(np.isfinite(errors)):
        raise WaveError("a phase error is not finite")
    change = errors - errors[0]
    return float(change[np.argmax(np.abs(change))])


def tone_amplitude(time, value, frequency, start, stop, detrend=False):
    """Peak amplitude of one tone over whole periods between start and stop.

    With detrend, a straight line fitted over the window is taken off first, so that a
    slow drift of the waveform adds nothing at the tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    if not np.all(np.isfinite(value)):
        raise WaveError("waveform holds a value that is not finite")
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise WaveError("the window holds no whole period of the tone")
    stop = start + periods / frequency
    slack = 1e-3 / frequency
    if time[0] > start + slack or time[-1] < stop - slack:
        raise WaveError(f"the waveform does not cover {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    samples = np.interp(grid, time, value)
    if detrend:
        samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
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


def miscounts(ring_edges, divider_edges, divide):
    """Divider periods that do not hold exactly divide ring periods.

    Ring rising edges are counted in each interval between two divider rising edges,
    the first edge left out and the second counted.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise WaveError(f"only {divider_edges.size} divider edges")
    if ring_edges.size < divide:
        raise WaveError(f"only {ring_edges.size} ring edges")
    if ring_edges[0] > divider_edges[0] or ring_edges[-1] < divider_edges[-1]:
        raise WaveError("the ring edges do not span the divider periods")
    counts = np.diff(np.searchsorted(ring_edges, divider_edges, side="right"))
    return int(np.count_nonzero(counts != divide)), counts.tolist()


def filter_charge(values, cpout, c2, vctrl):
    """Charge held on the filter's three capacitors."""
    return (values["C1"] * np.asarray(cpout, dtype=float) + values["C2"] * np.asarray(c2, dtype=float)
            + values["C3"] * np.asarray(vctrl, dtype=float))


def wrong_corrections(base, shifted, sign):
    """Cycles whose charge step differs from the base run's with the wrong sign.

    base and shifted hold the filter charge before the first compared edge and after each
    compared edge. A reference edge moved early must add charge (sign +1), one moved late
    must take it away (sign -1). sign is one value for every cycle or one a cycle.
    """
    base = np.asarray(base, dtype=float)
    shifted = np.asarray(shifted, dtype=float)
    if base.shape != shifted.shape or base.ndim != 1 or base.size < 2:
        raise WaveError("base and shifted must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(base)) and np.all(np.isfinite(shifted))):
        raise WaveError("a charge sample is not finite")
    signs = np.broadcast_to(np.asarray(sign), (base.size - 1,)) if np.ndim(sign) == 0 else np.asarray(sign)
    if signs.shape != (base.size - 1,):
        raise ValueError(f"{signs.size} signs for {base.size - 1} charge steps")
    if not np.all((signs == 1) | (signs == -1)):
        raise ValueError("every sign must be +1 or -1")
    steps = np.diff(shifted) - np.diff(base)
    return int(np.count_nonzero(signs * steps <= 0)), steps.tolist()



def detector_transfer(base_charges, swing_charges, base_errors, swing_errors):
    """Charge per unit of phase error (A) and zero-charge phase error (s) of detector and pump.

    The charges are the filter charge before the first compared edge and after each of the
    next two, in a run at the settled state and in one whose reference is early at the first
    edge and late at the second. The errors are each run's feedback-minus-reference phase
    errors at those two edges. The swung edges straddle the zero-charge point, so one slope
    is taken through both, and the zero-charge error comes from the settled run's first
    cycle through it.
    """
    base = np.asarray(base_charges, dtype=float)
    swing = np.asarray(swing_charges, dtype=float)
    base_errors = np.asarray(base_errors, dtype=float)
    swing_errors = np.asarray(swing_errors, dtype=float)
    if base.shape != (3,) or swing.shape != (3,):
        raise WaveError("three charge samples of each run are needed")
    if base_errors.shape != (2,) or swing_errors.shape != (2,):
        raise WaveError("two phase errors of each run are needed")
    values = np.concatenate([base, swing, base_errors, swing_errors])
    if not np.all(np.isfinite(values)):
        raise WaveError("a charge or phase error is not finite")
    moved = swing_errors - base_errors
    if not (moved[0] > 0 and moved[1] < 0):
        raise WaveError(f"the swung run's errors moved by {moved * 1e12} ps, not later then earlier")
    steps = np.diff(swing) - np.diff(base)
    slope = (steps[0] - steps[1]) / (moved[0] - moved[1])
    if not slope > 0:
        raise WaveError(f"charge per phase error of {slope:.4g} A is not positive")
    offset = base_errors[0] - (base[1] - base[0]) / slope
    return float(slope), float(offset)
