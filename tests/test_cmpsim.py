"""Tests of the comparator's trip-point search and the detector's step."""

import math
import os
import random

import pytest

from benchload import CASES, read_case
from pll import cmpsim, spice

VDD = 0.7


def comparator(trip0, trip1, same_polarity=False):
    """An ideal chopped comparator: out high above trip0 with swap low, below trip1 with swap high."""
    def decide(state, level):
        if state == 0 or same_polarity:
            return level > (trip0 if state == 0 else trip1)
        return level < trip1
    return decide


def run_plan(decide, noise=0.0):
    """Decisions of the search plan against decide, following the deck's control lines."""
    plan = cmpsim.search_plan()
    low = {0: False, 1: False}
    bracket = {0: [-cmpsim.SPAN, cmpsim.SPAN], 1: [-cmpsim.SPAN, cmpsim.SPAN]}
    middle = {0: 0.0, 1: 0.0}
    decisions = []
    for pair, (state, role) in enumerate(plan):
        level = {"end": -cmpsim.SPAN, "search": middle[state], "above": middle[state] + cmpsim.CHECK,
                 "below": middle[state] - cmpsim.CHECK}[role]
        level += noise * ((pair % 3) - 1)
        out = decide(state, level)
        decisions.append({"pair": pair, "swap": state, "role": role, "input_v": level, "out": out})
        if role == "end":
            low[state] = out
        elif role == "search":
            bracket[state][0 if out == low[state] else 1] = middle[state]
            middle[state] = sum(bracket[state]) / 2
    return decisions


def values_of(decisions):
    values = {}
    for item in decisions:
        values[f"out_{item['pair']}"] = VDD if item["out"] else 0.0
        values[f"det_{item['pair']}"] = VDD / 2 + item["input_v"]
        values[f"ref_{item['pair']}"] = VDD / 2
        values[f"delay_{item['pair']}"] = 60e-12
    return values


@pytest.mark.parametrize("trip0, trip1", [(-0.016, 0.0175), (0.0175, -0.016), (0.030, 0.028), (-0.002, -0.041)])
def test_trip_points_known_answer(trip0, trip1):
    print(f"ideal comparator with trip points {trip0 * 1e3:+.1f} and {trip1 * 1e3:+.1f} mV")
    decisions = run_plan(comparator(trip0, trip1))
    found0, width0, rising0 = cmpsim.trip_point(decisions, 0)
    found1, width1, rising1 = cmpsim.trip_point(decisions, 1)
    step = 2 * cmpsim.SPAN / 2 ** cmpsim.STEPS
    assert width0 == pytest.approx(step) and width1 == pytest.approx(step)
    assert abs(found0 - trip0) <= step / 2 + 1e-9 and abs(found1 - trip1) <= step / 2 + 1e-9
    assert rising0 and not rising1
    assert all(item["correct"] for item in cmpsim.checks(decisions, (found0, found1)))


def test_trip_points_read_from_a_log():
    print("decisions of a tt run read back from its log")
    values = spice.measures(read_case("cmp_trip_log.txt"))
    plan = cmpsim.search_plan()
    decisions = cmpsim.decisions_from(values, plan, VDD)
    found0, width0, rising0 = cmpsim.trip_point(decisions, 0)
    found1, width1, rising1 = cmpsim.trip_point(decisions, 1)
    assert found0 == pytest.approx(-0.68275e-3, abs=1e-6)
    assert found1 == pytest.approx(0.55945e-3, abs=1e-6)
    assert width0 < 0.13e-3 and width1 < 0.13e-3
    assert rising0 and not rising1
    assert all(item["correct"] for item in cmpsim.checks(decisions, (found0, found1)))
    assert max(item["delay_s"] for item in decisions) == pytest.approx(61.93388e-12)
    kick = cmpsim.kickback(values)
    assert kick["det_left_v"] == pytest.approx(0.0262e-3) and kick["ref_peak_v"] == pytest.approx(4.1414e-3)


