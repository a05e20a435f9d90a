# ==============================================================================
# headroom.py    saturation margin and output common mode at rest
# ==============================================================================
import re
import sys
from pathlib import Path

from measure import cli
from measure.wrdata import MeasureError, read

DEVICE = re.compile(r"^@[a-z]\.(?P<path>.+)\.n[a-z0-9_]+\[(?P<quantity>vds|vdss)\]$")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def margins(table):
    """Saturation margin |Vds| - Vdsat of every device, from the last row."""
    pairs = {}
    for name in table.columns:
        match = DEVICE.match(name)
        if match:
            pairs.setdefault(match.group("path"), {})[match.group("quantity")] = \
                table.columns[name][-1]
    if not pairs:
        raise MeasureError(f"{table.path}: no device columns (@n.PATH.DEVICE[vds])")
    result = {}
    for path, values in pairs.items():
        missing = {"vds", "vdss"} - set(values)
        if missing:
            raise MeasureError(f"{table.path}: {path} has no {', '.join(sorted(missing))}")
        result[path] = abs(values["vds"]) - values["vdss"]
    return result


def common_mode_error(table, positive, negative, supply):
    """|(vp + vn)/2 - vdd/2| in the last row."""
    common = (table.real(positive)[-1] + table.real(negative)[-1]) / 2
    return abs(common - table.real(supply)[-1] / 2)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = cli.Parser(prog="measure.headroom",
                        description="Least saturation margin and output common mode.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vp", default="v(outp)")
    parser.add_argument("--vn", default="v(outn)")
    parser.add_argument("--supply", default="v(vdd)")
    args = parser.parse_args(argv)

    least = None
    worst_cm = None
    for path in args.files:
        table = read(path, "time")
        for device, margin in margins(table).items():
            if least is None or margin < least[0]:
                least = (margin, device, Path(path).stem)
        error = common_mode_error(table, args.vp, args.vn, args.supply)
        if worst_cm is None or error > worst_cm[0]:
            worst_cm = (error, Path(path).stem)

    notes = [f"least margin {least[0] * 1e3:.1f} mV at {least[1]} in {least[2]}",
             f"largest common-mode error {worst_cm[0] * 1e3:.2f} mV in {worst_cm[1]}"]
    return [("margin_mv", least[0] * 1e3), ("vocm_err_mv", worst_cm[0] * 1e3)], notes


def main(argv=None):
    return cli.run("measure.headroom", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
