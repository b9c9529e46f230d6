#!/usr/bin/env python3
"""Loop bench: block runs, the settling run and the transistor cycles."""

import argparse
import concurrent.futures
import json
import os
import re
import resource
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import behave, blocks, divmeas, drive, gaincal, loopmeas, loopmodel  # noqa: E402
from pll import noise, ringmeas, ringsim, spice, stepmeas, svmodel, waves  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
DIVIDE = 16
STEP = 50e-12
EDGE = 30e-12
SHIFT = 10e-12
CYCLES = 10
SPAN_ZEROS = 2
# BSIM-CMG stalls ("timestep too small") when one step crosses a detector edge or reset.
# Edges are fastest at ff, so that corner starts at a finer maximum step: the settling
# deck at ff stalled at the reference pad within 33 ns at 3 and 4 ps.
TIME_STEPS = {"tt": (4e-12, 3e-12), "ss": (4e-12, 3e-12), "ff": (2.5e-12, 2e-12)}
# The three cycles runs at ff stalled at 2.5 ps, 85 ps into each run at node ref_in, and ran
# at 2 ps (sign-off run, seed 1), so they start there.
CYCLE_TIME_STEPS = {**TIME_STEPS, "ff": (2e-12, 1e-12)}
RELEASE_LEAD = 0.5e-9
SETTLE_MARGIN = 1.1
SETTLE_EXTRA_CYCLES = 30
# The settling run ends once the divider's phase has held within LOCK_CHECK_TOLERANCE over
# the lock rule's span and LOCK_CHECK_CYCLES more, checked every LOCK_CHECK_INTERVAL, and
# at the latest at SETTLE_CAP times the length that the loop model gives.
LOCK_CHECK_CYCLES = 24
LOCK_CHECK_TOLERANCE = 0.95e-12
LOCK_CHECK_INTERVAL = 4 * PERIOD
SETTLE_CAP = 1.5
PRE_ROLL = 6.4e-9
DIVIDER_SETTLED = 2e-9
CHARGE_DELAY = 0.8e-9
VCTRL_TRIES = 2
VCTRL_TOLERANCE = 1e-4
WHOLE_PRESET_END = 20e-9
CORE = os.path.join(spice.ROOT, "top", "pll_core.sp")
CORE_INSTANCE = "xcore"
LOW_PASS_CELL = "bfilt"
STEP_ALIGN = 0.2e-12

# The cycles runs resolve a ripple of a few microvolts, so their tolerances are tightened.
TIGHT = "reltol=1e-4 vntol=1e-8 abstol=1e-13"


class LoopError(RuntimeError):
    pass


ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def analysis_seconds(workdir, name):
    """Analysis time that a run's rusage line printed."""
    with open(os.path.join(workdir, name + ".log")) as handle:
        found = ANALYSIS_TIME.findall(handle.read())
    if not found:
        raise LoopError(f"{name}: no analysis time in its log")
    return float(found[-1])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def time_steps(table=TIME_STEPS):
    corner = spice.corner_name()
    if corner not in table:
        raise LoopError(f"no time steps for corner {corner}")
    return table[corner]


def run_deck(workdir, name, deck_for, table=TIME_STEPS):
    """Run a deck at the first time step, once more at a finer one if the models stall."""
    step, _ = spice.run_finer(lambda step: (deck_for(step),), time_steps(table), workdir, name,
                              lambda step: f"a {step * 1e12:.1f} ps step")
    return step


def level_codes(range_code, band, gain, divide, trim=0):
    codes = dict(zip(("r0", "r1"), drive.bits(range_code, 2)))
    codes.update(zip(("g0", "g1", "g2", "g3"), drive.bits(gain, 4)))
    codes.update(zip(("b0", "b1", "b2", "b3", "b4"), drive.bits(band, 5)))
    codes.update(zip(("s0", "s1", "s2"), drive.bits(divide - 2 * gaincal.P, 3)))
    codes.update(zip([f"t{index}" for index in range(9)], drive.bits(trim, 9)))
    return codes


def reference_pulse(first_edge, vdd):
    """The reference source, its first rising edge crossing vdd/2 at first_edge."""
    delay = first_edge - EDGE / 2
    if delay < 0:
        raise LoopError(f"the reference would start at {delay:g} s")
    return f"pulse(0 {vdd} {delay:.6e} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"


# block runs

def block_runs(workdir, divides, **parts):
    """Block measurements at the corner, as the model bench makes them, one ngspice run at a time."""
    return blocks.measure(workdir, divides=divides, parallel=1, **parts)


def print_model(result):
    figures = loopmodel.figures(result)
    for name in ("icp_kvco_norm", "bw_mhz", "bw_low_mhz", "bw_high_mhz", "peaking_db", "phase_margin_deg"):
        print(f"{name} = {figures[name]:.4f}")
    return figures


# settling run

def settle_length(fit, icp, values, span, offset, error):
    """Run length after release: the loop model's lock time with margin, and never under span."""
    lock = behave.model_lock_time(icp, fit, DIVIDE, values, offset, error, span, PERIOD)
    if lock is None:
        lock = 6 * span
    return max(SETTLE_MARGIN * lock, span) + SETTLE_EXTRA_CYCLES * PERIOD


