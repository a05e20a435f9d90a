#!/usr/bin/env python3
# ==============================================================================
# plot_refkick.py    reference error at the SAR decisions, from a run
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from doc.plots import PlotError, new_figure, plt, save      # noqa: E402
from measure.refkick import read_decisions                 # noqa: E402
from measure.wrdata import MeasureError, read               # noqa: E402

RUN = ROOT / "build/signoff/refbuf/spec/ref_kick/tt"
DECISIONS = ROOT / "benches/refbuf/kick_decisions.txt"
LIMIT_MV = 0.415
IDLE_S = (500e-9, 1000e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decision-error plot of the kick bench.")
    parser.add_argument("--folder", type=Path, default=RUN, help="the bench's run folder")
    parser.add_argument("--run", required=True, help="the command that made the run")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        table = read(args.folder / "kick.txt", "time")
        decisions = read_decisions(DECISIONS)
    except (MeasureError, OSError) as error:
        print(f"plot_refkick: {error}", file=sys.stderr)
        return 1

    time = table.scale
    span = table.real("v(vrefp)-v(vrefn)")
    idle = (time > IDLE_S[0]) & (time < IDLE_S[1])
    if np.count_nonzero(idle) < 2:
        print("plot_refkick: no idle window in the run", file=sys.stderr)
        return 1
    error_mv = (span - np.mean(span[idle])) * 1e3
    instants = decisions["decision"]
    at_decisions = np.interp(instants, time, error_mv)
    worst = int(np.argmax(np.abs(at_decisions)))
    frame = decisions["frame"][worst]
    rows = decisions["frame"] == frame
    start = decisions["hold"][rows][0] - 5e-9
    stop = start + 130e-9

    figure, axes = new_figure(2, 1)
    top, bottom = axes[0][0], axes[1][0]
    shown = (time >= start) & (time <= stop)
    top.plot((time[shown] - start) * 1e9, error_mv[shown], color="C0")
    top.plot((instants[rows] - start) * 1e9, at_decisions[rows], "o", color="C3", markersize=3,
             label="decision instants")
    for level in (LIMIT_MV, -LIMIT_MV):
        top.axhline(level, color="0.4", linestyle="--", linewidth=0.7)
    top.set_ylim(-10 * LIMIT_MV, 10 * LIMIT_MV)
    top.set_xlabel("time in the hold phase (ns)")
    top.set_ylabel("span error (mV)")
    top.set_title(f"code {int(decisions['code'][worst])}, the conversion with the worst decision")
    top.legend(loc="lower right")

    bottom.plot(np.arange(len(instants)), np.abs(at_decisions), ".", color="C0")
    bottom.axhline(LIMIT_MV, color="0.4", linestyle="--", linewidth=0.7, label="limit, 0.415 mV")
    bottom.set_yscale("log")
    bottom.set_xlabel("decision, nine conversions of ten bits")
    bottom.set_ylabel("|span error| (mV)")
    bottom.legend(loc="lower right")
    try:
        save(figure, "ref_kick.png", "VREFP - VREFN against the idle span at the SAR decisions",
             f"{args.run} at commit {args.commit}, run folder {args.folder.name}; "
             "reference buffer as schematics at tt")
    except (OSError, PlotError) as error:
        print(f"plot_refkick: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
