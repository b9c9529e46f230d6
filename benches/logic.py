#!/usr/bin/env python3
"""Logic bench: reset test, synthesis check and the cases around the core model."""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join("rtl", name + ".sv") for name in (
    "pll_sync", "pll_seq", "pll_freqcnt", "pll_bandcal", "pll_lockdet",
    "pll_refwatch", "pll_dutytrim", "pll_regs", "pll_logic")]
RESET_TB = os.path.join("benches", "logic", "reset_tb.sv")
SYNTH_SCRIPT = os.path.join("benches", "logic", "synth.ys")
CASES_TB = os.path.join("benches", "logic", "cases_tb.sv")
MODEL_PARAMS = os.path.join("tests", "cases", "model_params_tt.sv")

# A trim step of 0.5 ps moves the duty by 0.2 % at 4 GHz, which is 1.4 mV at the detector.
HALF_STEP_MV = 0.7

# Runs of the cases testbench: label, scenario, plusargs and the cases each must print.
# The midway run takes its ring scale from the probe run.
CASE_RUNS = [
    ("main", "main", {"duty_pct": 48},
     ["lock_n16", "trim_offset_0.0mv", "div_refused_s5", "div_refused_s6", "div_refused_s7",
      "recal_ctrl", "recal_div", "lock_n18", "lock_n14", "ref_stop", "bias_boost"]),
    ("trim_half_step", "trim", {"cmp_offset_mv": HALF_STEP_MV, "duty_pct": 52}, ["trim_offset_0.7mv"]),
    ("trim_20mv", "trim", {"cmp_offset_mv": 20, "duty_pct": 48}, ["trim_offset_20.0mv"]),
    ("trim_35mv", "trim", {"cmp_offset_mv": 35, "duty_pct": 52}, ["trim_offset_35.0mv"]),
    ("ring_slow", "ring_slow", {"ring_scale": 0.45, "run_ns": 3000}, ["ring_slow"]),
    ("fdiv_stop", "fdiv_stop", {"fdiv_stop_ns": 1000, "run_ns": 2300}, ["fdiv_stop"]),
    ("midway", "midway", {}, ["midway"]),
    ("slip", "slip", {"run_ns": 3500}, ["slip"]),
    # At N = 14 the 255 codes of 0.5 ps span 44.6 % of the period, too little for a 3 % input duty.
    ("code_end", "code_end", {"duty_pct": 3, "run_ns": 20000}, ["trim_code_end"]),
    # N fref two to four bands from the seed (band 25 at N = 16), 0.7 to 0.9 of a spacing from
    # one band of the pair around it
    ("refine_up_2", "refine", {"case": "refine_up_2", "refine_band": 26, "refine_fraction": 0.8}, ["refine_up_2"]),
    ("refine_up_4", "refine", {"case": "refine_up_4", "refine_band": 29, "refine_fraction": 0.25},
     ["refine_up_4"]),
    ("refine_down_3", "refine", {"case": "refine_down_3", "refine_band": 21, "refine_fraction": 0.85},
     ["refine_down_3"]),
    ("refine_down_4", "refine", {"case": "refine_down_4", "refine_band": 21, "refine_fraction": 0.2},
     ["refine_down_4"]),
    ("band_sweep", "sweep", {}, ["band_sweep"]),
]
CASE_LINE = re.compile(r"CASE (\S+) (PASS|FAIL (\S.*))")


class LogicError(Exception):
    pass


def parse_value(text, name):
    """Integer of the one line 'name = N' in a tool's output."""
    lines = [line for line in text.splitlines() if line.strip().startswith(name + " ")]
    if not lines:
        raise LogicError(f"no '{name} = ' line in the output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name} = ' lines in the output")
    match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"unparsable line: {lines[0].strip()!r}")
    return int(match.group(1))


def parse_float(text, name):
    """Number of the one line 'name = X' in a tool's output."""
    lines = [line for line in text.splitlines() if line.strip().startswith(name + " ")]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} '{name} = ' lines in the output")
    match = re.fullmatch(rf"\s*{re.escape(name)} = ([-+0-9.eE]+)\s*", lines[0])
    try:
        value = float(match.group(1)) if match else float("nan")
    except ValueError:
        value = float("nan")
    if not 0 < value < float("inf"):
        raise LogicError(f"unparsable line: {lines[0].strip()!r}")
    return value


