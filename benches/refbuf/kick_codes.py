# ==============================================================================
# kick_codes.py    switch controls and decisions of the kick bench
# ==============================================================================
import argparse
import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CONTROLS = "kick_controls.spice"
DECISIONS = "kick_decisions.txt"

# converter
BITS = 10
VREF = 1.2
SPAN = 0.708 * VREF
LSB = 2 * SPAN / 2 ** BITS
WEIGHTS = [str(bit) for bit in range(BITS - 1, -1, -1)] + ["d"]

# frame, in ns
IDLE        = 1000.0
PERIOD      = 200.0
TRACK       = 80.0
SAMPLE_LEAD = 2.0
BIT_PERIOD  = 10.0
DECIDE      = 9.0
EDGE        = 0.2
GAP         = 0.1
INPUT_EDGE  = 1.0

# codes
SEED = 20240611
RANDOM_CODES = 4
FIXED_CODES = [
    0b1111111111,
    0b1000000000,
    0b0111111111,
    0b1010101010,
    0b0101010101,
]


# ------------------------------------------------------------------------------
# Codes and the ideal search
# ------------------------------------------------------------------------------

def codes():
    # random() is the one part of the module whose sequence is kept across
    # Python versions, so the codes are drawn from it rather than randrange
    generator = random.Random(SEED)
    drawn = [int(generator.random() * 2 ** BITS) for _ in range(RANDOM_CODES)]
    return FIXED_CODES + drawn


def differential_input(code):
    """Centre of the code, VINP - VINN in V."""
    return (code + 0.5) * LSB - SPAN


def search(vin):
    """Trials of an ideal conventional SAR on the held input.

    Returns (bit, trial, keep) per bit cycle, MSB first. The comparator sees
    VCMPP - VCMPN proportional to trial * LSB - SPAN - vin, and the trial
    weight is kept where that is negative.
    """
    result = 0
    steps = []
    for bit in range(BITS - 1, -1, -1):
        trial = result | (1 << bit)
        keep = trial * LSB - SPAN - vin < 0
        if keep:
            result = trial
        steps.append((bit, trial, keep))
    return steps


def converted(steps):
    return sum(1 << bit for bit, _, keep in steps if keep)


# ------------------------------------------------------------------------------
# Switch timeline
# ------------------------------------------------------------------------------

class Switch:
    """One gate: its on and off requests, each the start of an edge.

    A request to close starts EDGE + GAP after the time given, so every
    break edge has ended before a make edge on the same plate begins.
    """

    def __init__(self, node, active_low, closed):
        self.node = node
        self.active_low = active_low
        self.closed = closed
        self.initial = closed
        self.events = []

    def open(self, time):
        if self.closed:
            self.events.append((time, False))
            self.closed = False

    def close(self, time):
        if not self.closed:
            self.events.append((time + EDGE + GAP, True))
            self.closed = True

    def level(self, closed):
        return "{vdd}" if closed != self.active_low else "0"

    def points(self):
        points = [(0.0, self.level(self.initial))]
        state = self.initial
        for time, closed in sorted(self.events):
            points.append((time, self.level(state)))
            points.append((time + EDGE, self.level(closed)))
            state = closed
        return points


def plate_switches(side):
    """Gates of one side's plates: UP to REFP (PMOS), DN to REFN (NMOS)."""
    return {weight: (Switch(f"up{side}{weight}", True, False),
                     Switch(f"dn{side}{weight}", False, False))
            for weight in WEIGHTS}


