"""Tests of the logic's seed table against the calibration seeds"""

import os
import re

import pytest

from pll import seeds

TABLE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "pll_seeds.svh")
ENTRY = re.compile(r"^\s*3'd(\d+):\s*seed_code\s*=\s*\{2'd(\d+),\s*5'd(\d+)\};\s*$")


def parse_table(text):
    """Range and band for each S of the SystemVerilog seed function."""
    table = {}
    for line in text.splitlines():
        match = ENTRY.match(line)
        if match:
            swallow, range_code, band = (int(group) for group in match.groups())
            if swallow in table:
                raise ValueError(f"S {swallow} appears twice in the seed table")
            table[swallow] = (range_code, band)
    if not table:
        raise ValueError("no seed entries found")
    return table


def test_table_matches_seeds():
    print(f"seed table {TABLE} against the calibration seeds")
    with open(TABLE) as handle:
        table = parse_table(handle.read())
    assert table == {swallow: seeds.codes(swallow) for swallow in seeds.SEEDS}


def test_missing_entry_is_caught():
    print("seed table without S 3")
    with open(TABLE) as handle:
        text = "\n".join(line for line in handle.read().splitlines() if "3'd3:" not in line)
    assert parse_table(text) != {swallow: seeds.codes(swallow) for swallow in seeds.SEEDS}


def test_garbled_table_fails():
    print("seed table with its entries garbled")
    with open(TABLE) as handle:
        text = handle.read().replace("seed_code =", "seed_code :=")
    with pytest.raises(ValueError, match="no seed entries"):
        parse_table(text)


def test_repeated_entry_fails():
    print("seed table with S 0 twice")
    text = "3'd0: seed_code = {2'd1, 5'd18};\n3'd0: seed_code = {2'd1, 5'd19};\n"
    with pytest.raises(ValueError, match="twice"):
        parse_table(text)
