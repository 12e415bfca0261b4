# ==============================================================================
# test_model.py -- response model and its measurements
# ==============================================================================

import math
import os

import numpy as np
import pytest

from mobilekey import model
from mobilekey import model_bench as bench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
SPREADS = np.array([1.0, 1.0])


# ------------------------------------------------------------------------------
# Normal distribution
# ------------------------------------------------------------------------------

def test_phi_known_values():
    assert model.Phi(0.0) == pytest.approx(0.5, abs=1e-12)
    assert model.Phi(1.959963985) == pytest.approx(0.975, abs=1e-9)
    assert model.Phi(-1.0) == pytest.approx(0.158655254, abs=1e-9)
    assert model.evaluation_error(0.002, 0.001) == pytest.approx(0.022750132, abs=1e-9)


@pytest.mark.parametrize("rho", [-1.0, -0.6, 0.0, 0.3, 0.95, 1.0])
def test_orthant_at_zero(rho):
    assert model.bivariate_lower(0.0, 0.0, rho) == pytest.approx(0.25 + math.asin(rho) / (2 * math.pi),
                                                                   abs=1e-10)


def test_bivariate_limits():
    assert model.bivariate_lower(0.4, -1.1, 0.0) == pytest.approx(float(model.Phi(0.4) * model.Phi(-1.1)))
    assert model.bivariate_lower(0.4, -1.1, 1.0) == pytest.approx(float(model.Phi(-1.1)), abs=1e-9)
    assert model.bivariate_lower(0.4, 1.1, -1.0) == pytest.approx(float(model.Phi(0.4) + model.Phi(1.1) - 1),
                                                                  abs=1e-9)


def test_bivariate_against_sampling():
    rng = np.random.default_rng(11)
    first = rng.standard_normal(400_000)
    second = 0.7 * first + math.sqrt(1 - 0.49) * rng.standard_normal(400_000)
    sampled = np.mean((first < 0.3) & (second < -0.5))
    assert model.bivariate_lower(0.3, -0.5, 0.7) == pytest.approx(sampled, abs=2e-3)


def test_bivariate_rejects_garbage():
    with pytest.raises(model.ModelError):
        model.bivariate_lower(0.0, 0.0, 1.2)
    with pytest.raises(model.ModelError):
        model.bivariate_lower(float("nan"), 0.0, 0.5)


# ------------------------------------------------------------------------------
# Flip rate
# ------------------------------------------------------------------------------

def test_flip_rate_known_angles():
    same = (0.0, np.array([1.0, 0.0]))
    assert model.flip_rate(same, same, SPREADS) == pytest.approx(0.0, abs=1e-12)
    assert model.flip_rate(same, (0.0, np.array([0.0, 2.0])), SPREADS) == pytest.approx(0.5)
    assert model.flip_rate(same, (0.0, np.array([-3.0, 0.0])), SPREADS) == pytest.approx(1.0)
    turned = (0.0, np.array([math.cos(0.1 * math.pi), math.sin(0.1 * math.pi)]))
    assert model.flip_rate(same, turned, SPREADS) == pytest.approx(0.10, abs=1e-9)


def test_flip_rate_weights_by_spread():
    first = (0.0, np.array([1.0, 1.0]))
    second = (0.0, np.array([1.0, -1.0]))
    assert model.flip_rate(first, second, SPREADS) == pytest.approx(0.5)
    # A small spread on the second device leaves the first to decide
    assert model.flip_rate(first, second, np.array([1.0, 0.1])) == pytest.approx(
        math.acos((1 - 0.01) / (1 + 0.01)) / math.pi)


def test_flip_rate_with_offset_is_exact():
    # Same direction, D moved by a: cells with -a < D < 0 flip
    first = (0.0, np.array([3.0, 4.0]))
    second = (2.0, np.array([3.0, 4.0]))
    expected = float(model.Phi(0.0) - model.Phi(-2.0 / 5.0))
    assert model.flip_rate(first, second, SPREADS) == pytest.approx(expected, abs=1e-9)
    assert model.flip_rate(second, first, SPREADS) == pytest.approx(expected, abs=1e-9)


def test_spread_and_correlation():
    assert model.spread([3.0, 4.0], [1.0, 1.0]) == pytest.approx(5.0)
    assert model.spread([1.0, 1.0], [0.03, 0.04]) == pytest.approx(0.05)
    assert model.correlation([1.0, 0.0], [1.0, 1.0], SPREADS) == pytest.approx(math.sqrt(0.5))


