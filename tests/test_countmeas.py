"""Fast counter measurement tests"""

import os

import numpy as np
import pytest

from pll import countmeas, waves
from pll.countmeas import CountError

VDD = 0.7
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def square(rises, falls, stop, step=1e-12, rise=10e-12):
    """Samples of a signal with linear edges through VDD/2 at the given times."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for up in rises:
        values += np.clip((time - up) / rise + 0.5, 0, 1)
    for down in falls:
        values -= np.clip((time - down) / rise + 0.5, 0, 1)
    return time, VDD * values


def clock(frequency, stop, start=50e-12):
    period = 1 / frequency
    rises = np.arange(start, stop - period, period)
    return rises, rises + period / 2


# busy windows
def test_windows_at_known_times():
    print("two busy windows, 1 to 3 ns and 5 to 6 ns")
    time, busy = square([1e-9, 5e-9], [3e-9, 6e-9], 8e-9)
    found = countmeas.windows(time, busy, VDD)
    assert [pair[0] for pair in found] == pytest.approx([1e-9, 5e-9], abs=0.1e-12)
    assert [pair[1] for pair in found] == pytest.approx([3e-9, 6e-9], abs=0.1e-12)


def test_window_left_open_fails():
    time, busy = square([1e-9], [], 4e-9)
    with pytest.raises(CountError):
        countmeas.windows(time, busy, VDD)


def test_window_high_at_start_fails():
    time, busy = square([0.0, 5e-9], [3e-9], 6e-9)
    busy[:10] = VDD
    with pytest.raises(CountError):
        countmeas.windows(time, busy, VDD)


# tap cycles in a window
def test_tap_cycles_known_answer():
    print("4 GHz tap over a 10 ns window holds 40 cycles")
    rises, _ = clock(4e9, 20e-9)
    assert countmeas.tap_cycles(rises, 2.01e-9, 12.01e-9) == 40


def test_tap_cycles_catch_half_rate():
    rises, _ = clock(2e9, 20e-9)
    assert countmeas.tap_cycles(rises, 2.01e-9, 12.01e-9) == 20


def test_tap_cycles_from_falling_edges_differ():
    # a window that ends between a rise and a fall tells the two edges apart
    rises, falls = clock(4e9, 20e-9, start=0)
    assert countmeas.tap_cycles(rises, 0.1e-9, 1.2e-9) == 4
    assert countmeas.tap_cycles(falls, 0.1e-9, 1.2e-9) == 5


# reading the count
def levels(count, high=VDD, low=0.0):
    return [high if count >> index & 1 else low for index in range(countmeas.BITS)]


def test_read_count_known_answer():
    print("bits of 1203 read back LSB first")
    assert countmeas.read_count(levels(1203), VDD) == 1203


def test_read_count_catches_swapped_order():
    assert countmeas.read_count(levels(1203)[::-1], VDD) != 1203


def test_read_count_factor_of_two():
    shifted = [0.0] + levels(601)[:-1]
    assert countmeas.read_count(shifted, VDD) == 1202


def test_read_count_undecided_bit_fails():
    values = levels(5)
    values[3] = 0.35
    with pytest.raises(CountError):
        countmeas.read_count(values, VDD)


def test_read_count_missing_bit_fails():
    with pytest.raises(CountError):
        countmeas.read_count(levels(5)[:-1], VDD)


def test_read_count_garbled_bit_fails():
    values = levels(5)
    values[0] = float("nan")
    with pytest.raises(CountError):
        countmeas.read_count(values, VDD)
    values[0] = "0.7"
    with pytest.raises(CountError):
        countmeas.read_count(values, VDD)


def test_sample_outside_run_fails():
    time, busy = square([1e-9], [2e-9], 3e-9)
    assert countmeas.sample(time, busy, 1.5e-9) == pytest.approx(VDD)
    with pytest.raises(CountError):
        countmeas.sample(time, busy, 4e-9)


# judging a window
def test_judge_right_count():
    assert not countmeas.judge(601, 601, 4.7e9, 128e-9)


def test_judge_count_against_edges():
    assert countmeas.judge(600, 601, 4.7e9, 128e-9)


def test_judge_one_off_expected_passes_two_off_fails():
    assert not countmeas.judge(602, 602, 4.7e9, 128e-9)
    assert countmeas.judge(603, 603, 4.7e9, 128e-9)


def test_judge_half_rate_fails():
    assert countmeas.judge(301, 301, 4.7e9, 128e-9)


# worst error
def test_worst_in_both_orders():
    assert countmeas.worst({"a": 0.4, "b": -0.9}) == ("b", -0.9)
    assert countmeas.worst({"b": -0.9, "a": 0.4}) == ("b", -0.9)
    assert countmeas.worst({"a": 0.9, "b": -0.4}) == ("a", 0.9)
    assert countmeas.worst({"b": -0.4, "a": 0.9}) == ("a", 0.9)


def test_worst_empty_or_garbled_fails():
    with pytest.raises(CountError):
        countmeas.worst({})
    with pytest.raises(CountError):
        countmeas.worst({"a": float("nan")})


# slow output
def test_slow_divides_by_sixteen():
    print("slow at a sixteenth of a 4 GHz tap")
    taps, _ = clock(4e9, 40e-9)
    counts, wrong = countmeas.slow_periods(taps, taps[::16] + 20e-12)
    assert wrong == 0 and set(counts) == {16}


def test_slow_divides_by_eight_is_caught():
    taps, _ = clock(4e9, 40e-9)
    counts, wrong = countmeas.slow_periods(taps, taps[::8] + 20e-12)
    assert wrong == len(counts) and set(counts) == {8}


def test_slow_one_long_period_is_caught():
    taps, _ = clock(4e9, 60e-9)
    slow = list(taps[::16][:3] + 20e-12) + list(taps[::16][3:] + 20e-12 + 0.25e-9)
    counts, wrong = countmeas.slow_periods(taps, slow)
    assert counts[1] == 17 and wrong == 1


def test_slow_without_edges_fails():
    taps, _ = clock(4e9, 20e-9)
    with pytest.raises(CountError):
        countmeas.slow_periods(taps, [1e-9])


# bench output file
def test_garbled_wrdata_fails():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(os.path.join(CASES, "fcount_garbled.txt"), ["tap", "busy"])
