#!/usr/bin/env python3
"""Fast counter bench."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import countmeas, drive, spice, waves  # noqa: E402

REFERENCE = 4e-9
# The divider bench's highest seed frequency at seed 1 is 4.49 and 3.57 GHz at tt and ss,
# below 4.7 GHz, and 5.43 GHz at ff, so ff runs just above it.
TOP = {"tt": 4.7e9, "ss": 4.7e9, "ff": 5.5e9}
WINDOWS = (32, 64)
EDGE = 20e-12
# The logic's flip-flops change fc_en and fc_clr this long after a reference edge. Kit
# flip-flops clocked by a reference source stalled BSIM-CMG in this deck (timestep too small
# at 43 ns, tt), so kit inverters give the same edges at the same times.
LOGIC_DELAY = 300e-12
LOGIC_EDGE = 60e-12
DRIVER_OUTPUT = 1e-15
RAMP = 0.1e-9
# first reference edge, after the supply ramp and the counter's power-up
START = 1e-9
# Logic timing in reference cycles: clr is held for one cycle, counting starts a cycle
# later, and the count is read two cycles after the window, as the logic does once its
# two-flop synchroniser has seen busy low, and again one cycle later.
CLEAR = 1
GAP = 1
READ = 2
STEPS_PER_CYCLE = 50
BITS = countmeas.BITS
# the logic's input gate on each of the counter's outputs
LOGIC_INPUT = "INVxp67_ASAP7_75t_L"
# The output buffer's input on the tap, as in the divider runs.
BUFFER_INPUT = 0.8e-15
JOBS = int(os.environ.get("FCOUNT_JOBS", "2"))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def schedule(windows):
    """Reference cycles of each clear, window start and read, in order."""
    cycle = 1
    plan = []
    for length in windows:
        clear = cycle
        start = clear + CLEAR + GAP
        stop = start + length
        plan.append({"clear": clear, "start": start, "stop": stop, "read": stop + READ,
                     "length": length})
        cycle = stop + READ + 1
    return plan, cycle


def logic_wave(spans, vdd):
    """PWL of a logic output that is high over each (from, to) span of reference cycles,
    each edge LOGIC_DELAY after its reference edge."""
    points = [(0.0, 0.0)]
    for first, last in spans:
        for edge, level in ((first, vdd), (last, 0.0)):
            at = START + edge * REFERENCE + LOGIC_DELAY
            points += [(at, points[-1][1]), (at + LOGIC_EDGE, level)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def deck(header, netlist, kit, frequency, plan, end, vdd, data, steps):
    period = 1 / frequency
    step = period / steps
    stop = START + end * REFERENCE
    lines = ["* Fast counter run", f".include {header}", f".include {netlist}", f".include {kit}",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd})",
             f"Vcnt vddc 0 pwl(0 0 {RAMP:.4g} {vdd})"]

    # fc_en and fc_clr on the reference's timing, from kit inverters
    lines += drive.wave("en", logic_wave([(item["start"], item["stop"]) for item in plan], vdd))
    lines += drive.wave("clr", logic_wave([(item["clear"], item["clear"] + CLEAR) for item in plan], vdd))

    # Load each source resistor's node with a driver's output capacitance, because the
    # gate alone gives it a femtosecond time constant, on which the run stopped with
    # timestep too small at an edge of en (tt, 4.7 GHz, 4.3 ps step).
    lines += [f"cdrv_{net} {net}_a 0 {DRIVER_OUTPUT:.3g}" for net in ("en", "clr", "tap")]

    # ring tap stand-in with the prescaler and the output buffer's input on it
    shape = f"pulse(0 {vdd} 0 {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.5g} {period:.5g})"
    lines += drive.wave("tap", shape)
    lines += drive.level("lo", False)
    lines += ["xpresc vdd 0 tap lo pout presc", "xpout 0 vdd pout poutb INVx2_ASAP7_75t_L",
              f"cbuf tap 0 {BUFFER_INPUT:.3g}"]

    # counter, its outputs each on a logic input
    outputs = ["busy"] + [f"q{index}" for index in range(BITS)] + ["slow"]
    lines.append(f"xcount vddc 0 tap en clr {' '.join(outputs)} fcount")
    lines += [f"xin_{net} 0 vdd {net} {net}_in {LOGIC_INPUT}" for net in outputs]
    lines += [f"cw{net} {net} 0 {{cwire}}" for net in ("tap", "pout", "en", "clr", *outputs)]

    vectors = ["tap", "en", "busy", "slow"] + [f"q{index}" for index in range(BITS)]
    saved = " ".join(f"v({vector})" for vector in vectors) + " i(vcnt)"
    # start from uic, because the dynamic TSPC nodes defeat the operating point, and shunt
    # every node with 1 Gohm, because the kit cells' gate nodes otherwise stall BSIM-CMG
    lines += [".options method=trap reltol=2e-3 rshunt=1e9",
              f".save {saved}",
              ".control", "set num_threads=1",
              f"tran {step:.4g} {stop:.5g} 0 {step:.4g} uic",
              "set wr_singlescale",
              f"wrdata {data} {saved}",
              "echo SIMULATION DONE", ".endc", ".end", ""]
    return "\n".join(lines), vectors + ["i(vcnt)"]


def measure(path, names, frequency, plan, vdd):
    columns = waves.read_wrdata(path, names)
    time = columns["time"]
    taps = countmeas.edges(time, columns["tap"], vdd, True, "tap")

    # windows after the first clear, because busy can pulse while the supply ramps
    first_clear = START + plan[0]["clear"] * REFERENCE
    found = [pair for pair in countmeas.windows(time, columns["busy"], vdd) if pair[0] > first_clear]
    if len(found) != len(plan):
        raise countmeas.CountError(f"{len(found)} busy windows for {len(plan)} planned")

    results = []
    for item, (rise, fall) in zip(plan, found):
        read = START + item["read"] * REFERENCE
        if not rise < fall < read:
            raise countmeas.CountError(f"busy fell at {fall:.4g} s, after the read at {read:.4g} s")
        counts = []
        for at in (read, read + REFERENCE / 2):
            levels = [countmeas.sample(time, columns[f"q{index}"], at) for index in range(BITS)]
            counts.append(countmeas.read_count(levels, vdd))
        cycles = countmeas.tap_cycles(taps, rise, fall)
        inside = taps[(taps > rise) & (taps <= fall)]
        measured = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 2 else frequency
        window = item["length"] * REFERENCE
        wrong = countmeas.judge(counts[0], cycles, measured, window) or counts[1] != counts[0]
        results.append({"length": item["length"], "count": counts[0], "again": counts[1],
                        "cycles": cycles, "expected": measured * window, "wrong": wrong,
                        "power_mw": power(time, columns["i(vcnt)"], rise, fall, vdd)})

    # slow against the tap from the first clear on
    slow = countmeas.edges(time, columns["slow"], vdd, True, "slow")
    slow_counts, slow_wrong = countmeas.slow_periods(taps, slow[slow > first_clear])
    return results, slow_counts, slow_wrong, power(time, columns["i(vcnt)"], first_clear, found[0][0], vdd)


def power(time, current, start, stop, vdd):
    """Mean power in mW drawn from a supply source between two times."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise countmeas.CountError(f"no samples between {start:.4g} and {stop:.4g} s")
    span = time[inside][-1] - time[inside][0]
    return -float(np.trapezoid(current[inside], time[inside])) / span * vdd * 1e3


