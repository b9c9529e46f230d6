"""Parameters, build and runs of the real-number model."""

import glob
import json
import math
import os
import re
import shutil
import subprocess

import numpy as np

from pll import blocks, gaincal, loopfilter, seeds, spice, stepmeas

FREF = 250e6
DIVIDES = range(14, 19)
MODEL = os.path.join(spice.ROOT, "model")
RTL = os.path.join(spice.ROOT, "rtl")
PACKAGE = "pll_model_params"
TESTBENCHES = ("lock_tb.sv", "step_tb.sv", "parts_tb.sv")
# intrinsic stage delays tried by the ring fit
DELAY_GRID = np.arange(0.0, 200.5e-12, 1e-12)
FLOOR_HZ = 1e8
DONE = "MODEL DONE"
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class ModelError(ValueError):
    pass


# ring law

def ring_runs(result):
    """Every (range, band, vctrl, Hz) that the block runs simulated, each once."""
    runs = {}
    for range_code, band, vctrl, frequency in result.get("ring_found", []):
        runs[(int(range_code), int(band), round(float(vctrl), 4))] = float(frequency)
    for entry in result["divides"].values():
        for vctrl, frequency in entry["points"]:
            runs[(int(entry["range_code"]), int(entry["band"]), round(float(vctrl), 4))] = float(frequency)
    if len(runs) < 4:
        raise ModelError(f"only {len(runs)} ring runs to fit")
    rows = [(*key, value) for key, value in sorted(runs.items())]
    if not all(math.isfinite(row[3]) and row[3] > 0 for row in rows):
        raise ModelError("a ring run's frequency is not a positive number")
    return rows


def _solve(rows, vmid, delay):
    """Least squares of the law with the intrinsic delay fixed, linear in the rest.

    With y = 1/(1/f - t0), y (1 + kappa b) = j_r + g_r d + c d^2 is linear in j_r, g_r, c
    and kappa. Only ranges run at more than one vctrl get a slope of their own.
    """
    codes = np.array([row[0] for row in rows])
    bands = np.array([row[1] for row in rows], dtype=float)
    offsets = np.array([row[2] for row in rows]) - vmid
    frequencies = np.array([row[3] for row in rows])
    y = 1 / (1 / frequencies - delay)
    ranges = sorted(set(codes.tolist()))
    swept = [code for code in ranges if np.ptp(offsets[codes == code]) > 1e-6]
    if not swept:
        raise ModelError("no range was run at more than one vctrl")
    columns = [(codes == code).astype(float) for code in ranges]
    columns += [(codes == code) * offsets for code in swept]
    # One band alone leaves the bank's load to the stage current, and its column would let
    # the fit reach the empty law 1 + kappa band = 0, so the load is then held at zero.
    columns += [offsets * offsets]
    if np.ptp(bands) > 0:
        columns.append(-bands * y)
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix / y[:, None], np.ones_like(y), rcond=None)
    if np.ptp(bands) == 0:
        solution = np.append(solution, 0.0)
    current = dict(zip(ranges, solution[:len(ranges)]))
    slope = dict(zip(swept, solution[len(ranges):len(ranges) + len(swept)]))
    law = {"delay": float(delay), "load": float(solution[-1]), "curve": float(solution[-2]), "vmid": float(vmid),
           "low": float(vmid + offsets.min()), "high": float(vmid + offsets.max()),
           "current": {int(code): float(value) for code, value in current.items()},
           "slope": {int(code): float(value) for code, value in slope.items()}}
    return law


