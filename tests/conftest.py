# ==============================================================================
# conftest.py    shared helpers for the measurement tests
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Plain "pytest" puts only tests/ on the path, not the package beside it
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_table(path, scale_name, scale, columns):
    """Write a table the way ngspice wrdata does, complex columns as pairs."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Running a measurement
# ------------------------------------------------------------------------------

class Result:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        """Figures from stdout, failing on any line that is not 'name = number'.

        Lines of the form 'note: text' are left out.
        """
        figures = {}
        for line in self.stdout.splitlines():
            if line.startswith("note: "):
                continue
            match = FIGURE_LINE.match(line)
            assert match, f"stray output line {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures


def run_measure(module, *arguments):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    completed = subprocess.run(
        [sys.executable, "-m", f"measure.{module}", *[str(item) for item in arguments]],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return Result(completed)


def passes(module, *arguments):
    result = run_measure(module, *arguments)
    assert result.returncode == 0, result.stderr
    assert result.stderr == "", result.stderr
    return result.figures


def fails(module, *arguments):
    result = run_measure(module, *arguments)
    assert result.returncode != 0, result.stdout
    assert result.stdout == "", result.stdout
    assert result.stderr.strip(), "a failure must say why"
    return result.stderr


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(deck, folder, outputs, edit=None):
    """Run one deck from tests/cases in folder and return its output paths.

    edit, if given, maps the deck text to the text that is run.
    """
    folder = Path(folder)
    text = (CASES / deck).read_text()
    if edit is not None:
        changed = edit(text)
        assert changed != text, "the edit changed nothing"
        text = changed
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    completed = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                               text=True, timeout=60)
    log = completed.stdout + completed.stderr
    assert completed.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    paths = [folder / name for name in outputs]
    for path in paths:
        assert path.is_file(), f"{deck} wrote no {path.name}\n{log}"
    return paths


@pytest.fixture
def table(tmp_path):
    """write_table into the test's own folder."""
    def write(name, scale_name, scale, columns):
        return write_table(tmp_path / name, scale_name, scale, columns)
    return write
