"""Block measurement tests."""

import os

import pytest

from pll import blocks, gaincal

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class FakeRing:
    """Bands 40 MHz apart, ranges 600 MHz apart, 2 GHz/V, counting the runs."""

    def __init__(self, base=3.2e9):
        self.base = base
        self.runs = 0

    def frequency(self, range_code, band, vctrl):
        return self.base + 600e6 * range_code + 40e6 * band + 2e9 * (vctrl - 0.4)

    def frequencies(self, jobs):
        self.runs += len(jobs)
        return [self.frequency(*job) for job in jobs]


# band search
@pytest.mark.parametrize("target, expected", [(4.0e9, (1, 5)), (3.81e9, (1, 0)), (4.55e9, (1, 19)),
                                              (3.51e9, (0, 8)), (5.31e9, (2, 23)), (5.71e9, (3, 18)), (4.019e9, (1, 5)),
                                              (4.021e9, (1, 6))])
def test_search_known_answer(target, expected):
    ring = FakeRing()
    range_code, band, frequency, at_end = blocks.search_band(ring, (1, 15), target, 0.4)
    print(f"{target / 1e9:.3f} GHz: range {range_code}, band {band} at {frequency / 1e9:.3f} GHz, "
          f"{ring.runs} runs")
    assert (range_code, band) == expected
    assert not at_end
    assert ring.runs <= 4 + 3 * abs(range_code - 1)


@pytest.mark.parametrize("seed", [(1, 0), (1, 31), (0, 15), (3, 15), (3, 31), (0, 0)])
def test_search_from_any_seed(seed):
    ring = FakeRing()
    range_code, band, frequency, at_end = blocks.search_band(ring, seed, 4.0e9, 0.4)
    print(f"seed {seed}: range {range_code}, band {band}, {ring.runs} runs")
    assert abs(frequency - 4.0e9) <= 20e6
    assert not at_end
    assert ring.runs <= 12


@pytest.mark.parametrize("target, expected", [(7.0e9, (3, 31)), (2.0e9, (0, 0))])
def test_search_holds_end_band(target, expected):
    ring = FakeRing()
    range_code, band, frequency, at_end = blocks.search_band(ring, (1, 15), target, 0.4)
    print(f"{target / 1e9:.1f} GHz: held range {range_code}, band {band}")
    assert (range_code, band) == expected
    assert at_end


def test_search_refuses_falling_bands():
    class Falling(FakeRing):
        def frequency(self, range_code, band, vctrl):
            return 5e9 - 40e6 * band

    print("checking that bands which slow down are refused")
    with pytest.raises(blocks.BlockError, match="not faster"):
        blocks.search_band(Falling(), (1, 5), 4.0e9, 0.4)


# fit of f against vctrl
def test_fit_known_answer():
    points = [[0.35 + 0.025 * k, 3.9e9 + 2e9 * 0.025 * k + 4e9 * (0.025 * k) ** 2] for k in range(5)]
    vctrl, slope = blocks.fit_control(points, 4.0e9)
    # 4e9 x^2 + 2e9 x = 1e8 gives x = 0.045804 V, slope 2e9 + 8e9 x
    print(f"fit: {vctrl:.5f} V, {slope / 1e9:.4f} GHz/V")
    assert vctrl == pytest.approx(0.35 + 0.045804, abs=1e-5)
    assert slope == pytest.approx(2e9 + 8e9 * 0.045804, rel=1e-4)


def test_fit_point_order():
    points = [[0.40 + d, 4.0e9 + 1.5e9 * d] for d in (0.05, -0.05, 0.0, 0.025, -0.025)]
    vctrl, slope = blocks.fit_control(points, 4.03e9)
    print(f"unsorted points: {vctrl:.4f} V, {slope / 1e9:.3f} GHz/V")
    assert vctrl == pytest.approx(0.42, abs=1e-6)
    assert slope == pytest.approx(1.5e9, rel=1e-6)


