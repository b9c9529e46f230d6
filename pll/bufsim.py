"""Output buffer runs at trim codes"""

import math
import re

from pll import dccmeas, drive

LOAD_CELL = "BUFx16f_ASAP7_75t_L"
SWEEP_PERIOD = 250e-12
EDGE = 25e-12
DELAY = 50e-12
# Maximum step by corner, and the step that a deck repeats at after "timestep too small".
# With the binary-leg buffer 14 of 55 sweep runs stalled at 2 ps at ff (-40 C) on the
# source's first edge. The ladder buffer's decks ran at 2 ps at ff without a stall (sweep of
# seed 1, case decks of seeds 2 and 3), with high times within 0.1 ps of 1 ps runs.
STEPS = {"tt": "2p", "ss": "2p", "ff": "2p"}
FINER = "1p"
# periods left to settle after the operating point, then periods measured
SETTLE_PERIODS = 1
MEASURE_PERIODS = 1
TRIM_BITS = 9

# The driver, tap copy and buffer lead every deck in the same order, because the threshold
# draws follow the netlist order and the buffer must draw the same offsets in each run.
FRONT = """* supplies
Vsup vdd 0 {{vdd}}
Vbuffer vdd_buffer 0 {{vdd}}

{lead}

* ring tap copy from a pulse through a source resistance
Vpulse source 0 pulse(0 {{vdd}} {delay} {edge} {edge} {width} {period})
Rsource source tap 3k
Xtap 0 vdd tap tap_b INVx2_ASAP7_75t_L
Ntp1 tap_mid tap_b vdd vdd pmos_lvt l=40n nfin=4 delvtrand={{agauss(0,vtsigma,1)}} $ copy of the ring's tap
Ntn1 tap_mid tap_b 0 0 nmos_lvt l=40n nfin=3 delvtrand={{agauss(0,vtsigma,1)}} $ copy of the ring's tap
Ntp2 in tap_mid vdd vdd pmos_lvt l=40n nfin=12 delvtrand={{agauss(0,vtsigma,1)}} $ copy of the ring's tap
Ntn2 in tap_mid 0 0 nmos_lvt l=40n nfin=9 delvtrand={{agauss(0,vtsigma,1)}} $ copy of the ring's tap
Cpresc in 0 1.1f
Cw_tap tap_mid 0 {{cwire}}

* buffer and serializer pin
Xbuffer vdd_buffer 0 in out {trim_nets} outbuf
Xload out 0 vdd load_out {load}
Cload load_out 0 2f
Cpin out 0 20f

* trim bits through a logic output's resistance and capacitance
{trim}"""


def trim_lines(code):
    """Sources, 1 kOhm and 0.5 fF on each trim bit, at a sign-magnitude code's levels."""
    lines = []
    for bit, high in enumerate(code_bits(code)):
        level = "{vdd}" if high else "0"
        lines += [f"Vt{bit} t{bit}_source 0 {level}",
                  f"Rt{bit} t{bit}_source t{bit} 1k",
                  f"Ct{bit} t{bit} 0 0.5f"]
    return "\n".join(lines)


def code_bits(code):
    """Trim bits t0..t8 of a signed code: t8 high for a positive code, t7..t0 its magnitude."""
    if not isinstance(code, int) or abs(code) > 255:
        raise ValueError(f"trim code {code!r} is not a whole number within 255")
    return drive.bits(abs(code), 8) + [1 if code > 0 else 0]


def pulse_width(duty, period, skew):
    """Source pulse width for a given duty at the buffer input.

    The driver and the tap copy invert three times, so the input's high time is the
    source's low time plus the chain's skew.
    """
    width = (1.0 - duty) * period + skew - EDGE
    if not 0 < width < period - 2 * EDGE:
        raise ValueError(f"duty {duty} at {period * 1e12:.0f} ps needs a pulse width of {width * 1e12:.1f} ps")
    return width


def front(width, period, code=0, lead=""):
    nets = " ".join(f"t{bit}" for bit in range(TRIM_BITS))
    return FRONT.format(delay=f"{DELAY:.6g}", edge=f"{EDGE:.6g}", width=f"{width:.6g}", lead=lead,
                        period=f"{period:.6g}", trim_nets=nets, load=LOAD_CELL, trim=trim_lines(code))


