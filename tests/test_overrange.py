# ==============================================================================
# test_overrange.py    recovery after overrange on synthetic held samples
# ==============================================================================
import numpy as np
import pytest

from conftest import fails, passes, run_measure

PERIOD = 200e-9
READ_DELAY = 190e-9
INPUTS = np.array([0.0, -0.8, 0.8, 2.0, -0.8, -0.4, 0.4, -2.0, 0.8, 0.0])
SLOPE = -0.97
OFFSET = 1.5e-3
AFTER_POSITIVE = 4
AFTER_NEGATIVE = 8
HELD = ["--held", "v(tp)-v(bp)-v(tn)+v(bn)", "--input", "v(cp)-v(cn)"]


def staircase(time, levels, delay):
    """Each level holds for one period from delay after its period starts."""
    index = np.clip(np.floor((time - delay) / PERIOD).astype(int), 0, len(levels) - 1)
    return np.asarray(levels)[index]


def write_frames(table, errors=None, bow=0.0, slope=SLOPE, name="overrange.txt"):
    """Held samples on a line through the in-range inputs, plus errors by frame.

    Overrange samples clip at 1.9 V, as a real output would.
    """
    levels = slope * INPUTS + OFFSET + bow * INPUTS ** 2
    levels = np.clip(levels, -1.9, 1.9)
    for frame, error in (errors or {}).items():
        levels[frame] += error
    stop = PERIOD * len(INPUTS)
    time = np.unique(np.concatenate((np.arange(0, stop, 0.5e-9), [stop])))
    source = staircase(time, INPUTS, 0.0)
    held = staircase(time, levels, 90e-9)
    return table(name, "time", time, [
        ("v(cp)", 1.2 + source / 2), ("v(cn)", 1.2 - source / 2),
        ("v(tp)", 1.65 + held / 2 + 0.2), ("v(bp)", np.full_like(time, 0.2)),
        ("v(tn)", 1.65 - held / 2 + 0.2), ("v(bn)", np.full_like(time, 0.2)),
    ])


def read_times(frames=range(1, len(INPUTS))):
    return ",".join(f"{frame * PERIOD + READ_DELAY:.6g}" for frame in frames)


def arguments(path, times=None, limit="1.0", period="200n"):
    return [path, *HELD, "--times", times or read_times(), f"--period={period}",
            f"--limit={limit}"]


def overrange(path, *extra):
    return passes("overrange", *arguments(path), *extra)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frame", [AFTER_POSITIVE, AFTER_NEGATIVE])
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_one_sample_off_by_three_millivolts(table, frame, sign):
    path = write_frames(table, {frame: sign * 3e-3})
    figures = overrange(path)
    assert set(figures) == {"recovery_mv", "fit_error_mv"}
    assert figures["recovery_mv"] == pytest.approx(3.0, abs=1e-4)
    assert figures["fit_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_clean_recovery_reads_zero(table):
    figures = overrange(write_frames(table))
    assert figures["recovery_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fit_error_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sign, recovery_mv", [(1, 3.64), (-1, 2.36)],
                         ids=["with_bow", "against_bow"])
def test_line_is_fitted_not_ideal(table, sign, recovery_mv):
    # The fitted inputs are -0.8 to 0.8 in steps of 0.4, whose mean square is
    # 0.32, so a bow b moves the fitted line up by 0.32 b and leaves samples
    # at +-0.8 V exactly 0.32 b above it.
    bow = 2e-3
    path = write_frames(table, {AFTER_NEGATIVE: sign * 3e-3}, bow=bow)
    figures = overrange(path)
    assert figures["fit_error_mv"] == pytest.approx(0.64, abs=1e-4)
    assert figures["recovery_mv"] == pytest.approx(recovery_mv, abs=1e-4)


@pytest.mark.parametrize("errors", [{AFTER_POSITIVE: 1e-3, AFTER_NEGATIVE: -4e-3},
                                    {AFTER_POSITIVE: -4e-3, AFTER_NEGATIVE: 1e-3}],
                         ids=["worst_second", "worst_first"])
def test_worst_recovery_is_picked(table, errors):
    path = write_frames(table, errors)
    result = run_measure("overrange", *arguments(path))
    assert result.returncode == 0, result.stderr
    assert result.figures["recovery_mv"] == pytest.approx(4.0, abs=1e-4)
    worst = min(errors, key=errors.get)
    assert f"after {INPUTS[worst - 1]:+.3g} V" in result.stdout


@pytest.mark.parametrize("errors", [{5: 0.5e-3, 6: -2e-3}, {5: -2e-3, 6: 0.5e-3}],
                         ids=["worst_second", "worst_first"])
def test_worst_residual_is_picked(table, errors):
    # Fitted inputs -0.8 to 0.8 in steps of 0.4. An error e at x0 leaves a
    # residual of e ([x = x0] - 1/5 - x0 x / 1.6) at x, so -2 mV at one of
    # +-0.4 V and 0.5 mV at the other leave -1.4 - 0.05 = -1.45 mV at the first.
    figures = overrange(write_frames(table, errors))
    assert figures["fit_error_mv"] == pytest.approx(1.45, abs=1e-4)


# ------------------------------------------------------------------------------
# Inputs that cannot give a figure
# ------------------------------------------------------------------------------

def test_too_few_fitted_samples_fail(table):
    path = write_frames(table)
    assert "at least 4" in fails("overrange", *arguments(path, read_times(range(1, 6))))


def test_no_sample_after_an_overrange_fails(table):
    path = write_frames(table)
    assert "follows an overrange" in fails("overrange", *arguments(path, limit="2.5"))


def test_driver_that_does_not_follow_fails(table):
    assert "fitted gain" in fails("overrange", *arguments(write_frames(table, slope=0.0)))
    assert "fitted gain" in fails("overrange", *arguments(write_frames(table)),
                                  "--gain", "1")


def test_broken_inputs_fail(table, tmp_path):
    path = write_frames(table)
    assert "cannot read" in fails("overrange", *arguments(tmp_path / "absent.txt"))
    assert "inside the record" in fails("overrange", *arguments(path, period="400n"))
    assert "inside the record" in fails("overrange",
                                        *arguments(path, read_times() + ",2.1e-6"))
    assert "no column" in fails("overrange", path, "--held", "v(tp)-v(bq)",
                                "--input", "v(cp)-v(cn)", "--times", read_times(),
                                "--period", "200n", "--limit", "1.0")
    assert "no column" in fails("overrange", path, *HELD[:2], "--input", "v(cp)-v(cx)",
                                "--times", read_times(), "--period", "200n",
                                "--limit", "1.0")

    lines = path.read_text().splitlines()
    garbled = list(lines)
    garbled[40] = garbled[40].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    assert "not numeric" in fails("overrange", *arguments(tmp_path / "garbled.txt"))

    (tmp_path / "short.txt").write_text("\n".join(lines[:2000]) + "\n")
    assert "inside the record" in fails("overrange", *arguments(tmp_path / "short.txt"))

    assert "must be positive" in fails("overrange", *arguments(path, limit="0"))
    assert "must be positive" in fails("overrange", *arguments(path, period="-200n"))