@pytest.mark.parametrize("points, message", [
    ([[0.4, 4e9], [0.45, 4.1e9]], "three"),
    ([[0.35, 3.9e9], [0.4, 4.0e9], [0.45, 3.95e9]], "does not rise"),
    ([[0.35, 3.9e9], [0.4, 4.0e9], [0.45, float("nan")]], "finite"),
    ([[0.35, 4.1e9], [0.4, 4.2e9], [0.45, 4.3e9]], "outside"),
])
def test_fit_bad_points(points, message):
    print(f"checking that {message} is reported")
    with pytest.raises(blocks.BlockError, match=message):
        blocks.fit_control(points, 4.0e9)


# seed table
def test_seed_codes():
    table = {0: (1, 3), 2: (1, 15), 4: (2, 28)}
    print("checking the seed lookup by S = N - 14")
    assert blocks.seed_codes(table, 16) == (1, 15)
    assert blocks.seed_codes(table, 18) == (2, 28)
    assert blocks.seed_codes([(0, 1), (0, 2), (1, 3)], 16) == (1, 3)
    with pytest.raises(blocks.BlockError):
        blocks.seed_codes(table, 15)
    with pytest.raises(blocks.BlockError):
        blocks.seed_codes({2: (4, 15)}, 16)
    with pytest.raises(blocks.BlockError):
        blocks.seed_codes({2: (1, 32)}, 16)
    with pytest.raises(blocks.BlockError):
        blocks.seed_codes({2: "garbled"}, 16)


# filter at the corner
def test_filter_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    with open(os.path.join(CASES, "lpf_netlist.spice")) as handle:
        netlist.write_text(handle.read())
    values = blocks.filter_values(str(netlist), 1.2, 1.15)
    print(f"filter at ss scales: {values}")
    assert values["R2"] == pytest.approx(2e3 * 1.2)
    assert values["C2"] == pytest.approx(3e-12 * 1.15)
    assert values["C1"] == pytest.approx(0.5e-12 * 1.15 + 2e-15)
    assert values["C3"] == pytest.approx(0.1e-12 * 1.15 + 10e-15)


def test_filter_from_cell_file(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no lpf here\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    values = blocks.filter_values(str(netlist), 0.8, 0.85)
    print(f"filter from the cell file at ff scales: {values}")
    assert values["R2"] == pytest.approx(13.22e3 * 0.8, rel=1e-3)
    assert values["C2"] == pytest.approx(10.86e-12 * 0.85, rel=1e-3)


def test_filter_garbled(tmp_path):
    netlist = tmp_path / "cells.spice"
    with open(os.path.join(CASES, "lpf_netlist.spice")) as handle:
        netlist.write_text(handle.read().replace("{3p*cscale}", "3p"))
    print("checking that an unscaled C2 in the netlist fails")
    with pytest.raises(ValueError, match="not understood"):
        blocks.filter_values(str(netlist), 1.0, 1.0)


def test_missing_parts(tmp_path, monkeypatch):
    missing = {"seed table": None, "pump": None, "divider": None,
               "missing": {"pump": "no pump module"}}
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks, "default_parts", lambda header, netlist, workdir: missing)
    print("checking that a measurement without its pump fails before any run")
    with pytest.raises(blocks.BlockError, match="no pump is available: no pump module"):
        blocks.measure(str(tmp_path), "tt", seed_table={2: (1, 15)}, divider=lambda frequency, divide: 0.0)
    assert not list(tmp_path.glob("*.log"))


# whole measurement on a fake ring
class FakeBench:
    def __init__(self, workdir):
        self.header = os.path.join(workdir, "header.spice")
        self.netlist = os.path.join(CASES, "lpf_netlist.spice")
        self.iunit = 10e-6
        self.ring = FakeRing()
        self.names = []
        self.steps = []
        self.stops = []

    def balance(self):
        return 0.4

    def run(self, name, band, range_code, vctrl, stop, step):
        self.names.append(name)
        self.steps.append(step)
        self.stops.append((stop, self.ring.frequency(range_code, band, vctrl)))
        return {"freq_ghz": self.ring.frequency(range_code, band, vctrl) / 1e9}

    def many(self, jobs):
        return [self.run(*job) for job in jobs]


