# ==============================================================================
# compare.py    schematic against extracted core, table for the layout note
# ==============================================================================
"""Write the layout note's table of the schematic core against the drawn one.

    python3 layout/compare.py SCHEMATIC_VALUES EXTRACTED_VALUES \
        --schematic-run "..." --extracted-run "..." [--doc doc/notes/core_layout.rst]

Both inputs are a run's values.csv (row, where, value). Each loop row is given
at every corner and each mismatch row as its worst sample, each cell reading
schematic / extracted. A row or corner missing from either run stops it: the
note is never written in part.
"""
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOOP_ROWS = ("pm_dm_fast", "pm_cm_fast", "pm_dm_slow", "pm_cm_slow")
# mismatch rows and whether the worst sample is the least (True) or greatest
WORST_ROWS = {"psrr_vdd": True, "psrr_gnd": True, "psrr_vdd_10m": True,
              "psrr_gnd_10m": True}
BEGIN = ".. schematic against extracted: begin"
END = ".. schematic against extracted: end"


class CompareError(Exception):
    pass


def values(path):
    """(row, where) -> value of one run's values.csv."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise CompareError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                found[(line["row"], line["where"])] = float(line["value"])
            except ValueError:
                raise CompareError(f"{path}: unparsed value {line['value']!r}") from None
    return found


def worst(run, row, least, name):
    samples = [value for (key, where), value in run.items()
               if key == row and where.startswith("tt_sample_")]
    if not samples:
        raise CompareError(f"{name} run holds no tt samples of {row}")
    return min(samples) if least else max(samples)


def lookup(run, row, corner, name):
    if (row, corner) not in run:
        raise CompareError(f"{name} run holds no {row} at {corner}")
    return run[(row, corner)]


def grid(header, rows):
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def tables(schematic, extracted):
    runs = (("schematic", schematic), ("extracted", extracted))
    rows = [[f"{row} (deg)"] + [" / ".join(f"{lookup(run, row, corner, name):.1f}"
                                           for name, run in runs) for corner in CORNERS]
            for row in LOOP_ROWS]
    loop = grid(["Figure", *CORNERS], rows)
    rows = [[f"{row} (dB)", " / ".join(f"{worst(run, row, least, name):.1f}"
                                       for name, run in runs)]
            for row, least in WORST_ROWS.items()]
    rejection = grid(["Worst of 30 samples at tt", "schematic / extracted"], rows)
    return loop + [""] + rejection


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", type=Path)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--schematic-run", required=True)
    parser.add_argument("--extracted-run", required=True)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/notes/core_layout.rst")
    args = parser.parse_args(argv)
    try:
        lines = tables(values(args.schematic), values(args.extracted))
        text = args.doc.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise CompareError(f"{args.doc}: one '{BEGIN}' and one '{END}' are needed")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        origin = (f"   written by layout/compare.py from ``{args.schematic_run}`` and "
                  f"``{args.extracted_run}``; edit the generator, not the table")
        args.doc.write_text(head + "\n".join([BEGIN, origin, ""] + lines + ["", END]) + tail)
    except (OSError, CompareError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"compare: table written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
