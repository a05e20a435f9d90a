# ==============================================================================
# results.py    README results table from a sign-off report
# ==============================================================================
"""Write the README's results table from the report of one signoff run.

    python3 doc/results.py --run "signoff run signoff/mysardrive.toml" \
        --commit abc1234 [--report build/signoff/mysardrive/report.json]

Rows come in the configuration's order. Each binding row takes its figure
and status from the report's spec items; each stretch row from the report's
"stretch row" notes; the tt column from the run's values.csv. A row that the report does not hold, or a text that
does not parse, stops the script: the table is never written in part.
"""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doc.tables import TableError, between, read_values      # noqa: E402
MARKER = "results"
BEGIN = f"<!-- {MARKER}: begin -->"
END = f"<!-- {MARKER}: end -->"

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
TEXT = re.compile(
    rf"^(?P<value>{NUMBER})(?: (?P<unit>[^()]+?))? \((?P<limit>[^)]*)\) at (?P<where>[^;\[]+?)"
    rf"(?:; (?P<count>\d+) values from (?P<least>{NUMBER}) to (?P<greatest>{NUMBER})"
    rf"(?:, \d+ outside)?)?(?: \[open: .*\])?$")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[a-z ]+?): (?P<text>.*)$")
STATUS = {"pass": "met", "fail": "missed"}


class ResultsError(TableError):
    pass


def parse(text):
    """Figure, unit, limit, place and range of one row's report text."""
    match = TEXT.match(text.strip())
    if not match:
        raise ResultsError(f"unparsed row text: {text!r}")
    fields = match.groupdict()
    return {"value": float(fields["value"]), "unit": (fields["unit"] or "").strip(),
            "limit": fields["limit"].strip(), "where": fields["where"].strip(),
            "least": None if fields["least"] is None else float(fields["least"]),
            "greatest": None if fields["greatest"] is None else float(fields["greatest"]),
            "count": None if fields["count"] is None else int(fields["count"])}


def config_rows(path):
    """Rows of a configuration and of the files it includes, in order."""
    config = tomllib.loads(path.read_text())
    rows = []
    if "include" in config:
        rows += config_rows(ROOT / config["include"])
    return rows + config.get("spec", [])


def report_rows(report):
    """name -> (status, text) for every binding and stretch row."""
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise ResultsError("the report has no spec section")
    rows = {item["name"]: (STATUS.get(item["status"], item["status"]), item["text"])
            for item in spec["items"]}
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            status = match["status"].replace(" on the schematic", "")
            rows[match["name"]] = (status + " (stretch)", match["text"])
    return rows


def typical(path):
    """name -> its figure at tt, from the run's values.csv."""
    return {row: value for (row, where), value in read_values(path).items() if where == "tt"}


def number(value):
    return f"{value:.4g}"


def table(rows, found, at_tt):
    lines = ["| Row | Limit | tt | Worst | Unit | Worst at | Range over the run | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        if name not in found:
            raise ResultsError(f"row {name}: not in the report")
        status, text = found[name]
        fields = parse(text)
        if "[open:" in text:
            status += ", listed in signoff/pending"
        spread = ("" if fields["least"] is None else
                  f"{number(fields['least'])} to {number(fields['greatest'])} "
                  f"({fields['count']} runs)")
        tt = number(at_tt[name]) if name in at_tt else ""
        lines.append(f"| {name} | {fields['limit']} | {tt} | {number(fields['value'])} | "
                     f"{fields['unit']} | {fields['where']} | {spread} | {status} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", type=Path,
                        default=ROOT / "build/signoff/mysardrive/report.json")
    parser.add_argument("--values", type=Path,
                        default=ROOT / "build/signoff/mysardrive/spec/values.csv")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/mysardrive.toml")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--marker", default=MARKER,
                        help="name of the README region, <!-- NAME: begin --> to <!-- NAME: end -->")
    parser.add_argument("--run", required=True, help="the command that made the report")
    parser.add_argument("--commit", required=True, help="the commit it ran on")
    args = parser.parse_args(argv)
    try:
        report = json.loads(args.report.read_text())
        lines = table(config_rows(args.config), report_rows(report), typical(args.values))
        origin = (f"<!-- written by doc/results.py from `{args.run}` at commit {args.commit}; "
                  "edit the generator, not the table -->")
        begin, end = f"<!-- {args.marker}: begin -->", f"<!-- {args.marker}: end -->"
        args.readme.write_text(between(args.readme.read_text(), begin, end,
                                       [origin, ""] + lines + [""]))
    except (OSError, ValueError, KeyError, TableError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: {len(lines) - 2} rows written to {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
