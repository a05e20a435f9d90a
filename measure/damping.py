# ==============================================================================
# damping.py    output pole pair from the closed-loop output impedance
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, read

ITERATIONS      = 60
POLE_TOLERANCE  = 1e-10
POINTS_PER_POLE = 5
MOST_POLES      = 12

# Starting pairs sit a hundredth of their frequency off the axis, as vector
# fitting recommends, so that the first relocation is well conditioned
START_DAMPING = 0.01

# A pole whose imaginary part is this small against its size is taken as real
REAL_TOLERANCE = 1e-9


# ------------------------------------------------------------------------------
# Impedance
# ------------------------------------------------------------------------------

def impedance(table, voltage, current):
    """Complex V / I of one AC table, or V alone for a 1 A injection."""
    values = table.complex(voltage)
    if current is not None:
        with np.errstate(divide="ignore", invalid="ignore"):
            values = values / table.complex(current)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{table.path}: the impedance is not finite at every "
                           "frequency (zero current?)")
    if np.any(values == 0):
        raise MeasureError(f"{table.path}: the impedance is zero at some frequency")
    return values


def in_band(table, values, band):
    low, high = band
    frequency = table.scale
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"{table.path}: the band {low:g} Hz to {high:g} Hz is not "
                           f"inside the sweep ({frequency[0]:g} Hz to "
                           f"{frequency[-1]:g} Hz)")
    inside = (frequency >= low) & (frequency <= high)
    return frequency[inside], values[inside]


# ------------------------------------------------------------------------------
# Vector fitting
# ------------------------------------------------------------------------------
# Poles are kept as one entry per real pole and one per complex pair (the
# member with positive imaginary part). A pair contributes two real basis
# columns, 1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*), so that every unknown is
# real and the fitted model is real in the time domain.

def split_poles(values):
    """Real poles and upper members of pairs from a set of eigenvalues."""
    poles = []
    for value in values:
        if abs(value.imag) <= REAL_TOLERANCE * abs(value):
            poles.append(complex(value.real, 0.0))
        elif value.imag > 0:
            poles.append(complex(value))
    return poles


def stable(poles):
    """Unstable poles reflected into the left half plane."""
    return [complex(-abs(pole.real), pole.imag) for pole in poles]


def starting_poles(count, low, high):
    pairs = count // 2
    centre = math.sqrt(low * high)
    frequencies = np.geomspace(low, high, pairs) if pairs > 1 else [centre] * pairs
    poles = [complex(-START_DAMPING * beta, beta) for beta in frequencies]
    if count % 2:
        poles.append(complex(-centre, 0.0))
    return poles


def basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.column_stack(columns)


