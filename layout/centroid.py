# ==============================================================================
# centroid.py    common-centroid check of the core's matched groups
# ==============================================================================
"""Hold each matched group of the drawn core to one centroid.

Devices are found from the extracted connectivity alone: the input pair is
the largest set of PMOS sharing a bulk other than VDD, the folded sinks are
the NMOS that drain into the pair's drains, and the branch sources are the
PMOS beside the tail, on its gate, that feed the source of another PMOS.
Each group's units are split by the net they drain into, and the two sides'
centroids must agree within TOLERANCE_UM.
"""
import argparse
import os
import shlex
import subprocess
import sys
from collections import Counter
from pathlib import Path

TOLERANCE_UM = 0.1

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract no all
extract all
quit -noprompt
"""


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the extraction
# ------------------------------------------------------------------------------
def parse_ext(text):
    """Return the MOS devices of a flat Magic .ext as dicts."""
    scale = None
    devices = []
    for line in text.splitlines():
        fields = shlex.split(line)
        if not fields:
            continue
        if fields[0] == "scale":
            # lscale is in centimicrons per internal unit
            scale = float(fields[3]) / 100.0
        elif fields[0] == "device" and fields[1] in ("msubckt", "mosfet"):
            kind = fields[2]
            x, y = int(fields[3]), int(fields[4])
            rest = fields[7:]
            params = {}
            while rest and "=" in rest[0] and not rest[0].startswith('"'):
                key, value = rest.pop(0).split("=", 1)
                params[key] = value
            bulk = rest[0]
            gate = rest[1]
            terminals = []
            index = 4
            while index < len(rest):
                terminals.append(rest[index])
                index += 3
            if len(terminals) != 2:
                raise CheckError(f"device {kind} at {x},{y} has {len(terminals)} diffusion terminals")
            devices.append({"kind": kind, "x": x, "y": y, "bulk": bulk, "gate": gate,
                            "diff": terminals, "w": float(params.get("w", 1))})
    if scale is None:
        raise CheckError("no scale line")
    if not devices:
        raise CheckError("no MOS device")
    for device in devices:
        device["x"] *= scale
        device["y"] *= scale
    return devices


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
def is_pmos(device):
    return "pmos" in device["kind"]


def is_dummy(device):
    return device["gate"] in device["diff"] and device["diff"][0] == device["diff"][1]


def other(device, net):
    first, second = device["diff"]
    if first == net:
        return second
    if second == net:
        return first
    return None


def find_groups(devices):
    active = [d for d in devices if not is_dummy(d)]
    pmos = [d for d in active if is_pmos(d)]
    nmos = [d for d in active if not is_pmos(d)]
    if not pmos or not nmos:
        raise CheckError("no PMOS or no NMOS")
    vdd = Counter(d["bulk"] for d in pmos).most_common(1)[0][0]
    vss = Counter(d["bulk"] for d in nmos).most_common(1)[0][0]

    groups = {}

    # input pair: largest PMOS set on one bulk other than VDD, sourced there
    by_bulk = Counter(d["bulk"] for d in pmos if d["bulk"] != vdd and d["bulk"] in d["diff"])
    pair = []
    tail = None
    for bulk, _ in by_bulk.most_common():
        candidates = [d for d in pmos if d["bulk"] == bulk and bulk in d["diff"]]
        if len({d["gate"] for d in candidates}) == 2:
            pair, tail = candidates, bulk
            break
    groups["input pair"] = [(other(d, tail), d) for d in pair]
    drains = {other(d, tail) for d in pair}

    # folded sinks: NMOS from VSS into the pair's drains
    groups["folded sinks"] = [(other(d, vss), d) for d in nmos
                              if other(d, vss) in drains]

    # branch sources: on the tail's gate, from VDD into another PMOS's source
    tail_gates = {d["gate"] for d in pmos if tail is not None and other(d, vdd) == tail}
    pmos_sources = {net for d in pmos for net in d["diff"] if d["bulk"] == vdd}
    branch = []
    for d in pmos:
        drain = other(d, vdd)
        if d["gate"] in tail_gates and drain not in (None, tail, d["gate"]):
            feeds = [e for e in pmos if e is not d and drain in e["diff"] and other(e, drain) != vdd]
            if feeds and drain in pmos_sources:
                branch.append((drain, d))
    groups["branch sources"] = branch
    return groups


def centroid(units):
    count = len(units)
    return (sum(d["x"] for d in units) / count, sum(d["y"] for d in units) / count)


def check(devices, tolerance=TOLERANCE_UM):
    """Return (lines, failures) for every matched group."""
    lines = []
    failures = 0
    for name, members in find_groups(devices).items():
        sides = {}
        for net, device in members:
            sides.setdefault(net, []).append(device)
        if len(sides) != 2:
            lines.append(f"FAIL  {name}: {len(sides)} sides found, 2 expected")
            failures += 1
            continue
        (net_a, units_a), (net_b, units_b) = sorted(sides.items())
        if len(units_a) != len(units_b):
            lines.append(f"FAIL  {name}: {len(units_a)} and {len(units_b)} units")
            failures += 1
            continue
        (xa, ya), (xb, yb) = centroid(units_a), centroid(units_b)
        distance = ((xa - xb) ** 2 + (ya - yb) ** 2) ** 0.5
        verdict = "PASS" if distance <= tolerance else "FAIL"
        failures += verdict == "FAIL"
        lines.append(f"{verdict}  {name}: {len(units_a)} units a side, centroids "
                     f"({xa:.3f}, {ya:.3f}) and ({xb:.3f}, {yb:.3f}) um, "
                     f"{distance:.3f} um apart (limit {tolerance} um)")
    return lines, failures


# ------------------------------------------------------------------------------
# Extraction of a GDS
# ------------------------------------------------------------------------------
def extract(gds, cell, work):
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*"):
        stale.unlink()
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    rc = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise CheckError(f"no Magic rcfile at {rc}")
    with open(work / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600, check=True)
    ext = work / f"{cell}_flat.ext"
    if not ext.is_file():
        raise CheckError(f"Magic wrote no {ext}")
    return ext


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gds", help="built GDS, extracted here with Magic")
    source.add_argument("--ext", help="flat Magic extraction")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--work", default="build/layout/centroid")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM)
    args = parser.parse_args(argv)

    try:
        if args.gds:
            if not Path(args.gds).is_file():
                raise CheckError(f"no GDS at {args.gds}")
            ext = extract(args.gds, args.cell, Path(args.work))
        else:
            ext = Path(args.ext)
        lines, failures = check(parse_ext(ext.read_text()), args.tolerance)
    except (CheckError, OSError, subprocess.SubprocessError, ValueError, IndexError) as error:
        print(f"FAIL  centroid check could not run: {error}")
        return 1
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
