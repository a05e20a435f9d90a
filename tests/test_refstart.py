# ==============================================================================
# test_refstart.py    span start-up on synthetic supply ramps
# ==============================================================================
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import fails, passes

STOP = 60e-6
WINDOW = "5u"
SPAN = 0.85
VDD = 3.3


def sample_times(seed=1, smallest=0.01e-6, largest=0.05e-6):
    """Uneven time steps, as a simulator would give them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(smallest, largest, size=int(STOP / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time < STOP], [STOP])))


def ramp(time, start, end, level=VDD):
    return level * np.clip((time - start) / (end - start), 0, 1)


def in_range(start, end, band=0.01):
    """First time a linear ramp comes within band of its level."""
    return start + (1 - band) * (end - start)


def exponential(time, start, tau, level=SPAN):
    elapsed = np.clip(time - start, 0, None)
    return level * (1 - np.exp(-elapsed / tau))


def write_run(table, name, time, supply, span):
    centre = supply / 2
    return table(name, "time", time, [
        ("v(vdd)", supply),
        ("v(vrefp)", centre + span / 2),
        ("v(vrefn)", centre - span / 2),
    ])


def startup(*arguments):
    return passes("refstart", "--window", WINDOW, *arguments)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exponential_settling(table):
    time = sample_times()
    path = write_run(table, "ramp.txt", time, ramp(time, 1e-6, 11e-6),
                     exponential(time, 3e-6, 2e-6))
    expected_us = (3 + 2 * math.log(1e3)) - in_range(1, 11)
    figures = startup(path)
    assert figures == {"startup_us": pytest.approx(expected_us, rel=1e-3)}
    assert expected_us == pytest.approx(5.9155, abs=1e-4)


def test_tolerance_option(table):
    time = sample_times(seed=2)
    path = write_run(table, "ramp.txt", time, ramp(time, 1e-6, 11e-6),
                     exponential(time, 3e-6, 2e-6))
    figures = startup(path, "--tol-pct", "1", "--name", "start_1pct_us")
    expected_us = (3 + 2 * math.log(1e2)) - in_range(1, 11)
    assert figures == {"start_1pct_us": pytest.approx(expected_us, rel=1e-3)}


def test_ringing_span_counts_its_last_exit(table):
    time = sample_times(seed=3)
    tau, omega = 1.5e-6, 2 * math.pi / 2e-6

    def error(elapsed):
        return np.exp(-elapsed / tau) * np.cos(omega * elapsed)

    elapsed = np.clip(time - 2e-6, 0, None)
    span = SPAN * (1 - error(elapsed))
    path = write_run(table, "ring.txt", time, ramp(time, 1e-6, 5e-6), span)

    grid = np.linspace(0, 40e-6, 400001)
    last = np.flatnonzero(np.abs(error(grid)) > 1e-3)[-1]
    exit_time = brentq(lambda t: abs(error(t)) - 1e-3, grid[last], grid[last + 1],
                       xtol=1e-15)
    expected_us = 2 + exit_time * 1e6 - in_range(1, 5)
    assert startup(path)["startup_us"] == pytest.approx(expected_us, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_ramp_in_both_orders(table, order):
    time = sample_times(seed=4)
    slow = write_run(table, "ramp_slow.txt", time, ramp(time, 1e-6, 11e-6),
                     exponential(time, 3e-6, 2e-6))
    fast = write_run(table, "ramp_fast.txt", time, ramp(time, 1e-6, 5e-6),
                     exponential(time, 2e-6, 1.5e-6))
    slow_us = (3 + 2 * math.log(1e3)) - in_range(1, 11)
    fast_us = (2 + 1.5 * math.log(1e3)) - in_range(1, 5)
    assert fast_us - slow_us > 1
    paths = [slow, fast]
    figures = startup(*[paths[index] for index in order])
    assert figures["startup_us"] == pytest.approx(fast_us, rel=1e-3)


def test_span_settled_before_supply_reads_zero(table):
    time = sample_times(seed=5)
    path = write_run(table, "late.txt", time, ramp(time, 1e-6, 41e-6),
                     exponential(time, 3e-6, 2e-6))
    assert startup(path)["startup_us"] == 0.0


# ------------------------------------------------------------------------------
# Undecided and broken inputs
# ------------------------------------------------------------------------------

def test_span_still_moving_fails(table):
    time = sample_times(seed=6)
    path = write_run(table, "slow.txt", time, ramp(time, 1e-6, 11e-6),
                     exponential(time, 3e-6, 20e-6))
    assert "span is not settled" in fails("refstart", "--window", WINDOW, path)


def test_supply_out_of_range_fails(table):
    time = sample_times(seed=7)
    span = exponential(time, 3e-6, 2e-6)
    dead = write_run(table, "dead.txt", time, np.zeros_like(time), span)
    assert "VDD ends at 0 V" in fails("refstart", "--window", WINDOW, dead)

    late = write_run(table, "late.txt", time, ramp(time, 1e-6, 58e-6), span)
    assert "VDD is not settled" in fails("refstart", "--window", WINDOW, late)

    steady = write_run(table, "steady.txt", time, np.full_like(time, VDD), span)
    assert "no supply ramp" in fails("refstart", "--window", WINDOW, steady)


def test_broken_inputs_fail(table, tmp_path):
    time = sample_times(seed=8)
    good = write_run(table, "ramp.txt", time, ramp(time, 1e-6, 11e-6),
                     exponential(time, 3e-6, 2e-6))
    startup(good)

    assert "too short" in fails("refstart", "--window", "1n", good)
    assert "not shorter than the record" in fails("refstart", "--window", "70u", good)
    assert "cannot read" in fails("refstart", "--window", WINDOW, good,
                                  tmp_path / "absent.txt")
    assert "no column" in fails("refstart", "--window", WINDOW, "--span",
                                "v(vrefp)-v(vrefm)", good)
    assert "not a positive level" in fails("refstart", "--window", WINDOW, "--span",
                                           "v(vrefn)-v(vrefp)", good)

    lines = good.read_text().splitlines()
    lines[500] = lines[500].replace("e", "q", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert "not numeric" in fails("refstart", "--window", WINDOW, good,
                                  tmp_path / "garbled.txt")

    frequency = np.logspace(0, 6, 61)
    ac = table("ac.txt", "frequency", frequency, [
        ("v(vdd)", np.ones_like(frequency, dtype=complex)),
        ("v(vrefp)", np.ones_like(frequency, dtype=complex)),
        ("v(vrefn)", np.ones_like(frequency, dtype=complex))])
    assert "not a transient table" in fails("refstart", "--window", WINDOW, ac)
