"""Tests of the behavioural ring and divider."""

import re

import pytest

from pll import behave, spice

POINTS = [[0.35, 3.85e9], [0.375, 3.925e9], [0.40, 4.0e9], [0.425, 4.075e9], [0.45, 4.15e9]]
FILTER = {"C1": 0.56e-12, "R2": 13.22e3, "C2": 10.86e-12, "R3": 18.89e3, "C3": 0.112e-12}
TZ = FILTER["R2"] * FILTER["C2"]

NETLIST = """* cells
.subckt ring vdd vss a
N1 a vdd vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
N2 a vdd vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
xs a vss stage
.ends ring
.subckt stage a vss
N1 a a vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
.ends stage
.subckt presc a
N1 a a a a nmos_lvt delvtrand={agauss(0,vtsigma,1)}
R1 a 0 1k
.ends presc
.subckt pfd a b
Nfirst a b 0 0 nmos_lvt delvtrand={agauss(0,vtsigma,1)}
Nlast b a 0 0 nmos_lvt delvtrand={agauss(0,vtsigma,1)}
.ends pfd
.subckt cp a
Nonly a a 0 0 nmos_lvt delvtrand={agauss(0,vtsigma,1)}
.ends cp
"""


def evaluate(expression, vctrl):
    """Value of a B-source expression of v(vctrl), evaluated in Python."""
    text = expression.replace("v(vctrl)", f"({vctrl!r})")
    return eval(text, {"min": min, "max": max})


def test_fit_of_a_straight_line():
    print("3 GHz/V through 4 GHz at 0.40 V")
    fit = behave.fit_frequency(POINTS)
    assert fit["a0"] == pytest.approx(4.0e9)
    assert fit["a1"] == pytest.approx(3.0e9)
    assert fit["a2"] == pytest.approx(0, abs=1e3)
    assert fit["residual"] < 1e3
    assert behave.vctrl_for(fit, 4.03e9) == pytest.approx(0.41, abs=1e-6)


def test_fit_of_a_curve_and_its_ends():
    print("quadratic f(v) = 4 GHz + 2 GHz/V x + 10 GHz/V2 x2, in any order")
    curve = [[v, 4e9 + 2e9 * (v - 0.4) + 10e9 * (v - 0.4) ** 2] for v, _ in POINTS]
    fit = behave.fit_frequency(curve[::-1])
    assert fit["a2"] == pytest.approx(10e9, rel=1e-6)
    assert behave.frequency(fit, 0.43) == pytest.approx(4e9 + 2e9 * 0.03 + 10e9 * 0.03 ** 2)
    print("beyond the points the fit goes on at its end slope")
    slope_high = 2e9 + 2 * 10e9 * 0.05
    assert fit["slope_high"] == pytest.approx(slope_high)
    assert behave.frequency(fit, 0.55) == pytest.approx(behave.frequency(fit, 0.45) + 0.1 * slope_high)
    slope_low = 2e9 - 2 * 10e9 * 0.05
    assert behave.frequency(fit, 0.30) == pytest.approx(behave.frequency(fit, 0.35) - 0.05 * slope_low)


def test_expression_matches_the_fit():
    curve = [[v, 4e9 + 2e9 * (v - 0.4) + 10e9 * (v - 0.4) ** 2] for v, _ in POINTS]
    fit = behave.fit_frequency(curve)
    expression = behave.frequency_expression(fit, "vctrl")
    for vctrl in (0.2, 0.36, 0.4, 0.44, 0.6):
        assert evaluate(expression, vctrl) == pytest.approx(float(behave.frequency(fit, vctrl)), rel=1e-8)


def test_fit_rejects_bad_points():
    with pytest.raises(behave.BehaviourError):
        behave.fit_frequency(POINTS[:2])
    with pytest.raises(behave.BehaviourError):
        behave.fit_frequency([[0.35, 4.1e9], [0.40, 4.0e9], [0.45, 3.9e9]])
    with pytest.raises(behave.BehaviourError):
        behave.fit_frequency([[0.35, 3.9e9], [0.40, float("nan")], [0.45, 4.1e9]])
    with pytest.raises(behave.BehaviourError):
        behave.vctrl_for(behave.fit_frequency(POINTS), 9e9)


def test_draw_count_follows_subcircuits():
    print("ring has two draws and a stage of one, prescaler one")
    assert behave.draw_count(NETLIST, ("ring",)) == 3
    assert behave.draw_count(NETLIST, ("ring", "presc")) == 4
    with pytest.raises(behave.BehaviourError):
        behave.draw_count(NETLIST, ("outbuf",))
    with pytest.raises(behave.BehaviourError):
        behave.draw_count(NETLIST.replace("agauss(0,vtsigma,1)}\nR1", "gauss(0,vtsigma,1)}\nR1")
                          .replace("N1 a a a a nmos_lvt delvtrand={agauss", "N1 a a a a nmos_lvt delvtrand={gauss"),
                          ("presc",))


def test_draw_sink_makes_exactly_the_draws():
    sink = behave.draw_sink(5)
    assert len(re.findall(r"agauss\(", sink)) == 5
    assert behave.draw_count(sink, ("draw_sink",)) == 5


def test_probe_devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert behave.probe_devices(str(path)) == ["n.xcore.xpfd.nfirst", "n.xcore.xpfd.nlast",
                                               "n.xcore.xcp.nonly", "n.xcore.xcp.nonly"]
    path.write_text(NETLIST.replace(".subckt cp a", ".subckt pump a"))
    with pytest.raises(behave.BehaviourError):
        behave.probe_devices(str(path))


