"""Ring bench schedule tests"""

import pytest

from benchload import load_bench
from pll import ringmeas, ringsim, spice

bench = load_bench("ring")

# t_last in s of range 1 and range 0 at band 16, and of band 16 and band 0 (vctrl 0.30 V) of
# the chosen range, in the sign-off run at seed 1
SIGNOFF = {"tt": (1.272e-9, 1.910e-9, 1.272e-9, 1.686e-9),
           "ss": (1.653e-9, 2.557e-9, 0.960e-9, 1.284e-9),
           "ff": (1.003e-9, 1.464e-9, 1.003e-9, 1.280e-9)}


def test_first_step_by_corner():
    print("ff starts at 2 ps, tt and ss at 4 ps, and an unknown corner fails")
    assert [ringsim.first_step(corner) for corner in ("tt", "ss", "ff")] == ["4p", "4p", "2p"]
    assert all(ringsim.first_step(corner) in ringsim.STEPS for corner in ("tt", "ss", "ff"))
    with pytest.raises(spice.SimError):
        ringsim.first_step("nokit")


def test_slower_stop_known_answer():
    print("ratio times t_last in ns plus 30 ps, under the ceiling")
    assert bench.slower_stop({"t_last": 1.0e-9}, 1.5) == pytest.approx(1.53)
    assert bench.slower_stop({"t_last": 1.0e-9}, 3.0) == pytest.approx(ringsim.STOP)
    assert bench.slower_stop({"t_last": 1.0e-9}, 3.0, 4.0) == pytest.approx(3.03)
    assert bench.slower_stop({"t_last": 2.0e-9}, 1.5, 4.0) == pytest.approx(3.03)


@pytest.mark.parametrize("result, ratio", [({}, 1.5), ({"t_last": None}, 1.5), ({"t_last": "1e-9"}, 1.5),
                                           ({"t_last": 0.0}, 1.5), ({"t_last": -1e-9}, 1.5),
                                           ({"t_last": 1e-9}, 0.5)])
def test_slower_stop_rejects_a_missing_or_garbled_input(result, ratio):
    with pytest.raises(ringmeas.RingError):
        bench.slower_stop(result, ratio)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_first_stops_cover_the_signoff_run(corner):
    print(f"{corner}: the first runs' stops reach the last edge that the sign-off run measured")
    range_one, range_zero, band_sixteen, band_zero = SIGNOFF[corner]
    assert bench.slower_stop({"t_last": range_one}, bench.RANGE_ZERO_RATIO, 2 * ringsim.STOP) > range_zero * 1e9
    assert bench.slower_stop({"t_last": band_sixteen}, bench.BAND_ZERO_RATIO) > band_zero * 1e9
