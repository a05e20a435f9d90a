# ==============================================================================
# test_speed_edge.py    held sample at a SPEED change, known errors and edges
# ==============================================================================
import numpy as np
import pytest

from conftest import fails, passes, run_measure

FAST, SLOW, HOLD = 80e-9, 320e-9, 120e-9
EDGE = 1e-9
STEP = 0.5e-9
VDD, VDDD = 3.3, 1.2
SETTLE = 50e-9
PEDESTAL = 0.3

ARGUMENTS = ["--held", "v(tp)-v(bp)-v(tn)+v(bn)", "--input", "v(cp)-v(cn)",
             "--track", "v(track)", "--ready", "v(ready)", "--speed", "v(speed)",
             "--track-level", "1.5", "--ready-level", "0.5", "--speed-level", "0.5"]


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def write_frames(table, frames, change_at=10e-9, name="edge.txt", stop=None):
    """frames: (track length, ready, input, held error, SPEED after the hold start).

    SPEED moves change_at after a hold start where the frame's value differs
    from the one before. The held sample is minus the input plus its error.
    """
    track_points, ready_points, input_points = [], [], []
    held_points, speed_points = [], []
    start = 10e-9
    speed = 0.0
    for track, ready, value, error, fast in frames:
        hold_start = start + track
        level = VDDD if ready else 0.0
        track_points += [(start, 0.0), (start + EDGE, VDD), (hold_start, VDD), (hold_start + EDGE, 0.0)]
        ready_points += [(start, ready_points[-1][1] if ready_points else 0.0), (start + EDGE, level)]
        input_points += [(start, input_points[-1][1] if input_points else 0.0), (start + EDGE, value)]
        held_points += [(start, held_points[-1][1] if held_points else 0.0),
                        (start + EDGE, -value + PEDESTAL),
                        (hold_start + SETTLE, -value + PEDESTAL),
                        (hold_start + SETTLE + EDGE, -value + error)]
        new_speed = VDDD if fast else 0.0
        if new_speed != speed:
            moment = hold_start + change_at
            speed_points += [(moment, speed), (moment + 0.2e-9, new_speed)]
            speed = new_speed
        start = hold_start + HOLD
    stop = start if stop is None else stop
    time = np.arange(0.0, stop + STEP / 2, STEP)

    def padded(points, first):
        last = points[-1][1] if points else first
        return pwl(time, [(0.0, first)] + points + [(stop + 1, last)])

    source = padded(input_points, 0.0)
    held = padded(held_points, 0.0)
    return table(name, "time", time, [
        ("v(tp)", 1.65 + held / 2 + 0.3), ("v(bp)", np.full_like(time, 0.3)),
        ("v(tn)", 1.65 - held / 2 + 0.3), ("v(bn)", np.full_like(time, 0.3)),
        ("v(cp)", 1.2 + source / 2), ("v(cn)", 1.2 - source / 2),
        ("v(track)", padded(track_points, 0.0)), ("v(ready)", padded(ready_points, 0.0)),
        ("v(speed)", padded(speed_points, 0.0)),
    ])


def round_trip(slow_fast_error, fast_slow_error, level=0.8):
    """Slow, a change to fast with an error, fast, a change back with an error."""
    return [(SLOW, False, level, 0.0, False), (SLOW, True, level, 0.0, False),
            (SLOW, True, level, slow_fast_error, True),
            (FAST, False, level, 0.0, True), (FAST, True, -level, 0.0, True),
            (FAST, True, -level, fast_slow_error, False),
            (SLOW, False, -level, 0.0, False)]


def speed_edge(path, *extra):
    return passes("speed_edge", path, *ARGUMENTS, *extra)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_no_error_reads_zero(table):
    figures = speed_edge(write_frames(table, round_trip(0.0, 0.0)))
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["changes"] == 2


