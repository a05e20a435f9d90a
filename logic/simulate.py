#!/usr/bin/env python3
# ==============================================================================
# simulate.py    run a mode controller testbench in Icarus
# ==============================================================================
"""Compile one controller testbench with iverilog, run it under vvp and print
its figure lines. Exits non-zero when the build or the run fails, times out,
or leaves a figure out."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "logic/mode_control.sv"

# name: (sources, top, figures, seconds)
TESTS = {
    "bench": (["logic/tests/mode_control_tb.sv"], "mode_control_tb", ["checks", "failures"], 600),
    "reset": (["logic/tests/reset_test.sv"], "reset_test", ["unknowns"], 120),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


def parse_figures(text, names):
    """Return {name: int} for every figure line; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) in found:
            raise ValueError(f"{match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("no figure line for " + ", ".join(missing))
    return {name: found[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=sorted(TESTS))
    args = parser.parse_args()

    sources, top, names, seconds = TESTS[args.test]
    work = Path(os.environ.get("SIGNOFF_DIR", f"build/logic/{args.test}"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"

    # Build
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources, RTL],
        capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        sys.exit("iverilog failed")

    # Run
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        sys.exit(f"vvp timed out after {seconds} s")
    log.write_text(run.stdout + run.stderr)
    misses = [line for line in run.stdout.splitlines() if line.startswith("miss: ")]
    for line in misses[:10]:
        sys.stderr.write(line + "\n")
    if run.returncode != 0:
        sys.stderr.write(run.stderr)
        sys.exit(f"vvp exited with {run.returncode}")

    # Figures
    try:
        figures = parse_figures(run.stdout, names)
    except ValueError as error:
        sys.exit(f"{log}: {error}")
    if figures.get("checks", 1) <= 0:
        sys.exit("the testbench ran no check")
    for name in names:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
