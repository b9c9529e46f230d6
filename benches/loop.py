#!/usr/bin/env python3
"""Transistor loop bench: lock, static phase error, spur and power."""

import argparse
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import loopmeas, ringmeas, ringsim, spice, waves  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
DIVIDE = 16
STEP = 50e-12
EDGE = 30e-12
PRESET_END = 20e-9
SETTLE = 600e-9
WINDOW = 10
TOLERANCE = 5e-12
LOCK_WINDOW = 100e-12
TRIM_MID = 0
KVCO_DELTA = 0.025
TIME_STEPS = (4e-12, 3e-12)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def logic_source(name, value):
    """A logic output: a source behind 1 kOhm, like a cell's output resistance.

    A source tied straight to gates leaves its branch current, the gate leakage, as an
    unknown that BSIM-CMG cannot converge, and the run stalls on it.
    """
    return [f"v{name} {name}_drive 0 {value}", f"r{name} {name}_drive {name} 1k"]


def level_sources(params, names_values):
    lines = []
    for name, value in names_values:
        lines += logic_source(name, params["vdd"] if value else 0)
    return lines


def code_lines(params, range_code, band, divide):
    codes = list(zip(["r0", "r1"], bits(range_code, 2)))
    codes += list(zip(["b0", "b1", "b2", "b3", "b4"], bits(band, 5)))
    codes += list(zip(["s0", "s1", "s2"], bits(divide - 14, 3)))
    codes += list(zip([f"t{index}" for index in range(9)], bits(TRIM_MID, 9)))
    return level_sources(params, codes)


def choose_codes(bench, vmid, target):
    """Range and band as calibration would pick them, with the ring at vmid."""
    print("choosing range and band", flush=True)
    mids = bench.many([(f"range{code}", 16, code, vmid) for code in range(4)])
    range_code = ringmeas.choose_range({code: mids[code]["freq_ghz"] for code in range(4)},
                                       target / 1e9)
    ends = bench.many([(f"band00_r{range_code}", 0, range_code, vmid),
                       (f"band31_r{range_code}", 31, range_code, vmid)])
    table = {0: ends[0]["freq_ghz"], 16: mids[range_code]["freq_ghz"], 31: ends[1]["freq_ghz"]}
    guess = int(np.clip(round(np.interp(target / 1e9, [table[0], table[16], table[31]], [0, 16, 31])), 0, 31))
    bands = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31 and band not in table]
    for band, result in zip(bands, bench.many([(f"band{band:02d}_r{range_code}", band, range_code, vmid)
                                               for band in bands])):
        table[band] = result["freq_ghz"]
    band = min(table, key=lambda code: abs(table[code] - target / 1e9))
    return range_code, band, table[band] * 1e9


