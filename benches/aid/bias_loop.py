#!/usr/bin/env python3
"""Reference loop margin of the bias."""

import argparse
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from pll import spice  # noqa: E402

# Nf closes the vbn loop from vd, so its gate is where the loop is opened.
BREAK = re.compile(r"^(Nf\s+\S+\s+)vd(\s)", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
COLUMNS = ("frequency", "real(loop)", "imag(loop)")

DECK = """* Bias loop gain
.include {header}
.include {netlist}
.include {opened}
Vdd vdd 0 {{vdd}}
Ren vdd en 1k
Cen en 0 1f
Xb vdd 0 en vbn vbp vmid vd vdx bias_loop

* the loop is closed at DC through Lb and driven at AC through Cb
Lb vd vdx 1e9
Cb vdx inject 1
Vinject inject 0 dc 0 ac 1

* low-pass with the bypass {state}
Xf vdd 0 preset presetb boost vbn vmid vbnf vmidf bfilt
R{preset_tie} preset 1k
Cpre preset 0 1f
R{presetb_tie} presetb 1k
Cpreb presetb 0 1f
Rbst 0 boost 1k
Cbst boost 0 1f

* gate loads of the pump and the ring
Nln vdd vbn 0 0 nmos_lvt l=40n nfin=20
Nlm vdd vmid tm 0 nmos_lvt l=20n nfin=48
Rlm tm 0 {{10k*rscale}}
Nlr vdd vbnf 0 0 nmos_lvt l=40n nfin=70
Nlt vdd vmidf tt 0 nmos_lvt l=40n nfin=4
Rlt tt 0 {{20k*rscale}}

.nodeset v(vbn)=0.38 v(vbnf)=0.38 v(vbp)=0.26 v(vmid)=0.42 v(vmidf)=0.42 v(vd)=0.17 v(vdx)=0.17
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vbn_v = v(vbn)
print vbn_v
ac dec 40 1e3 1e11
let loop = -v(vd)/v(vdx)
wrdata {data} real(loop) imag(loop)
echo SIMULATION DONE
.endc
.end
"""


class LoopError(ValueError):
    pass


def opened_bias(netlist_text):
    """The bias cell with Nf's gate on a port of its own (vdx), the loop's break."""
    match = SUBCKT.search(netlist_text)
    if not match:
        raise LoopError("cell bias is not in the netlist")
    body, count = BREAK.subn(r"\1vdx\2", match.group(2))
    if count != 1:
        raise LoopError(f"found {count} gates of Nf on vd in the bias cell, not one")
    return f".subckt bias_loop {match.group(1).strip()} vd vdx\n{body}.ends bias_loop\n"


def phase_margin(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain sampled over frequency.

    loop is the return ratio, positive at low frequency for a negative feedback loop. The
    first crossing of unity magnitude counts, and the phase is unwrapped from the low end.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.size != loop.size:
        raise LoopError("the loop gain needs matching frequency and gain vectors of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the loop gain has a non-finite value or an unordered frequency")
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {loop[0]:.4g}, not a negative feedback loop above one")
    magnitude = np.log10(np.abs(loop))
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise LoopError("the loop gain never falls to unity")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logf = np.log10(frequency)
    unity = 10 ** (logf[index - 1] + fraction * (logf[index] - logf[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(unity), float(180.0 + at_unity)


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of the loop's two parts."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    if names != list(COLUMNS) or data.shape[1] != len(COLUMNS):
        raise LoopError(f"{path} holds {names}, not {' '.join(COLUMNS)}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    workdir = os.path.join(spice.ROOT, "build", "aid", f"bias_loop_{args.corner}")
    header, netlist = spice.setup(workdir, args.corner)
    with open(netlist) as handle:
        opened = os.path.join(workdir, "bias_loop.spice")
        with open(opened, "w") as out:
            out.write(opened_bias(handle.read()))
    print(f"bias loop gain at {args.corner}, seed {spice.run_seed()}, in {workdir}", flush=True)

    # run with the bypass closed, then open
    for state, ties in (("closed", ("vdd", "0")), ("open", ("0", "vdd"))):
        name = f"loop_{state}"
        deck = DECK.format(header=header, netlist=netlist, opened=opened, state=state,
                           preset_tie=f"pre {ties[0]}", presetb_tie=f"preb {ties[1]}", data=f"{name}.txt")
        spice.run(deck, workdir, name)
        unity, margin = phase_margin(*read_loop(os.path.join(workdir, f"{name}.txt")))
        print(f"bypass {state}: unity gain at {unity / 1e6:.3f} MHz, phase margin {margin:.1f} degrees", flush=True)
        print(f"unity_{state}_mhz = {unity / 1e6:.4f}")
        print(f"margin_{state}_deg = {margin:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