def test_model_rejects_bad_vectors():
    with pytest.raises(model.ModelError):
        model.spread([1.0, 2.0, 3.0], [1.0, 1.0])
    with pytest.raises(model.ModelError):
        model.spread([0.0, 0.0], [1.0, 1.0])
    with pytest.raises(model.ModelError):
        model.spread([1.0, float("nan")], [1.0, 1.0])
    with pytest.raises(model.ModelError):
        model.evaluation_error(1.0, 0.0)


# ------------------------------------------------------------------------------
# Screening
# ------------------------------------------------------------------------------

def test_screening_without_repeats_against_sampling():
    # One evaluation, then one more at the same condition: the flip share is E[2 p (1 - p)]
    decision = (0.0, np.array([1.0, 0.0]))
    kept, flipped = model.screening(decision, decision, SPREADS, 0.2, 0.2, 0)
    rng = np.random.default_rng(5)
    d = rng.standard_normal(1_000_000)
    one = model.Phi(d / 0.2)
    assert kept == pytest.approx(1.0, abs=1e-9)
    assert flipped == pytest.approx(np.mean(2 * one * (1 - one)), abs=1e-3)


def test_screening_known_limits():
    decision = (0.0, np.array([1.0, 0.0]))
    kept, flipped = model.screening(decision, decision, SPREADS, 1e3, 1e3, 15)
    assert kept == pytest.approx(2 * 0.5 ** 16, rel=1e-3)
    assert flipped == pytest.approx(0.5, abs=1e-3)
    # Orthogonal later decision with little noise: half of the kept cells flip
    kept, flipped = model.screening(decision, (0.0, np.array([0.0, 1.0])), SPREADS, 1e-3, 1e-3, 15)
    assert kept == pytest.approx(1.0, abs=0.01)
    assert flipped == pytest.approx(0.5, abs=0.005)


def test_screening_discards_by_noise():
    # A cell is kept when all 16 answers agree; more noise discards more
    decision = (0.0, np.array([1.0, 0.0]))
    quiet, _ = model.screening(decision, decision, SPREADS, 0.01, 0.01, 15)
    loud, _ = model.screening(decision, decision, SPREADS, 0.04, 0.04, 15)
    assert 0.9 < loud < quiet < 1.0


def table(cold_turn, hot_turn, noise_cold=0.01, noise_hot=0.01):
    base = np.array([1.0, 0.0])

    def turned(angle):
        return np.array([math.cos(angle), math.sin(angle)])

    decisions = {"nominal": {1: (0.0, base)}, "cold": {1: (0.0, turned(cold_turn))},
                 "hot": {1: (0.0, turned(hot_turn))}}
    noise = {"nominal": {1: 0.01}, "cold": {1: noise_cold}, "hot": {1: noise_hot}}
    return decisions, noise


