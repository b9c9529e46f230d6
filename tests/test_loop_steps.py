"""Tests of the loop bench's time steps by corner"""

import os
import sys

import pytest

from pll import spice

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))

import loop  # noqa: E402


def test_cycles_runs_start_finer_at_ff_only(monkeypatch):
    print("checking that the cycles runs start at 2 ps at ff and at the settling run's steps elsewhere")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert loop.time_steps(loop.CYCLE_TIME_STEPS) == (2e-12, 1e-12)
    assert loop.time_steps() == (2.5e-12, 2e-12)
    for corner in ("tt", "ss"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert loop.time_steps(loop.CYCLE_TIME_STEPS) == loop.time_steps()
        assert loop.time_steps()[0] > loop.time_steps()[1]


def test_unknown_corner_has_no_steps(monkeypatch):
    print("checking that a corner without steps fails")
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(loop.LoopError):
        loop.time_steps(loop.CYCLE_TIME_STEPS)
