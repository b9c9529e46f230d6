"""Pump gain calibration tests."""

import pytest

from pll import gaincal


# prescaler counts
@pytest.mark.parametrize("freq, divide, expected", [(4.0e9, 16, 1.75e9), (3.5e9, 14, 1.75e9),
                                                    (4.5e9, 18, 1.75e9), (3.75e9, 15, 1.75e9),
                                                    (4.0e9, 18, 4.0e9 * 7 / 18)])
def test_prescaler_frequency(freq, divide, expected):
    print(f"prescaler at {freq / 1e9:g} GHz, N = {divide}")
    assert gaincal.prescaler_frequency(freq, divide) == pytest.approx(expected, rel=1e-12)


def test_count_known_answer():
    print("checking 448 counts at 4 GHz, N = 16, and that part cycles are dropped")
    assert gaincal.prescaler_count(4.0e9, 16) == 448
    assert gaincal.prescaler_count(4.0e9 * 448.9 / 448, 16) == 448
    assert gaincal.prescaler_count(4.0e9 * 449.01 / 448, 16) == 449


# Kvco from counts
def test_kvco_known_answer():
    low = gaincal.prescaler_count(3.95e9, 16)
    high = gaincal.prescaler_count(4.05e9, 16)
    kvco = gaincal.kvco_from_counts(low, high, 16)
    print(f"counts {low}, {high}: Kvco {kvco / 1e9:.4f} GHz/V for 1.0 GHz/V")
    assert (low, high) == (442, 453)
    assert kvco == pytest.approx(1.0e9, rel=0.03)


@pytest.mark.parametrize("divide", [14, 18])
def test_kvco_scales_with_divide(divide):
    ring = divide * 250e6
    low = gaincal.prescaler_count(ring - 100e6, divide)
    high = gaincal.prescaler_count(ring + 100e6, divide)
    kvco = gaincal.kvco_from_counts(low, high, divide)
    print(f"N = {divide}: counts {low}, {high}, Kvco {kvco / 1e9:.3f} GHz/V for 2.0 GHz/V")
    assert kvco == pytest.approx(2.0e9, rel=0.05)


def test_one_count_resolution():
    ring_per_count = 250e6 / 64 * 16 / 7
    print(f"one count is {ring_per_count / 1e6:.3f} MHz at the ring, N = 16")
    assert gaincal.kvco_from_counts(440, 441, 16) == pytest.approx(ring_per_count / 0.1, rel=1e-12)


# gain code
def test_pump_current_known_answer():
    assert gaincal.pump_current(30e-6, 13) == pytest.approx(39.375e-6)
    assert gaincal.pump_current(30e-6, 0) == pytest.approx(15e-6)
    assert gaincal.pump_current(30e-6, 15) == pytest.approx(43.125e-6)


# bad inputs
@pytest.mark.parametrize("low, high, divide", [(448, 448, 16), (450, 440, 16), (440.5, 450, 16),
                                               ("440", 450, 16), (-3, 450, 16), (440, 450, 19),
                                               (440, 450, 13), (440, 450, 16.0), (None, 450, 16),
                                               (True, 450, 16)])
def test_bad_counts(low, high, divide):
    print(f"checking that counts {low!r}, {high!r} at N = {divide!r} are refused")
    with pytest.raises(gaincal.CalibrationError):
        gaincal.kvco_from_counts(low, high, divide)


@pytest.mark.parametrize("icopy, code", [(0, 8), (None, 8), ("fast", 8), (30e-6, 16), (30e-6, -1),
                                         (30e-6, 8.0), (30e-6, True)])
def test_bad_pump_inputs(icopy, code):
    print(f"checking that Icopy {icopy!r} and code {code!r} are refused")
    with pytest.raises(gaincal.CalibrationError):
        gaincal.pump_current(icopy, code)


def test_target_follows_divide():
    assert gaincal.divide_target(16) == pytest.approx(40e-6 * 1e9)
    assert gaincal.divide_target(18) == pytest.approx(45e-6 * 1e9)
    assert gaincal.divide_target(14) == pytest.approx(35e-6 * 1e9)
    with pytest.raises(gaincal.CalibrationError):
        gaincal.divide_target(19)


# charge-step calibration
def test_charge_step_known_answer():
    # 30 uA for 8 cycles of 4 ns into 12 pF is 80 mV
    assert gaincal.charge_step(30e-6, 12e-12) == pytest.approx(0.080)


def test_product_round_trip():
    # 30 uA x 1.5 GHz/V at N = 16: 80 mV moves the ring by 120 MHz
    capacitance = 12e-12
    step = gaincal.charge_step(30e-6, capacitance)
    before, after = 4.0e9, 4.0e9 + 1.5e9 * step
    counts = [gaincal.prescaler_count(before, 16, 128), gaincal.prescaler_count(after, 16, 128)]
    product = gaincal.product_from_counts(*counts, 16, capacitance)
    print(f"counts {counts}, product {product:.4g}")
    assert product == pytest.approx(45e-6 * 1e9, rel=0.04)


def test_product_sees_the_capacitance():
    # a filter 15 % larger than nominal reads 15 % low, the only spread left in the product
    step = gaincal.charge_step(30e-6, 1.15 * 12e-12)
    counts = [gaincal.prescaler_count(4.0e9, 16, 128), gaincal.prescaler_count(4.0e9 + 1.5e9 * step, 16, 128)]
    assert gaincal.product_from_counts(*counts, 16, 12e-12) == pytest.approx(45e-6 * 1e9 / 1.15, rel=0.04)


@pytest.mark.parametrize("product, code", [(40e-6 * 1e9, 8), (20e-6 * 1e9, 15), (80e-6 * 1e9, 0),
                                           (40e-6 * 1e9 * 16 / 12, 4), (40e-6 * 1e9 * 16 / 20, 12)])
def test_code_for_product_both_directions(product, code):
    assert gaincal.code_for_product(product, 8, 40e-6 * 1e9) == code


def test_code_for_product_from_another_code():
    # measured at code 0 (half of code 8): the same pump needs code 8 for twice that product
    assert gaincal.code_for_product(20e-6 * 1e9, 0, 40e-6 * 1e9) == 8


def test_calibrate_charge_hits_the_divide_target():
    capacitance = 12e-12
    for divide, kvco in ((14, 1.2e9), (18, 1.6e9)):
        icp = 25e-6
        step = gaincal.charge_step(icp, capacitance)
        result = gaincal.calibrate_charge(4.0e9, 4.0e9 + kvco * step, divide, capacitance)
        achieved = icp * kvco * (8 + result["gain_code"]) / 16
        assert achieved / gaincal.divide_target(divide) == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("before, after", [(450, 450), (460, 450), (450.5, 460), ("450", 460), (0, 460)])
def test_bad_charge_counts(before, after):
    with pytest.raises(gaincal.CalibrationError):
        gaincal.product_from_counts(before, after, 16, 12e-12)


def test_bad_charge_inputs():
    with pytest.raises(gaincal.CalibrationError):
        gaincal.charge_step(-1e-6, 12e-12)
    with pytest.raises(gaincal.CalibrationError):
        gaincal.charge_step(30e-6, 0)
    with pytest.raises(gaincal.CalibrationError):
        gaincal.code_for_product(40e-6 * 1e9, 16, 40e-6 * 1e9)
