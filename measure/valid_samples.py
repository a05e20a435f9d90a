# ==============================================================================
# valid_samples.py    held samples that the mode controller marks valid
# ==============================================================================
import sys

import numpy as np

from measure import cli
from measure.pixel import sample, transfer_errors
from measure.wrdata import MeasureError, read


# ------------------------------------------------------------------------------
# Frames
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which the signal passes the level, interpolated between points."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def frames(time, track, level, read_after):
    """(track start, track end, read time) of every frame whose read time is recorded.

    A frame starts at a rising edge of track. Its held sample is read a fixed
    time after track falls, which must come before the next track start. The
    second value is the number of frames that the record cuts short.
    """
    starts = crossings(time, track, level, rising=True)
    ends = crossings(time, track, level, rising=False)
    found, cut = [], 0
    for number, start in enumerate(starts):
        later = ends[ends > start]
        if not len(later) or later[0] + read_after > time[-1]:
            cut += 1
            continue
        read_time = later[0] + read_after
        if number + 1 < len(starts) and starts[number + 1] < read_time:
            raise MeasureError(f"the hold phase from {later[0]:.6g} s ends before the read "
                               f"time {read_time:.6g} s")
        found.append((start, later[0], read_time))
    return found, cut


# ------------------------------------------------------------------------------
# Framed records
# ------------------------------------------------------------------------------

def frame_parser(prog, description):
    """Parser with the file, signals, thresholds and read times of a framed record."""
    parser = cli.Parser(prog=prog, description=description)
    parser.add_argument("file")
    parser.add_argument("--held", required=True, help="held sample, signed sum of columns")
    parser.add_argument("--input", required=True, help="input, signed sum of columns")
    parser.add_argument("--track", required=True, help="track-phase signal, a column")
    parser.add_argument("--ready", required=True, help="ready flag, a column")
    parser.add_argument("--track-level", required=True, type=cli.positive,
                        help="threshold of the track signal in volts")
    parser.add_argument("--ready-level", required=True, type=cli.positive,
                        help="threshold of the ready flag in volts")
    parser.add_argument("--ready-after", type=cli.positive, default=5e-9,
                        help="ready is read this long after track rises")
    parser.add_argument("--input-before", type=cli.positive, default=5e-9,
                        help="the input is read this long before track falls")
    parser.add_argument("--read-after", type=cli.positive, default=110e-9,
                        help="the held sample is read this long after track falls")
    return parser


def read_frames(args):
    """Table, complete frames and their ready flags of the record that args name.

    Returns the table, the track starts, track ends and read times of the
    complete frames as arrays, whether ready was high at each track start,
    and the number of frames that the record cuts short.
    """
    table = read(args.file, "time")
    track = table.real(args.track)
    found, cut = frames(table.scale, track, args.track_level, args.read_after)
    if not found:
        raise MeasureError(f"{args.file}: track never completes a frame")
    starts, ends, read_times = (np.array(column) for column in zip(*found))
    ready = table.real(args.ready)
    ready_at_start = sample(table.scale, ready, starts + args.ready_after) > args.ready_level
    return table, starts, ends, read_times, ready_at_start, cut


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = frame_parser("measure.valid_samples",
                          "Held samples of the frames marked valid, against the "
                          "differential input.")
    parser.add_argument("--gain", type=cli.number, default=-1.0)
    args = parser.parse_args(argv)
    if args.gain == 0:
        raise MeasureError("the ideal gain must not be zero")

    table, starts, ends, read_times, ready_at_start, cut = read_frames(args)
    time = table.scale
    held_signal = table.real(args.held)
    input_signal = table.real(args.input)
    found = len(starts)
    valid = np.nonzero(ready_at_start)[0]
    if not len(valid):
        raise MeasureError(f"{args.file}: no valid sample, ready is low at every one of "
                           f"{found} track starts")
    if len(valid) < 3:
        raise MeasureError(f"{args.file}: only {len(valid)} valid samples, at least three "
                           "are needed")

    held = sample(time, held_signal, read_times[valid])
    source = sample(time, input_signal, ends[valid] - args.input_before)
    error, fit_error, _, _ = transfer_errors(held, source, args.gain)

    notes = []
    lengths = np.round((ends[valid] - starts[valid]) * 1e9)
    for length in np.unique(lengths):
        notes.append(f"{np.count_nonzero(lengths == length)} valid samples with a "
                     f"{length:.0f} ns track phase")
    if cut:
        notes.append(f"{cut} frame cut short by the end of the record, not counted")
    return [("error_mv", error * 1e3),
            ("fit_error_mv", fit_error * 1e3),
            ("valid_samples", float(len(valid))),
            ("invalid_samples", float(found - len(valid)))], notes


def main(argv=None):
    return cli.run("measure.valid_samples", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
