#!/usr/bin/env python3
"""Feedback divider bench."""

import argparse
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import divmeas, divsim, ringsim, seeds, spice  # noqa: E402

LOW = 3.3e9
HIGH = 4.7e9
DELAY_FREQUENCY = 4e9
DELAY_DIVIDE = 16
DIVIDES = range(14, 19)
# First steps a cycle by corner and case, 50 where not listed. Every 3.3 GHz case stalled at
# 50 steps a cycle at ff, 0.66 ns into the run (sign-off run, seed 1, and the same decks
# again at 50 steps), and ran at 100.
FIRST_STEPS = {"ff": {"low": 2 * divsim.STEPS_PER_CYCLE}}


def first_steps(corner, label):
    """Steps a cycle of a case's first try at a corner."""
    if corner not in ("tt", "ss", "ff"):
        raise divmeas.DividerError(f"no divider steps for corner {corner}")
    return FIRST_STEPS.get(corner, {}).get(label, divsim.STEPS_PER_CYCLE)


def seed_frequency(workdir):
    """Highest ring frequency at vmid over the seed codes, at this corner."""
    bench = ringsim.Bench(workdir)
    vmid = bench.balance()
    table = {swallow: seeds.codes(swallow) for swallow in seeds.SEEDS}
    frequencies = {}
    step = ringsim.first_step(spice.corner_name())
    for range_code, band in divmeas.fastest_codes(table.values()):
        result = bench.run(f"seed_r{range_code}_b{band:02d}", band, range_code, vmid, ringsim.STOP, step)
        frequencies[(range_code, band)] = result["freq_ghz"] * 1e9
    (range_code, band), frequency = divmeas.highest(frequencies)
    swallow = min(s for s in table if table[s] == (range_code, band))
    return frequency, swallow, range_code, band


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def case_name(case):
    return f"case_{case.frequency / 1e6:.0f}mhz_n{case.divide}"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", "divider", corner)
    print(f"divider bench at {corner}, seed {spice.run_seed()}, in {workdir}", flush=True)

    try:
        header, netlist = spice.setup(workdir)
        vdd = spice.corner_params()["vdd"]

        # highest frequency the seed table gives at this corner
        top, top_swallow, top_range, top_band = seed_frequency(workdir)
        print(f"highest seed frequency {top / 1e9:.4f} GHz (S {top_swallow}, range {top_range}, "
              f"band {top_band})", flush=True)

        # one deck a case, because side by side every case takes the time steps of all
        # the others and five divide words in one deck cost 1.4 times five decks
        cases = [divsim.Case(f"{label}_{n}", frequency, n)
                 for label, frequency in (("low", LOW), ("high", HIGH), ("seed", top)) for n in DIVIDES]
        cases.append(divsim.Case("delay", DELAY_FREQUENCY, DELAY_DIVIDE))
        lines = {}
        total = 0
        delay = None
        for case in cases:
            before = cpu_seconds()
            result = divsim.run(header, netlist, workdir, [case], f"divider_{case.tag}", vdd,
                                first_steps(corner, case.tag.split("_")[0]))[case.tag]
            total += result["miscounts"]
            lines[f"case_seed_n{case.divide}" if case.tag.startswith("seed") else case_name(case)] = result["miscounts"]
            print(f"{case.frequency / 1e9:.3f} GHz N {case.divide}: periods "
                  f"{' '.join(str(count) for count in result['counts'])}, "
                  f"{result['miscounts']} wrong, {cpu_seconds() - before:.0f} CPU s", flush=True)
            if case.tag == "delay":
                delay = result["delay_s"]
        if delay is None:
            raise divmeas.DividerError("the delay case gave no traceable fdiv edge")
    except (spice.SimError, divmeas.DividerError, OSError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    figures = {"miscounts": total, **lines,
               "f_low_ghz": LOW / 1e9, "f_high_ghz": HIGH / 1e9, "f_seed_ghz": top / 1e9,
               "seed_s": top_swallow, "seed_range": top_range, "seed_band": top_band,
               "divider_delay_ps": delay * 1e12, "seed": spice.run_seed(),
               "cpu_s": cpu_seconds()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
