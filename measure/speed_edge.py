# ==============================================================================
# speed_edge.py    held sample at each SPEED change against the frame before
# ==============================================================================
import sys

import numpy as np

from measure import cli
from measure.pixel import sample
from measure.valid_samples import crossings, frame_parser, read_frames
from measure.wrdata import MeasureError


# ------------------------------------------------------------------------------
# Changes
# ------------------------------------------------------------------------------

def change_frame(moment, starts, ends, rises, early):
    """Index of the complete frame in whose hold phase the SPEED edge falls.

    An edge up to early before the track-fall crossing counts as one on the
    sampling edge, so a SPEED pin that beats the array's gate is still found.
    A hold phase ends at the next track rise, of a complete frame or not.
    """
    for index, end in enumerate(ends):
        later = rises[rises > end]
        following = later[0] if len(later) else np.inf
        if end - early <= moment < following:
            return index
        if starts[index] <= moment < end - early:
            raise MeasureError(f"SPEED changes at {moment * 1e9:.1f} ns, inside the track "
                               f"phase from {starts[index] * 1e9:.1f} ns")
    raise MeasureError(f"SPEED changes at {moment * 1e9:.1f} ns, outside every complete frame")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = frame_parser("measure.speed_edge",
                          "Held sample of each frame in which SPEED changes, against "
                          "the valid frame before it at the same input.")
    parser.add_argument("--speed", required=True, help="SPEED pin, a column")
    parser.add_argument("--speed-level", required=True, type=cli.positive,
                        help="threshold of the SPEED pin in volts")
    parser.add_argument("--early", type=cli.positive, default=5e-9,
                        help="a SPEED edge this long before track falls belongs to that hold")
    parser.add_argument("--input-tolerance", type=cli.positive, default=1e-3,
                        help="largest input difference between a change's frame and the one before")
    args = parser.parse_args(argv)

    table, starts, ends, read_times, valid, _ = read_frames(args)
    if len(starts) < 2:
        raise MeasureError(f"{args.file}: fewer than two complete frames")
    time = table.scale
    held_signal = table.real(args.held)
    input_signal = table.real(args.input)
    speed = table.real(args.speed)
    rises_of_track = crossings(time, table.real(args.track), args.track_level, rising=True)

    rises = crossings(time, speed, args.speed_level, rising=True)
    falls = crossings(time, speed, args.speed_level, rising=False)
    edges = sorted([(moment, "slow to fast") for moment in rises]
                   + [(moment, "fast to slow") for moment in falls])
    if not len(rises) or not len(falls):
        raise MeasureError(f"{args.file}: SPEED must change both ways, it rises "
                           f"{len(rises)} and falls {len(falls)} times")

    worst = {"slow to fast": 0.0, "fast to slow": 0.0}
    notes = []
    for moment, direction in edges:
        index = change_frame(moment, starts, ends, rises_of_track, args.early)
        if index == 0 or not valid[index] or not valid[index - 1]:
            raise MeasureError(f"the change at {moment * 1e9:.1f} ns needs valid samples in "
                               "its own frame and in the frame before")
        levels = sample(time, input_signal, ends[index - 1:index + 1] - args.input_before)
        if abs(levels[1] - levels[0]) > args.input_tolerance:
            raise MeasureError(f"the input moves by {abs(levels[1] - levels[0]) * 1e3:.3g} mV "
                               f"between the two frames of the change at {moment * 1e9:.1f} ns")
        held = sample(time, held_signal, read_times[index - 1:index + 1])
        error = held[1] - held[0]
        worst[direction] = max(worst[direction], abs(error))
        notes.append(f"{direction} at {moment * 1e9:.1f} ns, {levels[1]:+.3f} V input, "
                     f"held {held[1]:+.5f} V, {error * 1e3:+.3f} mV from the frame before")

    return [("error_mv", 1e3 * max(worst.values())),
            ("slow_fast_mv", 1e3 * worst["slow to fast"]),
            ("fast_slow_mv", 1e3 * worst["fast to slow"]),
            ("changes", float(len(edges)))], notes


def main(argv=None):
    return cli.run("measure.speed_edge", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
