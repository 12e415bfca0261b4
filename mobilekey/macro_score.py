# ==============================================================================
# macro_score.py -- figures of the macro bench
# ==============================================================================

import os
import sys

import numpy as np

from mobilekey.rawfile import read_raw, value_at

COLUMNS = 16
ALL_BITS = (1 << COLUMNS) - 1
SETTLED_SHARE = 0.8
CLOCK_PERIOD = 20e-9

# Sampled just ahead of the capture edge, before the strobe falls
CAPTURE_LEAD = 0.2e-9

# The strobe rises at mid-cycle, half a period before the capture edge
STROBE_LEAD = 10e-9

# Eight challenges of row 0, each read twice after a read of row 1
FUNCTION_READS = 16
REGENERATED_SHARE = 0.2

# Cycles of a command before the VALID edge. An evaluation is reset, release
# and strobe, a read is its strobe cycle alone, and a wake adds settle.
EVALUATION_CYCLES = 3
READ_CYCLES = 1
SETTLE_CYCLES = 1


# Cells decide from the fall of DIS until the strobe of the resolve cycle,
# where the deck's time points must be fine
RELEASE_WINDOW = 19.5e-9


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_events(path):
    events = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                kind = fields[0]
                time = float(fields[1]) * 1e-9
                if kind == "eval":
                    if len(fields) != 5:
                        raise ValueError(kind)
                    events.append((kind, time, int(fields[2]), int(fields[3], 16),
                                   int(fields[4], 16)))
                elif kind == "read":
                    if len(fields) != 4:
                        raise ValueError(kind)
                    events.append((kind, time, int(fields[2]), int(fields[3], 16)))
                elif kind in ("release", "first_valid", "power_down", "done"):
                    events.append((kind, time))
                elif kind == "refused":
                    if len(fields) != 3:
                        raise ValueError(kind)
                    events.append((kind, time, int(fields[2])))
                elif kind == "error":
                    events.append((kind, time, int(fields[2], 16)))
                else:
                    raise ValueError(kind)
            except (ValueError, IndexError):
                raise BenchError(f"{path}:{number}: unreadable event line: {line.strip()}")
    if not any(event[0] == "done" for event in events):
        raise BenchError(f"{path}: the command sequence did not finish")
    return events


def cell_nodes(column, row=0, waves=None):
    """Q and QB of a full cell; the extracted tile names them xcellRC_q instead of xcellRC.q."""
    tile, side = divmod(column, 2)
    base = f"v(xcore.xarray.xtile{tile}.xcell{row}{side}"
    schematic = (base + ".q)", base + ".qb)")
    extracted = (base + "_q)", base + "_qb)")
    if waves is not None and schematic[0] not in waves and extracted[0] in waves:
        return extracted
    return schematic


def branches(challenge):
    """Pull-up and pull-down branches per side of a challenge."""
    return bin(challenge & 0x3).count("1"), bin((challenge >> 4) & 0x3).count("1")


def class_name(challenge):
    up, down = branches(challenge)
    return f"energy_eval_up{up}_down{down}_pj"


def bit_count(value):
    return bin(value).count("1")


# ------------------------------------------------------------------------------
# Cell state and scoring
# ------------------------------------------------------------------------------

def settled_bits(waves, when, row=0):
    """Bits of a full row at 'when', and the mask of cells settled to 80 % of VVDD."""
    time = waves["time"]
    supply = value_at(time, waves["v(xcore.vvdd)"], when)
    bits = 0
    settled = 0
    for column in range(COLUMNS):
        q_name, qb_name = cell_nodes(column, row, waves)
        difference = value_at(time, waves[q_name], when) - value_at(time, waves[qb_name], when)
        if difference > 0:
            bits |= 1 << column
        if abs(difference) > SETTLED_SHARE * supply:
            settled |= 1 << column
    return bits, settled


def sense_nodes(column):
    """Regenerative nodes of a column's StrongARM latch."""
    return f"v(xcore.xsa{column}.sn)", f"v(xcore.xsa{column}.rn)"


