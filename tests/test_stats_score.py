# ==============================================================================
# test_stats_score.py -- flip rates and distances of the stats bench
# ==============================================================================

import io
import os

import numpy as np
import pytest

from mobilekey.challenges import legal_challenges
from mobilekey.stats_score import (distinct_responses, evaluation_energy_pj, flip_pct, half_ones_pct,
                                   halves_pct,
                                   latest_turn_ns, pulldown_alike_pct, release_of, score)
from mobilekey.stimulus import (PHASES, RELEASE, decision_points, falling_edge, schedule, tick_source,
                                windows, write)

FULL = 0xFFFF


def test_flip_known():
    reference = [(0x0000, FULL), (0xFFFF, FULL)]
    other = [(0x000F, FULL), (0xFFFF, FULL)]
    assert flip_pct(reference, other) == pytest.approx(12.5)


def test_unsettled_counts_as_flip_in_either_condition():
    settled = [(0x1234, FULL)]
    unsettled = [(0x1234, 0xFF00)]
    assert flip_pct(settled, unsettled) == pytest.approx(50.0)
    assert flip_pct(unsettled, settled) == pytest.approx(50.0)


# ------------------------------------------------------------------------------
# Halves of the row as two instances
# ------------------------------------------------------------------------------

def test_halves_known():
    assert halves_pct([0x00FF]) == pytest.approx(100.0)
    assert halves_pct([0x0F0F]) == pytest.approx(0.0)
    assert halves_pct([0x0F0F, 0x000F]) == pytest.approx(25.0)


def test_halves_pair_column_c_with_c_plus_8():
    # column 8 is compared with column 0, not with column 7 or 15
    assert halves_pct([0x0101]) == pytest.approx(0.0)
    assert halves_pct([0x8001]) == pytest.approx(25.0)
    assert halves_pct([0x0180]) == pytest.approx(25.0)


def test_half_ones_either_order():
    # columns 0 to 7 always 1 cancel in the distance of the halves, not here
    assert halves_pct([0x00FF, 0x01FF]) == pytest.approx(93.75)
    assert half_ones_pct([0x00FF, 0x01FF]) == pytest.approx((100.0, 6.25))
    assert half_ones_pct([0xFF00, 0xFF01]) == pytest.approx((6.25, 100.0))


def test_half_ones_refuse_garbled_words():
    with pytest.raises(ValueError):
        half_ones_pct([0x1_0000])
    with pytest.raises(ValueError):
        half_ones_pct([])


def test_halves_refuse_garbled_words():
    with pytest.raises(ValueError):
        halves_pct([0x1_0000])
    with pytest.raises(ValueError):
        halves_pct([])


# ------------------------------------------------------------------------------
# Whole run from waveforms
# ------------------------------------------------------------------------------

def synthetic_waves(words, supply=1.8, current=-1e-3, unsettled=0):
    """Nodes that answer words[i] around the i-th sample; cells in unsettled sit 0.5 V apart."""
    _, samples, stop = schedule(RELEASE)
    time = np.arange(0.0, stop + 0.05, 0.05) * 1e-9
    waves = {"time": time, "v(vvdd)": np.full(time.size, supply), "i(vdd)": np.full(time.size, current)}
    for column in range(16):
        low, high = (0.65, 1.15) if unsettled >> column & 1 else (0.0, supply)
        q, qb = np.zeros(time.size), np.zeros(time.size)
        for word, (_, when) in zip(words, samples):
            near = np.abs(time - when * 1e-9) < 1e-9
            q[near], qb[near] = (high, low) if word >> column & 1 else (low, high)
        waves[f"v(xcell{column}.q)"] = q
        waves[f"v(xcell{column}.qb)"] = qb
    return waves


