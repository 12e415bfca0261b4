# ==============================================================================
# plot_model.py -- model flip rates against the stats bench
# ==============================================================================

import argparse
import collections
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from mobilekey.challenges import challenge_class, legal_challenges
from mobilekey.mc_table import read_samples
from mobilekey.responses import flip_rate_pct

COLUMNS = 16
CONDITIONS = ("cold", "hot")
GOAL_PP = 3.0
CLASS_COLOURS = {(1, 1): "tab:blue", (1, 2): "tab:orange", (2, 1): "tab:green", (2, 2): "tab:red"}


def model_record(folder):
    """Predicted flip rates {challenge: {condition: %}} of one model run."""
    path = os.path.join(folder, "model_figures.json")
    with open(path) as handle:
        record = json.load(handle)
    rates = record["per_challenge"]
    if sorted(int(challenge, 2) for challenge in rates) != legal_challenges():
        raise ValueError(f"{path} does not hold the 25 legal challenges")
    return path, {int(challenge, 2): {name: float(rates[challenge][name]) for name in CONDITIONS}
                  for challenge in rates}


def stats_rates(folder):
    """{challenge: {condition: flip %}} over every sample and row of a stats run, and the sample count."""
    table = read_samples(folder)
    flips = collections.defaultdict(collections.Counter)
    cells = collections.Counter()
    for (sample, condition, instance, challenge), (bits, settled) in table.items():
        if condition != "nominal":
            continue
        challenge = int(challenge, 2)
        cells[challenge] += COLUMNS
        for name in CONDITIONS:
            other = table.get((sample, name, instance, f"{challenge:08b}"))
            if other is None:
                raise ValueError(f"challenge {challenge:08b} lacks a condition in {folder}")
            flips[challenge][name] += flip_rate_pct([bits], [other[0]], COLUMNS, [settled & other[1]]) \
                * COLUMNS / 100.0
    if sorted(cells) != legal_challenges():
        raise ValueError(f"the stats run under {folder} does not hold the 25 legal challenges")
    samples = len({key[0] for key in table})
    return {challenge: {name: 100.0 * flips[challenge][name] / cells[challenge] for name in CONDITIONS}
            for challenge in cells}, samples


def plot(model_folder, stats_folder, output):
    source, predicted = model_record(model_folder)
    figure, axes = plt.subplots(figsize=(6.4, 5.6))
    if stats_folder:
        simulated, samples = stats_rates(stats_folder)
        for challenge in legal_challenges():
            group = challenge_class(challenge)
            for name, marker in zip(CONDITIONS, ("o", "^")):
                axes.scatter(simulated[challenge][name], predicted[challenge][name], marker=marker,
                             color=CLASS_COLOURS[group], s=28)
        top = 1.1 * max(max(rate.values()) for table in (predicted, simulated) for rate in table.values())
        axes.plot([0, top], [0, top], color="black", linewidth=0.8)
        for shift in (-GOAL_PP, GOAL_PP):
            axes.plot([0, top], [shift, top + shift], color="grey", linewidth=0.6, linestyle="--")
        axes.set_xlim(0, top)
        axes.set_ylim(0, top)
        axes.set_xlabel(f"stats bench flip rate (%), {samples} samples")
        axes.set_ylabel("model flip rate (%)")
        for name, marker in zip(CONDITIONS, ("o", "^")):
            mean_stats = sum(simulated[c][name] for c in simulated) / len(simulated)
            mean_model = sum(predicted[c][name] for c in predicted) / len(predicted)
            axes.scatter([], [], marker=marker, color="grey",
                         label=f"{name}: model {mean_model:.2f} %, stats {mean_stats:.2f} %")
        print(f"plot_model: model of {source} against {samples} stats samples of {stats_folder}")
    else:
        order = legal_challenges()
        for offset, (name, marker) in enumerate(zip(CONDITIONS, ("o", "^"))):
            for position, challenge in enumerate(order):
                group = challenge_class(challenge)
                axes.scatter(position + 0.2 * offset, predicted[challenge][name], marker=marker,
                             color=CLASS_COLOURS[group], s=28)
            axes.scatter([], [], marker=marker, color="grey", label=name)
        axes.set_xticks(range(len(order)), [f"{c:08b}" for c in order], rotation=90, fontsize=7)
        axes.set_ylim(0, 1.5 * max(max(rate.values()) for rate in predicted.values()))
        axes.set_ylabel("model flip rate (%)")
        print(f"plot_model: model of {source} alone; give a stats run to compare")
    for group, colour in CLASS_COLOURS.items():
        axes.scatter([], [], color=colour, label=f"{group[0]} pull-up, {group[1]} pull-down per side")
    axes.set_title("Flip rate per challenge against 1.8 V, 27 C")
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=120)
    plt.close(figure)


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(description="model flip rates against the stats bench")
    parser.add_argument("model", help="run folder of the model bench at one corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--stats", help="run folder of the stats bench")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.model, arguments.stats, arguments.output)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