def strobed_columns(waves, capture):
    """Mask of columns whose latch was reset before the strobe and regenerated
    during it, for the strobe cycle that ends at 'capture'."""
    time = waves["time"]
    strobe = capture - STROBE_LEAD
    span = (time >= strobe) & (time <= capture - CAPTURE_LEAD)
    if not span.any():
        raise BenchError(f"no time point in the strobe before {capture * 1e9:.1f} ns")
    supply = value_at(time, waves["v(xcore.vvdd)"], strobe)
    mask = 0
    for column in range(COLUMNS):
        set_node, reset_node = (waves[name] for name in sense_nodes(column))
        ready = min(value_at(time, set_node, strobe), value_at(time, reset_node, strobe))
        low = min(set_node[span].min(), reset_node[span].min())
        if ready > SETTLED_SHARE * supply and low < REGENERATED_SHARE * supply:
            mask |= 1 << column
    return mask


def agreeing(response, bits, settled):
    """Mask of bits that equal a settled cell."""
    return ~(response ^ bits) & settled & ALL_BITS


def supply_energy(waves, start, stop):
    """Energy drawn from VDD between two times, in joules."""
    time = waves["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"energy window {start * 1e9:.1f} to {stop * 1e9:.1f} ns "
                         "lies outside the run")
    window = (time >= start) & (time <= stop)
    power = -waves["v(vdd)"][window] * waves["i(vdd)"][window]
    return np.trapezoid(power, time[window])


