# ==============================================================================
# fit.py    macromodel parameters from block simulations
# ==============================================================================
import numpy as np
from scipy.optimize import least_squares

from measure.wrdata import MeasureError

TWO_PI = 2 * np.pi

# worst misfit of a loop fit that the model may be built on
LOOP_MISFIT_DB = 2.0
LOOP_MISFIT_DEG = 15.0
COUPLING_MISFIT_DB = 3.0
COUPLING_MISFIT_DEG = 20.0


# ------------------------------------------------------------------------------
# Loop: gain-bandwidth, non-dominant pole, nulling zero, output resistance
# ------------------------------------------------------------------------------
# The model's open-loop gain, as mysardrive_amp.va builds it:
#     A(s) = a0 / (1 + s a0 / wu) * (1 + s / wz) / (1 + s / wp2)
# and the loop it closes through a linear network behind its output
# resistance ro:
#     T(s) = A(s) / (a(s) + b(s) ro)
# where a and b follow from two model runs at two values of ro.

def amplifier(frequency, a0, gbw, fp2, fz):
    s = 1j * TWO_PI * np.asarray(frequency)
    return a0 / (1 + s * a0 / (TWO_PI * gbw)) * (1 + s / (TWO_PI * fz)) / (1 + s / (TWO_PI * fp2))


def network_line(model_ratios, resistances, gains):
    """(a, b) with 1 / G = a + b ro, from the return ratios of two model runs.

    model_ratios are the two runs' return ratios, gains the model's A(s) in
    them (the same in both), resistances the two output resistances.
    """
    (first, second), (ro_first, ro_second) = model_ratios, resistances
    if ro_first == ro_second:
        raise MeasureError("the two model runs have the same output resistance")
    inverse_first = gains / first
    inverse_second = gains / second
    slope = (inverse_second - inverse_first) / (ro_second - ro_first)
    return inverse_first - slope * ro_first, slope


def fit_loop(frequency, targets, lines, fmax, fmin=1e3):
    """Fit a0, gbw, fp2, fz and ro to the transistors' return ratios.

    targets and lines are dictionaries by array state (switch closed, open):
    the transistors' return ratio and the network line (a, b) of the model
    in the same bench. Returns the parameters and the worst misfit in dB and
    degrees over fmin to fmax.
    """
    keep = (frequency >= fmin) & (frequency <= fmax)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"fewer than ten points between {fmin:g} and {fmax:g} Hz")
    band = frequency[keep]
    states = sorted(targets)
    for state in states:
        if not np.all(np.isfinite(targets[state][keep])) or np.any(targets[state][keep] == 0):
            raise MeasureError(f"the {state} return ratio is null or not finite")

    def ratio(parameters, state):
        a0, gbw, fp2, ro = np.exp(parameters[:4])
        inverse_fz = parameters[4] * 1e-9
        s = 1j * TWO_PI * band
        gain = a0 / (1 + s * a0 / (TWO_PI * gbw)) * (1 + s * inverse_fz / TWO_PI) \
            / (1 + s / (TWO_PI * fp2))
        a, b = lines[state]
        return gain / (a[keep] + b[keep] * ro)

    def residual(parameters):
        parts = []
        for state in states:
            error = np.log(ratio(parameters, state) / targets[state][keep])
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    low = np.abs(targets[states[0]][keep][0] * lines[states[0]][0][keep][0])
    start = [np.log(low), np.log(band[-1] / 5), np.log(band[-1]), np.log(200.0), 0.0]
    solution = least_squares(residual, start, method="lm")
    if not solution.success:
        raise MeasureError(f"loop fit did not converge: {solution.message}")
    a0, gbw, fp2, ro = np.exp(solution.x[:4])
    inverse_fz = solution.x[4] * 1e-9
    error = residual(solution.x)
    half = len(band)
    magnitude = max(np.max(np.abs(error[2 * index * half:(2 * index + 1) * half]))
                    for index in range(len(states)))
    phase = max(np.max(np.abs(error[(2 * index + 1) * half:(2 * index + 2) * half]))
                for index in range(len(states)))
    parameters = {"a0": a0, "gbw": gbw, "fp2": fp2, "ro": ro,
                  "fz": 1 / inverse_fz if inverse_fz != 0 else 1e15}
    magnitude_db, phase_deg = 20 / np.log(10) * magnitude, np.degrees(phase)
    if magnitude_db > LOOP_MISFIT_DB or phase_deg > LOOP_MISFIT_DEG:
        raise MeasureError(f"the loop fit misses the transistors by {magnitude_db:.3g} dB "
                           f"and {phase_deg:.3g} deg")
    return parameters, magnitude_db, phase_deg


