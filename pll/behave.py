"""Behavioural ring and divider of the settling run."""

import math
import os
import re

import numpy as np

from pll import drive, loopmeas, spice

FREF = 250e6
DIVIDER_OUTPUT = drive.INVERTER
EDGE_SHARPNESS = 70
AC_FREQUENCY = 100e6

# cells whose devices come before the detector and pump in the core, in its order
AHEAD_OF_DETECTOR = ("ring", "presc", "outbuf")
RANDOM_CALL = re.compile(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class BehaviourError(ValueError):
    pass


def subcircuits(text):
    """Bodies of the subcircuits of a netlist, by lower-case name."""
    return {match.group(1).lower(): match.group(2) for match in SUBCKT.finditer(text)}


def draw_count(text, cells):
    """Random draws that instances of the named cells make, subcircuits within them included."""
    bodies = subcircuits(text)

    def count(name, depth):
        if depth > 10:
            raise BehaviourError(f"subcircuit {name} nests too deep")
        if name not in bodies:
            raise BehaviourError(f"cell {name} is not in the netlist")
        total = 0
        for line in bodies[name].splitlines():
            calls = RANDOM_CALL.findall(line)
            if any(call.lower() != "agauss" for call in calls):
                raise BehaviourError(f"cell {name} draws with a function other than agauss: {line.strip()}")
            total += len(calls)
            fields = line.split()
            if fields and fields[0][:1] in "xX":
                child = [field for field in fields[1:] if "=" not in field][-1].lower()
                if child in bodies:
                    total += count(child, depth + 1)
        return total

    return sum(count(cell, 0) for cell in cells)


def probe_devices(netlist, cells=("pfd", "cp"), instance="xcore"):
    """First and last transistors of the detector and pump, as named in the core."""
    with open(netlist) as handle:
        bodies = subcircuits(handle.read())
    devices = []
    for cell in cells:
        if cell not in bodies:
            raise BehaviourError(f"cell {cell} is not in the netlist")
        names = [line.split()[0].lower() for line in bodies[cell].splitlines()
                 if line.strip() and line.strip()[0] in "Nn"]
        if not names:
            raise BehaviourError(f"cell {cell} has no transistor")
        devices += [f"n.{instance}.x{cell}.{names[0]}", f"n.{instance}.x{cell}.{names[-1]}"]
    return devices


SHOWN = re.compile(r"^\s*device\s+(\S+)\s*$.*?^\s*delvtrand\s+(\S+)\s*$", re.MULTILINE | re.DOTALL)


def shown_offsets(log):
    """Threshold offsets printed by show, by device."""
    offsets = {}
    for match in SHOWN.finditer(log):
        try:
            offsets[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise BehaviourError(f"unreadable offset of {match.group(1)}: {match.group(2)}") from error
    return offsets


def same_draws(first, second, devices):
    """Check that two runs gave the detector and pump the same threshold offsets."""
    for device in devices:
        if device not in first or device not in second:
            raise BehaviourError(f"no offset of {device} was printed")
        if abs(first[device] - second[device]) > 1e-9:
            raise BehaviourError(f"{device} draws {first[device]:.6g} V in one run and {second[device]:.6g} V "
                                 "in the other, so the runs do not share their mismatch")


def draw_sink(count, name="draw_sink"):
    """A subcircuit that makes count agauss draws and nothing else.

    It stands where the ring, prescaler and buffer sit in the core, so that the
    detector and pump after it draw the same threshold offsets as in the core.
    """
    lines = [f".subckt {name} node"]
    lines += [f"rdraw{index} node 0 {{1e12 + 0*agauss(0,vtsigma,1)}}" for index in range(count)]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def fit_frequency(points):
    """Quadratic fit of ring frequency (Hz) against vctrl (V), extended by its end slopes."""
    points = sorted((float(voltage), float(frequency)) for voltage, frequency in points)
    if len(points) < 3:
        raise BehaviourError("three (vctrl, frequency) points or more are needed")
    voltages = np.array([point[0] for point in points])
    frequencies = np.array([point[1] for point in points])
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise BehaviourError("a fit point is not a finite number")
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BehaviourError("the points must rise in both vctrl and frequency")
    centre = float(voltages[len(voltages) // 2])
    quadratic, linear, constant = np.polyfit(voltages - centre, frequencies, 2)
    fit = {"centre": centre, "a0": float(constant), "a1": float(linear), "a2": float(quadratic),
           "low": float(voltages[0]), "high": float(voltages[-1])}
    for end in ("low", "high"):
        slope = linear + 2 * quadratic * (fit[end] - centre)
        if slope <= 0:
            raise BehaviourError(f"the fit falls at {fit[end]:.3f} V")
        fit[f"slope_{end}"] = float(slope)
    fit["residual"] = float(np.max(np.abs(frequency(fit, voltages) - frequencies)))
    return fit


def frequency(fit, vctrl):
    """Frequency of the fit at vctrl, linear outside the fitted points."""
    vctrl = np.asarray(vctrl, dtype=float)
    inside = np.clip(vctrl, fit["low"], fit["high"]) - fit["centre"]
    value = fit["a0"] + fit["a1"] * inside + fit["a2"] * inside * inside
    value = value + fit["slope_low"] * np.minimum(vctrl - fit["low"], 0)
    return value + fit["slope_high"] * np.maximum(vctrl - fit["high"], 0)


def vctrl_for(fit, target):
    """vctrl at which the fit gives the target frequency."""
    low, high = fit["low"] - 0.5, fit["high"] + 0.5
    if not frequency(fit, low) < target < frequency(fit, high):
        raise BehaviourError(f"{target / 1e9:.4f} GHz is out of the fit's reach")
    for _ in range(200):
        middle = (low + high) / 2
        if frequency(fit, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def frequency_expression(fit, node):
    """The fit as a B-source expression of a node voltage."""
    v = f"v({node})"
    inside = f"(min(max({v},{fit['low']:.6g}),{fit['high']:.6g})-{fit['centre']:.6g})"
    return (f"({fit['a0']:.10g}{fit['a1']:+.10g}*{inside}{fit['a2']:+.10g}*{inside}*{inside}"
            f"{fit['slope_low']:+.10g}*min({v}-{fit['low']:.6g},0)"
            f"{fit['slope_high']:+.10g}*max({v}-{fit['high']:.6g},0))")


def ring_and_divider(fit, divide, capacitance, delay, release, vctrl="vctrl", fdiv="fdiv",
                     vdd="vdd", supply="vbench"):
    """Netlist lines of the behavioural ring and divider.

    Node p holds the divider's phase lead over the reference in reference cycles. It is
    held at zero until release, so the divider's edges before then fall at known times,
    rising when fref (t - delay) is a whole number. The delay is taken from the phase by
    its first-order term, which is exact at a steady frequency.
    """
    rate = f"({frequency_expression(fit, vctrl)}/{divide}-{FREF:.6g})"
    phase = f"({FREF:.6g}*(time-{delay:.6g})+v(p)-{delay:.6g}*{rate})"
    return [
        f"* behavioural ring, {fit['a0'] / 1e9:.4f} GHz at {fit['centre']:.4f} V, fitted at the corner",
        f"cring {vctrl} 0 {capacitance:.4g}",
        f"bphase 0 p i=1e-12*{rate}*u(time-{release:.6g})",
        "cphase p 0 1p",
        "* behavioural divider, its output stage a kit inverter",
        f"bdivider fdiv_src 0 v={{{vdd}}}*0.5*(1-tanh({EDGE_SHARPNESS}*sin(6.283185307*{phase})))",
        "rdivider fdiv_src fdiv_in 1k",
        f"xdivider 0 {supply} fdiv_in {fdiv} {DIVIDER_OUTPUT}",
    ]


def divider_edges(delay, start, stop):
    """Rising edges of the behavioural divider's source while its phase is held."""
    first = math.ceil((start - delay) * FREF - 1e-9)
    last = math.floor((stop - delay) * FREF + 1e-9)
    return [delay + cycle / FREF for cycle in range(first, last + 1)]


AC_DECK = """* Ring control input
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vrg vddr 0 {{vdd}}
Xb vdd 0 vdd vbn vbp vmid bias
Vc vctrl 0 dc {vctrl:.5f} ac 1
{bits}
Xr vddr 0 vctrl vmidf vbnf vbp r0 r1 b0 b1 b2 b3 b4 ck ring
Xf vdd 0 preset presetb boost vbn vmid vbnf vmidf bfilt
Rpre 0 preset 1k
Cpre preset 0 1f
Rpreb vdd presetb 1k
Cpreb presetb 0 1f
Rbst 0 boost 1k
Cbst boost 0 1f
.nodeset v(vbn)=0.37 v(vbnf)=0.37 v(vbp)=0.29 v(vmid)=0.4 v(vmidf)=0.4 v(xb.st)=0 v(xb.enb)=0 v(xb.sx)={vdd}
.control
set num_threads=1
op
ac lin 1 {frequency:.6g} {frequency:.6g}
let cin_f = -imag(i(Vc))/(2*pi*{frequency:.6g})
print cin_f
echo SIMULATION DONE
.endc
.end
"""


def input_capacitance(header, netlist, workdir, range_code, band, vctrl, vdd):
    """Capacitance of the ring's control input at its operating point, from one AC point.

    The bias, ring and low-pass come in the oscillator bench's order, so the ring draws
    the same threshold offsets as there.
    """
    bits = [f"Vr{bit} r{bit} 0 {vdd * ((range_code >> bit) & 1)}" for bit in range(2)]
    bits += [f"Vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(5)]
    deck = AC_DECK.format(header=header, netlist=netlist, vctrl=vctrl, bits="\n".join(bits),
                          frequency=AC_FREQUENCY, vdd=vdd)
    log = spice.run(deck, workdir, "ring_input")
    values = spice.measures(log)
    if "cin_f" not in values:
        raise spice.SimError("ring_input: the capacitance was not printed")
    capacitance = values["cin_f"]
    if not 0 < capacitance < 1e-12:
        raise BehaviourError(f"ring control input of {capacitance:g} F is not plausible")
    return capacitance


def tie_levels(supply="vbench"):
    """Static high and low logic levels, each from two kit inverters behind 1 kOhm.

    A tie cell's output node stalls BSIM-CMG at ff, so the levels come from the same
    driver as the waveforms.
    """
    return drive.wave("tie_high", "{vdd}", vdd=supply) + drive.wave("tie_low", "0", vdd=supply)


def write_kit(workdir, extra=()):
    path = os.path.join(workdir, "loop_kit.spice")
    with open(path, "w") as handle:
        handle.write(drive.kit_text(tuple(extra)))
    return path


SETTLE_CORE = """.subckt settle_core vdd vss ref_in fdiv bias_en pfd_en preset presetb drive r0 r1 g0 g1 g2 g3
+ phase_ok vctrl

* bias
xbias vdd vss bias_en vbn vbp vmid bias

* threshold draws of the ring, prescaler and buffer
xdraws vss draw_sink

* detector, pump and filter
xpfd vdd vss ref_in fdiv pfd_en up upb dn dnb phase_ok pfd
xcp vdd vss up upb dn dnb vbn r0 r1 g0 g1 g2 g3 preset presetb drive vmid cpout c2 cp
xlpf vss cpout c2 vctrl lpf

* wire load
* The detector's and pump's outputs (up, upb, dn, dnb, phase_ok, cpout, c2) carry theirs
* inside those cells.
cw1 vbn vss {{cwire}}
cw2 vbp vss {{cwire}}
cw3 vmid vss {{cwire}}
cw4 fdiv vss {{cwire}}
cw11 vctrl vss {{cwire}}
.ends settle_core
"""

SETTLE_SAVED = ("v(ref_in)", "v(fdiv)", "v(vctrl)", "v(xcore.cpout)", "v(xcore.c2)", "v(p)",
                "v(xcore.up)", "v(xcore.dn)")


def lock_stop(first, stop, window, tolerance, interval, node="p"):
    """Control lines before and after tran that end the run once the loop holds still.

    From first on, every interval the divider's phase on node (in reference cycles) is
    checked over the window before the present time, and the run ends as soon as it has
    moved by less than tolerance (cycles) there, or at stop. The stretches are paused
    with stop when and resumed, so the run keeps its state and time step throughout.
    """
    if not (0 < window < first < stop and tolerance > 0 and interval > 0):
        raise BehaviourError("the lock check needs 0 < window < first < stop and a positive tolerance and interval")
    checks = math.ceil((stop - first) / interval) + 2
    before = [f"stop when time > {first:.6e}"]
    after = [
        "let checks = 0",
        f"while checks < {checks}",
        "let checks = checks + 1",
        "let last = time[length(time)-1]",
        f"if last >= {stop * (1 - 1e-9):.6e}",
        "break",
        "end",
        f"let since = last - {window:.6e}",
        # a failed meas keeps its old value, so both are reset to a wide swing first
        "let phase_high = 1",
        "let phase_low = -1",
        f"meas tran phase_high max v({node}) from=$&since to=$&last",
        f"meas tran phase_low min v({node}) from=$&since to=$&last",
        f"if phase_high - phase_low < {tolerance:.6e}",
        "echo lock check passed",
        "break",
        "end",
        "delete all",
        f"let next = last + {interval:.6e}",
        "stop when time > $&next",
        "resume",
        "end",
        "let settle_end = time[length(time)-1]",
        "print settle_end checks",
    ]
    return before, after


def settle_deck(header, netlist, kit, draws, fit, divide, capacitance, delay, codes, reference,
                release, stop, step, vmid, data="settle.txt", extra=(), check=None):
    """The settling run: bias, detector, pump and filter as transistors, ring and divider behavioural.

    codes maps the core's logic inputs (r0, r1, g0 to g3) to levels, reference is the
    reference source's pulse, and release the time at which the preset opens and the
    detector starts. With check, the two lists of lock_stop, the run ends once the loop holds
    still, and stop is only its longest length.
    """
    lines = ["Synthesizer settling run",
             f".include {header}", f".include {netlist}", f".include {kit}",
             draw_sink(draws), SETTLE_CORE.format(),
             "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}",
             f"vref ref_src 0 {reference}", "rref ref_src ref_in 50", "cpad ref_in 0 50f"]

    # logic inputs from kit cells
    lines += tie_levels()
    # Take preset from the first inverter of the release driver, and pfd_en and presetb from
    # its second, because they switch together and every kit cell costs run time.
    lines += drive.wave("release", f"pwl(0 0 {release:.6e} 0 {release + 30e-12:.6e} {{vdd}})", vdd="vbench")
    ports = " ".join("tie_high" if codes[name] else "tie_low" for name in ("r0", "r1", "g0", "g1", "g2", "g3"))
    lines += [f"xcore vdd 0 ref_in fdiv tie_high release release_b release tie_low {ports} phase_ok vctrl settle_core",
              "xok 0 vbench phase_ok phase_ok_out INVx1_ASAP7_75t_L"]
    lines += ring_and_divider(fit, divide, capacitance, delay, release)
    lines += list(extra)

    # start from the preset
    lines += [f".nodeset v(xcore.vbn)=0.37 v(xcore.vbp)=0.29 v(xcore.vmid)={vmid:.4f} "
              f"v(xcore.cpout)={vmid:.4f} v(xcore.c2)={vmid:.4f} v(vctrl)={vmid:.4f}",
              ".options rshunt=1e9",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"save {' '.join(SETTLE_SAVED)}",
              *(check[0] if check else []),
              f"tran 1p {stop:.6e} 0 {step:.3g}",
              *(check[1] if check else []),
              f"wrdata {data} {' '.join(SETTLE_SAVED)}",
              *(f"show {device} : delvtrand" for device in probe_devices(netlist)),
              "rusage time totiter traniter tranpoints",
              "echo SIMULATION DONE",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_lock_time(icp, fit, divide, values, offset, error, span, period, substeps=100, limit=20e-6):
    """Lock time after the first compared edge in a sampled model of the loop, or None.

    The pump's charge lands on C1 as an impulse at each comparison, and the filter and
    the divider's phase then run for one reference period. The loop starts from the
    preset with the ring offset (Hz) from N fref and the given phase error (s).
    """
    if not (icp > 0 and divide > 0 and period > 0 and span > 0):
        raise BehaviourError("Icp, N, period and span must be positive")
    c1, r2, c2, r3, c3 = (values[key] for key in ("C1", "R2", "C2", "R3", "C3"))
    slope = fit["a1"]
    v1 = v2 = v3 = 0.0
    lag = error
    dt = period / substeps
    errors = []
    for _ in range(int(limit / period)):
        errors.append(lag)
        v1 += icp * lag / c1
        for _ in range(substeps):
            i2 = (v1 - v2) / r2
            i3 = (v1 - v3) / r3
            v1 -= (i2 + i3) / c1 * dt
            v2 += i2 / c2 * dt
            v3 += i3 / c3 * dt
            lag -= (offset + slope * v3) / divide * period * dt
        if not abs(lag) < period:
            return None
        if len(errors) > span / period + 2 and len(errors) % 10 == 0:
            start = loopmeas.lock_start(np.arange(len(errors)) * period, np.array(errors), span, period)
            if start is not None:
                return start * period
    return None
