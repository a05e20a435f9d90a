# ==============================================================================
# fold_bodies.py    give each rppd body's capacitance to its resistor
# ==============================================================================
"""Fold the rppd body nodes of an extracted netlist into their resistors.

Magic extracts every rppd body as a node of its own that no device line
names, so its capacitance hangs on a floating node. Each body is labelled
in the layout (layout/extblock.py), and BODIES lists it with the two nets of
its bar: every capacitor on a body is split in halves between those two
nets, and a capacitor that then joins a net to itself is dropped. signoff's
1e15 ohm ties of the body nodes go with them. Any node that still touches
no device is an error.

usage: fold_bodies.py EXTRACTED BODIES OUTPUT
"""
import re
import sys

NUMBER = re.compile(r"^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GROUND = {"0", "gnd"}


class FoldError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise FoldError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_bodies(text):
    bodies = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise FoldError(f"bodies line {number}: expected 'body net net x y'")
        bodies[fields[0]] = (fields[1], fields[2])
    if not bodies:
        raise FoldError("no body listed")
    return bodies


def device_nodes(fields):
    """Nodes of an instance line: the fields before the model name."""
    names = []
    for item in fields[1:]:
        if "=" in item:
            break
        names.append(item)
    return names[:-1]


def fold(lines, bodies):
    ports = set()
    devices = set()
    kept = []
    capacitors = []
    ties = 0
    for line in lines:
        fields = line.split()
        if not fields:
            kept.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports.update(fields[2:])
            kept.append(line)
        elif head.startswith("rfloat"):
            if fields[1] not in bodies:
                raise FoldError(f"node {fields[1]} touches no device and is no resistor body")
            ties += 1
        elif head.startswith("c"):
            if len(fields) < 4:
                raise FoldError(f"capacitor without a value: {line.strip()!r}")
            capacitors.append((fields[1], fields[2], farads(fields[3])))
        else:
            if head.startswith("x"):
                devices.update(device_nodes(fields))
            kept.append(line)

    for body, nets in bodies.items():
        for net in nets:
            if net not in devices and net not in ports:
                raise FoldError(f"net {net} of body {body} is on no device")

    def spread(node, value):
        if node in bodies:
            first, second = bodies[node]
            return [(first, value / 2.0), (second, value / 2.0)]
        return [(node, value)]

    totals = {}
    folded = 0
    for first, second, value in capacitors:
        if first in bodies or second in bodies:
            folded += 1
        for a, part_a in spread(first, value):
            for b, part in spread(second, part_a):
                if a == b:
                    continue
                key = tuple(sorted((a, b)))
                totals[key] = totals.get(key, 0.0) + part

    floating = {node for pair in totals for node in pair} - devices - ports - GROUND
    if floating:
        raise FoldError("nodes touch no device: " + ", ".join(sorted(floating)))

    end = next((index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends")), len(kept))
    body = [f"Cw{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(sorted(totals.items()))]
    return kept[:end] + body + kept[end:], folded, ties


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        with open(argv[2]) as handle:
            bodies = read_bodies(handle.read())
        output, folded, ties = fold(lines, bodies)
    except (OSError, FoldError) as error:
        print(f"fold_bodies: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"fold_bodies: {folded} capacitors on {len(bodies)} bodies folded, {ties} ties dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