def test_array_figures_pick_the_worse_condition_in_both_orders():
    decisions, noise = table(0.05 * math.pi, 0.12 * math.pi)
    figures = model.array_figures(decisions, SPREADS, noise, 15)
    assert figures["flip_cold_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figures["flip_hot_pct"] == pytest.approx(12.0, abs=1e-6)
    assert figures["single_residual_pct"] == pytest.approx(figures["single_residual_hot_pct"])
    assert figures["single_residual_hot_pct"] > figures["single_residual_cold_pct"]

    decisions, noise = table(0.12 * math.pi, 0.05 * math.pi)
    figures = model.array_figures(decisions, SPREADS, noise, 15)
    assert figures["single_residual_pct"] == pytest.approx(figures["single_residual_cold_pct"])
    assert figures["single_residual_cold_pct"] > figures["single_residual_hot_pct"]


@pytest.mark.parametrize("noise_cold, noise_hot", [(0.03, 0.005), (0.005, 0.03)])
def test_enrolment_picks_the_noisier_condition_in_both_orders(noise_cold, noise_hot):
    decisions, noise = table(0.05 * math.pi, 0.05 * math.pi, noise_cold, noise_hot)
    figures = model.array_figures(decisions, SPREADS, noise, 15)
    worse = "cold" if noise_cold > noise_hot else "hot"
    better = "hot" if worse == "cold" else "cold"
    assert figures["residual_flip_pct"] == pytest.approx(figures[f"residual_{worse}_pct"])
    assert figures[f"residual_{worse}_pct"] > figures[f"residual_{better}_pct"]


def test_enrolment_known_limits():
    base = (0.0, np.array([1.0, 0.0]))
    orthogonal = (0.0, np.array([0.0, 1.0]))
    # One condition orthogonal to the others, little noise: the cells whose signs agree
    # are kept, half of them, and a kept cell flips only by noise
    kept, flipped = model.enrolment({"nominal": base, "cold": orthogonal, "hot": base}, SPREADS,
                                    {"nominal": 1e-4, "cold": 1e-4, "hot": 1e-4}, 15)
    assert kept == pytest.approx(0.5, abs=0.01)
    assert max(flipped.values()) < 1e-3
    # Noise far above the spread: a cell is kept only when 48 coin flips agree
    kept, flipped = model.enrolment({"nominal": base, "cold": base, "hot": base}, SPREADS,
                                    {"nominal": 1e3, "cold": 1e3, "hot": 1e3}, 15)
    assert kept == pytest.approx(2 * 0.5 ** 48, rel=1e-2)
    assert flipped["cold"] == pytest.approx(0.5, abs=1e-3)


def test_enrolment_refuses_bad_noise():
    base = (0.0, np.array([1.0, 0.0]))
    with pytest.raises(model.ModelError):
        model.enrolment({"nominal": base}, SPREADS, {"nominal": 0.0}, 15)


def test_array_figures_need_every_condition():
    decisions, noise = table(0.1, 0.1)
    del decisions["hot"][1]
    with pytest.raises(model.ModelError):
        model.array_figures(decisions, SPREADS, noise, 15)


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

@pytest.fixture
def case_header(tmp_path):
    with open(os.path.join(CASES, "header.spice")) as handle:
        text = handle.read().replace("CASES", CASES)
    return text


def test_kit_sigma_known(case_header):
    # nfet: 4 mV x 2 (mismatch_factor) / sqrt(0.25) x (0.5 / 0.5 + 1) = 32 mV
    assert bench.kit_sigma(case_header, "sky130_fd_pr__nfet_01v8", 0.5, 0.5) == pytest.approx(0.032)
    # pfet: 6 mV x 2 / sqrt(4), the corner factor does not scale the draw
    assert bench.kit_sigma(case_header, "sky130_fd_pr__pfet_01v8", 4.0, 1.0) == pytest.approx(0.006)


def test_kit_sigma_rejects_garbled_models(case_header):
    with pytest.raises(bench.BenchError, match="not linear"):
        bench.kit_sigma(case_header, "sky130_fd_pr__nfet_01v8_lvt", 1.0, 1.0)
    with pytest.raises(bench.BenchError, match="does not set"):
        bench.kit_sigma(case_header, "sky130_fd_pr__pfet_01v8_hvt", 1.0, 1.0)
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.kit_sigma(case_header, "sky130_fd_pr__nfet_05v0_nvt", 1.0, 1.0)
    with pytest.raises(bench.BenchError, match="includes 0 files"):
        bench.kit_sigma(case_header.replace("models_fet.spice", "other.spice"),
                        "sky130_fd_pr__nfet_01v8", 1.0, 1.0)


def test_probe_models_add_the_step_to_delvto(case_header):
    text = bench.kit_probe_models(case_header)
    assert "sky130_fd_pr__nfet_01v8__probe  d g s b  mult=1 probe_shift=0" in text
    assert "+ delvto = {(swx_vth*(0.5/l+1))+probe_shift}" in text
    assert text.count(".ends sky130_fd_pr__pfet_01v8__probe") == 1


# ------------------------------------------------------------------------------
# Cell netlist
# ------------------------------------------------------------------------------

def bitcell_text():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "spice", "mobilekey_bitcell_wired.spice")) as handle:
        return handle.read()


def test_read_cell_finds_every_branch():
    ports, devices, others = bench.read_cell(bitcell_text())
    assert ports[:4] == ["BL", "BLB", "WL", "VPU"]
    assert others and all(card.upper().startswith("CW") for card in others)
    roles = {device.name.upper(): (device.role, device.bit) for device in devices}
    assert roles["XACCA"] == ("access", None)
    assert roles["XUPIA1"] == ("inverter", 1) and roles["XUPCB0"] == ("challenge", 2)
    assert roles["XDNIA0"] == ("inverter", 4) and roles["XDNCB1"] == ("challenge", 7)


