# ==============================================================================
# refdc.py    reference span and centre over a VREF sweep
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, read


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def sweep(path, args):
    """VREF, span and centre error of one DC sweep table."""
    table = read(path)
    if table.scale_name in ("time", "frequency"):
        raise MeasureError(f"{path}: not a DC sweep table (scale {table.scale_name!r})")
    positive = table.real(args.vrefp)
    negative = table.real(args.vrefn)
    reference = table.real(args.vref)
    supply = table.real(args.vdd)
    if np.any(reference <= 0):
        raise MeasureError(f"{path}: VREF ({args.vref}) is not positive at every point")
    span = positive - negative
    centre = (positive + negative) / 2 - supply / 2
    return reference, span, centre


def span_error(span, reference, ratio):
    return np.abs(span / (ratio * reference) - 1)


def span_error_at(path, reference, span, ratio, target):
    """Span error at one VREF, from the span interpolated along the sweep."""
    order = np.argsort(reference)
    reference = reference[order]
    span = span[order]
    if np.any(np.diff(reference) <= 0):
        raise MeasureError(f"{path}: VREF takes the same value twice, so the sweep "
                           "cannot be read at one VREF")
    if not reference[0] <= target <= reference[-1]:
        raise MeasureError(f"{path}: VREF = {target:g} V is outside the sweep "
                           f"({reference[0]:g} V to {reference[-1]:g} V)")
    return abs(np.interp(target, reference, span) / (ratio * target) - 1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.refdc",
                        description="Span and centre errors of the reference outputs, "
                                    "worst over DC sweeps of VREF.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vrefp", default="v(vrefp)")
    parser.add_argument("--vrefn", default="v(vrefn)")
    parser.add_argument("--vref", default="v(vref)")
    parser.add_argument("--vdd", default="v(vdd)")
    parser.add_argument("--ratio", type=cli.positive, default=0.708,
                        help="nominal span over VREF")
    parser.add_argument("--at", type=cli.positive, help="VREF in V for the spot figure")
    args = parser.parse_args(argv)

    worst_span = None
    worst_centre = None
    spot = []
    for path in args.files:
        reference, span, centre = sweep(path, args)
        stem = Path(path).stem
        errors = span_error(span, reference, args.ratio)
        index = int(np.argmax(errors))
        if worst_span is None or errors[index] > worst_span[0]:
            worst_span = (errors[index], reference[index], stem)
        index = int(np.argmax(np.abs(centre)))
        if worst_centre is None or abs(centre[index]) > worst_centre[0]:
            worst_centre = (abs(centre[index]), reference[index], stem)
        if args.at is not None:
            spot.append(span_error_at(path, reference, span, args.ratio, args.at))

    figures = [("span_err_pct", worst_span[0] * 100),
               ("centre_err_mv", worst_centre[0] * 1e3)]
    if args.at is not None:
        figures.append(("span_err_at_pct", max(spot) * 100))
    notes = [f"largest span error at VREF = {worst_span[1]:.4g} V in {worst_span[2]}",
             f"largest centre error at VREF = {worst_centre[1]:.4g} V in "
             f"{worst_centre[2]}"]
    return figures, notes


def main(argv=None):
    return cli.run("measure.refdc", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