def core_deck(header, netlist, kit, core, params, range_code, band, vmid, ref_delay, release, stop, step):
    vdd = params["vdd"]
    codes = code_lines(params, range_code, band, DIVIDE)
    lines = ["Synthesizer loop",
             f".include {header}", f".include {netlist}", f".include {kit}", f".include {core}",
             "vdd vdd 0 {vdd}",
             *logic_source("bias_en", "{vdd}"),
             *logic_source("rstb", "{vdd}"),
             f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "rref ref_src ref_in 50",
             "cpad ref_in 0 50f",
             *logic_source("pfd_en", f"pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})"),
             *logic_source("preset", f"pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)"),
             *logic_source("presetb", f"pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})"),
             "xcore vdd 0 ref_in clk_out bias_en pfd_en preset presetb rstb r0 r1 b0 b1 b2 b3 b4",
             "+ s0 s1 s2 t0 t1 t2 t3 t4 t5 t6 t7 t8 phase_ok vctrl pll_core",
             "xload clk_out 0 vdd pin_out BUFx16f_ASAP7_75t_L",
             "cpin clk_out 0 20f",
             "cpinout pin_out 0 5f",
             "cok phase_ok 0 1f"]
    lines += codes
    # start the filter at vmid, because the operating point of the whole loop does not converge
    # shunt every node with 1 Gohm and relax reltol, because BSIM-CMG stalls on the bias nodes
    lines += [".options rshunt=1e9 reltol=2e-3",
              f".ic v(xcore.cpout)={vmid:.4f} v(xcore.c2)={vmid:.4f} v(vctrl)={vmid:.4f}",
              ".save v(ref_in) v(xcore.fdiv) v(vctrl) i(vdd) v(phase_ok)",
              f".tran {step:.1e} {stop:.6e} 0 {step:.1e} uic",
              ".control",
              "set wr_singlescale",
              "run",
              "wrdata loop.txt v(ref_in) v(xcore.fdiv) v(vctrl) i(vdd) v(phase_ok)",
              "echo SIMULATION DONE",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_core(workdir, name, deck_for):
    """Run a whole-loop deck, once more at a finer step if the models stall."""
    for step in TIME_STEPS:
        try:
            spice.run(deck_for(step), workdir, name)
            return step
        except spice.SimError as error:
            with open(os.path.join(workdir, name + ".log")) as handle:
                stalled = "Timestep too small" in handle.read()
            if not stalled or step == TIME_STEPS[-1]:
                raise
            print(f"{name}: {error}; repeating at a {TIME_STEPS[-1] * 1e12:.0f} ps step", flush=True)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args(argv)
    os.environ["SIGNOFF_CORNER"] = args.corner
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", f"loop_{args.corner}")
    print(f"loop bench at {args.corner}, N = {DIVIDE}, in {workdir}", flush=True)
    bench = ringsim.Bench(workdir)
    header, netlist, kit = bench.header, bench.netlist, bench.kit
    params = spice.corner_params(args.corner)
    vdd = params["vdd"]
    core = os.path.join(spice.ROOT, "top", "pll_core.sp")
    target = DIVIDE * FREF

    # pick codes and measure the oscillator gain
    vmid = bench.balance()
    range_code, band, f_mid = choose_codes(bench, vmid, target)
    print(f"range {range_code}, band {band}: {f_mid / 1e9:.4f} GHz at vmid {vmid:.3f} V", flush=True)
    near = bench.many([(f"kvco_{tag}", band, range_code, vmid + sign * KVCO_DELTA)
                       for tag, sign in (("below", -1), ("above", 1))])
    kvco = ringmeas.kvco(near[0]["freq_ghz"], near[1]["freq_ghz"], KVCO_DELTA) * 1e9
    print(f"Kvco {kvco / 1e9:.3f} GHz/V", flush=True)

    # find the divider's edges while the preset holds
    print("preset run", flush=True)
    run_core(workdir, "preset", lambda step: core_deck(header, netlist, kit, core, params, range_code, band,
                                                       vmid, PERIOD / 2, PRESET_END + 10e-9,
                                                       PRESET_END + 10e-9, step))
    preset = waves.read_wrdata(os.path.join(workdir, "loop.txt"),
                               ["ref", "fdiv", "vctrl", "idd", "phase_ok"])
    fdiv_edges = waves.crossings(preset["time"], preset["fdiv"], vdd / 2)
    fdiv_edges = fdiv_edges[fdiv_edges > PRESET_END]
    if fdiv_edges.size < 1:
        raise spice.SimError("the divider gave no edge during the preset run")
    first_compare = fdiv_edges[0] - STEP
    ref_delay = (first_compare - EDGE / 2) % PERIOD
    release = first_compare - 1e-9
    print(f"divider edge at {fdiv_edges[0] * 1e9:.3f} ns, reference placed {STEP * 1e12:.0f} ps ahead",
          flush=True)

    # close the loop from the preset with the phase error
    stop = first_compare + SETTLE
    print(f"loop run to {stop * 1e9:.0f} ns", flush=True)
    step = run_core(workdir, "loop", lambda step: core_deck(header, netlist, kit, core, params, range_code,
                                                            band, vmid, ref_delay, release, stop, step))
    loop = waves.read_wrdata(os.path.join(workdir, "loop.txt"), ["ref", "fdiv", "vctrl", "idd", "phase_ok"])
    time = loop["time"]
    edges, errors = loopmeas.phase_errors(time, loop["ref"], loop["fdiv"], vdd / 2, PERIOD)
    errors = errors[edges > release]
    spe = loopmeas.settled_error(errors, WINDOW)
    locked = loopmeas.locked_cycles(errors, WINDOW, TOLERANCE, LOCK_WINDOW)
    end = time[-1]
    start = end - WINDOW * PERIOD
    ripple = loopmeas.tone_amplitude(time, loop["vctrl"], FREF, start, end)
    spur = loopmeas.spur_dbc(ripple, kvco, FREF)
    power = loopmeas.average_power(time, loop["idd"], vdd, start, end)
    np.savetxt(os.path.join(workdir, "phase_error.txt"), np.column_stack([edges[edges > release], errors]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"phase error every 10th cycle (ps): {np.round(errors[::10] * 1e12, 1).tolist()}", flush=True)
    print(f"vctrl at the end {np.mean(loop['vctrl'][time > start]):.4f} V, ripple {ripple * 1e3:.4f} mV peak")
    print(f"range_code = {range_code}")
    print(f"band = {band}")
    print(f"kvco_ghz_v = {kvco / 1e9:.4f}")
    print(f"locked_cycles = {locked}")
    print(f"spe_ps = {abs(spe) * 1e12:.3f}")
    print(f"spe_signed_ps = {spe * 1e12:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"time_step_ps = {step * 1e12:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, waves.WaveError, ringmeas.RingError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
