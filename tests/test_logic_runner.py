"""Tests of the logic bench's parsing"""

import pytest

from benchload import load_bench, read_case

logic = load_bench("logic")


# reset test output
def test_unknown_outputs_and_names():
    print("reset test output with two unknown bits")
    text = read_case("logic_reset_run.txt")
    assert logic.parse_value(text, "unknown_outputs") == 2
    assert logic.unknown_names(text) == ["trim[8] (first in released, clocks held)",
                                         "cmp_swap (first in reset, clocks held low)"]


def test_missing_value_fails():
    print("reset test output cut before its result")
    text = read_case("logic_reset_run.txt").replace("unknown_outputs = 2\n", "")
    with pytest.raises(logic.LogicError, match="no 'unknown_outputs = ' line"):
        logic.parse_value(text, "unknown_outputs")


@pytest.mark.parametrize("line", ["unknown_outputs = two", "unknown_outputs = -1", "unknown_outputs = 2 3"])
def test_garbled_value_fails(line):
    print(f"garbled result line {line!r}")
    with pytest.raises(logic.LogicError, match="unparsable"):
        logic.parse_value(f"reset test of pll_logic\n{line}\n", "unknown_outputs")


def test_repeated_value_fails():
    print("two result lines")
    with pytest.raises(logic.LogicError, match="2 'unknown_outputs = ' lines"):
        logic.parse_value("unknown_outputs = 0\nunknown_outputs = 4\n", "unknown_outputs")


def test_err_without_reference_known_answer():
    print("reset test output whose power-on without a reference left err low, then one with err high")
    text = read_case("logic_reset_run.txt")
    assert logic.err_without_reference(text) is False
    assert logic.err_without_reference(text.replace("err_without_reference = 0", "err_without_reference = 1"))


@pytest.mark.parametrize("line", ["err_without_reference = 2", "err_without_reference = x",
                                  "err_without_reference = 1 0"])
def test_garbled_err_without_reference_fails(line):
    print(f"garbled result line {line!r}")
    text = read_case("logic_reset_run.txt").replace("err_without_reference = 0", line)
    with pytest.raises(logic.LogicError):
        logic.err_without_reference(text)


def test_missing_err_without_reference_fails():
    print("reset test output from before the power-on without a reference")
    text = read_case("logic_reset_run.txt").replace("err_without_reference = 0\n", "")
    with pytest.raises(logic.LogicError, match="no 'err_without_reference = ' line"):
        logic.err_without_reference(text)


# synthesis statistics
def test_latches_from_last_statistics():
    print("two statistics sections, the last with 3 latches in 12 cells")
    assert logic.parse_stat(read_case("logic_synth_log.txt")) == (12, 3)


def test_latch_free_statistics():
    print("statistics with flops and gates only")
    text = "Printing statistics.\n       9 cells\n        4   $_AND_\n        5   $_DFF_PN0_\n"
    assert logic.parse_stat(text) == (9, 0)


def test_statistics_that_do_not_add_up_fail():
    print("cell types missing from the statistics")
    with pytest.raises(logic.LogicError, match="do not add up"):
        logic.parse_stat(read_case("logic_synth_garbled.txt"))


def test_missing_statistics_fail():
    print("Yosys log without statistics")
    text = read_case("logic_synth_log.txt").replace("Printing statistics.", "Printing nothing.")
    with pytest.raises(logic.LogicError, match="no statistics"):
        logic.parse_stat(text)


def test_missing_cell_total_fails():
    print("statistics without a cell total")
    text = read_case("logic_synth_log.txt").replace("       12 cells\n", "")
    with pytest.raises(logic.LogicError, match="0 cell totals"):
        logic.parse_stat(text)


def test_missing_tool_fails(tmp_path):
    print("a tool that is not installed")
    with pytest.raises(logic.LogicError, match="missing-simulator is not installed"):
        logic.run(["missing-simulator", "-V"], str(tmp_path / "tool.log"), "reset test build")


# cases testbench output
CASES_RUN = """logic cases, scenario main
case lock_n16 at 32.0 ns
lock_n16: lock after 1662.0 ns, range 1 band 24, vctrl 0.4882 V
CASE lock_n16 PASS
CASE lock_n14 FAIL vctrl 0.5042 V at lock; 1 assertions
CASE ref_stop PASS
assertion_failures = 1
cases = 3
failures = 1
"""
EXPECTED = ["lock_n16", "lock_n14", "ref_stop"]


