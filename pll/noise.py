"""Noise budget of the synthesizer."""

import math
import os
import re
import resource

import numpy as np

from pll import behave, drive, loopmodel, ringsim, spice, waves

F_LOW = 100e3
F_HIGH = 125e6
GRID = 601
SOURCES = ("ring", "tap", "pump", "filter", "bias", "reference", "divider", "buffer")

# ring impulse sensitivity
# 16 kicks 2 periods apart at 100 steps a cycle gave the ISF rms and mean of 24 kicks 3 periods
# apart at 200 steps within 3 % at tt. Every other kick of those 16 gave the jitter of each N
# within 3 % at tt, ss and ff, because the ISF is smooth, so 8 are taken.
KICKS = 8
KICK_SPACING = 2
KICK_CHARGE = 1.5e-15
KICK_EDGE = 1e-12
KICK_FLAT = 4e-12
SETTLE = 1e-9
# At 100 steps a cycle the kicked run's edge shifts wandered by up to 130 fs within a settled
# window and the check kicks read 2.85 times the step (ss, N = 18, seed 1). At 200 steps they
# held within 20 fs and read 2.17 times.
STEPS_PER_CYCLE = 200
# the check kick carries twice the charge and must move the phase 1.7 to 2.3 times as far
LINEAR = (1.7, 2.3)
# first edge after a kick that counts, in periods, so that 2-period spacing leaves one edge
ISF_SETTLE = 0.9
# 6 phases gave the stage term of 12 within 2.5 % at tt for every N, for half the CPU
PHASES = 6
HOLD_NODES = ("o1", "o2", "o3")
# Each stage node is held in three parts: the pull-up stack, the pull-down stack and the
# rest of the node (bank switches and gate loads). The stacks conduct on opposite edges,
# where the impulse sensitivity has opposite signs, so each part is weighted on its own.
STACKS = ("pu", "pd", "rest")
# A held point whose white noise exceeds the node's median by this factor in power has not
# solved. The held points of one node spread by less than 2 (tt, seed 1), and a point
# left unsolved read 4e8 times the median.
HELD_SPREAD = 100
# Pivot thresholds of the held-point runs, in the order tried. With the ring's gates on the
# 1 MOhm lines the default left one held point's branch current at 1e29 A (tt), 1e-2 left
# one point of o3 at 6e-7 A/rtHz (tt, N = 18), and 1e-1 failed the operating points at
# ff, N = 16 (seed 1, 8 kicks). 3e-2 ran both cases but left one point at ss, N = 14,
# which 1e-1 ran.
PIVOTS = (3e-2, 1e-1, 1e-2)
# Every noise analysis solves its operating point again, and from the balance point's
# nodesets each took about 1700 Newton iterations of gmin stepping (tt, N = 14). Each held
# point is therefore solved once in a run of its own, and its noise run starts from that
# solution, which took 5 to 10 iterations. A nodeset from another held point of the cycle
# still needed gmin stepping.
HELD_MARK = "HELD POINT"
# Detector stages, each counted alone, with the side inputs that hold its edge enabled.
# A flip-flop's evaluate stage falls with xu precharged high and its keeper's qu low.
DETECTOR_NODES = ("refb", "refi", "fbb", "fbi", "yu", "qu", "yd", "qd")
DETECTOR_SIDES = {"yu": {"xu": "hi", "qu": "lo"}, "yd": {"xd": "hi", "qd": "lo"}}
# falling on the edge that sets UP or DN
DETECTOR_FALLING = ("refb", "fbb", "yu", "yd")
# Prescaler stages on the path from the rising ck to the rising pout: b2 evaluates with a2
# high, y rises while ck is high, and z falls.
PRESCALER_NODES = ("b2", "y", "z")
PRESCALER_SIDES = {"b2": {"a2": "hi"}, "y": {"ck": "hi"}}
PRESCALER_FALLING = ("b2", "z")
# the ring's tap, from o3 to ck, with the prescaler and buffer inputs as the load of ck
TAP_NODES = ("t1", "ck")
TAP_FALLING = ("t1",)
# Trim codes t[8:0] of the buffer runs: code 0 as in the ring runs, and the full magnitude
# with either sign, where every leg driver is clocked.
TRIMS = {"trim256": 256, "trim255": 255, "trim511": 511}
# the serializer's clock input, the root of its clock tree, and its wire
PIN_CELL = "BUFx16f_ASAP7_75t_L"
PIN_WIRE = 20e-15
# Reading the buffer edges over 1 to 2.5 periods in place of 1 to 3.5 moved every stage's
# slope by less than 0.2 % (tt and ss, N = 14 and 18, seed 1), because each period repeats
# the last. The first period read up to 18 % off, so it is still left out.
BUFFER_PERIODS = 2
RING_PORTS = ("o1", "o2", "o3", "sum", "vsn")

# ring frequency sensitivity by node
# Each node gets a source in series with the gates that it drives, stepped in turn to its
# offset at the end of the kick-free run and read against the periods just before the
# first step. Steps to +offset and -offset in a run of their own gave the same slopes
# within 3 % at tt, N = 14, for more CPU. The ring's periods alternate by 0.6 ps with the
# prescaler's phase, so each window is read over its first 4 periods, 2 to a half. A
# window of 5.2 periods holds 5 edges even with the sum step's 2 % longer period.
# Reading 1 period after each step in place of 3 moved every slope by less than 2.5 % at
# tt, ss and ff (vmid, the smallest, the most). vctrl is not stepped, because the block
# run's Kvco already checks the referral through sum.
SENSED = ("sum", "vsn", "vbn", "vmid")
OFFSET = {"sum": 2e-3, "vsn": 2e-3, "vbn": 2e-3, "vmid": 4e-3, "vctrl": 8e-3}
SENSE_SETTLE = 1
SENSE_WINDOW = 5.2
SENSE_RAMP = 10e-12
# the window's two halves must agree to this share of the shift, or the node has not settled
SENSE_DRIFT = 0.2

# .noise sweeps, the wide one for the edge stages whose nodes roll off above 10 GHz
SWEEP = (1e4, 1e10, 6)
WIDE_SWEEP = (1e4, 1e12, 6)
WHITE_AT = 1e9
TRIP_STEP = 1e-3
# The detector's evaluate stages gain over 100 against their keepers, so at tt a 1 mV sweep
# put yu's held point at 0.13 V. A second sweep of 4 mV finds the point. Its 1 uV steps
# taken 40 at a time moved no stage's switching point by more than 0.005 uV, because the
# stages gain 7 to 50 there (tt, seed 1), so it takes 40 uV steps.
FINE_STEPS = 25
SHORT = 1.0

# The detector's reset overlap is not in the block results, so the pump noise takes the
# plan's upper value of 40 ps, the overlap at ss.
OVERLAP = 40e-12
PAD = 50e-15
# The counter input rises at 0.3 ns and falls 0.3 ns later, so every slope's edge falls
# within the first 0.7 ns of the slope run.
SLOPE_B4 = (0.3e-9, 0.3e-9)
SLOPE_STOP = 0.8e-9
PUMP_NETS = {"vdd": "vddp", "vss": "0", "cpout": "out", "c2": "out", "drive": "lo"}
SOURCE_OHMS = 50.0
EDGE = 30e-12
FREF = 250e6
CURVES = "noise_curves.txt"
COLUMN = re.compile(r"^[A-Za-z_][A-Za-z0-9_()#.-]*$")


class NoiseError(ValueError):
    pass


# ngspice output files
def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The header row must name exactly the expected vectors, and every row must hold finite
    numbers.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise NoiseError(f"{path}: {len(lines)} lines, a header and two rows or more are needed")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in names] or not all(COLUMN.match(name) for name in header):
        raise NoiseError(f"{path}: columns {lines[0]} are not the scale and {list(names)}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise NoiseError(f"{path}: rows do not all hold {len(names) + 1} values")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise NoiseError(f"{path}: the scale does not rise")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def read_spectrum(path):
    """Frequency (Hz) and noise density squared (unit^2/Hz) of an onoise_spectrum file."""
    columns = read_columns(path, ["onoise_spectrum"])
    if np.any(columns["onoise_spectrum"] < 0):
        raise NoiseError(f"{path}: a noise density is negative")
    return columns["scale"], columns["onoise_spectrum"] ** 2


# phase noise arithmetic
def grid(points=GRID):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)


