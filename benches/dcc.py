"""Corrector and buffer bench"""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import bufsim, dccmeas, spice  # noqa: E402

ROOT = spice.ROOT
TESTBENCH = os.path.join(ROOT, "benches", "dcc", "dutytrim_tb.sv")
TRIM_RTL = os.path.join(ROOT, "rtl", "pll_dutytrim.sv")
FREQUENCIES = (3.5e9, 4.0e9, 4.5e9)
INPUT_DUTIES = (0.40, 0.50, 0.60)
SWEEP_CASE = (4.0e9, 0.50)
# worst case of the code ends: the lowest frequency at both input duty ends
END_CASES = ((3.5e9, 0.40), (3.5e9, 0.60))
# Magnitudes of each sign's sweep: both codes of the carries of bits 3 to 7 and of the last
# code. Every leg of one sign takes one ladder voltage, so the shift is monotonic in code and
# its largest steps lie at the ladder's major carries and in the steep first codes.
CARRIES = (0, 7, 15, 31, 63, 127, 191, 254)
SWEEP_MAGNITUDES = tuple(sorted({base + offset for base in CARRIES for offset in (0, 1)}))
CYCLE_LIMIT = 20000
# Run two seeds side by side, each in its own process, so that each part's CPU is read from
# that process's own children.
JOBS = 2


class BenchError(RuntimeError):
    pass


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def steps(corner):
    first = bufsim.STEPS.get(corner, bufsim.FINER)
    return [first] if first == bufsim.FINER else [first, bufsim.FINER]


def case_name(frequency, duty):
    return f"{frequency / 1e9:.1f}GHz_{round(duty * 100)}pct"


def cases():
    return [(frequency, duty) for frequency in FREQUENCIES for duty in INPUT_DUTIES]


def sweep_codes():
    """Signed codes of the sweep, code 0 first."""
    codes = [0]
    for sign in (1, 0):
        codes += [dccmeas.signed_code(sign, magnitude) for magnitude in SWEEP_MAGNITUDES if magnitude]
    return codes


def run_deck(make, context, name):
    """Run a deck made by make(step, quick_op) with the quick operating point, then with gmin stepping."""
    for quick_op in (True, False):
        try:
            spice.run_finer(lambda step: (make(step, quick_op),), steps(context["corner"]), context["workdir"],
                            name, lambda step: f"a {step} step")
            return
        except spice.SimError as error:
            if not quick_op:
                raise
            kept = os.path.join(context["workdir"], f"{name}_quick_op.log")
            os.replace(os.path.join(context["workdir"], name + ".log"), kept)
            print(f"{name}: failed with source stepping alone ({error}), see {kept}; repeating with gmin stepping",
                  flush=True)


def run_buffer(context, seed, label, runs, stuck_allowed=False):
    """One ngspice session of the buffer over (name, code, width, period) runs; results by name.

    With stuck_allowed a pin that does not toggle reads 0 or 100 % by its mean level, as a
    trimmed code can stop the clock. Anywhere else it fails the bench.
    """
    def make(step, quick_op):
        return bufsim.deck(f"Corrector bench {label}", context["headers"][seed], context["netlist"], context["kit"],
                           seed, runs, context["vdd"], context["lead"], step, quick_op)

    started = children_cpu()
    name = f"{label}_seed{seed}"
    run_deck(make, context, name)
    with open(os.path.join(context["workdir"], name + ".log")) as handle:
        log = handle.read()
    cpu = children_cpu() - started
    values = spice.measures(log)
    results = {}
    for name, code, width, period in runs:
        try:
            results[name] = {**bufsim.result(values, name, period), "code": code, "period": period, "stuck": False}
        except bufsim.StuckPin as error:
            mean = values.get(f"{name}_mean")
            if not stuck_allowed or mean is None:
                raise BenchError(f"seed {seed}, {label}: {error}") from error
            duty = 100.0 if mean > context["vdd"] / 2 else 0.0
            print(f"seed {seed}, {label}: {error}; the pin rests at {mean:.3f} V and reads {duty:.0f} %", flush=True)
            results[name] = {"high": duty / 100 * period, "duty": duty, "input_duty": math.nan, "mean": mean,
                             "code": code, "period": period, "stuck": True}
        except ValueError as error:
            raise BenchError(f"seed {seed}, {label}: {error}") from error
    simulated = sum(bufsim.stop_time(period) for _, _, _, period in runs)
    return results, cpu, simulated