def test_measure_keys(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks.ringsim, "Bench", FakeBench)
    cases = []

    def pump(jobs):
        cases.extend(jobs)
        return [(10e-6, 11e-6)] * len(jobs)

    result = blocks.measure(str(tmp_path), "tt", seed_table={s: (1, 15) for s in range(5)},
                            pump=pump, divider=lambda frequency, divide: 80e-12)
    print(f"fake measurement: {sorted(result)}")
    for key in ("corner", "seed", "vdd_v", "fref_hz", "vmid_v", "iunit_a", "filter", "divides",
                "stand_ins", "cpu_s"):
        assert key in result
    assert sorted(result["divides"]) == [14, 16, 18]
    entry = result["divides"][16]
    for key in ("divide", "target_hz", "range_code", "band", "freq_vmid_hz", "points", "vctrl_lock_v",
                "kvco_hz_v", "counts", "kvco_cal_hz_v", "gain_code", "icp_up_a", "icp_dn_a", "icp_a",
                "divider_delay_s"):
        assert key in entry
    assert (entry["range_code"], entry["band"]) == (1, 5)
    assert entry["vctrl_lock_v"] == pytest.approx(0.4, abs=1e-6)
    assert entry["kvco_hz_v"] == pytest.approx(2e9, rel=1e-6)
    assert entry["kvco_cal_hz_v"] == pytest.approx(2e9, rel=0.05)
    assert entry["icp_a"] == pytest.approx(10.5e-6)
    assert [point[0] for point in entry["points"]] == pytest.approx([0.35, 0.375, 0.4, 0.425, 0.45])
    assert (entry["vctrl_lock_v"], 1, entry["gain_code"]) in cases

    # the charge step: 10 uA for 32 ns into the fake filter's 3.6 pF, at 2 GHz/V
    step = 10e-6 * 32e-9 / (0.502e-12 + 3e-12 + 0.11e-12)
    assert entry["charge_step_v"] == pytest.approx(step, rel=1e-3)
    assert entry["product_cal"] == pytest.approx(10e-6 * 2e9, rel=0.08)
    assert result["filter"]["R2"] == pytest.approx(2e3)


def test_measure_bad_pump(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks.ringsim, "Bench", FakeBench)
    print("checking that a pump that gives no current fails")
    with pytest.raises(blocks.BlockError, match="not positive"):
        blocks.measure(str(tmp_path), "tt", seed_table={s: (1, 15) for s in range(5)},
                       pump=lambda jobs: [(10e-6, 0.0)] * len(jobs),
                       divider=lambda frequency, divide: 80e-12)


def test_search_reuses_runs():
    ring = FakeRing()
    ring.found = {}
    original = ring.frequencies

    def frequencies(jobs):
        values = original(jobs)
        for (range_code, band, vctrl), value in zip(jobs, values):
            ring.found[(range_code, band, round(vctrl, 4))] = value
        return values

    ring.frequencies = frequencies
    blocks.search_band(ring, (1, 15), 4.0e9, 0.4)
    first = ring.runs
    result = blocks.search_band(ring, (1, 15), 4.0e9, 0.4)
    print(f"first search {first} runs, second {ring.runs - first}")
    assert result[:2] == (1, 5)
    assert ring.runs == first


def test_measure_fixed_code(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks.ringsim, "Bench", FakeBench)
    cases = []

    def pump(jobs):
        cases.extend(jobs)
        return [(10e-6, 10e-6)] * len(jobs)

    arguments = {"seed_table": {s: (1, 15) for s in range(5)},
                 "pump": pump,
                 "divider": lambda frequency, divide: 80e-12}
    result = blocks.measure(str(tmp_path), "tt", fixed_gain_code=8, **arguments)
    print(f"fixed code 8: pump cases {cases}")
    assert {case[2] for case in cases} == {8}
    ranges = {entry["range_code"] for entry in result["divides"].values()}
    assert [case[0] for case in cases].count(0.4 - gaincal.STEP) == len(ranges)
    assert result["divides"][16]["gain_code"] == 8
    entry = result["divides"][16]
    assert entry["calibrated_gain_code"] == gaincal.code_for_product(entry["product_cal"], 8,
                                                                     gaincal.divide_target(16))
    with pytest.raises(blocks.BlockError, match="fixed gain code"):
        blocks.measure(str(tmp_path), "tt", fixed_gain_code=16, **arguments)



