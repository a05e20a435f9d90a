# ==============================================================================
# extblock.py    add EXTBlock over every rppd cell of a GDS
# ==============================================================================
import sys

import klayout.db as db

POLY      = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
GROW_UM   = 0.18


def main(source, target):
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

    layout.write(target)
    print(f"{target}: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
