"""Tests of the loop measurements."""

import math

import numpy as np
import pytest

from pll import loopmeas
from pll.waves import WaveError

PERIOD = 4e-9


def clock(time, delay, period=PERIOD, edge=30e-12, vdd=0.7):
    """Trapezoid clock whose rising edges cross vdd/2 at delay + k period."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


@pytest.fixture
def time():
    return np.arange(0, 200e-9, 1e-12)


def test_phase_error_sign_and_size(time):
    print("feedback lagging by 30 ps")
    ref = clock(time, 1e-9)
    fb = clock(time, 1e-9 + 30e-12)
    _, errors = loopmeas.phase_errors(time, ref, fb, 0.35, PERIOD)
    assert errors == pytest.approx(30e-12, abs=0.2e-12)


def test_phase_error_swapped_inputs(time):
    print("feedback leading by 30 ps")
    ref = clock(time, 1e-9 + 30e-12)
    fb = clock(time, 1e-9)
    _, errors = loopmeas.phase_errors(time, ref, fb, 0.35, PERIOD)
    assert errors == pytest.approx(-30e-12, abs=0.2e-12)


def test_phase_error_no_edges(time):
    with pytest.raises(WaveError):
        loopmeas.phase_errors(time, np.zeros_like(time), clock(time, 1e-9), 0.35, PERIOD)


def test_settled_error_is_the_last_window():
    errors = [100e-12] * 5 + [4e-12] * 10
    assert loopmeas.settled_error(errors, 10) == pytest.approx(4e-12)
    with pytest.raises(WaveError):
        loopmeas.settled_error(errors[:5], 10)


def test_locked_cycles_counts_the_tail():
    print("settling tail of 12 cycles after a disturbance")
    errors = [50e-12, 30e-12, 20e-12] + [3e-12] * 12
    assert loopmeas.locked_cycles(errors, 10, 5e-12, 100e-12) == 12
    print("the disturbance at the end instead")
    errors = [3e-12] * 12 + [20e-12, 30e-12, 50e-12]
    assert loopmeas.locked_cycles(errors, 10, 5e-12, 100e-12) == 0


def test_locked_cycles_rejects_a_far_error():
    assert loopmeas.locked_cycles([300e-12] * 20, 10, 5e-12, 100e-12) == 0
    assert loopmeas.locked_cycles([-300e-12] * 20, 10, 5e-12, 100e-12) == 0


def test_tone_amplitude_known_sine():
    time = np.arange(0, 40e-9, 0.5e-12)
    value = 0.4 + 1e-3 * np.sin(2 * math.pi * 250e6 * time + 0.3) + 5e-4 * np.sin(2 * math.pi * 500e6 * time)
    amplitude = loopmeas.tone_amplitude(time, value, 250e6, 0, 40e-9)
    assert amplitude == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_window_outside():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(WaveError):
        loopmeas.tone_amplitude(time, np.zeros_like(time), 250e6, 0, 20e-9)


def test_spur_known_value():
    print("1 mV of ripple at 1 GHz/V and 250 MHz gives -54 dBc")
    assert loopmeas.spur_dbc(1e-3, 1e9, 250e6) == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert loopmeas.spur_dbc(2e-3, 1e9, 250e6) == pytest.approx(-47.96, abs=0.01)
    with pytest.raises(ValueError):
        loopmeas.spur_dbc(0, 1e9, 250e6)


def test_average_power_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -5e-3)
    assert loopmeas.average_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(3.5e-3)
    with pytest.raises(WaveError):
        loopmeas.average_power(time, current, 0.7, 1e-9, 20e-9)