def run_case(header, netlist, kit, workdir, tag, frequency, vdd, windows=WINDOWS):
    plan, end = schedule(windows)
    data = f"{tag}.txt"

    # repeat at a finer step when BSIM-CMG stalls
    def deck_for(steps):
        return deck(header, netlist, kit, frequency, plan, end, vdd, data, steps)

    _, (_, names) = spice.run_finer(deck_for, (STEPS_PER_CYCLE, 2 * STEPS_PER_CYCLE), workdir, tag,
                                    lambda steps: f"{steps} steps a cycle")
    return measure(os.path.join(workdir, data), names, frequency, plan, vdd)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--frequencies", default=None, help="GHz, comma-separated, in place of the corner's cases")
    parser.add_argument("--windows", default=None, help="reference cycles, comma-separated, in place of 32,64")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", "fcount", corner)
    print(f"fcount bench at {corner}, seed {spice.run_seed()}, in {workdir}", flush=True)

    if args.frequencies:
        frequencies = [float(value) * 1e9 for value in args.frequencies.split(",")]
    else:
        frequencies = [TOP[corner]]
    lengths = tuple(int(value) for value in args.windows.split(",")) if args.windows else WINDOWS

    try:
        header, netlist = spice.setup(workdir)
        with open(netlist) as handle:
            if ".subckt fcount " not in handle.read().lower():
                raise spice.SimError("cell fcount is not in the netlist")
        vdd = spice.corner_params()["vdd"]
        kit = os.path.join(workdir, "fcount_kit.spice")
        with open(kit, "w") as handle:
            handle.write(drive.kit_text((LOGIC_INPUT,)))

        # one deck a frequency, side by side
        tags = [f"fcount_{frequency / 1e6:.0f}mhz" for frequency in frequencies]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_case, header, netlist, kit, workdir, tag, frequency, vdd, lengths)
                       for tag, frequency in zip(tags, frequencies)]
            outcomes = [future.result() for future in futures]
    except (spice.SimError, countmeas.CountError, waves.WaveError, OSError, KeyError) as error:
        print(f"fcount bench failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    miscounts = 0
    errors = {}
    for frequency, (results, slow_counts, slow_wrong, idle_mw) in zip(frequencies, outcomes):
        label = f"{frequency / 1e6:.0f}mhz"
        for result in results:
            miscounts += result["wrong"]
            name = f"w{result['length']}_{label}"
            errors[name] = result["count"] - result["expected"]
            print(f"{frequency / 1e9:.3f} GHz, window of {result['length']} cycles: count {result['count']} "
                  f"(again {result['again']}), tap cycles in the retimed window {result['cycles']}, "
                  f"expected {result['expected']:.2f}, {'WRONG' if result['wrong'] else 'right'}, "
                  f"counter {result['power_mw']:.4f} mW while counting", flush=True)
            figures[f"count_{name}"] = result["count"]
            figures[f"expected_{name}"] = result["expected"]
            figures[f"power_{name}_mw"] = result["power_mw"]
        miscounts += slow_wrong
        ratio = sum(slow_counts) / len(slow_counts)
        print(f"{frequency / 1e9:.3f} GHz: slow over {len(slow_counts)} periods holds {ratio:.4f} tap periods "
              f"each, {slow_wrong} periods not 16, counter {idle_mw:.4f} mW idle", flush=True)
        figures[f"slow_ratio_{label}"] = ratio
        figures[f"slow_wrong_{label}"] = slow_wrong
        figures[f"power_idle_{label}_mw"] = idle_mw
    worst_name, worst_error = countmeas.worst(errors)
    power = max(value for name, value in figures.items() if name.startswith("power_w"))

    figures = {"miscounts": miscounts, "worst_error": worst_error, "power_mw": power, **figures,
               "seed": spice.run_seed(), "cpu_s": cpu_seconds()}
    print(f"largest count error {worst_error:+.2f} in {worst_name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