def frames(code_list):
    track = [Switch("trk", False, True), Switch("trkb", True, True)]
    sample = [Switch("smp", False, True), Switch("smpb", True, True)]
    sides = {"p": plate_switches("p"), "n": plate_switches("n")}
    decisions = []

    for frame, code in enumerate(code_list):
        start = IDLE + frame * PERIOD
        hold = start + TRACK
        steps = search(differential_input(code))

        # bottom-plate sampling
        for switch in sample:
            switch.open(hold - SAMPLE_LEAD)
        for switch in track:
            switch.open(hold)

        # P side's plates all to REFN, N side's all to REFP
        for weight in WEIGHTS:
            sides["p"][weight][1].close(hold)
            sides["n"][weight][0].close(hold)

        # trials, each returned with the next edge if rejected
        rejected = None
        for index, (bit, trial, keep) in enumerate(steps):
            edge = hold + (index + 1) * BIT_PERIOD
            weight = str(bit)
            for side, (towards, away) in (("p", (0, 1)), ("n", (1, 0))):
                switches = sides[side]
                switches[weight][away].open(edge)
                switches[weight][towards].close(edge)
                if rejected is not None:
                    switches[rejected][towards].open(edge)
                    switches[rejected][away].close(edge)
            rejected = None if keep else weight
            decisions.append((frame, code, bit, hold, edge, edge + DECIDE, -1 if keep else 1))
        if rejected is not None:
            edge = hold + (BITS + 1) * BIT_PERIOD
            for side, (towards, away) in (("p", (0, 1)), ("n", (1, 0))):
                sides[side][rejected][towards].open(edge)
                sides[side][rejected][away].close(edge)

        # next track phase
        if frame + 1 < len(code_list):
            end = start + PERIOD
            for switches in sides.values():
                for pair in switches.values():
                    for switch in pair:
                        switch.open(end)
            for switch in track + sample:
                switch.close(end)

    groups = [("track and sample gates", track + sample)]
    for side, label in (("p", "P side plates"), ("n", "N side plates")):
        groups.append((label, [sides[side][weight][0] for weight in WEIGHTS]
                       + [sides[side][weight][1] for weight in WEIGHTS]))
    return groups, decisions


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def nanoseconds(time):
    text = f"{time:.3f}".rstrip("0").rstrip(".")
    return f"{text}n"


def pwl(name, node, points, per_line=4):
    pairs = [f"{nanoseconds(time)} {value}" for time, value in points]
    lines = [f"{name:<8} {node:<6} 0 pwl("]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[first:first + per_line]))
    lines[-1] += ")"
    return lines


def input_points(code_list, sign):
    # each side's input as a fraction of the buffer's span, which the bench
    # scales by the span itself, so a span gain error moves no decision
    def level(code):
        return f"{sign * differential_input(code) / (2 * SPAN):+.7f}"

    points = [(0.0, level(code_list[0]))]
    for frame in range(1, len(code_list)):
        start = IDLE + frame * PERIOD
        points.append((start, level(code_list[frame - 1])))
        points.append((start + INPUT_EDGE, level(code_list[frame])))
    return points


def controls_text(code_list):
    groups, _ = frames(code_list)
    stop = IDLE + len(code_list) * PERIOD
    lines = [
        "* Generated by benches/refbuf/kick_codes.py. Do not edit this file; change",
        "* the script and run it again.",
        "* " + "=" * 78,
        f"* {CONTROLS}    switch controls and inputs of the kick bench",
        "* " + "=" * 78,
        "* codes: " + " ".join(str(code) for code in code_list),
        "",
        "* converting frames, for the transient and the current average",
        f".csparam kick_start={nanoseconds(IDLE)}",
        f".csparam kick_stop={nanoseconds(stop)}",
        "",
        "* sampled inputs, as fractions of the span",
    ]
    lines += pwl("vfracp", "fracp", input_points(code_list, 1))
    lines += pwl("vfracn", "fracn", input_points(code_list, -1))
    for label, switches in groups:
        lines += ["", f"* {label}"]
        for switch in switches:
            lines += pwl(f"v{switch.node}", switch.node, switch.points())
    return "\n".join(lines) + "\n"


def decisions_text(code_list):
    _, decisions = frames(code_list)
    lines = [
        "# Generated by benches/refbuf/kick_codes.py. Do not edit this file; change",
        "# the script and run it again.",
        "# " + "=" * 78,
        f"# {DECISIONS}    decision instants and comparator signs",
        "# " + "=" * 78,
        "# sign is that of v(cmpp) - v(cmpn) at the decision: -1 keeps the trial",
        f"{'frame':>5} {'code':>5} {'bit':>3} {'hold_ns':>9} {'edge_ns':>9} "
        f"{'decision_ns':>11} {'sign':>4}",
    ]
    for frame, code, bit, hold, edge, decision, sign in decisions:
        lines.append(f"{frame:>5} {code:>5} {bit:>3} {hold:>9.1f} {edge:>9.1f} "
                     f"{decision:>11.1f} {sign:>4}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the kick bench's controls "
                                                 "and decision list.")
    parser.add_argument("--out", type=Path, default=HERE,
                        help="folder for both files (default: beside this script)")
    args = parser.parse_args(argv)
    code_list = codes()
    for code in code_list:
        if converted(search(differential_input(code))) != code:
            sys.exit(f"the ideal search does not return code {code}")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / CONTROLS).write_text(controls_text(code_list))
    (args.out / DECISIONS).write_text(decisions_text(code_list))
    return 0


if __name__ == "__main__":
    sys.exit(main())