def test_read_cell_rejects_a_missing_branch():
    text = "\n".join(line for line in bitcell_text().split("\n") if not line.startswith("XDNCB1"))
    with pytest.raises(bench.BenchError, match="8 branches"):
        bench.read_cell(text)
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.read_cell(text.replace("mobilekey_bitcell_wired", "other_cell"))


def test_probe_cell_changes_one_device():
    ports, devices, others = bench.read_cell(bitcell_text())
    text = bench.probe_subckt(ports, devices, others, devices[6])
    changed = [line for line in text.split("\n") if "__probe" in line]
    assert len(changed) == 1 and changed[0].startswith(devices[6].name)
    assert changed[0].endswith("probe_shift={shift}")


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------

def synthetic_run(slopes, offset=0.0, curvature=0.0):
    """Node differences that grow tenfold each ns from the given decision."""
    ports, devices, _ = bench.read_cell(bitcell_text())
    rows = bench.layout_cells(devices)
    time = np.arange(0.0, 12.0) * 1e-9
    growth = 10.0 ** np.arange(0.0, 12.0)
    nodes = {}
    for row, cells in enumerate(rows):
        for column, (_, _, label) in enumerate(cells):
            decision = offset
            if label is not None:
                step = label[1] * bench.STEP_V
                decision += slopes[label[0]] * step + curvature * step ** 2
            nodes[(row, column)] = growth * decision
    return time, nodes, rows, devices


def test_measure_recovers_a_known_decision():
    slopes = np.linspace(-2.0, 3.0, 18)
    slopes[2] = 4.0
    time, nodes, rows, devices = synthetic_run(slopes, offset=0.5e-3)
    decision = bench.measure(time, nodes, rows, (0.0, 12.0), 18, 2)
    assert decision.sensitivities == pytest.approx(slopes / 4.0, rel=1e-9)
    assert decision.offset == pytest.approx(0.5e-3 / 4.0, rel=1e-9)
    assert decision.second_order == pytest.approx(0.0, abs=1e-9)
    # The last step at which the largest cell stays within the linear limit
    largest = max(np.max(np.abs(values)) for values in nodes.values())
    assert decision.time_ns < 11.0 and largest > bench.LINEAR_LIMIT_V


def test_measure_reports_second_order():
    slopes = np.full(18, 1.0)
    time, nodes, rows, _ = synthetic_run(slopes, curvature=50.0)
    decision = bench.measure(time, nodes, rows, (0.0, 12.0), 18, 0)
    assert decision.sensitivities == pytest.approx(slopes, rel=1e-9)
    assert decision.second_order == pytest.approx(50.0 * bench.STEP_V, rel=1e-6)


def test_measure_rejects_a_reversed_reference_and_missing_cells():
    slopes = np.full(18, 1.0)
    slopes[5] = -1.0
    time, nodes, rows, _ = synthetic_run(slopes)
    with pytest.raises(bench.BenchError, match="reference"):
        bench.measure(time, nodes, rows, (0.0, 12.0), 18, 5)
    rows[-1] = [cell for cell in rows[-1] if cell[2] is not None]
    with pytest.raises(bench.BenchError, match="lack"):
        bench.measure(time, nodes, rows, (0.0, 12.0), 18, 0)


def test_measure_needs_the_linear_range():
    time, nodes, rows, _ = synthetic_run(np.full(18, 1e-12))
    with pytest.raises(bench.BenchError, match="linear range"):
        bench.measure(time, nodes, rows, (0.0, 12.0), 18, 0)


def test_branch_map_exchanges_single_branches():
    assert bench.branch_map(0b0101_0101, 0b1001_0110) == {0: 1, 1: 0, 2: 2, 3: 3, 4: 4, 5: 5, 6: 7, 7: 6}
    assert bench.branch_map(0b1111_1111, 0b1111_1111) == {bit: bit for bit in range(8)}
    with pytest.raises(bench.BenchError):
        bench.branch_map(0b0101_0101, 0b1111_0101)
    _, devices, _ = bench.read_cell(bitcell_text())
    names = [device.name.upper() for device in devices]
    decision = bench.Decision(0.0, np.arange(18.0), 1.0, 0.0)
    moved = bench.mapped(decision, devices, 0b0101_0101, 0b1001_0110)
    assert moved.sensitivities[names.index("XUPIA1")] == names.index("XUPIA0")
    assert moved.sensitivities[names.index("XDNCB1")] == names.index("XDNCB0")
    assert moved.sensitivities[names.index("XUPIB0")] == names.index("XUPIB0")