@pytest.mark.parametrize("errors", [(4.5e-3, -1e-3), (1e-3, -4.5e-3)], ids=["up", "down"])
def test_worst_change_in_both_orders(table, errors):
    figures = speed_edge(write_frames(table, round_trip(*errors)))
    assert figures["slow_fast_mv"] == pytest.approx(1e3 * abs(errors[0]), abs=1e-4)
    assert figures["fast_slow_mv"] == pytest.approx(1e3 * abs(errors[1]), abs=1e-4)
    assert figures["error_mv"] == pytest.approx(4.5, abs=1e-4)


def test_note_gives_sign_and_input(table):
    path = write_frames(table, round_trip(2e-3, -0.5e-3))
    result = run_measure("speed_edge", path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if line.startswith("note: ")]
    assert len(notes) == 2
    assert notes[0].startswith("note: slow to fast at ")
    assert "+0.800 V input" in notes[0] and "+2.000 mV from the frame before" in notes[0]
    assert notes[1].startswith("note: fast to slow at ")
    assert "-0.800 V input" in notes[1] and "-0.500 mV from the frame before" in notes[1]


def test_error_in_reference_frame_shows_with_its_sign(table):
    frames = round_trip(0.0, 0.0)
    frames[1] = (SLOW, True, 0.8, 3e-3, False)
    path = write_frames(table, frames)
    result = run_measure("speed_edge", path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert "-3.000 mV from the frame before" in result.stdout
    assert result.figures["slow_fast_mv"] == pytest.approx(3.0, abs=1e-4)


def test_edge_just_before_track_falls_is_on_the_sampling_edge(table):
    figures = speed_edge(write_frames(table, round_trip(4.5e-3, 0.0), change_at=-2e-9))
    assert figures["slow_fast_mv"] == pytest.approx(4.5, abs=1e-4)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_edge_inside_track_phase_fails(table):
    path = write_frames(table, round_trip(0.0, 0.0), change_at=-30e-9)
    assert "inside the track phase" in fails("speed_edge", path, *ARGUMENTS)


def test_change_on_invalid_frame_fails(table):
    frames = round_trip(0.0, 0.0)
    frames[5] = (FAST, False, -0.8, 0.0, False)
    path = write_frames(table, frames)
    assert "needs valid samples" in fails("speed_edge", path, *ARGUMENTS)


def test_invalid_reference_frame_fails(table):
    frames = round_trip(0.0, 0.0)
    frames[1] = (SLOW, False, 0.8, 0.0, False)
    path = write_frames(table, frames)
    assert "needs valid samples" in fails("speed_edge", path, *ARGUMENTS)


def test_input_step_between_frames_fails(table):
    frames = round_trip(0.0, 0.0)
    frames[4] = (FAST, True, 0.8, 0.0, True)
    path = write_frames(table, frames)
    assert "input moves by 1.6e+03 mV" in fails("speed_edge", path, *ARGUMENTS)


def test_one_direction_only_fails(table):
    frames = round_trip(0.0, 0.0)[:4]
    path = write_frames(table, frames)
    assert "both ways" in fails("speed_edge", path, *ARGUMENTS)


def test_change_in_frame_cut_short_fails(table):
    frames = round_trip(0.0, 0.0)[:-1]
    whole = write_frames(table, frames, name="whole.txt")
    assert speed_edge(whole)["changes"] == 2

    # the record ends 60 ns into the last hold phase, before its read time
    end = 10e-9 + 3 * (SLOW + HOLD) + 2 * (FAST + HOLD) + FAST + 60e-9
    path = write_frames(table, frames, stop=end)
    assert "outside every complete frame" in fails("speed_edge", path, *ARGUMENTS)


def test_missing_column_and_file_fail(table, tmp_path):
    path = write_frames(table, round_trip(0.0, 0.0))
    arguments = list(ARGUMENTS)
    arguments[arguments.index("v(speed)")] = "v(spd)"
    assert "no column" in fails("speed_edge", path, *arguments)
    assert "cannot read" in fails("speed_edge", tmp_path / "absent.txt", *ARGUMENTS)


def test_garbled_file_fails(table, tmp_path):
    path = write_frames(table, round_trip(0.0, 0.0))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (tmp_path / "text.txt").write_text("\n".join(lines) + "\n")
    assert "not numeric" in fails("speed_edge", tmp_path / "text.txt", *ARGUMENTS)
