"""Tests of the corrector bench's measurements and trim runs"""

import math
import shutil
import subprocess

import pytest

from benchload import load_bench, read_case
from pll import bufsim, dccmeas, spice

dcc = load_bench("dcc")

PERIOD = 250e-12


def square(duty, period=PERIOD, first=100e-12, count=3):
    """Crossing times of a clock whose high time is duty times the period."""
    rises = [first + index * period for index in range(count)]
    falls = [rise + duty * period for rise in rises]
    return rises, falls


# duty from crossings
def test_high_time_known_answer():
    print("30 % clock at 4 GHz")
    rises, falls = square(0.30)
    assert dccmeas.high_time(rises, falls, PERIOD) == pytest.approx(75e-12, abs=1e-16)
    assert dccmeas.duty_pct(rises, falls, PERIOD) == pytest.approx(30.0, abs=1e-6)


def test_swapped_edges_give_the_complement():
    print("rises and falls swapped must read 70 %, not 30 %")
    rises, falls = square(0.30)
    assert dccmeas.duty_pct(falls, rises, PERIOD) == pytest.approx(70.0, abs=1e-6)


def test_fall_before_rise_is_taken_a_period_later():
    print("one period whose fall comes first")
    assert dccmeas.duty_pct([200e-12], [120e-12], PERIOD) == pytest.approx(68.0, abs=1e-6)


def test_period_of_twice_the_clock_fails():
    print("a clock at half the stated frequency")
    rises, falls = square(0.25, period=2 * PERIOD)
    with pytest.raises(ValueError, match="one period"):
        dccmeas.high_time(rises, falls, PERIOD)


@pytest.mark.parametrize("rises, falls", [
    ([], []),
    ([100e-12, 350e-12], [175e-12]),
    ([100e-12, math.nan], [175e-12, 425e-12]),
    ([100e-12, 350e-12], [175e-12, 475e-12]),
    ([100e-12, 200e-12], [175e-12, 275e-12]),
])
def test_garbled_crossings_fail(rises, falls):
    print(f"crossings {rises} and {falls}")
    with pytest.raises(ValueError):
        dccmeas.high_time(rises, falls, PERIOD)


# worst picking
def test_worst_and_least_in_both_orders():
    print("unequal values in both orders")
    entries = [{"seed": 1, "error": 0.4}, {"seed": 2, "error": 0.9}, {"seed": 3, "error": -2.0}]
    for ordered in (entries, list(reversed(entries))):
        assert dccmeas.worst(ordered, "error")["seed"] == 2
        assert dccmeas.least(ordered, "error")["seed"] == 3


def test_worst_rejects_nothing_and_not_a_number():
    print("no entries, then a NaN")
    with pytest.raises(ValueError):
        dccmeas.worst([], "error")
    with pytest.raises(ValueError):
        dccmeas.least([{"error": math.nan}], "error")


# curves, composition and prediction
def test_steps_and_interpolation():
    print("curve of three measured codes")
    curve = {0: 0.0, 1: 0.3e-12, 2: 0.5e-12, 8: 2.3e-12}
    assert [step[:2] for step in dccmeas.steps(curve)] == [(0, 1), (1, 2)]
    assert dccmeas.steps(curve)[1][2] == pytest.approx(0.2e-12)
    assert dccmeas.interpolate(curve, 5) == pytest.approx(1.4e-12)
    with pytest.raises(ValueError):
        dccmeas.interpolate(curve, 9)


def test_composition_of_ladder_and_grid():
    print("ladder of 10 mV a code on a grid of 50 mV with 2 ps a grid step")
    grid = {0.0: 0.0, 0.05: 2e-12, 0.10: 4e-12}
    ladder = {code: 0.01 * code for code in range(11)}
    composed = dccmeas.compose(grid, ladder)
    assert composed[3] == pytest.approx(1.2e-12)
    assert composed[10] == pytest.approx(4e-12)


