"""Linear model of the synthesizer loop."""

import math

import numpy as np

from pll import loopfilter

FREF = 250e6
DESIGN_PRODUCT = 40e-6 * 1.0e9
DESIGN_DIVIDE = 16
F_LOW = 1e3
F_HIGH = 1e9
GRID = 4001
FILTER_KEYS = ("C1", "R2", "C2", "R3", "C3")


class ModelError(ValueError):
    pass


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} = {value!r} is not a number") from error
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ModelError(f"{name} = {value!r} must be {'zero or ' if allow_zero else ''}positive")
    return value


class Loop:
    """Type-II charge-pump loop with the third-order filter.

    G(s) = Icp/(2 pi) Z(s) (2 pi Kvco/s) / N exp(-s delay)
    H(s) = N G/(1 + G)

    Kvco is in Hz/V. The delay stands for the divider and the reference sampling, and
    changes only the phase of G.
    """

    def __init__(self, icp, kvco_hz, divide, values, delay=0.0, with_pole=True):
        self.icp = _positive("Icp", icp)
        self.kvco_hz = _positive("Kvco", kvco_hz)
        self.divide = _positive("N", divide)
        self.delay = _positive("delay", delay, allow_zero=True)
        self.with_pole = with_pole
        needed = FILTER_KEYS if with_pole else ("C1", "R2", "C2")
        if not isinstance(values, dict):
            raise ModelError("filter values must be a dict of C1, R2, C2, R3, C3")
        self.values = {}
        for name in needed:
            if name not in values:
                raise ModelError(f"filter value {name} is missing")
            self.values[name] = _positive(name, values[name], allow_zero=(name == "C1"))

    # transfer functions
    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gain = loopfilter.open_loop(f, self.values, self.icp, self.kvco_hz, self.divide, self.with_pole)
        return gain * np.exp(-s * self.delay)

    def closed_loop(self, f):
        G = self.open_loop(f)
        return self.divide * G / (1 + G)

    def reference_transfer(self, f):
        """Reference, detector and divider phase (rad) to output phase (rad)."""
        return self.closed_loop(f)

    def oscillator_transfer(self, f):
        """Free-running oscillator phase (rad) to output phase (rad)."""
        return 1 / (1 + self.open_loop(f))

    def pump_transfer(self, f):
        """Pump current (A) to output phase (rad)."""
        return 2 * np.pi / self.icp * self.closed_loop(f)

    def control_transfer(self, f):
        """Voltage added at vctrl (V) to output phase (rad)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco_hz / s * self.oscillator_transfer(f)

    # figures
    def crossover(self):
        """Frequency (Hz) where |G| falls through 1, by bisection on log f."""
        low, high = F_LOW, F_HIGH
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ModelError(f"|G| does not cross 1 between {F_LOW:g} and {F_HIGH:g} Hz")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        """Phase of G above -180 degrees at the crossover."""
        fc = self.crossover()
        # take the phase of G s/(j) first, which lies within -180 to 0 degrees, so that
        # no wrap at -180 hides a margin below zero
        undelayed = loopfilter.open_loop(fc, self.values, self.icp, self.kvco_hz, self.divide,
                                         self.with_pole)
        phase = math.degrees(np.angle(undelayed * 1j)) - 90 - 360 * fc * self.delay
        return 180 + phase

    def peaking_db(self):
        """Largest of 20 log10 |H(j w)/H(0)|, where H(0) = N."""
        grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), GRID)
        level = 20 * np.log10(np.abs(self.closed_loop(grid)) / self.divide)
        best = int(np.argmax(level))
        low = grid[max(best - 1, 0)]
        high = grid[min(best + 1, GRID - 1)]
        fine = np.linspace(low, high, 2001)
        return float(max(level[best], np.max(20 * np.log10(np.abs(self.closed_loop(fine)) / self.divide))))


def product_norm(icp, kvco_hz, divide):
    """Icp Kvco (16/N) over the design point."""
    return icp * kvco_hz * DESIGN_DIVIDE / divide / DESIGN_PRODUCT


def farthest_from_one(values):
    """Key of the ratio farthest from 1, judged as |log ratio|."""
    return max(values, key=lambda key: abs(math.log(values[key])))


def figures(blocks, fref=None):
    """Gain product, crossover, peaking and margin over the divides of a blocks dict.

    Each divide uses its own locked Kvco, pump current and divider delay, and the
    reference sampling adds half a reference period of delay.
    """
    try:
        values = blocks["filter"]
        divides = blocks["divides"]
        fref = fref or blocks.get("fref_hz", FREF)
    except (KeyError, TypeError) as error:
        raise ModelError(f"blocks dict has no {error}") from error
    if not divides:
        raise ModelError("blocks dict holds no divide")
    fref = _positive("fref", fref)

    # build one loop for each divide
    by_divide = {}
    for divide, entry in sorted(divides.items()):
        try:
            icp, kvco = entry["icp_a"], entry["kvco_hz_v"]
            delay = _positive("divider delay", entry["divider_delay_s"], allow_zero=True) + 0.5 / fref
        except (KeyError, TypeError) as error:
            raise ModelError(f"N = {divide}: no {error}") from error
        loop = Loop(icp, kvco, int(divide), values, delay=delay)
        by_divide[int(divide)] = {
            "icp_kvco_norm": product_norm(loop.icp, loop.kvco_hz, loop.divide),
            "bw_mhz": loop.crossover() / 1e6,
            "peaking_db": loop.peaking_db(),
            "phase_margin_deg": loop.phase_margin(),
        }

    # take the worst over the divides
    if DESIGN_DIVIDE not in by_divide:
        raise ModelError(f"N = {DESIGN_DIVIDE} is missing from the blocks dict")
    norms = {divide: figure["icp_kvco_norm"] for divide, figure in by_divide.items()}
    crossovers = [figure["bw_mhz"] for figure in by_divide.values()]
    return {
        "icp_kvco_norm": norms[farthest_from_one(norms)],
        "bw_mhz": by_divide[DESIGN_DIVIDE]["bw_mhz"],
        "bw_low_mhz": min(crossovers),
        "bw_high_mhz": max(crossovers),
        "peaking_db": max(figure["peaking_db"] for figure in by_divide.values()),
        "phase_margin_deg": min(figure["phase_margin_deg"] for figure in by_divide.values()),
        "by_divide": by_divide,
    }
