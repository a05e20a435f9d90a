# ==============================================================================
# test_refkick.py    reference error at decisions on synthetic kicks
# ==============================================================================
import numpy as np
import pytest

from conftest import fails, passes

SPAN = 0.8496
TAU = 1.2e-9
HOLDS = (300e-9, 500e-9)
BITS = 4
IDLE = "100n,280n"
NAMES = "frame code bit hold_ns edge_ns decision_ns sign"


def edges():
    return [(frame, hold, hold + (index + 1) * 10e-9, BITS - 1 - index)
            for frame, hold in enumerate(HOLDS) for index in range(BITS)]


def write_decisions(path, signs, header=NAMES, extra_line=None):
    lines = ["# decision list of the synthetic kicks", header]
    for (frame, hold, edge, bit), sign in zip(edges(), signs):
        lines.append(f"{frame} 5 {bit} {hold * 1e9:.1f} {edge * 1e9:.1f} "
                     f"{(edge + 9e-9) * 1e9:.1f} {sign}")
    if extra_line is not None:
        lines.append(extra_line)
    path.write_text("\n".join(lines) + "\n")
    return path


def time_grid(stop=700e-9):
    """Uneven steps that land on every edge and decision instant."""
    generator = np.random.default_rng(3)
    steps = generator.uniform(0.02e-9, 0.1e-9, size=int(stop / 0.02e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    marks = [edge for _, _, edge, _ in edges()] + [edge + 9e-9 for _, _, edge, _ in edges()]
    time = np.concatenate((time[time < stop], marks, [100e-9, 280e-9, stop]))
    return np.unique(time)


def kicks(time, amplitudes, droop=0.0):
    """Span with one decaying kick per edge and a droop from the first hold."""
    span = np.full_like(time, SPAN) + droop * (time >= HOLDS[0])
    for (_, _, edge, _), amplitude in zip(edges(), amplitudes):
        after = time >= edge
        span[after] += amplitude * np.exp(-(time[after] - edge) / TAU)
    return span


def comparator(time, signs, size=1e-3):
    """Each decision's sign held from its edge to the next edge."""
    starts = np.array([edge for _, _, edge, _ in edges()])
    index = np.searchsorted(starts, time, side="right") - 1
    values = np.where(index >= 0, np.asarray(signs, dtype=float)[np.clip(index, 0, None)], 0.0)
    return size * values


def write_kick(table, time, span, compare, name="kick.txt"):
    centre = 1.65
    return table(name, "time", time, [
        ("v(vrefp)", centre + span / 2), ("v(vrefn)", centre - span / 2),
        ("v(cmpp)", centre + compare / 2), ("v(cmpn)", centre - compare / 2),
    ])


def refkick(path, decisions, *extra, idle=IDLE):
    return passes("refkick", path, "--decisions", decisions, "--span", "v(vrefp)-v(vrefn)",
                  "--comparator", "v(cmpp)-v(cmpn)", f"--idle={idle}", *extra)


def refused(path, decisions, *extra, idle=IDLE, span="v(vrefp)-v(vrefn)"):
    return fails("refkick", path, "--decisions", decisions, "--span", span,
                 "--comparator", "v(cmpp)-v(cmpn)", f"--idle={idle}", *extra)


def expected_errors(amplitudes, droop=0.0):
    errors = []
    for _, _, decision_edge, _ in edges():
        decision = decision_edge + 9e-9
        total = droop
        for (_, _, edge, _), amplitude in zip(edges(), amplitudes):
            if edge <= decision:
                total += amplitude * np.exp(-(decision - edge) / TAU)
        errors.append(total)
    return np.array(errors)


SIGNS = [-1, 1, 1, -1, 1, -1, -1, 1]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["growing", "shrinking"])
def test_unequal_kicks_in_both_orders(table, tmp_path, order):
    amplitudes = -np.array([20, 30, 45, 60, 80, 110, 150, 200])[::order] * 1e-3
    time = time_grid()
    path = write_kick(table, time, kicks(time, amplitudes), comparator(time, SIGNS))
    decisions = write_decisions(tmp_path / "decisions.txt", SIGNS)
    figures = refkick(path, decisions)

    errors = np.abs(expected_errors(amplitudes))
    worst = int(np.argmax(errors))
    assert figures["error_mv"] == pytest.approx(errors[worst] * 1e3, rel=1e-5)
    assert figures["worst_at_ns"] == pytest.approx((edges()[worst][2] + 9e-9) * 1e9)
    # 200 mV decays to about 111 uV in 9 ns
    assert 0.09 < figures["error_mv"] < 0.13


def test_droop_and_kicks_add_with_their_signs(table, tmp_path):
    time = time_grid()
    amplitudes = np.full(8, -50e-3)
    decisions = write_decisions(tmp_path / "decisions.txt", SIGNS)

    path = write_kick(table, time, kicks(time, amplitudes, droop=-0.2e-3),
                      comparator(time, SIGNS), name="same.txt")
    same = refkick(path, decisions)["error_mv"]
    path = write_kick(table, time, kicks(time, amplitudes, droop=+0.2e-3),
                      comparator(time, SIGNS), name="opposite.txt")
    opposite = refkick(path, decisions)["error_mv"]

    # each kick has decayed to 27.7 uV at the next decision
    assert same == pytest.approx(np.max(np.abs(expected_errors(amplitudes, -0.2e-3))) * 1e3,
                                 rel=1e-5)
    assert opposite == pytest.approx(np.max(np.abs(expected_errors(amplitudes, 0.2e-3))) * 1e3,
                                     rel=1e-5)
    assert same == pytest.approx(0.2277, abs=1e-3)
    assert opposite == pytest.approx(0.1723, abs=1e-3)


def test_idle_span_is_the_window_mean(table, tmp_path):
    time = time_grid()
    span = kicks(time, np.zeros(8))
    ramp = (time >= 100e-9) & (time <= 280e-9)
    span[ramp] += 40e-6 * (time[ramp] - 100e-9) / 180e-9
    span[time > 280e-9] += 40e-6
    path = write_kick(table, time, span, comparator(time, SIGNS))
    decisions = write_decisions(tmp_path / "decisions.txt", SIGNS)
    figures = refkick(path, decisions)
    assert figures["error_mv"] == pytest.approx(0.02, rel=1e-3)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_wrong_or_undecided_sign_fails(table, tmp_path):
    time = time_grid()
    path = write_kick(table, time, kicks(time, np.full(8, -1e-3)), comparator(time, SIGNS))
    flipped = list(SIGNS)
    flipped[5] = -flipped[5]
    decisions = write_decisions(tmp_path / "flipped.txt", flipped)
    message = refused(path, decisions)
    assert "1 of 8 decisions differ" in message and "bit 2" in message

    signs = list(SIGNS)
    signs[2] = 0
    path = write_kick(table, time, kicks(time, np.full(8, -1e-3)), comparator(time, signs),
                      name="undecided.txt")
    decisions = write_decisions(tmp_path / "decisions.txt", SIGNS)
    assert "differ" in refused(path, decisions)


def test_moving_or_late_idle_window_fails(table, tmp_path):
    time = time_grid()
    span = kicks(time, np.full(8, -1e-3))
    span += 1e-3 * (time / 700e-9)
    path = write_kick(table, time, span, comparator(time, SIGNS))
    decisions = write_decisions(tmp_path / "decisions.txt", SIGNS)
    assert "moves" in refused(path, decisions)
    assert "moves" in refused(path, decisions, "--tolerance", "0.2m")
    assert refkick(path, decisions, "--tolerance", "0.3m")["error_mv"] > 0.1

    path = write_kick(table, time, kicks(time, np.full(8, -1e-3)), comparator(time, SIGNS),
                      name="steady.txt")
    assert "after the first conversion" in refused(path, decisions, idle="100n,320n")
    assert "before it starts" in refused(path, decisions, idle="280n,100n")
    assert "exactly a start and an end" in refused(path, decisions, idle="100n")
    assert "inside the record" in refused(path, decisions, idle="-50n,280n")


def test_broken_inputs_fail(table, tmp_path):
    time = time_grid()
    path = write_kick(table, time, kicks(time, np.full(8, -1e-3)), comparator(time, SIGNS))
    decisions = write_decisions(tmp_path / "decisions.txt", SIGNS)

    assert "no column" in refused(path, decisions, span="v(vrefp)-v(vrefq)")
    assert "cannot read" in refused(tmp_path / "absent.txt", decisions)
    assert "cannot read" in refused(path, tmp_path / "absent.txt")

    lines = path.read_text().splitlines()
    lines[40] += " 1.0"
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert "fields" in refused(tmp_path / "garbled.txt", decisions)
    short = write_kick(table, time[time < 400e-9], kicks(time, np.zeros(8))[time < 400e-9],
                       comparator(time, SIGNS)[time < 400e-9], name="short.txt")
    assert "inside the record" in refused(short, decisions)

    bad = write_decisions(tmp_path / "header.txt", SIGNS, header="frame code bit sign")
    assert "not the header" in refused(path, bad)
    bad = write_decisions(tmp_path / "text.txt", SIGNS, extra_line="1 5 0 500.0 550.0 x 1")
    assert "not numeric" in refused(path, bad)
    bad = write_decisions(tmp_path / "zero.txt", SIGNS[:7] + [0])
    assert "sign must be" in refused(path, bad)
    bad = write_decisions(tmp_path / "back.txt", SIGNS,
                          extra_line="1 5 0 500.0 300.0 309.0 1")
    assert "do not rise" in refused(path, bad)
    (tmp_path / "empty.txt").write_text("# nothing\n" + NAMES + "\n")
    assert "no decisions" in refused(path, tmp_path / "empty.txt")
