#!/usr/bin/env python3
# ==============================================================================
# run.py    mode controller through the stock OpenROAD flow
# ==============================================================================
"""Run the stock ORFS flow on the mode controller from an empty work home and
print the routed slack and violation figures from its reports. Exits non-zero
when the flow fails or a report, line or field is missing or unparsed."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "mode_control"
SECONDS = 1800

# The report rounds to 10 ps, the JSON metrics do not
AGREEMENT_NS = 0.011


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def section(text, title):
    """Body of one 'finish TITLE' section of a finish report."""
    pattern = re.compile(r"^=+\n\S+ " + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)",
                         re.MULTILINE | re.DOTALL)
    bodies = pattern.findall(text)
    if len(bodies) != 1:
        raise ReportError(f"{len(bodies)} sections '{title}' in the finish report")
    return bodies[0]


def worst_slack_max(text):
    body = section(text, "report_worst_slack")
    values = re.findall(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", body, re.MULTILINE)
    if len(values) != 1:
        raise ReportError("no single 'worst slack max' line in the finish report")
    return float(values[0])


def path_slacks(text, delay):
    """(corner, slack) of every path in the report_checks -path_delay DELAY section."""
    body = section(text, f"report_checks -path_delay {delay}")
    paths = []
    for block in re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE):
        if not block.startswith("Startpoint: "):
            continue
        corner = re.findall(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slack = re.findall(r"^\s+(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if len(corner) != 1 or len(slack) != 1:
            raise ReportError(f"unparsed path in the -path_delay {delay} section")
        paths.append((corner[0], float(slack[0])))
    if not paths:
        raise ReportError(f"no path in the -path_delay {delay} section")
    return paths


def worst_path(paths):
    return min(paths, key=lambda path: path[1])


def route_violations(text):
    """Violations after the last detailed-routing iteration."""
    values = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not values:
        raise ReportError("no DRT-0199 line in the routing log")
    return int(values[-1])


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"no {key} in the metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{key} is not a number")
    return value


def figures(finish_report, route_log, final_metrics, route_metrics):
    """Figures and notes from the flow's report texts and metric dictionaries."""
    setup = worst_slack_max(finish_report)
    setup_corner, setup_path = worst_path(path_slacks(finish_report, "max"))
    hold_corner, hold_path = worst_path(path_slacks(finish_report, "min"))
    hold = metric(final_metrics, "finish__timing__hold__ws")
    if abs(setup_path - setup) > AGREEMENT_NS:
        raise ReportError(f"worst max path {setup_path} ns against worst slack max {setup} ns")
    if abs(hold_path - hold) > AGREEMENT_NS:
        raise ReportError(f"worst min path {hold_path} ns against hold metric {hold} ns")

    violations = route_violations(route_log)
    if violations != metric(route_metrics, "detailedroute__route__drc_errors"):
        raise ReportError("routing log and routing metrics disagree on violations")

    values = {
        "setup_slack_ns": setup,
        "hold_slack_ns": round(hold, 4),
        "violations": violations,
    }
    notes = [
        f"worst setup path at the {setup_corner} corner, worst hold path at the {hold_corner} corner",
        "area {:.1f} um2 in {} cells, fill left out".format(
            metric(final_metrics, "finish__design__instance__area__stdcell"),
            metric(final_metrics, "finish__design__instance__count__stdcell")),
    ]
    return values, notes


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(root, work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    # two cores at most, since the flow shares the machine with the other benches
    cores = min(2, os.cpu_count() or 1)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        try:
            completed = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=SECONDS)
        except subprocess.TimeoutExpired:
            raise ReportError(f"the flow timed out after {SECONDS} s")
    if completed.returncode != 0:
        raise ReportError(f"the flow exited with {completed.returncode}, see {work / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text()


def main():
    root = Path.cwd()
    work = root / "build" / "flow"
    try:
        run_flow(root, work)
        tail = Path(PLATFORM) / DESIGN / "base"
        finish_report = read(work / "reports" / tail / "6_finish.rpt")
        route_log = read(work / "logs" / tail / "5_2_route.log")
        final_metrics = json.loads(read(work / "logs" / tail / "6_report.json"))
        route_metrics = json.loads(read(work / "logs" / tail / "5_2_route.json"))
        if not (work / "results" / tail / "6_final.gds").is_file():
            raise ReportError("the flow wrote no 6_final.gds")
        values, notes = figures(finish_report, route_log, final_metrics, route_metrics)
    except (ReportError, ValueError, OSError) as error:
        sys.exit(f"flow: {error}")

    for note in notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
