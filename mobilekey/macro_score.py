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

# Cycles of a command before the VALID edge. An evaluation is reset, release
# and strobe, a read is its strobe cycle alone, and a wake adds settle.
EVALUATION_CYCLES = 3
READ_CYCLES = 1
SETTLE_CYCLES = 1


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


def score(events, waves):
    figures = {}
    releases = [event[1] for event in events if event[0] == "release"]
    evaluations = [event for event in events if event[0] == "eval"]
    if not releases:
        raise BenchError("no release in the event log")
    if len(evaluations) < 2:
        raise BenchError("fewer than two evaluations in the event log")

    # Function. A row 0 read bit counts only where its evaluation agreed, the
    # row 1 read just before it agreed, and it returns that evaluation's bit,
    # so neither a missing strobe nor a read that flips a cell can agree.
    reads_agreeing = 0
    evaluation_agreeing = 0
    evaluation_mask = {}
    last_response = {}
    row1_mask = 0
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
            if row == 0 and evaluation_mask[0] == ALL_BITS and release_index not in first_good:
                first_good[release_index] = event[1]
        elif event[0] == "read" and event[2] == 1:
            bits, settled = settled_bits(waves, event[1] - CAPTURE_LEAD, row=1)
            row1_mask = agreeing(event[3], bits, settled)
            if 1 in last_response:
                difference = bit_count(event[3] ^ last_response[1])
                row1_diff = difference if row1_diff is None else max(row1_diff, difference)
        elif event[0] == "read" and event[2] == 0:
            bits, settled = settled_bits(waves, event[1] - CAPTURE_LEAD)
            held = ~(event[3] ^ last_response[0]) & ALL_BITS if 0 in last_response else 0
            reads_agreeing += bit_count(agreeing(event[3], bits, settled)
                                        & evaluation_mask.get(0, 0) & row1_mask & held)
            row1_mask = 0

    figures["reads_agreeing"] = reads_agreeing
    figures["evaluation_agreeing"] = evaluation_agreeing

    # Every read of row 1 after its own evaluation, worst case
    if row1_diff is None:
        raise BenchError("no read of row 1 follows an evaluation of row 1")
    figures["row1_read_diff_bits"] = row1_diff

    # First correct response of row 0 after each release. Left out, so that
    # the wake row fails, when none was right.
    if 0 in first_good:
        figures["wake_ns"] = (first_good[0] - releases[0]) * 1e9
    else:
        print("macro_score: no evaluation response agreed with the settled cells; "
              "wake_ns is not given", file=sys.stderr)
    if len(releases) > 1 and 1 in first_good:
        figures["wake_second_ns"] = (first_good[1] - releases[1]) * 1e9

    # First challenge again after the last power-down
    again = [event for event in evaluations if event[1] > releases[-1]]
    if len(releases) < 2 or not again:
        raise BenchError("no evaluation after a second release")
    if again[0][2:4] != evaluations[0][2:4]:
        raise BenchError("the evaluation after the second release is not the first challenge")
    figures["reevaluation_diff_bits"] = bit_count(evaluations[0][4] ^ again[0][4])

    # Wake, evaluation and the first read, up to the end of the read's capture
    # cycle. Only the costliest class may stand for the row.
    if branches(evaluations[0][3]) != (2, 2):
        raise BenchError(f"the wake evaluates {evaluations[0][3]:02x}, not a challenge "
                         "with two branches in every network")
    first_read = next((event[1] for event in events if event[0] == "read"), None)
    if first_read is None or first_read > releases[1]:
        raise BenchError("no read between the first and the second release")
    energy = supply_energy(waves, releases[0], first_read + CLOCK_PERIOD)
    figures["energy_pj_per_bit"] = energy / COLUMNS * 1e12

    # Costliest evaluation of each class, and of a read
    classes = {}
    for event in evaluations:
        up, down = branches(event[3])
        start = event[1] - EVALUATION_CYCLES * CLOCK_PERIOD
        energy = supply_energy(waves, start, event[1] + CLOCK_PERIOD)
        name = f"energy_eval_up{up}_down{down}_pj"
        classes[name] = max(classes.get(name, 0.0), energy * 1e12)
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
