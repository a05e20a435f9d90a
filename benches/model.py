# ==============================================================================
# model.py    macromodel fit and its check against the transistors
# ==============================================================================
"""Fit the Verilog-A model of the core at one corner and compare its step.

The block runs simulate the core netlist in $SIGNOFF_NETLIST with the bias,
shifter and feedback schematics. The model then stands in for the core in
the same decks (model/core_model.spice), so that each fit compares like with
like. Figures go to stdout as "name = value" lines.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from measure.loop import load_pair, margins                      # noqa: E402
from measure.settle import settling_time                         # noqa: E402
from measure.wrdata import MeasureError, read                    # noqa: E402
from model import fit                                            # noqa: E402
from ngspice import BenchError, environment, run                 # noqa: E402

SOURCE = ROOT / "model" / "mysardrive_amp.va"
WRAPPER = ROOT / "model" / "core_model.spice"
NEIGHBOURS = [ROOT / "cells" / f"{name}.spice" for name in ("bias", "shifter", "feedback")]
MODES = ("fast", "slow")
PROBE = ("v(outp)", "v(outn)", "i(vprobep)", "i(vproben)")
HELD = "v(tp)-v(bp)-v(tn)+v(bn)"
TIMEOUT = 1500

# ngspice runs at once; each is one thread
WORKERS = 3

# Worst |Rf/(Rin + 1 kohm)| imbalance of the two sides over the 30-sample tt
# mismatch run of the feedback cell (make imbalance). Matched halves have no
# differential supply coupling, so the transistor supply run carries this
# imbalance and the model takes its coupling from it.
IMBALANCE = 0.00164

# Highest frequency of the supply-coupling fit
COUPLING_FMAX = 10e6

# Output resistances of the two model runs that give the loop network
RO_RUNS = (100.0, 400.0)

# Long records: frame, track phase, samples, tone cycles (coprime)
RECORDS = {"fast": (200e-9, 80e-9, 4096, 1001),
           "slow": (440e-9, 320e-9, 4096, 1001)}
LEAD_FRAMES = 4
HOLD_READ = 100e-9

START = {"a0": 2e4, "gbw": 50e6, "fp2": 150e6, "fz": 1e12, "ro": RO_RUNS[0],
         "sr": 50e6, "vsw": 3.0, "c3": 0.0, "fcm": 10e6,
         "kvdd": 0.0, "fzvdd": 1e6, "fpvdd": 1e9, "kvss": 0.0, "fzvss": 1e6, "fpvss": 1e9}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def card(parameters):
    """The .model line of the macromodel; parameters keyed as name_mode."""
    fields = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model mysardrive_amp_card mysardrive_amp {fields}"


def card_parameters(per_mode):
    return {f"{name}_{mode}": value for mode in MODES for name, value in per_mode[mode].items()}


def build_deck(deck, header, core, model=None, params=None, tran=None, neighbours=True):
    """Deck text with the corner, the core (a netlist or the model) and its neighbours."""
    lines = (ROOT / deck).read_text().splitlines()
    body = [lines[0], f".include {header}"]
    if model is None:
        body.append(f".include {core}")
    else:
        body += [f".include {WRAPPER}", card(model)]
    if neighbours:
        body += [f".include {path}" for path in NEIGHBOURS]
    for line in lines[1:]:
        if re.match(r"^\.include\s+(cells/core\.spice|model/core_model\.spice)", line):
            continue
        if neighbours and re.match(r"^\.include\s+cells/(bias|shifter|feedback)\.spice", line):
            continue
        line = re.sub(r"^\.include\s+(?!/)(\S+)", lambda found: f".include {ROOT / found.group(1)}",
                      line)
        if params and line.startswith(".param"):
            for name, value in params.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
        if tran and re.match(r"^\s*tran\s", line):
            line = tran
        body.append(line)
    return "\n".join(body) + "\n"


def simulate_all(runs):
    """Run several decks at once, each as simulate(*run); the first error is raised."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, *run) for run in runs]
    for future in futures:
        future.result()


def simulate(folder, name, text, outputs):
    """Run one deck in its own folder, with the model's compiled file loaded."""
    run(folder, name, text, outputs, osdi=[folder.parent / "mysardrive_amp.osdi"],
        timeout=TIMEOUT)


# ------------------------------------------------------------------------------
# Block-run readers
# ------------------------------------------------------------------------------

