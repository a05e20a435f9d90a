# ==============================================================================
# twins.py    extracted coupling of the core's twin nets
# ==============================================================================
"""Compare the extracted capacitance of each twin net of the core.

Every capacitor line of the extracted netlist (Magic's Cw lines) is summed
by net pair. A twin net must see the same capacitance as its twin to every
neighbour, the neighbour itself taken through the twin map (OUTP to SUMN
against OUTN to SUMP). Neighbours whose larger value is under FLOOR_FF are
left out; the others must agree within TOLERANCE, as larger over smaller.
Both netlists of make extract serve: Magic's and the folded one.

usage: twins.py NETLIST [--doc FILE --section NAME] [--source TEXT]
"""
import argparse
import re
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

TWINS = [
    ("OUTP", "OUTN"), ("gpp", "gpn"), ("gnp", "gnn"), ("srcp", "srcn"),
    ("foldp", "foldn"), ("ycpp", "ycpn"), ("ycnp", "ycnn"), ("xsp", "xsn"),
    ("SUMN", "SUMP"), ("SENSEP", "SENSEN"),
]
# The CMFB's own mirrored pairs: a twin's neighbour on one of them is held
# against the other, as for any twin neighbour.
NEIGHBOUR_TWINS = [("dump", "mirr"), ("dg1", "dg2")]
COLUMNS     = ["VDD", "VSS", "tail", "ctail"]
FLOOR_FF    = 1.0
TOLERANCE   = 1.05
SCALE       = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER      = re.compile(r"^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$")


class TwinError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def farads(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise TwinError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def couplings(text):
    """{net: {neighbour: fF}} from the capacitor lines of a netlist."""
    table = defaultdict(lambda: defaultdict(float))
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise TwinError(f"line {number}: capacitor without a value: {line.strip()!r}")
        first, second = fields[1], fields[2]
        value = farads(fields[3]) * 1e15
        count += 1
        if first == second:
            continue
        table[first][second] += value
        table[second][first] += value
    if count == 0:
        raise TwinError("no capacitor line")
    return table


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def twin_map():
    mapping = {}
    for left, right in TWINS + NEIGHBOUR_TWINS:
        mapping[left] = right
        mapping[right] = left
    return mapping


def ratio(first, second):
    low, high = sorted((first, second))
    if high == 0.0:
        return 1.0
    if low == 0.0:
        return float("inf")
    return high / low


def compare(table):
    """One row a twin pair: column values, worst neighbour and verdict."""
    mapping = twin_map()
    rows = []
    for left, right in TWINS:
        for net in (left, right):
            if net not in table:
                raise TwinError(f"net {net} not in the netlist")
        worst = (1.0, None, 0.0, 0.0)
        worst_key = (0.0, -1.0)
        neighbours = set(table[left]) | {mapping.get(net, net) for net in table[right]}
        for neighbour in sorted(neighbours - {left, right}):
            first = table[left].get(neighbour, 0.0)
            second = table[right].get(mapping.get(neighbour, neighbour), 0.0)
            if max(first, second) < FLOOR_FF:
                continue
            value = ratio(first, second)
            key = (value, abs(first - second))
            if key > worst_key:
                worst, worst_key = (value, neighbour, first, second), key
        columns = [(table[left].get(net, 0.0), table[right].get(net, 0.0)) for net in COLUMNS]
        rows.append({
            "pair": (left, right),
            "columns": columns,
            "twin": table[left].get(right, 0.0),
            "total": (sum(table[left].values()), sum(table[right].values())),
            "worst": worst,
            "pass": worst[0] <= TOLERANCE,
        })
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def shown(first, second):
    value = ratio(first, second)
    if max(first, second) < FLOOR_FF:
        return "-"
    return ">99" if value > 99 else f"{value:.2f}"


def cell(first, second):
    return f"{first:.1f} / {second:.1f} ({shown(first, second)})"


def render(rows, source):
    heads = ["Twins"] + [f"{net} (fF)" for net in COLUMNS] + ["twin (fF)", "total (fF)", "worst neighbour"]
    body = []
    for row in rows:
        left, right = row["pair"]
        value, neighbour, first, second = row["worst"]
        if neighbour is None:
            worst = "none over the floor"
        else:
            worst = f"{neighbour} {cell(first, second)}"
        body.append([f"{left} / {right}"] + [cell(*pair) for pair in row["columns"]]
                    + [f"{row['twin']:.1f}", cell(*row["total"]), worst])
    widths = [max(len(line[index]) for line in [heads] + body) for index in range(len(heads))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip(), rule]
    for line in body:
        lines.append(" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    lines.append(rule)
    failed = [f"{row['pair'][0]}/{row['pair'][1]}" for row in rows if not row["pass"]]
    percent = (TOLERANCE - 1) * 100
    verdict = (f"Every pair agrees within {percent:.0f} %." if not failed
               else f"Pairs outside {percent:.0f} %: {', '.join(failed)}.")
    intro = textwrap.fill(
        f"Generated by ``python3 layout/twins.py`` from {source}. Each cell gives the "
        f"capacitance of the first twin and of the second, and in brackets the larger "
        f"over the smaller (a dash where both are under {FLOOR_FF:g} fF). The worst "
        f"neighbour leaves out those under {FLOOR_FF:g} fF on both twins. {verdict}", 76)
    return intro, lines


def replace_section(document, section, block):
    begin = f".. twins-{section} begin"
    end = f".. twins-{section} end"
    text = document.read_text()
    if begin not in text or end not in text:
        raise TwinError(f"{document}: no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(head + begin + "\n\n" + block + "\n\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--doc", help="document to write the table into")
    parser.add_argument("--section", default="after", help="marker name in the document")
    parser.add_argument("--source", help="what the netlist is, for the document")
    args = parser.parse_args(argv)

    try:
        rows = compare(couplings(Path(args.netlist).read_text()))
        intro, lines = render(rows, args.source or f"``{args.netlist}``")
        if args.doc:
            replace_section(Path(args.doc), args.section, intro + "\n\n" + "\n".join(lines))
    except (OSError, TwinError) as error:
        print(f"twins: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for row in rows:
        left, right = row["pair"]
        value, neighbour, first, second = row["worst"]
        verdict = "PASS" if row["pass"] else "FAIL"
        if neighbour is None:
            print(f"{verdict}  {left}/{right}: no neighbour over {FLOOR_FF:g} fF")
        else:
            print(f"{verdict}  {left}/{right}: worst {neighbour} {first:.2f} / {second:.2f} fF, "
                  f"ratio {value:.3f} (limit {TOLERANCE})")
    return 0 if all(row["pass"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
