"""Trip points of the chopped comparator through the duty detector."""

import os
import re

import numpy as np

from pll import drive, spice, waves

PIN_LOAD = "BUFx16f_ASAP7_75t_L"
KIT_CELLS = (*drive.CELLS, PIN_LOAD)
TRIP_CELLS = drive.CELLS

# comparator clock of the logic, the reference divided by 4
FIRST_RISE = 20e-9
PERIOD = 16e-9
HIGH = 8e-9

# The logic samples out 8 ns after the rise, so the run pauses just before that to read it.
SAMPLE = 7.9e-9
READ_BEFORE = 10e-12

# time marks after each clock edge and pause, and the longest step between them
RISE_MARKS = tuple(index * 5e-12 for index in range(61)) + (400e-12, 500e-12, 700e-12)
EDGE_MARKS = tuple(index * 5e-12 for index in range(13)) + (100e-12, 150e-12, 200e-12)
MAX_STEP = 250e-12

# search of det - ref in each swap state
SPAN = 0.064
STEPS = 10
CHECK = 0.5e-3

DECK = """* Comparator trip points through the duty detector
.include {header}
.include {netlist}
.include {kit}

* supplies
Vdd vdd 0 {vdd}
Vcmp vddc 0 {vdd}

* Serializer pin
* A level source through 1 kOhm drives the pin with its 20 fF of wire. The serializer's clock
* buffer is left off, because a level near mid-supply would hold it at its trip point.
Vpin pin_src 0 dc {level:.6f}
Rpin pin_src pin 1k
Cpin pin 0 20f

* detector and comparator
Xdet vdd 0 pin det ref dutydet
Xcmp vddc 0 det ref clk swap out cmp

* logic's clock and swap through kit cells, and a kit input in place of the sampling flip-flop
{clock}
{swap}
Xsample 0 vdd out out_y {inverter}

* The operating point can leave the output latch at its balance, so it starts held at out low.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp.done)=0 v(xcmp.doneb)={vdd}

* Time marks
* One failed Newton step is fatal to BSIM-CMG here, so the corners of this source hold the time
* step short around every clock edge and level change, and the run takes long steps elsewhere.
Vmark mark 0 pwl({marks})
Rmark mark 0 1meg

.save v(det) v(ref) v(out) v(clk) v(pin) v(xcmp.valid) i(Vcmp)
.control
set num_threads=1
stop when time > {first_pause:.6e}
tran {step:.3e} {stop:.6e} 0 {max_step:.3e}
{search}
{measures}
echo SIMULATION DONE
.endc
.end
"""


class CmpError(spice.SimError):
    pass


def kit_text():
    """Kit cells that the deck calls: the logic drivers and the pin's load."""
    return "".join(spice.kit_cell(name) for name in KIT_CELLS)


def search_plan():
    """Pairs of decisions: (swap state, role), where role is 'end', 'search', 'above' or 'below'.

    The states alternate pair by pair as the logic's trim does. Each pair's first decision is
    dropped so the detector settles after the level changes, and the second is read. The
    first pair of each state sits at the low end of the span and gives the out level that
    reads below the trip point, so the search holds for either polarity.
    """
    plan = [(0, "end"), (1, "end")]
    for _ in range(STEPS):
        plan += [(0, "search"), (1, "search")]
    for role in ("above", "below"):
        plan += [(0, role), (1, role)]
    return plan


def rise_time(decision):
    return FIRST_RISE + decision * PERIOD


def pause_time(pair):
    """Time at which the read decision of a pair is taken."""
    return rise_time(2 * pair + 1) + SAMPLE


def level_lines(state, role, half):
    """Control lines that set the pin source and swap for a pair."""
    offset = {"end": f" - {SPAN:.6e}", "search": "", "above": f" + {CHECK:.6e}", "below": f" - {CHECK:.6e}"}[role]
    middle = "0" if role == "end" else f"mid{state}"
    swap = f"{2 * half:.6f}" if state else "0"
    return [f"let level = {half:.6f} + {middle}{offset}",
            "alter vpin dc = $&level",
            f"alter vsrc_swap dc = {swap}"]


def search_control(plan, half):
    """Unrolled control lines of the search: read each pair's decision, then set the next pair."""
    lines = [f"let lo{state} = {-SPAN:.6e}" for state in (0, 1)]
    lines += [f"let hi{state} = {SPAN:.6e}" for state in (0, 1)]
    lines += ["let mid0 = 0", "let mid1 = 0", "let low0 = 0", "let low1 = 0"]
    for pair, (state, role) in enumerate(plan):
        lines += ["delete all", f"let out_{pair} = v(out)[length(time)-1]", f"print out_{pair}",
                  f"let high = out_{pair} gt {half:.6f}"]
        if role == "end":
            lines += [f"let low{state} = high"]
        elif role == "search":
            lines += [f"if high = low{state}",
                      f"let lo{state} = mid{state}",
                      "else",
                      f"let hi{state} = mid{state}",
                      "end",
                      f"let mid{state} = (lo{state} + hi{state}) / 2"]
        if pair + 1 < len(plan):
            lines += level_lines(*plan[pair + 1], half)
            lines += [f"stop when time > {pause_time(pair + 1):.6e}"]
        lines += ["resume"]
    return "\n".join(lines)


