# ==============================================================================
# note_tables.py    parameter and agreement tables of the model note
# ==============================================================================
"""Write the tables of doc/notes/model.rst sections 3 and 4 from one run.

    python3 model/note_tables.py --run "signoff run signoff/mysardrive.toml" \
        --commit abc1234 [--spec build/signoff/mysardrive/spec]

It reads the model bench's "name = value" lines at each corner
(SPEC/model/CORNER/command.log) and the transistor thd_fast figure
(SPEC/thd_fast/CORNER/post.log). A missing corner, file or figure stops it:
the note is never written in part.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doc.tables import CORNERS, TableError, between, grid        # noqa: E402

LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$")
MARKS = {"parameters": (".. parameter table: begin", ".. parameter table: end"),
         "agreement": (".. agreement table: begin", ".. agreement table: end")}

# parameter, unit, block run, figure name (mode filled in), format
PARAMETERS = [("a0", "-", "loop", "a0_{m}", "{:.0f}"),
              ("gbw", "MHz", "loop", "gbw_{m}_mhz", "{:.1f}"),
              ("fp2", "MHz", "loop", "fp2_{m}_mhz", "{:.0f}"),
              ("fz", "MHz", "loop", "fz_{m}_mhz", "{:.0f}"),
              ("ro", "ohm", "loop", "ro_{m}_ohm", "{:.0f}"),
              ("fcm", "MHz", "loop", "fcm_{m}_mhz", "{:.2f}"),
              ("sr", "V/us", "slew", "sr_{m}_vus", "{:.1f}"),
              ("vsw", "V", "transfer", "vsw_{m}_v", "{:.2f}"),
              ("c3", "1/V2", "transfer", "c3_{m}", "{:.2e}"),
              ("kvdd", "dB", "supply", "kvdd_{m}_db", "{:.1f}"),
              ("fzvdd", "MHz", "supply", "fzvdd_{m}_mhz", "{:.2f}"),
              ("fpvdd", "MHz", "supply", "fpvdd_{m}_mhz", "{:.1f}"),
              ("kvss", "dB", "supply", "kvss_{m}_db", "{:.1f}"),
              ("fzvss", "MHz", "supply", "fzvss_{m}_mhz", "{:.2f}"),
              ("fpvss", "MHz", "supply", "fpvss_{m}_mhz", "{:.1f}")]

# label, unit, source (model or thd), figure, format
AGREEMENT = [("settling, transistors", "ns", "model", "settle_transistor_ns", "{:.2f}"),
             ("settling, model", "ns", "model", "settle_model_ns", "{:.2f}"),
             ("settle_diff_pct", "%", "model", "settle_diff_pct", "{:.2f}"),
             ("model loop, fast", "MHz", "model", "ugf_fast_mhz", "{:.2f}"),
             ("model margin, fast", "deg", "model", "pm_fast_deg", "{:.1f}"),
             ("model loop, slow", "MHz", "model", "ugf_slow_mhz", "{:.2f}"),
             ("model margin, slow", "deg", "model", "pm_slow_deg", "{:.1f}"),
             ("thd_fast, model", "dBc", "model", "thd_fast_dbc", "{:.1f}"),
             ("thd_fast, transistors", "dBc", "thd", "thd_dbc", "{:.1f}")]


class NoteError(TableError):
    pass


def figures(path):
    """name -> value of the "name = value" lines of one log."""
    if not path.is_file():
        raise NoteError(f"no log at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError as error:
                raise NoteError(f"{path}: unparsed value in {line!r}") from error
    return found


def lookup(logs, corner, source, name):
    try:
        return logs[source][corner][name]
    except KeyError:
        raise NoteError(f"{source} run at {corner} printed no {name}") from None


def parameter_table(logs):
    rows = []
    for mode in ("fast", "slow"):
        for name, unit, run, figure, form in PARAMETERS:
            rows.append([name, mode, unit, run] +
                        [form.format(lookup(logs, corner, "model", figure.format(m=mode)))
                         for corner in CORNERS])
    return grid(["Parameter", "Mode", "Unit", "Run", *CORNERS], rows)


def agreement_table(logs):
    rows = [[label, unit] + [form.format(lookup(logs, corner, source, figure))
                             for corner in CORNERS]
            for label, unit, source, figure, form in AGREEMENT]
    return grid(["Figure", "Unit", *CORNERS], rows)


def replace(text, key, lines, origin):
    begin, end = MARKS[key]
    return between(text, begin, end, [f"   {origin}", ""] + lines + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/mysardrive/spec")
    parser.add_argument("--note", type=Path, default=ROOT / "doc/notes/model.rst")
    parser.add_argument("--run", required=True, help="the command that made the runs")
    parser.add_argument("--commit", required=True, help="the commit it ran on")
    args = parser.parse_args(argv)
    try:
        logs = {"model": {c: figures(args.spec / "model" / c / "command.log") for c in CORNERS},
                "thd": {c: figures(args.spec / "thd_fast" / c / "post.log") for c in CORNERS}}
        origin = (f"written by model/note_tables.py from ``{args.run}`` at commit "
                  f"{args.commit}; edit the generator, not the table")
        text = args.note.read_text()
        text = replace(text, "parameters", parameter_table(logs), origin)
        text = replace(text, "agreement", agreement_table(logs), origin)
        args.note.write_text(text)
    except (OSError, TableError) as error:
        print(f"note_tables: {error}", file=sys.stderr)
        return 1
    print(f"note_tables: both tables written to {args.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