def fit_ring(rows, vmid, typical=None):
    """Fit f = 1/(t0 + (1 + kappa band)/I) with I = j_r + g_r d + c d^2, d = vctrl - vmid.

    t0 is the stages' intrinsic delay and (1 + kappa band) the bank's load. The fit picks
    t0 on a 1 ps grid for the least worst residual. Outside the fitted vctrl span I goes
    on linearly with its end slope. A range with no run takes the current of the nearest
    run range times the ratio that the typical ring's seed runs give at band 31, and a
    range with no vctrl sweep takes the mean slope per current of the swept ranges.
    """
    if typical is None:
        typical = seeds.MEASURED_GHZ
    fastest = max(row[3] for row in rows)
    best = None
    for delay in DELAY_GRID[DELAY_GRID < 0.9 / fastest]:
        law = _solve(rows, vmid, delay)
        if not all(value > 0 for value in law["current"].values()):
            continue
        law["slope"] = _fill_slopes(law)
        residual = max(abs(ring_frequency(law, *row[:3]) - row[3]) for row in rows)
        if best is None or residual < best["residual"]:
            best = dict(law, residual=float(residual))
    if best is None:
        raise ModelError("no intrinsic delay gives positive stage currents")
    best["extrapolated"] = []
    for code in range(4):
        if code in best["current"]:
            continue
        nearest = min(best["current"], key=lambda known: abs(known - code))
        if (code, 31) not in typical or (nearest, 31) not in typical:
            raise ModelError(f"the seed runs have no band 31 of range {code} or {nearest}")
        best["current"][code] = best["current"][nearest] * _typical_current(best, typical, code) / \
            _typical_current(best, typical, nearest)
        best["extrapolated"].append(code)
    best["slope"] = _fill_slopes(best)
    best["runs"] = len(rows)
    return best


def _typical_current(law, typical, code):
    return (1 + law["load"] * 31) / (1 / (typical[(code, 31)] * 1e9) - law["delay"])


def _fill_slopes(law):
    swept = [code for code in law["slope"] if code in law["current"]]
    ratio = float(np.mean([law["slope"][code] / law["current"][code] for code in swept]))
    return {code: law["slope"].get(code, ratio * current) for code, current in law["current"].items()}


def ring_frequency(law, range_code, band, vctrl):
    """Frequency (Hz) of the law, floored as the model floors it."""
    vctrl = float(vctrl)
    inside = min(max(vctrl, law["low"]), law["high"]) - law["vmid"]
    slope = law["slope"][range_code]
    current = law["current"][range_code] + slope * inside + law["curve"] * inside * inside
    current += (slope + 2 * law["curve"] * (law["low"] - law["vmid"])) * min(vctrl - law["low"], 0.0)
    current += (slope + 2 * law["curve"] * (law["high"] - law["vmid"])) * max(vctrl - law["high"], 0.0)
    if current <= 0:
        return FLOOR_HZ
    return max(1 / (law["delay"] + (1 + law["load"] * band) / current), FLOOR_HZ)


# filter

