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


TZ = 143.6e-9
SPAN = 2 * TZ


def cycles(count):
    return np.arange(count) * PERIOD


def tail(count, amplitude, final=6e-12):
    edges = cycles(count)
    return edges, final + amplitude * np.exp(-edges / TZ)


def first_settled_tail_cycle(amplitude):
    """First cycle at which a tail's change over the window of SPAN falls under 1 ps."""
    back = math.floor(SPAN / PERIOD)
    factor = math.exp(back * PERIOD / TZ) - 1
    return math.ceil(TZ * math.log(abs(amplitude) * factor / 1e-12) / PERIOD)


def test_swinging_loop_is_not_locked():
    print("error swinging by 150 ps over 20 cycles about -15 ps")
    edges = cycles(300)
    errors = -15e-12 + 75e-12 * np.sin(2 * math.pi * np.arange(300) / 20)
    assert loopmeas.lock_start(edges, errors, SPAN, PERIOD) is None
    assert loopmeas.lock_figures(edges, errors, SPAN, PERIOD) == {"locked_cycles": 0}


def test_zero_tail_is_not_locked():
    print("error still decaying with the zero's time constant after 600 ns")
    edges, errors = tail(150, 40e-12)
    assert abs(errors[-1] - errors[-10:].mean()) < 1e-12
    assert loopmeas.lock_figures(edges, errors, SPAN, PERIOD) == {"locked_cycles": 0}


@pytest.mark.parametrize("amplitude", [40e-12, -40e-12])
def test_settled_tail_locks_with_known_figures(amplitude):
    print(f"tail of {amplitude * 1e12:.0f} ps run to 1.4 us")
    edges, errors = tail(350, amplitude)
    start = first_settled_tail_cycle(amplitude)
    assert start == 199
    figures = loopmeas.lock_figures(edges, errors, SPAN, PERIOD)
    assert figures["locked_cycles"] == 350 - start
    assert figures["lock_time"] == pytest.approx(start * PERIOD)
    assert figures["spe"] == pytest.approx(errors[start:].mean(), abs=1e-15)
    assert figures["spe"] == pytest.approx(6e-12 + np.sign(amplitude) * 0.05e-12, abs=0.02e-12)


def test_lock_follows_the_span():
    print("a span of one zero time constant locks earlier than two")
    edges, errors = tail(350, 40e-12)
    short = loopmeas.lock_start(edges, errors, TZ, PERIOD)
    long = loopmeas.lock_start(edges, errors, SPAN, PERIOD)
    assert short < long - 20


def test_flat_loop_locks_after_one_span():
    print("a loop flat within 0.6 ps from the start locks once a whole span is covered")
    edges = cycles(120)
    errors = 8e-12 + 0.3e-12 * (-1.0) ** np.arange(120)
    figures = loopmeas.lock_figures(edges, errors, SPAN, PERIOD)
    assert figures["locked_cycles"] == 120 - 72
    assert figures["spe"] == pytest.approx(8e-12, abs=0.01e-12)
    print("the same loop with 1.2 ps of alternation never locks")
    errors = 8e-12 + 0.6e-12 * (-1.0) ** np.arange(120)
    assert loopmeas.lock_figures(edges, errors, SPAN, PERIOD)["locked_cycles"] == 0


def test_step_late_in_the_run_unlocks():
    print("a 3 ps step 30 cycles before the end")
    edges = cycles(200)
    errors = np.full(200, 5e-12)
    errors[170:] += 3e-12
    assert loopmeas.lock_start(edges, errors, SPAN, PERIOD) is None
    print("the same step early in the run")
    errors = np.full(200, 5e-12)
    errors[:30] += 3e-12
    assert loopmeas.lock_start(edges, errors, SPAN, PERIOD) == 30 + 71


def test_missing_cycle_restarts_the_span():
    print("a reference cycle without a feedback edge")
    edges = np.delete(cycles(200), 150)
    errors = np.full(199, 5e-12)
    assert loopmeas.lock_start(edges, errors, SPAN, PERIOD) is None
    edges = np.delete(cycles(200), 100)
    assert loopmeas.lock_start(edges, errors, SPAN, PERIOD) == 100 + 72
    edges = np.delete(cycles(200), 20)
    errors = np.full(199, 5e-12)
    assert loopmeas.lock_start(edges, errors, SPAN, PERIOD) == 20 + 72


