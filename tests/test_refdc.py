# ==============================================================================
# test_refdc.py    span and centre errors on VREF sweeps with known answers
# ==============================================================================
import numpy as np
import pytest

from conftest import fails, passes

SWEEP = np.linspace(1.1, 1.3, 21)
RATIO = 0.708

# VREF at the pin sits 1 mV under the source, as through 10 kohm at 100 nA
VREF = SWEEP - 1e-3


def write_sweep(table, name, gain_error, offset, centre_offset, slope=0.0, vdd=3.3):
    """Outputs with a span gain error and offset and a centre that moves with VREF."""
    span = RATIO * VREF * (1 + gain_error) + offset
    centre = vdd / 2 + centre_offset + slope * (VREF - 1.2)
    return table(name, "v-sweep", SWEEP, [
        ("v(vrefp)", centre + span / 2),
        ("v(vrefn)", centre - span / 2),
        ("v(vref)", VREF),
        ("v(vdd)", np.full_like(SWEEP, vdd)),
    ])


def span_error_pct(gain_error, offset, reference=VREF):
    return np.max(np.abs(gain_error + offset / (RATIO * reference))) * 100


def centre_error_mv(centre_offset, slope):
    return np.max(np.abs(centre_offset + slope * (VREF - 1.2))) * 1e3


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_single_sweep(table):
    path = write_sweep(table, "tt.txt", 2e-3, -1e-3, 3e-3, slope=-0.02)
    figures = passes("refdc", path, "--at", "1.205")

    assert figures["span_err_pct"] == pytest.approx(span_error_pct(2e-3, -1e-3),
                                                    rel=1e-5)
    assert figures["span_err_pct"] == pytest.approx(0.0913, abs=1e-4)
    assert figures["centre_err_mv"] == pytest.approx(centre_error_mv(3e-3, -0.02),
                                                     rel=1e-5)
    assert figures["centre_err_mv"] == pytest.approx(5.02, abs=1e-4)
    assert figures["span_err_at_pct"] == pytest.approx(
        span_error_pct(2e-3, -1e-3, np.array([1.205])), rel=1e-5)
    assert set(figures) == {"span_err_pct", "centre_err_mv", "span_err_at_pct"}


def test_error_of_either_sign(table):
    # A span short by 0.4 % reads like one long by 0.4 %
    short = passes("refdc", write_sweep(table, "short.txt", -4e-3, 0.0, -6e-3))
    long = passes("refdc", write_sweep(table, "long.txt", 4e-3, 0.0, 6e-3))
    assert short == pytest.approx(long, rel=1e-5)
    assert short["span_err_pct"] == pytest.approx(0.4, rel=1e-5)
    assert short["centre_err_mv"] == pytest.approx(6.0, rel=1e-5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sweep_in_both_orders(table, order):
    # The ss sweep has the larger span error, the ff sweep the larger centre error
    paths = [write_sweep(table, "ss.txt", 3e-3, 0.0, 1e-3, vdd=3.0),
             write_sweep(table, "ff.txt", -1e-3, 0.0, -8e-3, slope=0.01, vdd=3.6)]
    figures = passes("refdc", *[paths[index] for index in order], "--at", "1.2")
    assert figures["span_err_pct"] == pytest.approx(0.3, rel=1e-5)
    assert figures["centre_err_mv"] == pytest.approx(centre_error_mv(-8e-3, 0.01),
                                                     rel=1e-5)
    assert figures["span_err_at_pct"] == pytest.approx(0.3, rel=1e-5)


def test_ratio_and_sweep_ends(table):
    path = write_sweep(table, "tt.txt", 0.0, 2e-3, 0.0)
    figures = passes("refdc", path, "--ratio", "0.7", "--at", f"{VREF[0]:.12g}")
    span = RATIO * VREF + 2e-3
    assert figures["span_err_pct"] == pytest.approx(
        np.max(np.abs(span / (0.7 * VREF) - 1)) * 100, rel=1e-5)
    assert figures["span_err_at_pct"] == pytest.approx(
        abs(span[0] / (0.7 * VREF[0]) - 1) * 100, rel=1e-5)


def test_own_column_names(table):
    span = RATIO * VREF * 1.001
    path = table("pins.txt", "v-sweep", SWEEP, [
        ("v(xref.outp)", 1.65 + span / 2), ("v(xref.outn)", 1.65 - span / 2),
        ("v(ref_in)", VREF), ("v(avdd)", np.full_like(SWEEP, 3.3))])
    figures = passes("refdc", path, "--vrefp", "v(xref.outp)", "--vrefn",
                     "v(xref.outn)", "--vref", "v(ref_in)", "--vdd", "v(avdd)")
    assert figures["span_err_pct"] == pytest.approx(0.1, rel=1e-5)
    assert figures["centre_err_mv"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_spot_outside_sweep_fails(table):
    path = write_sweep(table, "tt.txt", 1e-3, 0.0, 0.0)
    assert "outside the sweep" in fails("refdc", path, "--at", "1.2995")
    assert "outside the sweep" in fails("refdc", path, "--at", "1.05")


def test_flat_vref_fails_at_spot(table):
    span = np.full_like(SWEEP, RATIO * 1.2)
    path = table("flat.txt", "v-sweep", SWEEP, [
        ("v(vrefp)", 1.65 + span / 2), ("v(vrefn)", 1.65 - span / 2),
        ("v(vref)", np.full_like(SWEEP, 1.2)), ("v(vdd)", np.full_like(SWEEP, 3.3))])
    assert passes("refdc", path)["span_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert "same value twice" in fails("refdc", path, "--at", "1.2")


def test_broken_inputs_fail(table, tmp_path):
    good = write_sweep(table, "tt.txt", 1e-3, 0.0, 0.0)
    passes("refdc", good)

    assert "cannot read" in fails("refdc", good, tmp_path / "absent.txt")
    assert "no column" in fails("refdc", good, "--vref", "v(vrefx)")
    assert "positive" in fails("refdc", good, "--ratio", "-0.708")

    lines = good.read_text().splitlines()
    lines[7] = lines[7].replace("e", "", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert "not numeric" in fails("refdc", good, tmp_path / "garbled.txt")

    grounded = table("grounded.txt", "v-sweep", SWEEP - 1.2, [
        ("v(vrefp)", np.full_like(SWEEP, 2.0)), ("v(vrefn)", np.full_like(SWEEP, 1.3)),
        ("v(vref)", SWEEP - 1.2), ("v(vdd)", np.full_like(SWEEP, 3.3))])
    assert "not positive" in fails("refdc", grounded)

    transient = table("tran.txt", "time", SWEEP * 1e-6, [
        ("v(vrefp)", np.full_like(SWEEP, 2.0)), ("v(vrefn)", np.full_like(SWEEP, 1.3)),
        ("v(vref)", VREF), ("v(vdd)", np.full_like(SWEEP, 3.3))])
    assert "not a DC sweep" in fails("refdc", transient)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert "empty" in fails("refdc", empty)