def solve(matrix, target):
    """Real least squares of a complex system, with columns scaled to unit norm."""
    real_matrix = np.vstack((matrix.real, matrix.imag))
    real_target = np.concatenate((target.real, target.imag))
    scale = np.linalg.norm(real_matrix, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(real_matrix / scale, real_target, rcond=None)[0]
    return solution / scale


def relocate(s, values, weight, poles):
    """One pole relocation: the zeros of the fitted weighting function sigma."""
    phi = basis(s, poles)
    count = phi.shape[1]
    matrix = np.hstack((phi, np.ones((len(s), 1)), -values[:, None] * phi))
    coefficients = solve(weight[:, None] * matrix, weight * values)
    sigma = coefficients[count + 1:]

    state = np.zeros((count, count))
    gain = np.zeros(count)
    position = 0
    for pole in poles:
        if pole.imag == 0:
            state[position, position] = pole.real
            gain[position] = 1
            position += 1
        else:
            state[position:position + 2, position:position + 2] = [
                [pole.real, pole.imag], [-pole.imag, pole.real]]
            gain[position] = 2
            position += 2
    zeros = np.linalg.eigvals(state - np.outer(gain, sigma))
    return stable(split_poles(zeros))


def residues(s, values, weight, poles):
    """Residues of every pole and the constant, with the poles held."""
    phi = basis(s, poles)
    matrix = np.hstack((phi, np.ones((len(s), 1))))
    coefficients = solve(weight[:, None] * matrix, weight * values)
    result = []
    position = 0
    for pole in poles:
        if pole.imag == 0:
            result.append(complex(coefficients[position], 0.0))
            position += 1
        else:
            result.append(complex(coefficients[position], coefficients[position + 1]))
            position += 2
    return result, coefficients[-1]


def same_poles(before, after):
    if len(before) != len(after):
        return False
    before = np.sort_complex(np.array(before))
    after = np.sort_complex(np.array(after))
    return bool(np.all(np.abs(after - before) <= POLE_TOLERANCE * np.abs(after)))


def pole_term(s, pole, residue):
    if pole.imag == 0:
        return residue / (s - pole)
    return residue / (s - pole) + residue.conjugate() / (s - pole.conjugate())


def model(s, poles, residue_list, constant):
    total = np.full(len(s), constant, dtype=complex)
    for pole, residue in zip(poles, residue_list):
        total += pole_term(s, pole, residue)
    return total


def fit(frequency, values, count):
    """Poles, residues, constant and worst relative error of a rational fit.

    Frequencies are normalised to the band's geometric centre, and every point
    is weighted by 1/|Z| so that the fit minimises the relative error.
    """
    reference = math.sqrt(frequency[0] * frequency[-1])
    s = 1j * frequency / reference
    weight = 1 / np.abs(values)
    poles = starting_poles(count, frequency[0] / reference, frequency[-1] / reference)

    best = None
    for _ in range(ITERATIONS):
        moved = relocate(s, values, weight, poles)
        converged = same_poles(poles, moved)
        poles = moved
        residue_list, constant = residues(s, values, weight, poles)
        error = np.max(np.abs(model(s, poles, residue_list, constant) - values)
                       / np.abs(values))
        if best is None or error < best[3]:
            best = (poles, residue_list, constant, error)
        if converged:
            break
    poles, residue_list, constant, error = best
    angular = 2 * math.pi * reference
    return ([pole * angular for pole in poles],
            [residue * angular for residue in residue_list], constant, error)


# ------------------------------------------------------------------------------
# Pole pairs
# ------------------------------------------------------------------------------

def share(frequency, pole, residue, peak):
    """Largest size of one pole's own term in the band, against the peak |Z|."""
    probe = frequency
    if pole.imag != 0 and frequency[0] <= pole.imag / (2 * math.pi) <= frequency[-1]:
        probe = np.append(frequency, pole.imag / (2 * math.pi))
    term = pole_term(2j * math.pi * probe, pole, residue)
    return float(np.max(np.abs(term))) / peak


def counted_poles(frequency, values, poles, residue_list, edges, least_share):
    """(pole, damping, share) of every pole in the band that carries weight."""
    low, high = edges
    peak = float(np.max(np.abs(values)))
    inside = [(pole, residue) for pole, residue in zip(poles, residue_list)
              if low <= abs(pole) / (2 * math.pi) <= high]
    if not inside:
        raise MeasureError("no fitted pole has its natural frequency inside the band "
                           f"({low:g} Hz to {high:g} Hz)")
    counted = []
    for pole, residue in inside:
        weight = share(frequency, pole, residue, peak)
        if weight >= least_share:
            counted.append((pole, -pole.real / abs(pole), weight))
    if not counted:
        raise MeasureError(f"no pole inside the band carries {least_share * 100:g} % of "
                           "the impedance peak")
    return counted


def describe(pole, damping, weight):
    kind = "pair" if pole.imag else "real pole"
    return (f"{kind} at {abs(pole) / (2 * math.pi) / 1e6:.4g} MHz, damping "
            f"{damping:.3g}, decay {-pole.real / 1e6:.4g} per us, "
            f"{weight * 100:.3g} % of the peak")


def file_figures(path, args):
    table = read(path, "frequency")
    if table.scale[0] <= 0:
        raise MeasureError(f"{path}: the sweep starts at {table.scale[0]:g} Hz")
    frequency, values = in_band(table, impedance(table, args.v, args.i), args.band)
    needed = POINTS_PER_POLE * (args.poles + 1)
    if len(frequency) < needed:
        raise MeasureError(f"{path}: {len(frequency)} points in the band, a fit of "
                           f"{args.poles} poles needs {needed}")

    poles, residue_list, _, error = fit(frequency, values, args.poles)
    if not error <= args.max_error_pct / 100:
        raise MeasureError(f"{path}: the fit of {args.poles} poles misses the impedance "
                           f"by {error * 100:.3g} %, more than "
                           f"{args.max_error_pct:g} %")
    try:
        counted = counted_poles(frequency, values, poles, residue_list, args.band,
                                args.min_share_pct / 100)
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None
    return counted, error


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def band(text):
    edges = cli.number_list(text)
    if len(edges) != 2 or not 0 < edges[0] < edges[1]:
        raise argparse.ArgumentTypeError(f"not a band fmin,fmax in Hz: {text!r}")
    return edges


def pole_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if not 1 <= count <= MOST_POLES:
        raise argparse.ArgumentTypeError(f"not 1 to {MOST_POLES} poles: {text!r}")
    return count


def measure(argv):
    parser = cli.Parser(prog="measure.damping",
                        description="Least damping and decay rate of the poles of an "
                                    "output impedance, worst over AC runs.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--v", required=True, help="voltage, signed sum of columns")
    parser.add_argument("--i", help="injected current, signed sum of columns "
                                    "(default: a 1 A injection)")
    parser.add_argument("--band", required=True, type=band, help="fmin,fmax in Hz")
    parser.add_argument("--poles", required=True, type=pole_count,
                        help="number of poles of the fit")
    parser.add_argument("--max-error-pct", type=cli.positive, default=2.0,
                        help="largest relative error of the fit at any point")
    parser.add_argument("--min-share-pct", type=cli.positive, default=1.0,
                        help="least peak of a pole's own term, against the peak "
                             "|Z| in the band, for the pole to count")
    parser.add_argument("--name", type=cli.figure_name, default="damping")
    parser.add_argument("--decay-name", type=cli.figure_name, default="decay_per_us")
    args = parser.parse_args(argv)

    least_damping = None
    least_decay = None
    worst_error = 0.0
    for path in args.files:
        counted, error = file_figures(path, args)
        worst_error = max(worst_error, error)
        stem = Path(path).stem
        for pole, damping, weight in counted:
            if least_damping is None or damping < least_damping[0]:
                least_damping = (damping, stem, (pole, damping, weight))
            if least_decay is None or -pole.real < least_decay[0]:
                least_decay = (-pole.real, stem, (pole, damping, weight))

    figures = [(args.name, least_damping[0]),
               (args.decay_name, least_decay[0] / 1e6),
               ("fit_err_pct", worst_error * 100)]
    notes = [f"least damping in {least_damping[1]}: {describe(*least_damping[2])}",
             f"least decay in {least_decay[1]}: {describe(*least_decay[2])}"]
    return figures, notes


def main(argv=None):
    return cli.run("measure.damping", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
