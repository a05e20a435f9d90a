# ==============================================================================
# test_sfdr.py    SFDR of held records with known spurs
# ==============================================================================
import re

import numpy as np
import pytest

from conftest import fails, run_measure
from measure.sfdr import spectrum_dbc

COUNT = 4096
CYCLES = 1021
PERIOD = 200e-9
FIRST = 1.1e-6
GRID = 10e-9
AMPLITUDE = 0.8
COMMON_MODE = 1.65
SIGNAL = "v(tp)-v(bp)-v(tn)+v(bn)"

# third harmonic of bin 1021 folds to 4096 - 3063
HD3_BIN = 1033


def held_record(spurs, amplitude=AMPLITUDE, cycles=CYCLES, count=COUNT):
    """Held array voltage on a uniform grid; spurs maps a bin to its dBc level."""
    index = np.arange(count)
    phase = 2 * np.pi * cycles * index / count + 0.3
    held = amplitude * np.sin(phase) + 0.004
    for number, (bin_index, level) in enumerate(spurs.items()):
        held += (amplitude * 10 ** (level / 20)
                 * np.cos(2 * np.pi * bin_index * index / count + 0.7 * number))

    # each sample is held from half a period before its instant to half after
    time = np.arange(int(round((FIRST + count * PERIOD) / GRID)) + 1) * GRID
    slot = np.floor((time - FIRST + PERIOD / 2) / PERIOD).astype(int)
    inside = (slot >= 0) & (slot < count)
    value = np.zeros_like(time)
    value[inside] = held[slot[inside]]
    return time, value, held


def write_record(table, spurs, name="held.txt", **tone):
    time, value, _ = held_record(spurs, **tone)
    return table(name, "time", time, [
        ("v(tp)", COMMON_MODE + value / 4),
        ("v(bp)", COMMON_MODE - value / 4),
        ("v(tn)", COMMON_MODE - value / 4),
        ("v(bn)", COMMON_MODE + value / 4),
    ])


def arguments(path, *extra, count=COUNT, cycles=CYCLES):
    return [path, "--signal", SIGNAL, "--first", FIRST, "--period", PERIOD,
            "--count", count, "--cycles", cycles, "--name", "sfdr_fast_db", *extra]


def notes(text):
    carrier = float(re.search(r"^note: carrier amplitude (\S+) V in bin (\d+)$", text,
                              re.MULTILINE).group(1))
    worst = int(re.search(r"^note: worst spur in bin (\d+) of \d+$", text,
                          re.MULTILINE).group(1))
    return carrier, worst


def measured(path, *extra, **record):
    result = run_measure("sfdr", *arguments(path, *extra, **record))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return result.figures, notes(result.stdout)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_third_harmonic(table):
    figures, (carrier, worst) = measured(write_record(table, {HD3_BIN: -75.0}))
    assert set(figures) == {"sfdr_fast_db"}
    assert figures["sfdr_fast_db"] == pytest.approx(75.0, abs=0.1)
    assert carrier == pytest.approx(AMPLITUDE, rel=1e-4)
    assert worst == HD3_BIN


def test_spur_off_the_harmonics(table):
    figures, (_, worst) = measured(write_record(table, {HD3_BIN: -80.0, 1500: -68.0}))
    assert figures["sfdr_fast_db"] == pytest.approx(68.0, abs=0.1)
    assert worst == 1500


def test_worst_of_unequal_spurs_both_orders(table):
    figures, (_, worst) = measured(write_record(table, {700: -70.0, 1900: -73.0},
                                                name="first.txt"))
    assert figures["sfdr_fast_db"] == pytest.approx(70.0, abs=0.1)
    assert worst == 700

    figures, (_, worst) = measured(write_record(table, {700: -73.0, 1900: -70.0},
                                                name="second.txt"))
    assert figures["sfdr_fast_db"] == pytest.approx(70.0, abs=0.1)
    assert worst == 1900


