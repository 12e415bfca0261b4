# ==============================================================================
# mc_table.py -- table of mismatch responses from a stats run
# ==============================================================================

import glob
import os
import re
import sys

from mobilekey.responses import flip_rate_pct


def read_samples(folder):
    runs = glob.glob(os.path.join(folder, "spec", "stats", "*", "stats_responses.txt"))
    if not runs:
        raise FileNotFoundError(f"no stats_responses.txt under {folder}/spec/stats")
    table = {}
    for path in runs:
        match = re.search(r"sample_(\d+)", path)
        if not match:
            raise ValueError(f"{path}: no sample number in the run folder")
        sample = int(match.group(1))
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 5:
                    raise ValueError(f"{path}: garbled line: {line.strip()}")
                condition, instance, challenge, bits, settled = fields
                table[(sample, condition, instance, challenge)] = (int(bits, 16), int(settled, 16))
    return table


def print_table(table, condition="nominal", out=sys.stdout):
    samples = sorted({key[0] for key in table})
    rows = sorted({key[2] for key in table})
    challenges = sorted({key[3] for key in table})
    columns = [(sample, row) for sample in samples for row in rows]
    names = [f"s{sample}" if len(rows) == 1 else f"s{sample}{row}" for sample, row in columns]
    print(f"Responses at {condition} (hex, cells 15 to 0 of each seed's row; * marks an unsettled cell)",
          file=out)
    print("challenge  " + " ".join(f"{name:>5s}" for name in names), file=out)
    for challenge in challenges:
        cells = []
        for sample, row in columns:
            bits, settled = table.get((sample, condition, row, challenge), (None, None))
            if bits is None:
                cells.append(" ----")
            else:
                cells.append(f"{'*' if settled != 0xFFFF else ' '}{bits:04x}")
        print(f"{challenge:9s}  " + " ".join(cells), file=out)


def main():
    if len(sys.argv) < 2:
        print("usage: python3 -m mobilekey.mc_table RUN_FOLDER [OTHER_RUN ...]", file=sys.stderr)
        return 2
    try:
        table = read_samples(sys.argv[1])
        others = [(folder, read_samples(folder)) for folder in sys.argv[2:]]
        if not others:
            for condition in ("nominal", "cold", "hot"):
                print_table(table, condition)
                print()
        for folder, other in others:
            print(f"bits differing from {sys.argv[1]} in {folder}: {differing_pct(table, other):.2f} %")
    except (OSError, ValueError) as error:
        print(f"mc_table: {error}", file=sys.stderr)
        return 1
    return 0


def differing_pct(reference, other):
    """Share of response bits that differ between two runs, over the keys both hold."""
    keys = sorted(set(reference) & set(other))
    if not keys:
        raise ValueError("the two runs share no sample, condition, row and challenge")
    return flip_rate_pct([reference[key][0] for key in keys], [other[key][0] for key in keys])


if __name__ == "__main__":
    sys.exit(main())
