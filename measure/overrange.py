# ==============================================================================
# overrange.py    held-sample recovery after an overrange input
# ==============================================================================
import sys

import numpy as np

from measure import cli
from measure.pixel import sample
from measure.wrdata import MeasureError, read

LEAST_FITTED = 4

# The fitted gain must lie this close to the ideal one. The resistor corners
# move it by about 3 %, so a wider miss means a driver that does not follow
# its input, whose flat line would show no recovery error at all.
GAIN_TOLERANCE = 0.1


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def recovery(held, source, previous, limit, gain):
    """Line through the in-range samples that follow in-range ones, and the
    deviations from it of the in-range samples that follow an overrange one.

    Returns the fit residuals and the recovery deviations, both signed in V,
    and the index of each recovery sample.
    """
    in_range = np.abs(source) <= limit
    after_overrange = np.abs(previous) > limit
    fitted = in_range & ~after_overrange
    recovering = in_range & after_overrange

    if np.count_nonzero(fitted) < LEAST_FITTED:
        raise MeasureError(f"{np.count_nonzero(fitted)} in-range samples follow in-range "
                           f"ones, at least {LEAST_FITTED} are needed to fit the line")
    if np.ptp(source[fitted]) == 0:
        raise MeasureError("the fitted samples all have the same input")
    if not np.any(recovering):
        raise MeasureError("no in-range sample follows an overrange one")

    slope, intercept = np.polyfit(source[fitted], held[fitted], 1)
    if abs(slope / gain - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"the fitted gain is {slope:.4g}, not within "
                           f"{GAIN_TOLERANCE:.0%} of {gain:g}")
    line = slope * source + intercept
    residuals = (held - line)[fitted]
    deviations = (held - line)[recovering]
    return residuals, deviations, np.flatnonzero(recovering)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.overrange",
                        description="Held samples after an overrange input against "
                                    "the line of the other in-range samples.")
    parser.add_argument("file")
    parser.add_argument("--held", required=True, help="held sample, signed sum of columns")
    parser.add_argument("--input", required=True, help="input, signed sum of columns")
    parser.add_argument("--times", required=True, type=cli.number_list,
                        help="read times in seconds, comma-separated")
    parser.add_argument("--period", required=True, type=cli.positive,
                        help="frame period; each sample follows the input one period "
                             "before its read time")
    parser.add_argument("--limit", required=True, type=cli.positive,
                        help="input magnitude above which a sample is overrange")
    parser.add_argument("--gain", type=cli.number, default=-1.0)
    args = parser.parse_args(argv)
    if args.gain == 0:
        raise MeasureError("the ideal gain must not be zero")
    instants = np.sort(np.array(args.times))

    table = read(args.file, "time")
    signal = table.real(args.input)
    held = sample(table.scale, table.real(args.held), instants)
    source = sample(table.scale, signal, instants)
    previous = sample(table.scale, signal, instants - args.period)

    residuals, deviations, indices = recovery(held, source, previous, args.limit,
                                              args.gain)
    worst = int(np.argmax(np.abs(deviations)))
    index = indices[worst]
    notes = [f"worst recovery {deviations[worst] * 1e3:+.4g} mV at {source[index]:+.3g} V "
             f"after {previous[index]:+.3g} V, read at {instants[index]:.4g} s"]
    return ([("recovery_mv", np.max(np.abs(deviations)) * 1e3),
             ("fit_error_mv", np.max(np.abs(residuals)) * 1e3)], notes)


def main(argv=None):
    return cli.run("measure.overrange", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