def log_interp(f, freq, density):
    """Density interpolated on log axes, held flat beyond the sweep."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(density)))


def integrate(f, density):
    """Integral of a density over f, trapezoidal in log f."""
    f = np.asarray(f, dtype=float)
    return float(np.trapezoid(np.asarray(density) * f, np.log(f)))


def jitter_s(f, ssb, carrier):
    """Rms jitter (s) of single-sided phase noise L(f) (linear, 1/Hz) at a carrier (Hz)."""
    if carrier <= 0:
        raise NoiseError(f"carrier {carrier!r} Hz is not positive")
    variance = 2 * integrate(f, ssb)
    if not variance >= 0:
        raise NoiseError("integrated phase noise is not a positive number")
    return math.sqrt(variance) / (2 * math.pi * carrier)


def dbc(ssb):
    return 10 * np.log10(np.maximum(ssb, 1e-300))


def worst(values):
    """Key of the largest value."""
    if not values:
        raise NoiseError("no values to pick the worst from")
    return max(values, key=lambda key: values[key])


def cyclostationary(weight, density, white):
    """Baseband density of weight(theta) n(t) for noise of density(theta, f) at bias theta.

    weight and white are sampled at equal phases over one cycle, density as (phase, f).
    The low-frequency part of the noise moves with the bias, so it is weighted in
    amplitude, while the white part is uncorrelated from one instant to the next and is
    weighted in power, which adds its products with every harmonic of the weight.

    Independent sources, such as the two stacks of a stage, are given as (source, phase, f)
    with white as (source, phase), and are added in power. Summing them before the weighting
    would cancel the flicker of two stacks that conduct where the weight has opposite signs.
    """
    weight = np.asarray(weight, dtype=float)
    density = np.asarray(density, dtype=float)
    white = np.asarray(white, dtype=float)
    if density.ndim == 3:
        if white.shape != density.shape[:2]:
            raise NoiseError(f"white levels of shape {white.shape} do not match densities of shape {density.shape}")
        return sum(cyclostationary(weight, part, level) for part, level in zip(density, white))
    if density.ndim != 2 or density.shape[0] != weight.size or white.shape != weight.shape:
        raise NoiseError(f"density of shape {density.shape} and white of shape {white.shape} do not match "
                         f"{weight.size} phases")
    coherent = np.mean(weight[:, None] * np.sqrt(density), axis=0) ** 2
    white_dc = np.mean(weight * np.sqrt(white)) ** 2
    return coherent + np.mean(weight ** 2 * white) - white_dc


def hajimiri(f, sensitivity, density, white):
    """Single-sided phase noise L(f) of current noise into a node of a free-running oscillator.

    sensitivity is the phase step per injected charge (rad/C, the ISF over qmax) at equal
    phases, density the drain-current noise (A^2/Hz) at those phases on f, and white its
    level above the flicker corner. For a stationary white source this is
    L = Gamma_rms^2 i^2 / (2 qmax^2 (2 pi f)^2).
    """
    effective = cyclostationary(sensitivity, density, white)
    return effective / (2 * (2 * math.pi * np.asarray(f)) ** 2)


def isf_samples(free_edges, kicked_edges, kick_times, period, charge, settle=1.2):
    """Phase (rad, from a free-run edge) and phase step per charge (rad/C) of each kick.

    A kick that brings the edges earlier advances the phase. Each kick's step is the shift
    of the kicked run's edges against the kick-free run's, over the edges between one
    period after that kick and the next kick, less the same shift before it.
    """
    free_edges = np.asarray(free_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    count = min(free_edges.size, kicked_edges.size)
    if count < 3:
        raise NoiseError(f"only {count} edges to compare")
    shift = kicked_edges[:count] - free_edges[:count]
    if np.any(np.abs(shift) > period / 4):
        raise NoiseError("the kicked run's edges moved by more than a quarter period, so edges "
                         "cannot be paired")
    times = free_edges[:count]
    bounds = list(kick_times) + [times[-1] + period]
    before = shift[(times < kick_times[0]) & (times > kick_times[0] - 2 * period)]
    if before.size == 0:
        raise NoiseError("no edge before the first kick")
    previous = float(np.mean(before))
    phases, steps = [], []
    for kick, following in zip(kick_times, bounds[1:]):
        window = shift[(times > kick + settle * period) & (times < following)]
        if window.size == 0:
            raise NoiseError(f"no settled edge after the kick at {kick:.4g} s")
        mean = float(np.mean(window))
        earlier = free_edges[free_edges <= kick]
        if earlier.size == 0:
            raise NoiseError(f"no free-run edge before the kick at {kick:.4g} s")
        phases.append(2 * math.pi * (((kick - previous - earlier[-1]) / period) % 1.0))
        steps.append(-2 * math.pi * (mean - previous) / period / charge)
        previous = mean
    return np.array(phases), np.array(steps)


def held_spread(white, name, limit=HELD_SPREAD):
    """Largest white density of a node's held points over their median, which must stay
    within the limit."""
    white = np.asarray(white, dtype=float)
    if white.size == 0 or not np.all(np.isfinite(white)) or np.any(white <= 0):
        raise NoiseError(f"{name}: the held points' white noise {white.tolist()} is not a set of positive numbers")
    spread = float(np.max(white) / np.median(white))
    if spread > limit:
        raise NoiseError(f"{name}: held point {int(np.argmax(white))} reads {spread:.3g} times the median "
                         f"white noise, so its operating point has not solved")
    return spread


def held_points(log, count, mark=HELD_MARK):
    """Node voltages of each operating point that a run printed with print all after an
    echo of the mark and the point's index, internal device nodes and branches left out."""
    parts = re.split(rf"^{re.escape(mark)} (\d+)\s*$", log, flags=re.MULTILINE)
    points = {}
    for index, text in zip(parts[1::2], parts[2::2]):
        nodes = {}
        for line in text.splitlines():
            match = ringsim.NODE.match(line)
            if match and "#" not in match.group(1):
                nodes[match.group(1).lower()] = float(match.group(2))
        points[int(index)] = nodes
    if sorted(points) != list(range(count)):
        raise NoiseError(f"held points {sorted(points)} printed, not 0 to {count - 1}")
    empty = [index for index, nodes in points.items() if not nodes]
    if empty:
        raise NoiseError(f"held point {empty[0]} printed no node voltage")
    return [points[index] for index in range(count)]


def nodeset(nodes):
    """A .nodeset line that starts an operating point at the given node voltages."""
    if not nodes:
        raise NoiseError("no node voltage to start from")
    return ".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in nodes.items())


def periodic(phases, values, at):
    """Samples of a periodic function (period 2 pi) interpolated at the given phases."""
    order = np.argsort(phases)
    phases = np.asarray(phases)[order]
    values = np.asarray(values)[order]
    wrapped = np.concatenate([phases - 2 * math.pi, phases, phases + 2 * math.pi])
    return np.interp(np.mod(at, 2 * math.pi), wrapped, np.tile(values, 3))


def fm_phase_noise(f, kvco, density):
    """L(f) of a control-voltage noise density (V^2/Hz) on an oscillator of gain kvco (Hz/V)."""
    return kvco ** 2 * np.asarray(density) / (2 * np.asarray(f) ** 2)


def edge_timing(f, freq, density, slope, rate, white_at=WHITE_AT):
    """Single-sided timing noise (s^2/Hz) of edges at a rate, from the voltage noise at the
    switching point (density in V^2/Hz on freq) and the edge's slope (V/s).

    The white part is sampled once an edge, so its whole variance folds into 0 to rate/2.
    The excess over the white level at white_at is flicker, which sampling passes unchanged.
    """
    if not slope > 0:
        raise NoiseError(f"edge slope {slope!r} V/s is not positive")
    floor = float(log_interp(np.array([white_at]), freq, density)[0])
    excess = np.maximum(log_interp(f, freq, density) - floor, 0.0)
    low = freq <= white_at
    excess_all = np.maximum(np.asarray(density)[low] - floor, 0.0)
    variance = integrate(freq, density) - (integrate(freq[low], excess_all) if low.sum() > 1 else 0.0)
    return (max(variance, 0.0) / (rate / 2) + excess) / slope ** 2


def edge_phase(timing, rate):
    """Single-sided phase noise (rad^2/Hz) at a rate of a timing noise density (s^2/Hz)."""
    return (2 * math.pi * rate) ** 2 * np.asarray(timing)


# decks
def header_fields(line):
    """Ports and parameters (name=value) of a .subckt line's remainder."""
    fields = line.split()
    return [field for field in fields if "=" not in field], [field for field in fields if "=" in field]


def cell_params(text, cell):
    """The parameters of a cell's .subckt line, to carry onto a copy of its lines."""
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NoiseError(f"cell {cell} is not in the netlist")
    return header_fields(match.group(1))[1]


def node_shunts(lines, cells_text, skip, skip_cells=("bfilt",), noisy=True):
    """A 1 GOhm resistor to ground on every node of a deck's lines and of the cells they
    instantiate, one level down, but none on the nodes in skip or inside skip_cells.

    A global shunt would also load the devices' internal drain nodes on the bias low-pass's
    lines and drop millivolts across its 1 MOhm resistors.
    """
    bodies = behave.subcircuits(cells_text)
    top, instances = [], []
    for line in "\n".join(lines).splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0][0].lower() not in "xvric":
            continue
        cell = fields[-1].lower()
        if fields[0][0] in "Xx" and cell not in skip_cells and cell in bodies \
                and re.search(r"^\s*[nNcCrR]", bodies[cell], re.MULTILINE):
            instances.append((fields[0].lower(), cell))
        for node in element_nets(fields):
            if node.lower() not in top:
                top.append(node.lower())
    shunts = [f"Rshunt_{node} {node} 0 {ringsim.LOAD_SHUNT_OHMS:g}" for node in top
              if node not in skip and node not in ("0", "vdd", "vddr", "gnd")]
    for instance, cell in instances:
        shunts += ringsim.load_shunts(cells_text, ((instance, cell),), allow_empty=True).splitlines()
    if not noisy:
        shunts = [f"{line} noisy=0" for line in shunts]
    return shunts


def opened(text, cell, nodes):
    """A copy of a cell named cell_open whose listed internal nodes are ports."""
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"cell {cell} is not in the netlist")
    body = match.group(2)
    for node in nodes:
        if not re.search(rf"\s{re.escape(node)}\s", body):
            raise NoiseError(f"node {node} is not in cell {cell}")
    ports, params = header_fields(match.group(1))
    return f".subckt {cell}_open {' '.join(ports + list(nodes) + params)}\n{body}.ends\n"


def sensed(subckt, nodes):
    """An opened cell whose gates on each listed node hang on a new port node_x.

    A diode keeps its gate on the node, so a source from the node to node_x moves what the
    node drives and leaves the node's own bias alone.
    """
    lines = subckt.splitlines()
    moved = dict.fromkeys(nodes, 0)
    result = [lines[0] + " " + " ".join(f"{node}_x" for node in nodes)]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "Nn" and fields[2] in moved and fields[1] != fields[2]:
            moved[fields[2]] += 1
            fields[2] += "_x"
            line = " ".join(fields)
        result.append(line)
    idle = [node for node, count in moved.items() if count == 0]
    if idle:
        raise NoiseError(f"no gate on {', '.join(idle)} to sense")
    return "\n".join(result) + "\n"


def sense_schedule(start, period, nodes=SENSED):
    """Offset steps of each node's series source, and the windows that measure them.

    The SENSE_WINDOW periods before start have no offset. Each node then steps to its
    offset while the node before it returns to zero, settles, and is measured over the last
    SENSE_WINDOW periods. Returns the PWL points by node, the windows as (node, begin, end),
    the first one's node None, and the end time.
    """
    points = {node: [(0.0, 0.0)] for node in nodes}
    windows = [(None, start - SENSE_WINDOW * period, start)]
    time = start
    for node in nodes:
        points[node] += [(time, 0.0), (time + SENSE_RAMP, OFFSET[node])]
        end = time + SENSE_RAMP + (SENSE_SETTLE + SENSE_WINDOW) * period
        windows.append((node, end - SENSE_WINDOW * period, end))
        time = end
        points[node] += [(time, OFFSET[node]), (time + SENSE_RAMP, 0.0)]
    return points, windows, time


