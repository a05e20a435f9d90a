# ==============================================================================
# cli.py    shared command-line handling for the measurements
# ==============================================================================
import argparse
import math
import re
import sys

from measure.wrdata import MeasureError

FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z_0-9]*$")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$",
                    re.IGNORECASE)


# ------------------------------------------------------------------------------
# Argument types
# ------------------------------------------------------------------------------

def number(text):
    """Parse a float, with an optional SPICE scale suffix (1e-9, 10n, 1meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text!r}")
    return value


def number_list(text):
    items = [item for item in text.split(",")]
    if not items or any(not item.strip() for item in items):
        raise argparse.ArgumentTypeError(f"not a comma-separated list: {text!r}")
    return [number(item) for item in items]


def figure_name(text):
    if not FIGURE_NAME.match(text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text!r}")
    return text


# ------------------------------------------------------------------------------
# Running a measurement
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """Argument parser whose errors go to stderr with exit status 2."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(2)


def run(program, measure, argv=None):
    """Call measure(argv) and print its figures, or fail with no figure at all.

    measure returns a list of (name, value) pairs, or that list and a list of
    notes, which are printed after the figures as "note: text" lines. Every
    value is checked before the first line is printed, so a failure never
    leaves a partial set.
    """
    notes = []
    try:
        figures = measure(argv)
        if isinstance(figures, tuple):
            figures, notes = figures
        for name, value in figures:
            if not FIGURE_NAME.match(name):
                raise MeasureError(f"bad figure name {name!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number ({value})")
        if not figures:
            raise MeasureError("no figure")
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in figures]
    lines += [f"note: {text}" for text in notes]
    print("\n".join(lines))
    return 0
