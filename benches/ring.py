#!/usr/bin/env python3
"""Ring oscillator bench."""

import argparse
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import ringmeas, ringsim, spice  # noqa: E402

WINDOW = (0.30, 0.50)
KVCO_STEP = 0.025
BANDS = 32
RANGES = 4


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", f"ring_{corner}")
    print(f"ring bench at {corner} in {workdir}", flush=True)

    try:
        bench = ringsim.Bench(workdir)

        # find the balance point, then pick the range from band 16 there
        vmid = bench.balance()
        mids = bench.many([(f"range{code}", 16, code, vmid) for code in range(RANGES)])
        chosen = ringmeas.choose_range({code: mids[code]["freq_ghz"] for code in range(RANGES)})
        print(f"range {chosen} chosen", flush=True)

        # sweep every band at the window ends
        jobs = [(f"band{code:02d}_{tag}", code, chosen, vctrl)
                for code in range(BANDS) for tag, vctrl in zip(("low", "high"), WINDOW)]
        results = bench.many(jobs)
        low = [result["freq_ghz"] for result in results[0::2]]
        high = [result["freq_ghz"] for result in results[1::2]]
        table = ringmeas.band_table(low, high)

        # gain and power at the band nearest 4 GHz
        band = ringmeas.nearest_band(low, high)
        near = bench.many([(f"lock_{tag}", band, chosen, vctrl) for tag, vctrl in
                           (("below", vmid - KVCO_STEP), ("mid", vmid), ("above", vmid + KVCO_STEP))])
        gain = ringmeas.kvco(near[0]["freq_ghz"], near[2]["freq_ghz"], KVCO_STEP)
        points = [(WINDOW[0], low[band]), (vmid - KVCO_STEP, near[0]["freq_ghz"]),
                  (vmid, near[1]["freq_ghz"]), (vmid + KVCO_STEP, near[2]["freq_ghz"]),
                  (WINDOW[1], high[band])]
        vctrl_4g = None
        try:
            vctrl_4g = ringmeas.vctrl_for(points)
        except ringmeas.RingError as error:
            print(f"no 4 GHz point in band {band}: {error}", flush=True)
    except (spice.SimError, ringmeas.RingError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "fmin_ghz": table["fmin"],
        "fmax_ghz": table["fmax"],
        "overlap_min": table["overlap_min"],
        "span_min": table["span_min"],
        "range_code": chosen,
        "lock_band": band,
        "kvco_ghz_v": gain,
        "vmid_v": vmid,
        "iunit_ua": bench.iunit * 1e6,
        "iunit_kvco": bench.iunit * 1e6 * gain,
        "ring_power_mw": near[1]["ring_mw"],
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    if vctrl_4g is not None:
        figures["vctrl_4g_v"] = vctrl_4g
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