def sensitivities_from_edges(edges, windows, offsets=None):
    """Frequency slope (Hz/V) of each node from the rising edges in its window against the
    window with no offset, with the settle check of both."""
    offsets = offsets or OFFSET
    edges = np.asarray(edges, dtype=float)
    frequency = {}
    for node, begin, end in windows:
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < 5:
            raise NoiseError(f"only {inside.size} edges in the {node or 'no-offset'} window at {begin:.4g} s")
        periods = np.diff(inside)
        periods = periods[:periods.size // 4 * 4]
        half = periods.size // 2
        frequency[node] = (1 / np.mean(periods), 1 / np.mean(periods[:half]), 1 / np.mean(periods[-half:]))
    if None not in frequency or len(frequency) < 2:
        raise NoiseError("the sensitivity run needs a window with no offset and one for each node")
    base = frequency.pop(None)
    result = {}
    for node, stepped in frequency.items():
        shift = stepped[0] - base[0]
        drift = max(abs(stepped[2] - stepped[1]), abs(base[2] - base[1]))
        if not abs(shift) > 0 or drift > SENSE_DRIFT * abs(shift):
            raise NoiseError(f"node {node}: a shift of {shift / 1e6:.3f} MHz against a drift of "
                             f"{drift / 1e6:.3f} MHz within a window, not settled")
        result[node] = shift / offsets[node]
    return result


def frequency_noise(sensitivity, densities, difference=None):
    """Frequency noise (Hz^2/Hz) of one device group from its noise at the nodes it moves.

    densities holds V^2/Hz by node, each referred through that node's sensitivity (Hz/V).
    A group on two nodes also needs the density of their difference, which gives the
    correlation of the two.
    """
    nodes = list(densities)
    if not 1 <= len(nodes) <= 2:
        raise NoiseError(f"a group moves one or two nodes, not {len(nodes)}")
    for node in nodes:
        if node not in sensitivity:
            raise NoiseError(f"no sensitivity to node {node}")
    total = sum(sensitivity[node] ** 2 * np.asarray(densities[node], dtype=float) for node in nodes)
    if len(nodes) == 2:
        if difference is None:
            raise NoiseError(f"nodes {nodes[0]} and {nodes[1]} need the density of their difference")
        first, second = nodes
        cross = (np.asarray(densities[first]) + np.asarray(densities[second]) - np.asarray(difference)) / 2
        total = total + 2 * sensitivity[first] * sensitivity[second] * cross
    return np.maximum(total, 0.0)


def devices(text, cell):
    """Device, capacitor and resistor lines of a cell, as (line, fields)."""
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"cell {cell} is not in the netlist")
    rows = [(line, line.split()) for line in match.group(2).splitlines()]
    return header_fields(match.group(1))[0], [(line, fields) for line, fields in rows
                                              if len(fields) > 2 and fields[0][0] in "NnCcRr"]


def channel_groups(rows, rails=("vdd", "vss")):
    """Transistors grouped by the nets that their channels join, rails apart."""
    groups = []
    for line, fields in rows:
        if fields[0][0] not in "Nn":
            continue
        nets = {fields[1], fields[3]} - set(rails)
        joined = [group for group in groups if group["nets"] & nets]
        merged = {"nets": set(nets), "rows": [(line, fields)]}
        for group in joined:
            merged["nets"] |= group["nets"]
            merged["rows"] = group["rows"] + merged["rows"]
            groups.remove(group)
        groups.append(merged)
    for group in groups:
        group["gates"] = {fields[2] for _, fields in group["rows"]}
    return groups


def clock_path(text, cell, start="in", end="out"):
    """Stages of a cell's clock path from one port to another, as (input, output, group).

    Each stage is the channel-connected group gated by the previous stage's output, and
    its output is the net of the group that gates the next one (or the end port).
    """
    ports, rows = devices(text, cell)
    groups = channel_groups(rows)
    stages = []
    node = start
    while node != end:
        driven = [group for group in groups if node in group["gates"]]
        if len(driven) != 1:
            raise NoiseError(f"cell {cell}: {len(driven)} stages are gated by {node}, the clock path is not a chain")
        group = driven[0]
        if end in group["nets"]:
            output = end
        else:
            outputs = [net for net in group["nets"] if any(net in other["gates"] for other in groups if other is not group)]
            if len(outputs) != 1:
                raise NoiseError(f"cell {cell}: the stage after {node} has {len(outputs)} outputs")
            output = outputs[0]
        stages.append((node, output, group))
        node = output
        if len(stages) > 20:
            raise NoiseError(f"cell {cell}: no path from {start} to {end}")
    static = [group for group in groups if not group["gates"] & ({start} | {output for _, output, _ in stages})]
    return ports, rows, stages, static


def held_stage(text, cell, node, name, sides=(), load=()):
    """The stage that drives a node, alone, its input a port and the node's gates as load.

    The listed side inputs, which hold the stage's edge enabled, are ports after the node,
    and load holds further lines on the node (gates of other cells).
    """
    _, rows = devices(text, cell)
    groups = [group for group in channel_groups(rows) if node in group["nets"]]
    if len(groups) != 1:
        raise NoiseError(f"cell {cell}: no single stage drives {node}")
    missing = [side for side in sides if side not in groups[0]["gates"]]
    if missing:
        raise NoiseError(f"cell {cell}: the stage that drives {node} has no gate on {', '.join(missing)}")
    inputs = sorted(groups[0]["gates"] - {"vdd", "vss"} - set(sides))
    if len(inputs) != 1:
        raise NoiseError(f"cell {cell}: the stage that drives {node} has inputs {inputs}, not one")
    lines = [line for line, _ in groups[0]["rows"]]

    # Keep the load's channels off the side ports. The flip-flop's qu inverter is yu's load,
    # and tied to the held qu it turned the keeper off and made the held stage bistable.
    for line, fields in rows:
        if fields[0][0] in "Nn" and fields[2] == node and line not in lines:
            fields = [f"{net}_load" if index in (1, 3, 4) and net in sides else net
                      for index, net in enumerate(fields)]
            lines.append(" ".join(fields))
    lines += [line for line, fields in rows if fields[0][0] in "Cc" and fields[1] in groups[0]["nets"]]
    lines += list(load)
    header = " ".join(["vdd", "vss", inputs[0], node, *sides] + cell_params(text, cell))
    return inputs[0], f".subckt {name} {header}\n" + "\n".join(lines) + "\n.ends\n"


def gate_load(text, cell, port, node, prefix):
    """The devices of a cell gated by one of its ports, their gates moved to node and their
    other nets, rails apart, renamed with a prefix."""
    _, rows = devices(text, cell)
    lines = []
    for _, fields in rows:
        if fields[0][0] not in "Nn" or fields[2] != port:
            continue
        nets = [net if net in ("vdd", "vss") else f"{prefix}_{net}" for net in (fields[1], fields[3], fields[4])]
        lines.append(" ".join([f"{fields[0]}_{prefix}", nets[0], node, nets[1], nets[2], *fields[5:]]))
    if not lines:
        raise NoiseError(f"cell {cell}: no device is gated by {port}")
    return lines


def split_stacks(subckt, nodes, name):
    """A copy of an opened cell whose devices with a drain on each listed node hang on new
    ports, node_pu for the p-channel ones and node_pd for the n-channel ones.

    Holding each port alone gives each stack's own current noise.
    """
    lines = subckt.splitlines()
    header = lines[0].split()
    header[1] = name
    result = [" ".join(header + [f"{node}_{stack}" for node in nodes for stack in ("pu", "pd")])]
    moved = {(node, stack): 0 for node in nodes for stack in ("pu", "pd")}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Nn" and fields[1] in nodes and fields[1] != fields[2]:
            kind = fields[5].lower()
            stack = "pu" if kind.startswith("p") else "pd" if kind.startswith("n") else None
            if stack is None:
                raise NoiseError(f"device {fields[0]} has model {fields[5]}, neither p- nor n-channel")
            moved[(fields[1], stack)] += 1
            fields[1] = f"{fields[1]}_{stack}"
            line = " ".join(fields)
        result.append(line)
    idle = [f"{node}_{stack}" for (node, stack), count in moved.items() if count == 0]
    if idle:
        raise NoiseError(f"no stack on {', '.join(idle)}")
    return "\n".join(result) + "\n"


def stage_cells(text, cell, prefix):
    """One subcircuit per clock-path stage, its input held from a port and the next stage as load.

    Every stage keeps the cell's static groups and resistors (the trim bits' inverters, the
    ladder and the control lines' switches), and ports are vdd, vss, the cell's static
    ports, the stage's input and its output.
    """
    ports, rows, stages, static = clock_path(text, cell)
    fixed = [port for port in ports if port not in ("vdd", "vss", "in", "out")]
    caps = [(line, fields) for line, fields in rows if fields[0][0] in "Cc"]
    resistors = [line for line, fields in rows if fields[0][0] in "Rr"]
    cells = []
    for index, (node, output, group) in enumerate(stages):
        lines = [line for other in static for line, _ in other["rows"]] + resistors
        lines += [line for line, _ in group["rows"]]
        nets = set(group["nets"])
        if index + 1 < len(stages):
            load = stages[index + 1][2]
            lines += [line for line, _ in load["rows"]]
            nets |= load["nets"]
        nets |= {net for other in static for net in other["nets"]}
        nets |= {net for line in resistors for net in line.split()[1:3]}
        lines += [line for line, fields in caps if fields[1] in nets]
        name = f"{prefix}{index + 1}"
        header = " ".join(["vdd", "vss"] + fixed + [node, output] + cell_params(text, cell))
        cells.append((name, node, output, f".subckt {name} {header}\n"
                      + "\n".join(lines) + "\n.ends\n"))
    return fixed, cells


def stage_copy(text, cell, drains, ports):
    """A subcircuit of the cell's devices and wire loads on the listed drain nodes.

    The switching point of a whole detector or buffer does not converge, because its
    flip-flops and high-gain chain have no unique operating point, so each edge stage is
    held alone.
    """
    match = re.search(rf"^\.subckt\s+{cell}\s+[^\n]*\n(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"cell {cell} is not in the netlist")
    lines = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0][0] in "NnCc" and fields[1] in drains:
            lines.append(line)
    if not lines:
        raise NoiseError(f"cell {cell} has no device on {', '.join(drains)}")
    header = " ".join(["vdd", "vss"] + list(ports) + cell_params(text, cell))
    return f".subckt {cell}_stage {header}\n" + "\n".join(lines) + "\n.ends\n"


def element_nets(fields):
    """Nets of a deck line: every port of an instance, the two terminals of anything else."""
    if fields[0][0] in "Xx":
        return fields[1:-1]
    return fields[1:3]


def connected(lines, node, shared=("0", "vdd", "vss", "hi", "lo")):
    """The lines of a deck that reach node through nets other than the shared ones, in order."""
    rows = [(line, set(element_nets(line.split())) - set(shared)) for line in lines if line.split()]
    reached = {node}
    grown = True
    while grown:
        grown = False
        for _, nets in rows:
            if nets & reached and not nets <= reached:
                reached |= nets
                grown = True
    picked = [line for line, nets in rows if nets & reached]
    if not picked:
        raise NoiseError(f"no line of the deck reaches {node}")
    return picked


def sweep(span):
    low, high, per_decade = span
    return f"dec {per_decade} {low:g} {high:g}"


