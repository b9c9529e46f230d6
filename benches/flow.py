#!/usr/bin/env python3
"""Logic flow bench: the stock OpenROAD flow on pll_logic, read from its own reports."""

import json
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
WORK = os.path.join(ROOT, "build", "flow")
REPORTS = os.path.join(WORK, "reports", "asap7", "pll_logic", "base")
LOGS = os.path.join(WORK, "logs", "asap7", "pll_logic", "base")

SECTIONS = ["setup", "hold", "unconstrained", "power", "end"]
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")

# The corner reports print slacks with two decimals.
SLACK_ROUNDING_PS = 0.006


class FlowError(Exception):
    pass


def split_sections(text):
    """Sections of a corner report, which must come exactly once each and in order."""
    markers = [line[3:].strip() for line in text.splitlines() if line.startswith("== ")]
    if markers != SECTIONS:
        raise FlowError(f"report sections {markers}, expected {SECTIONS}")
    sections = {}
    for name, body in zip(SECTIONS, re.split(r"^== \S+\s*$", text, flags=re.MULTILINE)[1:]):
        sections[name] = body
    return sections


def worst_slack(section, path_type):
    """Worst slack in ps of the paths of one section, which must agree with the timer's own worst."""
    stated = re.findall(rf"^worst slack {path_type} (\S+)\s*$", section, re.MULTILINE)
    if len(stated) != 1:
        raise FlowError(f"{len(stated)} 'worst slack {path_type}' lines")
    try:
        stated_ps = float(stated[0])
    except ValueError:
        raise FlowError(f"unparsable worst slack {stated[0]!r}") from None

    # worst over the path groups
    slacks = []
    for block in section.split("Startpoint:")[1:]:
        types = re.findall(r"^Path Type: (\S+)\s*$", block, re.MULTILINE)
        if types != [path_type]:
            raise FlowError(f"a path of type {types} in the {path_type} section")
        found = [SLACK_LINE.match(line) for line in block.splitlines() if "slack (" in line]
        if len(found) != 1 or found[0] is None:
            raise FlowError(f"no slack line in a path of the {path_type} section")
        slacks.append(float(found[0].group(1)))
    if not slacks:
        raise FlowError(f"no path in the {path_type} section")
    worst = min(slacks)
    if abs(worst - stated_ps) > SLACK_ROUNDING_PS:
        raise FlowError(f"worst path slack {worst} ps against the timer's {stated_ps} ps")
    return worst


def total_power(section):
    """Total power in W of a report_power table."""
    totals = [TOTAL_LINE.match(line) for line in section.splitlines() if line.startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowError("no single total line in the power report")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if not 0 < total < 1 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power total {total} W does not add up")
    return total


def parse_corner(text, corner):
    """Setup and hold slack (ps), power (W) and unconstrained items of one corner report."""
    if f"corner {corner}" not in text.splitlines():
        raise FlowError(f"no 'corner {corner}' line")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowError(f"the timer stopped: {errors[0]}")
    sections = split_sections(text)
    return {
        "setup_ps": worst_slack(sections["setup"], "max"),
        "hold_ps": worst_slack(sections["hold"], "min"),
        "power_w": total_power(sections["power"]),
        "unconstrained": [line.strip() for line in sections["unconstrained"].splitlines() if line.strip()],
    }


def parse_metric(text, key):
    """One number of a flow metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    if key not in metrics:
        raise FlowError(f"no {key} in the metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is {value!r}, not a number")
    return value


def route_violations(drc_text, metrics_text):
    """Violations of the detailed route, which its DRC report and its metrics must agree on."""
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    other = [line for line in drc_text.splitlines()
             if line.strip() and not line.startswith(("violation type:", "\t", " "))]
    if other:
        raise FlowError(f"unparsable line in the DRC report: {other[0]!r}")
    counted = parse_metric(metrics_text, "detailedroute__route__drc_errors")
    if counted != listed:
        raise FlowError(f"the route metrics count {counted} violations, its DRC report {listed}")
    return listed


def corner_figures(corners):
    """The bench's slack figures in ns and the typical power in mW."""
    return {
        "setup_slack_slow_ns": corners["slow"]["setup_ps"] / 1e3,
        "hold_slack_slow_ns": corners["slow"]["hold_ps"] / 1e3,
        "setup_slack_fast_ns": corners["fast"]["setup_ps"] / 1e3,
        "hold_slack_fast_ns": corners["fast"]["hold_ps"] / 1e3,
        "power_mw": corners["typical"]["power_w"] * 1e3,
    }


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    log_folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    os.makedirs(log_folder, exist_ok=True)
    log = os.path.join(log_folder, "flow_run.log")
    print(f"logic flow in {WORK}, log {log}", flush=True)

    try:
        # run the flow and the corner timing
        with open(log, "w") as handle:
            result = subprocess.run(["sh", RUN_SCRIPT], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        flow_cpu = cpu_seconds()
        if result.returncode != 0:
            with open(log) as handle:
                tail = "".join(handle.readlines()[-20:])
            raise FlowError(f"the flow failed with exit code {result.returncode}:\n{tail}")
        print(f"flow finished in {flow_cpu:.1f} CPU seconds", flush=True)

        # read the reports
        violations = route_violations(read(os.path.join(REPORTS, "5_route_drc.rpt")),
                                      read(os.path.join(LOGS, "5_2_route.json")))
        finish = read(os.path.join(LOGS, "6_report.json"))
        cells = parse_metric(finish, "finish__design__instance__count__stdcell")
        area = parse_metric(finish, "finish__design__instance__area__stdcell")
        corners = {}
        for corner in ("slow", "fast", "typical"):
            corners[corner] = parse_corner(read(os.path.join(REPORTS, f"corner_{corner}.rpt")), corner)
            print(f"{corner}: setup slack {corners[corner]['setup_ps']:.2f} ps, hold slack "
                  f"{corners[corner]['hold_ps']:.2f} ps, power {corners[corner]['power_w'] * 1e3:.4f} mW",
                  flush=True)
            for line in corners[corner]["unconstrained"]:
                print(f"{corner}: unconstrained: {line}", flush=True)
    except FlowError as error:
        print(f"flow bench failed: {error}", flush=True)
        return 1

    print(f"route_violations = {violations}")
    for name, value in corner_figures(corners).items():
        print(f"{name} = {value:.5f}")
    print(f"cell_count = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