def test_off_branch_share():
    _, devices, _ = bench.read_cell(bitcell_text())
    weights = np.zeros(18)
    on = [number for number, device in enumerate(devices)
          if device.role == "access" or 0b0101_0101 >> device.bit & 1]
    weights[on] = 1.0
    decision = bench.Decision(0.0, weights, 1.0, 0.0)
    assert bench.off_branch_share(decision, devices, 0b0101_0101, np.ones(18)) == 0.0
    weights[[number for number in range(18) if number not in on][0]] = 1.0
    share = bench.off_branch_share(decision, devices, 0b0101_0101, np.ones(18))
    assert share == pytest.approx(1.0 / math.sqrt(len(on) + 1))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_spectrum(corner=5e9, density=3e-8, gain=0.6):
    frequency = np.logspace(6, 13, 141)
    response = gain / np.sqrt(1.0 + (frequency / corner) ** 2)
    return {"v(frequency)": frequency, "v(inoise_spectrum)": np.full_like(frequency, density),
            "v(onoise_spectrum)": density * response}


def test_input_noise_known():
    sigma, bandwidth = bench.input_noise(noise_spectrum())
    assert bandwidth == pytest.approx(0.5 * math.pi * 5e9, rel=2e-3)
    assert sigma == pytest.approx(3e-8 * math.sqrt(0.5 * math.pi * 5e9 - 1e6), rel=2e-3)
    # A corner twice as high doubles the variance
    wider, _ = bench.input_noise(noise_spectrum(corner=1e10))
    assert wider / sigma == pytest.approx(math.sqrt(2.0), rel=3e-3)


def test_input_noise_rejects_garbage():
    waves = noise_spectrum()
    del waves["v(inoise_spectrum)"]
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.input_noise(waves)
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.input_noise(noise_spectrum(corner=1e14))
    with pytest.raises(bench.BenchError, match="not flat"):
        bench.input_noise(noise_spectrum(corner=2e6))
    waves = noise_spectrum()
    waves["v(onoise_spectrum)"][3] = float("nan")
    with pytest.raises(bench.BenchError, match="usable"):
        bench.input_noise(waves)


def test_metastable_offsets():
    log = "\n".join(f"metastable_hot_{index} = {index * 1e-9:g}" for index in range(4))
    assert bench.metastable_offsets(log, "hot")[("hot", 3)] == pytest.approx(3e-9)
    with pytest.raises(bench.BenchError):
        bench.metastable_offsets(log, "cold")
    with pytest.raises(bench.BenchError):
        bench.metastable_offsets(log.replace("metastable_hot_2", "garbled"), "hot")


# ------------------------------------------------------------------------------
# Perturbation rows
# ------------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_decision_ticks_known():
    windows = [(0b0101_0101, 20.0, 70.0), (0b1111_1111, 70.0, 120.0)]
    source, resistor = bench.decision_ticks(windows)
    words = source[source.index("(") + 1:source.rindex(")")].split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    values = [float(word.rstrip("u")) for word in words[1::2]]
    spans = {edge: (begin, end, spacing) for edge, begin, end, spacing in bench.DECISION_POINTS}
    # the wordline falls 20 ns into each evaluation and DIS 30 ns
    for edge, at in (("sel", 40.0), ("dis", 50.0)):
        begin, end, spacing = spans[edge]
        inside = [time for time in times if at < time <= at + end + 1e-9]
        assert inside[0] == pytest.approx(at + begin) and inside[-1] == pytest.approx(at + end)
        assert np.diff(inside) == pytest.approx(np.full(len(inside) - 1, spacing))
    assert min(time for time in times if time > 70.0) == pytest.approx(90.0 + spans["sel"][0])
    assert set(values[1:]) == {0.0, 1.0} and values[1] != values[2]
    assert resistor.split()[1:3] == ["tick", "0"]


