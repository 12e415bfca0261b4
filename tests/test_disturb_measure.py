# ==============================================================================
# test_disturb_measure.py -- read disturb bench measurements on known waveforms
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "disturb.sp")
SUPPLY = 1.8
FIGURE = re.compile(r"^([a-z_]+) = (\S*)\s*$")
READ = re.compile(r"^meas tran before(\d+) find ([dn])([01]) at=([0-9.]+)n$")

# Cell nodes of the mock tile, so the bench's own probe names resolve
MOCK_CELLS = """
.subckt mock_cell vq vqb
eq   q  0 vq  0 1
eqb  qb 0 vqb 0 1
rq   q  0 1meg
rqb  qb 0 1meg
.ends
.subckt mock_tile vq00 vqb00 vq10 vqb10
xcell00 vq00 vqb00 mock_cell
xcell10 vq10 vqb10 mock_cell
.ends
xtile vq00 vqb00 vq10 vqb10 mock_tile
"""


# ------------------------------------------------------------------------------
# Mock waveforms
# ------------------------------------------------------------------------------

def bench_control():
    text = open(DECK).read()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def bench_reads():
    """Read edge (ns), cell and state of each read, from the bench's own measures."""
    reads = []
    for line in bench_control().splitlines():
        match = READ.match(line.strip())
        if match:
            reads.append((float(match.group(4)), int(match.group(3)), int(match.group(2) == "d")))
    return reads


def pwl(points):
    points = sorted(points)
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def waveforms(wl_fall=None, pre_rise=None, dips=(), flip=None, stuck_wordline=None):
    """Sources for the mock column.

    wl_fall and pre_rise map a read to the start of its wordline fall or
    PRE_B_D rise after the read edge (ns). dips are (read, time after the
    edge, level of the low node). flip is a read after which its cell holds
    the other state. stuck_wordline is a read after which its wordline stays
    high.
    """
    wl_fall = wl_fall or {}
    pre_rise = pre_rise or {}
    reads = bench_reads()
    stop = reads[-1][0] + 40
    wordline = {0: [(0, 0)], 1: [(0, 0)]}
    precharge = [(0, 0)]
    stuck = {}
    for index, (edge, cell, state) in enumerate(reads):
        if cell in stuck:
            continue
        wordline[cell] += [(edge + 0.3, 0), (edge + 0.5, SUPPLY)]
        if index == stuck_wordline:
            stuck[cell] = True
        else:
            fall = edge + wl_fall.get(index, 20.4)
            wordline[cell] += [(fall, SUPPLY), (fall + 0.4, 0)]
        rise = edge + pre_rise.get(index, 0.2)
        precharge += [(rise, 0), (rise + 0.2, SUPPLY), (edge + 20.1, SUPPLY), (edge + 20.3, 0)]
    for cell in (0, 1):
        wordline[cell].append((stop, wordline[cell][-1][1]))
    precharge.append((stop, 0))

    # Both cells hold state 1 up to the write between the two halves
    write = (reads[7][0] + 40, reads[8][0] - 5)
    nodes = {}
    for cell in (0, 1):
        high = [(0, SUPPLY), (write[0], SUPPLY), (write[1], 0), (stop, 0)]
        low = [(0, 0), (write[0], 0), (write[1], SUPPLY), (stop, SUPPLY)]
        nodes[cell] = [high, low]
    if flip is not None:
        edge, cell, _ = reads[flip]
        nodes[cell] = [[(0, SUPPLY), (edge + 2, SUPPLY), (edge + 2.5, 0), (stop, 0)],
                       [(0, 0), (edge + 2, 0), (edge + 2.5, SUPPLY), (stop, SUPPLY)]]
    for read, offset, level in dips:
        edge, cell, state = reads[read]
        low = nodes[cell][1] if state else nodes[cell][0]
        low += [(edge + offset - 0.3, 0), (edge + offset, level), (edge + offset + 0.3, 0)]

    lines = ["VVVDD vvdd 0 1.8", "VDD vdd 0 1.8",
             f"VWL0 wl0 0 {pwl(wordline[0])}", f"VWL1 wl1 0 {pwl(wordline[1])}",
             f"VPRE pre_b_d 0 {pwl(precharge)}"]
    for cell in (0, 1):
        lines.append(f"VQ{cell} vq{cell}0 0 {pwl(nodes[cell][0])}")
        lines.append(f"VQB{cell} vqb{cell}0 0 {pwl(nodes[cell][1])}")
    lines.append(f".tran 0.05n {stop:.1f}n 0 0.05n")
    return "\n".join(lines)


