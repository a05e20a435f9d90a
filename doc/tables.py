# ==============================================================================
# tables.py    shared parts of the generators that write tables into docs
# ==============================================================================
"""Marked regions, run values and RST tables for the doc generators
(doc/results.py, model/note_tables.py, layout/compare.py)."""
import csv

# the specification's five corners, in the order the tables give them
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


class TableError(Exception):
    pass


def between(text, begin, end, lines):
    """text with the lines between its one begin mark and one end mark replaced."""
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"one '{begin}' and one '{end}' are needed")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + "\n".join([begin] + list(lines) + [end]) + tail


def read_values(path):
    """(row, where) -> value of a signoff run's values.csv."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                found[(line["row"], line["where"])] = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: unparsed value {line['value']!r} of "
                                 f"{line['row']}") from None
    return found


def grid(header, rows):
    """An RST simple table of strings, each column as wide as its widest cell."""
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(str(cell).ljust(width)
                                for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]
