# ==============================================================================
# merge_units.py    join parallel MOS units of the extracted core
# ==============================================================================
"""Write the extracted core with the parallel units of each MOS joined.

The core is drawn from single-finger units, and Magic extracts each unit
as its own device, five times the device count of the schematic, which
made step_fast six times and the loop bench thirteen times slower than on
the schematic. Units with the same model, length, finger width and nets
are one multi-finger device: they are written as one instance with the
summed width, the unit count as ng, and the summed junction areas and
perimeters, which the kit's model takes as given when as is set. Source
and drain of a unit may be extracted either way round, so each unit is
turned to a common orientation first. Units whose four terminals are one
net carry no current and are left out.
Every other line (resistors, capacitors, wiring capacitance) is copied.

usage: merge_units.py EXTRACTED OUTPUT
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([+-]?[0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(fields):
    """(name, [d, g, s, b], model, {parameter: text}) of one instance line."""
    name, nets, model = fields[0], fields[1:5], fields[5]
    parameters = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"{name}: unexpected field {item!r}")
        key, text = item.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise MergeError(f"{name}: no {key}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise MergeError(f"{name}: already more than one unit")
    return name, nets, model, parameters


def merge(lines):
    groups = OrderedDict()
    output = []
    placeholder = {}
    merged = dropped = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            name, nets, model, parameters = parse_mos(fields)
            drain, gate, source, bulk = nets
            if len(set(nets)) == 1:
                dropped += 1
                continue
            if source < drain:
                drain, source = source, drain
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            key = (model, drain, gate, source, bulk, parameters["l"], parameters["w"])
            if key not in groups:
                groups[key] = {"name": name, "parameters": parameters,
                               "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
                placeholder[len(output)] = key
                output.append(None)
            group = groups[key]
            group["count"] += 1
            for item in SUMMED:
                group["sums"][item] += value(parameters[item])
            merged += 1
        else:
            output.append(line)

    for index, key in placeholder.items():
        model, drain, gate, source, bulk, length, width = key
        group = groups[key]
        total = value(width) * group["count"]
        extra = [f"{item}={text}" for item, text in group["parameters"].items()
                 if item not in ("w", "l", "ng") + SUMMED]
        output[index] = " ".join(
            [group["name"], drain, gate, source, bulk, model,
             f"w={total:.6g}", f"l={length}", f"ng={group['count']}"]
            + [f"{item}={group['sums'][item]:.6g}" for item in SUMMED] + extra)
    if not groups:
        raise MergeError("no MOS instance found")
    return output, merged, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        output, units, devices, dropped = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"merge_units: {units} units into {devices} devices, {dropped} idle units left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