def test_same_polarity_shows_no_cancellation():
    print("both swap states read the same polarity: the mean is the offset itself")
    decisions = run_plan(comparator(-0.016, -0.016, same_polarity=True))
    found0, _, rising0 = cmpsim.trip_point(decisions, 0)
    found1, _, rising1 = cmpsim.trip_point(decisions, 1)
    assert rising0 and rising1
    assert (found0 + found1) / 2 == pytest.approx(-0.016, abs=0.1e-3)
    wrong = [item for item in cmpsim.checks(decisions, (found0, found1)) if not item["correct"]]
    assert [item["swap"] for item in wrong] == [1, 1]


def test_trip_point_ignores_decision_order():
    print("the bracket must come from the values, not from the order of the decisions")
    decisions = run_plan(comparator(0.0123, -0.0071))
    expected = cmpsim.trip_point(decisions, 0)
    shuffled = list(decisions)
    random.Random(3).shuffle(shuffled)
    assert cmpsim.trip_point(shuffled, 0) == expected
    assert cmpsim.trip_point(list(reversed(decisions)), 0) == expected


def test_trip_outside_span_fails():
    print("a trip point beyond the span must fail, never give the span's end")
    decisions = run_plan(comparator(0.080, -0.080))
    with pytest.raises(cmpsim.CmpError, match="low end"):
        cmpsim.trip_point(decisions, 0)


def test_crossing_decisions_fail():
    print("decisions that disagree with one trip point must fail")
    decisions = run_plan(comparator(0.010, -0.010))
    state0 = [item for item in decisions if item["swap"] == 0 and item["role"] == "search"]
    state0[-1]["out"] = not state0[-1]["out"]
    state0[-1]["input_v"] = 0.040 if state0[-1]["out"] == decisions[0]["out"] else -0.040
    with pytest.raises(cmpsim.CmpError, match="cross"):
        cmpsim.trip_point(decisions, 0)


def test_missing_or_garbled_decision_fails():
    print("a decision without its figures, or out between the levels, must fail")
    plan = cmpsim.search_plan()
    values = values_of(run_plan(comparator(0.0, 0.0)))
    del values["ref_7"]
    with pytest.raises(cmpsim.CmpError, match="decision 7"):
        cmpsim.decisions_from(values, plan, VDD)
    values = values_of(run_plan(comparator(0.0, 0.0)))
    values["out_3"] = VDD / 2
    with pytest.raises(cmpsim.CmpError, match="not a logic level"):
        cmpsim.decisions_from(values, plan, VDD)
    garbled = spice.measures(read_case("cmp_trip_garbled.txt"))
    with pytest.raises(cmpsim.CmpError):
        cmpsim.decisions_from(garbled, plan, VDD)


def test_kickback_known_answer():
    print("kick of -6 mV and +2 mV about a base, 0.4 mV left on det and 0.3 mV on ref")
    values = {"det_base": 0.35, "det_next": 0.3504, "det_max": 0.352, "det_min": 0.344,
              "ref_base": 0.35, "ref_next": 0.3503, "ref_max": 0.355, "ref_min": 0.349}
    kick = cmpsim.kickback(values)
    assert kick["det_peak_v"] == pytest.approx(6e-3)
    assert kick["ref_peak_v"] == pytest.approx(5e-3)
    assert kick["det_left_v"] == pytest.approx(0.4e-3)
    assert kick["difference_left_v"] == pytest.approx(0.1e-3)
    del values["ref_min"]
    with pytest.raises(cmpsim.CmpError, match="ref_min"):
        cmpsim.kickback(values)


def test_settling_time_known_answer():
    print("a 7 mV step with a 2 ns pole settles to 0.1 mV after 2 ns x ln(70)")
    start = 2e-9
    time = [index * 10e-12 for index in range(4001)]
    wave = [0.0 if moment < start else 7e-3 * (1 - math.exp(-(moment - start) / 2e-9)) for moment in time]
    settle = cmpsim.settling_time(time, wave, 7e-3, start)
    assert settle == pytest.approx(2e-9 * math.log(70), abs=20e-12)


