# ==============================================================================
# headroom.py    headroom bench on the core that signoff gives
# ==============================================================================
"""Run benches/headroom.sp on the core netlist in $SIGNOFF_NETLIST.

The extraction renumbers the core's devices, so the deck's device names are
mapped to the netlist's instances by their nets first: each MOS of
cells/core.spice has its own drain, gate, source and bulk nets. The figures
come from measure.headroom, and its notes are given back in schematic names.
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))

from ngspice import BenchError, environment, run                 # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "headroom.sp"
SCHEMATIC = ROOT / "cells" / "core.spice"
LISTS = ("core_p", "core_n", "out_p", "out_n")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


# ------------------------------------------------------------------------------
# Device map
# ------------------------------------------------------------------------------

def subckt_devices(text, name):
    """{nets: instance} of the MOS in one subcircuit; source and drain sorted."""
    devices = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == name
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and len(fields) >= 6 and fields[5] in MOS:
            drain, gate, source, bulk = (field.lower() for field in fields[1:5])
            key = (fields[5], min(drain, source), gate, max(drain, source), bulk)
            if key in devices:
                raise BenchError(f"{fields[0]} and {devices[key]} share the nets {key[1:]}")
            devices[key] = fields[0].lower()
    if not devices:
        raise BenchError(f"no MOS of subcircuit {name}")
    return devices


def device_map(netlist_text):
    schematic = {instance: key for key, instance in
                 subckt_devices(SCHEMATIC.read_text(), "core").items()}
    netlist = subckt_devices(netlist_text, "core")
    mapping = {}
    for instance, key in schematic.items():
        if key not in netlist:
            raise BenchError(f"{instance} ({' '.join(key[1:])}) is not in the core netlist")
        mapping[instance] = netlist[key]
    return mapping


def mapped_deck(mapping):
    lines = []
    for line in DECK.read_text().splitlines():
        match = re.match(r"^(\s*set\s+(\w+)\s*=\s*\()(.*)(\)\s*)$", line)
        if match and match.group(2) in LISTS:
            names = match.group(3).split()
            missing = [name for name in names if name not in mapping]
            if missing:
                raise BenchError(f"{', '.join(missing)} not in cells/core.spice")
            line = match.group(1) + " " + " ".join(mapping[name] for name in names) + " " \
                + match.group(4)
        elif re.match(r"^\.include\s+cells/core\.spice", line):
            continue
        line = re.sub(r"^\.include\s+(?!/)(\S+)", lambda found: f".include {ROOT / found.group(1)}",
                      line)
        lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder = environment("headroom")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 2
    try:
        mapping = device_map(netlist.read_text())
        deck = mapped_deck(mapping)

        # title line, then the corner, the core and its schematic neighbours
        neighbours = [f".include {ROOT / 'cells' / name}.spice"
                      for name in ("bias", "shifter", "feedback")]
        body = [deck[0], f".include {header}", f".include {netlist}"] + neighbours + deck[1:]
        run(folder, "headroom", "\n".join(body) + "\n", timeout=1200)
    except (OSError, BenchError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    files = [str(folder / f"headroom_{speed}_{case}.txt")
             for speed in ("fast", "slow") for case in ("idle", "pos", "neg")]
    measured = subprocess.run([sys.executable, "-m", "measure.headroom", *files], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)
    if measured.returncode != 0:
        print(measured.stderr.strip(), file=sys.stderr)
        return 1
    back = {instance: name for name, instance in mapping.items()}
    output = re.sub(r"xdut\.xcore\.(\w+)",
                    lambda found: "xdut.xcore." + back.get(found.group(1), found.group(1)),
                    measured.stdout)
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