def test_prediction_scales_the_shift_by_the_period():
    print("a shift measured at 250 ps, predicted at 4/3.5 of the period")
    predicted = dccmeas.predicted_detector({0: 0.0, 10: 0.014}, 0.30, 250e-12, 250e-12 * 4 / 3.5)
    assert predicted[0] == pytest.approx(0.30)
    assert predicted[10] == pytest.approx(0.30 + 0.014 * 3.5 / 4)


def test_full_curve_needs_both_ends():
    print("a curve that stops at code 254")
    with pytest.raises(ValueError, match="code ends"):
        dccmeas.full_curve({-255: 0.0, 254: 1.0})


# decision table
def linear_detector(balance, slope=1e-3, reference=0.35):
    return {code: reference + slope * (code - balance) for code in range(-255, 256)}


def test_decision_table_known_answer():
    print("balance at code 10.5, trip points +3 mV and -2 mV")
    table = dccmeas.decision_table(linear_detector(10.5), 0.35, (0.003, -0.002))
    # swap 0 reads high from code 14, swap 1 from code 9, and swap 1 is inverted
    assert table[13] == (0, 0)
    assert table[14] == (1, 0)
    assert table[8] == (0, 1)
    assert table[9] == (0, 0)
    assert table[13] != table[14]
    assert table[-255] == (0, 1)
    assert table[255] == (1, 0)


def test_decision_table_trip_sign():
    print("a higher trip point needs a higher code")
    low = dccmeas.decision_table(linear_detector(0), 0.35, (-0.004, 0.0))
    high = dccmeas.decision_table(linear_detector(0), 0.35, (0.004, 0.0))
    assert low[0][0] == 1 and high[0][0] == 0


def test_decision_table_rejects_garbled_inputs():
    print("missing code, one trip point, NaN")
    detector = linear_detector(0)
    with pytest.raises(ValueError):
        dccmeas.decision_table({code: value for code, value in detector.items() if code != 7}, 0.35, (0, 0))
    with pytest.raises(ValueError):
        dccmeas.decision_table(detector, 0.35, (0.0,))
    with pytest.raises(ValueError):
        dccmeas.decision_table(detector, math.nan, (0.0, 0.0))


def test_table_text_order():
    print("first line is code -255, swap 1 then swap 0")
    table = dccmeas.decision_table(linear_detector(-300), 0.35, (0.0, 0.0))
    lines = dccmeas.table_text(table).splitlines()
    assert len(lines) == 511
    assert lines[0] == "01"


# buffer runs
def test_code_bits():
    print("codes +5 and -130 and out-of-range codes")
    assert bufsim.code_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0, 1]
    assert bufsim.code_bits(-130) == [0, 1, 0, 0, 0, 0, 0, 1, 0]
    for code in (256, -256, 1.5):
        with pytest.raises(ValueError):
            bufsim.code_bits(code)


def test_buffer_result_from_a_log():
    print("two runs of a trimmed buffer at 3.5 GHz")
    values = spice.measures(read_case("dcc_buffer_log.txt"))
    first = bufsim.result(values, "final0", 1 / 3.5e9)
    second = bufsim.result(values, "final1", 1 / 3.5e9)
    assert first["duty"] == pytest.approx(23.747, abs=0.01)
    assert second["duty"] == pytest.approx(70.258, abs=0.01)
    assert first["mean"] == pytest.approx(0.1654, abs=1e-4)


def test_buffer_result_fails_without_toggles_or_measures():
    print("a pin that does not toggle, then a missing measure")
    values = spice.measures(read_case("dcc_buffer_log.txt"))
    with pytest.raises(bufsim.StuckPin, match="toggles"):
        bufsim.result(values, "stuck", PERIOD)
    del values["final0_out_fall1"]
    with pytest.raises(ValueError, match="missing"):
        bufsim.result(values, "final0", PERIOD)


def test_sign_figures_direction():
    print("sign 1 raising the high time by 0.2 ps a code, sign 0 lowering it by 0.1 ps a code")
    curve = {0: {"high": 125e-12}}
    for magnitude in dcc.SWEEP_MAGNITUDES[1:]:
        curve[magnitude] = {"high": 125e-12 + 0.2e-12 * magnitude}
        curve[-magnitude] = {"high": 125e-12 - 0.1e-12 * magnitude}
    plus, minus = dcc.sign_figures(curve, 1)
    assert plus["span"] == pytest.approx(51e-12)
    assert minus["span"] == pytest.approx(25.5e-12)
    assert plus["step"] == pytest.approx(0.2e-12)


