"""Ring band table tests"""

import math

import pytest

from pll import ringmeas
from pll.ringmeas import RingError


def bands(count=32, start=3.3, spacing=0.05, span=0.1):
    """Evenly spaced bands whose centres step by spacing and whose ends are span apart."""
    centres = [start + index * spacing for index in range(count)]
    return [centre - span / 2 for centre in centres], [centre + span / 2 for centre in centres]


# known answers
def test_even_bands():
    print("even bands: overlap (span - spacing)/spacing")
    low, high = bands(spacing=0.05, span=0.1)
    table = ringmeas.band_table(low, high)
    assert table["fmin"] == pytest.approx(3.25)
    assert table["fmax"] == pytest.approx(3.3 + 31 * 0.05 + 0.05)
    assert table["overlap_min"] == pytest.approx(1.0)
    assert table["span_min"] == pytest.approx(2.0)


def test_overlap_of_a_third():
    low, high = bands(spacing=0.09, span=0.12)
    assert ringmeas.band_table(low, high)["overlap_min"] == pytest.approx(1 / 3)


def test_gap_is_negative_overlap():
    low, high = bands(spacing=0.1, span=0.05)
    assert ringmeas.band_table(low, high)["overlap_min"] == pytest.approx(-0.5)


# the worst pair, first and last
def test_worst_overlap_first():
    low, high = bands(spacing=0.05, span=0.1)
    high[0] -= 0.03
    table = ringmeas.band_table(low, high)
    assert table["overlap_worst_band"] == 0
    centre_step = (low[1] + high[1]) / 2 - (low[0] + high[0]) / 2
    assert table["overlap_min"] == pytest.approx((high[0] - low[1]) / centre_step)


def test_worst_overlap_last():
    low, high = bands(spacing=0.05, span=0.1)
    low[-1] += 0.03
    table = ringmeas.band_table(low, high)
    assert table["overlap_worst_band"] == 30
    centre_step = (low[-1] + high[-1]) / 2 - (low[-2] + high[-2]) / 2
    assert table["overlap_min"] == pytest.approx((high[-2] - low[-1]) / centre_step)


def test_fmin_fmax_anywhere():
    low, high = bands()
    low[0] = 3.0
    high[-1] = 5.0
    table = ringmeas.band_table(low, high)
    assert table["fmin"] == 3.0
    assert table["fmax"] == 5.0


# swapped window ends and band order
def test_swapped_window_ends_fail():
    low, high = bands()
    with pytest.raises(RingError, match="slower at the high end"):
        ringmeas.band_table(high, low)


def test_reversed_bands_fail():
    low, high = bands()
    with pytest.raises(RingError, match="not faster"):
        ringmeas.band_table(low[::-1], high[::-1])


# range choice
def test_range_nearest_target():
    print("range choice: nearest 4.0 GHz")
    assert ringmeas.choose_range({0: 3.2, 1: 3.85, 2: 4.2, 3: 4.6}) == 1
    assert ringmeas.choose_range({0: 3.2, 1: 3.75, 2: 4.2, 3: 4.6}) == 2
    assert ringmeas.choose_range({0: 3.9, 1: 4.4, 2: 4.9, 3: 5.3}) == 0
    assert ringmeas.choose_range({0: 2.5, 1: 2.9, 2: 3.3, 3: 3.8}) == 3


def test_range_order_checked():
    with pytest.raises(RingError, match="higher range code"):
        ringmeas.choose_range({0: 4.6, 1: 4.2, 2: 3.7, 3: 3.2})


# gain and lock voltage
def test_kvco():
    assert ringmeas.kvco(3.97, 4.045, 0.025) == pytest.approx(1.5)
    with pytest.raises(RingError, match="falls"):
        ringmeas.kvco(4.045, 3.97, 0.025)
    with pytest.raises(RingError, match="positive"):
        ringmeas.kvco(3.97, 4.045, 0)


def test_nearest_band():
    low, high = bands(start=3.3, spacing=0.05)
    assert ringmeas.nearest_band(low, high) == 14


def test_vctrl_for():
    points = [(0.30, 3.8), (0.40, 4.0), (0.50, 4.1)]
    assert ringmeas.vctrl_for(points) == pytest.approx(0.40)
    assert ringmeas.vctrl_for(points, 3.9) == pytest.approx(0.35)
    assert ringmeas.vctrl_for(points[::-1], 4.05) == pytest.approx(0.45)
    with pytest.raises(RingError, match="outside"):
        ringmeas.vctrl_for(points, 4.2)


# missing and garbled input
@pytest.mark.parametrize("low, high, message", [
    (None, [4.0, 4.1], "missing"),
    ([], [], "empty"),
    ([3.9, "x"], [4.0, 4.1], "not a number"),
    ([3.9, math.nan], [4.0, 4.1], "not a positive"),
    ([3.9, -4.0], [4.0, 4.1], "not a positive"),
    ([3.9, 4.0, 4.1], [4.0, 4.1], "expected 3"),
    ([3.9], [4.0], "two bands"),
])
def test_bad_table(low, high, message):
    with pytest.raises(RingError, match=message):
        ringmeas.band_table(low, high)


def test_bad_range_input():
    with pytest.raises(RingError, match="no range"):
        ringmeas.choose_range({})
    with pytest.raises(RingError, match="not a number"):
        ringmeas.choose_range({0: 3.5, 1: None})


# gain parts
def test_gain_parts_known_answer():
    print("gain parts: f proportional to I_sum^0.8")
    i_below, i_above = 1000.0, 1100.0
    f_below = 4.0
    f_above = f_below * (i_above / i_below) ** 0.8
    parts = ringmeas.gain_parts((f_below, i_below), (f_above, i_above), 0.025)
    assert parts["gamma"] == pytest.approx(0.8)
    assert parts["disum_dv"] == pytest.approx(2000.0)
    assert parts["kvco"] == pytest.approx((f_above - f_below) / 0.05)


def test_gain_parts_swapped_points_fail():
    with pytest.raises(RingError, match="falls"):
        ringmeas.gain_parts((4.2, 1100.0), (4.0, 1000.0), 0.025)
    with pytest.raises(RingError, match="I_sum falls"):
        ringmeas.gain_parts((4.0, 1100.0), (4.2, 1000.0), 0.025)


@pytest.mark.parametrize("below, above", [
    (None, (4.2, 1100.0)),
    ((4.0,), (4.2, 1100.0)),
    ((4.0, "x"), (4.2, 1100.0)),
    ((4.0, -1000.0), (4.2, 1100.0)),
])
def test_gain_parts_bad_input(below, above):
    with pytest.raises(RingError):
        ringmeas.gain_parts(below, above, 0.025)
