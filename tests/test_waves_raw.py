"""The ASCII raw reader that hands the cycles runs their operating point."""

import os

import pytest

from pll import waves

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "divider_point.raw")


@pytest.fixture
def text():
    with open(CASE) as handle:
        return handle.read()


def write(tmp_path, text):
    path = tmp_path / "point.raw"
    path.write_text(text)
    return str(path)


def test_first_point_known_values():
    point = waves.read_raw_point(CASE)
    assert point["time"] == 0.0
    assert point["v(a)"] == pytest.approx(1.0, abs=1e-12)
    # the middle of two equal resistors is half the source, not the source or a quarter
    assert point["v(b)"] == pytest.approx(0.5, abs=1e-9)
    # the source delivers 0.5 mA, so its branch current is negative
    assert point["i(v1)"] == pytest.approx(-5e-4, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_raw_point(str(tmp_path / "absent.raw"))


def test_no_values_section_fails(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_raw_point(write(tmp_path, text.split("Values:")[0]))


def test_truncated_point_fails(tmp_path, text):
    head, _, values = text.partition("Values:\n")
    first = values.splitlines()[:3]
    with pytest.raises(waves.WaveError):
        waves.read_raw_point(write(tmp_path, head + "Values:\n" + "\n".join(first) + "\n"))


def test_count_that_disagrees_fails(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_raw_point(write(tmp_path, text.replace("No. Variables: 4", "No. Variables: 5")))


def test_garbled_value_fails(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_raw_point(write(tmp_path, text.replace("5.000000000000000e-01", "5.0e-0x", 1)))


def test_value_not_finite_fails(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_raw_point(write(tmp_path, text.replace("5.000000000000000e-01", "nan", 1)))