def sweep(context, seed):
    """Pin duty, high time and mean at each sweep code (4 GHz, 50 % at the source)."""
    period = 1 / SWEEP_CASE[0]
    width = bufsim.pulse_width(SWEEP_CASE[1], period, 0.0)
    runs = [(f"code{'p' if code > 0 else 'm'}{abs(code)}", code, width, period) for code in sweep_codes()]
    results, cpu, simulated = run_buffer(context, seed, "sweep", runs)
    curve = {result["code"]: result for result in results.values()}

    # skew of the source chain, from code 0 at a 50 % source
    source_high = width + bufsim.EDGE
    skew = curve[0]["input_duty"] / 100 * period - (period - source_high)
    return curve, skew, cpu, simulated


def sign_figures(curve, seed):
    """Steps, span and shift of each sign, in the sign's own direction of the pin's high time."""
    figures = []
    for sign in (1, 0):
        direction = 1 if sign else -1
        shift = {magnitude: direction * (curve[dccmeas.signed_code(sign, magnitude)]["high"] - curve[0]["high"])
                 for magnitude in SWEEP_MAGNITUDES}
        steps = dccmeas.steps(shift)
        largest = max(steps, key=lambda step: abs(step[2]))
        figures.append({"seed": seed, "sign": sign, "span": shift[dccmeas.CODE_END],
                        "step": abs(largest[2]), "step_signed": largest[2], "step_from": largest[0],
                        "steps": steps})
    return figures


def code_zero(context, seed, skew):
    """Pin duty at code 0 for every case, the source set for the case's input duty at the buffer."""
    runs = []
    for index, (frequency, duty) in enumerate(cases()):
        period = 1 / frequency
        runs.append((f"case{index}", 0,
                     bufsim.pulse_width(duty, period, skew), period))
    results, cpu, simulated = run_buffer(context, seed, "untrimmed", runs)
    return {key: results[name] for key, (name, *_rest) in zip(cases(), runs)}, cpu, simulated


def shift_curve(curve):
    """Mean pin voltage at each sweep code less its value at code 0, with both code ends."""
    return {code: result["mean"] - curve[0]["mean"] for code, result in curve.items()}


def build_trim(workdir):
    image = os.path.join(workdir, "dutytrim_tb.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", image, TRIM_RTL, TESTBENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:2000]}")
    return image