# trim runs in Icarus
def test_trim_parse_and_garbled_runs():
    print("a run at the code end, then runs cut short or garbled")
    values = dcc.parse_trim(read_case("dcc_trim_run.txt"))
    assert (values["err"], values["trim"], values["code_swapped"]) == (1, -255, -254)
    text = read_case("dcc_trim_run.txt")
    with pytest.raises(dcc.BenchError, match="missing"):
        dcc.parse_trim(text.replace("trim = -255\n", ""))
    with pytest.raises(dcc.BenchError, match="unparsed"):
        dcc.parse_trim(text.replace("trim = -255", "trim = x"))
    with pytest.raises(dcc.BenchError, match="neither"):
        dcc.parse_trim(text.replace("err = 1", "err = 0"))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the trim runs cannot be tested")
    return dcc.build_trim(str(tmp_path_factory.mktemp("trim")))


@pytest.mark.parametrize("balance", [37.4, -120.6, 0.2])
def test_trim_ends_within_one_code_of_the_balance(image, tmp_path, balance):
    print(f"balance at code {balance}, offsets of +3 and -3 mV")
    table = dccmeas.decision_table(linear_detector(balance), 0.35, (0.003, -0.003))
    values = dcc.run_trim(image, table, str(tmp_path / "table.txt"))
    assert values["done"] == 1 and values["err"] == 0
    assert abs(values["trim"] - balance) <= 1
    assert values["code_unswapped"] > balance > values["code_swapped"]


@pytest.mark.parametrize("balance", [300, -262])
def test_trim_past_the_end_sets_err(image, tmp_path, balance):
    print(f"balance at code {balance}, past the end")
    table = dccmeas.decision_table(linear_detector(balance), 0.35, (0.003, -0.003))
    values = dcc.run_trim(image, table, str(tmp_path / "table.txt"))
    assert values["err"] == 1 and values["done"] == 0
    assert abs(values["trim"]) == 255


def test_swap_states_of_one_polarity_run_a_code_to_its_end(image, tmp_path):
    print("both swap states high above the trip point, offsets of +3 mV, balance at code 20")
    table = dccmeas.decision_table(linear_detector(20), 0.35, (0.003, 0.003), rising=(True, True))
    values = dcc.run_trim(image, table, str(tmp_path / "table.txt"))
    assert values["err"] == 1 and values["done"] == 0
    assert abs(values["code_swapped"]) >= 254 or abs(values["code_unswapped"]) >= 254


def test_decision_table_follows_each_state_polarity():
    print("swap high measured high above its trip point")
    design = dccmeas.decision_table(linear_detector(0), 0.35, (0.0, 0.0))
    same = dccmeas.decision_table(linear_detector(0), 0.35, (0.0, 0.0), rising=(True, True))
    assert same[100] == (design[100][0], 1 - design[100][1])
    assert same[-100] == (design[-100][0], 1 - design[-100][1])


def test_trim_run_within_too_few_cycles_fails(image, tmp_path, monkeypatch):
    print("a cycle limit of 50 ends the run before done or err")
    monkeypatch.setattr(dcc, "CYCLE_LIMIT", 50)
    table = dccmeas.decision_table(linear_detector(100), 0.35, (0.0, 0.0))
    with pytest.raises(dcc.BenchError, match="neither"):
        dcc.run_trim(image, table, str(tmp_path / "table.txt"))


def test_trim_table_with_a_missing_line_fails(image, tmp_path):
    print("a table cut at 500 lines")
    path = tmp_path / "short.txt"
    table = dccmeas.decision_table(linear_detector(0), 0.35, (0.0, 0.0))
    path.write_text("".join(dccmeas.table_text(table).splitlines(keepends=True)[:500]))
    result = subprocess.run(["vvp", "-n", image, f"+table={path}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 501 is missing" in result.stdout + result.stderr