def test_carrier_twice_as_large(table):
    # the spur keeps its absolute size while the carrier doubles
    figures, (carrier, _) = measured(write_record(table, {HD3_BIN: -70.0},
                                                  amplitude=0.4, name="small.txt"))
    assert figures["sfdr_fast_db"] == pytest.approx(70.0, abs=0.1)
    assert carrier == pytest.approx(0.4, rel=1e-4)

    figures, (carrier, _) = measured(write_record(table, {HD3_BIN: -70.0 - 6.0206},
                                                  amplitude=0.8, name="large.txt"))
    assert figures["sfdr_fast_db"] == pytest.approx(76.02, abs=0.1)
    assert carrier == pytest.approx(0.8, rel=1e-4)


def test_spur_at_nyquist_and_near_dc(table):
    figures, (_, worst) = measured(write_record(table, {2048: -66.0, 3: -72.0}))
    assert figures["sfdr_fast_db"] == pytest.approx(66.0, abs=0.1)
    assert worst == 2048


def test_spectrum_for_plots():
    _, _, held = held_record({HD3_BIN: -75.0, 1500: -90.0})
    levels = spectrum_dbc(held, CYCLES)
    assert len(levels) == COUNT // 2 + 1
    assert levels[CYCLES] == pytest.approx(0.0, abs=1e-9)
    assert levels[HD3_BIN] == pytest.approx(-75.0, abs=0.01)
    assert levels[1500] == pytest.approx(-90.0, abs=0.01)
    assert levels[0] == pytest.approx(20 * np.log10(0.004 / AMPLITUDE), abs=0.01)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_tone_off_its_bin_fails(table):
    path = write_record(table, {HD3_BIN: -75.0}, cycles=CYCLES + 0.3)
    assert "not coherent" in fails("sfdr", *arguments(path))


def test_cycles_sharing_a_factor_fail(table):
    path = write_record(table, {HD3_BIN: -75.0}, cycles=1024)
    assert "share the factor 1024" in fails("sfdr", *arguments(path, cycles=1024))


def test_wrong_cycles_fail(table):
    path = write_record(table, {HD3_BIN: -75.0})
    assert "does not make 1019 cycles" in fails("sfdr", *arguments(path, cycles=1019))
    assert "between DC and Nyquist" in fails("sfdr", *arguments(path, cycles=3001))


def test_short_record_fails(table):
    path = write_record(table, {HD3_BIN: -75.0}, count=2048, cycles=511)
    assert "fewer than the 4096" in fails("sfdr", *arguments(path, count=2048,
                                                             cycles=511))
    assert "does not cover" in fails("sfdr", *arguments(path, count=4096))


def test_coarse_record_fails(table):
    time = np.linspace(0, FIRST + COUNT * PERIOD, COUNT // 2)
    path = table("coarse.txt", "time", time, [(name, COMMON_MODE + 0 * time)
                                              for name in ("v(tp)", "v(bp)",
                                                           "v(tn)", "v(bn)")])
    assert "too coarse" in fails("sfdr", *arguments(path))


def test_broken_inputs_fail(table, tmp_path):
    path = write_record(table, {HD3_BIN: -75.0})
    assert "cannot read" in fails("sfdr", *arguments(tmp_path / "absent.txt"))
    assert "no column" in fails("sfdr", path, "--signal", "v(tp)-v(bp)-v(tn)+v(bx)",
                                "--first", FIRST, "--period", PERIOD, "--count", COUNT,
                                "--cycles", CYCLES)

    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:40]
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert "fields" in fails("sfdr", *arguments(tmp_path / "garbled.txt"))

    lines = path.read_text().splitlines()
    lines[7000] = lines[7000].replace("e", "x", 1)
    (tmp_path / "letters.txt").write_text("\n".join(lines) + "\n")
    assert "not numeric" in fails("sfdr", *arguments(tmp_path / "letters.txt"))

    (tmp_path / "empty.txt").write_text("")
    assert "empty" in fails("sfdr", *arguments(tmp_path / "empty.txt"))
