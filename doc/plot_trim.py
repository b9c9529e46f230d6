#!/usr/bin/env python3
"""Trim curve of the output buffer from the corrector bench's logs."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("ss", "tt", "ff")
CODE_LINE = re.compile(r"^seed (\d+) code ([-+]\d+): duty ([-+]?\d+(?:\.\d+)?) %$")


def sweep(path, seed):
    """Duty in % at each signed code of one seed's sweep, from a bench log."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing")
    curve = {}
    with open(path) as handle:
        for line in handle:
            match = CODE_LINE.match(line.strip())
            if match and int(match.group(1)) == seed:
                curve[int(match.group(2))] = float(match.group(3))
    if len(curve) < 3 or 0 not in curve:
        raise SystemExit(f"{path} holds no sweep of seed {seed}")
    return curve


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the sign-off run's dcc bench, holding CORNER/command.log")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--output", default=os.path.join(HERE, "trim.png"))
    args = parser.parse_args()

    # one curve a corner
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for corner, color in zip(CORNERS, ("tab:red", "tab:green", "tab:blue")):
        curve = sweep(os.path.join(args.runs, corner, "command.log"), args.seed)
        codes = sorted(curve)
        axis.plot(codes, [curve[code] for code in codes], marker=".", color=color, linewidth=0.8, label=corner)
        print(f"{corner}: {len(codes)} codes, duty {curve[codes[0]]:.2f} to {curve[codes[-1]]:.2f} %")
    axis.set_xlabel("trim code (sign 1 positive)")
    axis.set_ylabel("duty at the serializer pin (%)")
    axis.set_title(f"Trim at 4.0 GHz, 50 % input, seed {args.seed}")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