def test_score_known():
    words = [0x00FF if index % 2 else 0xFF00 for index in range(25)]
    cold = [word ^ 0x0003 for word in words]
    hot = [word ^ 0x000F for word in words]
    figures, table = score({"nominal": synthetic_waves(words), "cold": synthetic_waves(cold),
                            "hot": synthetic_waves(hot, unsettled=0x8000)}, RELEASE)
    assert figures["flip_cold_pct"] == pytest.approx(12.5)
    assert figures["flip_hot_pct"] == pytest.approx(31.25)
    assert figures["hd_inter_pct"] == pytest.approx(100.0)
    # 13 words of one kind and 12 of the other: 156 of 300 pairs differ in all 16 bits
    assert figures["hd_challenge_pct"] == pytest.approx(52.0)
    assert figures["distinct_responses"] == 2
    assert figures["ones_nominal_pct"] == pytest.approx(50.0)
    assert figures["settled_nominal_pct"] == pytest.approx(100.0)
    # 1 mA from 1.8 V over a 50 ns evaluation
    assert figures["energy_one_branch_pj"] == pytest.approx(90.0, rel=0.01)
    assert table["nominal"][1] == (0x00FF, 0xFFFF)
    assert table["hot"][1] == (0x00F0, 0x7FFF)


def turning_waves(turns):
    """Cells settled from DIS falling on, except where turns[(evaluation, column)] gives the
    time in ns after DIS falls at which that cell turns over."""
    _, samples, stop = schedule(RELEASE)
    time = np.arange(0.0, stop + 0.05, 0.05) * 1e-9
    waves = {"time": time}
    for column in range(16):
        q = np.full(time.size, 1.8)
        for index, (_, start, _) in enumerate(windows(RELEASE)):
            if (index, column) in turns:
                edge = start + falling_edge("dis")
                q[(time > edge * 1e-9) & (time < (edge + turns[(index, column)]) * 1e-9)] = 0.0
        waves[f"v(xcell{column}.q)"], waves[f"v(xcell{column}.qb)"] = q, np.full(time.size, 0.9)
    return waves


def test_latest_turn_known():
    assert latest_turn_ns(turning_waves({}), RELEASE) == pytest.approx(0.0)
    waves = turning_waves({(3, 5): 2.0, (24, 15): 3.5, (0, 0): 0.5})
    assert latest_turn_ns(waves, RELEASE) == pytest.approx(3.5, abs=0.06)
    del waves["v(xcell15.qb)"]
    with pytest.raises(KeyError):
        latest_turn_ns(waves, RELEASE)


def test_score_needs_every_condition_and_cell():
    words = [0x1234] * 25
    waves = {"nominal": synthetic_waves(words), "cold": synthetic_waves(words)}
    with pytest.raises(KeyError):
        score(waves, RELEASE)
    hot = synthetic_waves(words)
    del hot["v(xcell15.qb)"]
    waves["hot"] = hot
    with pytest.raises(KeyError):
        score(waves, RELEASE)


# ------------------------------------------------------------------------------
# Challenge space
# ------------------------------------------------------------------------------

def pull_up_only(word_of_pull_up):
    """A row that answers by its pull-up bits alone."""
    return [(challenge, word_of_pull_up[challenge & 0x0F]) for challenge in legal_challenges()]


def test_distinct_known():
    nibbles = sorted({challenge & 0x0F for challenge in legal_challenges()})
    assert len(nibbles) == 5
    row = pull_up_only({nibble: 0x1111 * index for index, nibble in enumerate(nibbles)})
    assert distinct_responses(row) == 5
    every = [(challenge, index) for index, challenge in enumerate(legal_challenges())]
    assert distinct_responses(every) == 25


def test_pulldown_alike_known():
    nibbles = sorted({challenge & 0x0F for challenge in legal_challenges()})
    row = pull_up_only({nibble: 0x1234 + index for index, nibble in enumerate(nibbles)})
    assert pulldown_alike_pct(row) == pytest.approx(100.0)

    # Cell 0 follows pull-down bit 4 alone; it differs on 6 of the 10 pairs
    # of every pull-up group, so 6 of 160 cell answers differ per group.
    row = [(challenge, (challenge >> 4) & 1) for challenge in legal_challenges()]
    assert pulldown_alike_pct(row) == pytest.approx(100.0 * (160 - 6) / 160)