def test_settling_time_never_and_garbled():
    print("a response still outside the band at the end never settles, and unequal arrays fail")
    time = [index * 1e-9 for index in range(10)]
    assert cmpsim.settling_time(time, [0.0] * 9 + [1e-3], 0.0, 0.0) is None
    with pytest.raises(cmpsim.CmpError):
        cmpsim.settling_time(time, [0.0] * 9, 0.0, 0.0)


def test_clock_pwl_changes_high_time():
    print("the pin clock's high time must change at the step and nowhere else")
    text = cmpsim.clock_pwl(VDD, 1.5e-9, 125e-12, 127.5e-12, 0.5e-9)
    numbers = [float(field) for field in text[4:-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value == VDD and before == 0.0]
    falls = [time for (time, value), (_, before) in zip(points[1:], points) if value == 0.0 and before == VDD]
    highs = [fall - rise for rise, fall in zip(rises, falls)]
    assert highs[:2] == pytest.approx([125e-12] * 2)
    assert highs[2:] == pytest.approx([127.5e-12] * (len(highs) - 2))


def test_plan_alternates_states_and_starts_low():
    print("the plan alternates swap states pair by pair and starts each state at the low end")
    plan = cmpsim.search_plan()
    assert [state for state, _ in plan] == [index % 2 for index in range(len(plan))]
    assert plan[:2] == [(0, "end"), (1, "end")]
    control = cmpsim.search_control(plan, VDD / 2)
    assert control.count("let low0 = high") == 1 and control.count("let low1 = high") == 1
    assert control.count(f"alter vsrc_swap dc = {VDD:.6f}") == len(plan) // 2


def test_kit_and_seed_checks(tmp_path):
    print("a kit file without the drivers, or a header of another seed, must fail")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt INVx1_ASAP7_75t_L VSS VDD A Y\n.ends\n")
    with pytest.raises(cmpsim.CmpError, match="INVx2"):
        cmpsim.check_kit(str(kit))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=4\n")
    assert cmpsim.read_header_seed(str(header)) == 4
    with pytest.raises(cmpsim.CmpError, match="not seeded with 2"):
        cmpsim.trip_points(str(tmp_path), str(header), "cells.spice", str(kit), 2, "tt", VDD)
    header.write_text("* tt\n")
    with pytest.raises(cmpsim.CmpError):
        cmpsim.read_header_seed(str(header))


def test_cases_folder():
    assert os.path.isfile(os.path.join(CASES, "cmp_trip_log.txt"))


def test_period_average_removes_ripple():
    print("a 1 mV square ripple at 4 GHz on a 7 mV step averages to the step alone")
    time = [index * 5e-12 for index in range(4000)]
    start = 5e-9
    wave = [(7e-3 if moment >= start else 0.0) + (1e-3 if (moment % 250e-12) < 125e-12 else -1e-3) for moment in time]
    grid, average = cmpsim.period_average(time, wave, 250e-12)
    settled = average[grid > start + 0.3e-9]
    early = average[grid < start - 0.1e-9]
    assert max(abs(value - 7e-3) for value in settled) < 0.05e-3
    assert max(abs(value) for value in early) < 0.05e-3
    with pytest.raises(cmpsim.CmpError):
        cmpsim.period_average(time[:10], wave[:10], 250e-12)


def fake_log(decisions):
    values = values_of(decisions)
    values.update({"det_base": 0.35, "det_next": 0.35, "det_max": 0.352, "det_min": 0.347,
                   "ref_base": 0.35, "ref_next": 0.35, "ref_max": 0.352, "ref_min": 0.347, "supply_a": -2.8e-7})
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items()) + "\nSIMULATION DONE\n"