class Budget:
    """Device noise of every block at one corner, the ring's at each divide's own band."""

    def __init__(self, workdir, blocks, params):
        self.workdir = workdir
        self.blocks = blocks
        self.params = params
        self.vdd = float(params["vdd"])
        self.cpu = {}
        self.draws = {}
        self.entry = None
        self.sum_per_vctrl = None
        self.tag = ""
        self.bench = ringsim.Bench(workdir)
        with open(self.bench.netlist) as handle:
            text = handle.read()
        match = re.search(r"^\.subckt\s+cp\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise NoiseError("cell cp is not in the netlist")
        self.pump_ports = header_fields(match.group(1))[0]
        self.open_cells = os.path.join(workdir, "noise_cells.spice")
        with open(self.open_cells, "w") as handle:
            ring = sensed(opened(text, "ring", RING_PORTS), SENSED)
            handle.write(ring)
            handle.write(split_stacks(ring, HOLD_NODES, "ring_split"))
            handle.write(opened(text, "pfd", DETECTOR_NODES))
            handle.write(opened(text, "swallow", ("b4",)))
            handle.write(opened(text, "cp", ("pgate",)))

            # detector, prescaler and tap stages, each held alone
            self.held = []
            for node in DETECTOR_NODES:
                sides = DETECTOR_SIDES.get(node, {})
                source, subckt = held_stage(text, "pfd", node, f"pfd_{node}", tuple(sides))
                self.held.append({"name": f"pfd_{node}", "source": source, "node": node, "sides": sides,
                                  "group": "reference", "falling": node in DETECTOR_FALLING})
                handle.write(subckt)
            for node in PRESCALER_NODES:
                sides = PRESCALER_SIDES.get(node, {})
                source, subckt = held_stage(text, "presc", node, f"presc_{node}", tuple(sides))
                self.held.append({"name": f"presc_{node}", "source": source, "node": f"presc_{node}",
                                  "sides": sides, "group": "divider", "falling": node in PRESCALER_FALLING,
                                  "vector": f"v(xpresc.{node})"})
                handle.write(subckt)
            ck_load = gate_load(text, "presc", "ck", "ck", "presc") + gate_load(text, "outbuf", "in", "ck", "buf")
            for node in TAP_NODES:
                source, subckt = held_stage(text, "ring", node, f"ring_{node}",
                                            load=ck_load if node == "ck" else ())
                self.held.append({"name": f"ring_{node}", "source": source, "node": f"ring_{node}", "sides": {},
                                  "group": "tap", "falling": node in TAP_FALLING,
                                  "vector": "v(ck)" if node == "ck" else f"v(xr.{node})"})
                handle.write(subckt)
            handle.write(stage_copy(text, "presc", ("pout",), ("z", "pout")))
            handle.write(stage_copy(text, "swallow", ("fdiv", "d16"), ("b4", "pout", "fdiv")))
            self.buffer_ports, self.buffer_stages = stage_cells(text, "outbuf", "outbuf_s")
            for _, _, _, subckt in self.buffer_stages:
                handle.write(subckt)
        self.kit = os.path.join(workdir, "noise_kit.spice")
        with open(self.kit, "w") as handle:
            handle.write(drive.kit_text(("INVxp67_ASAP7_75t_L", PIN_CELL)))
        with open(self.open_cells) as handle, open(self.kit) as kit:
            self.draw_text = "\n".join((text, handle.read(), kit.read()))

    def head(self, title, driven=False):
        """Deck head; driven takes the levels hi and lo from kit inverters in place of tie cells."""
        ties = ringsim.TIES.splitlines()
        if driven:
            ties = drive.wave("hi", "dc {vdd}") + drive.wave("lo", "dc 0")
        return (f"* {title}\n.include {self.bench.header}\n.include {self.bench.netlist}\n"
                f".include {self.open_cells}\n.include {self.kit}\n"
                f"Vdd vdd 0 {{vdd}}\n" + "\n".join(ties) + "\n")

    def run(self, part, deck, name):
        """One deck, its CPU time added to the part."""
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log = spice.run(deck, self.workdir, name)
        finally:
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = (usage.ru_utime + usage.ru_stime) - (start.ru_utime + start.ru_stime)
            self.cpu[part] = self.cpu.get(part, 0.0) + spent
        return log

    def path(self, name):
        return os.path.join(self.workdir, name)

    def at(self, divide):
        """Take the locked band of one divide for the ring and pump runs."""
        entry, _ = block_loop(self.blocks, divide)
        self.entry = dict(entry, divide=entry.get("divide", divide))
        self.tag = f"n{divide}_"

    # ring
    def ring_inputs(self):
        """The low-pass between the bias and the ring, bypass open, and the ring-side nets.

        It goes after the ring and its loads, as in the oscillator bench, so that the ring
        draws the same threshold offsets.
        """
        return ["Xf vdd 0 lo hi lo vbn vmid vbnf vmidf bfilt"], "vbnf", "vmidf"

    def ring_deck(self, title, stop, step, kicks, offsets=None):
        entry = self.entry
        vctrl = entry["vctrl_lock_v"]
        start = {node: value for node, value in self.bench.nodes.items()
                 if not ringsim.CODED.match(node)}
        start.update(vctrl=vctrl, vcs=vctrl)
        start[ringsim.KICK] = 0.0
        renamed = {}
        for node, value in start.items():
            inner = node[3:] if node.startswith("xr.") else None
            renamed[inner if inner in RING_PORTS else node] = value
        filtered, vbn, vmid = self.ring_inputs()

        # Start the filtered lines at the bias's own levels, which the lines' own leakage moves
        # by under 0.1 mV, because the 16 kHz pole would hold any start offset through the run.
        renamed[vbn] = renamed["vbn"]
        renamed[vmid] = renamed["vmid"]
        ic = " ".join(f"v({node})={value:.5f}" for node, value in renamed.items())
        outer = {"sum": "sum", "vsn": "vsn", "vbn": vbn, "vmid": vmid, "vctrl": "vctrl"}
        sense = []
        for node in SENSED:
            shape = "0"
            if offsets:
                shape = "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in offsets[node]) + ")"
            sense.append(f"Vx{node} {node}_x {outer[node]} {shape}")
        # Keep the ring ahead of its loads, because every device draws its threshold offset in
        # the order of the deck, and the ring's frequency must match the block bench's.
        lines = [self.head(title),
                 "Vrg vddr 0 {vdd}",
                 "Xb vdd 0 hi vbn vbp vmid bias",
                 f"Vc vcs 0 {vctrl:.5f}",
                 "R3 vcs vctrl {18.9k*rscale}",
                 "C3 vctrl 0 {0.11p*cscale}",
                 f"Xr vddr 0 vctrl {vmid} {vbn} vbp {ringsim.bit_nets(entry['band'], entry['range_code'])} "
                 f"ck {' '.join(RING_PORTS)} {' '.join(node + '_x' for node in SENSED)} ring_open",
                 *sense,
                 ringsim.LOADS,
                 *filtered]
        if kicks:
            points = ["0 0"]
            for time, charge in kicks:
                level = charge / (KICK_FLAT + KICK_EDGE)
                points += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {level:.6e}",
                           f"{time + KICK_EDGE + KICK_FLAT:.6e} {level:.6e}",
                           f"{time + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
            # a kick is a test charge, injected into o1 as a current pulse
            lines.append(f"Ikick 0 o1 pwl({' '.join(points)})")
        # Shunt each node but the low-pass's, because the operating point failed at tt
        # without a shunt (N = 14, seed 1).
        lines += node_shunts(lines, self.draw_text, {"vbn", "vmid", vbn, vmid})
        lines += [f".ic {ic}",
                  ".options abstol=1e-10 reltol=1e-4",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"save {' '.join(self.ring_vectors())}",
                  f"tran 0.1p {stop:.5e} 0 {step:.4e}",
                  f"wrdata {self.tag}{title.split()[0]}.txt {' '.join(self.ring_vectors())}",
                  "echo SIMULATION DONE", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def ring_vectors(self):
        held = [stage["vector"] for stage in self.held if "vector" in stage and stage["vector"] != "v(ck)"]
        return ["v(ck)", "v(o1)", "v(o2)", "v(o3)", "v(pout)"] + held

    def ring_wave(self, name):
        columns = read_columns(self.path(self.tag + name + ".txt"), self.ring_vectors())
        columns["time"] = columns.pop("scale")
        return columns

    def isf(self):
        """Phase step per charge at o1 over one cycle, the frequency's sensitivity to each
        control node, and the free run's waveforms."""
        period = 1 / (self.entry["divide"] * FREF)
        step = period / STEPS_PER_CYCLE
        spacing = KICK_SPACING * period
        kicks = [SETTLE + index * (spacing + period / KICKS) for index in range(KICKS)]
        start = kicks[-1] + 3 * spacing + period

        # run without kicks, then step each node's offset
        offsets, windows, stop = sense_schedule(start, period)
        self.run("ring isf", self.ring_deck("isf_free ring without kicks", stop, step, [], offsets),
                 self.tag + "isf_free")
        free = self.ring_wave("isf_free")
        half = self.vdd / 2
        edges = waves.crossings(free["time"], free["v(ck)"], half)
        sensitivity = sensitivities_from_edges(edges, windows)
        print("ring sensitivity: " + ", ".join(f"{node} {value / 1e9:+.3f} GHz/V"
                                               for node, value in sensitivity.items())
              + f", Kvco of the block run {self.entry['kvco_hz_v'] / 1e9:.3f} GHz/V", flush=True)
        edges = edges[(edges > 0.5 * SETTLE) & (edges < start)]
        if edges.size < 10:
            raise NoiseError(f"the free ring run gave only {edges.size} rising edges of ck")
        measured = float(np.mean(np.diff(edges)))
        if abs(measured - period) > 0.05 * period:
            raise NoiseError(f"the free ring runs at {1 / measured / 1e9:.4f} GHz, not near "
                             f"{1 / period / 1e9:.4f} GHz")
        period = measured

        # Place both check kicks on falls of o1 through half supply in the free run. Two
        # nominal periods after the first fall missed the second by 7 ps at tt (N = 14), where
        # the ring ran 1.2 % fast, and the steep sensitivity there read 1.1 times the step.
        falls = waves.crossings(free["time"], free["v(o1)"], half, rising=False)
        last = kicks[-1] + spacing
        fall = falls[falls > last][0]
        second = falls[falls > fall + (KICK_SPACING - 0.5) * period][0]
        check = [fall - KICK_EDGE - KICK_FLAT / 2, second - KICK_EDGE - KICK_FLAT / 2]
        charges = [(time, KICK_CHARGE) for time in kicks] + [(check[0], KICK_CHARGE),
                                                             (check[1], 2 * KICK_CHARGE)]
        stop = check[1] + spacing

        # run with kicks
        self.run("ring isf", self.ring_deck("isf_kick ring with charge kicks on o1", stop, step, charges),
                 self.tag + "isf_kick")
        kicked = self.ring_wave("isf_kick")
        kicked_edges = waves.crossings(kicked["time"], kicked["v(ck)"], half)
        kicked_edges = kicked_edges[kicked_edges > 0.5 * SETTLE]
        times = kicks + check
        phases, steps = isf_samples(edges, kicked_edges, times, period, 1.0, settle=ISF_SETTLE)
        steps_per_charge = steps[:KICKS] / KICK_CHARGE
        ratio = steps[KICKS + 1] / steps[KICKS] if steps[KICKS] != 0 else float("inf")
        print(f"ring ISF: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC on o1, largest step "
              f"{np.max(np.abs(steps[:KICKS])) * 1e3:.2f} mrad, twice the charge moves the phase "
              f"{ratio:.3f} times as far", flush=True)
        if not LINEAR[0] <= ratio <= LINEAR[1]:
            raise NoiseError(f"the kick is not small: twice the charge gave {ratio:.3f} times the step")
        self.linearity = ratio
        return phases[:KICKS], steps_per_charge, free, edges, period, sensitivity

    def ring_noise(self, free, edges, period):
        """Drain-current noise into o1, o2 and o3 held at their voltages at equal phases, and
        the control devices' noise at the nodes that they move.

        The ring is opened by holding every stage node, and each node's pull-up stack,
        pull-down stack and remaining devices are held by sources of their own, so that
        each part's noise is read alone. sum and vsn are shorted to ground
        for noise in the stage runs, so that the starving reference's noise, which moves
        all stages together, is taken once by node and not three times here. The bias cell
        moves vbn and vmid, the reference branch sum (and vsn through the mirror), and the
        mirror devices only vsn, so each group is read with the nodes above it shorted.
        """
        reference = edges[-3]
        sample_times = reference + period * np.arange(PHASES) / PHASES
        held = {node: np.interp(sample_times, free["time"], free[f"v({node})"]) for node in HOLD_NODES}
        entry = self.entry
        filtered, vbn, vmid = self.ring_inputs()
        held_ports = {"sum": "sum", "vsn": "vsn", "vbn": vbn, "vmid": vmid, "vctrl": "vctrl"}
        lines = [self.head("Ring noise at bias points of the cycle"),
                 "Vrg vddr 0 {vdd}",
                 "Xb vdd 0 hi vbn vbp vmid bias",
                 f"Vc vcs 0 {entry['vctrl_lock_v']:.5f} ac 1",
                 "Rc vcs vctrl 1k noisy=0",
                 f"Xr vddr 0 vctrl {vmid} {vbn} vbp {ringsim.bit_nets(entry['band'], entry['range_code'])} "
                 f"ck {' '.join(RING_PORTS)} {' '.join(held_ports[node] for node in SENSED)} "
                 f"{' '.join(f'{node}_{stack}' for node in HOLD_NODES for stack in ('pu', 'pd'))} ring_split",
                 *filtered]

        # hold each stack and the rest of each node with its own source, read as a voltage
        holders = []
        for index, node in enumerate(HOLD_NODES, 1):
            for stack in STACKS:
                net = node if stack == "rest" else f"{node}_{stack}"
                holder = f"vh{index}{stack}"
                holders.append((holder, node, stack))
                lines += [f"{holder} {net} 0 {held[node][0]:.5f}", f"Hs{index}{stack} s{index}{stack} 0 {holder} 1",
                          f"Rs{index}{stack} s{index}{stack} 0 1e9 noisy=0"]
        lines += [f"Cs{node} {node} 0 {SHORT}" for node in ("sum", "vsn")]
        lines += [f"Cq{node} {node} 0 1e-18" for node in (vbn, vmid)]
        # Shunt each node but the low-pass's, silently, because a held point at ff did not
        # solve without (N = 18, seed 1). A global shunt would drop millivolts on vbnf and vmidf.
        lines += node_shunts(lines, self.draw_text, {"vbn", "vmid", vbn, vmid}, noisy=False)
        body = lines + [".options abstol=1e-10 pivrel=PIVOT"]
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

        # solve each held point once, for the nodesets of its noise run
        points = [*body, ringsim.BALANCE, *control]
        for phase in range(PHASES):
            points += [f"alter {holder} = {held[node][phase]:.5f}" for holder, node, _ in holders]
            points += ["op", f"echo {HELD_MARK} {phase}", "print all"]
        points += ["echo SIMULATION DONE", ".endc", ".end"]

        # stage noise at each held point
        decks = []
        for phase in range(PHASES):
            deck = [f"alter {holder} = {held[node][phase]:.5f}" for holder, node, _ in holders]
            for index, node in enumerate(HOLD_NODES, 1):
                for stack in STACKS:
                    deck += [f"noise v(s{index}{stack}) vc {sweep(SWEEP)}", "setplot previous",
                             f"wrdata {self.tag}stage_p{phase:02d}_{node}_{stack}.txt onoise_spectrum"]
            decks.append(deck)

        # bias cell at vbn and vmid, reference branch at sum, mirror at vsn
        groups = {"bias_vbn": f"v({vbn})", "bias_vmid": f"v({vmid})", "bias_difference": f"v({vbn},{vmid})",
                  "sum": "v(sum)", "vsn": "v(vsn)"}
        decks[-1] += [f"alter cs{node} = 1e-18" for node in ("sum", "vsn")]
        for group, output in groups.items():
            if group == "sum":
                decks[-1] += [f"alter cq{node} = {SHORT}" for node in (vbn, vmid)]
            if group == "vsn":
                decks[-1].append(f"alter cssum = {SHORT}")
            decks[-1] += [f"noise {output} vc {sweep(SWEEP)}", "setplot previous",
                          f"wrdata {self.tag}group_{group}.txt onoise_spectrum"]

        # move sum with vctrl at DC, which checks the sum referral against the block run's Kvco
        vctrl = entry["vctrl_lock_v"]
        for tag, sign in (("low", -1), ("high", 1)):
            decks[-1] += [f"alter vc = {vctrl + sign * OFFSET['vctrl']:.5f}", "op", f"let sum_{tag} = v(sum)",
                          f"print sum_{tag}"]

        # run again at the next pivot threshold where a held point does not solve
        for attempt, pivot in enumerate(PIVOTS, 1):
            def text(lines):
                return "\n".join(lines).replace("pivrel=PIVOT", f"pivrel={pivot:g}") + "\n"
            try:
                solved = held_points(self.run("ring noise", text(points), self.tag + "ring_held"), PHASES)
                for phase, deck in enumerate(decks):
                    log = self.run("ring noise", text([*body, nodeset(solved[phase]), *control, *deck,
                                                       "echo SIMULATION DONE", ".endc", ".end"]),
                                   f"{self.tag}ring_noise_p{phase:02d}")
                stages, control_spectra = self.ring_spectra(log, groups)
                break
            except (spice.SimError, NoiseError) as error:
                if attempt == len(PIVOTS):
                    raise
                print(f"ring noise at pivrel {pivot:g} failed ({error}), run again at pivrel "
                      f"{PIVOTS[attempt]:g}", flush=True)
        return sample_times - reference, stages, control_spectra

    def ring_spectra(self, log, groups):
        """Stage noise at each held point and the control groups' noise of a ring noise run."""
        values = spice.measures(log)
        if "sum_low" not in values or "sum_high" not in values:
            raise NoiseError("ring_noise: the DC move of sum with vctrl is missing")
        self.sum_per_vctrl = (values["sum_high"] - values["sum_low"]) / (2 * OFFSET["vctrl"])

        # each node's parts as (part, phase, f), with the node's total held to the spread check
        stages = {}
        for node in HOLD_NODES:
            parts = []
            for stack in STACKS:
                spectra = [read_spectrum(self.path(f"{self.tag}stage_p{phase:02d}_{node}_{stack}.txt"))
                           for phase in range(PHASES)]
                if any(not np.array_equal(freq, spectra[0][0]) for freq, _ in spectra):
                    raise NoiseError(f"{self.tag}stage noise of {node}, {stack}: the held points' sweeps differ")
                parts.append((spectra[0][0], np.array([density for _, density in spectra])))
            if any(not np.array_equal(freq, parts[0][0]) for freq, _ in parts):
                raise NoiseError(f"{self.tag}stage noise of {node}: the parts' sweeps differ")
            stages[node] = (parts[0][0], np.array([density for _, density in parts]))
            white = [float(log_interp(np.array([WHITE_AT]), parts[0][0], row)[0])
                     for row in stages[node][1].sum(axis=0)]
            held_spread(white, f"{self.tag}stage noise of {node}")
        control = {group: read_spectrum(self.path(f"{self.tag}group_{group}.txt")) for group in groups}
        return stages, control

    # pump, bias into the pump
    def pump_noise(self):
        """Pump output current noise with both sources on cpout, held at the locked vctrl."""
        entry = self.entry
        vctrl = entry["vctrl_lock_v"]
        codes = [("r0", drive.bits(entry["range_code"], 2)[0]), ("r1", drive.bits(entry["range_code"], 2)[1])]
        codes += [(f"g{bit}", value) for bit, value in enumerate(drive.bits(entry["gain_code"], 4))]
        codes += [("preset", False), ("presetb", True)]
        lines = [self.head("Pump noise with both sources on"),
                 "Vpump vddp 0 {vdd}",
                 "Xb vdd 0 hi vbn vbp vmid bias",
                 *[f"xtie_{net} 0 vdd {net} {drive.TIE_HIGH if high else drive.TIE_LOW}" for net, high in codes]]
        # steering levels through 1 kOhm, so that alter can swap them between the two states
        for net, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
            lines += [f"Vs{net} {net}_src 0 {level * self.vdd:.3f}", f"Rs{net} {net}_src {net} 1k noisy=0",
                      f"Cs{net} {net} 0 1f"]
        lines += [f"Vh out 0 {vctrl:.5f} ac 1", "Hs s 0 Vh 1", "Rs s 0 1e9 noisy=0",
                  "Xcp " + " ".join(PUMP_NETS.get(port, port) for port in self.pump_ports) + " pgate cp_open",
                  "Rpg pgate pgsrc 1e12 noisy=0", "Vpg pgsrc 0 0.3",
                  "Cqvbn vbn 0 1e-18",
                  ".nodeset v(vbn)=0.33 v(vmid)=0.4",
                  ".options rshunt=1e9 abstol=1e-10",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "op", "let pgate_v = v(pgate)", "print pgate_v",
                  # the amplifier holds pgate only while both sources steer to idle, so pgate
                  # is held at that level for the on state, as Cgate holds it over a pulse
                  "alter vpg = $&pgate_v", "alter rpg = 1",
                  f"alter vsup = {self.vdd:.3f}", "alter vsupb = 0", f"alter vsdn = {self.vdd:.3f}",
                  "alter vsdnb = 0",
                  "op", "let icp_net_a = i(vh)", "print icp_net_a"]
        for tag, value in (("all", "1e-18"), ("pump", f"{SHORT}")):
            lines += [f"alter cqvbn = {value}", f"noise v(s) vh {sweep(SWEEP)}", "setplot previous",
                      f"wrdata {self.tag}pump_{tag}.txt onoise_spectrum"]
        lines += ["echo SIMULATION DONE", ".endc", ".end"]
        log = self.run("pump and filter", "\n".join(lines) + "\n", self.tag + "pump_noise")
        values = spice.measures(log)
        if "pgate_v" not in values or "icp_net_a" not in values:
            raise NoiseError("pump_noise: the pgate level or the net current is missing")
        print(f"pump held at {vctrl:.4f} V: pgate {values['pgate_v']:.4f} V, net on-state current "
              f"{values['icp_net_a'] * 1e6:.2f} uA", flush=True)
        return {tag: read_spectrum(self.path(f"{self.tag}pump_{tag}.txt")) for tag in ("all", "pump")}

    def filter_noise(self):
        """Open-loop noise at vctrl of the filter's resistors, the pump output open."""
        lines = [f"* Filter noise\n.include {self.bench.header}\n.include {self.bench.netlist}",
                 "Xf 0 cpout c2 vctrl lpf", "Rdc cpout 0 1e12 noisy=0",
                 "Vx x 0 0 ac 1", "Rx x 0 1k noisy=0",
                 ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 f"noise v(vctrl) vx {sweep(SWEEP)}", "setplot previous", "wrdata filter.txt onoise_spectrum",
                 "echo SIMULATION DONE", ".endc", ".end"]
        self.run("pump and filter", "\n".join(lines) + "\n", "filter_noise")
        return read_spectrum(self.path("filter.txt"))

    # reference path, divider, tap and buffer
    def edge_circuits(self, levels):
        """Detector, prescaler, counter, tap and buffer stages, each input held at a level."""
        return [f"Vref refsrc 0 {levels['ref']:.7f} ac 1", f"Rref refsrc ref {SOURCE_OHMS:g}",
                f"Cpad ref 0 {PAD:.3g}",
                f"Vfb fbsrc 0 {levels['fb']:.7f} ac 1", "Rfb fbsrc fb 1k noisy=0",
                *self.held_circuits(levels),
                f"Vz z 0 {levels['z']:.7f} ac 1",
                "Xpresc vdd 0 z pout presc_stage",
                "xpl1 0 vdd pout pl1 INVx2_ASAP7_75t_L", "xpl2 0 vdd pout pl2 INVx2_ASAP7_75t_L",
                f"Vb4 b4 0 {levels['b4']:.7f} ac 1",
                "Xsw vdd 0 b4 hi fdiv swallow_stage",
                "xfb 0 vdd fdiv fdb INVxp67_ASAP7_75t_L", "xfbi 0 vdd fdb fdi INVx1_ASAP7_75t_L",
                "Cw1 pout 0 {cwire}", "Cw2 fdiv 0 {cwire}"] + self.buffer_circuits(levels)

    def held_circuits(self, levels):
        """Each held stage alone, the detector's first ones from the pad and the divider, and
        every other one from a source of its own, with its side inputs at their levels."""
        lines = []
        for stage in self.held:
            source = held_source(stage)
            if source not in ("ref", "fb"):
                lines.append(f"V{source} {source} 0 {levels[source]:.7f} ac 1")
            sides = " ".join(stage["sides"].values())
            lines.append(f"X{stage['name']} vdd 0 {source} {stage['node']} {sides} {stage['name']}".replace("  ", " "))
        return lines

    def buffer_circuits(self, levels):
        """Each stage of the buffer's clock path held alone at each trim code, the last one into
        the serializer's clock input and its wire."""
        lines = []
        for trim, code in TRIMS.items():
            fixed = " ".join(trim_nets(self.buffer_ports, code))
            for index, (name, _, _, _) in enumerate(self.buffer_stages, 1):
                source, node = f"{trim}_bi{index}", f"{trim}_bo{index}"
                lines += [f"V{source} {source} 0 {levels[source]:.7f} ac 1",
                          f"X{name}_{trim} vdd 0 {fixed} {source} {node} {name}"]
            last = f"{trim}_bo{len(self.buffer_stages)}"
            lines += [f"Cpin_{trim} {last} 0 {PIN_WIRE:.3g}", f"Xpin_{trim} {last} 0 vdd {trim}_pin {PIN_CELL}"]
        return lines

    def edge_stages(self):
        """Input source, observed node and source group of every edge stage."""
        stages = [(held_source(stage), stage["node"], stage["group"]) for stage in self.held]
        stages += [("z", "pout", "divider"), ("b4", "fdiv", "divider")]
        return stages + [(f"{trim}_bi{index}", f"{trim}_bo{index}", f"buffer_{trim}")
                         for trim in TRIMS for index in range(1, len(self.buffer_stages) + 1)]

    def edge_noise(self):
        """Voltage noise of each edge stage at its switching point, and the switching levels.

        Each stage runs in a deck of its own. With every stage in one deck, each analysis
        took about 840 Newton iterations of gmin stepping to find the operating point.
        """
        half = self.vdd / 2
        stages = self.edge_stages()
        levels = {source: half for source, _, _ in stages}
        control = [".options rshunt=1e9 abstol=1e-10", ".control", "set num_threads=1", "set wr_singlescale",
                   "set wr_vecnames"]

        # Leave the shunt out of the sweeps where they solve without it, because with it a sweep
        # in 1 mV steps followed a false solution, the output at its input plus 50 mV (tt,
        # buffer and tap stages).
        sweep_control = [".options abstol=1e-10", *control[1:]]

        # Drive the levels hi and lo from kit inverters, because at tt the sweep of the
        # detector's yd stalled on a tie cell's gate.
        def stage_deck(title, node, extra=(), options=control):
            return [self.head(title, driven=True), *self.stage_lines(self.edge_circuits(levels), node), *extra,
                    *options]

        # Sweep each stage's input, then again finely around the crossing, each from a guess of
        # its output (every stage inverts).
        # A stage whose coarse sweep needed the shunt takes it for its fine sweep, because the
        # try without it failed again at every such stage (tt and ss, seed 1), and each failed
        # try cost 3 to 5 CPU s of gmin and source stepping.
        for source, node, _ in stages:
            span = (0.0, self.vdd, TRIP_STEP)
            start = [f".nodeset v({node})={self.vdd:.4f}"]
            shunted = False
            for sweep_name in (f"edge_trip_{node}", f"edge_trip_fine_{node}"):
                analysis = [f"dc {source_name(source)} {span[0]:.6f} {span[1]:.6f} {span[2]:g}",
                            f"wrdata {sweep_name}.txt v({node})", "echo SIMULATION DONE", ".endc", ".end"]
                try:
                    if shunted:
                        raise spice.SimError(f"{node} takes the shunt")
                    lines = [*stage_deck(f"Switching point of {node}", node, start, sweep_control), *analysis]
                    self.run("edges", "\n".join(lines) + "\n", sweep_name)
                except spice.SimError:
                    # the detector's stages find no operating point without the shunt
                    shunted = True
                    lines = [*stage_deck(f"Switching point of {node}", node, start), *analysis]
                    self.run("edges", "\n".join(lines) + "\n", sweep_name)
                columns = read_columns(self.path(f"{sweep_name}.txt"), [f"v({node})"])
                crossings = np.concatenate([waves.crossings(columns["scale"], columns[f"v({node})"], half, rising)
                                            for rising in (True, False)])
                if crossings.size != 1:
                    raise NoiseError(f"{sweep_name}: {node} crosses {half:.3f} V {crossings.size} times in the "
                                     f"sweep of {source}")
                levels[source] = float(crossings[0])
                span = (levels[source] - 2 * TRIP_STEP, levels[source] + 2 * TRIP_STEP, TRIP_STEP / FINE_STEPS)
                guess = float(np.interp(span[0], columns["scale"], columns[f"v({node})"]))
                start = [f".nodeset v({node})={guess:.4f}"]
        print("switching points: " + ", ".join(f"{source} {level:.4f} V" for source, level in levels.items()),
              flush=True)

        # hold each stage at its switching point
        spectra = {}
        for source, node, _ in stages:
            lines = [*stage_deck(f"Edge stage {node} at its switching point", node), "op", f"print v({node})",
                     f"noise v({node}) {source_name(source)} {sweep(WIDE_SWEEP)}", "setplot previous",
                     f"wrdata edge_{node}.txt onoise_spectrum", "echo SIMULATION DONE", ".endc", ".end"]
            log = self.run("edges", "\n".join(lines) + "\n", f"edge_noise_{node}")
            value = spice.measures(log.replace("v(", "v_").replace(") =", " =")).get(f"v_{node}")
            if value is None or abs(value - half) > 0.1 * self.vdd:
                raise NoiseError(f"edge_noise_{node}: {node} sits at {value!r} V, off its switching point")
            spectra[node] = read_spectrum(self.path(f"edge_{node}.txt"))
        return spectra

    def draw_count(self, cell):
        """Threshold draws of one instance of a cell, counted once a budget."""
        if cell not in self.draws:
            self.draws[cell] = behave.draw_count(self.draw_text, [cell])
        return self.draws[cell]

    def stage_lines(self, circuits, node):
        """One stage's lines of the edge circuits, each instance behind a sink for the threshold
        draws that the other stages' instances ahead of it make, so that its devices draw what
        they draw in the full list."""
        picked = set(connected(circuits, node))
        lines, pending = [], 0
        for line in circuits:
            instance = line.split()[0][0] in "Xx"
            if line not in picked:
                if instance:
                    pending += self.draw_count(line.split()[-1].lower())
                continue
            if instance and pending:
                sink = f"edge_draws{len(lines)}"
                lines += [behave.draw_sink(pending, sink), f"x{sink} 0 {sink}"]
                pending = 0
            lines.append(line)
        return lines

    def edge_slopes(self):
        """Slopes (V/s) at half supply of the detector's stages and the counter output, each on
        the edge that sets UP or DN."""
        half = self.vdd / 2
        period = 1 / FREF
        shape = (f"pulse(0 {self.vdd:.3f} 0.2n {EDGE / 0.8:.4g} {EDGE / 0.8:.4g} "
                 f"{period / 2 - EDGE / 0.8:.5g} {period:.5g})")
        nodes = list(DETECTOR_NODES) + ["fdiv"]
        vectors = [f"v({node})" for node in nodes]
        # At ff this run stalled on the counter's output edge at a 2 ps step, on a tie cell's
        # gate and then on the levels' own nodes, so it runs at 0.5 ps with driven levels.
        lines = [self.head("Edges of the detector stages and the counter output", driven=True),
                 f"Vref refsrc 0 {shape}", f"Rref refsrc ref {SOURCE_OHMS:g}", f"Cpad ref 0 {PAD:.3g}",
                 f"Xpfd vdd 0 ref fdiv hi up upb dn dnb ok {' '.join(DETECTOR_NODES)} pfd_open",
                 *drive.wave("b4", f"pulse(0 {self.vdd:.3f} {SLOPE_B4[0]:.4g} 20p 20p {SLOPE_B4[1]:.4g} {period:.5g})"),
                 "Xsw vdd 0 hi hi lo hi lo mcs fdiv b4 swallow_open",
                 "Cw2 fdiv 0 {cwire}",
                 # Start both flip-flops armed, because at ff the operating point left UP set
                 # and the reference edge then found it in reset.
                 ".ic v(yu)={vdd} v(yd)={vdd} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd}",
                 ".options rshunt=1e9 abstol=1e-10",
                 ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 f"tran 0.1p {SLOPE_STOP:.4g} 0 0.5p", f"wrdata edges.txt {' '.join(vectors)}",
                 "echo SIMULATION DONE", ".endc", ".end"]
        self.run("edges", "\n".join(lines) + "\n", "edge_slopes")
        run = read_columns(self.path("edges.txt"), vectors)
        slopes = {}
        for node in nodes:
            value = run[f"v({node})"]
            if np.max(value) - np.min(value) < 0.8 * self.vdd:
                raise NoiseError(f"{node} swings only {np.max(value) - np.min(value):.3f} V")
            slopes[node] = edge_slope(run["scale"], value, half, node not in DETECTOR_FALLING)
        print("slopes at half supply: " + ", ".join(f"{node} {slope * 1e-9:.1f} V/ns"
                                                         for node, slope in slopes.items()), flush=True)
        return slopes

    def ring_slopes(self, free):
        """Slopes (V/s) at half supply in the ring run: pout rising, and the prescaler's and the
        tap's stages each on the edge that makes pout and ck rise."""
        half = self.vdd / 2
        nodes = [("pout", "v(pout)", True)]
        nodes += [(stage["node"], stage["vector"], not stage["falling"]) for stage in self.held if "vector" in stage]
        slopes = {}
        for node, vector, rising in nodes:
            value = free[vector]
            if np.max(value) - np.min(value) < 0.8 * self.vdd:
                raise NoiseError(f"{vector} swings only {np.max(value) - np.min(value):.3f} V")
            slopes[node] = edge_slope(free["time"], value, half, rising)
        print("ring run slopes at half supply: " + ", ".join(f"{node} {slope * 1e-9:.1f} V/ns"
                                                            for node, slope in slopes.items()), flush=True)
        return slopes

    def buffer_slopes(self, ck_slope, carrier):
        """Slopes (V/s) at half supply of each buffer stage at each trim code, on the edge that
        makes out rise, into the serializer's clock input.

        Each buffer is fed through 50 Ohm by edges at the carrier whose slope is the ring's ck
        slope, because the ring run carries the buffer at one code only.
        """
        half = self.vdd / 2
        period = 1 / carrier
        edge = self.vdd / ck_slope
        shape = f"pulse(0 {self.vdd:.3f} {period / 4:.5g} {edge:.4g} {edge:.4g} {period / 2 - edge:.5g} {period:.5g})"
        count = len(self.buffer_stages)
        lines = [self.head("Edges of the buffer stages at the trim codes' ends", driven=True)]
        vectors = []
        for trim, code in TRIMS.items():
            lines += [f"Vck_{trim} cksrc_{trim} 0 {shape}", f"Rck_{trim} cksrc_{trim} ck_{trim} {SOURCE_OHMS:g}",
                      f"Xbuf_{trim} vdd 0 ck_{trim} out_{trim} {' '.join(trim_nets(self.buffer_ports, code))} outbuf",
                      f"Cpin_{trim} out_{trim} 0 {PIN_WIRE:.3g}",
                      f"Xpin_{trim} out_{trim} 0 vdd pin_{trim} {PIN_CELL}"]
            vectors += [f"v(out_{trim})" if output == "out" else f"v(xbuf_{trim}.{output})"
                        for _, _, output, _ in self.buffer_stages]
        stop = (BUFFER_PERIODS + 0.5) * period
        lines += [".options rshunt=1e9 abstol=1e-10",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran 0.1p {stop:.5g} 0 0.5p", f"wrdata {self.tag}buffer_edges.txt {' '.join(vectors)}",
                  "echo SIMULATION DONE", ".endc", ".end"]
        self.run("edges", "\n".join(lines) + "\n", f"{self.tag}buffer_edges")
        run = read_columns(self.path(f"{self.tag}buffer_edges.txt"), vectors)
        settled = run["scale"] > period
        slopes = {}
        for trim in TRIMS:
            for index, (_, _, output, _) in enumerate(self.buffer_stages, 1):
                vector = f"v(out_{trim})" if output == "out" else f"v(xbuf_{trim}.{output})"
                value = run[vector][settled]
                if np.max(value) - np.min(value) < 0.8 * self.vdd:
                    raise NoiseError(f"{vector} swings only {np.max(value) - np.min(value):.3f} V")
                slopes[f"{trim}_bo{index}"] = edge_slope(run["scale"][settled], value, half, (count - index) % 2 == 0)
        print("buffer slopes at half supply: " + ", ".join(f"{node} {slope * 1e-9:.1f} V/ns"
                                                          for node, slope in slopes.items()), flush=True)
        return slopes


def source_name(source):
    return {"ref": "vref"}.get(source, f"v{source}")


def held_source(stage):
    """Input net of a held stage: the pad or the divider for the detector's first stages, and
    a source of its own for every other one."""
    if stage["source"] in ("ref", "fb") and stage["group"] == "reference":
        return stage["source"]
    return f"{stage['node']}_in"


def trim_nets(ports, code):
    """Levels hi and lo of the buffer's trim ports t0 to t8 for a code t[8:0]."""
    if not 0 <= code < 512:
        raise NoiseError(f"trim code {code} is not within 0 to 511")
    nets = []
    for port in ports:
        match = re.fullmatch(r"t(\d)", port)
        if not match:
            raise NoiseError(f"buffer port {port} is not a trim bit")
        nets.append("hi" if code >> int(match.group(1)) & 1 else "lo")
    return nets


def rising_slope(time, value, level):
    """Median slope (V/s) of the rising crossings of a level, from the bracketing samples."""
    return edge_slope(time, value, level, True)


def edge_slope(time, value, level, rising):
    """Median magnitude of the slope (V/s) of the rising or falling crossings of a level."""
    time = np.asarray(time)
    value = np.asarray(value)
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    if index.size == 0:
        raise NoiseError(f"no {'rising' if rising else 'falling'} crossing to take a slope from")
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.median(np.abs(slopes)))


