"""Linear loop model tests."""

import math

import pytest

from pll import loopfilter, loopmodel

# second-order loop, C1 and R3 left out: Icp 40 uA, Kvco 1 GHz/V, N 16, R2 5 kOhm, C2 10 pF
# gives fn = 2.516 MHz and zeta = 0.3953, so fc = fn sqrt(2 zeta^2 + sqrt(4 zeta^4 + 1))
# = 2.935 MHz, a margin of atan(wc R2 C2) = 42.68 degrees and 4.437 dB of peaking
SECOND_ORDER = {"C1": 0.0, "R2": 5e3, "C2": 10e-12}
SECOND_FC = 2.935e6
SECOND_MARGIN = 42.68
SECOND_PEAKING = 4.437


def second_order(kvco=1e9, icp=40e-6):
    return loopmodel.Loop(icp, kvco, 16, SECOND_ORDER, with_pole=False)


def design_loop(kvco=1e9, with_pole=False, delay=0.0):
    values = loopfilter.design(**loopfilter.DESIGN)
    return loopmodel.Loop(40e-6, kvco, 16, values, delay=delay, with_pole=with_pole)


def closed_form(icp, kvco, divide, resistance, capacitance):
    wn = math.sqrt(icp * kvco / (divide * capacitance))
    zeta = wn * resistance * capacitance / 2
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    x2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peaking = 10 * math.log10((1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2))
    return wc / (2 * math.pi), peaking


# known answers
def test_second_order_crossover():
    loop = second_order()
    print(f"second-order crossover {loop.crossover() / 1e6:.4f} MHz, margin {loop.phase_margin():.2f} deg")
    assert loop.crossover() == pytest.approx(SECOND_FC, rel=0.005)
    assert loop.phase_margin() == pytest.approx(SECOND_MARGIN, abs=0.2)


def test_second_order_peaking():
    loop = second_order()
    print(f"second-order peaking {loop.peaking_db():.3f} dB")
    assert loop.peaking_db() == pytest.approx(SECOND_PEAKING, abs=0.02)


@pytest.mark.parametrize("icp, kvco, resistance, capacitance",
                         [(40e-6, 1e9, 13.2e3, 10.9e-12), (20e-6, 3e9, 8e3, 20e-12), (60e-6, 0.5e9, 3e3, 5e-12)])
def test_second_order_against_closed_form(icp, kvco, resistance, capacitance):
    loop = loopmodel.Loop(icp, kvco, 16, {"C1": 0.0, "R2": resistance, "C2": capacitance}, with_pole=False)
    fc, peaking = closed_form(icp, kvco, 16, resistance, capacitance)
    print(f"Icp {icp:g}, Kvco {kvco:g}: fc {loop.crossover():.4g} against {fc:.4g}, "
          f"peaking {loop.peaking_db():.3f} against {peaking:.3f} dB")
    assert loop.crossover() == pytest.approx(fc, rel=0.002)
    assert loop.peaking_db() == pytest.approx(peaking, abs=0.01)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_kvco_factor_of_two_is_caught(factor):
    loop = second_order(kvco=factor * 1e9)
    print(f"Kvco times {factor}: fc {loop.crossover() / 1e6:.3f} MHz, peaking {loop.peaking_db():.2f} dB")
    assert loop.crossover() != pytest.approx(SECOND_FC, rel=0.05)
    assert loop.peaking_db() != pytest.approx(SECOND_PEAKING, abs=0.3)


def test_kvco_trades_with_icp():
    print("checking that Icp x 2 with Kvco / 2 keeps the loop")
    assert second_order(kvco=0.5e9, icp=80e-6).crossover() == pytest.approx(SECOND_FC, rel=0.005)


def test_design_point():
    loop = design_loop()
    print(f"design point without R3C3: fc {loop.crossover() / 1e6:.4f} MHz, margin {loop.phase_margin():.2f} deg")
    assert loop.crossover() == pytest.approx(5e6, rel=0.01)
    assert loop.phase_margin() == pytest.approx(65.0, abs=0.3)
    for factor in (0.5, 2.0):
        assert design_loop(kvco=factor * 1e9).crossover() != pytest.approx(5e6, rel=0.1)


def test_pole_lowers_margin():
    plain, pole = design_loop(), design_loop(with_pole=True)
    print(f"margin {plain.phase_margin():.2f} deg without R3C3, {pole.phase_margin():.2f} deg with it")
    assert pole.phase_margin() < plain.phase_margin() - 2
    assert pole.crossover() == pytest.approx(5e6, rel=0.05)


def test_delay_costs_phase_only():
    plain, delayed = design_loop(with_pole=True), design_loop(with_pole=True, delay=2e-9)
    cost = 360 * plain.crossover() * 2e-9
    print(f"2 ns of delay costs {plain.phase_margin() - delayed.phase_margin():.3f} deg, expected {cost:.3f}")
    assert delayed.crossover() == pytest.approx(plain.crossover(), rel=1e-9)
    assert plain.phase_margin() - delayed.phase_margin() == pytest.approx(cost, rel=1e-6)
    assert delayed.peaking_db() > plain.peaking_db()


def test_negative_margin_is_not_wrapped():
    loop = second_order()
    loop.delay = 60e-9
    print(f"margin with 60 ns of delay {loop.phase_margin():.1f} deg")
    assert loop.phase_margin() == pytest.approx(SECOND_MARGIN - 360 * SECOND_FC * 60e-9, abs=0.5)
    assert loop.phase_margin() < 0


