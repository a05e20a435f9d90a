#!/usr/bin/env python3
# ==============================================================================
# plots.py    simulates at tt and generates doc/plots/*.png
# ==============================================================================
import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import cli, loop, rejection, settle, sfdr, thd
from measure.wrdata import MeasureError, read

CONFIG = "signoff/mysardrive.toml"
CORNER = "tt"
OUT = Path("build/plots")
PLOTS = Path("doc/plots")

BENCHES = ["step_fast", "step_slow", "thd_fast", "loop", "noise", "startup"]
HELD = "v(tp)-v(bp)-v(tn)+v(bn)"
TRANSISTORS = "extracted core, bias, shifter and feedback as schematics"

# startup.sp runs, by the index of its run loop
STARTUP_RUNS = {
    "1 us VDD ramp": {0: "VDDD present", 2: "VDDD absent", 4: "VDDD 100 us late",
                      6: "outputs held at VDD for 3 us"},
    "1 ms VDD ramp": {1: "VDDD present", 3: "VDDD absent", 5: "VDDD 100 us late"},
}
STARTUP_SPAN_US = {"1 us VDD ramp": 30, "1 ms VDD ramp": 1200}
NOTE_SFDR = re.compile(r"^note: (sfdr_(?:fast|slow)) first=(\S+) period=(\S+) "
                       r"count=(\S+) cycles=(\S+)\s*$", re.MULTILINE)

SIM_TIMEOUT_S = 3600

WIDTH_IN = 6.0
HEIGHT_IN = 4.0
DPI = 100
COLORS = {"dm_fast": "C0", "dm_slow": "C1", "cm_fast": "C2", "cm_slow": "C3"}


class PlotError(Exception):
    """A plot that cannot be drawn from what the runs left."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return config, limits


def bench_entry(config, name):
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench
    raise PlotError(f"there is no bench {name!r} in {CONFIG}")


def post_commands(config, name):
    """The bench's post commands, each as a list of words."""
    post = bench_entry(config, name).get("post")
    if not post:
        raise PlotError(f"bench {name!r} has no post command in {CONFIG}")
    words = shlex.split(post.replace("\\\n", " "))
    commands = [[]]
    for word in words:
        if word == "&&":
            commands.append([])
        else:
            commands[-1].append(word)
    return commands


def option(command, name, default=None):
    if name not in command:
        if default is not None:
            return default
        raise PlotError(f"{name} is missing from {' '.join(command[:3])} ...")
    return command[command.index(name) + 1]


def positional(command):
    """Words after the module name that are neither options nor their values."""
    words = command[3:]
    files = []
    skip = False
    for word in words:
        if skip:
            skip = False
        elif word.startswith("--"):
            skip = "=" not in word
        else:
            files.append(word)
    return files


def limit(config, limits, figure):
    for row in config.get("spec", []) + limits.get("spec", []):
        if row["figure"] == figure:
            return row.get("min", row.get("max"))
    raise PlotError(f"no row holds {figure}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(benches, out, jobs, samples=None):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER,
               "-j", str(jobs), "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("+", " ".join(command), flush=True)
    try:
        completed = subprocess.run(command, cwd=ROOT, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return f"signoff sim {' '.join(benches)} did not finish in {SIM_TIMEOUT_S} s"
    if completed.returncode != 0:
        return f"signoff sim {' '.join(benches)} exited with status {completed.returncode}"
    return None


def run_folder(out, bench, corner=CORNER):
    folder = ROOT / out / "spec" / bench / corner
    if not folder.is_dir():
        found = sorted(path.name for path in folder.parent.glob("*"))
        raise PlotError(f"{folder.relative_to(ROOT)} is missing, so the {bench} run did "
                        f"not finish (runs found: {', '.join(found) or 'none'})")
    return folder


def data_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    return path


def printed_figure(folder, name):
    text = (folder / "run.log").read_text(errors="replace")
    match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{folder.relative_to(ROOT)}/run.log prints no {name}")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6,
                         "lines.linewidth": 0.9})
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                squeeze=False, **options)
    return figure, axes


def save(figure, name, title, footnote):
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, footnote, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 0.96))
    path = ROOT / PLOTS / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None},
                   pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def caption(out, *benches, options="", design=TRANSISTORS):
    return (f"signoff sim {CONFIG} {' '.join(benches)} --corner {CORNER}{options}, run in "
            f"{out}; {design}")


# ------------------------------------------------------------------------------
# Step settling
# ------------------------------------------------------------------------------