def loop_files(loop, mode, state):
    return [f"{loop}_{mode}_{state}_v.txt", f"{loop}_{mode}_{state}_i.txt"]


LOOP_OUTPUTS = [name for loop in ("dm", "cm") for mode in MODES for state in ("closed", "open")
                for name in loop_files(loop, mode, state)]


def return_ratio(folder, loop, mode, state):
    voltage, current = loop_files(loop, mode, state)
    return load_pair(folder / voltage, folder / current, loop, PROBE)


def crossing(frequency, ratio, label):
    crossings, _ = margins(frequency, ratio, label)
    if not crossings:
        raise MeasureError(f"{label}: no unity-gain crossing")
    return crossings[0]


def slew(folder, mode):
    table = read(folder / f"slew_{mode}.txt", "time")
    signal = table.real("v(outp)-v(outn)")
    return min(fit.slew_rate(table.scale, signal, 100e-9, 400e-9),
               fit.slew_rate(table.scale, signal, 400e-9, 700e-9))


# supply: (file prefix of the supply bench, AC source node)
SUPPLIES = {"vdd": ("vdd", "v(vdd)"), "vss": ("gnd", "v(vss)")}


def coupling(folder, supply, mode):
    prefix, node = SUPPLIES[supply]
    table = read(folder / f"{prefix}_{mode}.txt", "frequency")
    return table.scale, table.complex("v(outp)-v(outn)") / table.complex(node)


def transfer(folder, mode, *expressions):
    """Expressions of the transfer sweep, input ascending: the downward half
    (swept by vneg, the input's negative) reversed, then the upward half
    without its zero."""
    down = read(folder / f"transfer_{mode}_down.txt", "v-sweep")
    up = read(folder / f"transfer_{mode}_up.txt", "v-sweep")
    if down.scale[0] != 0 or up.scale[0] != 0:
        raise MeasureError(f"transfer {mode}: a half does not start at zero input")
    return [np.concatenate([down.real(expression)[::-1], up.real(expression)[1:]])
            for expression in expressions]