def settle_run(workdir, header, netlist, params, result, entry, kit):
    vdd = params["vdd"]
    values = result["filter"]
    span = SPAN_ZEROS * values["R2"] * values["C2"]
    fit = behave.fit_frequency(entry["points"])
    vmid = result["vmid_v"]
    capacitance = behave.input_capacitance(header, netlist, workdir, entry["range_code"], entry["band"],
                                           entry["vctrl_lock_v"], vdd)
    delay = entry["divider_delay_s"]
    with open(netlist) as handle:
        draws = behave.draw_count(handle.read(), behave.AHEAD_OF_DETECTOR)
    print(f"settling run: fit {fit['a0'] / 1e9:.4f} GHz at {fit['centre']:.4f} V, "
          f"{fit['a1'] / 1e9:.3f} GHz/V, residual {fit['residual'] / 1e6:.2f} MHz; ring input "
          f"{capacitance * 1e15:.2f} fF; divider delay {delay * 1e12:.1f} ps; {draws} draws ahead of the detector",
          flush=True)

    # place the reference ahead of the first compared divider edge
    compared = behave.divider_edges(delay, 2.5e-9, 2.5e-9 + PERIOD)[0]
    release = compared - RELEASE_LEAD
    codes = level_codes(entry["range_code"], entry["band"], entry["gain_code"], DIVIDE)

    def deck(step, stop=None, data="settle.txt", check=None):
        return behave.settle_deck(header, netlist, kit, draws, fit, DIVIDE, capacitance, delay, codes,
                                  reference_pulse(compared - STEP, vdd), release, stop, step, vmid, data,
                                  check=check)

    # size the run from the voltage that the preset holds, which sets the frequency at release
    run_deck(workdir, "settle_preset", lambda step: deck(step, 20e-12, "settle_preset.txt"))
    preset = waves.read_wrdata(os.path.join(workdir, "settle_preset.txt"),
                               ["ref", "fdiv", "vctrl", "cpout", "c2", "phase", "up", "dn"])
    held = float(preset["vctrl"][0])
    offset = float(behave.frequency(fit, held)) - DIVIDE * FREF
    cap = compared + SETTLE_CAP * settle_length(fit, entry["icp_a"], values, span, offset, STEP)
    window = span + LOCK_CHECK_CYCLES * PERIOD
    check = behave.lock_stop(release + window, cap, window, LOCK_CHECK_TOLERANCE / PERIOD, LOCK_CHECK_INTERVAL)
    print(f"settling run until the phase holds within {LOCK_CHECK_TOLERANCE * 1e12:.2f} ps over "
          f"{window * 1e9:.1f} ns, at most to {cap * 1e9:.0f} ns; preset at {held:.4f} V against vmid "
          f"{vmid:.4f} V, {offset / 1e6:.1f} MHz off, lock judged over {span * 1e9:.1f} ns", flush=True)

    step = run_deck(workdir, "settle", lambda step: deck(step, cap, check=check))
    run = waves.read_wrdata(os.path.join(workdir, "settle.txt"),
                            ["ref", "fdiv", "vctrl", "cpout", "c2", "phase", "up", "dn"])
    stop = float(run["time"][-1])
    edges, errors = loopmeas.phase_errors(run["time"], run["ref"], run["fdiv"], vdd / 2, PERIOD)
    keep = edges > release
    edges, errors = edges[keep], errors[keep]
    np.savetxt(os.path.join(workdir, "settle_error.txt"), np.column_stack([edges, errors]))
    figures = loopmeas.lock_figures(edges, errors, span, PERIOD)

    # delay of the reference pad, from the source's known edges
    first = compared - STEP
    pad = float(np.mean([edge - (first + round((edge - first) / PERIOD) * PERIOD) for edge in edges]))
    print(f"phase error every 10th cycle (ps): {np.round(errors[::10] * 1e12, 2).tolist()}", flush=True)
    with open(os.path.join(workdir, "settle.log")) as handle:
        offsets = behave.shown_offsets(handle.read())
    settled = {"locked_cycles": figures["locked_cycles"], "start_error": float(errors[0]), "stop": stop,
               "cap": cap, "cpu": analysis_seconds(workdir, "settle"), "preset": held, "compared": compared,
               "release": release,
               "step": step, "span": span, "fit": fit, "capacitance": capacitance, "offsets": offsets,
               "pad": pad}
    if figures["locked_cycles"]:
        window = run["time"] >= figures["lock_time"]
        settled["spe"] = figures["spe"]
        settled["vctrl"] = float(np.mean(run["vctrl"][window]))
        if not fit["low"] <= settled["vctrl"] <= fit["high"]:
            raise LoopError(f"the loop locked at {settled['vctrl']:.4f} V, outside the fitted "
                            f"{fit['low']:.4f} to {fit['high']:.4f} V")
    return settled


# real-number model

def preset_level(workdir, header, netlist, params, result, entry, drive=False):
    """The level that the core's preset holds, from the settling deck's first 20 ps.

    The level is the deck's operating point, which no capacitance moves, so the ring's
    input is given the filter's own C3 in place of its AC measurement. With drive the
    preset buffer drives the filter, as in the first part of every preset, and otherwise
    the filter is tied to vmid.
    """
    vdd = params["vdd"]
    fit = behave.fit_frequency(entry["points"])
    delay = entry["divider_delay_s"]
    with open(netlist) as handle:
        draws = behave.draw_count(handle.read(), behave.AHEAD_OF_DETECTOR)
    compared = behave.divider_edges(delay, 2.5e-9, 2.5e-9 + PERIOD)[0]
    codes = level_codes(entry["range_code"], entry["band"], entry["gain_code"], DIVIDE)
    kit = behave.write_kit(workdir)
    name = "settle_drive" if drive else "settle_preset"

    # The settling deck ties drive low, so the drive run moves that one tie to the high level.
    def deck(step):
        text = behave.settle_deck(
            header, netlist, kit, draws, fit, DIVIDE, result["filter"]["C3"], delay, codes,
            reference_pulse(compared - STEP, vdd), compared - RELEASE_LEAD, 20e-12, step, result["vmid_v"],
            f"{name}.txt")
        if drive:
            tied = " release release_b release tie_low "
            if text.count(tied) != 1:
                raise LoopError("the settling deck's drive input is not where the drive run expects it")
            text = text.replace(tied, " release release_b release tie_high ")
        return text

    run_deck(workdir, name, deck)
    preset = waves.read_wrdata(os.path.join(workdir, f"{name}.txt"),
                               ["ref", "fdiv", "vctrl", "cpout", "c2", "phase", "up", "dn"])
    return float(preset["vctrl"][0])


