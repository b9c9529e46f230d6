"""Tests of the real-number model's parameters and runs."""

import math
import os

import numpy as np
import pytest

from pll import svmodel

VMID = 0.43
FILTER = {"C1": 0.562e-12, "R2": 13.22e3, "C2": 10.86e-12, "R3": 18.89e3, "C3": 0.112e-12}
LAW = {"delay": 60e-12, "load": -0.015, "curve": 2e9, "vmid": VMID, "low": VMID - 0.05, "high": VMID + 0.05,
       "current": {1: 3.3e9, 2: 6.6e9}, "slope": {1: 1.6e9, 2: 3.0e9}}
OFFSETS = (-0.05, -0.025, 0.0, 0.025, 0.05)
TYPICAL = {(0, 31): 3.1, (1, 31): 4.5, (2, 31): 7.0, (3, 31): 7.7}


def known(range_code, band, vctrl):
    return svmodel.ring_frequency(LAW, range_code, band, vctrl)


def surface():
    rows = [(1, band, VMID, known(1, band, VMID)) for band in (10, 17, 18, 24, 25, 30, 31)]
    rows += [(2, band, VMID, known(2, band, VMID)) for band in (5, 12, 13, 20)]
    rows += [(1, band, VMID + offset, known(1, band, VMID + offset)) for band in (18, 25) for offset in OFFSETS]
    rows += [(2, 12, VMID + offset, known(2, 12, VMID + offset)) for offset in OFFSETS]
    return rows


def result():
    entries = {}
    for divide, band, code in ((14, 18, 10), (16, 25, 11), (18, 31, 11)):
        entries[divide] = {"divide": divide, "range_code": 1, "band": band, "gain_code": code,
                           "points": [[VMID + offset, known(1, band, VMID + offset)] for offset in OFFSETS],
                           "icp_up_a": 30e-6 * (8 + code) / 19, "icp_dn_a": 29e-6 * (8 + code) / 19,
                           "divider_delay_s": 42e-12}
    return {"corner": "tt", "seed": 1, "vdd_v": 0.7, "vmid_v": VMID, "filter": dict(FILTER), "divides": entries,
            "ring_found": [list(row) for row in surface()]}


def test_ring_law_recovers_a_known_surface():
    print("stage delay 60 ps, bank -1.5 % a band, two ranges")
    law = svmodel.fit_ring(surface(), VMID, TYPICAL)
    assert law["delay"] == pytest.approx(60e-12, abs=0.5e-12)
    assert law["load"] == pytest.approx(-0.015, rel=1e-3)
    assert law["current"][1] == pytest.approx(3.3e9, rel=1e-3)
    assert law["current"][2] == pytest.approx(6.6e9, rel=1e-3)
    assert law["slope"][2] == pytest.approx(3.0e9, rel=1e-2)
    assert law["residual"] < 1e5
    print("a point between the runs, and one beyond the swept window")
    for vctrl in (0.44, 0.60, 0.25):
        assert svmodel.ring_frequency(law, 1, 21, vctrl) == pytest.approx(known(1, 21, vctrl), rel=1e-4)


def test_ring_law_extrapolates_missing_ranges():
    law = svmodel.fit_ring(surface(), VMID, TYPICAL)
    assert law["extrapolated"] == [0, 3]
    print("range 0 from range 1 and range 3 from range 2, by the typical ratios at band 31")
    ratio = law["current"][0] / law["current"][1]
    assert 0.4 < ratio < 0.8
    assert law["current"][3] > law["current"][2]
    print("a range without a sweep takes the mean slope per current")
    assert law["slope"][0] / law["current"][0] == pytest.approx(
        np.mean([law["slope"][code] / law["current"][code] for code in (1, 2)]), rel=1e-9)


def test_ring_law_rejects_bad_runs():
    with pytest.raises(svmodel.ModelError):
        svmodel.fit_ring([(1, band, VMID, known(1, band, VMID)) for band in range(8)], VMID, TYPICAL)
    with pytest.raises(svmodel.ModelError):
        svmodel.ring_runs({"divides": {}, "ring_found": [[1, 1, VMID, 4e9]]})
    broken = result()
    broken["ring_found"][0][3] = float("nan")
    with pytest.raises(svmodel.ModelError):
        svmodel.ring_runs(broken)


def test_filter_modes_reproduce_an_rc_step():
    print("C1 at 1 V shares its charge with C2 through R2, R3 left open")
    values = dict(FILTER, R3=1e15)
    modes = svmodel.filter_modes(values)
    assert modes["eigen"][0] == 0.0
    c1, c2, r2 = values["C1"], values["C2"], values["R2"]
    tau = r2 * c1 * c2 / (c1 + c2)
    final = c1 / (c1 + c2)
    for duration in (0.3 * tau, tau, 3 * tau):
        nodes = svmodel.filter_step(modes, [1.0, 0.0, 0.0], 0.0, duration)
        assert nodes[0] == pytest.approx(final + (1 - final) * math.exp(-duration / tau), rel=1e-6)
        assert nodes[1] == pytest.approx(final * (1 - math.exp(-duration / tau)), rel=1e-6)


