# ==============================================================================
# wire_estimates.py -- wire estimates scaled from the extracted tile
# ==============================================================================

# Prints the value blocks of the capacitors that the schematic parts carry for
# the drawn wiring: the wired cell, the six lumped cells of a column and one
# lumped row. Each block is copied into its file in spice/, which names the
# extraction run.

import contextlib
import io
import sys
from collections import defaultdict

from couplings import CHALLENGE, read_couplings

SHARED = CHALLENGE + ["VVDD"]
CELL_NODES = ["q", "qb", "upa0", "upa1", "upb0", "upb1", "dna0", "dna1", "dnb0", "dnb1"]
CELL_PORTS = {"BL0": "BL", "BLB0": "BLB", "WL0": "WL", "VPU0": "VPU", "VVDD": "VVDD",
              **{name: name for name in CHALLENGE}}

# A tile is two rows of two columns, so six cells of a column are 1.5 tiles
# and their bitlines three tiles' length, and a row of 16 cells is 8 tiles
COLUMN_TILES = 1.5
COLUMN_BITLINE = 3.0
ROW_TILES = 8.0


def femtofarads(value, digits=2):
    return f"{value * 1e15:.{digits}f}f"


def pair_table(couplings, nets):
    """Couplings between the given nets, and what each has to all others
    except the row lines, which the row's own estimate carries."""
    pairs = {}
    rest = defaultdict(float)
    for (first, second), value in couplings.items():
        if first not in nets:
            continue
        if second in nets:
            if first < second:
                pairs[first, second] = value
        elif second.startswith(("VPU", "WL")):
            continue
        elif second != "VSS":
            rest[first] += value
        else:
            pairs[first, "VSS"] = pairs.get((first, "VSS"), 0.0) + value
    return pairs, rest


def column_wiring(couplings):
    print("* six cells of a column")
    pairs, rest = pair_table(couplings, set(SHARED))
    for (first, second), value in sorted(pairs.items()):
        total = value + (rest[first] if second == "VSS" else 0.0)
        print(f"C {first} {second} {femtofarads(total * COLUMN_TILES)}")
    for bitline in ("BL0", "BLB0"):
        to_vvdd = couplings[bitline, "VVDD"]
        to_rest = sum(value for (first, second), value in couplings.items()
                      if first == bitline and second != "VVDD")
        print(f"C {bitline} VVDD {femtofarads(to_vvdd * COLUMN_BITLINE)}")
        print(f"C {bitline} VSS {femtofarads(to_rest * COLUMN_BITLINE)}")


def row_wiring(couplings):
    print("* one row of 16 cells")
    for line, partner in (("VPU0", None), ("WL0", "WL1")):
        others = 0.0
        for (first, second), value in sorted(couplings.items()):
            if first != line:
                continue
            if second in SHARED or second == partner:
                print(f"C {line} {second} {femtofarads(value * ROW_TILES)}")
            else:
                others += value
        print(f"C {line} VSS {femtofarads(others * ROW_TILES)}")


def cell_wiring(couplings):
    print("* cell 00")
    names = {f"xcell00_{name}": name.upper() for name in CELL_NODES}
    names.update(CELL_PORTS)
    seen = set()
    for local in CELL_NODES:
        net = f"xcell00_{local}"
        others = 0.0
        for (first, second), value in sorted(couplings.items()):
            if first != net:
                continue
            if second in names and (second, first) not in seen:
                seen.add((first, second))
                print(f"C {local.upper()} {names[second]} {femtofarads(value, 4)}")
            elif second not in names:
                others += value
        print(f"C {local.upper()} VSS {femtofarads(others, 4)}")


# ------------------------------------------------------------------------------
# Cards
# ------------------------------------------------------------------------------

# The value blocks of mobilekey_bitcell_wired, mobilekey_column_wiring and
# mobilekey_row_wiring, folded as their comments say: stack couplings under
# 3 aF in the cell, and couplings under 0.5 fF between lines in the column
# and row, go to VSS.
SHORT = {"CPA0": "PA0", "CPA1": "PA1", "CPB0": "PB0", "CPB1": "PB1", "CNA0": "NA0",
         "CNA1": "NA1", "CNB0": "NB0", "CNB1": "NB1", "VVDD": "DD", "VSS": "SS",
         "BL": "BL", "BLB": "BLB"}


