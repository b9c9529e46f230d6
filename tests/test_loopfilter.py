"""Loop filter script tests."""

import os
import re

import pytest

from pll import loopfilter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LPF = os.path.join(ROOT, "cells", "lpf.sp")

# plan's design point, as printed in its table
PLAN = {"Tp": 7.06e-9, "Tz": 143.6e-9, "C1": 0.56e-12, "C2": 10.9e-12, "R2": 13.2e3,
        "C3": 0.11e-12, "R3": 18.9e3}


def values():
    return loopfilter.design(**loopfilter.DESIGN)


def parse_lpf(text):
    """R and C values of an lpf deck, with any stated parasitic capacitance added back."""
    return loopfilter.cell_values(text)


# known answers
@pytest.mark.parametrize("name", sorted(PLAN))
def test_design_point(name):
    print(f"checking {name} against the plan's {PLAN[name]:g}")
    assert values()[name] == pytest.approx(PLAN[name], rel=0.02)


def test_pole_zero_ratio():
    result = values()
    print("checking Tz/Tp and C2/C1")
    assert result["Tz"] / result["Tp"] == pytest.approx(20.35, rel=0.01)
    assert result["C2"] / result["C1"] == pytest.approx(19.35, rel=0.01)


def test_scaling():
    print("checking that C1 follows Icp and R2 its inverse")
    base = values()
    double = loopfilter.design(**{**loopfilter.DESIGN, "Icp": 80e-6})
    assert double["C1"] == pytest.approx(2 * base["C1"], rel=1e-9)
    assert double["R2"] == pytest.approx(base["R2"] / 2, rel=1e-9)
    assert double["Tz"] == pytest.approx(base["Tz"], rel=1e-9)


def test_bad_inputs():
    print("checking that bad inputs are refused")
    with pytest.raises(ValueError):
        loopfilter.design(**{**loopfilter.DESIGN, "phi_deg": 95})
    with pytest.raises(ValueError):
        loopfilter.design(**{**loopfilter.DESIGN, "fc": -5e6})


# phase margin
def test_phase_margin():
    result = values()
    args = (loopfilter.DESIGN["Icp"], loopfilter.DESIGN["Kvco_hz"], loopfilter.DESIGN["N"])
    margin = loopfilter.phase_margin(loopfilter.DESIGN["fc"], result, *args)
    gain = abs(loopfilter.open_loop(loopfilter.DESIGN["fc"], result, *args, with_pole=False))
    print(f"margin {margin:.2f} deg, gain {gain:.3f} at fc")
    assert margin == pytest.approx(65.0, abs=1.0)
    assert gain == pytest.approx(1.0, rel=0.02)


def test_phase_margin_peaks_at_fc():
    result = values()
    args = (loopfilter.DESIGN["Icp"], loopfilter.DESIGN["Kvco_hz"], loopfilter.DESIGN["N"])
    fc = loopfilter.DESIGN["fc"]
    print("checking that the margin is largest at fc")
    assert loopfilter.phase_margin(fc, result, *args) > loopfilter.phase_margin(fc / 2, result, *args)
    assert loopfilter.phase_margin(fc, result, *args) > loopfilter.phase_margin(fc * 2, result, *args)


def test_pole_costs_margin():
    result = values()
    args = (loopfilter.DESIGN["Icp"], loopfilter.DESIGN["Kvco_hz"], loopfilter.DESIGN["N"])
    fc = loopfilter.DESIGN["fc"]
    with_pole = loopfilter.phase_margin(fc, result, *args, with_pole=True)
    print(f"margin with the R3C3 pole {with_pole:.2f} deg")
    assert 55.0 < with_pole < 64.0


# cell against script
def test_lpf_matches_script():
    with open(LPF) as handle:
        cell = parse_lpf(handle.read())
    result = values()
    for name in ("C1", "R2", "C2", "R3", "C3"):
        print(f"checking {name} of lpf.sp: {cell[name]:g} against {result[name]:g}")
        assert cell[name] == pytest.approx(result[name], rel=0.005), name


def test_lpf_missing_line():
    with open(LPF) as handle:
        text = handle.read()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("R2"))
    print("checking that a missing R2 is reported")
    with pytest.raises(ValueError, match="no line for R2"):
        parse_lpf(broken)


def test_lpf_garbled_line():
    with open(LPF) as handle:
        text = handle.read()
    garbled = re.sub(r"^C2 .*$", "C2 c2 vss 10.86p", text, flags=re.M)
    print("checking that an unscaled C2 is reported")
    with pytest.raises(ValueError, match="not understood"):
        parse_lpf(garbled)
    swapped = re.sub(r"\{13\.22k\*rscale\}", "{13.22k*cscale}", text)
    with pytest.raises(ValueError, match="scales with cscale"):
        parse_lpf(swapped)


def test_lpf_corner_scales():
    text = "C1 a b {0.5p*cscale} $ less 10 fF\nR2 a c {2k*rscale}\nC2 c b {3p*cscale}\n" \
           "R3 a d {4k*rscale}\nC3 d b {0.1p*cscale}\n"
    print("checking the ss scales on a known deck")
    cell = loopfilter.cell_values(text, rscale=1.2, cscale=1.15)
    assert cell["C1"] == pytest.approx(0.5e-12 * 1.15 + 10e-15)
    assert cell["R2"] == pytest.approx(2.4e3)
    assert cell["C2"] == pytest.approx(3.45e-12)
    assert cell["R3"] == pytest.approx(4.8e3)


def test_lpf_parser_known_answer():
    text = "C1 a b {0.5p*cscale} $ less 10 fF\nR2 a c {2k*rscale}\nC2 c b {3p*cscale}\n" \
           "R3 a d {4k*rscale}\nC3 d b {0.1p*cscale}\n"
    print("checking the parser on a known deck")
    cell = parse_lpf(text)
    assert cell["C1"] == pytest.approx(0.51e-12)
    assert cell["R2"] == pytest.approx(2e3)
    assert cell["C3"] == pytest.approx(0.1e-12)
