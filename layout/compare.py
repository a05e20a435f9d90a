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
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doc.tables import CORNERS, TableError, between, grid, read_values   # noqa: E402

LOOP_ROWS = ("pm_dm_fast", "pm_cm_fast", "pm_dm_slow", "pm_cm_slow")
# mismatch rows, each worst at its least sample
WORST_ROWS = ("psrr_vdd", "psrr_gnd", "psrr_vdd_10m", "psrr_gnd_10m")
BEGIN = ".. schematic against extracted: begin"
END = ".. schematic against extracted: end"


class CompareError(TableError):
    pass


def worst(run, row, name):
    samples = [value for (key, where), value in run.items()
               if key == row and where.startswith("tt sample ")]
    if not samples:
        raise CompareError(f"{name} run holds no tt samples of {row}")
    return min(samples)


def lookup(run, row, corner, name):
    if (row, corner) not in run:
        raise CompareError(f"{name} run holds no {row} at {corner}")
    return run[(row, corner)]


def tables(schematic, extracted):
    runs = (("schematic", schematic), ("extracted", extracted))
    rows = [[f"{row} (deg)"] + [" / ".join(f"{lookup(run, row, corner, name):.1f}"
                                           for name, run in runs) for corner in CORNERS]
            for row in LOOP_ROWS]
    loop = grid(["Figure", *CORNERS], rows)
    rows = [[f"{row} (dB)", " / ".join(f"{worst(run, row, name):.1f}" for name, run in runs)]
            for row in WORST_ROWS]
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
        lines = tables(read_values(args.schematic), read_values(args.extracted))
        origin = (f"   written by layout/compare.py from ``{args.schematic_run}`` and "
                  f"``{args.extracted_run}``; edit the generator, not the table")
        args.doc.write_text(between(args.doc.read_text(), BEGIN, END,
                                    [origin, ""] + lines + [""]))
    except (OSError, TableError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"compare: table written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
