"""Pump gain calibration."""

import math
import numbers

FREF = 250e6
P = 7
DIVIDES = range(2 * P, 2 * P + 5)
WINDOW = 64
STEP = 0.05
CODES = range(16)
TARGET = 40e-6 * 1.0e9
DESIGN_DIVIDE = 16


class CalibrationError(ValueError):
    pass


def _divide(divide):
    if isinstance(divide, bool) or not isinstance(divide, numbers.Integral) or divide not in DIVIDES:
        raise CalibrationError(f"N = {divide!r} is not one of {DIVIDES.start} to {DIVIDES.stop - 1}")
    return int(divide)


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise CalibrationError(f"{name} = {value!r} is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise CalibrationError(f"{name} = {value!r} must be positive")
    return value


def prescaler_frequency(freq_hz, divide):
    """Prescaler output frequency: P cycles out for every N ring cycles."""
    return _positive("ring frequency", freq_hz) * P / _divide(divide)


def prescaler_count(freq_hz, divide, window=WINDOW, fref=FREF):
    """Whole prescaler cycles counted in a window of reference cycles."""
    return math.floor(prescaler_frequency(freq_hz, divide) * window / fref)


def kvco_from_counts(low, high, divide, window=WINDOW, fref=FREF, step=STEP):
    """Kvco (Hz/V) from the counts with vctrl held at vmid - step and vmid + step."""
    for name, count in (("low count", low), ("high count", high)):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count <= 0:
            raise CalibrationError(f"{name} = {count!r} is not a positive whole count")
    if high <= low:
        raise CalibrationError(f"count does not rise with vctrl ({low} to {high})")
    divide = _divide(divide)

    # convert counts to ring frequency and take the slope
    ring_per_count = fref / window * divide / P
    return (high - low) * ring_per_count / (2 * _positive("step", step))


def pump_current(icopy_a, code):
    """Pump current of gain code g: Icopy (8 + g)/16."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise CalibrationError(f"gain code {code!r} is not one of 0 to 15")
    return _positive("Icopy", icopy_a) * (8 + code) / 16


def divide_target(divide):
    """Icp Kvco that puts the crossover of divide N at the design point's.

    The crossover follows Icp Kvco/N, so the target grows with N from the design
    point's 40 uA x 1.0 GHz/V at N = 16.
    """
    return TARGET * _divide(divide) / DESIGN_DIVIDE


# Charge-step calibration
# The pump current follows Iunit, which follows 1/R over corners, so a gain code picked from
# Kvco against a typical pump current leaves the product 0.54 of design at ss. The charge
# step measures the product itself: the preset holds vctrl at vmid - STEP, the detector
# then holds UP for CHARGE_CYCLES reference cycles with the feedback blocked, and the count
# after the charge has settled, less the count before it, gives Icp Kvco over the filter's
# total capacitance. Only the capacitor spread (cscale) is left in the product. The counts
# run over 128 reference cycles, because a 64-cycle window resolves only 6 counts of step
# at ss.
CHARGE_CYCLES = 8
MEASURED_CODE = 8
CHARGE_WINDOW = 128


def charge_step(icp_a, capacitance_f, cycles=CHARGE_CYCLES, fref=FREF):
    """Control-voltage step of the pump held on for whole reference cycles."""
    return _positive("Icp", icp_a) * cycles / fref / _positive("capacitance", capacitance_f)


def product_from_counts(before, after, divide, capacitance_f, cycles=CHARGE_CYCLES,
                        window=CHARGE_WINDOW, fref=FREF):
    """Icp Kvco (A Hz/V) from the counts before and after a charge step, with the nominal
    total filter capacitance."""
    for name, count in (("count before", before), ("count after", after)):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count <= 0:
            raise CalibrationError(f"{name} = {count!r} is not a positive whole count")
    if after <= before:
        raise CalibrationError(f"count does not rise with the charge ({before} to {after})")
    divide = _divide(divide)
    ring_step = (after - before) * fref / window * divide / P
    charge_per_capacitance = cycles / fref / _positive("capacitance", capacitance_f)
    return ring_step / charge_per_capacitance


def code_for_product(product, measured_code, target):
    """Gain code whose product, scaled from the one measured at measured_code, lies nearest
    the target, judged as a ratio."""
    product = _positive("product", product)
    target = _positive("target", target)
    unit = pump_current(1.0, measured_code)
    errors = {code: abs(math.log(product * pump_current(1.0, code) / unit / target)) for code in CODES}
    return min(errors, key=errors.get)


def calibrate_charge(freq_before_hz, freq_after_hz, divide, capacitance_f, measured_code=8,
                     target=None):
    """Counts, product and gain code from the ring frequencies before and after the step."""
    if target is None:
        target = divide_target(divide)
    counts = [prescaler_count(freq_before_hz, divide, CHARGE_WINDOW),
              prescaler_count(freq_after_hz, divide, CHARGE_WINDOW)]
    product = product_from_counts(*counts, divide, capacitance_f)
    code = code_for_product(product, measured_code, target)
    scaled = product * pump_current(1.0, code) / pump_current(1.0, measured_code)
    return {"counts": counts, "product_cal": product, "gain_code": code,
            "product_norm": scaled / target}
