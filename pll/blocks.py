"""Block measurements for the loop model."""

import math
import os
import re
import resource

import numpy as np

from pll import gaincal, loopfilter, ringsim, spice

FREF = 250e6
DIVIDES = (14, 16, 18)
DESIGN_DIVIDE = 16
OFFSETS = (-0.050, -0.025, 0.0, 0.025, 0.050)
RANGES = range(4)
BANDS = range(32)
SEARCH_TRIES = 12
# A run stops once ck has risen five times at the slowest frequency that the runs before
# it allow, because the stop time does not move the time points before it. The first rise
# came 0.07 to 0.13 ns into every run, so 4.5 periods and 0.1 ns hold the fifth. The ring's
# gain stayed below 2 GHz/V in every block run, so 4 GHz/V bounds a run at lower vctrl.
STOP_PERIODS = 4.5
STOP_MARGIN_NS = 0.1
SLOPE_BOUND = 4e9
LPF = os.path.join(spice.ROOT, "cells", "lpf.sp")
LPF_CELL = re.compile(r"^\s*\.subckt\s+lpf\b.*?^\s*\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class BlockError(ValueError):
    pass


class Ring:
    """Ring frequencies by range, band and vctrl, each run once in a measurement."""

    def __init__(self, bench, parallel=2):
        self.bench = bench
        self.parallel = parallel
        self.found = {}

    def frequencies(self, jobs):
        """Frequencies (Hz) of (range, band, vctrl) jobs, running the new ones in pairs."""
        keys = [(range_code, band, round(vctrl, 4)) for range_code, band, vctrl in jobs]
        new = [key for key in dict.fromkeys(keys) if key not in self.found]
        step = ringsim.first_step(spice.corner_name())
        runs = [(f"r{r}_b{b:02d}_v{round(v * 1e4):04d}", b, r, v, self.stop_ns((r, b, v)), step)
                for r, b, v in new]
        for start in range(0, len(runs), self.parallel):
            batch = runs[start:start + self.parallel]
            results = self.bench.many(batch) if len(batch) > 1 else [self.bench.run(*batch[0])]
            for key, result in zip(new[start:start + self.parallel], results):
                self.found[key] = result["freq_ghz"] * 1e9
        return [self.found[key] for key in keys]

    def stop_ns(self, key):
        """Stop time (ns) of a run, from the fastest lower bound that the runs so far give for
        its frequency: a band no higher in the same range at vctrl no lower, or at higher
        vctrl less SLOPE_BOUND for the difference."""
        range_code, band, vctrl = key
        bounds = [frequency - SLOPE_BOUND * max(0.0, known_vctrl - vctrl)
                  for (known_range, known_band, known_vctrl), frequency in self.found.items()
                  if known_range == range_code and known_band <= band]
        if not all(math.isfinite(bound) for bound in bounds):
            raise BlockError(f"a ring run before {key} gave no finite frequency")
        bounds = [bound for bound in bounds if bound > 0]
        if not bounds:
            return ringsim.STOP
        stop = STOP_PERIODS / max(bounds) * 1e9 + STOP_MARGIN_NS
        return min(ringsim.STOP, math.ceil(stop * 20) / 20)


def seed_codes(table, divide):
    """Range and band that the seed table gives for N, indexed by S = N - 14.

    The table is either a function of S or a mapping (or list) of S to (range, band) or
    to {"range": ..., "band": ...}.
    """
    index = divide - 2 * gaincal.P
    try:
        seed = table(index) if callable(table) else table[index]
        if isinstance(seed, dict):
            seed = (seed["range"], seed["band"])
        range_code, band = seed
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BlockError(f"seed table has no (range, band) for S = {index}") from error
    if range_code not in RANGES or band not in BANDS:
        raise BlockError(f"seed for S = {index} is range {range_code}, band {band}, outside the codes")
    return range_code, band


def next_band(measured, target):
    """Band to try next in one range, from the bands measured there, or None when bracketed.

    Returns (band, done): done is True when the band is the pick, either because the
    target lies between it and a measured neighbour or because an end band is too slow
    or too fast.
    """
    bands = sorted(measured)
    for lower, upper in zip(bands, bands[1:]):
        if upper == lower + 1 and measured[lower] <= target <= measured[upper]:
            nearer = lower if target - measured[lower] <= measured[upper] - target else upper
            return nearer, True
    if measured[bands[-1]] < target and bands[-1] == BANDS[-1]:
        return bands[-1], True
    if measured[bands[0]] > target and bands[0] == BANDS[0]:
        return bands[0], True

    # jump along the secant of the two bands nearest the target
    if len(bands) == 1:
        band = bands[0]
        return band + (1 if measured[band] < target else -1), False
    near = sorted(bands, key=lambda band: abs(measured[band] - target))[:2]
    (b1, f1), (b2, f2) = sorted((band, measured[band]) for band in near)
    if f2 <= f1:
        raise BlockError(f"band {b2} is not faster than band {b1} ({f1:.4g} against {f2:.4g} Hz)")
    guess = int(np.clip(round(b1 + (target - f1) * (b2 - b1) / (f2 - f1)), BANDS[0], BANDS[-1]))
    if guess in measured:
        guess += 1 if measured[guess] < target else -1
    return int(np.clip(guess, BANDS[0], BANDS[-1])), False


def search_band(ring, seed, target, vmid):
    """Range and band whose frequency at vmid lies nearest the target, as the band search does.

    The search steps the range, keeping the band, when the end band of a range is still on
    the wrong side of the target, and holds the end band of the end range as the logic does.
    """
    range_code, band = seed

    # start from every band already run at vmid
    measured = {code: {} for code in RANGES}
    for (code, known_band, vctrl), frequency in getattr(ring, "found", {}).items():
        if vctrl == round(vmid, 4):
            measured[code][known_band] = frequency

    for _ in range(SEARCH_TRIES):
        # measure the band and its neighbour on the target's side
        if band not in measured[range_code]:
            measured[range_code][band] = ring.frequencies([(range_code, band, vmid)])[0]
        side = band + (1 if measured[range_code][band] < target else -1)
        if side in BANDS and side not in measured[range_code]:
            measured[range_code][side] = ring.frequencies([(range_code, side, vmid)])[0]

        band, done = next_band(measured[range_code], target)
        if not done:
            continue
        at_end = band in (BANDS[0], BANDS[-1]) and not (
            min(measured[range_code].values()) <= target <= max(measured[range_code].values()))
        if not at_end:
            return range_code, band, measured[range_code][band], False

        # move to the next range at the same end band, or hold the end band
        step = 1 if band == BANDS[-1] else -1
        if range_code + step not in RANGES:
            return range_code, band, measured[range_code][band], True
        range_code += step
    raise BlockError(f"band search for {target / 1e9:.3f} GHz did not settle in {SEARCH_TRIES} tries")


def fit_control(points, target):
    """vctrl (V) where a quadratic fit of f(vctrl) meets the target, and the slope (Hz/V) there."""
    points = sorted(points)
    if len(points) < 3:
        raise BlockError("three (vctrl, frequency) points or more are needed for the fit")
    voltages = np.array([point[0] for point in points], dtype=float)
    frequencies = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise BlockError("a fit point is not a finite number")
    if np.any(np.diff(frequencies) <= 0):
        raise BlockError("the frequency does not rise with vctrl at every point")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BlockError(f"{target / 1e9:.4f} GHz lies outside the measured "
                         f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")

    # fit in GHz about the middle point and take the root within the points
    centre = voltages[len(voltages) // 2]
    curve = np.poly1d(np.polyfit(voltages - centre, (frequencies - target) / 1e9, 2))
    roots = [root.real + centre for root in np.roots(curve.coeffs)
             if abs(root.imag) < 1e-9 and voltages[0] - 1e-9 <= root.real + centre <= voltages[-1] + 1e-9]
    if len(roots) != 1:
        raise BlockError(f"the fit meets {target / 1e9:.4f} GHz {len(roots)} times within the points")
    vctrl = roots[0]
    slope = curve.deriv()(vctrl - centre) * 1e9
    if slope <= 0:
        raise BlockError(f"the fit falls at {vctrl:.4f} V")
    return float(vctrl), float(slope)


def total_capacitance(values):
    return values["C1"] + values["C2"] + values["C3"]


def filter_values(netlist, rscale, cscale):
    """Filter R and C at the corner, from the netlist's lpf cell or else from the cell file."""
    with open(netlist) as handle:
        match = LPF_CELL.search(handle.read())
    if match:
        text = match.group(0)
    else:
        with open(LPF) as handle:
            text = handle.read()
    return loopfilter.cell_values(text, rscale, cscale)


def default_parts(header, netlist, workdir):
    """Seed table, pump and divider functions of the other blocks.

    The pump and divider run in the ring's own folder, because ngspice loads the OSDI
    models from the .spiceinit that the setup writes there.
    """
    parts = {"seed table": None, "pump": None, "divider": None, "missing": {}}
    try:
        from pll import seeds
        parts["seed table"] = seeds.codes
    except ImportError as error:
        parts["missing"]["seed table"] = str(error)
    try:
        from pll import pumpsim
        parts["pump"] = lambda cases: pumpsim.pump_currents(header, netlist, workdir, cases)
    except ImportError as error:
        parts["missing"]["pump"] = str(error)
    try:
        from pll import divsim
        parts["divider"] = lambda frequency, divide: divsim.divider_delay(header, netlist, workdir,
                                                                          frequency, divide)
    except ImportError as error:
        parts["missing"]["divider"] = str(error)
    return parts


def measure(workdir, corner=None, divides=DIVIDES, seed_table=None, pump=None,
            divider=None, stand_ins=(), parallel=2, fixed_gain_code=None):
    """Bias, ring, pump, divider and filter figures that the loop model needs at a corner.

    pump(cases) gives the (up, down) currents in A of each (vctrl, range_code, gain_code)
    case, and divider(frequency, divide) the delay in s from a ring edge to the fdiv edge.
    With fixed_gain_code the pump runs at that code for every divide, and the calibration
    is still counted and reported as calibrated_gain_code.
    """
    if fixed_gain_code is not None and fixed_gain_code not in gaincal.CODES:
        raise BlockError(f"fixed gain code {fixed_gain_code!r} is not one of 0 to 15")
    if corner:
        os.environ["SIGNOFF_CORNER"] = corner
    corner = spice.corner_name()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"block measurements at {corner}, seed {spice.run_seed()}, in {workdir}", flush=True)

    # gather the other blocks' parts
    bench = ringsim.Bench(workdir)
    defaults = default_parts(bench.header, bench.netlist, workdir)
    seed_table = seed_table or defaults["seed table"]
    pump = pump or defaults["pump"]
    divider = divider or defaults["divider"]
    for name, part in (("seed table", seed_table), ("pump", pump),
                       ("divider", divider)):
        if part is None:
            raise BlockError(f"no {name} is available: {defaults['missing'].get(name, 'not given')}")

    # balance the bias and read the filter
    vmid = bench.balance()
    params = spice.corner_params(corner)
    values = filter_values(bench.netlist, params["rscale"], params["cscale"])
    nominal = filter_values(bench.netlist, 1.0, 1.0)
    step_currents = {}
    ring = Ring(bench, parallel)
    result = {"corner": corner, "seed": spice.run_seed(), "vdd_v": params["vdd"], "fref_hz": FREF,
              "vmid_v": vmid, "iunit_a": bench.iunit, "filter": values, "divides": {},
              "stand_ins": list(stand_ins)}

    for divide in divides:
        # pick range and band as calibration does
        target = divide * FREF
        seed = seed_codes(seed_table, divide)
        range_code, band, freq_vmid, band_error = search_band(ring, seed, target, vmid)
        print(f"N = {divide}: seed range {seed[0]} band {seed[1]}, picked range {range_code} band {band}, "
              f"{freq_vmid / 1e9:.4f} GHz at vmid{' (end band)' if band_error else ''}", flush=True)

        # sweep vctrl across the window at that band
        jobs = [(range_code, band, vmid + offset) for offset in OFFSETS]
        points = [[vmid + offset, freq] for offset, freq in zip(OFFSETS, ring.frequencies(jobs))]
        vctrl_lock, kvco = fit_control(points, target)

        # Kvco from the counts at the two preset levels, as a cross-check
        below, above = (point[1] for point in points if abs(abs(point[0] - vmid) - gaincal.STEP) < 1e-6)
        kvco_counts = gaincal.kvco_from_counts(gaincal.prescaler_count(below, divide),
                                               gaincal.prescaler_count(above, divide), divide)

        # step the filter from the low preset level by the pump's charge, and pick the gain code
        level = vmid - gaincal.STEP
        if range_code not in step_currents:
            up, down = pump([(level, range_code, gaincal.MEASURED_CODE)])[0]
            if not up > 0:
                raise BlockError(f"N = {divide}: pump up current {up!r} is not positive")
            step_currents[range_code] = up
        step = gaincal.charge_step(step_currents[range_code], total_capacitance(values))
        (after,) = ring.frequencies([(range_code, band, level + step)])
        calibration = gaincal.calibrate_charge(below, after, divide, total_capacitance(nominal),
                                               gaincal.MEASURED_CODE)
        code = calibration["gain_code"] if fixed_gain_code is None else fixed_gain_code
        print(f"N = {divide}: vctrl {vctrl_lock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V "
              f"({kvco_counts / 1e9:.3f} from preset counts), charge step {step * 1e3:.1f} mV "
              f"at {step_currents[range_code] * 1e6:.2f} uA, counts {calibration['counts']}, "
              f"gain code {calibration['gain_code']}"
              f"{'' if fixed_gain_code is None else f', run at the fixed code {code}'}", flush=True)
        result["divides"][divide] = {
            "divide": divide, "target_hz": target, "range_code": range_code, "band": band,
            "band_error": band_error, "freq_vmid_hz": freq_vmid, "points": points,
            "vctrl_lock_v": vctrl_lock, "kvco_hz_v": kvco, "counts": calibration["counts"],
            "kvco_cal_hz_v": kvco_counts, "charge_step_v": step,
            "product_cal": calibration["product_cal"], "gain_code": code,
            "calibrated_gain_code": calibration["gain_code"]}

    # run the pump at each locked vctrl, one deck a case
    # Each pump instance draws its own threshold offsets, and three instances at one code
    # read 18 to 44 uA at tt, so each case gets a deck with one pump, as the loop has.
    entries = [result["divides"][divide] for divide in divides]
    for entry in entries:
        currents = pump([(entry["vctrl_lock_v"], entry["range_code"], entry["gain_code"])])
        if len(currents) != 1:
            raise BlockError(f"the pump gave {len(currents)} results for one case")
        up, down = currents[0]
        if not (up > 0 and down > 0):
            raise BlockError(f"N = {entry['divide']}: pump currents {up!r}, {down!r} are not positive")
        entry.update({"icp_up_a": up, "icp_dn_a": down, "icp_a": (up + down) / 2})

    # measure the divider delay once, at the design divide
    delay = divider(DESIGN_DIVIDE * FREF, DESIGN_DIVIDE)
    for entry in entries:
        entry["divider_delay_s"] = delay
        print(f"N = {entry['divide']}: Icp {entry['icp_a'] * 1e6:.2f} uA (up {entry['icp_up_a'] * 1e6:.2f}, "
              f"down {entry['icp_dn_a'] * 1e6:.2f}), divider delay {delay * 1e12:.1f} ps", flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (usage.ru_utime + usage.ru_stime) - (start.ru_utime + start.ru_stime)
    result["ring_runs"] = len(ring.found)
    result["ring_found"] = [[*key, frequency] for key, frequency in ring.found.items()]
    return result
