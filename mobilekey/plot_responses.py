# ==============================================================================
# plot_responses.py -- response quality plots of a stats run
# ==============================================================================

import os
import sys

import numpy as np

from mobilekey.challenges import challenge_class
from mobilekey.mc_table import read_samples
from mobilekey.responses import hamming
from mobilekey.stats_score import distinct_responses
from mobilekey.stimulus import windows

COLUMNS = 16
HALF = COLUMNS // 2
CLASSES = ((1, 1), (2, 1), (1, 2), (2, 2))


def _rows(table):
    rows = sorted({key[2] for key in table})
    if not rows:
        raise ValueError("the run holds no responses")
    return rows


def _words(table, condition, instance):
    """{sample: {challenge: (bits, settled)}} of one row at one condition."""
    words = {}
    for (sample, cond, inst, challenge), value in table.items():
        if cond == condition and inst == instance:
            words.setdefault(sample, {})[int(challenge, 2)] = value
    if not words:
        raise ValueError(f"the run holds no {condition} responses of row {instance}")
    return words


# ------------------------------------------------------------------------------
# Figures of the run
# ------------------------------------------------------------------------------

def flip_by_class(table):
    """{(condition, class): flip rate in %}; an unsettled cell counts as flipped."""
    counts = {}
    for instance in _rows(table):
        nominal = _words(table, "nominal", instance)
        for condition in ("cold", "hot"):
            other = _words(table, condition, instance)
            for sample, row in nominal.items():
                for challenge, (bits, settled) in row.items():
                    if challenge not in other.get(sample, {}):
                        raise ValueError(f"sample {sample} lacks {condition} {challenge:08b}")
                    other_bits, other_settled = other[sample][challenge]
                    unsettled = ~(settled & other_settled) & 0xFFFF
                    flips = bin((bits ^ other_bits) | unsettled).count("1")
                    key = (condition, challenge_class(challenge))
                    flipped, total = counts.get(key, (0, 0))
                    counts[key] = (flipped + flips, total + COLUMNS)
    return {key: 100.0 * flipped / total for key, (flipped, total) in counts.items()}


def distances(table):
    """Hamming distances in bits: between the two 8-cell halves of a row, and across conditions."""
    inter, cold, hot = [], [], []
    for instance in _rows(table):
        nominal = _words(table, "nominal", instance)
        for row in nominal.values():
            for bits, _ in row.values():
                inter.append(hamming(bits & 0xFF, bits >> HALF, HALF))
        for condition, into in (("cold", cold), ("hot", hot)):
            other = _words(table, condition, instance)
            for sample, row in nominal.items():
                for challenge, (bits, _) in row.items():
                    if challenge not in other.get(sample, {}):
                        raise ValueError(f"sample {sample} lacks {condition} {challenge:08b}")
                    into.append(hamming(bits, other[sample][challenge][0], COLUMNS))
    return inter, cold, hot


def distinct_per_row(table):
    """Number of different 16-bit words that each row gives over the 25 challenges at nominal."""
    counts = []
    for instance in _rows(table):
        for sample, row in sorted(_words(table, "nominal", instance).items()):
            counts.append(distinct_responses([(challenge, bits) for challenge, (bits, _) in row.items()]))
    return counts


def energy_by_class(raw_paths, supply=1.8):
    """Mean energy from VDD per evaluation of each challenge class, in pJ, one row."""
    from mobilekey.rawfile import read_raw
    energies = {}
    for path in raw_paths:
        waves = read_raw(path)
        time, current = waves["time"], waves["i(vdd)"]
        for challenge, start, end in windows():
            inside = (time >= start * 1e-9) & (time <= end * 1e-9)
            if inside.sum() < 2:
                raise ValueError(f"{path}: no supply samples in the evaluation of {challenge:08b}")
            energy = -supply * np.trapezoid(current[inside], time[inside]) * 1e12
            energies.setdefault(challenge_class(challenge), []).append(energy)
    if not energies:
        raise ValueError("no stats_nominal.raw given")
    return {key: sum(values) / len(values) for key, values in energies.items()}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot(folder, output, label):
    import glob

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_samples(folder)
    seeds = len({key[0] for key in table})
    flips = flip_by_class(table)
    inter, cold, hot = distances(table)
    distinct = distinct_per_row(table)
    raws = sorted(glob.glob(os.path.join(folder, "spec", "stats", "*", "stats_nominal.raw")))
    energy = energy_by_class(raws)

    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5))
    names = [f"{up} up, {down} down" for up, down in CLASSES]
    positions = np.arange(len(CLASSES))
    axes[0, 0].bar(positions - 0.2, [flips[("cold", key)] for key in CLASSES], 0.4,
                   label="1.62 V, -40 C")
    axes[0, 0].bar(positions + 0.2, [flips[("hot", key)] for key in CLASSES], 0.4,
                   label="1.98 V, 85 C")
    axes[0, 0].axhline(15, color="black", linestyle="--", linewidth=1, label="limit")
    axes[0, 0].set_xticks(positions, names, fontsize=8)
    axes[0, 0].set_ylabel("flip rate against 1.8 V, 27 C (%)")
    axes[0, 0].set_title("Flip rate by branches per side", fontsize=10)
    axes[0, 0].legend(fontsize=8)

    bins = np.arange(-0.5, COLUMNS + 1.5)
    axes[0, 1].hist(inter, bins=bins, alpha=0.7, label="between row halves (8 bits)")
    axes[0, 1].hist(cold, bins=bins, alpha=0.6, label="1.62 V, -40 C")
    axes[0, 1].hist(hot, bins=bins, alpha=0.6, label="1.98 V, 85 C")
    axes[0, 1].set_xlabel("Hamming distance (bits)")
    axes[0, 1].set_ylabel("responses")
    axes[0, 1].set_title("Inter-instance and environmental distance", fontsize=10)
    axes[0, 1].legend(fontsize=8)

    axes[1, 0].hist(distinct, bins=np.arange(0.5, 26.5), rwidth=0.8)
    axes[1, 0].set_xlabel("distinct responses of a row over the 25 challenges")
    axes[1, 0].set_ylabel("rows")
    axes[1, 0].set_title("Distinct responses", fontsize=10)

    axes[1, 1].bar(positions, [energy[key] for key in CLASSES])
    axes[1, 1].set_xticks(positions, names, fontsize=8)
    axes[1, 1].set_ylabel("energy per evaluation of one row (pJ)")
    axes[1, 1].set_title("Evaluation energy at 1.8 V, 27 C", fontsize=10)

    figure.suptitle(f"Stats bench, schematic, tt, {seeds} seeds, one row ({label})", fontsize=11)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return flips, energy


def main(argv=sys.argv[1:]):
    if len(argv) != 3:
        print("usage: python3 -m mobilekey.plot_responses RUN_FOLDER OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    try:
        flips, energy = plot(*argv)
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_responses: {error}", file=sys.stderr)
        return 1
    for (condition, (up, down)), value in sorted(flips.items()):
        print(f"flip_{condition}_{up}up_{down}down_pct = {value:.3f}")
    for (up, down), value in sorted(energy.items()):
        print(f"energy_{up}up_{down}down_pj = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
