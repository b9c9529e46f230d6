"""Zero-charge offset, pump currents and reset overlap from pump bench runs."""

import math


def _check(points):
    if len(points) < 2:
        raise ValueError("at least two (skew, charge) points are needed")
    for skew, charge in points:
        if not (math.isfinite(skew) and math.isfinite(charge)):
            raise ValueError(f"point ({skew}, {charge}) is not a number")
    skews = sorted(skew for skew, _ in points)
    if any(later - earlier <= 0 for earlier, later in zip(skews, skews[1:])):
        raise ValueError("two points share a skew")


def zero_charge_offset(points):
    """Feedback skew in s at which the net charge per cycle crosses zero.

    points are (skew, charge) pairs, skew being the feedback edge minus the reference
    edge at the detector's pins and charge the net charge into the filter over one
    reference cycle. The crossing is interpolated between the two neighbouring points
    that bracket zero, and the charge must rise with skew, since a later feedback
    edge lengthens UP.
    """
    _check(points)
    ordered = sorted(points)
    for (skew_a, charge_a), (skew_b, charge_b) in zip(ordered, ordered[1:]):
        if charge_b <= charge_a:
            raise ValueError("charge does not rise with feedback skew")
    for (skew_a, charge_a), (skew_b, charge_b) in zip(ordered, ordered[1:]):
        if charge_a == 0:
            return skew_a
        if charge_a < 0 < charge_b or charge_b == 0:
            return skew_a - charge_a * (skew_b - skew_a) / (charge_b - charge_a)
    raise ValueError("the points do not bracket zero charge")


def slope_current(point_a, point_b):
    """Current in A from the charge difference of two cycles over their skew difference."""
    _check([point_a, point_b])
    (skew_a, charge_a), (skew_b, charge_b) = sorted([point_a, point_b])
    return (charge_b - charge_a) / (skew_b - skew_a)


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time in s with UP and DN both high: first fall less the later rise."""
    times = (up_rise, up_fall, dn_rise, dn_fall)
    if not all(math.isfinite(value) for value in times):
        raise ValueError("an edge time is missing")
    if up_fall <= up_rise or dn_fall <= dn_rise:
        raise ValueError("a pulse falls before it rises")
    return min(up_fall, dn_fall) - max(up_rise, dn_rise)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not a number")
    return max(values, key=abs)