def model_lock(workdir, header, netlist, params, result, entry):
    """Lock from reset for N = 14 to 18 with the logic and the model at the corner."""
    missed = []
    start = cpu_seconds()
    held = preset_level(workdir, header, netlist, params, result, entry)
    driven = preset_level(workdir, header, netlist, params, result, entry, drive=True)
    print(f"model: preset at {held:.4f} V tied and {driven:.4f} V driven against vmid {result['vmid_v']:.4f} V, "
          f"{cpu_seconds() - start:.1f} CPU s", flush=True)
    law = svmodel.fit_ring(svmodel.ring_runs(result), result["vmid_v"])
    extrapolated = ", ".join(map(str, law["extrapolated"])) or "none"
    print(f"model: ring law worst residual {law['residual'] / 1e6:.2f} MHz over {law['runs']} runs, "
          f"t0 {law['delay'] * 1e12:.0f} ps, ranges extrapolated: {extrapolated}", flush=True)
    source = f"the model bench at {result['corner']}, seed {result['seed']}"
    path = svmodel.write_params(os.path.join(workdir, "model_params.sv"), result, law, held, source,
                                drive_v=driven)

    # one run from reset for each N
    start = cpu_seconds()
    runs = svmodel.lock_runs(workdir, path)
    times = {}
    assertions = 0
    for divide, run in runs.items():
        assertions += run["assertion_failures"]
        if run["locked"]:
            times[divide] = run["lock_ns"]
            print(f"lock_ns_{divide} = {run['lock_ns']:.1f}")
        else:
            missed.append(f"the model did not lock at N = {divide}")
    if assertions:
        missed.append(f"{assertions} assertions of the model failed")
    print(f"assertion_failures = {assertions}")
    print(f"model_cpu_s = {cpu_seconds() - start:.1f}", flush=True)

    # The lock time stands only for a model that locked at every N with no assertion failed,
    # so otherwise the row is left without a value and the reason is printed.
    if missed:
        for reason in missed:
            print(f"lock_ns is not given: {reason}", flush=True)
    else:
        print(f"lock_ns = {max(times.values()):.1f}")


def step_compare(workdir, result, entry, settled, transfer):
    """The model's response from the settling run's start against the settling run's.

    transfer holds the charge per unit of phase error (A) and the zero-charge phase error
    (s) of the transistor detector and pump from the cycles runs. The model's pump takes
    that charge in place of the DC current, which the filter receives about 1.1 to 1.2 times
    over from real pulses, and its detector takes the input skew that puts its own
    zero-charge point there.
    """
    start = cpu_seconds()
    points = [(entry["range_code"], entry["band"], vctrl, frequency) for vctrl, frequency in entry["points"]]
    law = svmodel.fit_ring(points, result["vmid_v"])
    slope, offset = transfer
    scale = slope / (0.5 * (entry["icp_up_a"] + entry["icp_dn_a"]))
    up, down = entry["icp_up_a"] * scale, entry["icp_dn_a"] * scale
    skew = svmodel.detector_overlap() * (down - up) / up - offset
    print(f"step: detector and pump give {slope * 1e6:.2f} uA per unit of phase error, {scale:.3f} times the "
          f"DC current, zero charge at {offset * 1e12:.2f} ps, model detector skew {skew * 1e12:.2f} ps", flush=True)
    path = svmodel.write_params(os.path.join(workdir, "step_params.sv"), result, law, settled["preset"],
                                f"the loop bench at {result['corner']}, seed {result['seed']}", derive=False,
                                pump=(up, down))
    print(f"step: ring law worst residual {law['residual'] / 1e6:.2f} MHz over the locked band's "
          f"{len(points)} points", flush=True)
    start_point = {
        "swallow": DIVIDE - 2 * gaincal.P, "range_code": entry["range_code"], "band": entry["band"],
        "gain_code": entry["gain_code"], "release_s": settled["release"],
        "first_s": settled["compared"] - STEP + settled["pad"], "stop_s": settled["stop"],
        "preset_v": settled["preset"], "skew_s": skew}
    run = np.loadtxt(os.path.join(workdir, "settle_error.txt"), ndmin=2)

    # Start the model from the settling run's own first error. The settling deck's divider
    # ends in a kit inverter whose delay the model's divider does not carry, so the first
    # run is shifted by the difference of the first errors and repeated.
    edges, errors = svmodel.step_run(workdir, path, start_point)
    edges, errors = stepmeas.window(edges, errors, run[0, 0], run[-1, 0], PERIOD)
    shift = float(run[0, 1] - errors[0])
    start_point["first_s"] -= shift
    edges, errors = svmodel.step_run(workdir, path, start_point)
    edges, errors = stepmeas.window(edges, errors, run[0, 0], run[-1, 0], PERIOD)
    if abs(errors[0] - run[0, 1]) > STEP_ALIGN:
        raise LoopError(f"the model starts at {errors[0] * 1e12:.2f} ps against the settling run's "
                        f"{run[0, 1] * 1e12:.2f} ps after the shift")
    print(f"step: model start shifted by {shift * 1e12:.2f} ps to the settling run's first error "
          f"of {run[0, 1] * 1e12:.2f} ps", flush=True)
    print(f"step: model phase error every 10th cycle (ps): {np.round(errors[::10] * 1e12, 2).tolist()}", flush=True)
    return stepmeas.step_error_pct(run[:, 0], run[:, 1], edges, errors), cpu_seconds() - start