def lowest_supply(waves, start, stop):
    time = waves["time"]
    span = (time >= start) & (time <= stop)
    if not span.any():
        raise BenchError(f"no VVDD sample between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return waves["v(xcore.vvdd)"][span].min()


def crossings(time, values, level, rising):
    """Times at which a waveform first passes a level, rising or falling."""
    above = values > level
    indices = np.nonzero(above[1:] != above[:-1])[0] + 1
    return [time[index] for index in indices if above[index] == rising]


def largest_step(time, windows):
    """Largest time step that reaches into any (start, stop) window."""
    largest = 0.0
    for start, stop in windows:
        first = max(np.searchsorted(time, start, side="right") - 1, 0)
        last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
        if last <= first:
            raise BenchError(f"no time point near the window at {start * 1e9:.1f} ns")
        largest = max(largest, float(np.diff(time[first:last + 1]).max()))
    return largest


def decision_step(waves, supply):
    """Largest time step from each fall of DIS to the strobe that follows, in seconds."""
    time = waves["time"]
    releases = crossings(time, waves["v(dis)"], supply / 2, rising=False)
    if not releases:
        raise BenchError("no fall of DIS in the run")
    return largest_step(time, [(start, start + RELEASE_WINDOW) for start in releases])


def decision_end(waves, start, stop, row):
    """Time after 'start' by which every cell of a row had decided: its last
    sign change of Q - QB, or its first pass beyond 80 % of VVDD across its
    nodes, whichever is later; the whole span where a cell never passed."""
    time = waves["time"]
    span = (time >= start) & (time <= stop)
    if span.sum() < 2:
        raise BenchError(f"no time points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    times = time[span]
    supply = waves["v(xcore.vvdd)"][span]
    latest = times[0]
    for column in range(COLUMNS):
        q_name, qb_name = cell_nodes(column, row, waves)
        difference = waves[q_name][span] - waves[qb_name][span]
        apart = np.nonzero(np.abs(difference) > SETTLED_SHARE * supply)[0]
        if not apart.size:
            return stop - start
        latest = max(latest, times[apart[0]])
        turns = np.nonzero(np.signbit(difference[1:]) != np.signbit(difference[:-1]))[0]
        if turns.size:
            latest = max(latest, times[turns[-1] + 1])
    return latest - start


def decision_time(events, waves, supply):
    """Longest time from a fall of DIS to the decision of the row it evaluates, in seconds."""
    time = waves["time"]
    releases = crossings(time, waves["v(dis)"], supply / 2, rising=False)
    evaluations = [event for event in events if event[0] == "eval"]
    longest = 0.0
    for start in releases:
        following = [event for event in evaluations if event[1] > start]
        if not following:
            raise BenchError(f"no evaluation follows the fall of DIS at {start * 1e9:.1f} ns")
        event = following[0]
        longest = max(longest, decision_end(waves, start, event[1] - CAPTURE_LEAD, event[2]))
    return longest


def score(events, waves):
    figures = {}
    releases = [event[1] for event in events if event[0] == "release"]
    evaluations = [event for event in events if event[0] == "eval"]
    if not releases:
        raise BenchError("no release in the event log")
    if len(evaluations) < 2:
        raise BenchError("fewer than two evaluations in the event log")

    # Function. The reads of row 0 that follow a read of row 1 after each
    # evaluation of row 0 are scored. A bit counts only where its evaluation
    # agreed, its column's latch regenerated in that read's own strobe, and it
    # returns that evaluation's bit, so neither a missing strobe nor a read
    # that flips a cell can agree.
    reads_agreeing = 0
    function_reads = 0
    scoring = False
    evaluation_agreeing = 0
    evaluation_mask = {}
    last_response = {}
    row1_diff = None
    first_good = {}
    release_index = -1
    for event in events:
        if event[0] == "release":
            release_index += 1
        elif event[0] == "eval":
            row, response = event[2], event[4]
            bits, settled = settled_bits(waves, event[1] - CAPTURE_LEAD, row)
            evaluation_mask[row] = agreeing(response, bits, settled)
            last_response[row] = response
            evaluation_agreeing += bit_count(evaluation_mask[row])
            if row == 0:
                scoring = False
            if row == 0 and evaluation_mask[0] == ALL_BITS and release_index not in first_good:
                first_good[release_index] = event[1]
        elif event[0] == "read" and event[2] == 1:
            scoring = 0 in last_response
            if 1 in last_response:
                difference = bit_count(event[3] ^ last_response[1])
                row1_diff = difference if row1_diff is None else max(row1_diff, difference)
        elif event[0] == "read" and event[2] == 0 and scoring:
            bits, settled = settled_bits(waves, event[1] - CAPTURE_LEAD)
            held = ~(event[3] ^ last_response[0]) & ALL_BITS
            reads_agreeing += bit_count(agreeing(event[3], bits, settled)
                                        & evaluation_mask[0] & held
                                        & strobed_columns(waves, event[1]))
            function_reads += 1

    if function_reads != FUNCTION_READS:
        raise BenchError(f"{function_reads} reads of row 0 follow a read of row 1, "
                         f"not {FUNCTION_READS}")
    figures["reads_agreeing"] = reads_agreeing
    figures["evaluation_agreeing"] = evaluation_agreeing

    # Share of ones over the evaluations, which a head start common to every
    # cell pulls away from 50 %
    ones = sum(bit_count(event[4]) for event in evaluations)
    figures["ones_share_pct"] = 100.0 * ones / (COLUMNS * len(evaluations))
    row1 = [event for event in evaluations if event[2] == 1]
    if row1:
        figures["ones_share_row1_pct"] = 100.0 * sum(bit_count(event[4]) for event in row1) \
            / (COLUMNS * len(row1))

    # Every read of row 1 after its own evaluation, worst case
    if row1_diff is None:
        raise BenchError("no read of row 1 follows an evaluation of row 1")
    figures["row1_read_diff_bits"] = row1_diff

    # First correct response of row 0 after each release, the later of the
    # two wakes. Left out, so that the wake row fails, when one was never right.
    for index, name in enumerate(("wake_first_ns", "wake_second_ns")):
        if index < len(releases) and index in first_good:
            figures[name] = (first_good[index] - releases[index]) * 1e9
    if "wake_first_ns" in figures and "wake_second_ns" in figures:
        figures["wake_ns"] = max(figures["wake_first_ns"], figures["wake_second_ns"])
    else:
        print("macro_score: a wake gave no evaluation response that agreed with the settled "
              "cells; wake_ns is not given", file=sys.stderr)

    # The second wake's challenge again, against its evaluation before the
    # power-down
    again = [event for event in evaluations if event[1] > releases[-1]]
    if len(releases) < 2 or not again:
        raise BenchError("no evaluation after a second release")
    before = [event for event in evaluations
              if event[1] < releases[-1] and event[2:4] == again[0][2:4]]
    if not before:
        raise BenchError("the challenge evaluated after the second release was not evaluated "
                         "before it")
    figures["reevaluation_diff_bits"] = bit_count(before[-1][4] ^ again[0][4])

    # A READ of a row not evaluated since the wake must be refused
    late_reads = [event for event in events
                  if event[0] in ("read", "refused") and event[1] > releases[-1]]
    if not late_reads or late_reads[0][0] != "refused":
        raise BenchError("the first read after the second release was not refused")

    # Costliest evaluation of each class, and of a read
    classes = {}
    for event in evaluations:
        start = event[1] - EVALUATION_CYCLES * CLOCK_PERIOD
        energy = supply_energy(waves, start, event[1] + CLOCK_PERIOD)
        name = class_name(event[3])
        classes[name] = max(classes.get(name, 0.0), energy * 1e12)

    # Wake, evaluation and the first read, up to the end of the read's capture
    # cycle. Where another class measured costlier than the wake's, the
    # difference is added, so the row always stands on the costliest class.
    first_read = next((event for event in events if event[0] == "read"), None)
    if first_read is None or first_read[1] > releases[1]:
        raise BenchError("no read between the first and the second release")
    if first_read[2] != evaluations[0][2]:
        raise BenchError("the first read after the wake is not of the row it evaluated")
    energy = supply_energy(waves, releases[0], first_read[1] + CLOCK_PERIOD) * 1e12
    shortfall = max(classes.values()) - classes[class_name(evaluations[0][3])]
    figures["energy_pj_per_bit"] = (energy + shortfall) / COLUMNS
    figures["energy_class_shortfall_pj"] = shortfall

    # The wake alone, up to the first reset
    wake_end = evaluations[0][1] - EVALUATION_CYCLES * CLOCK_PERIOD
    figures["energy_wake_pj"] = supply_energy(waves, releases[0], wake_end) * 1e12
    if len(classes) != 4:
        raise BenchError(f"the run evaluates {len(classes)} of the 4 challenge classes")
    figures.update(sorted(classes.items()))
    figures["energy_read_pj"] = max(
        supply_energy(waves, event[1] - READ_CYCLES * CLOCK_PERIOD,
                      event[1] + CLOCK_PERIOD) * 1e12
        for event in events if event[0] == "read")

    # Lowest VVDD over settle, reset and release, before the strobe cycle
    wake_evaluations = set()
    for release in releases:
        following = [event[1] for event in evaluations if event[1] > release]
        if following:
            wake_evaluations.add(following[0])
    lowest = {}
    for event in evaluations:
        cycles = EVALUATION_CYCLES + (SETTLE_CYCLES if event[1] in wake_evaluations else 0)
        start = event[1] - cycles * CLOCK_PERIOD
        low = lowest_supply(waves, start, event[1] - CLOCK_PERIOD)
        name = f"vvdd_release_min_up{branches(event[3])[0]}_v"
        lowest[name] = min(lowest.get(name, np.inf), low)
    figures["vvdd_release_min_v"] = min(lowest.values())
    figures.update(sorted(lowest.items()))

    figures["decision_step_max_ns"] = decision_step(waves, waves["v(vdd)"][0]) * 1e9
    figures["decision_time_max_ns"] = decision_time(events, waves, waves["v(vdd)"][0]) * 1e9
    figures["time_points"] = len(waves["time"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        events = read_events(os.path.join(folder, "macro_events.txt"))
        waves = read_raw(os.path.join(folder, "macro.raw"))
        if "v(vdd)" not in waves:
            raise BenchError("macro.raw lacks v(vdd)")
        figures = score(events, waves)
    except KeyError as error:
        print(f"macro_score: macro.raw lacks the vector {error}", file=sys.stderr)
        return 1
    except (OSError, BenchError, ValueError) as error:
        print(f"macro_score: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