def measure_control(plan, half):
    """Measures of det and ref before each read decision, its delay, kickback, and the comparator's supply."""
    lines = []
    for pair in range(len(plan)):
        at = rise_time(2 * pair + 1) - READ_BEFORE
        lines += [f"meas tran det_{pair} find v(det) at={at:.6e}",
                  f"meas tran ref_{pair} find v(ref) at={at:.6e}",
                  f"meas tran delay_{pair} trig v(clk) val={half:.4f} rise={2 * pair + 2} "
                  f"targ v(xcmp.valid) val={half:.4f} rise={2 * pair + 2}"]

    # kickback of the first decision, before any level change
    base = FIRST_RISE - READ_BEFORE
    after = rise_time(1) - READ_BEFORE
    for node in ("det", "ref"):
        lines += [f"meas tran {node}_base find v({node}) at={base:.6e}",
                  f"meas tran {node}_next find v({node}) at={after:.6e}",
                  f"meas tran {node}_max max v({node}) from={FIRST_RISE:.6e} to={after:.6e}",
                  f"meas tran {node}_min min v({node}) from={FIRST_RISE:.6e} to={after:.6e}"]
    lines += [f"meas tran supply_a avg i(vcmp) from={FIRST_RISE:.6e} to={rise_time(2 * len(plan)):.6e}"]
    return "\n".join(lines)


def mark_times(plan):
    """Times that start a short step: each clock edge and each pause that changes the level."""
    rises = [rise_time(decision) for decision in range(2 * len(plan))]
    others = [rise + HIGH for rise in rises] + [pause_time(pair) for pair in range(len(plan))]
    times = [start - 5e-12 + mark for start in rises for mark in RISE_MARKS]
    times += [start - 5e-12 + mark for start in others for mark in EDGE_MARKS]
    return sorted(times)


def pwl_marks(times):
    return " ".join(f"{time:.6e} {1e-3 * (index % 2):g}" for index, time in enumerate([0.0, *times]))


def deck_text(header, netlist, kit, vdd, plan=None):
    plan = plan or search_plan()
    half = vdd / 2
    if plan[0] != (0, "end"):
        raise CmpError("a search plan starts with the low end of swap state 0")
    clock = drive.wave("clk", f"pulse(0 {vdd} {FIRST_RISE:.6e} 20p 20p {HIGH - 20e-12:.6e} {PERIOD:.6e})")
    swap = drive.wave("swap", "dc 0")
    return DECK.format(header=header, netlist=netlist, kit=kit, vdd=vdd, level=half - SPAN,
                       clock="\n".join(clock), swap="\n".join(swap), inverter=drive.INVERTER,
                       marks=pwl_marks(mark_times(plan)),
                       first_pause=pause_time(0), step=1e-12, stop=rise_time(2 * len(plan)),
                       max_step=MAX_STEP, search=search_control(plan, half), measures=measure_control(plan, half))


def decisions_from(values, plan, vdd):
    """Each read decision: pair, swap state, role, det - ref in V, out as a bool and its delay in s."""
    decisions = []
    for pair, (state, role) in enumerate(plan):
        keys = (f"out_{pair}", f"det_{pair}", f"ref_{pair}", f"delay_{pair}")
        missing = [key for key in keys if key not in values]
        if missing:
            raise CmpError(f"decision {pair} has no {', '.join(missing)}")
        out = values[f"out_{pair}"]
        if 0.2 * vdd < out < 0.8 * vdd:
            raise CmpError(f"decision {pair}: out is {out:.3f} V, not a logic level")
        decisions.append({"pair": pair, "swap": state, "role": role,
                          "input_v": values[f"det_{pair}"] - values[f"ref_{pair}"],
                          "out": out > vdd / 2, "delay_s": values[f"delay_{pair}"]})
    return decisions


def low_level(decisions, state):
    """Out of one swap state's end decision, the level that reads below the trip point."""
    ends = [item for item in decisions if item["swap"] == state and item["role"] == "end"]
    if len(ends) != 1:
        raise CmpError(f"swap state {state} has {len(ends)} end decisions, not one")
    return ends[0]["out"]