def test_challenge_measures_refuse_bad_rows():
    row = [(challenge, 0) for challenge in legal_challenges()]
    with pytest.raises(ValueError):
        distinct_responses(row[:-1])
    with pytest.raises(ValueError):
        pulldown_alike_pct(row[:-1] + [(0b1111_1110, 0)])
    with pytest.raises(ValueError):
        pulldown_alike_pct(row + [row[0]])
    with pytest.raises(ValueError):
        distinct_responses(row[:-1] + [(row[-1][0], 0x1_0000)])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_known():
    spans = [(0b0101_0101, 0.0, 10.0), (0b1111_1111, 10.0, 20.0)]
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 10e-9, -1e-3, -2e-3)
    energy = evaluation_energy_pj({"time": time, "i(vdd)": current}, spans, supply=1.8)
    assert energy[1] == pytest.approx(18.0, rel=0.02)
    assert energy[2] == pytest.approx(36.0, rel=0.02)


def test_energy_refuses_short_or_missing_current():
    spans = [(0b0101_0101, 0.0, 10.0), (0b1111_1111, 10.0, 20.0)]
    time = np.linspace(0, 15e-9, 101)
    with pytest.raises(ValueError):
        evaluation_energy_pj({"time": time, "i(vdd)": -np.ones_like(time)}, spans)
    with pytest.raises(KeyError):
        evaluation_energy_pj({"time": time}, spans)


# ------------------------------------------------------------------------------
# Schedule and stimulus
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("release", sorted(PHASES))
def test_schedule_covers_every_legal_challenge_once(release):
    _, samples, stop = schedule(release)
    assert len(samples) == 25
    assert len({challenge for challenge, _ in samples}) == 25
    times = [time for _, time in samples]
    assert times == sorted(times) and times[-1] < stop
    spans = windows(release)
    assert all(start < time < end for (_, start, end), (_, time) in zip(spans, samples))
    assert all(first[2] == second[1] for first, second in zip(spans, spans[1:]))


@pytest.mark.parametrize("release", sorted(PHASES))
def test_rail_low_only_after_the_reset_lines(release):
    """The rail falls only once every pull-up device is off, and is up at each sample."""
    events, samples, _ = schedule(release)
    for (time, lines, levels), (_, previous, before) in zip(events[1:], events):
        if levels["rail"] and not before["rail"]:
            assert previous == 0b1111_0000 and before["dis"] and before["sel"]
    for _, when in samples:
        state = [levels for time, _, levels in events if time <= when][-1]
        assert state["rail"] == 0


def test_committed_stimulus_is_current():
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "stats_stimulus.inc")
    generated = io.StringIO()
    write(generated)
    assert open(path).read() == generated.getvalue()


def test_stats_deck_runs_past_the_last_sample():
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "stats.sp")
    stops = [line.split()[2] for line in open(path) if line.startswith("tran ")]
    _, _, stop = schedule(RELEASE)
    assert stops and all(float(value.rstrip("n")) >= stop for value in stops)


def test_falling_edges_of_the_release():
    # the wordline falls at the end of reset and DIS half a cycle later
    assert falling_edge("sel") == pytest.approx(20.0)
    assert falling_edge("dis") == pytest.approx(30.0)
    with pytest.raises(ValueError):
        falling_edge("rail", "clamp")


def test_decision_points_known():
    spans = (("sel", 0.1, 0.5, 0.1), ("dis", 0.2, 1.2, 0.5))
    times = decision_points([20.0, 70.0], spans)
    assert times[:8] == pytest.approx([40.1, 40.2, 40.3, 40.4, 40.5, 50.2, 50.7, 51.2])
    assert times[8] == pytest.approx(90.1) and len(times) == 16
    with pytest.raises(ValueError):
        decision_points([20.0, 25.0], spans)
    source, resistor = tick_source(times[:3])
    assert source == "VTICK tick 0 pwl(0n 0u 40.1000n 1u 40.2000n 0u 40.3000n 1u)"
    assert resistor == "RTICK tick 0 1meg"


def test_decision_points_cover_every_release():
    starts = [start for _, start, _ in windows()]
    times = decision_points(starts)
    for start in starts:
        inside = [time - start for time in times if start <= time < start + 50]
        assert min(inside) < falling_edge("sel") + 0.5 and max(inside) > falling_edge("dis") + 5