def step_settle(folder):
    """Settling time of each edge of the step bench, rising then falling."""
    table = read(folder / "step.txt", "time")
    signal = table.real(HELD)
    return [settling_time(table.scale, signal, start, end, 1e-3, 20e-9)
            for start, end in ((360e-9, 758e-9), (820e-9, 1218e-9))]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_model(work, header, netlist, notes):
    transistor = work / "transistor"

    # transistor block runs, the compared step among them, and the loop
    # network of the model at two output resistances
    runs = [(transistor, "loop", build_deck("benches/loop.sp", header, netlist), LOOP_OUTPUTS),
            (transistor, "slew", build_deck("benches/model/slew.sp", header, netlist),
             [f"slew_{mode}.txt" for mode in MODES]),
            (transistor, "step", build_deck("benches/step_fast.sp", header, netlist),
             ["step.txt"]),
            (transistor, "transfer", build_deck("benches/model/transfer.sp", header, netlist),
             [f"transfer_{mode}_{half}.txt" for mode in MODES for half in ("up", "down")]),
            (transistor, "supply",
             build_deck("benches/model/supply.sp", header, netlist,
                        params={"imbalance": IMBALANCE}),
             [f"{name}_{mode}.txt" for name in ("vdd", "gnd") for mode in MODES])]
    ratios = {}
    for index, ro in enumerate(RO_RUNS):
        trial = {mode: dict(START, ro=ro) for mode in MODES}
        ratios[index] = work / f"model_loop_{index}"
        runs.append((ratios[index], "loop", build_deck("benches/loop.sp", header, None,
                                                       model=card_parameters(trial)),
                     LOOP_OUTPUTS))
    simulate_all(runs)

    parameters, crossings = {}, {}
    for mode in MODES:
        targets, lines = {}, {}
        for state in ("closed", "open"):
            frequency, targets[state] = return_ratio(transistor, "dm", mode, state)
            model_ratios = [return_ratio(ratios[index], "dm", mode, state)[1]
                            for index in (0, 1)]
            gains = fit.amplifier(frequency, START["a0"], START["gbw"], START["fp2"],
                                  START["fz"])
            lines[state] = fit.network_line(model_ratios, RO_RUNS, gains)
        ugf, _ = crossing(frequency, targets["closed"], f"transistor dm {mode}")
        crossings[mode] = ugf
        loop, misfit_db, misfit_deg = fit.fit_loop(frequency, targets, lines, fmax=10 * ugf)
        notes.append(f"{mode} loop fit to {10 * ugf / 1e6:.3g} MHz, worst misfit "
                     f"{misfit_db:.2f} dB, {misfit_deg:.2f} deg")
        parameters[mode] = dict(START, **loop)

        cm_frequency, cm_target = return_ratio(transistor, "cm", mode, "closed")
        cm_ugf, _ = crossing(cm_frequency, cm_target, f"transistor cm {mode}")
        _, cm_model = return_ratio(ratios[0], "cm", mode, "closed")
        parameters[mode]["fcm"] = fit.common_mode_frequency(cm_frequency, cm_model,
                                                            START["fcm"], cm_ugf)

        output, error = transfer(transistor, mode, "v(outp)-v(outn)",
                                 "v(xdut.sump)-v(xdut.sumn)")
        e1, e3, swing = fit.transfer_terms(output, error, 1.0)
        parameters[mode]["vsw"] = swing
        parameters[mode]["c3"] = -e3 * parameters[mode]["a0"]
        notes.append(f"{mode} DC gain from the transfer sweep {-1 / e1:.4g}")
        parameters[mode]["sr"] = slew(transistor, mode)

    # slew calibrated on the model's own slew run, and the supply coupling
    # taken input-referred through a unit coupling of the model
    unit = {mode: dict(parameters[mode], kvdd=1.0, kvss=1.0, fzvdd=1e15, fzvss=1e15,
                       fpvdd=1e15, fpvss=1e15) for mode in MODES}
    simulate_all([(work / "model_slew", "slew",
                   build_deck("benches/model/slew.sp", header, None,
                              model=card_parameters(parameters)),
                   [f"slew_{mode}.txt" for mode in MODES]),
                  (work / "model_supply", "supply",
                   build_deck("benches/model/supply.sp", header, None,
                              model=card_parameters(unit)),
                   [f"{name}_{mode}.txt" for name in ("vdd", "gnd") for mode in MODES])])
    for mode in MODES:
        target = parameters[mode]["sr"]
        parameters[mode]["sr"] = target * target / slew(work / "model_slew", mode)
    # The input-referred coupling of the drawn core has a notch near the
    # slow loop's crossover (5.6 MHz at tt), where two paths cancel; one
    # zero and one pole cannot follow it, so each mode's fit ends at a
    # quarter of its loop's crossover, and at 10 MHz at most.
    folder = work / "model_supply"
    for mode in MODES:
        fmax = min(COUPLING_FMAX, crossings[mode] / 4)
        for supply in ("vdd", "vss"):
            frequency, target = coupling(transistor, supply, mode)
            _, through_unit = coupling(folder, supply, mode)
            terms, misfit_db, misfit_deg = fit.fit_coupling(frequency, target / through_unit,
                                                            fmax=fmax)
            parameters[mode][f"k{supply}"] = terms["k"]
            parameters[mode][f"fz{supply}"] = terms["fz"]
            parameters[mode][f"fp{supply}"] = terms["fp"]
            notes.append(f"{mode} {supply} coupling fit to {fmax / 1e6:.3g} MHz, worst misfit "
                         f"{misfit_db:.2f} dB, {misfit_deg:.2f} deg")
    return parameters


# ------------------------------------------------------------------------------
# Checks on the fitted model
# ------------------------------------------------------------------------------

def long_record_run(work, header, parameters, mode):
    """The simulate() arguments of one long record."""
    period, track, samples, cycles = RECORDS[mode]
    stop = (samples + LEAD_FRAMES) * period
    params = {"spd": 1 if mode == "fast" else 0, "period": f"{period:g}",
              "track": f"{track:g}", "samples": samples, "cycles": cycles,
              "lead": LEAD_FRAMES}
    return (work / f"model_sfdr_{mode}", "sfdr",
            build_deck("benches/model/sfdr.sp", header, None, model=card_parameters(parameters),
                       params=params, tran=f"tran 10n {stop:g}", neighbours=False),
            ["sfdr.txt"])