def parse_cases(text, expected):
    """Results {name: None or reason} of one cases run, which must print exactly the expected cases."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("CASE"):
            continue
        match = CASE_LINE.fullmatch(line.rstrip())
        if not match:
            raise LogicError(f"unparsable line: {line.strip()!r}")
        name = match.group(1)
        if name in results:
            raise LogicError(f"case {name} printed twice")
        results[name] = match.group(3)

    # the run's own totals must agree with its lines
    cases = parse_value(text, "cases")
    failures = parse_value(text, "failures")
    if cases != len(results) or failures != sum(reason is not None for reason in results.values()):
        raise LogicError(f"the run counts {cases} cases and {failures} failures, its lines "
                         f"{len(results)} and {sum(reason is not None for reason in results.values())}")
    missing = [name for name in expected if name not in results]
    extra = [name for name in results if name not in expected]
    if missing:
        raise LogicError(f"no line for case {', '.join(missing)}")
    if extra:
        raise LogicError(f"unexpected case {', '.join(extra)}")
    return results


def merge_cases(runs):
    """One table of case results from several runs, where no case may repeat."""
    merged = {}
    for results in runs:
        for name, reason in results.items():
            if name in merged:
                raise LogicError(f"case {name} came from two runs")
            merged[name] = reason
    return merged


def parse_stat(text):
    """Cell count and latch count of the last statistics section of a Yosys log."""
    sections = text.split("Printing statistics.")
    if len(sections) < 2:
        raise LogicError("no statistics in the Yosys log")
    section = sections[-1]

    # total cells
    totals = re.findall(r"^\s*(\d+) cells\s*$", section, re.MULTILINE)
    if len(totals) != 1:
        raise LogicError(f"{len(totals)} cell totals in the statistics")
    cells = int(totals[0])

    # cells by type, which must add up to the total
    kinds = re.findall(r"^\s*(\d+)\s+(\$\S+)\s*$", section, re.MULTILINE)
    if sum(int(count) for count, _ in kinds) != cells:
        raise LogicError(f"cell types do not add up to the {cells} cells of the statistics")
    latches = sum(int(count) for count, kind in kinds
                  if "LATCH" in kind.upper() or kind.upper().startswith(("$_SR_", "$SR")))
    return cells, latches


def err_without_reference(text):
    """Whether the reset test's power-on without a reference ended with err high."""
    value = parse_value(text, "err_without_reference")
    if value not in (0, 1):
        raise LogicError(f"err_without_reference = {value} is neither 0 nor 1")
    return value == 1


def unknown_names(text):
    """Output bits that the reset test found unknown."""
    return [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith("unknown:")]


def run(command, log, step):
    """Run one tool from the repository root, keep its output, and return it."""
    tool = shutil.which(command[0])
    if tool is None:
        raise LogicError(f"{command[0]} is not installed, so the {step} cannot run")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise LogicError(f"the {step} failed with exit code {result.returncode} (log {log}):\n{tail}")
    return output


def run_cases(workdir):
    """Build the cases testbench, run every scenario, and return the case results."""
    print("building the cases testbench with iverilog", flush=True)
    model = sorted(os.path.join("model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                   if name.endswith(".sv") and not name.endswith("_tb.sv"))
    image = os.path.join(workdir, "cases_tb.vvp")
    run(["iverilog", "-g2012", "-I", "rtl", "-I", "model", "-o", image, MODEL_PARAMS, *model, *RTL,
         os.path.join("rtl", "pll_top.sv"), CASES_TB], os.path.join(workdir, "cases_build.log"), "cases build")

    # probe the ring scale that puts N fref midway between two bands
    output = run(["vvp", "-n", image, "+scenario=probe"], os.path.join(workdir, "cases_probe.log"), "midway probe")
    scale = parse_float(output, "midway_scale")
    print(f"midway ring scale {scale:.6f}", flush=True)

    # Run one at a time, because two runs side by side took 1.6 times the CPU seconds.
    runs = []
    for label, scenario, plusargs, expected in CASE_RUNS:
        if scenario == "midway":
            plusargs = {**plusargs, "ring_scale": f"{scale:.6f}"}
        print(f"running the {label} cases", flush=True)
        command = ["vvp", "-n", image, f"+scenario={scenario}", *(f"+{key}={value}" for key, value in plusargs.items())]
        started = cpu_seconds()
        text = run(command, os.path.join(workdir, f"cases_{label}.log"), f"{label} run")
        print(f"{label}: {cpu_seconds() - started:.1f} CPU seconds", flush=True)
        results = parse_cases(text, expected)
        for name, reason in results.items():
            print(f"{label}: {name} " + ("PASS" if reason is None else f"FAIL {reason}"), flush=True)
        runs.append(results)
    return merge_cases(runs)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    print(f"logic bench in {workdir}", flush=True)

    try:
        # build and run the reset test
        print("building the reset test with iverilog", flush=True)
        image = os.path.join(workdir, "reset_tb.vvp")
        run(["iverilog", "-g2012", "-I", "rtl", "-o", image, *RTL, RESET_TB],
            os.path.join(workdir, "reset_build.log"), "reset test build")
        print("running the reset test", flush=True)
        output = run(["vvp", "-n", image], os.path.join(workdir, "reset_run.log"), "reset test")
        unknown = parse_value(output, "unknown_outputs")
        for name in unknown_names(output):
            print(f"unknown after reset: {name}", flush=True)
        err_raised = err_without_reference(output)
        print(f"power-on without a reference: err {'high' if err_raised else 'low'}", flush=True)

        # synthesise and count latches
        print("synthesising pll_logic with Yosys", flush=True)
        log = run(["yosys", "-s", SYNTH_SCRIPT], os.path.join(workdir, "synth.log"), "synthesis check")
        cells, latches = parse_stat(log)

        # closed-loop cases around the core model
        results = run_cases(workdir)
    except LogicError as error:
        print(f"logic bench failed: {error}", flush=True)
        return 1

    print(f"unknown_outputs = {unknown}")
    print(f"latches = {latches}")
    print(f"cells = {cells}")
    missed = [name for name, reason in results.items() if reason is not None]

    # A latch in the synthesised logic and err low without a reference are failed checks of their own.
    print(f"cases = {len(results)}")
    print(f"failures = {len(missed) + (1 if latches else 0) + (0 if err_raised else 1)}")
    for name in missed:
        print(f"missed case {name}: {results[name]}")
    if latches:
        print(f"missed check: Yosys infers {latches} latches in pll_logic")
    if not err_raised:
        print("missed check: err stayed low after a power-on without a reference")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
