# ==============================================================================
# test_model_fit.py    macromodel fits on responses with known parameters
# ==============================================================================
import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import fit

FREQUENCY = np.logspace(0, 9, 361)
TRUE = {"a0": 4.0e4, "gbw": 52e6, "fp2": 180e6, "fz": -800e6, "ro": 160.0}
START = {"a0": 2e4, "gbw": 50e6, "fp2": 150e6, "fz": 1e12}


def network(ro):
    """Feedback factor 0.5 behind ro, into 2 kohm in parallel with 2 pF."""
    s = 2j * np.pi * FREQUENCY
    load = 2e3 / (1 + s * 2e3 * 2e-12)
    return 0.5 * load / (load + ro)


def synthetic_loop(true=TRUE):
    lines, targets = {}, {}
    gains = fit.amplifier(FREQUENCY, **START)
    for state, scale in (("closed", 1.0), ("open", 3.0)):
        def state_network(ro, scale=scale):
            s = 2j * np.pi * FREQUENCY
            load = 2e3 / (1 + s * 2e3 * 2e-12 * scale)
            return 0.5 * load / (load + ro)
        runs = [gains * state_network(ro) for ro in (100.0, 400.0)]
        lines[state] = fit.network_line(runs, (100.0, 400.0), gains)
        targets[state] = fit.amplifier(FREQUENCY, true["a0"], true["gbw"], true["fp2"],
                                       true["fz"]) * state_network(true["ro"])
    return targets, lines


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_network_line_is_exact_for_a_resistive_divider():
    gains = fit.amplifier(FREQUENCY, **START)
    a, b = fit.network_line([gains * network(100.0), gains * network(400.0)], (100.0, 400.0),
                            gains)
    assert np.allclose(1 / (a + b * 250.0), network(250.0), rtol=1e-9)


def test_loop_fit_recovers_every_parameter():
    targets, lines = synthetic_loop()
    parameters, misfit_db, misfit_deg = fit.fit_loop(FREQUENCY, targets, lines, fmax=250e6)
    for name, value in TRUE.items():
        assert parameters[name] == pytest.approx(value, rel=0.01), name
    assert misfit_db < 0.01 and misfit_deg < 0.1


def test_loop_fit_tells_a_left_half_plane_zero_from_a_right_one():
    true = dict(TRUE, fz=600e6)
    targets, lines = synthetic_loop(true)
    parameters, _, _ = fit.fit_loop(FREQUENCY, targets, lines, fmax=250e6)
    assert parameters["fz"] == pytest.approx(600e6, rel=0.02)


def test_loop_fit_follows_a_halved_bandwidth():
    targets, lines = synthetic_loop(dict(TRUE, gbw=26e6))
    parameters, _, _ = fit.fit_loop(FREQUENCY, targets, lines, fmax=250e6)
    assert parameters["gbw"] == pytest.approx(26e6, rel=0.01)


def test_loop_fit_refuses_a_wrong_sign_loop():
    targets, lines = synthetic_loop()
    targets = {state: -ratio for state, ratio in targets.items()}
    with pytest.raises(MeasureError):
        fit.fit_loop(FREQUENCY, targets, lines, fmax=250e6)


def test_loop_fit_refuses_a_null_ratio():
    targets, lines = synthetic_loop()
    targets["open"] = np.zeros_like(targets["open"])
    with pytest.raises(MeasureError):
        fit.fit_loop(FREQUENCY, targets, lines, fmax=250e6)


def test_common_mode_frequency_puts_the_crossing_at_the_target():
    model_ratio = 10e6 / (1j * FREQUENCY) * 0.8
    assert fit.common_mode_frequency(FREQUENCY, model_ratio, 10e6, 20e6) == \
        pytest.approx(25e6, rel=1e-3)


# ------------------------------------------------------------------------------
# Slew
# ------------------------------------------------------------------------------

def ramp(slope, swing):
    time = np.linspace(0, 400e-9, 4001)
    rise = np.clip((time - 100e-9) * slope, 0, swing)
    return time, rise


def test_slew_rate_of_a_known_ramp():
    time, signal = ramp(50e6, 2.0)
    assert fit.slew_rate(time, signal, 50e-9, 400e-9) == pytest.approx(50e6, rel=0.01)


def test_slew_rate_is_positive_on_a_falling_step_and_sees_a_factor_of_two():
    time, signal = ramp(25e6, 2.0)
    assert fit.slew_rate(time, -signal, 50e-9, 400e-9) == pytest.approx(25e6, rel=0.01)


def test_slew_rate_refuses_a_flat_segment():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasureError):
        fit.slew_rate(time, np.zeros_like(time), 50e-9, 400e-9)


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def sweep(e1=-1 / 2.6e4, e3=2e-8, swing=3.2):
    output = swing * np.tanh(np.linspace(-6, 6, 241) / swing)
    return output, e1 * output + e3 * output ** 3


def test_transfer_terms_recover_the_coefficients_and_swing():
    output, error = sweep()
    e1, e3, swing = fit.transfer_terms(output, error, 1.0)
    assert e1 == pytest.approx(-1 / 2.6e4, rel=1e-6)
    assert e3 == pytest.approx(2e-8, rel=1e-3)
    assert swing == pytest.approx(output[-1])
    assert 3.0 < swing < 3.2


def test_transfer_terms_refuse_a_wrong_sign():
    output, error = sweep()
    with pytest.raises(MeasureError):
        fit.transfer_terms(output, -error, 1.0)


def test_transfer_terms_refuse_a_sweep_that_never_saturates():
    output = np.linspace(-2, 2, 81)
    with pytest.raises(MeasureError):
        fit.transfer_terms(output, -output / 2.6e4, 1.0)


# ------------------------------------------------------------------------------
# Supply coupling
# ------------------------------------------------------------------------------

def coupling(k, fz, fp):
    s = 2j * np.pi * FREQUENCY
    return k * (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))


@pytest.mark.parametrize("k, fz, fp", [(2.2e-4, -2e6, 60e6), (-1.5e-4, 3e6, 20e6)])
def test_coupling_fit_recovers_gain_zero_and_pole(k, fz, fp):
    terms, misfit_db, _ = fit.fit_coupling(FREQUENCY, coupling(k, fz, fp), fmax=10e6)
    assert terms["k"] == pytest.approx(k, rel=0.01)
    assert terms["fz"] == pytest.approx(fz, rel=0.02)
    assert terms["fp"] == pytest.approx(fp, rel=0.1)
    assert misfit_db < 0.01


def test_coupling_fit_refuses_matched_halves():
    with pytest.raises(MeasureError):
        fit.fit_coupling(FREQUENCY, np.zeros(len(FREQUENCY), complex), fmax=10e6)


def test_coupling_fit_refuses_a_shape_it_cannot_follow():
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 1e6
    resonance = 1e-4 / (1 + s / (10 * w0) + (s / w0) ** 2)
    with pytest.raises(MeasureError):
        fit.fit_coupling(FREQUENCY, resonance, fmax=10e6)