def common_mode_frequency(frequency, model_ratio, model_fcm, target_ugf):
    """Common-mode integrator frequency that puts the model's crossing at target_ugf.

    The model's common-mode loop is fcm / (j f) times the network between its
    output and its sense pins, taken from a run at model_fcm.
    """
    network = model_ratio * 1j * frequency / model_fcm
    magnitude = np.interp(np.log(target_ugf), np.log(frequency), np.abs(network))
    if not np.isfinite(magnitude) or magnitude <= 0:
        raise MeasureError("the common-mode network is null at the crossing")
    return target_ugf / magnitude


# ------------------------------------------------------------------------------
# Slew
# ------------------------------------------------------------------------------

def slew_rate(time, signal, start, end):
    """Mean slope between 20 % and 80 % of a step from start to end, V/s."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than ten samples between {start:g} and {end:g} s")
    segment_time, segment = time[inside], signal[inside]
    first, last = segment[0], segment[-1]
    swing = last - first
    if abs(swing) < 1e-3:
        raise MeasureError(f"no step between {start:g} and {end:g} s")
    progress = (segment - first) / swing
    low = segment_time[np.argmax(progress >= 0.2)]
    high = segment_time[np.argmax(progress >= 0.8)]
    if high <= low:
        raise MeasureError("the step does not pass 20 % before 80 %")
    return abs(0.6 * swing / (high - low))


# ------------------------------------------------------------------------------
# DC transfer: third-order term and swing
# ------------------------------------------------------------------------------

def transfer_terms(output, error, span):
    """Linear and cubic coefficients of the summing-node error against output.

    error = e1 output + e2 output^2 + e3 output^3 + e0 over |output| <= span.
    Returns e1, e3 and the swing, the largest |output| of the sweep, which
    must lie where the slope has fallen to a fifth of its mid-scale value.
    """
    inside = np.abs(output) <= span
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than eight points within +-{span:g} V")
    coefficients = np.polyfit(output[inside], error[inside], 3)
    e3, _, e1, _ = coefficients
    if e1 >= 0 or not np.isfinite(e1):
        raise MeasureError("the summing-node error does not fall with the output "
                           "(wrong-sign or open loop)")
    slope = np.gradient(output)
    middle = np.abs(slope[inside]).max()
    for end in (0, -1):
        if abs(slope[end]) > 0.2 * middle:
            raise MeasureError("the sweep ends before the output saturates")
    swing = min(abs(output[0]), abs(output[-1]))
    return e1, e3, swing


# ------------------------------------------------------------------------------
# Supply coupling
# ------------------------------------------------------------------------------

def fit_coupling(frequency, coupling, fmax, fmin=1e3):
    """k0 (1 + s / wz) / (1 + s / wp) fitted to an input-referred coupling.

    fz may come out negative (a right-half-plane zero). A null coupling, as
    matched halves give, fails.
    """
    keep = (frequency >= fmin) & (frequency <= fmax)
    band, target = frequency[keep], coupling[keep]
    if len(band) < 10:
        raise MeasureError(f"fewer than ten points between {fmin:g} and {fmax:g} Hz")
    if not np.all(np.isfinite(target)) or np.max(np.abs(target)) < 1e-9:
        raise MeasureError("null supply coupling: matched halves, or no imbalance "
                           "in the transistor run")
    sign = 1.0 if target[0].real >= 0 else -1.0

    def model(parameters):
        s = 1j * TWO_PI * band
        return sign * np.exp(parameters[0]) * (1 + s * parameters[1] * 1e-9 / TWO_PI) \
            / (1 + s / (TWO_PI * np.exp(np.clip(parameters[2], 0, 30))))

    def residual(parameters):
        error = np.log(model(parameters) / target)
        return np.concatenate([error.real, error.imag])

    best = None
    for zero in (1e5, -1e5, 1e6, -1e6, 1e7, -1e7):
        for pole in (1e6, 1e7, 1e8, 1e9):
            start = [np.log(abs(target[0])), 1e9 / zero, np.log(pole)]
            with np.errstate(all="ignore"):
                solution = least_squares(residual, start, method="lm")
            if best is None or solution.cost < best.cost:
                best = solution
    error = residual(best.x)
    half = len(band)
    inverse_fz = best.x[1] * 1e-9
    parameters = {"k": sign * np.exp(best.x[0]),
                  "fz": 1 / inverse_fz if inverse_fz != 0 else 1e15,
                  "fp": np.exp(np.clip(best.x[2], 0, 30))}
    magnitude_db = 20 / np.log(10) * np.max(np.abs(error[:half]))
    phase_deg = np.degrees(np.max(np.abs(error[half:])))
    if magnitude_db > COUPLING_MISFIT_DB or phase_deg > COUPLING_MISFIT_DEG:
        raise MeasureError(f"the supply-coupling fit misses by {magnitude_db:.3g} dB and "
                           f"{phase_deg:.3g} deg")
    return parameters, magnitude_db, phase_deg
