# ==============================================================================
# loop.py    phase margin by double injection (Tian)
# ==============================================================================
import sys

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, read

# A loop of the right sign has T near the positive real axis at the lowest
# frequency. A wrong-sign loop sits near 180 deg there and must fail instead of
# reading as a large margin, so the sweep must start below the dominant pole.
LOWEST_PHASE_LIMIT_DEG = 60.0


# ------------------------------------------------------------------------------
# Return ratio
# ------------------------------------------------------------------------------
# Tian double injection, derived in doc/notes/loop_probe.rst:
#     D = 2 (I_v V_i - V_v I_i) + V_v + I_i,  T = D / (1 - D)


def probe_quantities(table, mode, columns):
    """Half difference (dm) or half sum (cm) of the two sides' V and I.

    A single-ended loop (se) has one probe, read from the p-side columns.
    """
    voltage_p, voltage_n, current_p, current_n = columns
    if mode == "se":
        return table.complex(voltage_p), table.complex(current_p)
    sign = -1 if mode == "dm" else 1
    return ((table.complex(voltage_p) + sign * table.complex(voltage_n)) / 2,
            (table.complex(current_p) + sign * table.complex(current_n)) / 2)


def return_ratio(voltage_run, current_run):
    voltage_v, current_v = voltage_run
    voltage_i, current_i = current_run
    d = 2 * (current_v * voltage_i - voltage_v * current_i) + voltage_v + current_i
    with np.errstate(divide="ignore", invalid="ignore"):
        return d / (1 - d)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margins(frequency, ratio, label):
    """Unity-gain crossings as (frequency, phase margin) and gain margins in dB.

    The phase is unwrapped from the lowest frequency. Gain margins are taken
    where the phase passes an odd multiple of 180 deg above the first crossing.
    """
    if not np.all(np.isfinite(ratio)):
        raise MeasureError(f"{label}: the return ratio is not finite everywhere")
    if np.any(ratio == 0):
        raise MeasureError(f"{label}: the return ratio is zero at some frequency")
    magnitude = 20 * np.log10(np.abs(ratio))
    lowest_phase = np.degrees(np.angle(ratio[0]))
    if magnitude[0] <= 0:
        raise MeasureError(f"{label}: |T| = {magnitude[0]:.3g} dB at the lowest "
                           f"frequency {frequency[0]:g} Hz, below 0 dB")
    if abs(lowest_phase) > LOWEST_PHASE_LIMIT_DEG:
        raise MeasureError(f"{label}: T has a phase of {lowest_phase:.1f} deg at "
                           f"{frequency[0]:g} Hz, not near the positive real axis "
                           "(wrong-sign loop, or a sweep starting above the "
                           "dominant pole)")

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_frequency = np.log10(frequency)

    crossings = []
    above = magnitude > 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        point = log_frequency[index] + fraction * (log_frequency[index + 1]
                                                   - log_frequency[index])
        phase_there = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((10 ** point, 180 + phase_there))
    if not crossings:
        raise MeasureError(f"{label}: |T| does not cross 0 dB in the sweep "
                           f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")

    gain_margins = []
    turns = np.floor((phase + 180) / 360)
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (level - phase[index]) / (phase[index + 1] - phase[index])
        point = log_frequency[index] + fraction * (log_frequency[index + 1]
                                                   - log_frequency[index])
        if 10 ** point > crossings[0][0]:
            magnitude_there = magnitude[index] + fraction * (magnitude[index + 1]
                                                             - magnitude[index])
            gain_margins.append(-magnitude_there)
    return crossings, gain_margins


def load_pair(voltage_path, current_path, mode, columns):
    voltage_table = read(voltage_path, "frequency")
    current_table = read(current_path, "frequency")
    frequency = voltage_table.scale
    if (len(frequency) != len(current_table.scale)
            or not np.allclose(frequency, current_table.scale, rtol=1e-9, atol=0)):
        raise MeasureError(f"{voltage_path} and {current_path} have different sweeps")
    if frequency[0] <= 0:
        raise MeasureError(f"{voltage_path}: the sweep starts at {frequency[0]:g} Hz")
    ratio = return_ratio(probe_quantities(voltage_table, mode, columns),
                         probe_quantities(current_table, mode, columns))
    return frequency, ratio


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.loop",
                        description="Least phase margin over loop configurations, "
                                    "each a voltage-injection and a "
                                    "current-injection AC table.")
    parser.add_argument("files", nargs="+", metavar="VFILE IFILE")
    parser.add_argument("--mode", required=True, choices=("dm", "cm", "se"),
                        help="differential, common-mode, or single-ended (p side only)")
    parser.add_argument("--name", type=cli.figure_name, required=True)
    parser.add_argument("--ugf-name", type=cli.figure_name, default="ugf_mhz")
    parser.add_argument("--gm-name", type=cli.figure_name,
                        help="also print the least gain margin in dB")
    parser.add_argument("--vp", default="v(xp)", help="break-point node, p side")
    parser.add_argument("--vn", default="v(xn)", help="break-point node, n side")
    parser.add_argument("--ip", default="i(vprobep)", help="probe current, p side")
    parser.add_argument("--in", dest="in_", metavar="IN", default="i(vproben)",
                        help="probe current, n side")
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        raise MeasureError("files must come in pairs: VFILE IFILE [VFILE IFILE ...]")
    columns = (args.vp, args.vn, args.ip, args.in_)

    worst = None
    gain_margins = []
    for voltage_path, current_path in zip(args.files[0::2], args.files[1::2]):
        frequency, ratio = load_pair(voltage_path, current_path, args.mode, columns)
        crossings, pair_gain_margins = margins(frequency, ratio, voltage_path)
        for crossing in crossings:
            if worst is None or crossing[1] < worst[1]:
                worst = crossing
        gain_margins += pair_gain_margins

    figures = [(args.name, worst[1]), (args.ugf_name, worst[0] / 1e6)]
    if args.gm_name:
        if not gain_margins:
            raise MeasureError("the phase never reaches -180 deg above the unity-gain "
                               "frequency in the sweep, so the gain margin is unknown")
        figures.append((args.gm_name, min(gain_margins)))
    return figures


def main(argv=None):
    return cli.run("measure.loop", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
