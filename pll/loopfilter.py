"""Third-order passive loop filter."""

# The equations follow "Implementation of CMOS Low-power Integer-N Frequency
# Synthesizer for SOC Design" (Mandal and Bhattacharyya), Section V.E.

import cmath
import math
import re
import sys

DESIGN = {
    "fc": 5e6,
    "phi_deg": 65.0,
    "Icp": 40e-6,
    "Kvco_hz": 1.0e9,
    "N": 16,
    "pole_ratio": 15.0,
}


ELEMENT = re.compile(r"^\s*([RC][0-9])\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*([pfnkK]?)\s*\*\s*([rc]scale)\s*\}"
                     r"(?:\s*\$\s*(.*))?$")
LESS = re.compile(r"less\s+([0-9.]+)\s*fF")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3, "K": 1e3}


def design(fc, phi_deg, Icp, Kvco_hz, N, pole_ratio):
    """Filter time constants and components for crossover fc (Hz) and margin phi (degrees).

    Kvco_hz is the oscillator gain in Hz/V; the equations take it in rad/s/V.
    """
    if fc <= 0 or Icp <= 0 or Kvco_hz <= 0 or N <= 0 or pole_ratio <= 1:
        raise ValueError("fc, Icp, Kvco, N must be positive and the pole ratio above 1")
    if not 0 < phi_deg < 90:
        raise ValueError(f"phase margin {phi_deg} degrees is outside 0 to 90")

    # crossover and margin
    wc = 2 * math.pi * fc
    phi = math.radians(phi_deg)
    Kvco = 2 * math.pi * Kvco_hz

    # pole and zero time constants
    Tp = (1 / math.cos(phi) - math.tan(phi)) / wc
    Tz = 1 / (wc ** 2 * Tp)

    # capacitors and resistor of the main filter
    C1 = (Icp * Kvco / (2 * math.pi * N * wc ** 2) * (Tp / Tz)
          * math.sqrt((1 + (wc * Tz) ** 2) / (1 + (wc * Tp) ** 2)))
    C2 = C1 * (Tz / Tp - 1)
    R2 = Tz / C2

    # extra pole at pole_ratio times crossover
    C3 = C1 / 5
    R3 = 1 / (2 * math.pi * pole_ratio * fc * C3)

    return {"Tp": Tp, "Tz": Tz, "C1": C1, "C2": C2, "R2": R2, "C3": C3, "R3": R3}


def impedance(f, values, with_pole=True):
    """Transimpedance from pump current to vctrl at frequency f (Hz), in ohms."""
    s = 2j * math.pi * f
    C1, C2, R2 = values["C1"], values["C2"], values["R2"]
    Z = 1 / (s * C1 + 1 / (R2 + 1 / (s * C2)))
    if not with_pole:
        return Z

    # voltage at vctrl through R3 and C3, with C3 loading the main filter
    R3, C3 = values["R3"], values["C3"]
    Zbranch = R3 + 1 / (s * C3)
    Zin = 1 / (1 / Z + 1 / Zbranch)
    return Zin * (1 / (s * C3)) / Zbranch


def open_loop(f, values, Icp, Kvco_hz, N, with_pole=True):
    """Open-loop gain of pump, filter, oscillator and divider at frequency f (Hz)."""
    s = 2j * math.pi * f
    Kvco = 2 * math.pi * Kvco_hz
    return Icp / (2 * math.pi) * impedance(f, values, with_pole) * Kvco / s / N


def phase_margin(fc, values, Icp, Kvco_hz, N, with_pole=False):
    """Phase of the open loop at fc above -180 degrees."""
    gain = open_loop(fc, values, Icp, Kvco_hz, N, with_pole)
    return 180 + math.degrees(cmath.phase(gain))


def cell_values(text, rscale=1.0, cscale=1.0):
    """R and C values of an lpf deck at a corner's scales.

    A capacitor whose comment states the capacitance already on its node ("less 2 fF")
    gets that capacitance added back unscaled, because it belongs to the pump and ring.
    """
    found = {}
    for line in text.splitlines():
        if not re.match(r"^\s*[RC][0-9]", line):
            continue
        match = ELEMENT.match(line)
        if not match:
            raise ValueError(f"lpf line not understood: {line.strip()!r}")
        name, number, suffix, scale, comment = match.groups()
        if (name[0] == "R") != (scale == "rscale"):
            raise ValueError(f"{name} scales with {scale}: {line.strip()!r}")
        value = float(number) * SUFFIX[suffix] * (rscale if scale == "rscale" else cscale)
        less = LESS.search(comment or "")
        if less:
            value += float(less.group(1)) * 1e-15
        found[name] = value
    missing = {"C1", "R2", "C2", "R3", "C3"} - set(found)
    if missing:
        raise ValueError(f"lpf has no line for {', '.join(sorted(missing))}")
    return found


def main():
    values = design(**DESIGN)
    print("Third-order filter for fc = {fc:g} Hz, phi = {phi_deg:g} deg, "
          "Icp Kvco = {Icp:g} A x {Kvco_hz:g} Hz/V, N = {N}, pole at {pole_ratio:g} fc"
          .format(**DESIGN))
    units = {"Tp": ("ns", 1e-9), "Tz": ("ns", 1e-9), "C1": ("pF", 1e-12), "C2": ("pF", 1e-12),
             "R2": ("kOhm", 1e3), "C3": ("pF", 1e-12), "R3": ("kOhm", 1e3)}
    for name, value in values.items():
        unit, scale = units[name]
        print(f"{name:3s} {value / scale:8.3f} {unit}")
    args = (DESIGN["Icp"], DESIGN["Kvco_hz"], DESIGN["N"])
    print(f"phase margin {phase_margin(DESIGN['fc'], values, *args):.2f} deg without R3C3, "
          f"{phase_margin(DESIGN['fc'], values, *args, with_pole=True):.2f} deg with it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
