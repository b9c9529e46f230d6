"""Duty measurement and trim prediction"""

import bisect
import math

CODE_END = 255
# spread of the measured periods allowed around the nominal one
PERIOD_TOLERANCE = 0.05


def _finite(values, what):
    values = list(values)
    if not values:
        raise ValueError(f"no {what}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what}: {value!r} is not a number")
    return values


def high_time(rises, falls, period):
    """Mean high time in s of a periodic clock from its rising and falling crossing times.

    The i-th rise is paired with the i-th fall, and a fall before its rise is taken one
    period later. Rises and falls must each be one period apart, so a missed or doubled
    edge fails.
    """
    rises = sorted(_finite(rises, "rising edges"))
    falls = sorted(_finite(falls, "falling edges"))
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    if len(rises) != len(falls):
        raise ValueError(f"{len(rises)} rises against {len(falls)} falls")
    for edges in (rises, falls):
        for earlier, later in zip(edges, edges[1:]):
            if abs(later - earlier - period) > PERIOD_TOLERANCE * period:
                raise ValueError(f"edges at {earlier:.4g} and {later:.4g} s are not one period of {period:.4g} s apart")
    widths = [(fall - rise) % period for rise, fall in zip(rises, falls)]
    if max(widths) - min(widths) > PERIOD_TOLERANCE * period:
        raise ValueError("the high times differ from period to period")
    return sum(widths) / len(widths)


def duty_pct(rises, falls, period):
    return 100.0 * high_time(rises, falls, period) / period


def finite_entries(entries, key):
    """The entries as a list, failing on none or on a key that is not a number."""
    entries = list(entries)
    if not entries:
        raise ValueError("no entries")
    for entry in entries:
        value = entry[key]
        if not math.isfinite(value):
            raise ValueError(f"{key} = {value!r} is not a number")
    return entries


def worst(entries, key):
    """The entry whose key is largest, and the first of equals."""
    return max(finite_entries(entries, key), key=lambda entry: entry[key])


def least(entries, key):
    """The entry whose key is smallest, and the first of equals."""
    return min(finite_entries(entries, key), key=lambda entry: entry[key])


def signed_code(sign, magnitude):
    """The logic's signed trim code of a sign bit and magnitude (sign high for a positive code)."""
    if sign not in (0, 1) or not 0 <= magnitude <= CODE_END:
        raise ValueError(f"sign {sign!r} and magnitude {magnitude!r} are no trim code")
    return magnitude if sign else -magnitude


def steps(curve):
    """Steps of adjacent codes of a measured curve {code: value}, as (code, code + 1, step)."""
    return [(code, code + 1, curve[code + 1] - curve[code]) for code in sorted(curve) if code + 1 in curve]


def interpolate(curve, code):
    """Value at a code from a curve {code: value}, linear between the measured codes around it."""
    if not curve:
        raise ValueError("empty curve")
    codes = sorted(curve)
    if code in curve:
        return curve[code]
    if not codes[0] < code < codes[-1]:
        raise ValueError(f"code {code} lies outside the measured codes {codes[0]} to {codes[-1]}")
    index = bisect.bisect_right(codes, code)
    low, high = codes[index - 1], codes[index]
    return curve[low] + (curve[high] - curve[low]) * (code - low) / (high - low)


def compose(grid, ladder):
    """A curve at every code from one measured against a control voltage.

    grid is a measured curve {voltage: value} and ladder {code: voltage} the control
    voltage at each code, so each code's value is the grid's, linear between its points.
    """
    return {code: interpolate(grid, voltage) for code, voltage in ladder.items()}


def predicted_detector(shift, mean_zero, sweep_period, period):
    """Detector voltage at each signed code for one case.

    shift is the sweep's mean pin voltage at each code less its value at code 0, taken at
    sweep_period, and mean_zero the case's own mean at code 0. A time shift of the edges
    moves the mean by the same fraction of the case's period, so the sweep's change is
    scaled by sweep_period / period.
    """
    if not (sweep_period > 0 and period > 0):
        raise ValueError("periods must be positive")
    scale = sweep_period / period
    return {code: mean_zero + scale * value for code, value in shift.items()}


def full_curve(curve):
    """A curve at every code from -255 to 255, linear between the measured codes."""
    codes = sorted(curve)
    if codes[0] != -CODE_END or codes[-1] != CODE_END:
        raise ValueError("the curve must hold both code ends")
    return {code: interpolate(curve, code) for code in range(-CODE_END, CODE_END + 1)}


def decision_table(detector, reference, trips, rising=(True, False)):
    """Comparator outputs for every signed code and swap state.

    detector holds the detector's voltage at every code from -255 to 255, and trips[w] the
    trip point (detector minus reference, V) in swap state w. The duty reads high when the
    detector exceeds the reference by the trip point, and the comparator gives that
    decision XOR swap, which the logic undoes. rising[w] tells whether the comparator's output
    is high above the trip point in swap state w, as measured; the design has it high above
    with swap low and below with swap high.
    """
    if set(detector) != set(range(-CODE_END, CODE_END + 1)):
        raise ValueError("the detector voltage must be given at every code from -255 to 255")
    if len(trips) != 2:
        raise ValueError("two trip points are needed, one a swap state")
    _finite(list(detector.values()) + [reference] + list(trips), "detector, reference and trip points")
    table = {}
    for code, volts in detector.items():
        table[code] = tuple(int((volts - reference > trips[swap]) == bool(rising[swap])) for swap in (0, 1))
    return table


def table_text(table):
    """One line a code from -255 up, the comparator output at swap 1 then swap 0."""
    return "".join(f"{table[code][1]}{table[code][0]}\n" for code in range(-CODE_END, CODE_END + 1))


def balance(detector, reference, trip):
    """Fractional code at which the detector crosses reference plus trip, from a rising curve."""
    codes = sorted(detector)
    level = reference + trip
    for low, high in zip(codes, codes[1:]):
        if detector[low] <= level < detector[high]:
            return low + (level - detector[low]) / (detector[high] - detector[low]) * (high - low)
    return None


def end_distance(code):
    return CODE_END - abs(code)