# noise transfers
def test_noise_transfers():
    loop = design_loop(with_pole=True)
    low, high = 1e3, 500e6
    print("checking the noise transfers at their ends")
    assert abs(loop.reference_transfer(low)) == pytest.approx(16, rel=1e-3)
    assert abs(loop.reference_transfer(high)) < 0.01 * 16
    assert abs(loop.oscillator_transfer(low)) < 1e-3
    assert abs(loop.oscillator_transfer(high)) == pytest.approx(1, rel=0.01)
    assert abs(loop.pump_transfer(low)) == pytest.approx(2 * math.pi * 16 / 40e-6, rel=1e-3)
    total = loop.closed_loop(1e6) / 16 + loop.oscillator_transfer(1e6)
    assert abs(total) == pytest.approx(1, rel=1e-9)
    assert abs(loop.control_transfer(high)) == pytest.approx(2 * math.pi * 1e9 / (2 * math.pi * high), rel=0.01)


# bad inputs
@pytest.mark.parametrize("change", [{"icp": -40e-6}, {"kvco_hz": 0}, {"divide": float("nan")},
                                    {"kvco_hz": "fast"}, {"delay": -1e-9}])
def test_bad_numbers(change):
    arguments = {"icp": 40e-6, "kvco_hz": 1e9, "divide": 16, "values": loopfilter.design(**loopfilter.DESIGN)}
    arguments.update(change)
    print(f"checking that {change} is refused")
    with pytest.raises(loopmodel.ModelError):
        loopmodel.Loop(**arguments)


def test_missing_filter_value():
    values = loopfilter.design(**loopfilter.DESIGN)
    del values["R3"]
    print("checking that a filter without R3 is refused")
    with pytest.raises(loopmodel.ModelError, match="R3"):
        loopmodel.Loop(40e-6, 1e9, 16, values)


def test_no_crossover():
    print("checking that a loop with no crossover in range fails")
    with pytest.raises(loopmodel.ModelError, match="does not cross"):
        loopmodel.Loop(1e-15, 1.0, 16, SECOND_ORDER, with_pole=False).crossover()


# figures from a blocks dict
def blocks(norms):
    values = loopfilter.design(**loopfilter.DESIGN)
    divides = {}
    for divide, norm in norms.items():
        icp = 40e-6 * norm * divide / 16
        divides[divide] = {"icp_a": icp, "kvco_hz_v": 1e9, "divider_delay_s": 100e-12}
    return {"filter": values, "divides": divides, "fref_hz": 250e6}


def test_figures_known_point():
    result = loopmodel.figures(blocks({14: 1.0, 16: 1.0, 18: 1.0}))
    print(f"figures at the design point: {result['bw_mhz']:.3f} MHz, {result['peaking_db']:.2f} dB, "
          f"{result['phase_margin_deg']:.2f} deg")
    assert result["icp_kvco_norm"] == pytest.approx(1.0, rel=1e-9)
    assert result["bw_mhz"] == pytest.approx(design_loop(with_pole=True).crossover() / 1e6, rel=1e-6)
    expected = design_loop(with_pole=True).phase_margin() - 360 * result["bw_mhz"] * 1e6 * 2.1e-9
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("norms, worst", [({14: 0.6, 16: 1.0, 18: 1.3}, 0.6), ({14: 1.3, 16: 1.0, 18: 0.6}, 0.6),
                                          ({14: 0.9, 16: 1.0, 18: 1.6}, 1.6), ({14: 1.6, 16: 1.0, 18: 0.9}, 1.6)])
def test_figures_pick_worst(norms, worst):
    result = loopmodel.figures(blocks(norms))
    by_divide = result["by_divide"]
    print(f"norms {norms}: worst {result['icp_kvco_norm']:.3f}, bw {result['bw_low_mhz']:.2f} "
          f"to {result['bw_high_mhz']:.2f} MHz")
    assert result["icp_kvco_norm"] == pytest.approx(worst, rel=1e-9)
    low = min(norms, key=norms.get)
    high = max(norms, key=norms.get)
    assert result["bw_low_mhz"] == by_divide[low]["bw_mhz"]
    assert result["bw_high_mhz"] == by_divide[high]["bw_mhz"]
    assert result["bw_mhz"] == by_divide[16]["bw_mhz"]
    assert result["peaking_db"] == max(figure["peaking_db"] for figure in by_divide.values())
    assert result["phase_margin_deg"] == min(figure["phase_margin_deg"] for figure in by_divide.values())


def test_figures_bad_blocks():
    print("checking that a garbled blocks dict fails")
    good = blocks({14: 1.0, 16: 1.0, 18: 1.0})
    without_kvco = blocks({14: 1.0, 16: 1.0, 18: 1.0})
    del without_kvco["divides"][18]["kvco_hz_v"]
    with pytest.raises(loopmodel.ModelError, match="kvco_hz_v"):
        loopmodel.figures(without_kvco)
    without_16 = blocks({14: 1.0, 18: 1.0})
    with pytest.raises(loopmodel.ModelError, match="N = 16"):
        loopmodel.figures(without_16)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.figures({"divides": good["divides"]})
    garbled = blocks({14: 1.0, 16: 1.0, 18: 1.0})
    garbled["divides"][14]["icp_a"] = "n/a"
    with pytest.raises(loopmodel.ModelError):
        loopmodel.figures(garbled)
