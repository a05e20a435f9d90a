# ==============================================================================
# run.py    output-stage study of the reference buffer
# ==============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doc.tables import TableError, between, grid                 # noqa: E402
from measure.wrdata import MeasureError, read                    # noqa: E402

KIT         = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT_DEVICES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
CELL_A      = ROOT / "cells" / "refbuf_out.spice"
CELL_B      = ROOT / "benches" / "refbuf_study" / "fvf_out.spice"
NOTE        = ROOT / "doc" / "notes" / "refbuf_study.rst"
BEGIN       = ".. study table: begin"
END         = ".. study table: end"

# name: process, supply, temperature, passive corner
CORNERS = {
    "ss_cold": ("ss", 3.0, -20, "wcs"),
    "ff_hot":  ("ff", 3.6,  85, "bcs"),
}
DECOUPLING_PF = (10, 20, 40)
CANDIDATES    = ("A", "B")

HALF_SPAN     = 0.425
KICK_CHARGE   = 0.85e-12
KICK_WIDTH    = 0.3e-9
KICK_EDGE     = 10e-12
KICK_START    = 10e-9
DECISION      = 9e-9
QUARTER_LSB   = 0.415e-3
CMIM_DENSITY  = 1.5e-15         # F per um2, typical
PROBE_HZ      = 100e6
BAND          = "10k,3g"
FIT_ORDERS    = (10, 12)
LEAST_DAMPING = 0.5
DAMPING_AGREE = 0.02
DECAY_AGREE   = 0.02

# (instance, kind): the output devices first, then the rest that must saturate
DEVICES = {
    "A": [("xop", "pmos"), ("xon", "nmos"), ("xpa", "nmos"), ("xpb", "nmos"),
          ("xmmp", "pmos"), ("xtp", "nmos"), ("xna", "pmos"), ("xnb", "pmos"),
          ("xmmn", "nmos"), ("xtn", "pmos")],
    "B": [("xop", "pmos"), ("xon", "nmos"), ("xsp", "pmos"), ("xfp", "pmos"),
          ("xsn", "nmos"), ("xfn", "nmos")],
}


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def open_cell(folder):
    """refbuf_out without its own decoupling, which the testbench places per case."""
    lines = CELL_A.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"^xcd[pn]\s", line)]
    if len(lines) - len(kept) != 2:
        raise StudyError(f"{CELL_A}: expected the two decoupling instances xcdp and xcdn")
    path = folder / "refbuf_out_open.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


DUT = {
    "A": """.include {cell}
ibp   vdd   ibp   10u
ibn   vdd   ibn   10u
xdut  vdd 0 tp tn vrefp vrefn vrefp vrefn mid ibp ibn pbo refbuf_out
""",
    # The gate drive has its own supply, so that i(vdd) is the candidate's alone
    "B": """.include {cell}
vgate vgate 0     {supply}
xgate vgate 0 tp tn sgp sgn fvf_gates
xdut  vdd 0 sgp sgn vrefp vrefn fvf_out
""",
}