@pytest.mark.parametrize("corner, step", [("tt", "4p"), ("ff", "2p")])
def test_ring_runs_take_the_corner_first_step(tmp_path, monkeypatch, corner, step):
    print(f"checking that the block runs' ring runs start at {step} at {corner}")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    benches = []

    def bench(workdir):
        benches.append(FakeBench(workdir))
        return benches[-1]

    monkeypatch.setattr(blocks.ringsim, "Bench", bench)
    blocks.measure(str(tmp_path), corner, seed_table={s: (1, 15) for s in range(5)},
                   pump=lambda jobs: [(10e-6, 11e-6)] * len(jobs), divider=lambda frequency, divide: 80e-12)
    steps = [step for each in benches for step in each.steps]
    assert steps and set(steps) == {step}


# stop time of the block runs
def ring_with(found):
    ring = blocks.Ring(bench=None)
    ring.found = dict(found)
    return ring


@pytest.mark.parametrize("key, stop", [((1, 12, 0.4), 1.25), ((1, 10, 0.35), 1.3), ((1, 10, 0.45), 1.25)])
def test_stop_known_answer(key, stop):
    ring = ring_with({(1, 10, 0.4): 4.0e9})
    print(f"{key}: stop {ring.stop_ns(key)} ns, expected {stop} ns")
    assert ring.stop_ns(key) == pytest.approx(stop)


@pytest.mark.parametrize("key", [(1, 9, 0.4), (0, 12, 0.4), (2, 12, 0.4)])
def test_stop_without_bound(key):
    ring = ring_with({(1, 10, 0.4): 4.0e9})
    print(f"{key}: no run bounds it, stop {ring.stop_ns(key)} ns")
    assert ring.stop_ns(key) == blocks.ringsim.STOP


def test_stop_takes_the_fastest_bound():
    slow, fast = ((1, 8, 0.4), 3.6e9), ((1, 10, 0.4), 4.0e9)
    for found in ([slow, fast], [fast, slow]):
        ring = ring_with(found)
        print(f"runs {found}: stop {ring.stop_ns((1, 11, 0.4))} ns")
        assert ring.stop_ns((1, 11, 0.4)) == pytest.approx(1.25)


def test_stop_capped():
    ring = ring_with({(1, 0, 0.4): 2.0e9})
    assert ring.stop_ns((1, 0, 0.4)) == blocks.ringsim.STOP


def test_stop_refuses_garbled_run():
    ring = ring_with({(1, 10, 0.4): float("nan")})
    with pytest.raises(blocks.BlockError, match="no finite frequency"):
        ring.stop_ns((1, 12, 0.4))


def test_measure_stops_after_the_fifth_rise(tmp_path, monkeypatch):
    print("checking that every block run reaches its fifth rise of ck before it stops")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    benches = []

    def bench(workdir):
        benches.append(FakeBench(workdir))
        return benches[-1]

    monkeypatch.setattr(blocks.ringsim, "Bench", bench)
    blocks.measure(str(tmp_path), "tt", seed_table={s: (1, 15) for s in range(5)},
                   pump=lambda jobs: [(10e-6, 11e-6)] * len(jobs), divider=lambda frequency, divide: 80e-12)
    stops = [stop for each in benches for stop in each.stops]
    shorter = [stop for stop, _ in stops if stop < blocks.ringsim.STOP]
    print(f"{len(stops)} runs, {len(shorter)} stopped early")
    assert shorter
    assert all(0.13 + 4e9 / frequency <= stop for stop, frequency in stops)
