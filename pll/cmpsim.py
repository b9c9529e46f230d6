"""Trip points of the chopped comparator through the duty detector."""

import os
import re

from pll import drive, spice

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
MARKS = tuple(index * 5e-12 for index in range(31)) + (200e-12, 300e-12)
MAX_STEP = 100e-12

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

* Time marks
* One failed Newton step is fatal to BSIM-CMG here, so the corners of this source hold the time
* step short around every clock edge and level change, and the run takes long steps elsewhere.
Vmark mark 0 pwl({marks})
Rmark mark 0 1meg

.save v(det) v(ref) v(out) v(clk) v(pin) i(Vcmp)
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
    """Pairs of decisions: (swap state, role), where role is 'search', 'above' or 'below'.

    The states alternate pair by pair as the logic's trim does. Each pair's first decision is
    dropped so the detector settles after the level changes, and the second is read.
    """
    plan = []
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
    offset = {"search": "", "above": f" + {CHECK:.6e}", "below": f" - {CHECK:.6e}"}[role]
    swap = f"{2 * half:.6f}" if state else "0"
    return [f"let level = {half:.6f} + mid{state}{offset}",
            "alter vpin dc = $&level",
            f"alter vsrc_swap dc = {swap}"]


def search_control(plan, half):
    """Unrolled control lines of the search: read each pair's decision, then set the next pair.

    In state 0 a high out puts det - ref above the trip point, in state 1 below it.
    """
    lines = [f"let lo{state} = {-SPAN:.6e}" for state in (0, 1)]
    lines += [f"let hi{state} = {SPAN:.6e}" for state in (0, 1)]
    lines += ["let mid0 = 0", "let mid1 = 0"]
    for pair, (state, role) in enumerate(plan):
        lines += ["delete all", f"let out_{pair} = v(out)[length(time)-1]", f"print out_{pair}"]
        if role == "search":
            above, below = ("hi", "lo") if state == 0 else ("lo", "hi")
            lines += [f"if out_{pair} > {half:.6f}",
                      f"let {above}{state} = mid{state}",
                      "else",
                      f"let {below}{state} = mid{state}",
                      "end",
                      f"let mid{state} = (lo{state} + hi{state}) / 2"]
        if pair + 1 < len(plan):
            lines += level_lines(*plan[pair + 1], half)
            lines += [f"stop when time > {pause_time(pair + 1):.6e}"]
        lines += ["resume"]
    return "\n".join(lines)


def measure_control(plan):
    """Measures of det and ref before each read decision, kickback, and the comparator's supply."""
    lines = []
    for pair in range(len(plan)):
        at = rise_time(2 * pair + 1) - READ_BEFORE
        lines += [f"meas tran det_{pair} find v(det) at={at:.6e}",
                  f"meas tran ref_{pair} find v(ref) at={at:.6e}"]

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
    starts = []
    for decision in range(2 * len(plan)):
        starts += [rise_time(decision), rise_time(decision) + HIGH]
    starts += [pause_time(pair) for pair in range(len(plan))]
    return sorted(start - 5e-12 + mark for start in starts for mark in MARKS)


def pwl_marks(times):
    return " ".join(f"{time:.6e} {1e-3 * (index % 2):g}" for index, time in enumerate([0.0, *times]))


def deck_text(header, netlist, kit, vdd, plan=None):
    plan = plan or search_plan()
    half = vdd / 2
    clock = drive.wave("clk", f"pulse(0 {vdd} {FIRST_RISE:.6e} 20p 20p {HIGH - 20e-12:.6e} {PERIOD:.6e})")
    swap = drive.wave("swap", "dc 0")
    return DECK.format(header=header, netlist=netlist, kit=kit, vdd=vdd, level=half,                        clock="\n".join(clock), swap="\n".join(swap), inverter=drive.INVERTER, marks=pwl_marks(mark_times(plan)),
                       first_pause=pause_time(0), step=1e-12, stop=rise_time(2 * len(plan)),
                       max_step=MAX_STEP, search=search_control(plan, half), measures=measure_control(plan))


def decisions_from(values, plan, vdd):
    """Each read decision: pair, swap state, role, det - ref in V and out as a bool."""
    decisions = []
    for pair, (state, role) in enumerate(plan):
        keys = (f"out_{pair}", f"det_{pair}", f"ref_{pair}")
        missing = [key for key in keys if key not in values]
        if missing:
            raise CmpError(f"decision {pair} has no {', '.join(missing)}")
        out = values[f"out_{pair}"]
        if 0.2 * vdd < out < 0.8 * vdd:
            raise CmpError(f"decision {pair}: out is {out:.3f} V, not a logic level")
        decisions.append({"pair": pair, "swap": state, "role": role,
                          "input_v": values[f"det_{pair}"] - values[f"ref_{pair}"],
                          "out": out > vdd / 2})
    return decisions


def is_above(decision):
    """Whether a decision reads det - ref above the trip point of its swap state."""
    return decision["out"] if decision["swap"] == 0 else not decision["out"]


def trip_point(decisions, state):
    """Trip point (V) and its bracket width of one swap state, from its search decisions."""
    chosen = [item for item in decisions if item["swap"] == state and item["role"] == "search"]
    above = [item["input_v"] for item in chosen if is_above(item)]
    below = [item["input_v"] for item in chosen if not is_above(item)]
    if not above or not below:
        side = "below" if not above else "above"
        raise CmpError(f"swap state {state}: every search decision read {side} the trip point, "
                       f"which lies outside +/-{SPAN * 1e3:.0f} mV")
    low, high = max(below), min(above)
    if low >= high:
        raise CmpError(f"swap state {state}: decisions cross, below at {low * 1e3:.3f} mV "
                       f"and above at {high * 1e3:.3f} mV")
    return (low + high) / 2, high - low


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


def check_kit(kit):
    with open(kit) as handle:
        text = handle.read()
    missing = [name for name in TRIP_CELLS
               if not re.search(rf"^\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise CmpError(f"{kit} lacks kit cells {', '.join(missing)}")


def trip_points(workdir, header, netlist, kit, seed, corner, vdd):
    """Trip points of det - ref (V) in each swap state, from one run of the detector and comparator.

    header is a seeded header of the corner and netlist holds dutydet and cmp. kit must hold
    the kit cells of kit_text(). The result also carries the read decisions, the kickback
    of the first decision and the comparator's supply power.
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
    swap0, width0 = trip_point(decisions, 0)
    swap1, width1 = trip_point(decisions, 1)
    if "supply_a" not in values:
        raise CmpError("the comparator's supply current was not measured")
    return {"swap0": swap0, "swap1": swap1, "resolution_v": max(width0, width1),
            "decisions": decisions, "cpu_s": cpu, "kickback": kickback(values),
            "power_w": -values["supply_a"] * vdd}