def test_shown_offsets_and_their_check():
    log = """ bsimcmg_va: A simulator independent device loaded with OSDI
     device              n.xcore.xpfd.nn1
  delvtrand            -0.0131441

 bsimcmg_va: A simulator independent device loaded with OSDI
     device              n.xcore.xcp.nnsource
  delvtrand            0.00894559
"""
    offsets = behave.shown_offsets(log)
    assert offsets == {"n.xcore.xpfd.nn1": -0.0131441, "n.xcore.xcp.nnsource": 0.00894559}
    devices = list(offsets)
    behave.same_draws(offsets, dict(offsets), devices)
    print("one device drawn differently")
    with pytest.raises(behave.BehaviourError):
        behave.same_draws(offsets, dict(offsets, **{"n.xcore.xcp.nnsource": 0.001}), devices)
    with pytest.raises(behave.BehaviourError):
        behave.same_draws(offsets, {"n.xcore.xpfd.nn1": -0.0131441}, devices)


def test_divider_edges_while_held():
    edges = behave.divider_edges(150e-12, 2.5e-9, 10.5e-9)
    assert edges == pytest.approx([4.15e-9, 8.15e-9])
    assert behave.divider_edges(150e-12, 0, 0.2e-9) == pytest.approx([0.15e-9])


def test_model_lock_time():
    fit = behave.fit_frequency([[0.375, 3.924e9], [0.40, 4.0e9], [0.425, 4.08e9]])
    print("a 50 ps step at the design point locks after three to four zero time constants")
    step = behave.model_lock_time(30e-6, fit, 16, FILTER, 0, 50e-12, 2 * TZ, 4e-9)
    assert 3 * TZ < step < 4 * TZ
    print("a 37 MHz start takes longer, and so does either sign of it")
    fast = behave.model_lock_time(30e-6, fit, 16, FILTER, 37e6, 50e-12, 2 * TZ, 4e-9)
    slow = behave.model_lock_time(30e-6, fit, 16, FILTER, -37e6, 50e-12, 2 * TZ, 4e-9)
    assert fast > step + TZ and slow > step + TZ
    print("a pump twenty times too weak does not lock within 2 us")
    assert behave.model_lock_time(1.5e-6, fit, 16, FILTER, 37e6, 50e-12, 2 * TZ, 4e-9, limit=2e-6) is None
    with pytest.raises(behave.BehaviourError):
        behave.model_lock_time(0, fit, 16, FILTER, 0, 50e-12, 2 * TZ, 4e-9)


def test_ring_and_divider_lines():
    fit = behave.fit_frequency(POINTS)
    lines = behave.ring_and_divider(fit, 16, 0.3e-15, 150e-12, 2e-9)
    text = "\n".join(lines)
    assert "cring vctrl 0 3e-16" in text
    assert "u(time-2e-09)" in text
    assert re.search(r"^xdivider 0 vbench fdiv_in fdiv INVx1_ASAP7_75t_L$", text, re.MULTILINE)
    phase = re.search(r"tanh\(70\*sin\(6\.283185307\*(.*)\)\)\)$", lines[5]).group(1)
    rate = f"({behave.frequency_expression(fit, 'vctrl')}/16-2.5e+08)"
    assert phase.startswith("(2.5e+08*(time-1.5e-10)+v(p)-1.5e-10*")
    assert rate in phase
    print("at the fit's centre the divider runs at the reference rate")
    assert evaluate(rate, 0.40) == pytest.approx(0, abs=1)
    assert evaluate(rate, 0.41) == pytest.approx(3e9 * 0.01 / 16)


def decaying_phase_deck(tolerance, stop=1e-6):
    """A phase node that decays as exp(-t / 100 ns), run under the lock check."""
    before, after = behave.lock_stop(100e-9, stop, 50e-9, tolerance, 20e-9)
    lines = ["Lock check on a decaying phase", "bp p 0 v=exp(-time/100n)", "rp p 0 1k", ".control",
             "set num_threads=1", *before, f"tran 0.1n {stop:.6e} 0 1n", *after,
             "echo SIMULATION DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_end(tmp_path, name, deck):
    values = spice.measures(spice.run(deck, str(tmp_path), name))
    assert "settle_end" in values, "the lock check printed no end time"
    return values["settle_end"]


def test_lock_stop_ends_once_the_phase_holds(tmp_path):
    print("exp(-t / 100 ns) moves by less than 0.01 over 50 ns from 417 ns on, checked every 20 ns")
    end = settle_end(tmp_path, "decay", decaying_phase_deck(0.01))
    assert 417e-9 < end < 441e-9
    print("half the tolerance holds 69 ns later")
    later = settle_end(tmp_path, "decay_half", decaying_phase_deck(0.005))
    assert 486e-9 < later < 510e-9


def test_lock_stop_runs_to_the_end_when_the_phase_never_holds(tmp_path):
    deck = decaying_phase_deck(0.01, stop=300e-9)
    assert settle_end(tmp_path, "short", deck) == pytest.approx(300e-9)


def test_lock_stop_rejects_a_bad_window():
    with pytest.raises(behave.BehaviourError):
        behave.lock_stop(100e-9, 1e-6, 200e-9, 0.01, 20e-9)
    with pytest.raises(behave.BehaviourError):
        behave.lock_stop(100e-9, 1e-6, 50e-9, 0, 20e-9)