def filter_modes(values):
    """Eigenvalues, eigenvectors and the input of the filter's state equations.

    The state is (cpout, c2, vctrl) and the pump current drives C1. The network has no
    path to ground, so one eigenvalue is zero, and it is set to exactly zero.
    """
    try:
        c1, r2, c2, r3, c3 = (float(values[key]) for key in ("C1", "R2", "C2", "R3", "C3"))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"filter values are incomplete: {error}") from error
    if not all(value > 0 and math.isfinite(value) for value in (c1, r2, c2, r3, c3)):
        raise ModelError("filter values must be positive")
    system = np.array([[-(1 / r2 + 1 / r3) / c1, 1 / (r2 * c1), 1 / (r3 * c1)],
                       [1 / (r2 * c2), -1 / (r2 * c2), 0.0],
                       [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
    drive = np.array([1 / c1, 0.0, 0.0])
    eigen, vectors = np.linalg.eig(system)
    if np.max(np.abs(eigen.imag)) > 1e-6 * np.max(np.abs(eigen)):
        raise ModelError("the filter has complex modes")
    order = np.argsort(-eigen.real)
    eigen, vectors = eigen.real[order], vectors.real[:, order]
    if abs(eigen[0]) > 1e-6 * abs(eigen[-1]):
        raise ModelError(f"the filter's slowest mode {eigen[0]:g} /s is not the charge mode")
    eigen[0] = 0.0
    inverse = np.linalg.inv(vectors)
    return {"eigen": eigen, "modes": vectors, "inverse": inverse, "input": inverse @ drive}


def filter_step(modes, nodes, current, duration):
    """Node voltages after a constant current for duration, as the model steps them."""
    state = modes["inverse"] @ np.asarray(nodes, dtype=float)
    for index, eigen in enumerate(modes["eigen"]):
        decay = math.exp(eigen * duration)
        charge = duration if eigen == 0.0 else (decay - 1) / eigen
        state[index] = decay * state[index] + charge * modes["input"][index] * current
    return modes["modes"] @ state


# pump and gain codes

def band_for(law, divide, vmid):
    """Range and band whose frequency at vmid lies nearest N fref, from the seed's range on."""
    target = divide * FREF
    code = seeds.codes(divide - 14)[0]
    for _ in range(4):
        frequencies = [ring_frequency(law, code, band, vmid) for band in range(32)]
        if frequencies[-1] < target and code < 3:
            code += 1
        elif frequencies[0] > target and code > 0:
            code -= 1
        else:
            break
    band = int(np.argmin([abs(value - target) for value in frequencies]))
    return code, band


def core_table(result, law, derive=True):
    """Pump currents, measured code and gain code for every N = 14 to 18.

    N with a block run keep its currents and calibrated code. Any other N takes the mean
    of its neighbours' currents at code 8, and the code that the charge-step calibration
    picks from the law and that current. Without derive it takes the nearest run's
    currents and code instead, for a law that serves one band only.
    """
    entries = {int(divide): entry for divide, entry in result["divides"].items()}
    if not entries:
        raise ModelError("the block runs hold no divide")
    capacitance = sum(result["filter"][key] for key in ("C1", "C2", "C3"))
    with open(blocks.LPF) as handle:
        nominal = blocks.total_capacitance(loopfilter.cell_values(handle.read()))
    table = {}
    for divide in DIVIDES:
        if divide in entries:
            entry = entries[divide]
            table[divide] = {"up": entry["icp_up_a"], "down": entry["icp_dn_a"], "code": int(entry["gain_code"]),
                             "gain": int(entry["gain_code"]), "range": int(entry["range_code"]),
                             "band": int(entry["band"]), "measured": True}
            continue
        near = sorted(entries, key=lambda known: (abs(known - divide), known))[:2]
        if not derive:
            entry = entries[near[0]]
            table[divide] = {"up": entry["icp_up_a"], "down": entry["icp_dn_a"], "code": int(entry["gain_code"]),
                             "gain": int(entry["gain_code"]), "range": int(entry["range_code"]),
                             "band": int(entry["band"]), "measured": False}
            continue
        unit = {side: float(np.mean([entries[known][f"icp_{side}_a"] * 16 / (8 + entries[known]["gain_code"])
                                     for known in near])) for side in ("up", "dn")}
        code, band = band_for(law, divide, result["vmid_v"])
        level = result["vmid_v"] - gaincal.STEP
        step = gaincal.charge_step(unit["up"], capacitance)
        calibration = gaincal.calibrate_charge(ring_frequency(law, code, band, level),
                                               ring_frequency(law, code, band, level + step), divide, nominal,
                                               gaincal.MEASURED_CODE)
        table[divide] = {"up": unit["up"], "down": unit["dn"], "code": 8, "gain": calibration["gain_code"],
                         "range": code, "band": band, "measured": False}
    return table


# parameter file

def _case(name, kind, arguments, values, index=None):
    """A package function that looks its value up by a case on index."""
    header = ", ".join(f"input int {argument}" for argument in arguments)
    lines = [f"  function automatic {kind} {name}({header});", f"    case ({index or arguments[0]})"]
    items = list(values.items())
    for key, value in items[:-1]:
        lines.append(f"      {key}: return {value};")
    lines.append(f"      default: return {items[-1][1]};")
    lines += ["    endcase", "  endfunction"]
    return lines


def params_text(result, law, preset_v, source, derive=True, drive_v=None, pump=None):
    """The model's parameter package for one corner.

    preset_v is the level with the filter tied to vmid and drive_v the level while the
    preset buffer drives. A file for runs that start with the filter tied (drive_v None)
    gives the tied level to both, and its header says so. pump, when given, holds the up
    and down currents (A) that the detector and pump deliver per unit of phase error, which
    then stand for every S in place of the block runs' DC currents.
    """
    modes = filter_modes(result["filter"])
    table = core_table(result, law, derive)
    if pump is not None:
        up, down = (float(value) for value in pump)
        if not (0 < up < 1e-3 and 0 < down < 1e-3):
            raise ModelError(f"pump currents {pump!r} A are not plausible")
        for divide in table:
            table[divide] = dict(table[divide], up=up, down=down)
    entries = {int(divide): entry for divide, entry in result["divides"].items()}
    delays = {entry["divider_delay_s"] for entry in entries.values()}
    if len(delays) != 1:
        raise ModelError(f"the block runs give {len(delays)} divider delays")
    for name, level in (("preset", preset_v), ("drive-phase", drive_v)):
        if level is not None and not 0.2 < level < 0.7:
            raise ModelError(f"{name} level {level!r} V is not plausible")
    number = "{:.10g}".format
    lines = [f"// Generated by pll/svmodel.py from {source}; do not edit.",
             f"// Ring fit worst residual {law['residual'] / 1e6:.2f} MHz over {law['runs']} runs"
             f"{', ranges ' + ', '.join(map(str, law['extrapolated'])) + ' from the typical seed runs' if law['extrapolated'] else ''}.",
             *([] if drive_v is not None else ["// No drive-phase level was measured, so DRIVE_V is the tied level."]),
             *([] if pump is None else ["// The pump currents are the detector and pump's charge per unit of phase error."]),
             "`timescale 1ps/1fs", "",
             f"package {PACKAGE};",
             f'  localparam string CORNER = "{result["corner"]}";',
             f"  localparam int SEED = {int(result['seed'])};",
             f"  localparam real VDD_V = {number(result['vdd_v'])};",
             f"  localparam real FREF_HZ = {number(FREF)};",
             f"  localparam real VMID_V = {number(result['vmid_v'])};",
             f"  localparam real PRESET_V = {number(preset_v)};",
             f"  localparam real DRIVE_V = {number(preset_v if drive_v is None else drive_v)};",
             f"  localparam real DIVIDER_DELAY_S = {number(delays.pop())};", "",
             "  // ring law",
             f"  localparam real RING_DELAY_S = {number(law['delay'])};",
             f"  localparam real RING_LOAD = {number(law['load'])};",
             f"  localparam real RING_CURVE = {number(law['curve'])};",
             f"  localparam real RING_LOW_V = {number(law['low'])};",
             f"  localparam real RING_HIGH_V = {number(law['high'])};",
             f"  localparam real RING_FLOOR_HZ = {number(FLOOR_HZ)};"]
    lines += _case("ring_current", "real", ["code"], {code: number(law["current"][code]) for code in range(4)})
    lines += _case("ring_slope", "real", ["code"], {code: number(law["slope"][code]) for code in range(4)})
    lines += ["", "  // pump currents by S, at the code they were measured at"]
    lines += _case("pump_up_a", "real", ["s"], {divide - 14: number(table[divide]["up"]) for divide in DIVIDES})
    lines += _case("pump_down_a", "real", ["s"], {divide - 14: number(table[divide]["down"]) for divide in DIVIDES})
    lines += _case("pump_code", "int", ["s"], {divide - 14: table[divide]["code"] for divide in DIVIDES})
    lines += _case("gain_code", "int", ["s"], {divide - 14: table[divide]["gain"] for divide in DIVIDES})
    lines += ["", "  // filter modes"]
    lines += _case("filter_eigen", "real", ["k"], {k: number(modes["eigen"][k]) for k in range(3)})
    lines += _case("filter_input", "real", ["k"], {k: number(modes["input"][k]) for k in range(3)})
    lines += _case("filter_mode", "real", ["i", "k"], {i * 3 + k: number(modes["modes"][i, k])
                                                      for i in range(3) for k in range(3)}, "i * 3 + k")
    lines += _case("filter_inverse", "real", ["k", "i"], {k * 3 + i: number(modes["inverse"][k, i])
                                                         for k in range(3) for i in range(3)}, "k * 3 + i")
    lines += ["endpackage", ""]
    return "\n".join(lines)


def write_params(path, result, law, preset_v, source, derive=True, drive_v=None, pump=None):
    with open(path, "w") as handle:
        handle.write(params_text(result, law, preset_v, source, derive, drive_v, pump))
    return path


def read_result(path):
    """A block runs' result dict from its JSON dump, divides keyed by N again."""
    try:
        with open(path) as handle:
            result = json.load(handle)
        result["divides"] = {int(divide): entry for divide, entry in result["divides"].items()}
    except (OSError, ValueError, KeyError, AttributeError) as error:
        raise ModelError(f"cannot read the block results {path}: {error}") from error
    return result


# build and run

def sources(testbench, with_logic=True):
    model = sorted(glob.glob(os.path.join(MODEL, "*.sv")))
    model = [path for path in model if os.path.basename(path) not in TESTBENCHES]
    # the logic's own core stand-in serves its synthesis checks only
    logic = sorted(path for path in glob.glob(os.path.join(RTL, "*.sv")) if not path.endswith("_stub.sv")) \
        if with_logic else []
    if with_logic and not logic:
        raise ModelError(f"no logic sources in {RTL}")
    return model + logic + [os.path.join(MODEL, testbench)]


def build(workdir, params_path, testbench, with_logic=True, extra=()):
    """Compile the parameters, the model, the logic and a testbench with Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are needed to run the model")
    executable = os.path.join(workdir, os.path.splitext(testbench)[0] + ".vvp")
    command = ["iverilog", "-g2012", "-o", executable, "-I", RTL, "-I", MODEL, params_path,
               *extra, *sources(testbench, with_logic)]
    done = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(workdir, os.path.splitext(testbench)[0] + "_build.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on {testbench}: {(done.stdout + done.stderr).strip()[:2000]}")
    return executable


def run(executable, plusargs, log):
    """Run a compiled testbench and return its output, which must end its run."""
    done = subprocess.run(["vvp", "-n", executable, *(f"+{key}={value}" for key, value in plusargs.items())],
                          capture_output=True, text=True, cwd=os.path.dirname(executable))
    text = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise ModelError(f"vvp exit {done.returncode}, see {log}")
    if DONE not in text:
        raise ModelError(f"the model run did not finish, see {log}")
    return text


def parse(text, names):
    """Numbers of the named 'name = value' lines, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"{match.group(1)} = {match.group(2)} is not a number") from error
            if not math.isfinite(value):
                raise ModelError(f"{match.group(1)} = {match.group(2)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def times(text, name):
    """Times (s) of the model's 'name time' lines, in order."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            if len(fields) != 2:
                raise ModelError(f"garbled line {line!r}")
            try:
                found.append(float(fields[1]))
            except ValueError as error:
                raise ModelError(f"garbled line {line!r}") from error
    if not found:
        raise ModelError(f"the model printed no {name} line")
    return np.array(found)


# runs

def lock_runs(workdir, params_path, after_ns=1000.0, timeout_ns=10000.0):
    """Lock from reset with the logic for N = 14 to 18, one run each.

    Returns {N: {"locked", "lock_ns", "assertion_failures"}}; lock_ns is None without lock.
    """
    executable = build(workdir, params_path, "lock_tb.sv")
    found = {}
    for divide in DIVIDES:
        log = os.path.join(workdir, f"lock_{divide}.log")
        text = run(executable, {"swallow": divide - 14, "after_ns": after_ns, "timeout_ns": timeout_ns}, log)
        for line in text.splitlines():
            if line.startswith(("N = ", "ASSERTION")):
                print(line, flush=True)
        values = parse(text, ["locked", "assertion_failures"])
        locked = values["locked"] == 1
        found[divide] = {"locked": locked, "assertion_failures": int(values["assertion_failures"]),
                         "lock_ns": parse(text, ["lock_ns"])["lock_ns"] if locked else None}
    return found


def step_run(workdir, params_path, start):
    """The core alone from the settling run's start, with the ring held to N fref until release.

    start holds swallow, range_code, band, gain_code, release_s, first_s (the first
    reference edge at the detector), stop_s and preset_v. Returns the reference edges after
    release and their phase errors.
    """
    executable = build(workdir, params_path, "step_tb.sv", with_logic=False)
    plusargs = {"swallow": start["swallow"], "range": start["range_code"], "band": start["band"],
                "gain": start["gain_code"], "release_ns": f"{start['release_s'] * 1e9:.6f}",
                "first_ns": f"{start['first_s'] * 1e9:.6f}", "stop_ns": f"{start['stop_s'] * 1e9:.6f}",
                "ring_hold_ns": f"{start['release_s'] * 1e9:.6f}", "bias_start_ns": 0,
                "filter_start_v": f"{start['preset_v']:.6f}",
                "skew_ns": f"{start.get('skew_s', 0.0) * 1e9:.6f}"}
    text = run(executable, plusargs, os.path.join(workdir, "step.log"))
    edges, errors = stepmeas.phase_errors(times(text, "ref"), times(text, "fdiv"), 1 / FREF)
    keep = edges > start["release_s"]
    return edges[keep], errors[keep]


def detector_overlap():
    """The model detector's reset overlap (s), read from its source."""
    path = os.path.join(MODEL, "pll_detector.sv")
    try:
        with open(path) as handle:
            match = re.search(r"localparam\s+real\s+OVERLAP_S\s*=\s*([0-9.eE+-]+)\s*;", handle.read())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not match:
        raise ModelError(f"{path} gives no OVERLAP_S")
    return float(match.group(1))
