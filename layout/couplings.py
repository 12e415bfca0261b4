# ==============================================================================
# couplings.py -- wiring couplings of the extracted tile
# ==============================================================================

import re
import sys
from collections import defaultdict

CELLS = ["00", "01", "10", "11"]
CHALLENGE = ["CPA0", "CPA1", "CPB0", "CPB1", "CNA0", "CNA1", "CNB0", "CNB1"]
LUMPED = ["VVDD"] + CHALLENGE + ["VPU0", "VPU1", "WL0", "WL1", "BL0", "BLB0", "BL1", "BLB1"]


def read_couplings(path):
    couplings = defaultdict(float)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("Cw"):
                continue
            first, second, value = fields[1], fields[2], float(fields[3])
            couplings[first, second] += value
            couplings[second, first] += value
    return couplings


def node(cell, name):
    return f"xcell{cell}_{name}"


def lines_of(cell):
    row, column = cell
    other = "1" if row == "0" else "0"
    roles = [("WL, own row", f"WL{row}"), ("WL, other row", f"WL{other}"),
             ("BL", f"BL{column}"), ("BLB", f"BLB{column}"),
             ("VPU, own row", f"VPU{row}"), ("VPU, other row", f"VPU{other}")]
    roles += [(name, name) for name in CHALLENGE]
    roles += [("VVDD", "VVDD"), ("VSS", "VSS")]
    return roles


def total(couplings, net):
    return sum(value for (first, _), value in couplings.items() if first == net)


def attofarads(value):
    return f"{value * 1e18:.1f}"


# Q beside QB, per cell
def node_table(couplings, cells):
    header = "| Line |" + "".join(f" Q {cell} | QB {cell} | Q-QB {cell} |" for cell in cells)
    rows = [header, "|---|" + "---:|" * 3 * len(cells)]
    for index, (role, _) in enumerate(lines_of("00")):
        row = f"| {role} |"
        for cell in cells:
            net = lines_of(cell)[index][1]
            to_q = couplings[net, node(cell, "q")]
            to_qb = couplings[net, node(cell, "qb")]
            row += f" {attofarads(to_q)} | {attofarads(to_qb)} | {attofarads(to_q - to_qb)} |"
        rows.append(row)
    row = "| total of the node |"
    for cell in cells:
        to_q = total(couplings, node(cell, "q"))
        to_qb = total(couplings, node(cell, "qb"))
        row += f" {attofarads(to_q)} | {attofarads(to_qb)} | {attofarads(to_q - to_qb)} |"
    rows.append(row)
    return "\n".join(rows)


# Totals of the tile's lines, for the lumped rows
def net_table(couplings):
    rows = ["| Net | Total (fF) | to VSS (fF) | to VVDD (fF) | to other lines (fF) | to cell nodes (fF) |",
            "|---|---:|---:|---:|---:|---:|"]
    ports = set(LUMPED) | {"VSS"}
    for net in LUMPED:
        whole = total(couplings, net)
        to_vss = couplings[net, "VSS"]
        to_vvdd = couplings[net, "VVDD"]
        to_lines = sum(couplings[net, other] for other in ports - {net, "VSS", "VVDD"})
        to_nodes = whole - to_vss - to_vvdd - to_lines
        rows.append(f"| {net} | {whole * 1e15:.3f} | {to_vss * 1e15:.3f} | {to_vvdd * 1e15:.3f} "
                    f"| {to_lines * 1e15:.3f} | {to_nodes * 1e15:.3f} |")
    whole = sum(value for (first, second), value in couplings.items() if first < second)
    rows.append(f"| all wiring of the tile | {whole * 1e15:.3f} | | | | |")
    return "\n".join(rows)


def main(arguments):
    if len(arguments) not in (1, 3) or (len(arguments) == 3 and arguments[1] != "--cell"):
        sys.exit("usage: couplings.py EXTRACTED_SPICE [--cell 00]")
    couplings = read_couplings(arguments[0])
    cells = [arguments[2]] if len(arguments) == 3 else CELLS
    for cell in cells:
        if not re.fullmatch(r"[01][01]", cell) or total(couplings, node(cell, "q")) == 0:
            sys.exit(f"no node {node(cell, 'q')} in {arguments[0]}")
    print("Couplings to Q and QB (aF)\n")
    print(node_table(couplings, cells))
    print("\nWiring capacitance of the tile's lines\n")
    print(net_table(couplings))


if __name__ == "__main__":
    main(sys.argv[1:])
