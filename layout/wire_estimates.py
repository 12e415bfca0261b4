# ==============================================================================
# wire_estimates.py -- wire estimates scaled from the extracted tile
# ==============================================================================

# Prints the capacitors that the schematic parts carry for the drawn wiring:
# the wired cell, the six lumped cells of a column and one lumped row. Values
# are typed into spice/ by hand, each file naming the extraction run.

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


def main(arguments):
    if len(arguments) != 1:
        print("usage: wire_estimates.py EXTRACTED_TILE_SPICE", file=sys.stderr)
        return 2
    couplings = read_couplings(arguments[0])
    if not couplings:
        print(f"wire_estimates: no wiring capacitance in {arguments[0]}", file=sys.stderr)
        return 1
    cell_wiring(couplings)
    column_wiring(couplings)
    row_wiring(couplings)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