def test_filter_modes_keep_the_pumped_charge():
    print("30 uA for 1 us lands on the three capacitors")
    modes = svmodel.filter_modes(FILTER)
    nodes = svmodel.filter_step(modes, [0.4, 0.4, 0.4], 30e-6, 1e-6)
    charge = sum(FILTER[key] * (node - 0.4) for key, node in zip(("C1", "C2", "C3"), nodes))
    assert charge == pytest.approx(30e-12, rel=1e-9)
    print("a negative current lowers the nodes")
    assert all(node < 0.4 for node in svmodel.filter_step(modes, [0.4, 0.4, 0.4], -30e-6, 1e-9))
    with pytest.raises(svmodel.ModelError):
        svmodel.filter_modes(dict(FILTER, R2=-1.0))
    with pytest.raises(svmodel.ModelError):
        svmodel.filter_modes({"C1": 1e-12})


def test_parameter_file():
    law = svmodel.fit_ring(svmodel.ring_runs(result()), VMID, TYPICAL)
    text = svmodel.params_text(result(), law, 0.4331, "a test", drive_v=0.4898)
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by pll/svmodel.py from a test")
    assert "localparam real PRESET_V = 0.4331;" in text
    assert "localparam real DRIVE_V = 0.4898;" in text
    assert "No drive-phase level" not in text
    print("a file without a drive-phase level gives the tied level to both and says so")
    tied = svmodel.params_text(result(), law, 0.4331, "a test")
    assert "localparam real DRIVE_V = 0.4331;" in tied
    assert "// No drive-phase level was measured, so DRIVE_V is the tied level." in tied.splitlines()[:3]
    assert "localparam real DIVIDER_DELAY_S = 4.2e-11;" in text
    print("N = 15 and 17 get a code from the calibration, the others keep theirs")
    table = svmodel.core_table(result(), law)
    assert [table[divide]["gain"] for divide in (14, 16, 18)] == [10, 11, 11]
    assert all(table[divide]["gain"] in range(16) and not table[divide]["measured"] for divide in (15, 17))
    assert table[15]["up"] == pytest.approx(30e-6 * 16 / 19, rel=1e-9)
    with pytest.raises(svmodel.ModelError):
        svmodel.params_text(result(), law, 0.05, "a test")
    with pytest.raises(svmodel.ModelError, match="drive-phase"):
        svmodel.params_text(result(), law, 0.4331, "a test", drive_v=0.9)
    split = result()
    split["divides"][18]["divider_delay_s"] = 50e-12
    with pytest.raises(svmodel.ModelError):
        svmodel.params_text(split, law, 0.4898, "a test")


def test_parse_of_printed_lines():
    text = "N = 16: lock after 1690.0 ns\nlock_ns = 1690.0\nlocked = 1\nassertion_failures = 0\n"
    assert svmodel.parse(text, ["lock_ns", "locked"]) == {"lock_ns": 1690.0, "locked": 1.0}
    with pytest.raises(svmodel.ModelError):
        svmodel.parse(text, ["lock_ns", "model_cpu_s"])
    with pytest.raises(svmodel.ModelError):
        svmodel.parse("lock_ns = fast\n", ["lock_ns"])
    with pytest.raises(svmodel.ModelError):
        svmodel.parse("lock_ns = 1\nlock_ns = 2\n", ["lock_ns"])
    with pytest.raises(svmodel.ModelError):
        svmodel.parse("lock_ns = nan\n", ["lock_ns"])
    assert np.allclose(svmodel.times("ref 4e-09\nfdiv 4.05e-09\nref 8e-09\n", "ref"), [4e-9, 8e-9])
    with pytest.raises(svmodel.ModelError):
        svmodel.times("ref 4e-09 extra\n", "ref")
    with pytest.raises(svmodel.ModelError):
        svmodel.times("fdiv 4e-09\n", "ref")


def test_icarus_runs_the_filter_and_ring(tmp_path):
    print("the model's filter step and ring frequency against the same equations in Python")
    law = svmodel.fit_ring(svmodel.ring_runs(result()), VMID, TYPICAL)
    params = svmodel.write_params(str(tmp_path / "params.sv"), result(), law, 0.4331, "a test", drive_v=0.4898)
    executable = svmodel.build(str(tmp_path), params, "parts_tb.sv", with_logic=False)
    text = svmodel.run(executable, {"current_ua": 30, "at_ns": 50, "vctrl": 0.47, "range": 1, "band": 25},
                       str(tmp_path / "parts.log"))
    values = svmodel.parse(text, ["filter_cpout_v", "filter_vctrl_v", "ring_hz"])
    nodes = svmodel.filter_step(svmodel.filter_modes(FILTER), [0.0, 0.0, 0.0], 30e-6, 50e-9 - 0.5e-12)
    assert values["filter_cpout_v"] == pytest.approx(nodes[0], rel=1e-6)
    assert values["filter_vctrl_v"] == pytest.approx(nodes[2], rel=1e-6)
    assert values["ring_hz"] == pytest.approx(svmodel.ring_frequency(law, 1, 25, 0.47), rel=1e-4)
    print("the preset holds the drive-phase level while drive is high and the tied level after")
    levels = svmodel.parse(text, ["preset_drive_v", "preset_tied_v", "preset_drive_tau_s", "preset_tied_tau_s"])
    assert levels["preset_drive_v"] == pytest.approx(0.4898, abs=1e-9)
    assert levels["preset_tied_v"] == pytest.approx(0.4331, abs=1e-9)
    assert levels["preset_drive_tau_s"] == pytest.approx(20e-9, rel=1e-9)
    assert levels["preset_tied_tau_s"] == pytest.approx(130e-9, rel=1e-9)
    assert os.path.exists(tmp_path / "parts.log")