def run_bench(folder, sources):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join(["mock column for the disturb measurements", MOCK_CELLS, sources,
                      bench_control(), ".end", ""])
    path = os.path.join(folder, "mock.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def number(figures, name):
    return float(figures[name])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_bench_schedule_is_read():
    reads = bench_reads()
    assert len(reads) == 16
    assert [state for _, _, state in reads] == [1] * 8 + [0] * 8
    assert [cell for _, cell, _ in reads] == [0, 1] * 8


def test_clean_reads(tmp_path):
    figures = run_bench(str(tmp_path), waveforms())
    assert number(figures, "flipped_cells") == 0
    assert number(figures, "settled_reads") == 16
    assert number(figures, "read_margin_mv") == pytest.approx(1800, abs=1)
    # wordline through 0.4 V at 20.4 + 0.311 ns, PRE_B_D through 75 % at 20.15 ns
    assert number(figures, "overlap_fall_ps") == pytest.approx(561.1, abs=2)
    # PRE_B_D through 75 % at 0.35 ns, wordline through 0.4 V at 0.344 ns
    assert number(figures, "overlap_rise_ps") == pytest.approx(5.6, abs=2)


@pytest.mark.parametrize("levels, margin", [((0.6, 0.7), 1100), ((0.7, 0.6), 1100),
                                            ((0.6, 0.5), 1200)])
def test_closest_read_in_both_orders(tmp_path, levels, margin):
    # read 3 peaks at its start, read 10 inside the capture overlap, and read
    # 12 after the window, where its deeper dip must not count
    dips = [(3, 1.0, levels[0]), (10, 21.3, levels[1]), (12, 23.0, 1.0)]
    figures = run_bench(str(tmp_path), waveforms(dips=dips))
    assert number(figures, "read_margin_mv") == pytest.approx(margin, abs=1)
    assert number(figures, "flipped_cells") == 0


@pytest.mark.parametrize("first, second", [(20.7, 20.5), (20.5, 20.7)])
def test_widest_overlap_in_both_orders(tmp_path, first, second):
    figures = run_bench(str(tmp_path), waveforms(wl_fall={2: first, 9: second},
                                                 pre_rise={4: 0.5 if first > second else 0.2,
                                                           11: 0.2 if first > second else 0.5}))
    assert number(figures, "overlap_fall_ps") == pytest.approx(861.1, abs=2)
    assert number(figures, "overlap_rise_ps") == pytest.approx(305.6, abs=2)


def test_flip_counted_once_on_a_settled_cell(tmp_path):
    # cell 1 turns over in read 5, so its next state-1 read starts unsettled
    figures = run_bench(str(tmp_path), waveforms(flip=5))
    assert number(figures, "flipped_cells") == 1
    assert number(figures, "settled_reads") == 15
    assert number(figures, "read_margin_mv") == pytest.approx(-1800, abs=1)


def test_missing_wordline_edge_leaves_no_figure(tmp_path):
    figures = run_bench(str(tmp_path), waveforms(stuck_wordline=0))
    for name in ("flipped_cells", "read_margin_mv", "settled_reads"):
        assert figures.get(name, "") == ""


def test_missing_node_leaves_no_figure(tmp_path):
    sources = waveforms().replace("VPRE pre_b_d", "VPRE pre_b_x")
    figures = run_bench(str(tmp_path), sources)
    assert figures.get("flipped_cells", "") == ""
