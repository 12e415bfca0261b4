# ==============================================================================
# stats_score.py -- flip rates and Hamming distances of the stats bench
# ==============================================================================

import itertools
import os
import re
import sys

import numpy as np

from mobilekey.challenges import branches, legal_challenges
from mobilekey.rawfile import RawFileError, read_raw, value_at
from mobilekey.responses import challenge_distance_pct, flip_rate_pct, hamming, inter_instance_pct
from mobilekey.stimulus import PHASES, falling_edge, schedule, windows

COLUMNS = 16
HALF = COLUMNS // 2
ROW = "row"
CONDITIONS = ("nominal", "cold", "hot")
SETTLED_SHARE = 0.8
NOMINAL_SUPPLY = 1.8
PULL_UP_BITS = 0x0F


def responses(waves, samples):
    """Per challenge: (response word, settled mask) of the row."""
    time = waves["time"]
    words = []
    for _, when in samples:
        when *= 1e-9
        supply = value_at(time, waves["v(vvdd)"], when)
        bits = settled = 0
        for column in range(COLUMNS):
            q = value_at(time, waves[f"v(xcell{column}.q)"], when)
            qb = value_at(time, waves[f"v(xcell{column}.qb)"], when)
            if q > qb:
                bits |= 1 << column
            if abs(q - qb) > SETTLED_SHARE * supply:
                settled |= 1 << column
        words.append((bits, settled))
    return words


def flip_pct(reference, other):
    """Raw flip rate of two lists of (bits, settled mask); unsettled in either counts as flipped."""
    return flip_rate_pct([bits for bits, _ in reference], [bits for bits, _ in other], COLUMNS,
                         [a & b for (_, a), (_, b) in zip(reference, other)])


def halves_pct(words):
    """Mean distance between columns 0 to 7 and 8 to 15 of each response, two 8-cell instances."""
    return inter_instance_pct([word & 0xFF for word in words], [word >> HALF for word in words], HALF)


def half_ones_pct(words):
    """Share of ones of columns 0 to 7 and of columns 8 to 15 over all responses.

    A bias confined to one half cancels in halves_pct, so each half's share is
    printed and held on its own.
    """
    if not words:
        raise ValueError("no responses")
    for word in words:
        hamming(word, 0, COLUMNS)
    low = sum(bin(word & 0xFF).count("1") for word in words)
    high = sum(bin(word >> HALF).count("1") for word in words)
    bits = HALF * len(words)
    return 100.0 * low / bits, 100.0 * high / bits


def _by_challenge(words):
    """{challenge: word} of one row, which must answer every legal challenge exactly once."""
    table = dict(words)
    if len(table) != len(words) or sorted(table) != legal_challenges():
        raise ValueError("a row needs one response to each of the 25 legal challenges")
    return table


def distinct_responses(words):
    """Number of different row responses among (challenge, word) pairs of one row."""
    table = _by_challenge(words)
    for word in table.values():
        hamming(word, 0, COLUMNS)
    return len(set(table.values()))


def pulldown_alike_pct(words):
    """Share of cell answers that agree between challenges differing only in pull-down bits."""
    table = _by_challenge(words)
    alike = compared = 0
    for first, second in itertools.combinations(sorted(table), 2):
        if first & PULL_UP_BITS == second & PULL_UP_BITS:
            alike += COLUMNS - hamming(table[first], table[second], COLUMNS)
            compared += COLUMNS
    return 100.0 * alike / compared


def evaluation_energy_pj(waves, spans, supply=NOMINAL_SUPPLY):
    """Mean energy drawn from VDD per evaluation, by pull-up branches per side (1 or 2).

    spans holds (challenge, start, end) in ns.
    """
    time = waves["time"]
    current = waves["i(vdd)"]
    if time[-1] < spans[-1][2] * 1e-9:
        raise ValueError("the supply current ends before the last evaluation")
    energies = {1: [], 2: []}
    for challenge, start, end in spans:
        inside = (time >= start * 1e-9) & (time <= end * 1e-9)
        if inside.sum() < 2:
            raise ValueError(f"no supply samples in the evaluation of {challenge:08b}")
        energy = -supply * np.trapezoid(current[inside], time[inside])
        energies[branches(challenge)[0]].append(energy * 1e12)
    return {count: sum(values) / len(values) for count, values in energies.items()}


