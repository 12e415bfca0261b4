# ==============================================================================
# stimulus.py -- writes the PWL schedule of the stats bench
# ==============================================================================

import sys

from mobilekey.challenges import legal_challenges

SETTLE_NS = 20.0
WORDLINE_ON_NS = 5.0
HALF_NS = 10.0
EDGE_NS = 0.1
SAMPLE_BEFORE_NS = 0.2
RESET_LINES = 0b1111_0000
START_LINES = 0b0101_0101

# ------------------------------------------------------------------------------
# Evaluation phases, one entry per half-cycle
# ------------------------------------------------------------------------------

# Each half-cycle gives (lines, SEL, DIS, PRE_B, RAIL); lines is "reset" or
# "challenge". The response is sampled at the end of the last half-cycle.
PHASES = {
    # challenge under the clamp, release by DIS with the wordline high
    "clamp": (
        ("reset",     1, 1, 1, 0),
        ("challenge", 1, 1, 1, 0),
        ("challenge", 1, 0, 1, 0),
        ("challenge", 1, 0, 1, 0),
    ),
    # row rail low from mid-reset, DIS falls, the rail rises half a cycle later
    "bitline": (
        ("reset",     1, 1, 1, 0),
        ("challenge", 1, 1, 1, 1),
        ("challenge", 1, 0, 1, 1),
        ("challenge", 1, 0, 1, 0),
        ("challenge", 1, 0, 1, 0),
    ),
    # wordline falls at the end of reset while DIS clamps the bitlines, DIS
    # falls and the rail rises with the precharge, then an ordinary read
    "wordline": (
        ("reset",     1, 1, 1, 0),
        ("challenge", 1, 1, 1, 1),
        ("challenge", 0, 1, 1, 1),
        ("challenge", 0, 0, 0, 0),
        ("challenge", 1, 0, 1, 0),
    ),
}

RELEASE = "wordline"

# Forced time points while the cells decide, as (edge, from, to, spacing) in ns
# after the edge: the wordline's fall, which sets the level from which the nodes
# float, and DIS falling with the rail rising, until every cell has turned for
# the last time. ngspice restarts its step at a tenth of the spacing after each
# corner, so a spacing gives steps of 0.1 to about 0.5 of it. With 0.5 ns steps
# at the wordline edge the floating nodes of one cell came out 20 mV apart
# between two runs that differed only in their step sequence.
DECISION_POINTS = (("sel", 0.1, 0.9, 0.04), ("dis", 0.1, 5.1, 0.25))

SIGNALS = ("sel", "dis", "pre_b", "rail")
SOURCES = {"sel": "VSEL sel_s", "dis": "VDIS dis_s", "pre_b": "VPRE pre_b_s", "rail": "VRAIL rail_s"}


def schedule(release=RELEASE, challenges=None):
    """Control states in time order, the sample time of each challenge, and the stop time.

    events holds (time, lines, {signal: level}); samples holds (challenge, time) in ns.
    challenges defaults to the 25 legal ones in order.
    """
    phases = PHASES[release]
    events = [(0.0, START_LINES, {"sel": 0, "dis": 1, "pre_b": 1, "rail": 0}),
              (WORDLINE_ON_NS, START_LINES, {"sel": 1, "dis": 1, "pre_b": 1, "rail": 0})]
    samples = []
    time = SETTLE_NS
    for challenge in legal_challenges() if challenges is None else challenges:
        for lines, sel, dis, pre_b, rail in phases:
            word = RESET_LINES if lines == "reset" else challenge
            events.append((time, word, {"sel": sel, "dis": dis, "pre_b": pre_b, "rail": rail}))
            time += HALF_NS
        samples.append((challenge, time - SAMPLE_BEFORE_NS))
    events.append((time, START_LINES, {"sel": 1, "dis": 1, "pre_b": 1, "rail": 0}))
    return events, samples, time + 2 * SAMPLE_BEFORE_NS


def windows(release=RELEASE, challenges=None):
    """(challenge, start, end) in ns of each evaluation, for the energy per evaluation."""
    length = len(PHASES[release]) * HALF_NS
    _, samples, _ = schedule(release, challenges)
    return [(challenge, time + SAMPLE_BEFORE_NS - length, time + SAMPLE_BEFORE_NS)
            for challenge, time in samples]


def falling_edge(signal, release=RELEASE):
    """Time in ns after the start of an evaluation at which signal falls."""
    phases = PHASES[release]
    column = 1 + SIGNALS.index(signal)
    for index in range(1, len(phases)):
        if phases[index - 1][column] == 1 and phases[index][column] == 0:
            return index * HALF_NS
    raise ValueError(f"{signal} does not fall in the {release} evaluation")


def decision_points(starts, spans=DECISION_POINTS, release=RELEASE):
    """Corner times in ns of the forced time points of evaluations that start at starts."""
    times = []
    for start in starts:
        for signal, begin, end, spacing in spans:
            edge = start + falling_edge(signal, release)
            count = int(round((end - begin) / spacing))
            times += [edge + begin + index * spacing for index in range(count + 1)]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the spans of forced time points overlap or run backwards")
    return times


def tick_source(times):
    """A dummy source with a corner at each time, through 1 Mohm to ground."""
    points = " ".join(f"{time:.4f}n {index % 2}u" for index, time in enumerate(times, 1))
    return [f"VTICK tick 0 pwl(0n 0u {points})", "RTICK tick 0 1meg"]


def pwl(points):
    return " ".join(f"{t:g}n {level}" for t, level in points)


def steps(changes, first):
    """PWL points of a level that steps to each (time, level) in changes."""
    points = [(0, f"{{vsupply*{first}}}")]
    level = first
    for time, new in changes:
        if new != level:
            points.append((time, f"{{vsupply*{level}}}"))
            points.append((time + EDGE_NS, f"{{vsupply*{new}}}"))
            level = new
    return points


def write(handle, skew_ns=0.0, release=RELEASE):
    """skew_ns moves the side A pull-up lines earlier and side B later (negative: the reverse)."""
    events, samples, _ = schedule(release)
    print("* Generated by mobilekey/stimulus.py; do not edit.", file=handle)
    print(f".param stimulus_release_{release} = 1", file=handle)
    for line in range(8):
        shift = {0: -skew_ns / 2, 1: -skew_ns / 2, 2: skew_ns / 2, 3: skew_ns / 2}.get(line, 0.0)
        changes = [(time + shift if time > 0 else time, (lines >> line) & 1)
                   for time, lines, _ in events]
        print(f"VLINE{line} line{line}_s 0 pwl({pwl(steps(changes, (START_LINES >> line) & 1))})",
              file=handle)
    for signal in SIGNALS:
        changes = [(time, levels[signal]) for time, _, levels in events]
        print(f"{SOURCES[signal]} 0 pwl({pwl(steps(changes, events[0][2][signal]))})", file=handle)
    starts = [start for _, start, _ in windows(release)]
    for line in tick_source(decision_points(starts, release=release)):
        print(line, file=handle)
    for challenge, time in samples:
        print(f"* sample {challenge:08b} {time:g}n", file=handle)


if __name__ == "__main__":
    write(sys.stdout, float(sys.argv[1]) if len(sys.argv) > 1 else 0.0)