def block_loop(blocks, divide):
    divides = blocks["divides"]
    entry = divides.get(divide, divides.get(str(divide)))
    if entry is None:
        raise NoiseError(f"the block results hold no N = {divide}")
    return entry, loopmodel.Loop(entry["icp_a"], entry["kvco_hz_v"], divide, blocks["filter"],
                                 delay=entry.get("divider_delay_s", 0.0) + 0.5 / blocks.get("fref_hz", FREF))


def shaped(f, loop, sources):
    """Output phase noise (rad^2/Hz, single-sided) of each source through the loop.

    sources holds, by name, a list of (kind, density on f), where kind names the transfer:
    reference (rad^2/Hz at the reference), pump (A^2/Hz), control (V^2/Hz at vctrl),
    frequency (Hz^2/Hz of the ring's frequency), oscillator (rad^2/Hz of the free ring) or
    output (rad^2/Hz at the output).
    """
    transfer = {"reference": loop.reference_transfer(f), "pump": loop.pump_transfer(f),
                "control": loop.control_transfer(f), "frequency": loop.control_transfer(f) / loop.kvco_hz,
                "oscillator": loop.oscillator_transfer(f),
                "output": np.ones_like(f)}
    result = {}
    for name, parts in sources.items():
        total = np.zeros_like(f)
        for kind, density in parts:
            total = total + np.abs(transfer[kind]) ** 2 * density
        result[name] = total
    return result


