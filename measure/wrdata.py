# ==============================================================================
# wrdata.py    reader for ngspice wrdata tables
# ==============================================================================
import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

class Table:
    """Columns of one wrdata file, looked up by name without regard to case."""

    def __init__(self, path, scale_name, scale, columns, repeated):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns
        self.repeated = repeated

    def column(self, name):
        key = name.strip().lower()
        if key in self.repeated:
            raise MeasureError(f"{self.path}: column {name!r} appears more than once")
        if key == self.scale_name:
            return self.scale
        if key not in self.columns:
            known = ", ".join([self.scale_name] + list(self.columns))
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {known})")
        return self.columns[key]

    def evaluate(self, expression):
        """Signed sum of columns, such as "v(tp)-v(bp)-v(tn)+v(bn)"."""
        key = expression.strip().lower()
        if key in self.columns or key == self.scale_name:
            return self.column(key)
        total = None
        for sign, name in signed_terms(expression):
            term = sign * self.column(name)
            total = term if total is None else total + term
        return total

    def real(self, expression):
        values = self.evaluate(expression)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {expression!r} is complex where a real "
                               "signal is needed")
        return values

    def complex(self, expression):
        return np.asarray(self.evaluate(expression), dtype=complex)


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

def signed_terms(expression):
    """Split "a-b+c" into [(1, "a"), (-1, "b"), (1, "c")] at top-level signs.

    Signs inside parentheses belong to the name, so "v(x-1)" stays one term.
    """
    terms = []
    depth = 0
    sign = 1
    leading_sign = False
    current = ""
    for character in expression:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"unbalanced parentheses in {expression!r}")
        if depth == 0 and character in "+-":
            if current.strip():
                terms.append((sign, current.strip()))
            elif terms or leading_sign:
                raise MeasureError(f"empty term in {expression!r}")
            else:
                leading_sign = True
            sign = -1 if character == "-" else 1
            current = ""
            continue
        current += character
    if depth != 0:
        raise MeasureError(f"unbalanced parentheses in {expression!r}")
    if not current.strip():
        raise MeasureError(f"empty term in {expression!r}")
    terms.append((sign, current.strip()))
    return terms


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def text_lines(path):
    """Lines of an ASCII text file, or a MeasureError that says why not."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None


def numeric_rows(path, numbered, width):
    """Rows of floats from (line number, text) pairs, each of width finite values."""
    rows = []
    for line_number, line in numbered:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: line {line_number} has {len(fields)} fields, "
                               f"the header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {line_number} is not numeric: "
                               f"{line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {line_number} holds a value that is not "
                               "finite")
        rows.append(values)
    return rows


def steady_mean(time, signal, start, end, tolerance, what):
    """Time-weighted mean over start to end, refused if it moves more than tolerance."""
    within = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[within], [end]))
    window = np.interp(window_time, time, signal)
    movement = window.max() - window.min()
    if movement > tolerance:
        raise MeasureError(f"{what} moves by {movement * 1e3:.4g} mV from "
                           f"{start * 1e9:g} ns to {end * 1e9:g} ns, more than the "
                           f"{tolerance * 1e3:g} mV tolerance")
    return np.trapezoid(window, window_time) / (end - start)


def read(path, expected=None):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    A complex vector is written as two adjacent columns of the same name, real
    part first. Any line that does not hold one finite number per column fails,
    and so does a scale other than the expected one ("time" or "frequency").
    """
    lines = text_lines(path)
    numbered = [(index + 1, line) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_line, header = numbered[0]
    names = [name.lower() for name in header.split()]
    if is_number(names[0]):
        raise MeasureError(f"{path}: line {header_line} is not a header of vector names "
                           "(set wr_vecnames)")

    rows = numeric_rows(path, numbered[1:], len(names))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)

    # Column layout
    layout = []
    position = 0
    while position < len(names):
        name = names[position]
        if position + 1 < len(names) and names[position + 1] == name:
            layout.append((name, position, True))
            position += 2
        else:
            layout.append((name, position, False))
            position += 1

    seen = {}
    repeated = set()
    for name, position, is_complex in layout:
        if name in seen:
            repeated.add(name)
        seen[name] = (position, is_complex)

    scale_name, scale_position, scale_complex = layout[0]
    if scale_name in repeated:
        raise MeasureError(f"{path}: the scale {scale_name!r} repeats "
                           "(set wr_singlescale)")
    scale = data[:, scale_position]

    columns = {}
    for name, (position, is_complex) in seen.items():
        if name == scale_name or name in repeated:
            continue
        if is_complex:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            columns[name] = data[:, position]

    steps = np.diff(scale)
    if np.any(steps < 0):
        line_number = numbered[1 + int(np.argmax(steps < 0)) + 1][0]
        raise MeasureError(f"{path}: {scale_name} goes backwards at line {line_number}")

    # ngspice prints the scale with a limited number of digits, so two steps
    # close to a breakpoint can share a time stamp. The later row is kept.
    keep = np.append(steps > 0, True)
    if not np.all(keep):
        scale = scale[keep]
        columns = {name: values[keep] for name, values in columns.items()}
        if len(scale) < 2:
            raise MeasureError(f"{path}: fewer than two distinct {scale_name} points")

    if expected is not None and scale_name != expected:
        kind = {"time": "a transient", "frequency": "an AC"}.get(expected, expected)
        raise MeasureError(f"{path}: not {kind} table (scale {scale_name!r})")
    return Table(path, scale_name, scale, columns, repeated)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
