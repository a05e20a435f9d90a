# ==============================================================================
# test_damping.py    pole fit of output impedances with known poles
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import fails, passes

FREQUENCY = np.logspace(5, 10, 501)
S = 2j * np.pi * FREQUENCY
CD = 20e-12
INJECTION = 1e-3 * np.exp(0.4j)
BAND = "1meg,1g"


def resonance(damping, natural_hz, capacitance=CD):
    """Parallel RLC: Cd against the inductive output of a local loop."""
    omega = 2 * math.pi * natural_hz
    return (S / capacitance) / (S ** 2 + 2 * damping * omega * S + omega ** 2)


def decay_per_us(damping, natural_hz):
    return damping * 2 * math.pi * natural_hz / 1e6


def write_injection(table, name, impedance):
    """Differential output for a current injected into VREFP and out of VREFN."""
    current = INJECTION * np.ones_like(FREQUENCY)
    voltage = impedance * current
    # A common-mode term that only the difference removes
    common = 0.2 * INJECTION / (1 + S / (2 * math.pi * 10e6))
    return table(name, "frequency", FREQUENCY, [
        ("v(vrefp)", common + voltage / 2),
        ("v(vrefn)", common - voltage / 2),
        ("i(vinj)", current),
    ])


def damping(*arguments, poles=2, band=BAND):
    return passes("damping", "--v", "v(vrefp)-v(vrefn)", "--i", "i(vinj)",
                  "--band", band, "--poles", poles, *arguments)


# ------------------------------------------------------------------------------
# Known poles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("poles", [2, 4])
@pytest.mark.parametrize("zeta", [0.05, 0.3, 0.7])
def test_resonance(table, zeta, poles):
    path = write_injection(table, "ring.txt", resonance(zeta, 145e6))
    figures = damping(path, poles=poles)
    assert figures["damping"] == pytest.approx(zeta, rel=1e-3)
    assert figures["decay_per_us"] == pytest.approx(decay_per_us(zeta, 145e6), rel=1e-3)
    assert 0 <= figures["fit_err_pct"] < 1e-3
    assert set(figures) == {"damping", "decay_per_us", "fit_err_pct"}


def test_one_ampere_injection(table):
    impedance = resonance(0.3, 80e6, capacitance=100e-12)
    path = table("pin.txt", "frequency", FREQUENCY, [("v(vrefp)", impedance)])
    figures = passes("damping", "--v", "v(vrefp)", "--band", "1meg,1g", "--poles", "3",
                     "--name", "zeta_p", "--decay-name", "decay_p_per_us", path)
    assert figures["zeta_p"] == pytest.approx(0.3, rel=1e-3)
    assert figures["decay_p_per_us"] == pytest.approx(decay_per_us(0.3, 80e6), rel=1e-3)


def test_doublet_and_resistive_floor(table):
    # The doublet's pole at 3 MHz peaks at about 0.43 % of |Z|
    pole = 2 * math.pi * 3e6
    zero = 1.5 * pole
    impedance = (2.0 + resonance(0.3, 145e6)) * (1 + S / zero) / (1 + S / pole)
    path = write_injection(table, "doublet.txt", impedance)

    figures = damping(path, poles=3)
    assert figures["damping"] == pytest.approx(0.3, rel=1e-3)
    assert figures["decay_per_us"] == pytest.approx(decay_per_us(0.3, 145e6), rel=1e-3)

    figures = damping(path, "--min-share-pct", "0.2", poles=3)
    assert figures["damping"] == pytest.approx(0.3, rel=1e-3)
    assert figures["decay_per_us"] == pytest.approx(pole / 1e6, rel=1e-3)

    # Two poles cannot follow the doublet to 2 %, so the fit is refused
    assert "misses" in fails("damping", "--v", "v(vrefp)-v(vrefn)", "--i", "i(vinj)",
                             "--band", BAND, "--poles", "2", "--max-error-pct", "0.1",
                             path)