def test_cases_known_answer():
    print("three cases, one missed with its reason")
    assert logic.parse_cases(CASES_RUN, EXPECTED) == {
        "lock_n16": None, "lock_n14": "vctrl 0.5042 V at lock; 1 assertions", "ref_stop": None}


def test_missing_case_fails():
    print("a case that printed no line")
    text = CASES_RUN.replace("CASE ref_stop PASS\n", "").replace("cases = 3", "cases = 2")
    with pytest.raises(logic.LogicError, match="no line for case ref_stop"):
        logic.parse_cases(text, EXPECTED)


def test_unexpected_case_fails():
    print("a case that the runner does not know")
    with pytest.raises(logic.LogicError, match="unexpected case ref_stop"):
        logic.parse_cases(CASES_RUN, EXPECTED[:2])


def test_cut_run_fails():
    print("a run cut before its totals")
    text = CASES_RUN.split("assertion_failures")[0]
    with pytest.raises(logic.LogicError, match="no 'cases = ' line"):
        logic.parse_cases(text, EXPECTED)


@pytest.mark.parametrize("line", ["CASE lock_n16 MAYBE", "CASE lock_n16 FAIL", "CASE lock_n16", "CASE  PASS"])
def test_garbled_case_line_fails(line):
    print(f"garbled case line {line!r}")
    text = CASES_RUN.replace("CASE lock_n16 PASS", line)
    with pytest.raises(logic.LogicError, match="unparsable"):
        logic.parse_cases(text, EXPECTED)


@pytest.mark.parametrize("old, new", [("cases = 3", "cases = 4"), ("failures = 1", "failures = 0")])
def test_totals_that_disagree_fail(old, new):
    print(f"run totals {new!r} against its lines")
    with pytest.raises(logic.LogicError, match="the run counts"):
        logic.parse_cases(CASES_RUN.replace(old, new), EXPECTED)


def test_repeated_case_fails():
    print("one case printed twice in a run")
    text = CASES_RUN.replace("CASE ref_stop PASS", "CASE lock_n16 PASS")
    with pytest.raises(logic.LogicError, match="lock_n16 printed twice"):
        logic.parse_cases(text, EXPECTED)


def test_merge_keeps_every_case():
    print("two runs merged, a miss in each order")
    first = {"lock_n16": None, "slip": "lock rose"}
    second = {"midway": "vctrl 0.5080 V at lock"}
    for runs in ([first, second], [second, first]):
        merged = logic.merge_cases(runs)
        assert sorted(name for name, reason in merged.items() if reason) == ["midway", "slip"]
        assert len(merged) == 3


def test_merge_of_a_repeated_case_fails():
    print("one case from two runs")
    with pytest.raises(logic.LogicError, match="lock_n16 came from two runs"):
        logic.merge_cases([{"lock_n16": None}, {"lock_n16": "no lock"}])


def test_run_table_names_each_case_once():
    print("case names of the runner's table")
    names = [name for *_, expected in logic.CASE_RUNS for name in expected]
    assert len(names) == len(set(names))
    assert len(names) >= 24
    print("the refinement cases and the band sweep are in the table")
    assert {"refine_up_2", "refine_up_4", "refine_down_3", "refine_down_4", "band_sweep", "bias_boost"} <= set(names)


# midway probe
def test_midway_scale_known_answer():
    print("probe output with its ring scale")
    assert logic.parse_float("logic cases, scenario probe\nmidway_scale = 0.991671\ncases = 0\n",
                             "midway_scale") == pytest.approx(0.991671, abs=1e-9)


@pytest.mark.parametrize("line", ["midway_scale = nan", "midway_scale = 0.99x", "midway_scale = -1.0",
                                  "midway_scale = 0"])
def test_garbled_midway_scale_fails(line):
    print(f"garbled probe line {line!r}")
    with pytest.raises(logic.LogicError, match="unparsable"):
        logic.parse_float(line + "\n", "midway_scale")


def test_missing_midway_scale_fails():
    print("probe output without its ring scale")
    with pytest.raises(logic.LogicError, match="0 'midway_scale = ' lines"):
        logic.parse_float("logic cases, scenario probe\ncases = 0\n", "midway_scale")