def cell_draws(netlist_text, cell):
    """Threshold draws of one instance of a cell: its agauss calls."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"cell {cell} is not in the netlist")
    return len(re.findall(r"agauss\(", match.group(0), re.IGNORECASE))


def draw_lead(count):
    """Resistors that take count draws ahead of the buffer, where another deck places the comparator.

    The comparator's trip-point deck draws its offsets first, so every buffer deck first
    takes as many draws as the comparator, and the chain deck can place the comparator there
    and keep the buffer's offsets of the other decks. The resistors hang on their own node.
    """
    lines = ["* draws in place of the comparator's"]
    lines += [f"Rdraw{index} draw 0 {{1e9*(1+0*agauss(0,vtsigma,1))}}" for index in range(count)]
    return "\n".join(lines)


def kit_text():
    return drive.kit_text(extra=(LOAD_CELL,))


def stop_time(period):
    return DELAY + (SETTLE_PERIODS + MEASURE_PERIODS + 0.1) * period


def run_lines(name, code, width, period, vdd, step):
    """Control lines of one run: set the code and the source, run, count edges, measure."""
    lines = []
    for bit, high in enumerate(code_bits(code)):
        lines.append(f"alter vt{bit} dc = {vdd if high else 0}")
    lines.append(f"alter @vpulse[pulse] = [ 0 {vdd} {DELAY:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {period:.6g} ]")
    lines.append(f"tran {step} {stop_time(period):.6g} 0 {step}")

    # Count the pin's crossings first, because a failed measure keeps its old value. The count
    # is a mean times a length, so it is compared half a crossing below the whole number.
    half = vdd / 2
    start = DELAY + SETTLE_PERIODS * period
    lines += [f"let above = v(out) gt {half}",
              "let samples = length(above)",
              "let edges = mean(abs(above[1,samples-1] - above[0,samples-2]))*(samples-1)",
              f"echo {name}_edges = $&edges",
              f"if edges gt {2 * (SETTLE_PERIODS + MEASURE_PERIODS) - 1.5}"]
    for node, label in (("out", "out"), ("in", "in")):
        for index in range(1, MEASURE_PERIODS + 1):
            lines.append(f"meas tran {name}_{label}_rise{index} when v({node})={half} rise={index} td={start:.6g}")
            lines.append(f"meas tran {name}_{label}_fall{index} when v({node})={half} fall={index} td={start:.6g}")
    lines += ["end", f"meas tran {name}_mean avg v(out) from={start:.6g} to={start + MEASURE_PERIODS * period:.6g}",
              "destroy all"]
    return lines


def crossings(values, name, label, edge):
    times = []
    for index in range(1, MEASURE_PERIODS + 1):
        key = f"{name}_{label}_{edge}{index}"
        if key not in values:
            raise ValueError(f"measure {key} is missing")
        times.append(values[key])
    return times


class StuckPin(ValueError):
    pass


def result(values, name, period):
    """Duty in %, high time in s and mean pin voltage of one run, from its measures."""
    key = f"{name}_edges"
    if key not in values:
        raise ValueError(f"measure {key} is missing")
    edges = values[key]
    if not edges > 2 * (SETTLE_PERIODS + MEASURE_PERIODS) - 1.5:
        raise StuckPin(f"{name}: the pin toggles {edges:g} times in the run, so the buffer does not pass the clock")
    out = dccmeas.high_time(crossings(values, name, "out", "rise"), crossings(values, name, "out", "fall"), period)
    source = dccmeas.high_time(crossings(values, name, "in", "rise"), crossings(values, name, "in", "fall"), period)
    mean = values.get(f"{name}_mean")
    if mean is None or not math.isfinite(mean):
        raise ValueError(f"measure {name}_mean is missing")
    return {"high": out, "duty": 100 * out / period, "input_duty": 100 * source / period, "mean": mean}


DECK = """* {title}, seed {seed}
.include {header}
.include {netlist}
.include {kit}

