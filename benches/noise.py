#!/usr/bin/env python3
"""Noise budget at one corner."""

import argparse
import json
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import blocks, noise, spice  # noqa: E402


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--blocks", default=None, help="block results (JSON) of an earlier run at the corner")
    parser.add_argument("--plot", default=None, help="PNG to draw the phase noise of the worst divide into")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", "noise", corner + spice.load_tag())
    os.makedirs(workdir, exist_ok=True)
    print(f"noise bench at {corner}, seed {spice.run_seed()}, in {workdir}", flush=True)
    params = spice.corner_params(corner)

    # measure the blocks, or read them
    if args.blocks:
        with open(args.blocks) as handle:
            result = json.load(handle)
        result = result.get("blocks", result)
        print(f"block results read from {args.blocks}", flush=True)
    else:
        result = blocks.measure(workdir, corner, divides=blocks.DIVIDES)
        with open(os.path.join(workdir, "blocks.json"), "w") as handle:
            json.dump(result, handle, indent=1)
        print(f"block_cpu_s = {result['cpu_s']:.1f}", flush=True)

    # run the budget
    start = cpu_seconds()
    budget = noise.budget(workdir, result, params)
    noise.print_budget(budget, cpu_seconds() - start)
    if args.plot:
        noise.plot_curves(budget["curves"], args.plot, f"Phase noise by source at {corner}, "
                          f"N = {budget['worst_divide']} (estimate)")
        print(f"plot drawn in {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
