"""Fast counter bench measurement tests, on waveforms of an ideal counter"""

import numpy as np
import pytest

from benchload import load_bench
from pll import countmeas, waves

VDD = 0.7
bench = load_bench("fcount")

WINDOWS = (2, 3)
FREQUENCY = 4.7e9
STEP = 2e-12
DELAY = 60e-12


def level(time, rises, falls):
    """A logic level that is high from each rise to the next fall."""
    values = np.zeros_like(time)
    for up in rises:
        values += np.clip((time - up) / 10e-12 + 0.5, 0, 1)
    for down in falls:
        values -= np.clip((time - down) / 10e-12 + 0.5, 0, 1)
    return VDD * values


def ideal_run(path, wrong_bit=None, slow_ratio=16, busy_late=False):
    """Waveforms of a counter that counts the tap cycles of each retimed window."""
    plan, end = bench.schedule(WINDOWS)
    stop = bench.START + end * bench.REFERENCE
    time = np.arange(0, stop, STEP)
    period = 1 / FREQUENCY
    taps = 7e-12 + period * np.arange(int(stop / period) + 1)
    tap = level(time, taps, taps + period / 2)

    # busy from the second tap edge after en rises to the second after it falls
    rises, falls, counts = [], [], []
    for item in plan:
        on = bench.START + item["start"] * bench.REFERENCE + bench.LOGIC_DELAY
        off = bench.START + item["stop"] * bench.REFERENCE + bench.LOGIC_DELAY
        first = taps[taps > on][1]
        last = taps[taps > off][1]
        rises.append(first + DELAY)
        falls.append(last + DELAY + (3 * bench.REFERENCE if busy_late else 0))
        counts.append(int(np.count_nonzero((taps > first) & (taps <= last))))
    busy = level(time, rises, falls)
    en = level(time, [bench.START + item["start"] * bench.REFERENCE for item in plan],
               [bench.START + item["stop"] * bench.REFERENCE for item in plan])

    # count held from each window's end to the next clear
    bits = []
    for index in range(countmeas.BITS):
        ups, downs = [], []
        for item, fall, count in zip(plan, falls, counts):
            value = count ^ (1 << index if wrong_bit == index else 0)
            if value >> index & 1:
                ups.append(fall + 20e-12)
                downs.append(bench.START + (item["read"] + 1) * bench.REFERENCE + bench.LOGIC_DELAY)
        bits.append(level(time, ups, downs))
    slow_edges = taps[::slow_ratio] + 30e-12
    slow = level(time, slow_edges, slow_edges + slow_ratio * period / 2)
    current = np.full_like(time, -2e-4 / VDD)
    data = np.column_stack([time, tap, en, busy, slow, *bits, current])
    np.savetxt(path, data)
    names = ["tap", "en", "busy", "slow"] + [f"q{index}" for index in range(countmeas.BITS)] + ["i(vcnt)"]
    return names, plan, counts


def test_ideal_counter_counts_right(tmp_path):
    print("ideal counter, windows of 2 and 3 reference cycles at 4.7 GHz")
    path = tmp_path / "run.txt"
    names, plan, counts = ideal_run(path)
    results, slow_counts, slow_wrong, idle = bench.measure(path, names, FREQUENCY, plan, VDD)
    assert [result["count"] for result in results] == counts
    assert [result["cycles"] for result in results] == counts
    assert not any(result["wrong"] for result in results)
    assert [result["expected"] for result in results] == pytest.approx([2 * 4 * 4.7, 3 * 4 * 4.7], rel=1e-3)
    assert results[0]["power_mw"] == pytest.approx(0.2, rel=1e-3) and idle == pytest.approx(0.2, rel=1e-3)
    assert slow_wrong == 0 and set(slow_counts) == {16}


def test_wrong_bit_is_a_miscount(tmp_path):
    path = tmp_path / "run.txt"
    names, plan, _ = ideal_run(path, wrong_bit=1)
    results, _, _, _ = bench.measure(path, names, FREQUENCY, plan, VDD)
    assert all(result["wrong"] for result in results)


def test_slow_by_eight_is_caught(tmp_path):
    path = tmp_path / "run.txt"
    names, plan, _ = ideal_run(path, slow_ratio=8)
    _, slow_counts, slow_wrong, _ = bench.measure(path, names, FREQUENCY, plan, VDD)
    assert slow_wrong == len(slow_counts) and set(slow_counts) == {8}


def test_busy_past_the_read_fails(tmp_path):
    path = tmp_path / "run.txt"
    names, plan, _ = ideal_run(path, busy_late=True)
    with pytest.raises(countmeas.CountError):
        bench.measure(path, names, FREQUENCY, plan, VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    names, plan, _ = ideal_run(path)
    with pytest.raises(waves.WaveError):
        bench.measure(path, names + ["v(extra)"], FREQUENCY, plan, VDD)


def test_missing_file_fails(tmp_path):
    names = ["tap", "en", "busy", "slow"] + [f"q{index}" for index in range(countmeas.BITS)] + ["i(vcnt)"]
    plan, _ = bench.schedule(WINDOWS)
    with pytest.raises(waves.WaveError):
        bench.measure(tmp_path / "none.txt", names, FREQUENCY, plan, VDD)