{front}
{extra}
* Shunt every node with 1 GOhm, because the operating point failed without at ff (-40 C) for
* most codes. No node of these decks is held at a level through a high resistance.
.options rshunt=1e9{op_options}
.control
set num_threads=1
{runs}
echo SIMULATION DONE
.endc
.end
"""


def deck(title, header, netlist, kit, seed, runs, vdd, lead, step, quick_op=True):
    """A deck of one buffer that runs each (name, code, width, period) in turn from its operating point."""
    if not runs:
        raise ValueError("no runs")
    _, code, width, period = runs[0]
    lines = []
    for name, code, width, period in runs:
        lines += run_lines(name, code, width, period, vdd, step)
    return DECK.format(title=title, seed=seed, header=header, netlist=netlist, kit=kit,
                       front=front(width, period, code, lead), extra="", runs="\n".join(lines),
                       op_options=QUICK_OP if quick_op else "")


# Go from Newton straight to source stepping. Gmin stepping failed at every code of the
# sweep at tt (seed 1) and cost two thirds of each run's CPU before source stepping solved it.
# A deck that fails this way is repeated with gmin stepping.
QUICK_OP = " gminsteps=0"


# comparator clock of the chain run: a decision in each swap state
CHAIN_RISES = (0.8e-9, 1.9e-9)
CHAIN_HIGH = 0.5e-9
CHAIN_READ = 0.45e-9

CHAIN = """* detector and comparator on the pin
Xdet vdd 0 out det ref dutydet
{clock}
{swap}
Xsample 0 vdd cmp_out cmp_y {inverter}
.ic v(det)={mean:.6f} v(xdet.n1)={mean:.6f}"""


def chain_deck(header, netlist, kit, seed, code, width, period, vdd, mean, step, quick_op=True):
    """Buffer, detector and comparator at one code, with the detector started at the pin's mean."""
    clock = drive.wave("clk", f"pwl(0 0 {CHAIN_RISES[0]:.6g} 0 {CHAIN_RISES[0] + 20e-12:.6g} {vdd} "
                              f"{CHAIN_RISES[0] + CHAIN_HIGH:.6g} {vdd} {CHAIN_RISES[0] + CHAIN_HIGH + 20e-12:.6g} 0 "
                              f"{CHAIN_RISES[1]:.6g} 0 {CHAIN_RISES[1] + 20e-12:.6g} {vdd})")
    swap_time = CHAIN_RISES[0] + CHAIN_HIGH + 100e-12
    swap = drive.wave("swap", f"pwl(0 0 {swap_time:.6g} 0 {swap_time + 20e-12:.6g} {vdd})")
    extra = CHAIN.format(clock="\n".join(clock), swap="\n".join(swap), inverter=drive.INVERTER, mean=mean)
    lead = "* comparator, drawn first as in its trip-point deck\nXcmp vdd 0 det ref clk swap cmp_out cmp"
    lines = [f"tran {step} {CHAIN_RISES[1] + CHAIN_READ + 20e-12:.6g} 0 {step}"]
    for index, rise in enumerate(CHAIN_RISES):
        at = rise + CHAIN_READ
        lines += [f"meas tran chain_out{index} find v(cmp_out) at={at:.6g}",
                  f"meas tran chain_det{index} find v(det) at={rise - 10e-12:.6g}",
                  f"meas tran chain_ref{index} find v(ref) at={rise - 10e-12:.6g}"]
    return DECK.format(title="Corrector bench chain", seed=seed, header=header, netlist=netlist, kit=kit,
                       front=front(width, period, code, lead), extra=extra, runs="\n".join(lines),
                       op_options=QUICK_OP if quick_op else "")


def chain_decisions(values, vdd):
    """Comparator output and det - ref of each swap state's decision in a chain run."""
    decisions = []
    for swap in range(len(CHAIN_RISES)):
        keys = [f"chain_{name}{swap}" for name in ("out", "det", "ref")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise ValueError(f"chain measures {', '.join(missing)} missing")
        out = values[keys[0]]
        if 0.2 * vdd < out < 0.8 * vdd:
            raise ValueError(f"chain decision at swap {swap}: out is {out:.3f} V, not a logic level")
        decisions.append({"swap": swap, "out": int(out > vdd / 2), "input_v": values[keys[1]] - values[keys[2]]})
    return decisions