def kit_and_header(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(cmpsim_kit_stub())
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=3\n")
    return str(kit), str(header)


def cmpsim_kit_stub():
    return "".join(f".subckt {name} VSS VDD A Y\n.ends\n" for name in cmpsim.TRIP_CELLS)


def test_wrong_polarity_raises_unless_asked(tmp_path, monkeypatch):
    print("a swap state with the design's polarity lost must raise, and report only when asked")
    kit, header = kit_and_header(tmp_path)
    log = fake_log(run_plan(comparator(0.004, 0.004, same_polarity=True)))
    monkeypatch.setattr(cmpsim.spice, "run", lambda deck, workdir, name: log)
    with pytest.raises(cmpsim.CmpError, match="against above and below"):
        cmpsim.trip_points(str(tmp_path / "run"), header, "cells.spice", kit, 3, "tt", VDD)
    result = cmpsim.trip_points(str(tmp_path / "run"), header, "cells.spice", kit, 3, "tt", VDD,
                                design_polarity=False)
    assert not result["polarity_ok"]
    assert (result["swap0"] + result["swap1"]) / 2 == pytest.approx(0.004, abs=0.1e-3)


def test_trip_points_from_a_run(tmp_path, monkeypatch):
    print("trip points, power and delay of a run whose log holds an ideal comparator's decisions")
    kit, header = kit_and_header(tmp_path)
    log = fake_log(run_plan(comparator(-0.0125, 0.0150)))
    monkeypatch.setattr(cmpsim.spice, "run", lambda deck, workdir, name: log)
    result = cmpsim.trip_points(str(tmp_path / "run"), header, "cells.spice", kit, 3, "tt", VDD)
    assert result["polarity_ok"]
    assert result["swap0"] == pytest.approx(-0.0125, abs=0.07e-3)
    assert result["swap1"] == pytest.approx(0.0150, abs=0.07e-3)
    assert result["power_w"] == pytest.approx(2.8e-7 * VDD)
    assert result["delay_s"] == pytest.approx(60e-12)


def test_detector_step_known_answer(tmp_path, monkeypatch):
    print("a 7 mV step on a 2 ns pole with 1 mV of ripple at 4 GHz: step, settling and ripple")
    kit = tmp_path / "kit.spice"
    kit.write_text("".join(f".subckt {name} VSS VDD A Y\n.ends\n" for name in cmpsim.KIT_CELLS))
    workdir = tmp_path / "run"

    def run(deck, folder, name):
        lines = []
        for index in range(int((cmpsim.STEP_AT + cmpsim.SETTLE_SPAN) / 2e-12) + 1):
            moment = index * 2e-12
            level = 0.35 + (7e-3 * (1 - math.exp(-(moment - cmpsim.STEP_AT) / 2e-9)) if moment > cmpsim.STEP_AT else 0.0)
            level += 0.5e-3 * math.sin(2 * math.pi * moment / cmpsim.PIN_PERIOD)
            lines.append(f"{moment:.6e} {level:.9e}")
        with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return "SIMULATION DONE\n"

    monkeypatch.setattr(cmpsim.spice, "run", run)
    step = cmpsim.detector_step(str(workdir), "header.spice", "cells.spice", str(kit), "tt", VDD)
    assert step["step_v"] == pytest.approx(7e-3, abs=0.05e-3)
    # the average over the period before each point lags by half a period
    assert step["settle_s"] == pytest.approx(2e-9 * math.log(70) + cmpsim.PIN_PERIOD / 2, abs=20e-12)
    assert step["ripple_v"] == pytest.approx(1e-3, abs=0.02e-3)


def test_missing_files_fail(tmp_path):
    print("a missing kit file or header must fail")
    with pytest.raises(OSError):
        cmpsim.check_kit(str(tmp_path / "none.spice"))
    with pytest.raises(OSError):
        cmpsim.read_header_seed(str(tmp_path / "none.spice"))