def plot_settling(config, limits, out):
    figure, axes = new_figure(1, 2)
    for axis, bench in zip(axes[0], ("step_fast", "step_slow")):
        command = post_commands(config, bench)[0]
        signal_name = option(command, "--signal")
        edges = cli.number_list(option(command, "--edges"))
        ends = cli.number_list(option(command, "--ends"))
        tolerance = cli.positive(option(command, "--tol", "1m"))
        span = cli.positive(option(command, "--final-span", "10n"))
        table = read(data_file(run_folder(out, bench), "step.txt"), "time")
        time, signal = table.scale, table.real(signal_name)

        for start, end in zip(edges, ends):
            final = settle.final_value(time, signal, end, span, tolerance)
            settling = settle.settling_time(time, signal, start, end, tolerance, span)
            inside = (time >= start) & (time < end)
            error = np.maximum(np.abs(signal[inside] - final), 1e-9)
            direction = "rising" if final > np.interp(start, time, signal) else "falling"
            axis.semilogy((time[inside] - start) * 1e9, error * 1e3,
                          label=f"{direction}, {settling * 1e9:.1f} ns")

        bound = limit(config, limits, f"{bench}.settle_ns")
        axis.axhline(tolerance * 1e3, color="k", linestyle=":", linewidth=0.7)
        axis.axvline(bound, color="r", linestyle="--", linewidth=0.7,
                     label=f"limit {bound:g} ns")
        axis.set_ylim(1e-3, 2e3)
        axis.set_xlim(0, 2.5 * bound)
        axis.set_xlabel("time after the CDS edge (ns)")
        axis.set_ylabel("|error| against the final value (mV)")
        axis.set_title(f"{bench}, {'fast' if bench.endswith('fast') else 'slow'} mode")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(loc="upper right")
    save(figure, "step_settling.png", f"step_fast and step_slow at {CORNER}: 1 V step "
         "settling", caption(out, "step_fast", "step_slow"))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def plot_loop(config, out):
    folder = run_folder(out, "loop")
    figure, axes = new_figure(2, 1, sharex=True)
    magnitude_axis, phase_axis = axes[:, 0]
    margins = {}
    lines = {}
    for command in post_commands(config, "loop"):
        mode = option(command, "--mode")
        columns = (option(command, "--vp", "v(xp)"), option(command, "--vn", "v(xn)"),
                   option(command, "--ip", "i(vprobep)"),
                   option(command, "--in", "i(vproben)"))
        files = positional(command)
        for voltage_name, current_name in zip(files[0::2], files[1::2]):
            voltage_path = data_file(folder, Path(voltage_name).name)
            current_path = data_file(folder, Path(current_name).name)
            frequency, ratio = loop.load_pair(voltage_path, current_path, mode, columns)
            crossings, _ = loop.margins(frequency, ratio, voltage_path.name)
            key = voltage_path.name.rsplit("_", 2)[0]
            margin = min(crossing[1] for crossing in crossings)
            margins[key] = min(margin, margins.get(key, margin))
            style = "-" if "_closed_" in voltage_path.name else "--"
            line, = magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(ratio)), style,
                                            color=COLORS[key])
            if style == "-" or key not in lines:
                lines[key] = line
            phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), style,
                                color=COLORS[key])

    # legend with the worse margin of switch closed and open
    for key, line in lines.items():
        line.set_label(f"{key.replace('_', ' ')}, PM {margins[key]:.1f} deg")
    magnitude_axis.axhline(0, color="k", linewidth=0.5)
    phase_axis.axhline(-180, color="k", linewidth=0.5)
    magnitude_axis.set_ylabel("|T| (dB)")
    magnitude_axis.set_ylim(-60, 100)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_ylim(-270, 30)
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.legend(loc="upper right", ncol=2)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain.png", f"loop at {CORNER}: return ratio T (solid: array "
         "switch closed, dashed: open)", caption(out, "loop"))


# ------------------------------------------------------------------------------
# THD spectrum
# ------------------------------------------------------------------------------

