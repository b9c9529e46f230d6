"""Divider bench step table tests"""

import pytest

from benchload import load_bench
from pll import divmeas, divsim

bench = load_bench("divider")


def test_first_steps_by_corner_and_case():
    print("the 3.3 GHz cases start at 100 steps a cycle at ff, every other case at 50")
    assert bench.first_steps("ff", "low") == 100
    for label in ("high", "seed", "delay"):
        assert bench.first_steps("ff", label) == divsim.STEPS_PER_CYCLE == 50
    for corner in ("tt", "ss"):
        for label in ("low", "high", "seed", "delay"):
            assert bench.first_steps(corner, label) == 50


def test_first_steps_reject_an_unknown_corner():
    with pytest.raises(divmeas.DividerError):
        bench.first_steps("nokit", "low")


def test_deck_step_follows_the_steps_a_cycle(tmp_path):
    print("100 steps a cycle give half the maximum step of 50")
    case = divsim.Case("low_14", 3.3e9, 14)
    steps = {}
    for count in (50, 100):
        text, _ = divsim.deck("header", "netlist", "kit", [case], 0.7, "data.txt", count)
        line = next(line for line in text.splitlines() if line.startswith("tran "))
        steps[count] = float(line.split()[4])
    assert steps[50] == pytest.approx(1 / (50 * 3.3e9), rel=1e-3)
    assert steps[100] == pytest.approx(steps[50] / 2, rel=1e-3)
