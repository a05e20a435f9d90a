# ==============================================================================
# refstart.py    start-up time of the reference span
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, read


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def final_value(time, signal, window, band, label):
    """Time-weighted mean over the last window, refused if it moves by more than band."""
    start = time[-1] - window
    inside = time > start
    if start <= time[0]:
        raise MeasureError(f"the final window of {window * 1e6:g} us is not shorter "
                           f"than the record ({(time[-1] - time[0]) * 1e6:g} us)")
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the final window of {window * 1e6:g} us is too short, "
                           "it holds fewer than two samples")
    window_time = np.concatenate(([start], time[inside]))
    values = np.interp(window_time, time, signal)
    final = np.trapezoid(values, window_time) / window
    if final <= 0:
        raise MeasureError(f"{label} ends at {final:.4g} V, not a positive level")
    movement = values.max() - values.min()
    if movement > band * final:
        raise MeasureError(f"{label} is not settled: it moves by "
                           f"{movement / final * 100:.3g} % of its final value in the "
                           f"last {window * 1e6:g} us, more than the "
                           f"{band * 100:g} % band")
    return final


def crossing(time, signal, index, level):
    """Time at which the straight line from sample index to index + 1 meets level."""
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def supply_in_range(time, supply, window, band):
    """First time the supply comes within band of its final value."""
    final = final_value(time, supply, window, band, "VDD")
    outside = np.abs(supply - final) > band * final
    if not outside[0]:
        raise MeasureError("VDD is already within range at the first sample, so the "
                           "record holds no supply ramp")
    first = int(np.argmin(outside))
    level = final + np.copysign(band * final, supply[first - 1] - final)
    return crossing(time, supply, first - 1, level)


def startup_time(time, supply, span, window, tolerance, supply_band):
    """Time from VDD in range to the last exit of the span from its band, in seconds."""
    start = supply_in_range(time, supply, window, supply_band)
    final = final_value(time, span, window, tolerance, "the span")
    outside = np.flatnonzero(np.abs(span - final) > tolerance * final)
    if len(outside) == 0:
        return 0.0

    # The final window keeps the span inside its band, so the last sample
    # outside always has a successor
    last = int(outside[-1])
    level = final + np.copysign(tolerance * final, span[last] - final)
    return max(crossing(time, span, last, level) - start, 0.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.refstart",
                        description="Start-up time of the reference span from VDD in "
                                    "range, worst over transient runs.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vdd", default="v(vdd)")
    parser.add_argument("--span", default="v(vrefp)-v(vrefn)",
                        help="span, signed sum of columns")
    parser.add_argument("--window", required=True, type=cli.positive,
                        help="length in s of the final window, over which the final "
                             "values are averaged")
    parser.add_argument("--tol-pct", type=cli.positive, default=0.1,
                        help="band of the span around its final value")
    parser.add_argument("--supply-pct", type=cli.positive, default=1.0,
                        help="band of VDD around its final value")
    parser.add_argument("--name", type=cli.figure_name, default="startup_us")
    args = parser.parse_args(argv)

    worst = None
    for path in args.files:
        table = read(path, "time")
        supply = table.real(args.vdd)
        span = table.real(args.span)
        try:
            value = startup_time(table.scale, supply, span, args.window,
                                 args.tol_pct / 100, args.supply_pct / 100)
        except MeasureError as problem:
            raise MeasureError(f"{path}: {problem}") from None
        if worst is None or value > worst[0]:
            worst = (value, Path(path).stem)

    return [(args.name, worst[0] * 1e6)], [f"slowest start-up in {worst[1]}"]


def main(argv=None):
    return cli.run("measure.refstart", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
