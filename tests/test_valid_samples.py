# ==============================================================================
# test_valid_samples.py    frames marked valid, known gain, sign and bow
# ==============================================================================
import numpy as np
import pytest

from conftest import fails, passes, run_measure

FAST, SLOW, HOLD = 80e-9, 320e-9, 120e-9
EDGE = 1e-9
STEP = 0.5e-9
CODES = [0, 7, 1, 6, 2, 5, 3, 4]
LEVELS = -0.8 + np.arange(8) * 1.6 / 7
VDD, VDDD = 3.3, 1.2

# Held value is wrong while the top plate tracks and while the converter
# settles early in the hold phase, so a read at the wrong edge shows.
SETTLE = 50e-9
PEDESTAL = 0.3
INVALID_ERROR = 0.1


def segment(track, ready, count, start=0):
    """count frames of one track length, with the codes in pattern order."""
    return [(track, ready, LEVELS[CODES[(start + index) % 8]]) for index in range(count)]


def run_frames():
    """Start-up, fast, slow and fast again, with a change's frames between."""
    return (segment(SLOW, False, 2) + segment(FAST, True, 8) + segment(SLOW, False, 1)
            + segment(SLOW, True, 8) + segment(FAST, False, 2) + segment(FAST, True, 8))


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def write_frames(table, frames, held_of, ready_delay=0.0, stop=None, name="cosim.txt"):
    """One wrdata table of the frames; held_of(value, index) is the valid held sample.

    Each frame's input steps at its track start. ready takes the frame's flag
    at the track start (ready_delay later if given) and drops at the hold start
    of a frame followed by one that is not valid.
    """
    track_points, ready_points, input_points, held_points = [], [], [], []
    start = 10e-9
    level_ready = 0.0
    for index, (track, ready, value) in enumerate(frames):
        hold_start = start + track
        end = hold_start + HOLD
        good = held_of(value, index) if ready else -value + INVALID_ERROR
        track_points += [(start, 0.0), (start + EDGE, VDD),
                         (hold_start, VDD), (hold_start + EDGE, 0.0)]
        new_ready = VDDD if ready else 0.0
        ready_points += [(start + ready_delay, level_ready),
                         (start + ready_delay + EDGE, new_ready)]
        level_ready = new_ready
        following = frames[index + 1][1] if index + 1 < len(frames) else ready
        if ready and not following:
            ready_points += [(hold_start, VDDD), (hold_start + EDGE, 0.0)]
            level_ready = 0.0
        input_points += [(start, input_points[-1][1] if input_points else 0.0),
                         (start + EDGE, value)]
        held_points += [(start, held_points[-1][1] if held_points else 0.0),
                        (start + EDGE, -value + PEDESTAL),
                        (hold_start + SETTLE, -value + PEDESTAL),
                        (hold_start + SETTLE + EDGE, good)]
        start = end
    stop = start if stop is None else stop
    time = np.arange(0.0, stop + STEP / 2, STEP)
    track_points = [(0.0, 0.0)] + track_points + [(stop + 1, 0.0)]
    ready_points = [(0.0, 0.0)] + ready_points + [(stop + 1, level_ready)]
    input_points = [(0.0, 0.0)] + input_points + [(stop + 1, input_points[-1][1])]
    held_points = [(0.0, 0.0)] + held_points + [(stop + 1, held_points[-1][1])]
    source = pwl(time, input_points)
    held = pwl(time, held_points)
    return table(name, "time", time, [
        ("v(tp)", 1.65 + held / 2 + 0.3), ("v(bp)", np.full_like(time, 0.3)),
        ("v(tn)", 1.65 - held / 2 + 0.3), ("v(bn)", np.full_like(time, 0.3)),
        ("v(cp)", 1.2 + source / 2), ("v(cn)", 1.2 - source / 2),
        ("v(track)", pwl(time, track_points)), ("v(ready)", pwl(time, ready_points)),
    ])


ARGUMENTS = ["--held", "v(tp)-v(bp)-v(tn)+v(bn)", "--input", "v(cp)-v(cn)",
             "--track", "v(track)", "--ready", "v(ready)",
             "--track-level", "1.5", "--ready-level", "0.6"]


def valid_samples(path, *extra):
    return passes("valid_samples", path, *ARGUMENTS, *extra)


def exact(value, index):
    return -value


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_only_frames_marked_valid_count(table):
    path = write_frames(table, run_frames(), exact)
    figures = valid_samples(path)
    assert figures["valid_samples"] == 24
    assert figures["invalid_samples"] == 5
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fit_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_notes_split_by_track_phase(table):
    path = write_frames(table, run_frames(), exact)
    result = run_measure("valid_samples", path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if line.startswith("note: ")]
    assert "note: 16 valid samples with a 80 ns track phase" in notes
    assert "note: 8 valid samples with a 320 ns track phase" in notes


def test_sample_with_ready_low_is_left_out(table):
    frames = run_frames()
    path = write_frames(table, frames, exact)
    assert valid_samples(path)["error_mv"] == pytest.approx(0.0, abs=1e-6)

    # the same frames all taken as valid carry each invalid frame's error
    every = [(track, True, value) for track, _, value in frames]
    bad = {index for index, (_, ready, _) in enumerate(frames) if not ready}
    path = write_frames(table, every,
                        lambda value, index: -value + INVALID_ERROR * (index in bad),
                        name="every.txt")
    figures = valid_samples(path)
    assert figures["valid_samples"] == 29
    assert figures["invalid_samples"] == 0
    assert figures["error_mv"] == pytest.approx(1e3 * INVALID_ERROR, abs=1e-3)