# transistor core

def core_shunts(netlist_text, core_text):
    """A 1 GOhm resistor to ground on every node of the core but the bias low-pass's.

    The low-pass's instance, its internal nodes and every core net that it connects to
    (the 1 MOhm lines' both ends) get none, and neither do passive cells (the loop filter),
    whose nodes are the core's nets.
    """
    core_text = re.sub(r"\n\s*\+", " ", core_text)
    bodies = behave.subcircuits(core_text)
    cells = behave.subcircuits(netlist_text)
    if "pll_core" not in bodies:
        raise LoopError("pll_core is not in the core's netlist")
    instances, low_pass, nets = [], None, []
    header, _, body = bodies["pll_core"].partition("\n")
    ports = {port.lower() for port in header.split()}
    for line in body.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0][0].lower() != "x":
            continue
        cell = fields[-1].lower()
        if cell == LOW_PASS_CELL:
            low_pass = {node.lower() for node in fields[1:-1]}
        elif cell not in cells:
            raise LoopError(f"cell {cell} is not in the netlist")
        elif re.search(r"^\s*n", cells[cell], re.IGNORECASE | re.MULTILINE):
            instances.append((f"{CORE_INSTANCE}.{fields[0].lower()}", cell))
            # the nets between cells, which may carry no element of the core's own
            nets += [node.lower() for node in fields[1:-1] if node.lower() not in ports and node != "0"]
    if low_pass is None:
        raise LoopError(f"the core has no {LOW_PASS_CELL} instance")
    if not instances:
        raise LoopError("the core has no instance to shunt")
    lines = ringsim.load_shunts(netlist_text, instances).splitlines()
    for line in ringsim.load_shunts(core_text, ((CORE_INSTANCE, "pll_core"),)).splitlines():
        if line.split()[1].split(".")[-1] not in low_pass:
            lines.append(line)
    shunted = {line.split()[1] for line in lines}
    for net in dict.fromkeys(nets):
        node = f"{CORE_INSTANCE}.{net}"
        if net not in low_pass and node not in shunted:
            lines.append(f"Rshunt_{CORE_INSTANCE}_{net} {node} 0 {ringsim.LOAD_SHUNT_OHMS:g}")
    return "\n".join(lines)


