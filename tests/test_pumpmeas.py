"""Tests of the pump bench measurements."""

import math
import os

import pytest

from benchload import load_bench
from pll import pumpmeas, spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def linear_points(offset_charge, up, down, skews=(0.0, 40e-12, -40e-12)):
    """Cycles of a pump whose UP slope is up and DN slope down, with charge offset_charge at zero skew."""
    return [(skew, offset_charge + (up * skew if skew > 0 else down * skew)) for skew in skews]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return spice.measures(handle.read())


def test_offset_of_net_down_charge_is_late_feedback():
    print("net DN charge of 0.15 fC at 30 uA of UP")
    points = linear_points(-0.15e-15, 30e-6, 20e-6)
    assert pumpmeas.zero_charge_offset(points) == pytest.approx(5e-12, abs=1e-15)


def test_offset_of_net_up_charge_is_early_feedback():
    print("net UP charge of 0.10 fC at 20 uA of DN")
    points = linear_points(0.10e-15, 30e-6, 20e-6)
    assert pumpmeas.zero_charge_offset(points) == pytest.approx(-5e-12, abs=1e-15)


def test_offset_uses_the_bracketing_side():
    print("unequal slopes: the DN side must set an early crossing")
    points = linear_points(0.10e-15, 60e-6, 20e-6)
    assert pumpmeas.zero_charge_offset(points) == pytest.approx(-5e-12, abs=1e-15)
    assert pumpmeas.zero_charge_offset(list(reversed(points))) == pytest.approx(-5e-12, abs=1e-15)


def test_offset_at_exact_zero():
    print("no net charge at zero skew")
    assert pumpmeas.zero_charge_offset(linear_points(0.0, 30e-6, 30e-6)) == 0.0


def test_offset_rejects_bad_points():
    print("too few points, falling charge, no bracket, a NaN, a shared skew")
    with pytest.raises(ValueError):
        pumpmeas.zero_charge_offset([(0.0, -1e-16)])
    with pytest.raises(ValueError):
        pumpmeas.zero_charge_offset([(0.0, 1e-16), (40e-12, -1e-15)])
    with pytest.raises(ValueError):
        pumpmeas.zero_charge_offset([(0.0, 1e-16), (40e-12, 1e-15)])
    with pytest.raises(ValueError):
        pumpmeas.zero_charge_offset([(0.0, math.nan), (40e-12, 1e-15)])
    with pytest.raises(ValueError):
        pumpmeas.zero_charge_offset([(0.0, -1e-16), (0.0, 1e-15)])


def test_slope_current_in_either_order():
    print("30 uA over 40 ps")
    low, high = (0.0, 0.1e-15), (40e-12, 0.1e-15 + 1.2e-15)
    assert pumpmeas.slope_current(low, high) == pytest.approx(30e-6, rel=1e-9)
    assert pumpmeas.slope_current(high, low) == pytest.approx(30e-6, rel=1e-9)


def test_overlap_known_and_swapped():
    print("UP 1.00 to 1.05 ns, DN 1.01 to 1.04 ns")
    assert pumpmeas.overlap(1.00e-9, 1.05e-9, 1.01e-9, 1.04e-9) == pytest.approx(30e-12, abs=1e-16)
    assert pumpmeas.overlap(1.01e-9, 1.04e-9, 1.00e-9, 1.05e-9) == pytest.approx(30e-12, abs=1e-16)
    with pytest.raises(ValueError):
        pumpmeas.overlap(1.05e-9, 1.00e-9, 1.01e-9, 1.04e-9)
    with pytest.raises(ValueError):
        pumpmeas.overlap(1.00e-9, math.nan, 1.01e-9, 1.04e-9)


def test_worst_keeps_sign_in_both_orders():
    print("worst of -7 and +5 ps")
    assert pumpmeas.worst([-7e-12, 5e-12]) == -7e-12
    assert pumpmeas.worst([5e-12, -7e-12]) == -7e-12
    assert pumpmeas.worst([3e-12, -2e-12]) == 3e-12
    with pytest.raises(ValueError):
        pumpmeas.worst([])
    with pytest.raises(ValueError):
        pumpmeas.worst([1e-12, math.nan])


def test_bench_reads_a_log():
    print("pump bench log with known offsets of +5, -4 and 0 ps")
    bench = load_bench("pump")
    results = bench.evaluate(read_case("pump_log.txt"), 7)
    offsets = [case["offset"] for case in results]
    assert offsets == pytest.approx([5e-12, -4e-12, 0.0], abs=1e-15)
    assert [case["iup"] for case in results] == pytest.approx([30e-6] * 3, rel=1e-5)
    assert [case["idn"] for case in results] == pytest.approx([25e-6] * 3, rel=1e-5)
    assert [case["overlap"] for case in results] == pytest.approx([35e-12] * 3, abs=1e-15)


def test_bench_rejects_a_garbled_log():
    print("pump bench log with a measure missing and a value garbled")
    bench = load_bench("pump")
    with pytest.raises(spice.SimError):
        bench.evaluate(read_case("pump_log_garbled.txt"), 7)