def plot_thd(config, out):
    command = post_commands(config, "thd_fast")[0]
    frequency = cli.positive(option(command, "--freq"))
    start = cli.number(option(command, "--start"))
    periods = int(option(command, "--periods"))
    table = read(data_file(run_folder(out, "thd_fast"), "thd.txt"), "time")
    signal = table.real(option(command, "--signal"))

    amplitudes = thd.harmonics(table.scale, signal, frequency, start, periods, 9)
    distortion, _, _ = thd.distortion(amplitudes)
    _, samples = thd.resample(table.scale, signal, start, periods, frequency)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    levels = 20 * np.log10(np.maximum(spectrum / spectrum[periods], 1e-15))
    bins = np.arange(1, 20 * periods + 1)

    figure, axes = new_figure()
    axis = axes[0, 0]
    axis.vlines(bins * frequency / periods / 1e6, -200, levels[bins], color="0.6",
                linewidth=0.5)
    harmonic_bins = periods * np.arange(1, 10)
    axis.plot(harmonic_bins * frequency / periods / 1e6, levels[harmonic_bins], "o",
              color="C0", markersize=3, label="harmonics 1 to 9")
    axis.set_ylim(-180, 10)
    axis.set_xlim(0, 20 * frequency / 1e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"1.6 Vpp at {frequency / 1e6:g} MHz, fast mode, {periods} periods "
                   f"from {start * 1e6:g} us, THD {distortion:.1f} dBc")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right")
    save(figure, "thd_spectrum.png", f"thd_fast at {CORNER}: spectrum of the held "
         "differential voltage", caption(out, "thd_fast"))


# ------------------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------------------