def trip_point(decisions, state):
    """Trip point (V), bracket width and polarity of one swap state, from its end and search decisions.

    The polarity is True where a high out reads det - ref above the trip point.
    """
    low = low_level(decisions, state)
    chosen = [item for item in decisions if item["swap"] == state and item["role"] in ("end", "search")]
    above = [item["input_v"] for item in chosen if item["out"] != low]
    below = [item["input_v"] for item in chosen if item["out"] == low]
    if not above:
        raise CmpError(f"swap state {state}: every search decision read as at the low end, "
                       f"so the trip point lies above +{SPAN * 1e3:.0f} mV or below -{SPAN * 1e3:.0f} mV")
    last_below, first_above = max(below), min(above)
    if last_below >= first_above:
        raise CmpError(f"swap state {state}: decisions cross, below at {last_below * 1e3:.3f} mV "
                       f"and above at {first_above * 1e3:.3f} mV")
    return (last_below + first_above) / 2, first_above - last_below, not low


def checks(decisions, trips):
    """Each check decision and whether it reads the side of the trip point that the design gives.

    By design out is high above the trip point with swap low and below it with swap high.
    """
    results = []
    for item in decisions:
        if item["role"] not in ("above", "below"):
            continue
        above = item["input_v"] > trips[item["swap"]]
        expected = above if item["swap"] == 0 else not above
        results.append({**item, "distance_v": item["input_v"] - trips[item["swap"]],
                        "correct": item["out"] == expected})
    return results