def parse(lines):
    return [(first, second, float(value[:-1])) for _, first, second, value in
            (line.split() for line in lines)]


def cell_cards(pairs):
    folded = defaultdict(float)
    kept = []
    for first, second, value in pairs:
        if "Q" in (first, second) or "QB" in (first, second) or value >= 0.003 or second == "VSS":
            kept.append([first, second, value])
        else:
            folded[first] += value
    for card in kept:
        if card[1] == "VSS":
            card[2] += folded[card[0]]
    line = lambda first, second, value: f"{('CW' + first + second).ljust(12)} {first.ljust(5)} {second.ljust(5)} {value:.4f}f"
    return (["* Q and QB"] + [line(*card) for card in kept if card[0] in ("Q", "QB")] +
            ["", "* stack nodes"] + [line(*card) for card in kept if card[0] not in ("Q", "QB")])


def column_cards(pairs):
    to_ground = defaultdict(float)
    kept = []
    for first, second, value in pairs:
        if second == "VSS":
            to_ground[first] += value
        elif value < 0.5 and not first.startswith("BL"):
            to_ground[first] += value
            to_ground[second] += value
        else:
            kept.append((first, second, value))
    bitline = {"BL0": "BL", "BLB0": "BLB"}
    cards = [(bitline.get(first, first), second, value) for first, second, value in kept]
    cards += [(bitline.get(net, net), "VSS", value) for net, value in to_ground.items()]
    group = lambda net: 0 if net.startswith("CP") else 1 if net.startswith("CN") else \
        2 if net == "VVDD" else 3
    cards.sort(key=lambda card: (group(card[0]), card[0], card[1] == "VSS", card[1]))
    titles = ["* pull-up challenge lines", "* pull-down challenge lines", "* gated supply",
              "* bitlines"]
    lines, last = [], None
    for first, second, value in cards:
        if group(first) != last:
            lines += ([""] if last is not None else []) + [titles[group(first)]]
            last = group(first)
        name = "CW" + SHORT[first] + SHORT[second]
        lines.append(f"{name.ljust(10)} {first.ljust(5)} {second.ljust(5)} {value:.2f}f")
    return lines


def row_cards(pairs):
    lines = []
    for line, port, title in (("VPU0", "VPU", "* row rail"), ("WL0", "WL", "* wordline")):
        lines += ([""] if lines else []) + [title]
        ground = 0.0
        for first, second, value in pairs:
            if first != line:
                continue
            if second == "VSS" or (value < 0.5 and second != "WL1"):
                ground += value
            elif second == "WL1":
                lines.append(f"{('CW' + port + 'PAIR').ljust(10)} {port.ljust(5)} {'WLPAIR'.ljust(6)} "
                             f"{value / 2:.3f}f")
            else:
                lines.append(f"{('CW' + port + SHORT[second]).ljust(10)} {port.ljust(5)} "
                             f"{second.ljust(6)} {value:.2f}f")
        lines.append(f"{('CW' + port + 'SS').ljust(10)} {port.ljust(5)} {'VSS'.ljust(6)} {ground:.2f}f")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: wire_estimates.py EXTRACTED_TILE_SPICE", file=sys.stderr)
        return 2
    couplings = read_couplings(arguments[0])
    if not couplings:
        print(f"wire_estimates: no wiring capacitance in {arguments[0]}", file=sys.stderr)
        return 1
    raw = io.StringIO()
    with contextlib.redirect_stdout(raw):
        cell_wiring(couplings)
        column_wiring(couplings)
        row_wiring(couplings)
    blocks = raw.getvalue().split("* ")[1:]
    for title, cards in zip(("mobilekey_bitcell_wired", "mobilekey_column_wiring",
                             "mobilekey_row_wiring"), (cell_cards, column_cards, row_cards)):
        print(f"* {title}")
        print("\n".join(cards(parse(blocks.pop(0).splitlines()[1:]))))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
