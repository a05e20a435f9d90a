# ==============================================================================
# sfdr.py    spurious-free dynamic range of a long held record
# ==============================================================================
import math
import sys

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, read

LEAST_COUNT = 4096
FLOOR_DBC = -300.0


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def check_coherent(count, cycles):
    if count < LEAST_COUNT:
        raise MeasureError(f"{count} samples, fewer than the {LEAST_COUNT} of a long "
                           "record")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a tone between "
                           "DC and Nyquist")
    if math.gcd(count, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples share the factor "
                           f"{math.gcd(count, cycles)}, so the record repeats "
                           f"every {count // math.gcd(count, cycles)} samples")


def held_samples(time, signal, first, period, count):
    """The held signal at first + k period, interpolated linearly on the grid."""
    times = first + period * np.arange(count)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError(f"the record ({time[0]:g} s to {time[-1]:g} s) does not "
                           f"cover the samples from {times[0]:g} s to {times[-1]:g} s")
    start = max(int(np.searchsorted(time, times[0])) - 1, 0)
    stop = min(int(np.searchsorted(time, times[-1])) + 1, len(time))
    largest_step = float(np.max(np.diff(time[start:stop])))
    if largest_step > period:
        raise MeasureError(f"the record is too coarse: a time step of {largest_step:g} s "
                           f"is longer than the sample period of {period:g} s")
    return np.interp(times, time, signal)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def amplitudes(samples):
    """Peak amplitude of every bin from DC to Nyquist, no window."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    spectrum[0] /= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def spectrum_dbc(samples, cycles):
    """Every bin from DC to Nyquist in dB against the carrier in bin cycles."""
    check_coherent(len(samples), cycles)
    spectrum = amplitudes(samples)
    carrier = spectrum[cycles]
    if carrier <= 0:
        raise MeasureError(f"no carrier in bin {cycles}")
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(spectrum / carrier)
    return np.maximum(levels, FLOOR_DBC)


def sfdr(samples, cycles):
    """SFDR in dB, carrier amplitude and bin of the worst spur.

    A tone that is off its bin leaks into the carrier's neighbours first, so
    a worst spur there is taken as a record that is not coherent.
    """
    check_coherent(len(samples), cycles)
    spectrum = amplitudes(samples)
    carrier = spectrum[cycles]
    spurs = spectrum.copy()
    spurs[0] = 0
    spurs[cycles] = 0
    worst = int(np.argmax(spurs))
    if spurs[worst] >= carrier:
        raise MeasureError(f"bin {worst} is at least as large as the carrier in bin "
                           f"{cycles}: the tone does not make {cycles} cycles")
    if abs(worst - cycles) == 1:
        raise MeasureError(f"the worst spur sits in bin {worst}, next to the carrier in "
                           f"bin {cycles}: the record is not coherent")
    if spurs[worst] <= 0:
        raise MeasureError("no spur at all in the record, so the SFDR is unbounded")
    return 20 * math.log10(carrier / spurs[worst]), carrier, worst


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.sfdr",
                        description="SFDR of a coherent tone held on the sampling "
                                    "array, from a uniform wrdata record.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="signed sum of columns")
    parser.add_argument("--first", required=True, type=cli.number,
                        help="first sample time in s")
    parser.add_argument("--period", required=True, type=cli.positive,
                        help="sample period in s")
    parser.add_argument("--count", required=True, type=int, help="samples")
    parser.add_argument("--cycles", required=True, type=int,
                        help="tone cycles in the record")
    parser.add_argument("--name", type=cli.figure_name, default="sfdr_db")
    args = parser.parse_args(argv)

    check_coherent(args.count, args.cycles)
    table = read(args.file, "time")
    samples = held_samples(table.scale, table.real(args.signal), args.first,
                           args.period, args.count)
    value, carrier, worst = sfdr(samples, args.cycles)
    notes = [f"carrier amplitude {carrier:.6g} V in bin {args.cycles}",
             f"worst spur in bin {worst} of {args.count // 2}"]
    return [(args.name, value)], notes


def main(argv=None):
    return cli.run("measure.sfdr", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
