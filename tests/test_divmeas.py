"""Divider measurement tests"""

import os

import numpy as np
import pytest

from benchload import load_bench
from pll import divmeas
from pll.divmeas import DividerError

VDD = 0.7
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def square(edges_up, edges_down, stop, rise=10e-12, step=1e-12):
    """Samples of a signal with linear edges that cross VDD/2 at the given times."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for up in edges_up:
        values += np.clip((time - up) / rise + 0.5, 0, 1)
    for down in edges_down:
        values -= np.clip((time - down) / rise + 0.5, 0, 1)
    return time, VDD * values


def divider(frequency, divide, periods, delay, skip=()):
    """Edge times of an ideal divider: fdiv rises delay after every divide-th clock edge."""
    period = 1 / frequency
    count = divide * (periods + 2)
    clock = 100e-12 + period * np.arange(count)
    output = [clock[index] + delay for index in range(3, count, divide) if index not in skip]
    middle = [clock[index] + delay / 2 for index in range(1, count, 2)]
    return clock, np.array(middle), np.array(output)


# edge finding
def test_edges_at_known_times():
    print("rising edges of a square wave at 100, 350 and 600 ps")
    time, values = square([100e-12, 350e-12, 600e-12], [225e-12, 475e-12], 800e-12)
    edges = divmeas.rising_edges(time, values, VDD)
    assert edges == pytest.approx([100e-12, 350e-12, 600e-12], abs=0.2e-12)


def test_falling_edges_are_not_rising():
    time, values = square([100e-12], [300e-12], 500e-12)
    edges = divmeas.rising_edges(time, values, VDD)
    assert len(edges) == 1 and edges[0] == pytest.approx(100e-12, abs=0.2e-12)


def test_ringing_at_threshold_is_one_edge():
    time = np.arange(0, 100e-12, 1e-12)
    values = np.full_like(time, 0.0)
    values[20:] = 0.36
    values[22:24] = 0.34
    values[30:] = VDD
    assert len(divmeas.rising_edges(time, values, VDD)) == 1


def test_droop_below_low_level_is_a_new_edge():
    time = np.arange(0, 100e-12, 1e-12)
    values = np.zeros_like(time)
    values[20:] = VDD
    values[50:55] = 0.2
    assert len(divmeas.rising_edges(time, values, VDD)) == 2


def test_edges_refuse_bad_samples():
    time = np.arange(0, 10e-12, 1e-12)
    values = np.zeros_like(time)
    values[4] = np.nan
    with pytest.raises(DividerError):
        divmeas.rising_edges(time, values, VDD)
    with pytest.raises(DividerError):
        divmeas.rising_edges(time[::-1], np.zeros_like(time), VDD)
    with pytest.raises(DividerError):
        divmeas.rising_edges(time, np.zeros(3), VDD)


# counts
def test_right_count_gives_no_miscount():
    print("ideal divide by 16, three periods")
    clock, _, output = divider(4e9, 16, 3, 60e-12)
    counts = divmeas.period_counts(clock, output)
    assert counts[:3] == [16, 16, 16]
    assert divmeas.miscounts(counts, 16, 3) == 0


def test_settling_period_is_left_out():
    print("a short period after reset is not judged")
    clock, _, output = divider(4e9, 16, 3, 60e-12)
    output = np.concatenate([[output[0] - 4 / 4e9], output])
    assert divmeas.period_counts(clock, output, settle=0)[0] == 4
    assert divmeas.period_counts(clock, output, settle=2)[:3] == [16, 16, 16]
    assert divmeas.miscounts(divmeas.period_counts(clock, output, settle=0), 16, 3) == 1


def test_half_rate_count_is_wrong():
    clock, _, output = divider(4e9, 8, 6, 60e-12)
    counts = divmeas.period_counts(clock, output)
    assert divmeas.miscounts(counts, 16, 3) == len(counts)


def test_one_early_edge_gives_two_wrong_periods():
    clock, _, output = divider(4e9, 16, 4, 60e-12)
    output = output.copy()
    output[2] -= 1 / 4e9
    counts = divmeas.period_counts(clock, output)
    assert counts[:4] == [15, 17, 16, 16]
    assert divmeas.miscounts(counts, 16, 4) == 2


def test_stopped_output_counts_missing_periods():
    print("fdiv stops after two periods of three")
    clock, _, output = divider(4e9, 14, 3, 60e-12)
    counts = divmeas.period_counts(clock, output[:4])
    assert counts == [14, 14]
    assert divmeas.miscounts(counts, 14, 3) == 1
    assert divmeas.miscounts([], 14, 3) == 3


def test_miscounts_refuse_nonsense():
    with pytest.raises(DividerError):
        divmeas.miscounts([16], 1, 3)
    with pytest.raises(DividerError):
        divmeas.miscounts([16], 16, 0)


# delay
def test_delay_known_answer():
    print("delay of 83 ps at 4 GHz")
    clock, middle, output = divider(4e9, 16, 3, 83e-12)
    assert divmeas.divider_delay(clock, middle, output) == pytest.approx(83e-12, abs=1e-15)


def test_delay_from_falling_clock_edge_differs():
    clock, middle, output = divider(4e9, 16, 3, 83e-12)
    falling = clock + 0.5 / 4e9
    assert divmeas.divider_delay(falling, middle, output) == pytest.approx(83e-12 + 0.5 / 4e9)


def test_delay_without_traceable_edge_fails():
    clock, middle, output = divider(4e9, 16, 3, 83e-12)
    with pytest.raises(DividerError):
        divmeas.divider_delay(clock, [], output)
    with pytest.raises(DividerError):
        divmeas.divider_delay([], middle, output)


# highest seed frequency
def test_highest_either_order():
    assert divmeas.highest({(1, 20): 4.6e9, (2, 31): 5.1e9}) == ((2, 31), 5.1e9)
    assert divmeas.highest({(2, 31): 5.1e9, (1, 20): 4.6e9}) == ((2, 31), 5.1e9)


def test_highest_refuses_missing_or_bad():
    with pytest.raises(DividerError):
        divmeas.highest({})
    with pytest.raises(DividerError):
        divmeas.highest({(1, 20): float("nan")})
    with pytest.raises(DividerError):
        divmeas.highest({(1, 20): -4e9})


# wrdata files
def test_columns_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, [[0, 0.0, 0.7], [1e-12, 0.1, 0.6], [2e-12, 0.2, 0.5]])
    time, columns = divmeas.read_columns(str(path), ["ck", "fdiv"])
    assert time[-1] == pytest.approx(2e-12)
    assert columns["fdiv"][0] == pytest.approx(0.7)
    assert columns["ck"][2] == pytest.approx(0.2)


def test_garbled_file_fails():
    with pytest.raises(DividerError):
        divmeas.read_columns(os.path.join(CASES, "divider_garbled.txt"), ["ck", "pout", "fdiv"])


def test_wrong_column_count_fails():
    with pytest.raises(DividerError):
        divmeas.read_columns(os.path.join(CASES, "divider_columns.txt"), ["ck", "pout", "fdiv"])


def test_missing_file_fails():
    with pytest.raises(DividerError):
        divmeas.read_columns(os.path.join(CASES, "no_such_run.txt"), ["ck"])


# seed codes that can be fastest
def test_fastest_codes_drop_dominated_either_order():
    print("only codes beaten on neither range nor band are run")
    assert divmeas.fastest_codes([(1, 20), (2, 31), (1, 25)]) == [(2, 31)]
    assert divmeas.fastest_codes([(2, 31), (1, 25), (1, 20)]) == [(2, 31)]
    assert divmeas.fastest_codes([(1, 30), (2, 10)]) == [(1, 30), (2, 10)]
    assert divmeas.fastest_codes([(2, 10), (1, 30), (2, 10)]) == [(1, 30), (2, 10)]


def test_fastest_codes_refuse_empty():
    with pytest.raises(DividerError):
        divmeas.fastest_codes([])


# seed table search
def seed_table_module():
    return load_bench("seed_table")


class FakeRing:
    """Ring whose period grows linearly with the bank capacitance switched in."""

    def __init__(self, fastest):
        self.fastest = fastest
        self.runs = []

    def frequency(self, range_code, band):
        return 1 / (1 / self.fastest[range_code] + 0.006 * (31 - band))

    def run(self, name, band, range_code, vctrl):
        self.runs.append((range_code, band))
        return {"freq_ghz": self.frequency(range_code, band)}


def test_seed_search_finds_the_nearest_band():
    print("seed search against every (range, band) of a model ring")
    table = seed_table_module()
    ring = FakeRing({0: 4.1, 1: 4.6, 2: 5.1, 3: 5.6})
    search = table.Search(ring, 0.4)
    for swallow in range(5):
        target = table.target_ghz(swallow)
        every = {(code, band): ring.frequency(code, band) for code in range(4) for band in range(32)}
        best = min(every, key=lambda key: (abs(every[key] - target), key))
        assert search.nearest(target) == best
        assert search.reached(target)
    assert len(ring.runs) == len(set(ring.runs)) <= 28


def test_seed_search_out_of_reach():
    print("a ring too slow for every target gets its fastest code, marked not reached")
    table = seed_table_module()
    ring = FakeRing({0: 1.5, 1: 1.8, 2: 2.4, 3: 2.6})
    search = table.Search(ring, 0.4)
    assert search.nearest(3.5) == (3, 31)
    assert not search.reached(3.5)
    assert sorted(ring.runs) == [(0, 31), (1, 31), (2, 31), (3, 31)]