def budget(workdir, blocks, params):
    """Integrated jitter from 100 kHz to 125 MHz, total and by source, worst over N.

    The ring, its control devices and the pump are measured at each divide's own locked
    band. Every figure is an estimate from .noise at bias points and from the ring's
    impulse sensitivity, because ngspice has no periodic noise analysis.
    """
    os.makedirs(workdir, exist_ok=True)
    bench = Budget(workdir, blocks, params)
    f = grid()
    fref = blocks.get("fref_hz", FREF)

    # filter, detector inputs, divider and buffer stages
    filter_density = log_interp(f, *bench.filter_noise())
    slopes = bench.edge_slopes()
    edge_spectra = bench.edge_noise()
    timing = {node: edge_timing(f, *edge_spectra[node], slopes[node], fref) for node in slopes}
    detector = [stage["node"] for stage in bench.held if stage["group"] == "reference"]
    detector_timing = sum(timing[node] for node in detector)
    bench.bench.balance()

    results = {}
    for divide in sorted(int(key) for key in blocks["divides"]):
        bench.at(divide)
        entry, loop = block_loop(blocks, divide)
        carrier = divide * fref
        print(f"N = {divide}: band {entry['band']}, range {entry['range_code']}, vctrl {entry['vctrl_lock_v']:.4f} V",
              flush=True)

        # ring: impulse sensitivity, node sensitivities and device noise
        kick_phases, sensitivity_o1, free, edges, period, sensitivity = bench.isf()
        phases, stages, control = bench.ring_noise(free, edges, period)
        via_sum = sensitivity["sum"] * bench.sum_per_vctrl
        print(f"vctrl moves sum by {bench.sum_per_vctrl:.4f} V/V, so the sum step gives "
              f"{via_sum / 1e9:.3f} GHz/V against the block run's Kvco of {entry['kvco_hz_v'] / 1e9:.3f} GHz/V",
              flush=True)
        theta = 2 * math.pi * phases / period
        falls = {node: waves.crossings(free["time"], free[f"v({node})"], bench.vdd / 2, rising=False)
                 for node in HOLD_NODES}
        reference_fall = falls["o1"][falls["o1"] > edges[-4]][0]
        oscillator = np.zeros_like(f)
        summed = np.zeros_like(f)
        for node in HOLD_NODES:
            # shift the o1 sensitivity by each node's delay behind o1
            delay = falls[node][falls[node] >= reference_fall - 1e-15][0] - reference_fall
            node_sensitivity = periodic(kick_phases, sensitivity_o1, theta - 2 * math.pi * delay / period)
            freq, density = stages[node]
            on_grid = np.array([[log_interp(f, freq, row) for row in part] for part in density])
            white = np.array([[log_interp(np.array([WHITE_AT]), freq, row)[0] for row in part] for part in density])
            oscillator += 2 * hajimiri(f, node_sensitivity, on_grid, white)
            summed += 2 * hajimiri(f, node_sensitivity, on_grid.sum(axis=0), white.sum(axis=0))
        isf_rms = float(np.sqrt(np.mean(sensitivity_o1 ** 2)))
        isf_mean = float(np.mean(periodic(kick_phases, sensitivity_o1, np.linspace(0, 2 * math.pi, 360, False))))
        node_density = {group: log_interp(f, *spectrum) for group, spectrum in control.items()}
        frequency = {
            "bias": frequency_noise(sensitivity, {"vbn": node_density["bias_vbn"], "vmid": node_density["bias_vmid"]},
                                    node_density["bias_difference"]),
            "sum": frequency_noise(sensitivity, {"sum": node_density["sum"]}),
            "vsn": frequency_noise(sensitivity, {"vsn": node_density["vsn"]}),
        }

        # pump and the bias into the pump
        pump = bench.pump_noise()
        duty = OVERLAP * fref
        pump_white = {tag: float(log_interp(np.array([WHITE_AT]), *pump[tag])[0]) for tag in pump}
        pump_density = {tag: duty ** 2 * np.maximum(log_interp(f, *pump[tag]) - pump_white[tag], 0.0)
                        + duty * pump_white[tag] for tag in pump}
        pump_bias = np.maximum(pump_density["all"] - pump_density["pump"], 0.0)

        # prescaler and tap edges of this run, and the buffer at each trim code
        ring_slopes = bench.ring_slopes(free)
        divider_timing = {node: edge_timing(f, *edge_spectra[node], ring_slopes[node], fref)
                          for node in ["pout"] + [stage["node"] for stage in bench.held if stage["group"] == "divider"]}
        divider_timing["fdiv"] = timing["fdiv"]
        tap_timing = {stage["node"]: edge_timing(f, *edge_spectra[stage["node"]], ring_slopes[stage["node"]], carrier)
                      for stage in bench.held if stage["group"] == "tap"}
        buffer_slopes = bench.buffer_slopes(ring_slopes["ring_ck"], carrier)
        buffer_timing = {node: edge_timing(f, *edge_spectra[node], slope, carrier)
                         for node, slope in buffer_slopes.items()}
        by_trim = {trim: jitter_s(f, edge_phase(sum(density for node, density in buffer_timing.items()
                                                    if node.startswith(trim + "_")), carrier) / 2, carrier)
                   for trim in TRIMS}
        worst_trim = worst(by_trim)
        out_timing = sum(density for node, density in buffer_timing.items() if node.startswith(worst_trim + "_"))
        print("buffer by trim code: " + ", ".join(f"{trim} {value * 1e12:.4f} ps" for trim, value in by_trim.items())
              + f", the budget takes {worst_trim}", flush=True)

        sources = {
            "ring": [("oscillator", oscillator), ("frequency", frequency["sum"]), ("frequency", frequency["vsn"])],
            "tap": [("oscillator", edge_phase(sum(tap_timing.values()), carrier))],
            "pump": [("pump", pump_density["pump"])],
            "filter": [("control", filter_density)],
            "bias": [("frequency", frequency["bias"]), ("pump", pump_bias)],
            "reference": [("reference", edge_phase(detector_timing, fref))],
            "divider": [("reference", edge_phase(sum(divider_timing.values()), fref))],
            "buffer": [("output", edge_phase(out_timing, carrier))],
        }
        parts = {
            "ring_stages": [("oscillator", oscillator)],
            "ring_sum": [("frequency", frequency["sum"])],
            "ring_vsn": [("frequency", frequency["vsn"])],
            "bias_ring": [("frequency", frequency["bias"])],
            "bias_pump": [("pump", pump_bias)],
        }
        parts.update({f"reference_{node}": [("reference", edge_phase(timing[node], fref))] for node in detector})
        parts.update({f"divider_{node}": [("reference", edge_phase(density, fref))]
                      for node, density in divider_timing.items()})
        parts.update({f"tap_{node[5:]}": [("oscillator", edge_phase(density, carrier))]
                      for node, density in tap_timing.items()})
        for node, density in buffer_timing.items():
            trim, index = node.split("_bo")
            parts[f"buffer_{trim}_{bench.buffer_stages[int(index) - 1][2]}"] = [("output", edge_phase(density, carrier))]
        parts.update({f"buffer_{trim}": [("output", edge_phase(sum(
            density for node, density in buffer_timing.items() if node.startswith(trim + "_")), carrier))]
            for trim in TRIMS})
        output = shaped(f, loop, sources)
        weighted = {name: jitter_s(f, density / 2, carrier) * 1e12
                    for name, density in shaped(f, loop, {"stacks": [("oscillator", oscillator)],
                                                          "summed": [("oscillator", summed)]}).items()}
        print(f"ring stage devices: {weighted['stacks']:.4f} ps with each stack weighted on its own, "
              f"{weighted['summed']:.4f} ps with each node's current weighted whole", flush=True)
        ssb = {name: density / 2 for name, density in output.items()}
        total = sum(ssb.values())
        part_ssb = {name: density / 2 for name, density in shaped(f, loop, parts).items()}
        free_ring = (oscillator + (frequency["sum"] + frequency["vsn"]) / f ** 2) / 2
        results[divide] = {
            "jitter_ps": jitter_s(f, total, carrier) * 1e12,
            "sources_ps": {name: jitter_s(f, ssb[name], carrier) * 1e12 for name in SOURCES},
            "parts_ps": {name: jitter_s(f, density, carrier) * 1e12 for name, density in part_ssb.items()},
            "sensitivity_hz_v": sensitivity,
            "vctrl_via_sum_hz_v": via_sum,
            "kvco_hz_v": entry["kvco_hz_v"],
            "isf_rms": isf_rms,
            "isf_mean": isf_mean,
            "kick_linearity": bench.linearity,
            "buffer_trim": TRIMS[worst_trim],
            "dbc_hz": {name: dbc(ssb[name]) for name in SOURCES},
            "total_dbc_hz": dbc(total),
            "free_ring_dbc_hz": dbc(free_ring),
        }
        print(f"N = {divide}: jitter {results[divide]['jitter_ps']:.3f} ps, "
              + ", ".join(f"{name} {value:.3f}" for name, value in results[divide]["sources_ps"].items()),
              flush=True)

    # take the worst divide and write its curves
    worst_divide = worst({divide: result["jitter_ps"] for divide, result in results.items()})
    chosen = results[worst_divide]
    curves = bench.path(CURVES)
    write_curves(curves, f, chosen, worst_divide, blocks.get("corner", "?"))
    offset = float(f[np.argmin(np.abs(f - 1e6))])
    ring_1m = float(np.interp(offset, f, chosen["free_ring_dbc_hz"]))
    return {
        "jitter_ps": chosen["jitter_ps"],
        "sources_ps": chosen["sources_ps"],
        "parts_ps": chosen["parts_ps"],
        "worst_divide": worst_divide,
        "by_divide": {divide: {"jitter_ps": result["jitter_ps"], "sources_ps": result["sources_ps"],
                               "sensitivity_hz_v": result["sensitivity_hz_v"], "kvco_hz_v": result["kvco_hz_v"],
                               "vctrl_via_sum_hz_v": result["vctrl_via_sum_hz_v"]}
                      for divide, result in results.items()},
        "frequency_hz": f,
        "dbc_hz": chosen["dbc_hz"],
        "total_dbc_hz": chosen["total_dbc_hz"],
        "curves": curves,
        "free_ring_1mhz_dbc_hz": ring_1m,
        "isf_rms_rad_per_fc": chosen["isf_rms"] * 1e-15,
        "isf_mean_rad_per_fc": chosen["isf_mean"] * 1e-15,
        "kick_linearity": chosen["kick_linearity"],
        "buffer_trim": chosen["buffer_trim"],
        "overlap_s": OVERLAP,
        "cpu_s": dict(bench.cpu),
    }