def deck(candidate, cell, corner, picofarads):
    process, supply, temperature, passive = CORNERS[corner]
    side = math.sqrt(picofarads * 1e-12 / CMIM_DENSITY)
    current = KICK_CHARGE / KICK_WIDTH
    width = KICK_WIDTH - KICK_EDGE
    models = KIT / "models"
    probes = []
    for index, (name, kind) in enumerate(DEVICES[candidate]):
        device = f"@n.xdut.{name}.nsg13_hv_{kind}"
        probes += [f"let margin_{name} = abs({device}[vds]) - abs({device}[vdss])",
                   f'echo "margin_{name} = $&margin_{name}"']
        if index < 2:
            probes += [f"let gmid_{name} = {device}[gm] / abs({device}[ids])",
                       f'echo "gmid_{name} = $&gmid_{name}"']
    probes = "\n".join(probes)
    return f"""refbuf study: candidate {candidate}, {corner}, {picofarads} pF per pin
.lib {models / 'cornerMOShv.lib'} mos_{process}
.lib {models / 'cornerRES.lib'} res_{passive}
.lib {models / 'cornerCAP.lib'} cap_{passive}
.temp {temperature}
.option method=gear reltol=1e-5

* ------------------------------------------------------------------------------
* Supply, targets and decoupling
* ------------------------------------------------------------------------------
* The targets are ideal sources, for the study only.
vdd   vdd   0     {supply}
vtp   tp    0     {supply / 2 + HALF_SPAN}
vtn   tn    0     {supply / 2 - HALF_SPAN}
xcdp  vrefp 0     cap_cmim w={side:.2f}u l={side:.2f}u
xcdn  vrefn 0     cap_cmim w={side:.2f}u l={side:.2f}u

{DUT[candidate].format(cell=cell, supply=supply)}
* kick out of VREFP into VREFN, ideal, and the 1 A AC injection
ikick vrefp vrefn dc 0 ac 1 pulse(0 {current:.6g} {KICK_START:g} {KICK_EDGE:g} {KICK_EDGE:g} {width:g} 1)

.save v(vrefp) v(vrefn) i(vdd)

.control
op
let idd = -i(vdd)
echo "idd = $&idd"
{probes}

set wr_singlescale
set wr_vecnames
ac dec 50 10k 3g
wrdata ac.txt v(vrefp) v(vrefn)
tran 5p {KICK_START + DECISION + 1e-9:g} 0 5p
wrdata tran.txt v(vrefp) v(vrefn)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, text, names):
    """Run one deck in its own folder; the printed op values by name."""
    folder.mkdir(parents=True, exist_ok=True)
    for output in ("ac.txt", "tran.txt"):
        (folder / output).unlink(missing_ok=True)
    (folder / "case.sp").write_text(text)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {KIT / 'osdi' / device}\n" for device in KIT_DEVICES))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "case.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    # A failed operating point falls back to a transient one from zero, which
    # gives no valid bias here
    errors += [line for line in log.splitlines() if "transient op started" in line.lower()]
    if done.returncode != 0 or errors:
        raise StudyError(f"{folder}: ngspice failed: {(errors or [f'exit {done.returncode}'])[0]}")
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            raise StudyError(f"{folder}: {name} is not a number ({value})") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise StudyError(f"{folder}: no value of {', '.join(missing)}")
    for output in ("ac.txt", "tran.txt"):
        if not (folder / output).is_file():
            raise StudyError(f"{folder}: no {output}")
    return values


def damping(path):
    """Damping and decay of the fit, or None and the reason.

    Lower orders than FIT_ORDERS pass the fit's error limit on some cases
    while moving the slowest pole by up to a quarter, so two high orders are
    fitted and must agree.
    """
    figures = []
    for poles in FIT_ORDERS:
        done = subprocess.run([sys.executable, "-m", "measure.damping", str(path),
                               "--v", "v(vrefn)-v(vrefp)", "--band", BAND,
                               "--poles", str(poles)], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            reason = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
            return None, reason.split(f"{path}: ")[-1]
        found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
        if "damping" not in found or "decay_per_us" not in found:
            raise StudyError(f"{path}: measure.damping printed no damping or decay")
        figures.append((float(found["damping"]), float(found["decay_per_us"])))
    (first_damping, first_decay), (last_damping, last_decay) = figures[0], figures[-1]
    if abs(first_damping - last_damping) > DAMPING_AGREE or \
            abs(first_decay - last_decay) > DECAY_AGREE * last_decay:
        return None, (f"{FIT_ORDERS[0]} and {FIT_ORDERS[-1]} poles disagree "
                      f"(damping {first_damping:.3g} and {last_damping:.3g}, "
                      f"decay {first_decay:.4g} and {last_decay:.4g} per us)")
    return figures[-1], None


def impedance(path):
    """Peak |Z|, its phase and the phase at 100 MHz, of Z = V(VREFN) - V(VREFP) per amp."""
    table = read(path, "frequency")
    values = table.complex("v(vrefn)-v(vrefp)")
    peak = int(np.argmax(np.abs(values)))
    frequency = np.log(table.scale)
    probe = np.interp(math.log(PROBE_HZ), frequency, values.real) \
        + 1j * np.interp(math.log(PROBE_HZ), frequency, values.imag)
    return (abs(values[peak]), table.scale[peak], math.degrees(np.angle(values[peak])),
            math.degrees(np.angle(probe)))


def kick_error(path):
    """Differential error at the decision, against the span just before the kick."""
    table = read(path, "time")
    span = table.real("v(vrefp)") - table.real("v(vrefn)")
    if table.scale[-1] < KICK_START + DECISION:
        raise StudyError(f"{path}: the run ends before the decision")
    return np.interp(KICK_START + DECISION, table.scale, span) - np.interp(KICK_START, table.scale, span)


def needed_decay(picofarads):
    step = 2 * KICK_CHARGE / (picofarads * 1e-12)
    return math.log(step / QUARTER_LSB) / DECISION


def case(out, cells, candidate, corner, picofarads):
    folder = out / f"{candidate}_{corner}_{picofarads}pF"
    names = ["idd", "gmid_xop", "gmid_xon"] + [f"margin_{name}" for name, _ in DEVICES[candidate]]
    values = simulate(folder, deck(candidate, cells[candidate], corner, picofarads), names)
    try:
        values["fit"] = damping(folder / "ac.txt")
        values["z"] = impedance(folder / "ac.txt")
        values["error"] = kick_error(folder / "tran.txt")
    except MeasureError as error:
        raise StudyError(str(error)) from None
    return values


# ------------------------------------------------------------------------------
# Note
# ------------------------------------------------------------------------------

def revision():
    """The commit, and the inputs of the study that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise StudyError("git rev-parse failed: " + head.stderr.strip())
    inputs = ["cells/refbuf_out.spice", "benches/refbuf_study", "measure/damping.py"]
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--"]
                            + inputs, cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise StudyError("git status failed: " + status.stderr.strip())
    changed = sorted(line[3:] for line in status.stdout.splitlines())
    if not changed:
        return f"commit {head.stdout.strip()}"
    return f"commit {head.stdout.strip()} with {', '.join(changed)} not yet committed"