def kickback(values):
    """Kickback at det and ref in V: peak excursion and what is left at the next decision."""
    figures = {}
    for node in ("det", "ref"):
        keys = [f"{node}_{name}" for name in ("base", "next", "max", "min")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise CmpError(f"kickback measures {', '.join(missing)} missing")
        base, after, high, low = (values[key] for key in keys)
        figures[f"{node}_peak_v"] = max(high - base, base - low)
        figures[f"{node}_left_v"] = after - base
    figures["difference_left_v"] = figures["det_left_v"] - figures["ref_left_v"]
    return figures


def read_header_seed(header):
    with open(header) as handle:
        seeds = spice.SEED_LINE.findall(handle.read())
    if len(seeds) != 1:
        raise CmpError(f"{header} has no single .option seed line")
    return int(seeds[0])


def check_kit(kit, cells=TRIP_CELLS):
    with open(kit) as handle:
        text = handle.read()
    missing = [name for name in cells
               if not re.search(rf"^\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise CmpError(f"{kit} lacks kit cells {', '.join(missing)}")


def trip_points(workdir, header, netlist, kit, seed, corner, vdd, design_polarity=True):
    """Trip points of det - ref (V) in each swap state, from one run of the detector and comparator.

    header is a seeded header of the corner and netlist holds dutydet and cmp. kit must hold
    the kit cells of drive.CELLS. The result also carries the read decisions, whether each
    state's polarity is the design's (polarity_ok), the decisions 0.5 mV either side of each
    trip point (checks), the longest delay from clk to a decision, the kickback of the first
    decision and the comparator's supply power. A swap state whose polarity is not the
    design's raises CmpError unless design_polarity is False, because its trim would run away.
    """
    if read_header_seed(header) != seed:
        raise CmpError(f"{header} is not seeded with {seed}")
    check_kit(kit)
    header, netlist, kit = (os.path.abspath(path) for path in (header, netlist, kit))
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {spice.OSDI}\n")
    plan = search_plan()
    name = f"cmp_trip_{corner}_seed{seed}"

    before = os.times()
    log = spice.run(deck_text(header, netlist, kit, vdd, plan), workdir, name)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    values = spice.measures(log)
    decisions = decisions_from(values, plan, vdd)
    swap0, width0, rising0 = trip_point(decisions, 0)
    swap1, width1, rising1 = trip_point(decisions, 1)
    if "supply_a" not in values:
        raise CmpError("the comparator's supply current was not measured")
    if design_polarity and not (rising0 and not rising1):
        raise CmpError(f"seed {seed} at {corner}: out is high {'above' if rising0 else 'below'} the trip point "
                       f"with swap low and {'above' if rising1 else 'below'} it with swap high, "
                       f"against above and below by design")
    return {"swap0": swap0, "swap1": swap1, "resolution_v": max(width0, width1),
            "decisions": decisions, "cpu_s": cpu,
            "polarity_ok": rising0 and not rising1, "rising": (rising0, rising1),
            "delay_s": max(item["delay_s"] for item in decisions),
            "checks": checks(decisions, (swap0, swap1)),
            "kickback": kickback(values), "power_w": -values["supply_a"] * vdd}


# duty step at the pin
PIN_PERIOD = 250e-12
PIN_EDGE = 30e-12
STEP_AT = 6e-9
STEP_DUTY = 0.01
SETTLE_SPAN = 40e-9
SETTLE_TOLERANCE = 0.1e-3
SETTLE_MAX_STEP = 5e-12

STEP_DECK = """* Duty detector step
.include {header}
.include {netlist}
.include {kit}

Vdd vdd 0 {vdd}

* Pin clock from a source through 1 kOhm, stepped from 50 to 51 %
Vpin pin_src 0 {clock}
Rpin pin_src pin 1k

* pin load: the serializer's clock buffer and 20 fF of wire
Cpin pin 0 20f
Xload pin 0 vdd load {pin_load}
Cload load 0 5f

* detector and idle comparator
Xdet vdd 0 pin det ref dutydet
Xcmp vdd 0 det ref idle idle out cmp
{idle}

.ic v(xdet.n1)={half:.4f} v(det)={half:.4f}
.save v(det)
.control
set num_threads=1
tran {step:.3e} {stop:.6e} 0 {max_step:.3e}
set wr_singlescale
wrdata {data} v(det)
echo SIMULATION DONE
.endc
.end
"""


def clock_pwl(vdd, stop, high_before, high_after, change):
    """A pin clock whose high time changes from the first period that starts at change."""
    points = [(0.0, 0.0)]
    start = PIN_EDGE
    while start < stop:
        high = high_after if start >= change else high_before
        points += [(start, 0.0), (start + PIN_EDGE, vdd), (start + high, vdd), (start + high + PIN_EDGE, 0.0)]
        start += PIN_PERIOD
    return "pwl(" + " ".join(f"{time:.5e} {value:g}" for time, value in points) + ")"


def step_deck(header, netlist, kit, vdd, data):
    stop = STEP_AT + SETTLE_SPAN
    half_period = PIN_PERIOD / 2
    clock = clock_pwl(vdd, stop, half_period, half_period + STEP_DUTY * PIN_PERIOD, STEP_AT)
    return STEP_DECK.format(header=header, netlist=netlist, kit=kit, vdd=vdd, half=vdd / 2, clock=clock,
                            pin_load=PIN_LOAD, idle="\n".join(drive.wave("idle", "dc 0")), step=1e-12,
                            stop=stop, max_step=SETTLE_MAX_STEP, data=data)


def period_average(time, value, period, grid=1e-12):
    """Mean of value over the period that ends at each point of a uniform grid, from the first full period."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or time[-1] - time[0] < 2 * period:
        raise CmpError("the step response needs equal arrays that span two periods or more")
    uniform = np.arange(time[0], time[-1], grid)
    sampled = np.interp(uniform, time, value)
    width = int(round(period / grid))
    running = np.convolve(sampled, np.ones(width) / width, mode="valid")
    return uniform[width - 1:], running


def settling_time(time, difference, final, start, tolerance=SETTLE_TOLERANCE):
    """Time after start from which difference stays within tolerance of final, or None if it never does."""
    if len(time) != len(difference) or len(time) < 2:
        raise CmpError("the step response needs equal time and value arrays of two points or more")
    outside = [moment for moment, value in zip(time, difference) if moment >= start and abs(value - final) > tolerance]
    if not outside:
        return 0.0
    last = max(outside)
    if last >= time[-1]:
        return None
    return last - start


def detector_step(workdir, header, netlist, kit, corner, vdd):
    """Settling of det after a 1 % duty step at the pin: the step (V), settling time (s), the
    peak-to-peak ripple of det over the last 2 ns (V) and CPU.

    det is averaged over each pin period, so its ripple drops out. The run starts with det at
    mid-supply, and what is left of that start counts in the settling time.
    """
    check_kit(kit, KIT_CELLS)
    header, netlist, kit = (os.path.abspath(path) for path in (header, netlist, kit))
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {spice.OSDI}\n")
    name = f"dutydet_step_{corner}"
    data = f"{name}.txt"

    started = os.times()
    spice.run(step_deck(header, netlist, kit, vdd, data), workdir, name)
    ended = os.times()
    cpu = (ended.children_user - started.children_user) + (ended.children_system - started.children_system)

    wave = waves.read_wrdata(os.path.join(workdir, data), ["det"])
    time, average = period_average(wave["time"], wave["det"], PIN_PERIOD)
    before = average[(time > STEP_AT - 0.5e-9) & (time <= STEP_AT)]
    final = average[time >= time[-1] - 4e-9]
    if before.size == 0 or final.size == 0:
        raise CmpError("the step response has no points before the step or at its end")
    settle = settling_time(list(time), list(average), float(final.mean()), STEP_AT)
    tail = wave["det"][wave["time"] >= wave["time"][-1] - 2e-9]
    return {"step_v": float(final.mean() - before.mean()), "settle_s": settle,
            "ripple_v": float(tail.max() - tail.min()), "cpu_s": cpu}