def test_real_pole_pair(table):
    low = 2 * math.pi * 30e6
    high = 2 * math.pi * 300e6
    impedance = 1e9 * S / ((S + low) * (S + high))
    figures = damping(write_injection(table, "overdamped.txt", impedance))
    assert figures["damping"] == pytest.approx(1.0, abs=1e-6)
    assert figures["decay_per_us"] == pytest.approx(low / 1e6, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_file_in_both_orders(table, order):
    # Cd low rings less damped, Cd high decays more slowly
    paths = [write_injection(table, "cd_low.txt", resonance(0.3, 200e6)),
             write_injection(table, "cd_high.txt", resonance(0.7, 50e6))]
    figures = damping(*[paths[index] for index in order])
    assert figures["damping"] == pytest.approx(0.3, rel=1e-3)
    assert figures["decay_per_us"] == pytest.approx(decay_per_us(0.7, 50e6), rel=1e-3)


# ------------------------------------------------------------------------------
# Fits that cannot succeed
# ------------------------------------------------------------------------------

def test_noise_fails(table):
    generator = np.random.default_rng(11)
    noise = (generator.standard_normal(len(FREQUENCY))
             + 1j * generator.standard_normal(len(FREQUENCY)))
    impedance = resonance(0.3, 145e6) * (1 + 0.02 * noise / math.sqrt(2))
    path = write_injection(table, "noisy.txt", impedance)
    assert "misses" in fails("damping", "--v", "v(vrefp)-v(vrefn)", "--i", "i(vinj)",
                             "--band", BAND, "--poles", "4", path)


def test_small_band_fails(table):
    path = write_injection(table, "ring.txt", resonance(0.3, 145e6))
    common = ["--v", "v(vrefp)-v(vrefn)", "--i", "i(vinj)", "--poles", "2"]
    assert "no fitted pole" in fails("damping", *common, "--band", "1meg,3meg", path)
    assert "no fitted pole" in fails("damping", *common, "--band", "1g,5g", path)
    assert "points in the band" in fails("damping", *common, "--band", "140meg,150meg",
                                         path)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_broken_inputs_fail(table, tmp_path):
    good = write_injection(table, "ring.txt", resonance(0.3, 145e6))
    common = ["--v", "v(vrefp)-v(vrefn)", "--i", "i(vinj)", "--poles", "2"]
    damping(good)

    assert "cannot read" in fails("damping", *common, "--band", BAND, good,
                                  tmp_path / "absent.txt")
    assert "no column" in fails("damping", "--v", "v(vrefp)-v(vrefn)", "--i",
                                "i(vinx)", "--band", BAND, "--poles", "2", good)
    assert "not inside the sweep" in fails("damping", *common, "--band", "1meg,20g",
                                           good)
    assert "band" in fails("damping", *common, "--band", "1g,1meg", good)
    assert "poles" in fails("damping", "--v", "v(vrefp)", "--band", BAND, "--poles",
                            "0", good)

    lines = good.read_text().splitlines()
    garbled = list(lines)
    garbled[200] = garbled[200].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    assert "not numeric" in fails("damping", *common, "--band", BAND, good,
                                  tmp_path / "garbled.txt")

    fields = lines[300].split()
    fields[1] = "nan"
    unfinished = list(lines)
    unfinished[300] = " ".join(fields)
    (tmp_path / "nan.txt").write_text("\n".join(unfinished) + "\n")
    assert "not finite" in fails("damping", *common, "--band", BAND,
                                 tmp_path / "nan.txt")

    current = INJECTION * np.ones_like(FREQUENCY)
    current[250] = 0
    open_probe = table("open.txt", "frequency", FREQUENCY, [
        ("v(vrefp)", resonance(0.3, 145e6) * INJECTION), ("i(vinj)", current)])
    assert "not finite" in fails("damping", "--v", "v(vrefp)", "--i", "i(vinj)",
                                 "--band", BAND, "--poles", "2", open_probe)

    transient = table("tran.txt", "time", FREQUENCY * 1e-18, [
        ("v(vrefp)", np.ones_like(FREQUENCY)), ("v(vrefn)", np.ones_like(FREQUENCY)),
        ("i(vinj)", np.ones_like(FREQUENCY))])
    assert "not an AC table" in fails("damping", *common, "--band", BAND, transient)
