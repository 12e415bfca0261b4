# ==============================================================================
# test_stats_score.py -- flip rates and distances of the stats bench
# ==============================================================================

import io
import os

import numpy as np
import pytest

from mobilekey.challenges import legal_challenges
from mobilekey.stats_score import (distinct_responses, evaluation_energy_pj, flip_pct,
                                   pulldown_alike_pct, release_of)
from mobilekey.stimulus import PHASES, RELEASE, schedule, windows, write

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
