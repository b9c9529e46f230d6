#!/usr/bin/env python3
"""Plots of the datasheet from the typical ring and loop runs."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import noise, spice, stepmeas, svmodel, waves  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
BAND = re.compile(r"band(\d\d)_(low|high)")


def tuning_curves(folder, output):
    """Band frequencies at both ends of the control window, from the ring bench's logs."""
    table = {}
    for path in glob.glob(os.path.join(folder, "band*_*.log")):
        match = BAND.search(os.path.basename(path))
        if not match:
            continue
        with open(path) as handle:
            values = spice.measures(handle.read())
        if "freq_ghz" not in values:
            raise SystemExit(f"{path} has no frequency")
        table.setdefault(int(match.group(1)), {})[match.group(2)] = values["freq_ghz"]
    if len(table) != 32 or any(len(ends) != 2 for ends in table.values()):
        raise SystemExit(f"{folder} does not hold both ends of all 32 bands")
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for band, ends in sorted(table.items()):
        axis.plot([0.30, 0.50], [ends["low"], ends["high"]], color="tab:blue", linewidth=0.8)
    axis.axhspan(3.5, 4.5, color="tab:green", alpha=0.1)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Bands of the chosen range, ring bench, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def lock_transient(folder, output):
    """Phase error and control voltage of the typical settling run."""
    run = waves.read_wrdata(os.path.join(folder, "settle.txt"),
                            ["ref", "fdiv", "vctrl", "cpout", "c2", "phase", "up", "dn"])
    errors = np.loadtxt(os.path.join(folder, "settle_error.txt"), ndmin=2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".", markersize=2, label="transistor detector and pump")

    # overlay the real-number model's response to the same step
    step_log = os.path.join(folder, "step.log")
    if os.path.exists(step_log):
        with open(step_log) as handle:
            text = handle.read()
        edges, model = stepmeas.phase_errors(svmodel.times(text, "ref"), svmodel.times(text, "fdiv"), 1 / 250e6)
        keep = (edges >= errors[0, 0] - 1e-9) & (edges <= errors[-1, 0] + 1e-9)
        top.plot(edges[keep] * 1e9, model[keep] * 1e12, "-", linewidth=0.8, label="real-number model")
        top.legend(fontsize=7)
    top.set_ylabel("phase error (ps)")
    top.set_title("Settling run from the preset, loop bench, tt, schematic", fontsize=9)
    step = max(1, run["time"].size // 5000)
    bottom.plot(run["time"][::step] * 1e9, run["vctrl"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def phase_noise(folder, output):
    """Phase noise by source from the noise budget of a model or noise bench run."""
    curves = os.path.join(folder, noise.CURVES)
    if not os.path.exists(curves):
        raise SystemExit(f"{curves} does not exist")
    corner = os.path.basename(os.path.normpath(folder))
    noise.plot_curves(curves, output, f"Phase noise by source, noise budget at {corner}, schematic (estimate)")
    print(f"wrote {output}")


def main(argv):
    build = os.path.join(spice.ROOT, "build")
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", default=os.path.join(build, "ring_tt"), help="ring bench run folder")
    parser.add_argument("--loop", default=os.path.join(build, "loop", "loop_tt"), help="loop bench run folder")
    parser.add_argument("--noise", default=os.path.join(build, "signoff", "pll", "spec", "model", "ss"),
                        help="model or noise bench run folder (named by its corner) of the corner with the most jitter")
    parser.add_argument("--only", choices=("tuning", "lock", "noise"), help="redraw one plot")
    args = parser.parse_args(argv)
    if args.only in (None, "tuning"):
        tuning_curves(args.ring, os.path.join(HERE, "tuning_tt.png"))
    if args.only in (None, "lock"):
        lock_transient(args.loop, os.path.join(HERE, "lock_tt.png"))
    if args.only in (None, "noise"):
        phase_noise(args.noise, os.path.join(HERE, "phase_noise.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
