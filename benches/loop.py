#!/usr/bin/env python3
"""Transistor loop bench: lock, static phase error, spur and power."""

import argparse
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import loopmeas, spice, waves  # noqa: E402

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


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def level_sources(params, names_values):
    lines = []
    for name, value in names_values:
        lines.append(f"v{name} {name} 0 {params['vdd'] if value else 0}")
    return lines


def code_lines(params, range_code, band, divide):
    codes = list(zip(["r0", "r1"], bits(range_code, 2)))
    codes += list(zip(["b0", "b1", "b2", "b3", "b4"], bits(band, 5)))
    codes += list(zip(["s0", "s1", "s2"], bits(divide - 14, 3)))
    codes += list(zip([f"t{index}" for index in range(9)], bits(TRIM_MID, 9)))
    return level_sources(params, codes)


def ring_deck(header, netlist, kit, params, range_code, band, vctrl):
    """Open-loop ring with its bias and next stages, vctrl at vmid or a given value."""
    codes = code_lines(params, range_code, band, DIVIDE)
    control = "vmid" if vctrl is None else "vset"
    lines = ["Ring at one band",
             f".include {header}", f".include {netlist}", f".include {kit}",
             "vdd vdd 0 {vdd}",
             "ven bias_en 0 {vdd}",
             "xbias vdd 0 bias_en vbn vbp vmid bias"]
    if vctrl is not None:
        lines.append(f"vset vset 0 {vctrl}")
    lines += [f"rctl {control} vctrl {{18.9k*rscale}}",
              "cctl vctrl 0 {0.11p*cscale}",
              "xring vdd 0 vctrl vmid vbn vbp r0 r1 b0 b1 b2 b3 b4 ck ring",
              "vmc mc 0 0",
              "xpresc vdd 0 ck mc pout presc",
              "xbuf vdd 0 ck clk_out t0 t1 t2 t3 t4 t5 t6 t7 t8 outbuf",
              "xload clk_out 0 vdd pin_out BUFx16f_ASAP7_75t_L",
              "cpin clk_out 0 20f",
              "cpinout pin_out 0 5f"]
    lines += codes
    lines += [".tran 1p 8n 0 1p",
              ".control",
              "run",
              "meas tran t_first when v(ck)={vdd/2} rise=8",
              "meas tran t_last when v(ck)={vdd/2} rise=20",
              "let freq = 12/(t_last - t_first)",
              "print freq",
              "meas tran vmid_v avg v(vmid) from=4n to=8n",
              "echo SIMULATION DONE",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_point(workdir, header, netlist, kit, params, range_code, band, vctrl=None):
    tag = f"ring_r{range_code}_b{band}_" + ("vmid" if vctrl is None else f"{vctrl * 1000:.0f}mv")
    log = spice.run(ring_deck(header, netlist, kit, params, range_code, band, vctrl), workdir, tag)
    values = spice.measures(log)
    for key in ("freq", "vmid_v", "t_first", "t_last"):
        if key not in values:
            raise spice.SimError(f"{tag}: measure {key} missing, the ring may not oscillate")
    print(f"  range {range_code} band {band:2d} vctrl {('vmid' if vctrl is None else f'{vctrl:.3f}')}: "
          f"{values['freq'] / 1e9:.4f} GHz", flush=True)
    return values["freq"], values["vmid_v"]


def choose_codes(workdir, header, netlist, kit, params, target):
    """Range and band as calibration would pick them, with the ring at vmid."""
    print("choosing range and band", flush=True)
    middle = {}
    for range_code in range(4):
        middle[range_code], vmid = ring_point(workdir, header, netlist, kit, params, range_code, 16)
    range_code = min(middle, key=lambda code: abs(middle[code] - target))
    low, _ = ring_point(workdir, header, netlist, kit, params, range_code, 0)
    high, _ = ring_point(workdir, header, netlist, kit, params, range_code, 31)
    table = {0: low, 16: middle[range_code], 31: high}
    guess = int(np.clip(round(np.interp(target, [low, middle[range_code], high], [0, 16, 31])), 0, 31))
    for band in (guess - 1, guess, guess + 1):
        if 0 <= band <= 31 and band not in table:
            table[band], _ = ring_point(workdir, header, netlist, kit, params, range_code, band)
    band = min(table, key=lambda code: abs(table[code] - target))
    return range_code, band, table[band], vmid


def core_deck(header, netlist, kit, core, params, range_code, band, ref_delay, release, stop):
    vdd = params["vdd"]
    codes = code_lines(params, range_code, band, DIVIDE)
    lines = ["Synthesizer loop",
             f".include {header}", f".include {netlist}", f".include {kit}", f".include {core}",
             "vdd vdd 0 {vdd}",
             "ven bias_en 0 {vdd}",
             "vrst rstb 0 {vdd}",
             f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "rref ref_src ref_in 50",
             "cref ref_in 0 {cwire}",
             f"vpfd pfd_en 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})",
             f"vpre preset 0 pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)",
             f"vpreb presetb 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})",
             "xcore vdd 0 ref_in clk_out bias_en pfd_en preset presetb rstb r0 r1 b0 b1 b2 b3 b4",
             "+ s0 s1 s2 t0 t1 t2 t3 t4 t5 t6 t7 t8 phase_ok vctrl pll_core",
             "xload clk_out 0 vdd pin_out BUFx16f_ASAP7_75t_L",
             "cpin clk_out 0 20f",
             "cpinout pin_out 0 5f",
             "cok phase_ok 0 1f"]
    lines += codes
    lines += [".save v(ref_in) v(xcore.fdiv) v(vctrl) i(vdd) v(phase_ok)",
              f".tran 2p {stop:.6e} 0 2p",
              ".control",
              "set wr_singlescale",
              "run",
              "wrdata loop.txt v(ref_in) v(xcore.fdiv) v(vctrl) i(vdd) v(phase_ok)",
              "echo SIMULATION DONE",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", f"loop_{args.corner}")
    header, netlist = spice.setup(workdir, args.corner)
    params = spice.corner_params(args.corner)
    vdd = params["vdd"]
    kit = os.path.join(workdir, "kit.spice")
    with open(kit, "w") as handle:
        handle.write(spice.kit_cell("BUFx16f_ASAP7_75t_L"))
    core = os.path.join(spice.ROOT, "top", "pll_core.sp")
    target = DIVIDE * FREF
    print(f"loop bench at {args.corner}, N = {DIVIDE}, in {workdir}", flush=True)

    # pick codes and measure the oscillator gain
    range_code, band, f_mid, vmid = choose_codes(workdir, header, netlist, kit, params, target)
    print(f"range {range_code}, band {band}: {f_mid / 1e9:.4f} GHz at vmid {vmid:.3f} V", flush=True)
    f_low, _ = ring_point(workdir, header, netlist, kit, params, range_code, band, vmid - KVCO_DELTA)
    f_high, _ = ring_point(workdir, header, netlist, kit, params, range_code, band, vmid + KVCO_DELTA)
    kvco = (f_high - f_low) / (2 * KVCO_DELTA)
    if kvco <= 0:
        raise spice.SimError(f"oscillator gain {kvco:g} Hz/V is not positive")
    print(f"Kvco {kvco / 1e9:.3f} GHz/V", flush=True)

    # find the divider's edges while the preset holds
    print("preset run", flush=True)
    spice.run(core_deck(header, netlist, kit, core, params, range_code, band,
                        PERIOD / 2, PRESET_END + 10e-9, PRESET_END + 10e-9),
              workdir, "preset")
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
    spice.run(core_deck(header, netlist, kit, core, params, range_code, band,
                        ref_delay, release, stop), workdir, "loop")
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
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, waves.WaveError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