def tables(results):
    dynamics, statics, unfitted = [], [], []
    for (candidate, corner, picofarads), values in results.items():
        fitted, reason = values["fit"]
        peak, peak_hz, peak_phase, probe_phase = values["z"]
        needed = needed_decay(picofarads) / 1e6
        if fitted is None:
            unfitted.append(f"{candidate}, {corner}, {picofarads} pF: {reason}")
            fitted = ["not fitted", "not fitted", "not fitted"]
        else:
            met = fitted[0] >= LEAST_DAMPING and fitted[1] >= needed
            fitted = [f"{fitted[0]:.2f}", f"{fitted[1]:.0f}", "met" if met else "not met"]
        dynamics.append([candidate, corner, str(picofarads)] + fitted[:2]
                        + [f"{needed:.0f}", fitted[2], f"{peak:.0f}", f"{peak_hz / 1e6:.3g}",
                           str(round(peak_phase)), str(round(probe_phase)),
                           f"{round(values['error'] * 1e3, 3) + 0.0:.3f}"])
        if picofarads == DECOUPLING_PF[0]:
            margins = {name: values[f"margin_{name}"] for name, _ in DEVICES[candidate]}
            others = [name for name, _ in DEVICES[candidate][2:]]
            least = min(others, key=margins.get)
            statics.append([candidate, corner, f"{values['idd'] * 1e3:.3f}",
                            f"{margins['xop'] * 1e3:.0f}", f"{margins['xon'] * 1e3:.0f}",
                            f"{values['gmid_xop']:.1f}", f"{values['gmid_xon']:.1f}",
                            f"{margins[least] * 1e3:.0f} ({least})"])
    lines = [f"   written by benches/refbuf_study/run.py at {revision()}; "
             "edit the script, not the table", ""]
    lines += grid(["Cand.", "Corner", "Cd pF", "Damping", "Decay /us", "Needed /us",
                   "Condition", "Peak ohm", "Peak MHz", "Peak deg", "100 MHz deg", "Error mV"], dynamics)
    lines += ["", "The operating point of each candidate does not depend on Cd:", ""]
    lines += grid(["Cand.", "Corner", "Supply mA", "Pull-up mV", "Pull-down mV",
                   "Pull-up gm/Id", "Pull-down gm/Id", "Least other mV"], statics)
    if unfitted:
        lines += ["", "Cases that measure.damping did not fit:", ""]
        lines += [f"- {text}" for text in unfitted]
    return lines + [""], unfitted


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Output-stage study of the reference buffer")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "refbuf_study",
                        help="run folder")
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args()
    started = time.monotonic()

    try:
        if not (KIT / "models").is_dir():
            raise StudyError(f"no kit models at {KIT / 'models'} (PDK_ROOT)")
        args.out.mkdir(parents=True, exist_ok=True)
        cells = {"A": open_cell(args.out.resolve()), "B": CELL_B}
        keys = [(candidate, corner, picofarads) for candidate in CANDIDATES
                for corner in CORNERS for picofarads in DECOUPLING_PF]
        with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
            futures = {key: pool.submit(case, args.out.resolve(), cells, *key) for key in keys}
        results = {key: futures[key].result() for key in keys}
        lines, unfitted = tables(results)
        NOTE.write_text(between(NOTE.read_text(), BEGIN, END, lines))
    except (StudyError, TableError, OSError) as error:
        sys.exit(f"refbuf_study: {error}")

    print("\n".join(lines))
    print(f"wrote {NOTE.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")
    if unfitted:
        sys.exit(f"refbuf_study: {len(unfitted)} case(s) not fitted, see the note")


if __name__ == "__main__":
    main()