def test_ready_rising_inside_track_is_invalid(table):
    frames = segment(FAST, False, 1) + segment(FAST, True, 8)
    path = write_frames(table, frames, exact, ready_delay=20e-9)
    figures = valid_samples(path)
    assert figures["invalid_samples"] == 2
    assert figures["valid_samples"] == 7


@pytest.mark.parametrize("codes", [CODES, CODES[::-1]], ids=["forward", "reverse"])
def test_gain_and_offset_error(table, codes):
    frames = [(FAST, True, LEVELS[code]) for code in codes]
    frames = segment(SLOW, False, 2) + frames
    gain_error, offset = 0.01, 1e-3
    path = write_frames(table, frames,
                        lambda value, index: -(1 + gain_error) * value + offset)
    figures = valid_samples(path)
    # worst at -0.8 V, where 8 mV of gain error and 1 mV of offset add
    assert figures["error_mv"] == pytest.approx(9.0, abs=1e-3)
    assert figures["fit_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["valid_samples"] == 8


@pytest.mark.parametrize("codes", [CODES, CODES[::-1]], ids=["forward", "reverse"])
def test_worst_single_error(table, codes):
    extra = {1: 2e-3, 5: -5e-3}
    frames = [(SLOW, True, LEVELS[code]) for code in codes]
    path = write_frames(table, frames, lambda value, index: -value + extra.get(index, 0.0))
    assert valid_samples(path)["error_mv"] == pytest.approx(5.0, abs=1e-3)


def test_bow_sets_straight_line_error(table):
    bow = 4e-3
    frames = segment(FAST, False, 3) + segment(FAST, True, 8, start=3)
    path = write_frames(table, frames, lambda value, index: -value + bow * value ** 2)
    figures = valid_samples(path)
    mean_square = np.mean(LEVELS ** 2)
    assert figures["fit_error_mv"] == pytest.approx(
        1e3 * bow * np.max(np.abs(LEVELS ** 2 - mean_square)), abs=1e-4)
    assert figures["error_mv"] == pytest.approx(1e3 * bow * 0.64, abs=1e-4)


def test_swapped_sign(table):
    path = write_frames(table, segment(FAST, True, 8), lambda value, index: value)
    figures = valid_samples(path)
    assert figures["error_mv"] == pytest.approx(1600.0, abs=1e-2)
    assert figures["fit_error_mv"] == pytest.approx(0.0, abs=1e-6)
    figures = valid_samples(path, "--gain", "1")
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_frame_cut_by_end_of_record_is_not_counted(table):
    frames = segment(FAST, True, 9)
    # the last frame would be read at 1800 ns, after the record ends
    path = write_frames(table, frames, exact, stop=1780e-9)
    figures = valid_samples(path)
    assert figures["valid_samples"] == 8
    assert figures["invalid_samples"] == 0


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_no_valid_sample_fails(table):
    path = write_frames(table, segment(FAST, False, 8), exact)
    assert "no valid sample" in fails("valid_samples", path, *ARGUMENTS)


def test_two_valid_samples_fail(table):
    path = write_frames(table, segment(FAST, False, 4) + segment(FAST, True, 2), exact)
    assert "at least three" in fails("valid_samples", path, *ARGUMENTS)


def test_track_that_never_moves_fails(table):
    time = np.arange(0.0, 1e-6, STEP)
    flat = np.zeros_like(time)
    path = table("flat.txt", "time", time, [
        ("v(tp)", flat), ("v(bp)", flat), ("v(tn)", flat), ("v(bn)", flat),
        ("v(cp)", flat), ("v(cn)", flat), ("v(track)", flat), ("v(ready)", flat)])
    assert "never completes a frame" in fails("valid_samples", path, *ARGUMENTS)


def test_short_hold_fails(table):
    path = write_frames(table, segment(FAST, True, 8), exact)
    assert "before the read time" in fails("valid_samples", path, *ARGUMENTS,
                                           "--read-after", "125n")


def test_missing_column_fails(table):
    path = write_frames(table, segment(FAST, True, 8), exact)
    arguments = list(ARGUMENTS)
    arguments[arguments.index("v(ready)")] = "v(valid)"
    assert "no column" in fails("valid_samples", path, *arguments)


def test_unreadable_and_garbled_files_fail(table, tmp_path):
    assert "cannot read" in fails("valid_samples", tmp_path / "absent.txt", *ARGUMENTS)

    path = write_frames(table, segment(FAST, True, 8), exact)
    lines = path.read_text().splitlines()
    lines[400] = lines[400] + " 1.0"
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert "fields" in fails("valid_samples", tmp_path / "garbled.txt", *ARGUMENTS)

    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    (tmp_path / "text.txt").write_text("\n".join(lines) + "\n")
    assert "not numeric" in fails("valid_samples", tmp_path / "text.txt", *ARGUMENTS)

    (tmp_path / "binary.txt").write_bytes(b"\x7fELF\x02\x01\x01\x00\xff\xfe")
    assert fails("valid_samples", tmp_path / "binary.txt", *ARGUMENTS)


def test_bad_thresholds_fail(table):
    path = write_frames(table, segment(FAST, True, 8), exact)
    arguments = list(ARGUMENTS)
    arguments[arguments.index("--ready-level") + 1] = "0"
    assert "positive" in fails("valid_samples", path, *arguments)