def test_lock_rejects_garbled_input():
    edges = cycles(100)
    errors = np.full(100, 5e-12)
    with pytest.raises(WaveError):
        loopmeas.lock_figures(edges[:-1], errors, SPAN, PERIOD)
    with pytest.raises(WaveError):
        loopmeas.lock_figures(edges, np.where(np.arange(100) == 50, np.nan, errors), SPAN, PERIOD)
    with pytest.raises(WaveError):
        loopmeas.lock_figures(edges[::-1], errors, SPAN, PERIOD)
    with pytest.raises(WaveError):
        loopmeas.lock_figures(edges[:1], errors[:1], SPAN, PERIOD)
    with pytest.raises(ValueError):
        loopmeas.lock_figures(edges, errors, 0, PERIOD)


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


def test_tone_amplitude_ignores_a_drift():
    print("0.2 mV tone on a 1 mV drift over ten cycles")
    time = np.arange(0, 40e-9, 0.5e-12)
    value = 0.4 + 1e-3 * time / 40e-9 + 2e-4 * np.sin(2 * math.pi * 250e6 * time)
    assert loopmeas.tone_amplitude(time, value, 250e6, 0, 40e-9, detrend=True) == pytest.approx(2e-4, rel=0.01)
    assert loopmeas.tone_amplitude(time, value, 250e6, 0, 40e-9) < 1.8e-4


def test_tone_amplitude_garbled():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.zeros_like(time)
    value[5] = np.nan
    with pytest.raises(WaveError):
        loopmeas.tone_amplitude(time, value, 250e6, 0, 8e-9)
    with pytest.raises(WaveError):
        loopmeas.tone_amplitude(time, value[:-1], 250e6, 0, 8e-9)


def ring_and_divider(counts, ring_period=62.5e-12, delay=150e-12):
    ring = np.arange(sum(counts) + 40) * ring_period
    divider = [ring[10] + delay]
    for count in counts:
        divider.append(divider[-1] + count * ring_period)
    return ring, np.array(divider)


def test_miscounts_exact_divider():
    print("ten periods of 16")
    ring, divider = ring_and_divider([16] * 10)
    assert loopmeas.miscounts(ring, divider, 16) == (0, [16] * 10)


def test_miscounts_finds_each_wrong_period():
    print("one period of 15 and one of 17")
    ring, divider = ring_and_divider([16, 15, 16, 17, 16])
    count, counts = loopmeas.miscounts(ring, divider, 16)
    assert count == 2
    assert counts == [16, 15, 16, 17, 16]
    assert loopmeas.miscounts(ring, divider, 15)[0] == 4


def test_miscounts_garbled():
    ring, divider = ring_and_divider([16] * 4)
    with pytest.raises(WaveError):
        loopmeas.miscounts(ring, divider[:1], 16)
    with pytest.raises(WaveError):
        loopmeas.miscounts(ring[20:], divider, 16)


def test_largest_departure():
    print("errors that fall 3 ps and come back partway")
    errors = np.array([10.0, 9.0, 7.0, 8.5, 9.5]) * 1e-12
    assert loopmeas.largest_departure(errors) == pytest.approx(-3e-12)
    print("the same errors reversed, where the last one departs most")
    assert loopmeas.largest_departure(errors[::-1]) == pytest.approx(-2.5e-12)
    print("a rise outweighs a smaller fall")
    assert loopmeas.largest_departure([0.0, -1e-12, 2e-12]) == pytest.approx(2e-12)


def test_largest_departure_garbled():
    with pytest.raises(WaveError):
        loopmeas.largest_departure([1e-12])
    with pytest.raises(WaveError):
        loopmeas.largest_departure([1e-12, np.nan])


def test_wrong_corrections_sign():
    print("early reference adds 0.2 fC a cycle against the base run")
    base = np.array([0.0, 0.05e-15, 0.1e-15, 0.15e-15])
    early = base + np.array([0.0, 0.2e-15, 0.4e-15, 0.6e-15])
    late = base - np.array([0.0, 0.2e-15, 0.4e-15, 0.6e-15])
    assert loopmeas.wrong_corrections(base, early, 1)[0] == 0
    assert loopmeas.wrong_corrections(base, late, -1)[0] == 0
    print("the same runs held to the opposite signs")
    assert loopmeas.wrong_corrections(base, early, -1)[0] == 3
    assert loopmeas.wrong_corrections(base, late, 1)[0] == 3
    print("one cycle that takes charge away")
    mixed = base + np.array([0.0, 0.2e-15, 0.1e-15, 0.3e-15])
    count, steps = loopmeas.wrong_corrections(base, mixed, 1)
    assert count == 1
    assert steps[1] == pytest.approx(-0.1e-15)


