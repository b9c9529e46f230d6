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
# range DAC legs in Iunit: the fixed leg, then r0 and r1
DAC_LEGS = (90, 90, 294)
# step of the run that checks the bench's step at the lock band
FINE_STEP = "1p"
# Range 0 ran 1.46 to 1.55 times the period of range 1 at band 16, and band 0 of the chosen
# range 1.28 to 1.34 times the period of its band 16 at vctrl 0.30 V (sign-off run, seed 1).
# These ratios bound the first runs, and a run that ends before its last edge runs again
# over twice its time.
RANGE_ZERO_RATIO = 1.7
BAND_ZERO_RATIO = 1.5


def dac_units(range_code):
    return DAC_LEGS[0] + DAC_LEGS[1] * (range_code & 1) + DAC_LEGS[2] * (range_code >> 1 & 1)


def next_stop(result):
    """Stop time in ns for the next band up, which is faster than this one."""
    return min(ringsim.STOP, 1.04 * result["t_last"] * 1e9 + 0.03)


def slower_stop(result, ratio, ceiling=ringsim.STOP):
    """Stop time in ns for a run whose period is at most ratio times this run's."""
    last = result.get("t_last")
    if not (isinstance(last, float) and last > 0 and ratio >= 1):
        raise ringmeas.RingError(f"no stop from t_last {last!r} at a ratio of {ratio!r}")
    return min(ceiling, ratio * last * 1e9 + 0.03)


def retemp(header, temp, workdir):
    """A copy of the header at another temperature."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    count = sum(line.lower().startswith(".temp") for line in lines)
    if count != 1:
        raise spice.SimError(f"{header} has {count} .temp lines, expected one")
    lines = [f".temp {temp:g}" if line.lower().startswith(".temp") else line for line in lines]
    path = os.path.join(workdir, f"header_t{temp:g}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature in C in place of the corner's, for crossing runs outside sign-off")
    parser.add_argument("--dir", default=None, help="run folder in place of build/ring/<corner>")
    parser.add_argument("--check-step", action="store_true",
                        help="run the lock band's mid point again at 1 ps and print the difference")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    if args.temp is not None and "SIGNOFF_HEADER" in os.environ:
        print("--temp is for runs outside sign-off", file=sys.stderr)
        return 1
    corner = spice.corner_name()
    tag = corner if args.temp is None else f"{corner}_t{args.temp:g}"
    workdir = (os.environ.get("SIGNOFF_DIR") or (args.dir and os.path.join(os.path.abspath(args.dir), tag))
               or os.path.join(spice.ROOT, "build", "ring", tag))
    print(f"ring bench at {tag}, seed {spice.run_seed()}, in {workdir}", flush=True)

    try:
        bench = ringsim.Bench(workdir)
        if args.temp is not None:
            bench.header = retemp(bench.header, args.temp, workdir)

        # find the balance point, then run ranges 1 and 2 at band 16 there
        step = ringsim.first_step(corner)
        vmid = bench.balance()
        mids = dict(zip((1, 2), bench.many([(f"range{code}", 16, code, vmid, ringsim.STOP, step, False)
                                            for code in (1, 2)])))

        # run ranges 0 and 3 over stops from ranges 1 and 2, then pick the range
        outer = bench.many([("range0", 16, 0, vmid, slower_stop(mids[1], RANGE_ZERO_RATIO, 2 * ringsim.STOP),
                             step, False),
                            ("range3", 16, 3, vmid, next_stop(mids[2]), step, False)])
        mids.update(zip((0, 3), outer))
        chosen = ringmeas.choose_range({code: mids[code]["freq_ghz"] for code in range(RANGES)})
        print(f"range {chosen} chosen", flush=True)

        # sweep every band at the window ends, each end over the time the band below took
        low, high, low_stops = [], [], []
        stops = [slower_stop(mids[chosen], BAND_ZERO_RATIO)] * 2
        for code in range(BANDS):
            pair = bench.many([(f"band{code:02d}_{end}", code, chosen, vctrl, stop, step, False)
                               for end, vctrl, stop in zip(("low", "high"), WINDOW, stops)])
            low.append(pair[0]["freq_ghz"])
            high.append(pair[1]["freq_ghz"])
            stops = [next_stop(result) for result in pair]
            low_stops.append(stops[0])
        table = ringmeas.band_table(low, high)

        # gain and power at the band nearest 4 GHz, and on request the mid run at a finer step
        band = ringmeas.nearest_band(low, high)
        stop = low_stops[band]
        sides = [("below", vmid - KVCO_STEP, step), ("mid", vmid, step), ("above", vmid + KVCO_STEP, step)]
        if args.check_step:
            sides.append(("mid_fine", vmid, FINE_STEP))
        near = bench.many([(f"lock_{side}", band, chosen, vctrl, stop, step, False)
                           for side, vctrl, step in sides])

        # run both gain points again at one step when a rerun left them at two
        if near[0]["step"] != near[2]["step"]:
            step = max(near[0]["step"], near[2]["step"], key=ringsim.STEPS.index)
            near[0], near[2] = bench.many([(f"lock_{side}_{step}", band, chosen, vctrl, stop, step, False)
                                           for side, vctrl, _ in (sides[0], sides[2])])
        parts = ringmeas.gain_parts((near[0]["freq_ghz"], near[0]["isum_ua"]),
                                    (near[2]["freq_ghz"], near[2]["isum_ua"]), KVCO_STEP)
        gain = parts["kvco"]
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
    dac_ua = bench.iunit * 1e6 * dac_units(chosen)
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
        "isum_ua": near[1]["isum_ua"],
        "gamma": parts["gamma"],
        "disum_dv_ua_v": parts["disum_dv"],
        "dac_ua": dac_ua,
        "dac_kvco": dac_ua * gain,
        "ring_power_mw": near[1]["ring_mw"],
        "seed": spice.run_seed(),
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    if vctrl_4g is not None:
        figures["vctrl_4g_v"] = vctrl_4g
    if args.check_step:
        figures["step_ps"] = float(near[1]["step"].rstrip("p"))
        figures["step_error_pct"] = 100 * (near[1]["freq_ghz"] / near[3]["freq_ghz"] - 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