def core_deck(header, netlist, kit, codes, reference, shapes, ic, stop, step, saved, data, options="",
              nodesets=None):
    """Every block as transistors, logic inputs from kit cells.

    shapes maps the logic inputs driven by a waveform (pfd_en, and preset and presetb in
    the whole loop) to their source shapes; every other input is tied. With stop None the
    deck writes its operating point, with the .ic nodes held, to data as an ASCII raw file.
    """
    levels = dict(codes, bias_en=1, rstb=1, preset=0, presetb=1, drive=0, boost=0)
    ports = ["bias_en", "pfd_en", "preset", "presetb", "drive", "boost", "rstb", "r0", "r1", "g0", "g1", "g2", "g3",
             "b0", "b1", "b2", "b3", "b4", "s0", "s1", "s2"] + [f"t{index}" for index in range(9)]
    nets = [port if port in shapes else ("tie_high" if levels[port] else "tie_low") for port in ports]
    lines = ["Synthesizer core",
             f".include {header}", f".include {netlist}", f".include {kit}", f".include {CORE}",
             "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}",
             f"vref ref_src 0 {reference}", "rref ref_src ref_in 50", "cpad ref_in 0 50f"]
    lines += behave.tie_levels()
    for port, shape in shapes.items():
        lines += drive.wave(port, shape, vdd="vbench")
    lines += [f"{CORE_INSTANCE} vdd 0 ref_in clk_out {' '.join(nets)} phase_ok vctrl pll_core",
              "xload clk_out 0 vbench pin_out BUFx16f_ASAP7_75t_L",
              "cpin clk_out 0 {20f*cscale}",
              "xok 0 vbench phase_ok phase_ok_out INVx1_ASAP7_75t_L",
              f".ic {' '.join(f'v({node})={value:.5f}' for node, value in ic.items())}"]
    if nodesets:
        lines += [f".nodeset {' '.join(f'v({node})={value:.7f}' for node, value in nodesets.items())}"]
    # Shunt every node of the core but the low-pass's one by one. A global shunt would also
    # load the devices' internal drain nodes on the filtered lines and drop about 2 mV across
    # each 1 MOhm.
    with open(netlist) as handle, open(CORE) as core:
        lines.append(core_shunts(handle.read(), core.read()))
    lines += [f".options {options}".rstrip(), ".control", "set num_threads=1", "set wr_singlescale"]
    if stop is None:
        lines += ["set filetype=ascii", "save all", "tran 0.1p 0.1p", f"write {data}"]
    else:
        lines += [f"save {' '.join(saved)}",
                  f"tran 0.1p {stop:.6e} 0 {step:.3g}",
                  f"wrdata {data} {' '.join(saved)}",
                  *(f"show {device} : delvtrand" for device in behave.probe_devices(netlist)),
                  "rusage time totiter traniter tranpoints"]
    lines += ["echo SIMULATION DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(workdir, name, deck):
    """Node voltages at the first point of a core deck written as an ASCII raw file."""
    spice.run(deck, workdir, name)
    nodes = {}
    for node, value in waves.read_raw_point(os.path.join(workdir, name + ".raw")).items():
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if node in ("time", "vdd", "vbench") or "#" in node or node.startswith("i("):
            continue
        nodes[node] = value
    if "vctrl" not in nodes or len(nodes) < 20:
        raise LoopError(f"{name}: the operating point gave {len(nodes)} node voltages")
    return nodes


# Leave the bank's nodes to the operating point, because the balance point holds them at
# band 16. A bank plate that starts at another band's level is pumped up by its hold during
# the cycles runs, which gave a drift of 15.9 ps over the ten cycles at tt against 5.6 ps
# with the bank solved at its own band (seed 1).
BANK_NODE = re.compile(r"^xr\.(n\d|h\d|m\d\d)$")


def core_start(bench, vctrl):
    """Bias, ring and low-pass nodes from the oscillator bench's balance point, the filter at vctrl."""
    ic = {}
    for node, value in bench.nodes.items():
        if node.startswith("xb."):
            ic["xcore.xbias." + node[3:]] = value
        elif node.startswith("xr.") and not BANK_NODE.match(node):
            ic["xcore.xring." + node[3:]] = value
        elif node in ("vbn", "vbp", "vmid") + ringsim.FILTERED:
            ic["xcore." + node] = value
    ic.pop("xcore.xring.vctrl", None)
    ic["xcore.xring.o3"] = 0.0
    for node in ("xcore.cpout", "xcore.c2", "vctrl"):
        ic[node] = vctrl
    return ic


CYCLE_SAVED = ("v(ref_in)", "v(xcore.fdiv)", "v(vctrl)", "v(xcore.cpout)", "v(xcore.c2)", "i(vdd)", "v(xcore.ck)",
               "v(xcore.up)", "v(xcore.dn)")
CYCLE_NAMES = ["ref", "fdiv", "vctrl", "cpout", "c2", "idd", "ck", "up", "dn"]


def shifted_reference(first_edge, shifts, vdd):
    """A reference like reference_pulse's whose k-th rising edge is moved earlier by shifts[k].

    The edges keep the pulse's rise, fall and width, and the source stays low after the last.
    """
    points = [(0.0, 0.0)]
    for index, shift in enumerate(shifts):
        rise = first_edge + index * PERIOD - shift - EDGE / 2
        fall = rise + PERIOD / 2
        if rise <= points[-1][0]:
            raise LoopError(f"reference edge {index} would start at {rise:g} s")
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def cycles_prepare(workdir, header, netlist, kit, bench, params, entry):
    """The transistor core's start for the cycles runs, which needs nothing of the settling run.

    Returns what cycles_finish needs: the divider edge to compare, the start, the operating
    point and the ring's frequency with the detector held.
    """
    vdd = params["vdd"]
    codes = level_codes(entry["range_code"], entry["band"], entry["gain_code"], DIVIDE)
    target = DIVIDE * FREF
    vctrl = entry["vctrl_lock_v"]

    # The operating point at the tightened tolerances can fail even from the nodesets of the
    # default-tolerance point. It failed at ss with the global shunt, and at ff and at tt's
    # second vctrl with the nodes shunted one by one (seed 1). A run whose operating point
    # fails is then repeated with that point held by .ic, and every later run starts so too,
    # so that the runs that are compared start alike.
    state = {"pinned": False, "codes": codes, "kit": kit, "vdd": vdd}

    def tight_run(name, reference, shapes, stop, ic, operating):
        pinned = state["pinned"]

        def deck_for(step):
            if pinned:
                return core_deck(header, netlist, kit, codes, reference, shapes, {**operating, **ic}, stop, step,
                                 CYCLE_SAVED, f"{name}.txt", TIGHT)
            return core_deck(header, netlist, kit, codes, reference, shapes, ic, stop, step, CYCLE_SAVED,
                             f"{name}.txt", TIGHT, operating)

        try:
            return run_deck(workdir, name, deck_for, CYCLE_TIME_STEPS), pinned
        except spice.SimError:
            with open(os.path.join(workdir, name + ".log")) as handle:
                no_point = "operating point could not be simulated" in handle.read()
            if pinned or not no_point:
                raise
            print(f"{name}: no operating point at the tightened tolerances, repeated with the "
                  f"default-tolerance point held by .ic", flush=True)
            state["pinned"] = pinned = True
            return run_deck(workdir, name, deck_for, CYCLE_TIME_STEPS), pinned

    state["tight_run"] = tight_run

    # Find the divider's edges with the detector held, at the tolerances of the runs below.
    # The transistor ring is measured in the same run, and a ring more than 0.01 % off
    # N fref moves vctrl once by its error over Kvco, so that the ten cycles start on
    # frequency and any drift comes from the loop.
    for attempt in range(VCTRL_TRIES):
        print(f"cycles: divider phase run at vctrl {vctrl:.5f} V", flush=True)
        ic = core_start(bench, vctrl)
        idle = f"pulse(0 {vdd} {PRE_ROLL + 1e-9:.6e} {EDGE:.3g} {EDGE:.3g} 1e-9 2e-9)"
        held = "pwl(0 0 1 0)"

        # The operating point at ff does not converge at the tightened tolerances, so it
        # is found at the default ones and handed to every run below as nodesets.
        operating = operating_point(workdir, "cycles_op", core_deck(
            header, netlist, kit, codes, idle, {"pfd_en": held}, ic, None, None, CYCLE_SAVED, "cycles_op.raw"))
        tight_run("cycles_phase", idle, {"pfd_en": held}, PRE_ROLL, ic, operating)
        phase = waves.read_wrdata(os.path.join(workdir, "cycles_phase.txt"), CYCLE_NAMES)
        divider = waves.crossings(phase["time"], phase["fdiv"], vdd / 2)
        ready = divider[(divider > DIVIDER_SETTLED) & (divider < PRE_ROLL - 0.2e-9)]
        if ready.size < 1:
            raise LoopError(f"the divider gave no edge between {DIVIDER_SETTLED * 1e9:.1f} and "
                            f"{PRE_ROLL * 1e9:.1f} ns")
        compared = ready[-1]
        ring = waves.crossings(phase["time"], phase["ck"], vdd / 2)
        ring = ring[ring > DIVIDER_SETTLED]
        if ring.size < 8:
            raise LoopError(f"only {ring.size} ring edges after {DIVIDER_SETTLED * 1e9:.1f} ns in the phase run")
        ring_hz = (ring.size - 1) / (ring[-1] - ring[0])
        print(f"cycles: ring at {ring_hz / 1e9:.5f} GHz with the detector held, "
              f"divider edge at {compared * 1e9:.4f} ns", flush=True)
        if abs(ring_hz - target) < VCTRL_TOLERANCE * target or attempt == VCTRL_TRIES - 1:
            break
        vctrl += (target - ring_hz) / entry["kvco_hz_v"]
    state.update(ic=ic, operating=operating, compared=compared, vctrl=vctrl, ring_hz=ring_hz)
    return state


def cycles_finish(workdir, netlist, state, values, spe, pad, offsets):
    """Ten cycles from the settled state, and beside them a run whose reference swings early then late.

    The swung run moves the first compared reference edge SHIFT early and the second
    SHIFT late, so one run shows the sign of the correction both ways.
    """
    vdd = state["vdd"]
    compared = state["compared"]
    release = compared - RELEASE_LEAD
    enable = f"pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})"
    first = compared - spe - pad
    base_stop = compared + CYCLES * PERIOD + 0.5e-9
    swing_stop = compared + PERIOD + CHARGE_DELAY + 0.6e-9

    def run(name, reference, stop):
        return state["tight_run"](name, reference, {"pfd_en": enable}, stop, state["ic"], state["operating"])

    # run the ten cycles and the swung run side by side
    print(f"cycles: ten cycles from {spe * 1e12:.2f} ps, and the reference {SHIFT * 1e12:.0f} ps early "
          f"then late beside them", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        base_job = pool.submit(run, "cycles", reference_pulse(first, vdd), base_stop)
        swing_job = pool.submit(run, "cycles_swing", shifted_reference(first, (SHIFT, -SHIFT), vdd), swing_stop)
        (step, base_pinned), (_, swing_pinned) = base_job.result(), swing_job.result()

    # Runs that are compared must start alike, so a run that kept the nodesets while the
    # other needed the held point is repeated held.
    if base_pinned != swing_pinned:
        if not base_pinned:
            step, base_pinned = run("cycles", reference_pulse(first, vdd), base_stop)
        else:
            _, swing_pinned = run("cycles_swing", shifted_reference(first, (SHIFT, -SHIFT), vdd), swing_stop)
    main = waves.read_wrdata(os.path.join(workdir, "cycles.txt"), CYCLE_NAMES)
    swing = waves.read_wrdata(os.path.join(workdir, "cycles_swing.txt"), CYCLE_NAMES)
    with open(os.path.join(workdir, "cycles.log")) as handle:
        behave.same_draws(offsets, behave.shown_offsets(handle.read()), behave.probe_devices(netlist))

    # figures of the ten cycles
    time = main["time"]
    edges, errors = loopmeas.phase_errors(time, main["ref"], main["fdiv"], vdd / 2, PERIOD)
    keep = edges > release
    edges, errors = edges[keep][:CYCLES], errors[keep][:CYCLES]
    if edges.size < CYCLES:
        raise LoopError(f"only {edges.size} compared cycles in the cycles run")
    start, end = edges[0] - 0.1e-9, edges[0] - 0.1e-9 + CYCLES * PERIOD
    divider = waves.crossings(time, main["fdiv"], vdd / 2)
    divider = divider[(divider > DIVIDER_SETTLED) & (divider < end)]
    ring = waves.crossings(time, main["ck"], vdd / 2)
    miscounts, counts = loopmeas.miscounts(ring, divider, DIVIDE)
    ripple = loopmeas.tone_amplitude(time, main["vctrl"], FREF, start, end, detrend=True)
    power = loopmeas.average_power(time, main["idd"], vdd, start, end)
    figures = {"miscounts": miscounts, "counts": counts, "errors": errors, "spe": float(np.mean(errors)),
               "held_start": base_pinned, "start_vctrl": state["vctrl"], "ring_hz": state["ring_hz"],
               "drift": float(errors[-1] - errors[0]), "spe_drift": loopmeas.largest_departure(errors),
               "ripple": ripple, "power": power, "step": step,
               "vctrl": float(np.mean(main["vctrl"][(time > start) & (time < end)])),
               "cpu": {name: analysis_seconds(workdir, name) for name in ("cycles_phase", "cycles", "cycles_swing")}}
    np.savetxt(os.path.join(workdir, "cycles_error.txt"), np.column_stack([edges, errors]))

    # filter charge before the first compared edge and after the first two
    samples = [edges[0] - 0.1e-9] + [edge + CHARGE_DELAY for edge in edges[:2]]

    def charges(run):
        return [float(loopmeas.filter_charge(values, *(np.interp(sample, run["time"], run[key])
                                                       for key in ("cpout", "c2", "vctrl")))) for sample in samples]

    if swing["time"][-1] < samples[-1]:
        raise LoopError(f"the swung run ends at {swing['time'][-1] * 1e9:.3f} ns, before its last charge sample")
    wrong, steps = loopmeas.wrong_corrections(charges(main), charges(swing), [1, -1])
    figures["wrong_sign"] = wrong
    figures["charge_steps"] = {"early": steps[0], "late": steps[1]}

    # charge per unit of phase error and zero-charge error of the detector and pump
    swing_edges, swing_errors = loopmeas.phase_errors(swing["time"], swing["ref"], swing["fdiv"], vdd / 2, PERIOD)
    swing_errors = swing_errors[swing_edges > release][:2]
    if swing_errors.size < 2:
        raise LoopError(f"only {swing_errors.size} compared cycles in the swung run")
    figures["transfer"] = loopmeas.detector_transfer(charges(main), charges(swing), errors[:2], swing_errors)
    return figures


# whole transistor loop

def whole_run(workdir, header, netlist, bench, params, result, entry):
    """The whole transistor loop from the preset with the phase error."""
    vdd = params["vdd"]
    values = result["filter"]
    span = SPAN_ZEROS * values["R2"] * values["C2"]
    kit = behave.write_kit(workdir, ("BUFx16f_ASAP7_75t_L",))
    codes = level_codes(entry["range_code"], entry["band"], entry["gain_code"], DIVIDE)
    vmid = result["vmid_v"]
    ic = core_start(bench, vmid)

    # preset held, find the divider's edges
    idle = f"pulse(0 {vdd} 1 {EDGE:.3g} {EDGE:.3g} 1e-9 2e-9)"
    held = {"pfd_en": "pwl(0 0 1 0)", "preset": f"pwl(0 {vdd} 1 {vdd})", "presetb": "pwl(0 0 1 0)"}
    run_deck(workdir, "whole_preset", lambda step: core_deck(
        header, netlist, kit, codes, idle, held, ic, WHOLE_PRESET_END + PERIOD + 1e-9, step, CYCLE_SAVED,
        "whole_preset.txt"))
    preset = waves.read_wrdata(os.path.join(workdir, "whole_preset.txt"), CYCLE_NAMES)
    divider = waves.crossings(preset["time"], preset["fdiv"], vdd / 2)
    divider = divider[divider > WHOLE_PRESET_END]
    if divider.size < 1:
        raise LoopError("the divider gave no edge after the preset run's settling time")
    compared = divider[0]
    release = compared - RELEASE_LEAD

    # size the run as the settling run is sized, from the voltage that the preset holds
    fit = behave.fit_frequency(entry["points"])
    held = float(np.interp(release, preset["time"], preset["vctrl"]))
    offset = float(behave.frequency(fit, held)) - DIVIDE * FREF
    stop = compared + settle_length(fit, entry["icp_a"], values, span, offset, STEP)
    rise = f"pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})"
    opened = {"pfd_en": rise, "presetb": rise,
              "preset": f"pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)"}
    print(f"whole loop to {stop * 1e9:.0f} ns", flush=True)
    step = run_deck(workdir, "whole", lambda step: core_deck(
        header, netlist, kit, codes, reference_pulse(compared - STEP, vdd), opened, ic, stop, step, CYCLE_SAVED,
        "whole.txt"))
    run = waves.read_wrdata(os.path.join(workdir, "whole.txt"), CYCLE_NAMES)
    edges, errors = loopmeas.phase_errors(run["time"], run["ref"], run["fdiv"], vdd / 2, PERIOD)
    keep = edges > release
    np.savetxt(os.path.join(workdir, "whole_error.txt"), np.column_stack([edges[keep], errors[keep]]))
    figures = loopmeas.lock_figures(edges[keep], errors[keep], span, PERIOD)
    figures["step"] = step
    if figures["locked_cycles"]:
        time = run["time"]
        start = figures["lock_time"]
        figures["ripple"] = loopmeas.tone_amplitude(time, run["vctrl"], FREF, start, time[-1], detrend=True)
        figures["power"] = loopmeas.average_power(time, run["idd"], vdd, start, time[-1])
    return figures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--stage", choices=("model", "loop"), default="loop")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop from the preset")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    name = "model" if args.stage == "model" else ("whole" if args.whole else "loop")
    folder = f"{name}_{corner}{spice.load_tag()}"
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", "loop", folder)
    os.makedirs(workdir, exist_ok=True)
    print(f"{name} bench at {corner}, seed {spice.run_seed()}, N = {DIVIDE}, {spice.wire_note()}, in {workdir}",
          flush=True)
    header, netlist = spice.setup(workdir)
    params = spice.corner_params(corner)
    failed = []

    # Keep a copy of the cells for the loop's own decks, because every oscillator bench
    # object writes the netlist again from cells/ outside sign-off.
    if "SIGNOFF_NETLIST" not in os.environ:
        copy = os.path.join(workdir, "loop_cells.spice")
        shutil.copyfile(netlist, copy)
        netlist = copy

    # measure the blocks
    result = block_runs(workdir, blocks.DIVIDES if args.stage == "model" else (DIVIDE,))
    with open(os.path.join(workdir, "blocks.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    entry = result["divides"][DIVIDE]
    print(f"range_code = {entry['range_code']}")
    print(f"band = {entry['band']}")
    print(f"gain_code = {entry['gain_code']}")
    print(f"vctrl_lock_v = {entry['vctrl_lock_v']:.4f}")
    print(f"kvco_ghz_v = {entry['kvco_hz_v'] / 1e9:.4f}")
    print(f"icp_ua = {entry['icp_a'] * 1e6:.3f}")
    print(f"block_cpu_s = {result['cpu_s']:.1f}", flush=True)

    if args.stage == "model":
        print_model(result)
        # Time the lock with the logic and estimate the jitter. Either failing leaves its own
        # row without a value, so the model's other rows still stand.
        try:
            model_lock(workdir, header, netlist, params, result, entry)
        except (svmodel.ModelError, spice.SimError, waves.WaveError, behave.BehaviourError) as error:
            print(f"lock_ns is not given: {error}", flush=True)
        try:
            start = cpu_seconds()
            noise.print_budget(noise.budget(workdir, result, params), cpu_seconds() - start)
        except (noise.NoiseError, spice.SimError, waves.WaveError, ringmeas.RingError) as error:
            print(f"jitter_ps is not given: {error}", flush=True)

    elif args.whole:
        bench = ringsim.Bench(workdir)
        bench.balance()
        whole = whole_run(workdir, header, netlist, bench, params, result, entry)
        print(f"whole_locked_cycles = {whole['locked_cycles']}")
        print(f"whole_time_step_ps = {whole['step'] * 1e12:.1f}")
        if whole["locked_cycles"]:
            print(f"whole_spe_ps = {abs(whole['spe']) * 1e12:.3f}")
            print(f"whole_spur_dbc = {loopmeas.spur_dbc(whole['ripple'], entry['kvco_hz_v'], FREF):.2f}")
            print(f"whole_ripple_uv = {whole['ripple'] * 1e6:.3f}")
            print(f"whole_power_mw = {whole['power'] * 1e3:.4f}")
        else:
            failed.append("the whole loop did not lock")

    else:
        kit = behave.write_kit(workdir, ("BUFx16f_ASAP7_75t_L",))
        bench = ringsim.Bench(workdir)

        # Settle with the behavioural ring and divider, and meanwhile find the transistor
        # core's start, which needs nothing of the settling run.
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            settling = pool.submit(settle_run, workdir, header, netlist, params, result, entry, kit)
            bench.balance()
            prepared = cycles_prepare(workdir, header, netlist, kit, bench, params, entry)
            settled = settling.result()
        print(f"settle_locked_cycles = {settled['locked_cycles']}")
        print(f"settle_start_error_ps = {settled['start_error'] * 1e12:.2f}")
        print(f"settle_pad_delay_ps = {settled['pad'] * 1e12:.2f}")
        print(f"settle_preset_v = {settled['preset']:.4f}")
        print(f"settle_ns = {settled['stop'] * 1e9:.0f}")
        print(f"settle_cap_ns = {settled['cap'] * 1e9:.0f}")
        print(f"settle_time_step_ps = {settled['step'] * 1e12:.1f}")
        print(f"settle_cpu_s = {settled['cpu']:.1f}")
        print(f"settle_ring_input_ff = {settled['capacitance'] * 1e15:.3f}")
        if settled["locked_cycles"]:
            print(f"settle_spe_ps = {abs(settled['spe']) * 1e12:.3f}")
            print(f"settle_spe_signed_ps = {settled['spe'] * 1e12:.3f}")
            print(f"settle_vctrl_v = {settled['vctrl']:.4f}", flush=True)
            spe = settled["spe"]
        else:
            failed.append("the settling run did not lock")
            spe = float(np.loadtxt(os.path.join(workdir, "settle_error.txt"), ndmin=2)[-1, 1])

        # Compare the model's step response once the cycles runs have measured the detector
        # and pump. A model that cannot run leaves its own row without a value.
        cycles = cycles_finish(workdir, netlist, prepared, result["filter"], spe, settled["pad"],
                               settled["offsets"])
        try:
            agreement, step_cpu = step_compare(workdir, result, entry, settled, cycles["transfer"])
            print(f"step_error_pct = {agreement:.2f}")
            print(f"step_model_cpu_s = {step_cpu:.1f}", flush=True)
        except (svmodel.ModelError, stepmeas.StepError, LoopError) as error:
            print(f"step_error_pct is not given: {error}", flush=True)

        print(f"divider counts: {cycles['counts']}")
        print(f"phase error (ps): {np.round(cycles['errors'] * 1e12, 2).tolist()}")
        print(f"charge steps against the base run (fC): "
              f"{ {key: round(value * 1e15, 3) for key, value in cycles['charge_steps'].items()} }")
        print("cycles runs started from the default-tolerance operating point "
              + ("held by .ic" if cycles["held_start"] else "as nodesets"), flush=True)
        print(f"cycles run analysis times (s): { {key: round(value, 1) for key, value in cycles['cpu'].items()} }")
        print(f"cycles_cpu_s = {sum(cycles['cpu'].values()):.1f}")
        print(f"cycles_miscounts = {cycles['miscounts']}")
        print(f"cycles_wrong_sign = {cycles['wrong_sign']}")
        print(f"cycles_power_mw = {cycles['power'] * 1e3:.4f}")
        print(f"cycles_start_vctrl_v = {cycles['start_vctrl']:.5f}")
        print(f"cycles_ring_held_ghz = {cycles['ring_hz'] / 1e9:.5f}")
        print(f"cycles_vctrl_v = {cycles['vctrl']:.4f}")
        print(f"cycles_drift_ps = {cycles['drift'] * 1e12:.3f}")
        if settled["locked_cycles"]:
            print(f"cycles_spe_ps = {abs(cycles['spe']) * 1e12:.3f}")
            print(f"cycles_spe_signed_ps = {cycles['spe'] * 1e12:.3f}")
            print(f"cycles_spe_drift_ps = {cycles['spe_drift'] * 1e12:.3f}")
            print(f"cycles_ripple_uv = {cycles['ripple'] * 1e6:.3f}")
            print(f"cycles_spur_dbc = {loopmeas.spur_dbc(cycles['ripple'], entry['kvco_hz_v'], FREF):.2f}")

    print(f"seed = {spice.run_seed()}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    for reason in failed:
        print(f"{name} bench failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, waves.WaveError, ringmeas.RingError, blocks.BlockError, behave.BehaviourError,
            divmeas.DividerError, gaincal.CalibrationError, loopmodel.ModelError, svmodel.ModelError,
            noise.NoiseError, stepmeas.StepError, LoopError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