def stats_top():
    """Instance and capacitor cards of the stats deck outside its subcircuits."""
    with open(os.path.join(ROOT, bench.STATS_DECK)) as handle:
        lines = bench.spice_lines(handle.read().split("\n", 1)[1])
    top, inside = [], False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word == ".control":
            break
        elif not inside and word[0] in "xc":
            top.append(line.split())
    return top


def instance_counts(cards):
    counts = {}
    for words in cards:
        kind = "capacitor" if words[0][0] in "cC" else [w for w in words if "=" not in w][-1]
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def test_perturbation_row_is_the_stats_row():
    ports, _, _ = bench.read_cell(bitcell_text())
    row = [line.split() for line in bench.row_cards(3, [(bench.CELL, "")] * 16, ports)]
    stats = stats_top()
    # the stats deck adds the sleep buffer, which the perturbation deck places once
    expected = instance_counts(stats)
    expected[bench.BUFFER] -= 1
    assert instance_counts(row) == expected
    for cards in (row, stats):
        loads = [words for words in cards if words[-1] == bench.COLUMN_LOAD]
        cells = [words for words in cards if words[-1] == bench.CELL]
        for column, (load, cell) in enumerate(zip(loads, cells)):
            # the unselected tile row holds alternate states, so odd columns swap BL and BLB
            assert load[1:3] == (cell[1:3] if column % 2 == 0 else cell[2:0:-1])


def test_stats_loads_are_read_from_the_deck():
    text = bench.stats_loads(ROOT)
    for name in (bench.SENSE_INPUT, bench.COLUMN_LOAD, bench.ROW_LOAD):
        assert f".subckt {name} " in text and f".ends {name}" in text
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.subckt_block(text, "stats_other_load")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def test_run_deck_passes_and_fails(tmp_path):
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5" in bench.run_deck(str(tmp_path), "good", good)
    bad = "divider\nV1 a 0 1\nR1 a b 1k\nX2 b 0 nothing\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_deck(str(tmp_path), "bad", bad)


# ------------------------------------------------------------------------------
# Stats comparison
# ------------------------------------------------------------------------------

def write_stats(folder, lines):
    run = folder / "spec" / "stats" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "stats_responses.txt").write_text("\n".join(lines) + "\n")


def stats_lines(flipped_cold, flipped_hot):
    from mobilekey.challenges import legal_challenges
    lines = []
    for challenge in legal_challenges():
        for instance in ("a", "b"):
            lines.append(f"nominal {instance} {challenge:08b} 0000 ffff")
            lines.append(f"cold {instance} {challenge:08b} {flipped_cold:04x} ffff")
            lines.append(f"hot {instance} {challenge:08b} {flipped_hot:04x} ffff")
    return lines


def test_stats_rates_known(tmp_path):
    from mobilekey.plot_model import stats_rates
    write_stats(tmp_path, stats_lines(0x0003, 0x000F))
    rates, samples = stats_rates(str(tmp_path))
    assert samples == 1
    assert rates[0b0101_0101]["cold"] == pytest.approx(12.5)
    assert rates[0b1111_1111]["hot"] == pytest.approx(25.0)


def test_stats_rates_reject_garbage(tmp_path):
    from mobilekey.plot_model import stats_rates
    lines = stats_lines(0, 0)
    write_stats(tmp_path / "garbled", lines[:5] + ["cold a 0101"] + lines[6:])
    with pytest.raises(ValueError, match="garbled"):
        stats_rates(str(tmp_path / "garbled"))
    write_stats(tmp_path / "short", [line for line in lines if not line.startswith("hot")])
    with pytest.raises(ValueError, match="lacks a condition"):
        stats_rates(str(tmp_path / "short"))
    with pytest.raises(FileNotFoundError):
        stats_rates(str(tmp_path / "absent"))


def test_wired_cell_has_the_devices_of_the_drawn_cell():
    def device_cards(name, cell):
        with open(os.path.join(ROOT, "spice", name)) as handle:
            _, body = bench.subckt_block(handle.read(), cell)
        return [line.split() for line in body if line[0] in "xX"]
    assert device_cards("mobilekey_bitcell_wired.spice", "mobilekey_bitcell_wired") == \
        device_cards("mobilekey_bitcell.spice", "mobilekey_bitcell")
