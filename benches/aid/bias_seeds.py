#!/usr/bin/env python3
"""Bias start-up over seeds."""

import argparse
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from pll import spice  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches", "bias.sp")
SEQUENCER = os.path.join(spice.ROOT, "rtl", "pll_seq.sv")
REFERENCE_NS = 4.0
LINES = ("vbnf", "vmidf")
SHOWN = ("iunit_ua", "start_ns", "vbnf_boost_mv", "vmidf_boost_mv", "vbnf_peak_mv", "vmidf_peak_mv")
NEEDED = SHOWN + tuple(f"{line}_settle_ns" for line in LINES)

SOURCE = r"^{name}\s+\S+\s+\S+\s+PWL\(([^)]*)\)\s*$"
BOOST_OFF = re.compile(r"^let\s+boost_off\s*=\s*(\S+)\s*$", re.MULTILINE)
TIME = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([pnu]?)$")
SCALE_NS = {"": 1e9, "u": 1e3, "n": 1.0, "p": 1e-3}


class SeedError(ValueError):
    pass


def nanoseconds(text):
    """A SPICE time (276n, 2.76e-7) in ns."""
    match = TIME.match(text.strip().lower())
    if not match:
        raise SeedError(f"cannot read {text!r} as a time")
    return float(match.group(1)) * SCALE_NS[match.group(2)]


def phase_cycles(text):
    """Reference cycles of boost and of the whole drive phase, from the sequencer's last counts."""
    cycles = []
    for name in ("BOOST_LAST", "DRIVE_LAST"):
        found = re.findall(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if len(found) != 1:
            raise SeedError(f"the sequencer has {len(found)} values of {name}, not one")
        cycles.append(int(found[0]) + 1)
    return tuple(cycles)


def pwl_points(text, name):
    found = re.findall(SOURCE.format(name=name), text, re.MULTILINE)
    if len(found) != 1:
        raise SeedError(f"the deck has {len(found)} PWL sources {name}, not one")
    tokens = found[0].split()
    if len(tokens) % 2:
        raise SeedError(f"{name} has an odd number of PWL values")
    return [(nanoseconds(tokens[index]), tokens[index + 1]) for index in range(0, len(tokens), 2)]


def deck_timing(text, boost_cycles, drive_cycles):
    """Boost fall and drive-phase end in ns of the start-up deck.

    The cycles count from the end of the supply ramp, where the deck's preset and boost
    reach vdd. The deck's boost fall and its settling origin must both sit boost_cycles
    reference periods after it.
    """
    ramp = [time for time, value in pwl_points(text, "Vsup") if value == "{vdd}"]
    boost = [time for time, value in pwl_points(text, "Vbst") if value == "{vdd}"]
    origin = BOOST_OFF.findall(text)
    if not ramp or not boost or len(origin) != 1:
        raise SeedError("the deck's supply ramp, boost fall or settling origin is missing")
    fall = boost[-1]
    expected = ramp[0] + boost_cycles * REFERENCE_NS
    if abs(fall - expected) > 0.01 or abs(nanoseconds(origin[0]) - fall) > 0.01:
        raise SeedError(f"boost falls at {fall:g} ns and settling counts from {origin[0]}, "
                        f"not {expected:g} ns after {boost_cycles} cycles")
    return fall, ramp[0] + drive_cycles * REFERENCE_NS


def read_measures(log):
    """The figures of one seed's log; every one must be there and finite."""
    try:
        values = spice.measures(log)
    except ValueError as error:
        raise SeedError(f"the log has a garbled figure: {error}") from error
    missing = [name for name in NEEDED if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SeedError(f"the log has no {', '.join(missing)}")
    return {name: values[name] for name in NEEDED}


def worst_settle(results):
    """Longest settling of either line over the seeds: (ns, seed, line)."""
    if not results:
        raise SeedError("no seed ran")
    return max((figures[f"{line}_settle_ns"], seed, line)
               for seed, figures in results.items() for line in LINES)


def judge(results, fall, end):
    """The worst settling, the time left after boost falls, and whether it settles in time."""
    if end <= fall:
        raise SeedError(f"the drive phase ends at {end:g} ns, not after boost falls at {fall:g} ns")
    worst = worst_settle(results)
    return worst, end - fall, worst[0] < end - fall


def late_seeds(results, left):
    """Seeds whose slower line settles after the drive phase ends, in order."""
    return sorted(seed for seed, figures in results.items()
                  if max(figures[f"{line}_settle_ns"] for line in LINES) >= left)


def run_seed(corner, seed, body):
    workdir = os.path.join(spice.ROOT, "build", "aid", f"bias_seeds_{corner}", f"seed{seed}")
    header, netlist = spice.setup(workdir, corner)
    header = spice.seeded_header(header, seed, workdir)
    title, _, rest = body.partition("\n")
    deck = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    return read_measures(spice.run(deck, workdir, "bias"))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-5")
    args = parser.parse_args(argv)
    try:
        seeds = spice.seed_list(args.seeds, SeedError)
        with open(SEQUENCER) as handle:
            boost_cycles, drive_cycles = phase_cycles(handle.read())
        with open(DECK) as handle:
            body = handle.read()
        fall, end = deck_timing(body, boost_cycles, drive_cycles)
        print(f"bias start-up at {args.corner}, seeds {args.seeds}: boost falls at {fall:g} ns, "
              f"the drive phase ends at {end:g} ns", flush=True)

        # run each seed in its own folder
        results = {}
        print("seed " + " ".join(f"{name:>16}" for name in NEEDED), flush=True)
        for seed in seeds:
            results[seed] = run_seed(args.corner, seed, body)
            print(f"{seed:4d} " + " ".join(f"{results[seed][name]:16.3f}" for name in NEEDED), flush=True)
    except (OSError, SeedError, spice.SimError) as error:
        print(f"bias_seeds: {error}", flush=True)
        return 1

    # judge the slowest line against the time left
    (settle, seed, line), left, met = judge(results, fall, end)
    print(f"worst_settle_ns = {settle:.3f}")
    print(f"settle_left_ns = {left:.3f}")
    print(f"settle_margin_ns = {left - settle:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    verdict = "within" if met else "NOT within"
    print(f"{line} of seed {seed} settles {settle:.1f} ns after boost falls, {verdict} the "
          f"{left:g} ns left in the drive phase", flush=True)
    late = late_seeds(results, left)
    if late:
        print(f"late seeds: {' '.join(map(str, late))} of {len(results)}", flush=True)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
