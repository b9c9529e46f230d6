"""Tests of the bias start-up run over seeds."""

import os
import sys

import pytest

from pll import spice

sys.path.insert(0, os.path.join(spice.ROOT, "benches", "aid"))

import bias_seeds  # noqa: E402

CASES = os.path.join(spice.ROOT, "tests", "cases")

DECK = """* Start-up
Vsup vsup 0 PWL(0 0 10n {vdd})
Vbst bst_src 0 PWL(0 0 10n {vdd} 266n {vdd} 266.03n 0)
.control
let boost_off = 266n
.endc
"""

SEQUENCER = """  localparam logic [7:0] BOOST_LAST = 8'd63;
  localparam logic [7:0] DRIVE_LAST = 8'd127;
"""


def figures(vbnf, vmidf):
    values = dict.fromkeys(bias_seeds.NEEDED, 0.0)
    values.update(vbnf_settle_ns=vbnf, vmidf_settle_ns=vmidf)
    return values


def log_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_times_in_nanoseconds():
    print("SPICE times with and without a suffix read in ns")
    assert bias_seeds.nanoseconds("276n") == 276
    assert bias_seeds.nanoseconds("2.76e-7") == pytest.approx(276)
    assert bias_seeds.nanoseconds("0.5u") == pytest.approx(500)
    assert bias_seeds.nanoseconds("276030p") == pytest.approx(276.03)
    for text in ("276m", "n", "27 6n"):
        with pytest.raises(bias_seeds.SeedError):
            bias_seeds.nanoseconds(text)


def test_cycles_of_the_sequencer():
    print("the sequencer's last counts give 64 boost and 128 drive cycles, in the project's logic too")
    assert bias_seeds.phase_cycles(SEQUENCER) == (64, 128)
    assert bias_seeds.phase_cycles(SEQUENCER.replace("8'd63", "8'd31")) == (32, 128)
    with open(bias_seeds.SEQUENCER) as handle:
        assert bias_seeds.phase_cycles(handle.read()) == (64, 128)
    for text in (SEQUENCER.replace("DRIVE_LAST", "DRIVE_END"), SEQUENCER + SEQUENCER):
        with pytest.raises(bias_seeds.SeedError):
            bias_seeds.phase_cycles(text)


def test_drive_phase_of_a_deck():
    print("a 10 ns ramp with 64 boost cycles gives boost off at 266 ns and the drive end at 522 ns")
    assert bias_seeds.deck_timing(DECK, 64, 128) == (pytest.approx(266), pytest.approx(522))
    print("the project's deck gives 276 and 532 ns")
    with open(bias_seeds.DECK) as handle:
        assert bias_seeds.deck_timing(handle.read(), 64, 128) == (pytest.approx(276), pytest.approx(532))


def test_drive_phase_rejects_a_deck_out_of_step():
    print("a boost fall off the cycle count, a settling origin elsewhere and a missing source fail")
    bad = [DECK.replace("266n {vdd} 266.03n", "138n {vdd} 138.03n"),
           DECK.replace("let boost_off = 266n", "let boost_off = 276n"),
           DECK.replace("let boost_off = 266n\n", ""),
           DECK.replace("Vsup", "Vdd"),
           DECK.replace("266.03n 0", "266.03n")]
    for text in bad:
        with pytest.raises(bias_seeds.SeedError):
            bias_seeds.deck_timing(text, 64, 128)
    with pytest.raises(bias_seeds.SeedError):
        bias_seeds.deck_timing(DECK, 32, 128)


def test_read_measures_of_a_run():
    print("the figures of a run's log are read, with vmidf settling after vbnf")
    values = bias_seeds.read_measures(log_text("bias_seed_log.txt"))
    assert values["vmidf_settle_ns"] == pytest.approx(212.094)
    assert values["vbnf_settle_ns"] == pytest.approx(180.754)
    assert values["vmidf_boost_mv"] == pytest.approx(-50.619)
    assert values["iunit_ua"] == pytest.approx(6.769785)


def test_read_measures_rejects_a_bad_log():
    print("a garbled figure, a missing one and an empty log fail")
    good = log_text("bias_seed_log.txt")
    for text in (log_text("bias_seed_garbled.txt"),
                 good.replace("vbnf_settle_ns = 1.807540e+02\n", ""),
                 good.replace("vmidf_peak_mv = 1.326370e+00", "vmidf_peak_mv = failed"),
                 ""):
        with pytest.raises(bias_seeds.SeedError):
            bias_seeds.read_measures(text)


def test_worst_settle_in_either_order():
    print("the longest settling is picked over seeds and lines, in either order")
    results = {1: figures(120.0, 180.0), 2: figures(150.0, 240.0)}
    assert bias_seeds.worst_settle(results) == (240.0, 2, "vmidf")
    assert bias_seeds.worst_settle(dict(reversed(list(results.items())))) == (240.0, 2, "vmidf")
    swapped = {1: figures(180.0, 120.0), 2: figures(240.0, 150.0)}
    assert bias_seeds.worst_settle(swapped) == (240.0, 2, "vbnf")
    assert bias_seeds.worst_settle({3: figures(240.0, 150.0), 4: figures(120.0, 180.0)}) == (240.0, 3, "vbnf")
    with pytest.raises(bias_seeds.SeedError):
        bias_seeds.worst_settle({})


def test_judge_against_the_drive_phase():
    print("240 ns settles within the 256 ns after boost falls at 266 ns, 300 ns and half the drive phase do not")
    results = {1: figures(120.0, 180.0), 2: figures(150.0, 240.0)}
    assert bias_seeds.judge(results, 266.0, 522.0) == ((240.0, 2, "vmidf"), 256.0, True)
    assert bias_seeds.judge({1: figures(300.0, 180.0)}, 266.0, 522.0) == ((300.0, 1, "vbnf"), 256.0, False)
    assert bias_seeds.judge(results, 266.0, 394.0)[2] is False
    print("a drive phase that ends before boost falls fails")
    with pytest.raises(bias_seeds.SeedError):
        bias_seeds.judge(results, 522.0, 266.0)


def test_late_seeds():
    print("every seed with either line at or past the time left is listed, whichever line is late")
    results = {3: figures(300.0, 100.0), 1: figures(100.0, 100.0), 2: figures(100.0, 256.0)}
    assert bias_seeds.late_seeds(results, 256.0) == [2, 3]
    assert bias_seeds.late_seeds(results, 512.0) == []
    assert bias_seeds.late_seeds(results, 128.0) == [2, 3]
    assert bias_seeds.late_seeds(results, 99.0) == [1, 2, 3]


def test_seed_list():
    print("seeds are read as ranges and lists, and a garbled list fails")
    assert spice.seed_list("1-5", bias_seeds.SeedError) == [1, 2, 3, 4, 5]
    assert spice.seed_list("2,7-8", bias_seeds.SeedError) == [2, 7, 8]
    for text in ("", "1-", "a-3", "1..5", "5-1"):
        with pytest.raises(bias_seeds.SeedError):
            spice.seed_list(text, bias_seeds.SeedError)


def test_run_fails_on_garbled_seeds():
    print("the run exits non-zero on a garbled seed list, before any simulation")
    assert bias_seeds.main(["--corner", "ss", "--seeds", "one"]) == 1