def latest_turn_ns(waves, release):
    """Latest time after DIS falls at which the node difference of any cell changes sign,
    up to the sample of its evaluation."""
    time = waves["time"]
    _, samples, _ = schedule(release)
    latest = 0.0
    for (_, start, _), (_, when) in zip(windows(release), samples):
        edge = (start + falling_edge("dis", release)) * 1e-9
        inside = (time >= edge) & (time <= when * 1e-9)
        if inside.sum() < 2:
            raise ValueError(f"no time points after DIS falls at {edge * 1e9:g} ns")
        for column in range(COLUMNS):
            sign = np.sign(waves[f"v(xcell{column}.q)"][inside] - waves[f"v(xcell{column}.qb)"][inside])
            turns = np.nonzero(sign[1:] != sign[:-1])[0]
            if turns.size:
                latest = max(latest, time[inside][turns[-1] + 1] - edge)
    return latest * 1e9


def score(waves_by_condition, release):
    _, samples, _ = schedule(release)
    table = {condition: responses(waves, samples) for condition, waves in waves_by_condition.items()}
    nominal = table["nominal"]
    words = [bits for bits, _ in nominal]
    row = [(challenge, bits) for (challenge, _), bits in zip(samples, words)]
    figures = {"flip_cold_pct": flip_pct(nominal, table["cold"]),
               "flip_hot_pct": flip_pct(nominal, table["hot"]),
               "hd_inter_pct": halves_pct(words),
               "hd_challenge_pct": challenge_distance_pct(words, COLUMNS),
               "distinct_responses": distinct_responses(row),
               "pulldown_alike_pct": pulldown_alike_pct(row)}
    cells = COLUMNS * len(samples)
    figures["settled_nominal_pct"] = 100.0 * sum(bin(mask).count("1") for _, mask in nominal) / cells
    figures["ones_nominal_pct"] = 100.0 * sum(bin(bits).count("1") for bits in words) / cells
    figures["ones_low_half_pct"], figures["ones_high_half_pct"] = half_ones_pct(words)
    figures["latest_turn_ns"] = max(latest_turn_ns(waves, release) for waves in waves_by_condition.values())
    energy = evaluation_energy_pj(waves_by_condition["nominal"], windows(release))
    figures["energy_one_branch_pj"] = energy[1]
    figures["energy_two_branch_pj"] = energy[2]
    return figures, table


def release_of(folder):
    """Release scheme named by the stimulus that the run's deck includes."""
    with open(os.path.join(folder, "run.sp")) as handle:
        for line in handle:
            match = re.match(r"\.param\s+stimulus_release_(\w+)\s*=", line, re.IGNORECASE)
            if match:
                name = match.group(1).lower()
                if name not in PHASES:
                    raise ValueError(f"unknown release {name!r} in run.sp")
                return name
    raise ValueError("run.sp names no release; give it with --release")


def main(argv=sys.argv[1:]):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[:1] == ["--release"] and len(argv) == 2 and argv[1] in PHASES:
            release = argv[1]
        elif argv:
            print("usage: python3 -m mobilekey.stats_score [--release NAME]", file=sys.stderr)
            return 2
        else:
            release = release_of(folder)
        waves = {condition: read_raw(os.path.join(folder, f"stats_{condition}.raw"))
                 for condition in CONDITIONS}
        figures, table = score(waves, release)
    except KeyError as error:
        print(f"stats_score: a raw file lacks the vector {error}", file=sys.stderr)
        return 1
    except (OSError, RawFileError, ValueError) as error:
        print(f"stats_score: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "stats_responses.txt"), "w") as handle:
        _, samples, _ = schedule(release)
        for condition in CONDITIONS:
            for (challenge, _), (bits, settled) in zip(samples, table[condition]):
                handle.write(f"{condition} {ROW} {challenge:08b} {bits:04x} {settled:04x}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
