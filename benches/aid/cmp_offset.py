#!/usr/bin/env python3
"""Comparator offset through the duty detector."""

import argparse
import glob
import os
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from pll import cmpsim, spice  # noqa: E402


class OffsetError(ValueError):
    pass


def patched_netlist(patch, workdir):
    """The cells with a fault patch applied to a copy, concatenated as the benches read them."""
    copy = os.path.join(workdir, "patched")
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(os.path.join(spice.ROOT, "cells"), os.path.join(copy, "cells"))
    with open(patch) as handle:
        result = subprocess.run(["patch", "-p1", "-d", copy], stdin=handle, capture_output=True, text=True)
    if result.returncode != 0:
        raise OffsetError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    text = []
    for path in sorted(glob.glob(os.path.join(copy, "cells", "*.sp"))):
        with open(path) as handle:
            text.append(handle.read())
    netlist = os.path.join(workdir, "cells_patched.spice")
    with open(netlist, "w") as handle:
        handle.write("\n".join(text))
    return netlist


def percent(volts, vdd):
    return volts / vdd * 100


def summary(result, vdd):
    """Offsets of both swap states and their mean in mV and % duty, with the check decisions."""
    swap0, swap1 = result["swap0"], result["swap1"]
    mean = (swap0 + swap1) / 2
    return {"offset0_mv": swap0 * 1e3, "offset1_mv": swap1 * 1e3, "mean_mv": mean * 1e3,
            "offset0_pct": percent(swap0, vdd), "offset1_pct": percent(swap1, vdd),
            "mean_pct": percent(mean, vdd), "resolution_mv": result["resolution_v"] * 1e3,
            "checks_wrong": sum(not item["correct"] for item in result["checks"]),
            "polarity_ok": result["polarity_ok"]}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-5")
    parser.add_argument("--fault", default=None, help="a patch against cells/ to run in place of the cells")
    parser.add_argument("--no-step", action="store_true", help="leave out the detector's step run")
    args = parser.parse_args(argv)
    tag = "" if args.fault is None else "_" + os.path.splitext(os.path.basename(args.fault))[0]
    base = os.path.join(spice.ROOT, "build", "aid", f"cmp_offset_{args.corner}{tag}")
    failures = []
    try:
        seeds = spice.seed_list(args.seeds, OffsetError)
        vdd = spice.corner_params(args.corner)["vdd"]
        os.makedirs(base, exist_ok=True)
        netlist = None if args.fault is None else patched_netlist(os.path.abspath(args.fault), base)
        kit = os.path.join(base, "kit_cells.spice")
        with open(kit, "w") as handle:
            handle.write(cmpsim.kit_text())
        source = "cells" if args.fault is None else f"cells with {args.fault}"
        print(f"comparator offset at {args.corner}, seeds {args.seeds}, {source}, schematic", flush=True)

        # trip points of each seed in its own folder
        print("seed  offset0_mv offset1_mv  mean_mv offset0_pct offset1_pct mean_pct resolution_mv "
              "checks_wrong polarity cpu_s", flush=True)
        for seed in seeds:
            workdir = os.path.join(base, f"seed{seed}")
            header, own_netlist = spice.setup(workdir, args.corner)
            header = spice.seeded_header(header, seed, workdir)
            result = cmpsim.trip_points(workdir, header, netlist or own_netlist, kit, seed, args.corner, vdd,
                                         design_polarity=False)
            figures = summary(result, vdd)
            print(f"{seed:4d} {figures['offset0_mv']:10.3f} {figures['offset1_mv']:10.3f} "
                  f"{figures['mean_mv']:8.3f} {figures['offset0_pct']:11.3f} {figures['offset1_pct']:11.3f} "
                  f"{figures['mean_pct']:8.3f} {figures['resolution_mv']:13.3f} {figures['checks_wrong']:12d} "
                  f"{'design' if figures['polarity_ok'] else 'WRONG':>8} {result['cpu_s']:5.1f}", flush=True)
            for item in result["checks"]:
                verdict = "correct" if item["correct"] else "WRONG"
                print(f"     swap {item['swap']} at {item['distance_v'] * 1e3:+.3f} mV from the trip point: "
                      f"out {'high' if item['out'] else 'low'}, {verdict}", flush=True)
            kick = result["kickback"]
            print(f"     kickback: det peak {kick['det_peak_v'] * 1e3:.3f} mV, left {kick['det_left_v'] * 1e3:.4f} mV; "
                  f"ref peak {kick['ref_peak_v'] * 1e3:.3f} mV, left {kick['ref_left_v'] * 1e3:.4f} mV; "
                  f"det - ref left {kick['difference_left_v'] * 1e3:.4f} mV; "
                  f"comparator supply {result['power_w'] * 1e6:.3f} uW; "
                  f"slowest decision {result['delay_s'] * 1e12:.0f} ps after clk", flush=True)
            if figures["checks_wrong"]:
                failures.append(f"seed {seed}: {figures['checks_wrong']} wrong decisions 0.5 mV from a trip point")
            if not figures["polarity_ok"]:
                failures.append(f"seed {seed}: a swap state reads the wrong polarity, so chopping cancels nothing")

        # detector step at the first seed
        if not args.no_step:
            workdir = os.path.join(base, "step")
            header, own_netlist = spice.setup(workdir, args.corner)
            header = spice.seeded_header(header, seeds[0], workdir)
            step = cmpsim.detector_step(workdir, header, netlist or own_netlist, kit, args.corner, vdd)
            settle = step["settle_s"]
            shown = "never" if settle is None else f"{settle * 1e9:.2f} ns"
            print(f"1 % duty step at 4 GHz (seed {seeds[0]}): det moves {step['step_v'] * 1e3:.3f} mV and "
                  f"settles within {cmpsim.SETTLE_TOLERANCE * 1e3:.1f} mV after {shown}, with "
                  f"{step['ripple_v'] * 1e3:.3f} mV of ripple peak to peak, {step['cpu_s']:.1f} CPU s", flush=True)
            if settle is None or settle > 2 * cmpsim.PERIOD:
                failures.append("the detector does not settle within one pair of decisions")
    except (OSError, OffsetError, spice.SimError) as error:
        print(f"cmp_offset: {error}", flush=True)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