def plot_noise(out):
    folder = run_folder(out, "noise")
    table = read(data_file(folder, "noise.txt"), "frequency")
    density = table.real("noise1.onoise_spectrum")
    total = printed_figure(folder, "vout_uvrms")

    figure, axes = new_figure()
    axis = axes[0, 0]
    axis.loglog(table.scale, density * 1e9, color="C0")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/rtHz)")
    axis.set_title(f"OUTP - OUTN, fast mode, source resistance included, "
                   f"{total:.1f} uV rms from 1 kHz to 100 MHz")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "noise_density.png", f"noise at {CORNER}: differential output noise "
         "from .noise", caption(out, "noise"))


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def plot_psrr(config, limits, out):
    folder = run_folder(out, "psrr", f"{CORNER}_sample_1")
    figure, axes = new_figure()
    axis = axes[0, 0]
    for command in post_commands(config, "psrr"):
        output = option(command, "--out")
        supply = option(command, "--supply")
        for name in positional(command):
            path = data_file(folder, Path(name).name)
            table = read(path, "frequency")
            values = rejection.rejection_db(table, output, supply)
            source, mode = path.stem.split("_")
            axis.semilogx(table.scale, values, "-" if source == "vdd" else "--",
                          color="C0" if mode == "fast" else "C1",
                          label=f"from {source.upper()}, {mode} mode")
    band = limit(config, limits, "psrr.vdd_db")
    axis.axhline(band, color="r", linestyle=":", linewidth=0.7,
                 label=f"limit {band:g} dB, DC to 1 MHz")
    axis.axvline(1e6, color="0.5", linestyle=":", linewidth=0.7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection to OUTP - OUTN (dB)")
    axis.set_title("one mismatch sample (seed 1), switches closed")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    save(figure, "psrr.png", f"psrr at {CORNER}, mismatch sample 1: supply and ground "
         "rejection", caption(out, "psrr", options=" --samples 2"))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def plot_startup(out):
    folder = run_folder(out, "startup")
    figure, axes = new_figure(3, 2, sharex="col")
    for column, (ramp, runs) in enumerate(STARTUP_RUNS.items()):
        supply_axis, current_axis, common_axis = axes[:, column]
        for number, (run, label) in enumerate(runs.items()):
            table = read(data_file(folder, f"startup_{run}.txt"), "time")
            time = table.scale * 1e6
            supply = table.real("v(vdd)")
            color = f"C{number}"
            supply_axis.plot(time, supply, color=color, label=label)
            current_axis.plot(time, table.real("iref") * 1e6, color=color)
            common = (table.real("v(outp)") + table.real("v(outn)")) / 2
            common_axis.plot(time, common, color=color)
            common_axis.plot(time, supply / 2, ":", color=color, linewidth=0.6)
        supply_axis.set_title(ramp)
        supply_axis.legend(loc="lower right")
        common_axis.set_xlim(0, STARTUP_SPAN_US[ramp])
        common_axis.set_xlabel("time (us)")
    axes[0, 0].set_ylabel("VDD (V)")
    axes[1, 0].set_ylabel("reference (uA)")
    axes[2, 0].set_ylabel("output CM (V)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    save(figure, "startup.png", f"startup at {CORNER}: VDD, bias reference current and "
         "output common mode (dotted: VDD/2)", caption(out, "startup"))


# ------------------------------------------------------------------------------
# Long-record SFDR
# ------------------------------------------------------------------------------

def sfdr_records(folder):
    if not folder.is_dir():
        raise PlotError(f"there is no model run folder {folder}")
    logs = sorted(folder.glob("*.log"))
    text = "".join(path.read_text(errors="replace") for path in logs)
    records = {}
    for name, first, period, count, cycles in NOTE_SFDR.findall(text):
        records[name] = (cli.number(first), cli.positive(period), int(count), int(cycles))
    for name in ("sfdr_fast", "sfdr_slow"):
        if name not in records:
            raise PlotError(f"the model run in {folder.relative_to(ROOT)} prints no "
                            f"'note: {name} first=... period=... count=... cycles=...' "
                            "line")
    return records


def record_file(folder, name):
    """The held record, in the run folder or in the bench's own folder of that run."""
    for path in (folder / f"{name}.txt", folder / f"model_{name}" / "sfdr.txt"):
        if path.is_file():
            return path
    raise PlotError(f"the model run in {folder} left no {name}.txt and no "
                    f"model_{name}/sfdr.txt")


def plot_sfdr(folder, label):
    records = sfdr_records(folder)
    figure, axes = new_figure(2, 1)
    for axis, (name, (first, period, count, cycles)) in zip(axes[:, 0],
                                                           sorted(records.items())):
        table = read(record_file(folder, name), "time")
        samples = sfdr.held_samples(table.scale, table.real(HELD), first, period, count)
        levels = sfdr.spectrum_dbc(samples, cycles)
        value, _, worst = sfdr.sfdr(samples, cycles)
        frequency = np.arange(len(levels)) / (count * period)
        axis.plot(frequency[1:] / 1e6, levels[1:], color="C0", linewidth=0.5)
        axis.plot(frequency[worst] / 1e6, levels[worst], "v", color="r", markersize=4)
        axis.set_ylim(max(levels[1:].min() - 10, -200), 10)
        axis.set_xlim(0, frequency[-1] / 1e6)
        axis.set_ylabel("level (dBc)")
        mode = name.split("_")[1]
        axis.set_title(f"{mode} mode, {count} samples every {period * 1e9:g} ns, "
                       f"{cycles} cycles, SFDR {value:.1f} dB (worst spur in bin {worst})")
        axis.grid(True, linewidth=0.3)
    axes[-1, 0].set_xlabel("frequency (MHz)")
    save(figure, "sfdr.png", f"model at {CORNER}: long-record spectrum of the held "
         "array voltage, Verilog-A model", label)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate at tt and draw doc/plots/*.png.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--no-sim", action="store_true",
                        help="draw from the runs already in build/plots")
    parser.add_argument("--model-run", type=Path,
                        help="draw the SFDR plot from this model run folder, which "
                             "holds sfdr_fast.txt, sfdr_slow.txt and its log")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    (ROOT / PLOTS).mkdir(parents=True, exist_ok=True)
    config, limits = load_config()
    names = [bench["name"] for bench in config.get("bench", [])]
    failures = []

    # psrr runs apart, because --samples would add a mismatch pair to every bench
    benches_out = OUT / CORNER
    psrr_out = OUT / "psrr"
    benches = list(BENCHES)
    if "model" in names and args.model_run is None:
        benches.append("model")
    if not args.no_sim:
        for run, out, samples in [(benches, benches_out, None), (["psrr"], psrr_out, 2)]:
            failure = simulate(run, out, args.jobs, samples)
            if failure:
                failures.append(failure)

    plots = [
        ("step_settling.png", lambda: plot_settling(config, limits, benches_out)),
        ("loop_gain.png", lambda: plot_loop(config, benches_out)),
        ("thd_spectrum.png", lambda: plot_thd(config, benches_out)),
        ("noise_density.png", lambda: plot_noise(benches_out)),
        ("psrr.png", lambda: plot_psrr(config, limits, psrr_out)),
        ("startup.png", lambda: plot_startup(benches_out)),
    ]
    if args.model_run is not None:
        folder = args.model_run.resolve()
        label = f"model run in {args.model_run}"
        plots.append(("sfdr.png", lambda: plot_sfdr(folder, label)))
    elif "model" in names:
        label = caption(benches_out, "model", design="Verilog-A model fitted to the "
                        "extracted core")
        plots.append(("sfdr.png", lambda: plot_sfdr(run_folder(benches_out, "model"),
                                                     label)))
    else:
        failures.append(f"sfdr.png: there is no bench 'model' in {CONFIG}, so the "
                        "long-record SFDR spectrum cannot be simulated or drawn")

    for name, draw in plots:
        try:
            draw()
        except (PlotError, MeasureError, OSError, ValueError,
                argparse.ArgumentTypeError) as error:
            failures.append(f"{name}: {error}")

    for failure in failures:
        print(f"plots.py: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
