"""Bench scripts and case files for the unit tests"""

import importlib.util
import os

TESTS = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(TESTS, "cases")
BENCHES = os.path.join(os.path.dirname(TESTS), "benches")


def load_bench(name):
    """The module of benches/NAME.py, which is a script and not a package member."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()