def test_wrong_corrections_sign_by_cycle():
    print("reference early at the first edge and late at the second")
    base = np.array([0.0, 0.05e-15, 0.1e-15])
    swung = base + np.array([0.0, 0.2e-15, 0.02e-15])
    count, steps = loopmeas.wrong_corrections(base, swung, [1, -1])
    assert count == 0
    assert steps == pytest.approx([0.2e-15, -0.18e-15])
    print("the same run with the signs swapped, and with one sign for both")
    assert loopmeas.wrong_corrections(base, swung, [-1, 1])[0] == 2
    assert loopmeas.wrong_corrections(base, swung, 1)[0] == 1
    assert loopmeas.wrong_corrections(base, swung, -1)[0] == 1


def test_wrong_corrections_garbled():
    with pytest.raises(ValueError):
        loopmeas.wrong_corrections([0.0, 1.0, 2.0], [0.0, 2.0, 3.0], [1])
    with pytest.raises(ValueError):
        loopmeas.wrong_corrections([0.0, 1.0, 2.0], [0.0, 2.0, 3.0], [1, 0])
    with pytest.raises(WaveError):
        loopmeas.wrong_corrections([0.0, 1.0], [0.0, 1.0, 2.0], 1)
    with pytest.raises(WaveError):
        loopmeas.wrong_corrections([0.0, np.nan], [0.0, 1.0], 1)
    with pytest.raises(ValueError):
        loopmeas.wrong_corrections([0.0, 1.0], [0.0, 2.0], 0)


def test_filter_charge():
    values = {"C1": 1e-12, "C2": 10e-12, "C3": 0.1e-12}
    assert loopmeas.filter_charge(values, 0.4, 0.4, 0.4) == pytest.approx(4.44e-12)
    assert loopmeas.filter_charge(values, 0.5, 0.4, 0.4) == pytest.approx(4.54e-12)



# detector and pump transfer from the cycles runs
def transfer_case(slope=45e-6, offset=-7e-12, first=-3e-12, shift=10e-12):
    """Charges and errors of a detector with a known transfer, and a swung run beside it."""
    def charge(error):
        return slope * (error - offset)

    base_errors = [first, first + 0.5e-12]
    swing_errors = [first + shift, first + 0.5e-12 - shift]
    base = np.cumsum([1e-12, charge(base_errors[0]), charge(base_errors[1])])
    swing = np.cumsum([1e-12, charge(swing_errors[0]), charge(swing_errors[1])])
    return base, swing, base_errors, swing_errors


def test_transfer_known_answer():
    slope, offset = loopmeas.detector_transfer(*transfer_case())
    assert slope == pytest.approx(45e-6, rel=1e-9)
    assert offset == pytest.approx(-7e-12, abs=1e-18)


def test_transfer_slope_and_offset_both_ways():
    slope, offset = loopmeas.detector_transfer(*transfer_case(slope=90e-6, offset=4e-12, first=-2e-12))
    assert slope == pytest.approx(90e-6, rel=1e-9)
    assert offset == pytest.approx(4e-12, abs=1e-18)
    slope, offset = loopmeas.detector_transfer(*transfer_case(slope=20e-6, offset=-4e-12, first=2e-12))
    assert slope == pytest.approx(20e-6, rel=1e-9)
    assert offset == pytest.approx(-4e-12, abs=1e-18)


def test_transfer_refuses_swapped_swing():
    base, swing, base_errors, swing_errors = transfer_case()
    with pytest.raises(WaveError):
        loopmeas.detector_transfer(base, swing, swing_errors, base_errors)


def test_transfer_refuses_wrong_sign_and_garbled():
    base, swing, base_errors, swing_errors = transfer_case()
    with pytest.raises(WaveError):
        loopmeas.detector_transfer(swing, base, base_errors, swing_errors)
    with pytest.raises(WaveError):
        loopmeas.detector_transfer(base[:2], swing, base_errors, swing_errors)
    with pytest.raises(WaveError):
        loopmeas.detector_transfer(base, swing, [np.nan, 0.0], swing_errors)
