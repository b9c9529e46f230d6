"""Band table of the ring oscillator."""

import math


class RingError(ValueError):
    pass


def _numbers(values, name, count=None):
    if values is None:
        raise RingError(f"{name} is missing")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise RingError(f"{name} holds a value that is not a number: {error}") from error
    if count is not None and len(values) != count:
        raise RingError(f"{name} has {len(values)} values, expected {count}")
    if not values:
        raise RingError(f"{name} is empty")
    for index, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise RingError(f"{name}[{index}] = {value} is not a positive frequency")
    return values


def choose_range(mid_band, target=4.0):
    """Range code whose mid band at vmid lies nearest the target, as calibration picks it.

    mid_band maps each range code to the frequency of band 16 at vctrl = vmid.
    """
    if not mid_band:
        raise RingError("no range was measured")
    codes = sorted(mid_band)
    frequencies = _numbers([mid_band[code] for code in codes], "mid-band frequencies")
    for lower, higher in zip(frequencies, frequencies[1:]):
        if higher <= lower:
            raise RingError("a higher range code does not give a higher frequency")
    distances = [abs(frequency - target) for frequency in frequencies]
    return codes[distances.index(min(distances))]


def band_table(low, high):
    """Coverage and overlap of a set of bands.

    low[k] and high[k] are band k's frequencies at the two ends of the control window,
    with band 0 the slowest. A band's centre is the mean of its two ends. The spacing
    of bands k and k+1 is the difference of their centres, and their overlap is the
    stretch of frequency both can reach, high[k] - low[k+1]. Each overlap and each span
    (high - low) is divided by the spacing next to it, and the least is reported.
    """
    low = _numbers(low, "low-end frequencies")
    high = _numbers(high, "high-end frequencies", len(low))
    if len(low) < 2:
        raise RingError("two bands or more are needed")
    for index, (bottom, top) in enumerate(zip(low, high)):
        if top <= bottom:
            raise RingError(f"band {index} is slower at the high end of the window "
                            f"({top:g} against {bottom:g})")
    centres = [(bottom + top) / 2 for bottom, top in zip(low, high)]
    spacings = [upper - lower for lower, upper in zip(centres, centres[1:])]
    for index, spacing in enumerate(spacings):
        if spacing <= 0:
            raise RingError(f"band {index + 1} is not faster than band {index}")
    overlaps = [(high[index] - low[index + 1]) / spacing for index, spacing in enumerate(spacings)]
    spans = []
    for index in range(len(low)):
        nearby = spacings[max(index - 1, 0):index + 1]
        spans.append((high[index] - low[index]) / max(nearby))
    return {"fmin": min(low), "fmax": max(high), "overlap_min": min(overlaps),
            "overlap_worst_band": overlaps.index(min(overlaps)), "span_min": min(spans)}


def nearest_band(low, high, target=4.0):
    """Band whose centre lies nearest the target frequency."""
    low = _numbers(low, "low-end frequencies")
    high = _numbers(high, "high-end frequencies", len(low))
    distances = [abs((bottom + top) / 2 - target) for bottom, top in zip(low, high)]
    return distances.index(min(distances))


def kvco(below, above, step):
    """Gain in GHz/V from frequencies in GHz at vctrl - step and vctrl + step."""
    below, above = _numbers([below, above], "Kvco frequencies")
    if not step > 0:
        raise RingError(f"Kvco step {step} must be positive")
    gain = (above - below) / (2 * step)
    if gain <= 0:
        raise RingError(f"frequency falls with vctrl ({below:g} to {above:g} GHz)")
    return gain


def vctrl_for(points, target=4.0):
    """Control voltage that gives the target frequency, interpolated in (vctrl, GHz) points."""
    if not points or len(points) < 2:
        raise RingError("two (vctrl, frequency) points or more are needed")
    points = sorted(points)
    voltages = [point[0] for point in points]
    frequencies = _numbers([point[1] for point in points], "frequencies")
    for (v1, f1), (v2, f2) in zip(zip(voltages, frequencies), zip(voltages[1:], frequencies[1:])):
        if v2 > v1 and f1 <= target <= f2:
            return v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    raise RingError(f"{target} GHz lies outside {min(frequencies):g} to {max(frequencies):g} GHz")


def gain_parts(below, above, step):
    """Parts of the oscillator gain from runs at vctrl - step and vctrl + step.

    below and above are (frequency in GHz, starving current I_sum in uA) pairs. Returns
    Kvco in GHz/V, the exponent gamma of f against I_sum (f proportional to I_sum^gamma),
    and dI_sum/dvctrl in uA/V.
    """
    if below is None or above is None or len(below) != 2 or len(above) != 2:
        raise RingError("two (frequency, current) pairs are needed")
    f_below, i_below, f_above, i_above = _numbers([*below, *above], "gain points")
    if not step > 0:
        raise RingError(f"gain step {step} must be positive")
    if i_above <= i_below:
        raise RingError(f"I_sum falls with vctrl ({i_below:g} to {i_above:g} uA)")
    gain = kvco(f_below, f_above, step)
    gamma = math.log(f_above / f_below) / math.log(i_above / i_below)
    return {"kvco": gain, "gamma": gamma, "disum_dv": (i_above - i_below) / (2 * step)}