def run_trim(image, table, path):
    """Run the logic's trim on a decision table; return trim, done, err and both chopped codes."""
    with open(path, "w") as handle:
        handle.write(dccmeas.table_text(table))
    result = subprocess.run(["vvp", "-n", image, f"+table={path}", f"+cycles={CYCLE_LIMIT}"],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise BenchError(f"vvp exit {result.returncode} on {path}")
    return parse_trim(text, path)


def parse_trim(text, source="the trim run"):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = int(value)
            except ValueError as error:
                raise BenchError(f"{source}: unparsed line {line!r}") from error
    keys = ("cycles", "finished", "done", "err", "trim", "code_unswapped", "code_swapped")
    missing = [key for key in keys if key not in values]
    if missing:
        raise BenchError(f"{source}: {', '.join(missing)} missing")
    if not values["finished"] or not (values["done"] or values["err"]):
        raise BenchError(f"{source}: neither done nor err within {values['cycles']} cycles")
    return values


def predict(curve, zero, frequency):
    """Detector voltage at every code for a case, from the sweep's shifts and the case's own code 0."""
    shifts = dccmeas.full_curve(shift_curve(curve))
    return dccmeas.predicted_detector(shifts, zero["mean"], 1 / SWEEP_CASE[0], 1 / frequency)


def local_step(detector, code):
    """Detector step of one code at a code, from the neighbour inside the code range."""
    other = code + 1 if code < dccmeas.CODE_END else code - 1
    return abs(detector[other] - detector[code])


def trim_seed(context, seed):
    """Every part of the bench for one seed."""
    parts = {}
    vdd = context["vdd"]
    workdir = context["workdir"]

    # code sweep
    curve, skew, cpu, simulated = sweep(context, seed)
    parts["sweep"] = (cpu, simulated)
    print(f"seed {seed}: sweep of {len(curve)} codes at 4.0 GHz, source chain skew {skew * 1e12:+.2f} ps, "
          f"code 0 duty {curve[0]['duty']:.3f} %", flush=True)
    for code in sorted(curve):
        print(f"seed {seed} code {code:+d}: duty {curve[code]['duty']:.3f} %", flush=True)
    signs = sign_figures(curve, seed)
    for figure in signs:
        print(f"seed {seed} sign {figure['sign']}: span {figure['span'] * 1e12:+.2f} ps, largest step "
              f"{figure['step_signed'] * 1e12:+.3f} ps from code {figure['step_from']}", flush=True)

    # untrimmed cases
    zeros, cpu, simulated = code_zero(context, seed, skew)
    parts["untrimmed"] = (cpu, simulated)

    # comparator trip points through the detector
    started = children_cpu()
    found = context["trip_points"](workdir, context["headers"][seed], context["netlist"], context["kit"], seed,
                                   context["corner"], vdd, design_polarity=False)
    parts["comparator"] = (children_cpu() - started, None)
    trips = (found["swap0"], found["swap1"])
    rising = found["rising"]
    print(f"seed {seed}: trip points {trips[0] * 1e3:+.2f} mV unswapped, {trips[1] * 1e3:+.2f} mV swapped",
          flush=True)

    # A swap state with the wrong polarity stays in the table, so the trim meets it as the logic would.
    if not found["polarity_ok"]:
        print(f"seed {seed}: the comparator's output is high {'above' if rising[0] else 'below'} the trip point "
              f"unswapped and {'above' if rising[1] else 'below'} it swapped, against above and below by design",
              flush=True)

    # logic's trim on each case's decision table, then the pin at the final code
    reference = vdd / 2
    outcomes = {}
    started = children_cpu()
    for frequency, duty in cases():
        name = case_name(frequency, duty)
        detector = predict(curve, zeros[(frequency, duty)], frequency)
        table = dccmeas.decision_table(detector, reference, trips, rising)
        trim = run_trim(context["image"], table, os.path.join(workdir, f"table_seed{seed}_{name}.txt"))
        outcomes[(frequency, duty)] = {"detector": detector, "table": table, "trim": trim, "corrected": False}
    parts["logic"] = (children_cpu() - started, None)

    finals, cpu, simulated = final_codes(context, seed, skew, outcomes, "trimmed")
    parts["trimmed"] = (cpu, simulated)

    # Correct the prediction by the final code's measured mean where it misses by over half a
    # step, and run the trim once more on the corrected table.
    again = {}
    started = children_cpu()
    for key, outcome in outcomes.items():
        code = outcome["trim"]["trim"]
        miss = finals[key]["mean"] - outcome["detector"][code]
        if abs(miss) > local_step(outcome["detector"], code) / 2:
            detector = {other: value + miss for other, value in outcome["detector"].items()}
            table = dccmeas.decision_table(detector, reference, trips, rising)
            trim = run_trim(context["image"], table,
                            os.path.join(workdir, f"table_seed{seed}_{case_name(*key)}_corrected.txt"))
            outcome.update({"detector": detector, "table": table, "trim": trim, "corrected": True, "miss": miss})
            again[key] = outcome
    parts["logic"] = (parts["logic"][0] + children_cpu() - started, None)
    if again:
        refinals, cpu, simulated = final_codes(context, seed, skew, again, "corrected")
        finals.update(refinals)
        parts["corrected"] = (cpu, simulated)

    rows = []
    for key, outcome in outcomes.items():
        frequency, duty = key
        trim = outcome["trim"]
        final = finals[key]
        row = {"seed": seed, "case": case_name(frequency, duty), "input_duty": zeros[key]["input_duty"],
               "skew": skew,
               "untrimmed": zeros[key]["duty"], "untrimmed_error": abs(zeros[key]["duty"] - 50),
               "final": final["duty"], "error": abs(final["duty"] - 50), "trim": trim,
               "predicted": outcome["detector"][trim["trim"]], "mean": final["mean"],
               "corrected": outcome["corrected"], "stuck": final["stuck"], "key": key}
        rows.append(row)
        print(f"seed {seed} {row['case']}: input {row['input_duty']:.2f} %, untrimmed {row['untrimmed']:.3f} %, "
              f"codes {trim['code_unswapped']:+d} / {trim['code_swapped']:+d} -> {trim['trim']:+d} "
              f"(done {trim['done']}, err {trim['err']}, {trim['cycles']} cycles"
              f"{', corrected' if outcome['corrected'] else ''}), comparator at the final code "
              f"{outcome['table'][trim['trim']][0]} unswapped and {outcome['table'][trim['trim']][1]} swapped, "
              f"final {row['final']:.3f} %{' (no clock at the pin)' if row['stuck'] else ''}, "
              f"detector {row['mean'] * 1e3:.1f} mV against {row['predicted'] * 1e3:.1f} predicted", flush=True)

    # buffer, detector and comparator together at the seed's worst case
    started = children_cpu()
    row = dccmeas.worst(rows, "error")
    decisions, simulated = chain(context, seed, row, outcomes[row["key"]], trips)
    parts["chain"] = (children_cpu() - started, simulated)
    return {"seed": seed, "signs": signs, "rows": rows, "parts": parts, "trips": trips}


def chain(context, seed, row, outcome, trips):
    """Decisions of the transistor chain at a case's final code in both swap states, against the table's."""
    frequency, duty = row["key"]
    period = 1 / frequency
    code = row["trim"]["trim"]
    vdd = context["vdd"]
    def make(step, quick_op):
        return bufsim.chain_deck(context["headers"][seed], context["netlist"], context["kit"], seed, code,
                                 bufsim.pulse_width(duty, period, row["skew"]), period, vdd, row["mean"], step,
                                 quick_op)

    name = f"chain_seed{seed}"
    run_deck(make, context, name)
    with open(os.path.join(context["workdir"], name + ".log")) as handle:
        log = handle.read()
    try:
        decisions = bufsim.chain_decisions(spice.measures(log), vdd)
    except ValueError as error:
        raise BenchError(f"seed {seed}, chain: {error}") from error
    table = outcome["table"]
    for decision in decisions:
        swap = decision["swap"]
        duty_high = decision["out"] != swap
        print(f"seed {seed} {row['case']} chain at code {code:+d}, swap {swap}: det - ref "
              f"{decision['input_v'] * 1e3:+.2f} mV against a trip point of {trips[swap] * 1e3:+.2f} mV, "
              f"out {decision['out']} (duty reads {'high' if duty_high else 'low'}), "
              f"table {table[code][swap]}", flush=True)
    return decisions, bufsim.CHAIN_RISES[1] + bufsim.CHAIN_READ


def final_codes(context, seed, skew, outcomes, label):
    runs = []
    for index, ((frequency, duty), outcome) in enumerate(outcomes.items()):
        period = 1 / frequency
        runs.append((f"final{index}", outcome["trim"]["trim"], bufsim.pulse_width(duty, period, skew), period))
    results, cpu, simulated = run_buffer(context, seed, label, runs, stuck_allowed=True)
    return {key: results[name] for key, (name, *_rest) in zip(outcomes, runs)}, cpu, simulated


def report(results):
    """Print the worst figures with their seed and case."""
    rows = [row for result in results for row in result["rows"]]
    signs = [figure for result in results for figure in result["signs"]]

    # trim_span_offset: each chopped code's distance to the code end at the worst case
    print("trim_span_offset: chopped codes' distance to the code end at 3.5 GHz, 40 and 60 % input", flush=True)
    ends = []
    for row in rows:
        if row["key"] in END_CASES:
            for name in ("code_unswapped", "code_swapped"):
                ends.append({"seed": row["seed"], "case": row["case"], "chop": name,
                             "distance": dccmeas.end_distance(row["trim"][name])})
            print(f"seed {row['seed']} {row['case']}: end distance "
                  f"{dccmeas.end_distance(row['trim']['code_unswapped'])} unswapped, "
                  f"{dccmeas.end_distance(row['trim']['code_swapped'])} swapped", flush=True)
    at_end = [row for row in rows if row["trim"]["err"]]
    for row in at_end:
        print(f"seed {row['seed']} {row['case']}: the trim reached a code end (err_trim)", flush=True)

    error = dccmeas.worst(rows, "error")
    untrimmed = dccmeas.worst(rows, "untrimmed_error")
    step = dccmeas.worst(signs, "step")
    span = dccmeas.least(signs, "span")
    nearest = dccmeas.least(ends, "distance")
    print(f"duty_error_pct = {error['error']:.4f}")
    print(f"duty_error_seed = {error['seed']}")
    print(f"duty_error_case: {error['case']}")
    print(f"duty_untrimmed_pct = {untrimmed['untrimmed_error']:.4f}")
    print(f"duty_untrimmed_seed = {untrimmed['seed']}")
    print(f"duty_untrimmed_case: {untrimmed['case']}")
    print(f"trim_step_ps = {step['step'] * 1e12:.4f}")
    print(f"trim_step_seed = {step['seed']}")
    print(f"trim_step_sign = {step['sign']}")
    print(f"trim_step_from_code = {step['step_from']}")
    print(f"trim_span_ps = {span['span'] * 1e12:.4f}")
    print(f"trim_span_seed = {span['seed']}")
    print(f"trim_span_sign = {span['sign']}")
    print(f"trim_end_distance = {nearest['distance']}")
    print(f"trim_end_distance_seed = {nearest['seed']}")
    print(f"trim_end_distance_case: {nearest['case']} {nearest['chop']}")
    print(f"trim_end_cases = {len(at_end)}")
    print(f"stuck_pin_cases = {sum(row['stuck'] for row in rows)}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    start = time.process_time()
    children = os.times()
    corner = spice.corner_name()
    params = spice.corner_params()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "dcc", f"bench_{corner}")
    header, netlist = spice.setup(workdir)
    with open(netlist) as handle:
        text = handle.read().lower()
    for cell in ("outbuf", "dutydet", "cmp"):
        if f".subckt {cell} " not in text:
            raise BenchError(f"cell {cell} is not in the netlist")
    kit = os.path.join(workdir, "drive_cells.spice")
    with open(kit, "w") as handle:
        handle.write(bufsim.kit_text())

    from pll import cmpsim

    base = spice.run_seed()
    seeds = [base + k for k in range(int(params["mmseeds"]))]
    with open(netlist) as handle:
        lead = bufsim.draw_lead(bufsim.cell_draws(handle.read(), "cmp"))
    context = {"corner": corner, "vdd": params["vdd"], "workdir": workdir, "netlist": netlist, "kit": kit,
               "lead": lead,
               "headers": {seed: spice.seeded_header(header, seed, workdir) for seed in seeds},
               "image": build_trim(workdir), "trip_points": cmpsim.trip_points}
    print(f"dcc bench at {corner}, seeds {seeds}, {len(sweep_codes())} sweep codes, cases "
          f"{', '.join(case_name(*key) for key in cases())}, {JOBS} runs side by side", flush=True)

    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(trim_seed, context, seed) for seed in seeds]
        try:
            results = [future.result() for future in futures]
        except Exception:
            for future in futures:
                future.cancel()
            raise

    # CPU and simulated time of each part
    for part in ("sweep", "untrimmed", "comparator", "logic", "trimmed", "corrected", "chain"):
        entries = [result["parts"][part] for result in results if part in result["parts"]]
        if entries:
            cpu = sum(entry[0] for entry in entries)
            simulated = [entry[1] for entry in entries if entry[1] is not None]
            span = f", {sum(simulated) * 1e9:.1f} ns simulated" if simulated else ""
            print(f"part {part}: {cpu:.1f} CPU s over {len(entries)} seeds{span}", flush=True)

    report(results)
    after = os.times()
    cpu = time.process_time() - start + (after.children_user - children.children_user) \
        + (after.children_system - children.children_system)
    print(f"seed = {base}")
    print(f"seeds = {len(seeds)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, BenchError, ValueError, OSError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