def write_curves(path, f, result, divide, corner):
    names = list(SOURCES)
    with open(path, "w") as handle:
        handle.write(f"# Generated by pll/noise.py: single-sideband phase noise (dBc/Hz) at corner {corner}, "
                     f"N = {divide}, an estimate from .noise and impulse sensitivity\n")
        handle.write("frequency_hz " + " ".join(names) + " total\n")
        for index, frequency in enumerate(f):
            row = [result["dbc_hz"][name][index] for name in names] + [result["total_dbc_hz"][index]]
            handle.write(f"{frequency:.6e} " + " ".join(f"{value:.3f}" for value in row) + "\n")


def read_curves(path):
    """Frequency and dBc/Hz by source of a curves file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if len(lines) < 3 or lines[0][0] != "frequency_hz":
        raise NoiseError(f"{path}: no frequency_hz header or too few rows")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(lines[0]):
        raise NoiseError(f"{path}: rows do not match the header")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(lines[0]) if index}


def plot_curves(path, png, title=None):
    """Phase noise by source from a curves file, drawn into a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, curves = read_curves(path)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    # dash the sources past the colour cycle, so that each keeps its own line
    for index, (name, level) in enumerate(curves.items()):
        axes.semilogx(f, level, linewidth=2.0 if name == "total" else 1.2,
                      color="black" if name == "total" else None, linestyle="-" if index < 10 else "--", label=name)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_title(title or "Output phase noise by source (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    plt.close(figure)
    return png


def print_budget(budget, python_cpu):
    """Print the budget's figures as name = value lines, with its caveats."""
    print(f"worst_divide = {budget['worst_divide']}")
    print(f"jitter_ps = {budget['jitter_ps']:.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {budget['sources_ps'][name]:.4f}")
    for divide, figures in sorted(budget["by_divide"].items()):
        print(f"jitter_n{divide}_ps = {figures['jitter_ps']:.4f}")
    for name, value in budget["parts_ps"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    for divide, figures in sorted(budget["by_divide"].items()):
        for node, value in figures["sensitivity_hz_v"].items():
            print(f"sensitivity_n{divide}_{node}_ghz_v = {value / 1e9:.4f}")
        print(f"sensitivity_n{divide}_vctrl_via_sum_ghz_v = {figures['vctrl_via_sum_hz_v'] / 1e9:.4f}")
        print(f"kvco_n{divide}_ghz_v = {figures['kvco_hz_v'] / 1e9:.4f}")
    print(f"free_ring_1mhz_dbc_hz = {budget['free_ring_1mhz_dbc_hz']:.2f}")
    print(f"isf_rms_rad_per_fc = {budget['isf_rms_rad_per_fc']:.5f}")
    print(f"isf_mean_rad_per_fc = {budget['isf_mean_rad_per_fc']:.5f}")
    print(f"kick_linearity = {budget['kick_linearity']:.3f}")
    print(f"buffer_trim_code = {budget['buffer_trim']}")
    for part, seconds in budget["cpu_s"].items():
        print(f"noise_cpu_{part.replace(' ', '_')}_s = {seconds:.1f}")
    print(f"noise_cpu_s = {sum(budget['cpu_s'].values()):.1f}")
    print(f"noise_python_cpu_s = {python_cpu - sum(budget['cpu_s'].values()):.1f}")
    print(f"phase noise curves written to {budget['curves']}")
    print(f"Estimate, not a simulation of noise: ngspice has no periodic noise analysis, so the "
          f"figures come from .noise at bias points and the ring's impulse sensitivity. The pump is "
          f"on for an overlap of {budget['overlap_s'] * 1e12:.0f} ps a cycle (the plan's value), the "
          f"reference's own phase noise is left out, the control devices are referred through the "
          f"ring's quasi-static sensitivity to the node that they move, and the buffer term is its "
          f"worst trim code of {', '.join(str(code) for code in TRIMS.values())}.", flush=True)
