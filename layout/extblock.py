# ==============================================================================
# extblock.py    EXTBlock and body labels over every rppd cell of a GDS
# ==============================================================================
"""Add EXTBlock over each rppd cell, and name each resistor body.

Magic writes rppd without its EXTBlock layer (111/0), and LVS then finds no
resistor. Magic also extracts every rppd body as a node of its own that no
device line names. A label on each body's PolyRes (128/0), from the list
that core.tcl writes (BODIES), gives that node a name, by which
layout/fold_bodies.py hands its capacitance to the resistor's two nets.

usage: extblock.py SOURCE.gds TARGET.gds [BODIES]
"""
import sys

import klayout.db as db

POLY      = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
GROW_UM   = 0.18


def read_bodies(path):
    bodies = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5:
                sys.exit(f"{path}:{number}: expected 'body net net x y', got {line.strip()!r}")
            bodies.append((fields[0], float(fields[3]), float(fields[4])))
    if not bodies:
        sys.exit(f"{path}: no resistor body listed")
    return bodies


def main(source, target, bodies_path=None):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))
        region.merge()
        if region.is_empty():
            continue
        cell.shapes(extblock).insert(region.sized(grow))
        count += 1
    if count == 0:
        sys.exit(f"{source}: no rppd cell found")

    labelled = 0
    if bodies_path:
        top = layout.top_cell()
        resistors = db.Region(top.begin_shapes_rec(polyres))
        resistors.merge()
        for net, x, y in read_bodies(bodies_path):
            point = db.Point(int(round(x / layout.dbu)), int(round(y / layout.dbu)))
            if not resistors.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                sys.exit(f"{bodies_path}: no resistor body under {net} at {x}, {y}")
            top.shapes(polyres).insert(db.Text(net, db.Trans(point)))
            labelled += 1

    layout.write(target)
    print(f"{target}: EXTBlock added to {count} rppd cells, {labelled} bodies named")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds [BODIES]")
    main(*sys.argv[1:])