def long_record(work, mode, notes):
    """SFDR of one long record, as measure.sfdr prints it."""
    period, track, samples, cycles = RECORDS[mode]
    folder = work / f"model_sfdr_{mode}"
    first = LEAD_FRAMES * period + track + HOLD_READ
    notes.append(f"sfdr_{mode} first={first:g} period={period:g} count={samples} "
                 f"cycles={cycles}")
    measured = subprocess.run(
        [sys.executable, "-m", "measure.sfdr", str(folder / "sfdr.txt"), "--signal", HELD,
         "--first", f"{first:g}", "--period", f"{period:g}", "--count", str(samples),
         "--cycles", str(cycles), "--name", f"sfdr_{mode}_db"],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    if measured.returncode != 0:
        raise BenchError(measured.stderr.strip() or "measure.sfdr failed")
    return measured.stdout


def main():
    try:
        header, netlist, work = environment("model")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 2
    notes = []
    try:
        if not netlist.is_file():
            raise BenchError(f"no core netlist at {netlist}")
        compiled = subprocess.run(["openvaf", str(SOURCE), "-o",
                                   str(work / "mysardrive_amp.osdi")],
                                  capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0 or not (work / "mysardrive_amp.osdi").is_file():
            raise BenchError(f"openvaf failed: {compiled.stderr.strip()}")

        parameters = fit_model(work, header, netlist, notes)
        (work / "model_card.spice").write_text(card(card_parameters(parameters)) + "\n")

        # The model's step (the transistors' ran with the block runs), the
        # 1 MHz tone of thd_fast for the note's comparison, its own loops and
        # the long records
        model = card_parameters(parameters)
        simulate_all([(work / "model_step", "step",
                       build_deck("benches/step_fast.sp", header, None, model=model),
                       ["step.txt"]),
                      (work / "model_thd", "thd",
                       build_deck("benches/thd_fast.sp", header, None, model=model),
                       ["thd.txt"]),
                      (work / "model_loop", "loop",
                       build_deck("benches/loop.sp", header, None, model=model),
                       LOOP_OUTPUTS)]
                     + [long_record_run(work, header, parameters, mode) for mode in MODES])
        settle_transistor = step_settle(work / "transistor")
        settle_model = step_settle(work / "model_step")

        distortion = subprocess.run(
            [sys.executable, "-m", "measure.thd", str(work / "model_thd" / "thd.txt"),
             "--signal", HELD, "--freq", "1meg", "--start", "2u", "--periods", "5"],
            cwd=ROOT, capture_output=True, text=True, timeout=300)
        found = re.search(r"^thd_dbc = (\S+)$", distortion.stdout, re.M)
        if distortion.returncode != 0 or not found:
            raise BenchError(distortion.stderr.strip() or "measure.thd gave no thd_dbc")
        thd = float(found.group(1))

        loops = {}
        for mode in MODES:
            frequency, ratio = return_ratio(work / "model_loop", "dm", mode, "closed")
            loops[mode] = crossing(frequency, ratio, f"model dm {mode}")

        records = "".join(long_record(work, mode, notes) for mode in MODES)
    except (OSError, BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # worst edge of the two, each against the transistors' own edge
    errors = [(model_edge - transistor_edge) / transistor_edge
              for model_edge, transistor_edge in zip(settle_model, settle_transistor)]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    figures = [("settle_err_pct", 100 * abs(errors[worst])),
               ("settle_diff_pct", 100 * errors[worst]),
               ("settle_model_ns", max(settle_model) * 1e9),
               ("settle_transistor_ns", max(settle_transistor) * 1e9),
               ("thd_fast_dbc", thd)]
    for mode in MODES:
        figures += [(f"ugf_{mode}_mhz", loops[mode][0] / 1e6), (f"pm_{mode}_deg", loops[mode][1])]
        values = parameters[mode]
        figures += [(f"a0_{mode}", values["a0"]), (f"gbw_{mode}_mhz", values["gbw"] / 1e6),
                    (f"fp2_{mode}_mhz", values["fp2"] / 1e6), (f"fz_{mode}_mhz", values["fz"] / 1e6),
                    (f"ro_{mode}_ohm", values["ro"]), (f"sr_{mode}_vus", values["sr"] / 1e6),
                    (f"vsw_{mode}_v", values["vsw"]), (f"c3_{mode}", values["c3"]),
                    (f"fcm_{mode}_mhz", values["fcm"] / 1e6)]
        for supply in ("vdd", "vss"):
            figures += [(f"k{supply}_{mode}_db", 20 * np.log10(abs(values[f"k{supply}"]))),
                        (f"fz{supply}_{mode}_mhz", values[f"fz{supply}"] / 1e6),
                        (f"fp{supply}_{mode}_mhz", values[f"fp{supply}"] / 1e6)]
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    print(records, end="")
    print("\n".join(f"note: {note}" for note in notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
