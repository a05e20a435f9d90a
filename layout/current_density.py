# ==============================================================================
# current_density.py    drawn widths of rails and outputs against their current
# ==============================================================================
"""Hold the drawn metal of the listed nets to their worst DC current.

Each net of the table is traced in the GDS from its label through the metal
and via layers. On every listed layer its merged metal must be at least as
wide as the current allows: the net's whole current on trunk layers, one
unit's share on unit layers. A line narrower than the layer's narrow width
may carry the layer's narrow current. A missing file, net or layer fails.

usage: current_density.py GDS [--table TOML] [--cell NAME]
"""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

TABLE = Path(__file__).with_name("currents.toml")

# GDS layer, datatype of metal, pin text and plain text
METALS = {
    "Metal1":    (8, 0, 2, 25),
    "Metal2":    (10, 0, 2, 25),
    "Metal3":    (30, 0, 2, 25),
    "Metal4":    (50, 0, 2, 25),
    "Metal5":    (67, 0, 2, 25),
    "TopMetal1": (126, 0, 2, 25),
}
VIAS = [("Metal1", (19, 0), "Metal2"), ("Metal2", (29, 0), "Metal3"),
        ("Metal3", (49, 0), "Metal4"), ("Metal4", (66, 0), "Metal5"),
        ("Metal5", (125, 0), "TopMetal1")]


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def read_table(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"table {path}: {error}")
    limits = table.get("limit", {})
    nets = table.get("net", [])
    if not nets:
        raise CheckError(f"table {path}: no net")
    for net in nets:
        for key in ("name", "current_ma", "unit_ma", "trunk", "unit", "reason"):
            if key not in net:
                raise CheckError(f"table {path}: net {net.get('name', '?')} has no {key}")
        for layer in net["trunk"] + net["unit"]:
            if layer not in limits:
                raise CheckError(f"table {path}: no limit for {layer}")
            if layer not in METALS:
                raise CheckError(f"table {path}: unknown layer {layer}")
    return limits, nets


def required_width(current_ma, limit):
    """Narrowest line that carries current_ma."""
    if current_ma <= limit["narrow_ma"]:
        return limit["min_width_um"]
    return current_ma / limit["density_ma_per_um"]


# ------------------------------------------------------------------------------
# Nets of the layout
# ------------------------------------------------------------------------------
def trace(gds, cell_name):
    if not Path(gds).is_file():
        raise CheckError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{gds}: no cell {cell_name}")
    else:
        cell = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {}
    for name, (number, datatype, pin, text) in METALS.items():
        metals[name] = l2n.make_layer(layout.layer(number, datatype), name)
        l2n.connect(metals[name])
        for purpose in (pin, text):
            labels = l2n.make_text_layer(layout.layer(number, purpose), f"{name}_{purpose}")
            l2n.connect(metals[name], labels)
    for lower, (number, datatype), upper in VIAS:
        via = l2n.make_layer(layout.layer(number, datatype), f"via_{number}")
        l2n.connect(via)
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{gds}: no circuit for {cell.name}")
    return l2n, circuit, metals, layout.dbu


def net_region(l2n, circuit, metals, name, layer):
    found = [net for net in circuit.each_net() if name in net.name.split(",")]
    if not found:
        raise CheckError(f"net {name} not found")
    if len(found) > 1:
        raise CheckError(f"net {name} is in {len(found)} pieces")
    region = l2n.shapes_of_net(found[0], metals[layer], True)
    region.merge()
    return region


def check(gds, limits, nets, cell_name=None):
    """Return (lines, failures)."""
    l2n, circuit, metals, dbu = trace(gds, cell_name)
    lines = []
    failures = 0
    for net in nets:
        for role, current in (("trunk", net["current_ma"]), ("unit", net["unit_ma"])):
            for layer in net[role]:
                region = net_region(l2n, circuit, metals, net["name"], layer)
                if region.is_empty():
                    raise CheckError(f"net {net['name']} has no {layer}")
                width = required_width(current, limits[layer])
                narrow = region.width_check(math.ceil(width / dbu - 1e-6), False, db.Metrics.Projection)
                count = narrow.count()
                verdict = "PASS" if count == 0 else "FAIL"
                failures += count > 0
                where = ""
                if count:
                    spots = [edge.bbox().center() for edge in narrow.each()][:3]
                    where = " at " + ", ".join(f"({p.x * dbu:.2f}, {p.y * dbu:.2f})" for p in spots)
                lines.append(f"{verdict}  {net['name']} {layer} {role}: {current:g} mA needs "
                             f"{width:.3f} um, {count} narrower places{where}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        limits, nets = read_table(args.table)
        lines, failures = check(args.gds, limits, nets, args.cell)
    except CheckError as error:
        print(f"FAIL  current density check could not run: {error}")
        return 1
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
