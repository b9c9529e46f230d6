"""Trim curve generator"""

import importlib.util
import os

import pytest

DOC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc")
SPEC = importlib.util.spec_from_file_location("plot_trim", os.path.join(DOC, "plot_trim.py"))
plot_trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_trim)

LOG = """dcc bench at tt, seeds [1, 2]
seed 2 code +0: duty 51.000 %
seed 1 code -255: duty 38.250 %
seed 1 code +0: duty 50.428 %
seed 1 code +255: duty 66.010 %
seed 1 sign 1: span +57.82 ps
"""


def test_sweep_reads_only_its_seed(tmp_path):
    print("two seeds in one log, seed 1 asked for")
    path = tmp_path / "command.log"
    path.write_text(LOG)
    assert plot_trim.sweep(str(path), 1) == {-255: 38.25, 0: 50.428, 255: 66.01}
    with pytest.raises(SystemExit):
        plot_trim.sweep(str(path), 2)


def test_missing_or_empty_log_fails(tmp_path):
    print("no log, then a log without a sweep")
    with pytest.raises(SystemExit):
        plot_trim.sweep(str(tmp_path / "absent.log"), 1)
    path = tmp_path / "command.log"
    path.write_text("seed 1 code +0: duty fifty %\n")
    with pytest.raises(SystemExit):
        plot_trim.sweep(str(path), 1)
