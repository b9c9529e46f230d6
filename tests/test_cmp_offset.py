"""Tests of the comparator offset script."""

import os
import sys

import pytest

from pll import spice

sys.path.insert(0, os.path.join(spice.ROOT, "benches", "aid"))

import cmp_offset  # noqa: E402

FAULT = os.path.join(spice.ROOT, "tests", "faults", "cmp_swap_same.patch")


def result(swap0, swap1, wrong=0, polarity=True):
    checks = [{"correct": index >= wrong} for index in range(4)]
    return {"swap0": swap0, "swap1": swap1, "resolution_v": 0.125e-3, "checks": checks, "polarity_ok": polarity}


@pytest.mark.parametrize("swap0, swap1", [(-0.016, 0.018), (0.018, -0.016)])
def test_summary_known_answer(swap0, swap1):
    print("trip points of -16 and +18 mV at 0.7 V leave a mean of 1 mV, 0.143 % of duty")
    figures = cmp_offset.summary(result(swap0, swap1), 0.7)
    assert figures["mean_mv"] == pytest.approx(1.0)
    assert figures["mean_pct"] == pytest.approx(100 / 700)
    assert figures["offset0_mv"] == pytest.approx(swap0 * 1e3)
    assert figures["offset1_pct"] == pytest.approx(swap1 / 0.7 * 100)
    assert figures["checks_wrong"] == 0 and figures["polarity_ok"]


def test_summary_counts_wrong_checks():
    print("two wrong decisions and a wrong polarity must show")
    figures = cmp_offset.summary(result(0.001, 0.001, wrong=2, polarity=False), 0.7)
    assert figures["checks_wrong"] == 2 and not figures["polarity_ok"]


def test_fault_patch_applies_to_a_copy(tmp_path):
    print("the planted fault applies to a copy of the cells and wires both states alike")
    netlist = cmp_offset.patched_netlist(FAULT, str(tmp_path))
    with open(netlist) as handle:
        text = handle.read()
    assert "Nnna ga swap inp vss" in text and "Nnpb gb swap inn vss" in text
    with open(os.path.join(spice.ROOT, "cells", "cmp.sp")) as handle:
        assert "Nnna ga swap inn vss" in handle.read()
    with open(FAULT) as handle:
        assert handle.readline().startswith("Deliberate test bug")


def test_garbled_patch_fails(tmp_path):
    print("a patch that does not apply must fail")
    patch = tmp_path / "bad.patch"
    patch.write_text("--- a/cells/cmp.sp\n+++ b/cells/cmp.sp\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    with pytest.raises(cmp_offset.OffsetError):
        cmp_offset.patched_netlist(str(patch), str(tmp_path / "work"))