def test_release_is_read_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param stimulus_release_bitline = 1\n")
    assert release_of(str(tmp_path)) == "bitline"
    (tmp_path / "run.sp").write_text("title\n.param stimulus_release_sideways = 1\n")
    with pytest.raises(ValueError):
        release_of(str(tmp_path))
    (tmp_path / "run.sp").write_text("title\n")
    with pytest.raises(ValueError):
        release_of(str(tmp_path))


def test_skew_moves_side_a_and_b_apart():
    plain, skewed = io.StringIO(), io.StringIO()
    write(plain)
    write(skewed, 0.2)
    first = {line.split()[0]: line for line in plain.getvalue().splitlines() if line.startswith("V")}
    second = {line.split()[0]: line for line in skewed.getvalue().splitlines() if line.startswith("V")}
    assert "19.9n" in second["VLINE0"] and "20.1n" in second["VLINE2"]
    assert first["VLINE4"] == second["VLINE4"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

ROOT = os.path.join(os.path.dirname(__file__), "..")


def cards(path):
    """(subcircuits {name: (ports, instance words)}, top-level instance words) of a netlist."""
    lines = []
    for raw in open(os.path.join(ROOT, path)):
        line = raw.split(" $ ")[0].rstrip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    subckts, top, inside = {}, [], None
    for line in lines[1:] if path.endswith(".sp") else lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            subckts[inside] = (words[2:], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif words[0].lower() == ".control":
            break
        elif words[0][0] in "xX":
            (subckts[inside][1] if inside else top).append(words)
    return subckts, top


def devices(words, nets):
    """{(model, l, d, g, s, b): [w, ad, as, pd, ps, finger widths]} of one device card."""
    fields = [word for word in words if "=" not in word]
    values = dict(word.lower().split("=") for word in words if "=" in word)
    terminals = tuple("0" if nets.get(net, net) in ("VSS", "0") else nets.get(net, net).lower()
                      for net in fields[1:5])
    width, fingers = float(values["w"]), int(values.get("nf", 1))
    key = (fields[5].lower(), float(values["l"]), *terminals)
    return key, [width, *(float(values[name]) for name in ("ad", "as", "pd", "ps")), {width / fingers}]


def add(totals, key, entry):
    total = totals.setdefault(key, [0.0] * 5 + [set()])
    for index in range(5):
        total[index] += entry[index]
    total[5] |= entry[5]


def expand(subckts, words, totals):
    fields = [word for word in words if "=" not in word]
    ports, body = subckts[fields[-1].lower()]
    nets = dict(zip(ports, fields[1:-1]))
    for card in body:
        add(totals, *devices(card, nets))


def test_row_cells_are_separate_instances():
    _, top = cards("benches/stats.sp")
    cells = [words for words in top if words[-1] == "mobilekey_bitcell_wired"]
    assert sorted(words[0].lower() for words in cells) == sorted(f"xcell{c}" for c in range(16))
    assert len({(words[1], words[2]) for words in cells}) == 16
    assert not any("m=" in word.lower() or "mult=" in word.lower() for words in top for word in words)


def test_merged_loads_equal_the_column_loads_they_replace():
    library, _ = cards("spice/mobilekey_column_load.spice")
    subckts, top = cards("benches/stats.sp")
    hold = "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42".split()
    lines = "cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1".split()
    expected, merged = {}, {}
    for column in range(16):
        bl, blb = f"bl{column}", f"blb{column}"
        expand(library, ["x", bl, blb, *lines, "vvdd", "0", "mobilekey_column_load"], expected)
        high, low = (bl, blb) if column % 2 == 0 else (blb, bl)
        add(expected, *devices(["x", high, "0", "vvdd", "0", "sky130_fd_pr__nfet_01v8", *hold], {}))
        add(expected, *devices(["x", low, "0", "0", "0", "sky130_fd_pr__nfet_01v8", *hold], {}))
    for words in top:
        if words[-1] in ("stats_column_load", "stats_row_load"):
            expand(subckts, words, merged)
    assert sorted(merged) == sorted(expected)
    for key, total in expected.items():
        assert merged[key][:5] == pytest.approx(total[:5]), key
    # gate loads keep the finger width of the devices they stand for
    for key, total in merged.items():
        if key[3] in lines:
            assert total[5] == expected[key][5], key
