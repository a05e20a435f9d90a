# ==============================================================================
# refkick.py    reference span error at the SAR bit decisions
# ==============================================================================
import sys

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, numeric_rows, read, steady_mean, text_lines

DECISION_COLUMNS = ("frame", "code", "bit", "hold_ns", "edge_ns", "decision_ns", "sign")


# ------------------------------------------------------------------------------
# Decision list
# ------------------------------------------------------------------------------

def read_decisions(path):
    """Rows of the generator's decision list as a dict of arrays, times in s."""
    lines = text_lines(path)
    numbered = [(index + 1, line) for index, line in enumerate(lines)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise MeasureError(f"{path}: no header and no decisions")
    header_line, header = numbered[0]
    names = header.split()
    if tuple(names) != DECISION_COLUMNS:
        raise MeasureError(f"{path}: line {header_line} is not the header "
                           f"{' '.join(DECISION_COLUMNS)!r}")

    rows = numeric_rows(path, numbered[1:], len(names))
    for (line_number, _), values in zip(numbered[1:], rows):
        if values[-1] not in (-1.0, 1.0):
            raise MeasureError(f"{path}: line {line_number}: sign must be -1 or 1")
    if not rows:
        raise MeasureError(f"{path}: no decisions")

    data = np.array(rows)
    decisions = {name: data[:, index] for index, name in enumerate(names)}
    for name in ("hold_ns", "edge_ns", "decision_ns"):
        decisions[name[:-3]] = decisions.pop(name) * 1e-9
    if np.any(np.diff(decisions["decision"]) <= 0):
        raise MeasureError(f"{path}: the decision instants do not rise")
    if np.any(decisions["decision"] <= decisions["edge"]):
        raise MeasureError(f"{path}: a decision does not follow its switching edge")
    return decisions


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def inside(time, instants, what):
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise MeasureError(f"{what} {np.min(instants):g} s to {np.max(instants):g} s "
                           f"are not all inside the record ({time[0]:g} s to "
                           f"{time[-1]:g} s)")


def idle_span(time, span, start, end, tolerance):
    """Mean span over the window, refused if it moves by more than tolerance."""
    if end <= start:
        raise MeasureError(f"the idle window ends ({end:g} s) before it starts "
                           f"({start:g} s)")
    inside(time, np.array([start, end]), "the idle window")
    return steady_mean(time, span, start, end, tolerance, "the span in the idle window")


def wrong_decisions(comparator, expected):
    """Indices where the comparator's sign is not the expected one, zero included."""
    return np.flatnonzero(np.sign(comparator) != expected)


def describe(decisions, index, comparator):
    return (f"{decisions['decision'][index] * 1e9:g} ns (code {int(decisions['code'][index])}, "
            f"bit {int(decisions['bit'][index])}): {comparator[index] * 1e3:+.4g} mV, "
            f"expected {'negative' if decisions['sign'][index] < 0 else 'positive'}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.refkick",
                        description="Reference span at the SAR decisions against its "
                                    "idle value.")
    parser.add_argument("file")
    parser.add_argument("--decisions", required=True,
                        help="decision list written by benches/refbuf/kick_codes.py")
    parser.add_argument("--span", required=True, help="VREFP - VREFN, signed sum of columns")
    parser.add_argument("--comparator", required=True,
                        help="differential comparator input, signed sum of columns")
    parser.add_argument("--idle", required=True, type=cli.number_list,
                        help="start and end of the idle window in seconds")
    parser.add_argument("--tolerance", type=cli.positive, default=50e-6,
                        help="largest movement of the span in the idle window, V "
                             "(default 50 uV)")
    args = parser.parse_args(argv)
    if len(args.idle) != 2:
        raise MeasureError("the idle window needs exactly a start and an end")
    start, end = args.idle

    decisions = read_decisions(args.decisions)
    first_hold = decisions["hold"].min()
    if end > first_hold:
        raise MeasureError(f"the idle window ends at {end * 1e9:g} ns, after the first "
                           f"conversion starts at {first_hold * 1e9:g} ns")

    table = read(args.file, "time")
    time = table.scale
    span = table.real(args.span)
    comparator_signal = table.real(args.comparator)
    instants = decisions["decision"]
    inside(time, instants, "decision instants")

    idle = idle_span(time, span, start, end, args.tolerance)
    comparator = np.interp(instants, time, comparator_signal)
    wrong = wrong_decisions(comparator, decisions["sign"])
    if wrong.size:
        listed = "; ".join(describe(decisions, index, comparator) for index in wrong[:3])
        more = f" and {wrong.size - 3} more" if wrong.size > 3 else ""
        raise MeasureError(f"{wrong.size} of {instants.size} decisions differ from the "
                           f"converted codes: {listed}{more} (idle span "
                           f"{idle * 1e3:.4f} mV)")

    error = np.abs(np.interp(instants, time, span) - idle)
    worst = int(np.argmax(error))
    notes = [f"idle span {idle * 1e3:.4f} mV",
             f"worst at code {int(decisions['code'][worst])}, bit "
             f"{int(decisions['bit'][worst])}"]
    return [("error_mv", error[worst] * 1e3),
            ("worst_at_ns", instants[worst] * 1e9)], notes


def main(argv=None):
    return cli.run("measure.refkick", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
