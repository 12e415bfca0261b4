# ==============================================================================
# test_plot_responses.py -- response quality figures of a stats run
# ==============================================================================

import pytest

from mobilekey.challenges import legal_challenges
from mobilekey.mc_table import read_samples
from mobilekey.challenges import challenge_class
from mobilekey.plot_responses import distances, distinct_per_row, flip_by_class


def write_run(root, sample, words):
    folder = root / "spec" / "stats" / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    lines = []
    for (condition, instance, challenge), (bits, settled) in words.items():
        lines.append(f"{condition} {instance} {challenge:08b} {bits:04x} {settled:04x}\n")
    (folder / "stats_responses.txt").write_text("".join(lines))


def full_run(cold_flip=0, hot_flip=0, unsettled_hot=0xFFFF, bits=0x0FF0):
    """The row answers bits to every challenge; cold and hot flip the given bits."""
    words = {}
    for challenge in legal_challenges():
        words[("nominal", "row", challenge)] = (bits, 0xFFFF)
        words[("cold", "row", challenge)] = (bits ^ cold_flip, 0xFFFF)
        words[("hot", "row", challenge)] = (bits ^ hot_flip, unsettled_hot)
    return words


def test_classes_known():
    assert challenge_class(0b0101_0101) == (1, 1)
    assert challenge_class(0b0101_1111) == (2, 1)
    assert challenge_class(0b1111_0101) == (1, 2)
    assert challenge_class(0b1111_1111) == (2, 2)


def test_flips_and_distances_known(tmp_path):
    write_run(tmp_path, 1, full_run(cold_flip=0x0003, hot_flip=0x0001, unsettled_hot=0x7FFF))
    table = read_samples(str(tmp_path))
    flips = flip_by_class(table)
    assert flips[("cold", (1, 1))] == pytest.approx(12.5)
    # one flipped bit and one unsettled bit of 16
    assert flips[("hot", (2, 2))] == pytest.approx(12.5)
    inter, cold, hot = distances(table)
    # halves 0xf0 and 0x0f of 0x0ff0
    assert set(inter) == {8} and len(inter) == 25
    assert set(cold) == {2} and set(hot) == {1}
    assert distinct_per_row(table) == [1]


def test_halves_pair_column_c_with_c_plus_8(tmp_path):
    write_run(tmp_path, 1, full_run(bits=0x8001))
    inter, _, _ = distances(read_samples(str(tmp_path)))
    assert set(inter) == {2}


@pytest.mark.parametrize("cold_flip, hot_flip", [(0x0001, 0x000F), (0x000F, 0x0001)])
def test_cold_and_hot_not_swapped(tmp_path, cold_flip, hot_flip):
    write_run(tmp_path, 1, full_run(cold_flip=cold_flip, hot_flip=hot_flip))
    flips = flip_by_class(read_samples(str(tmp_path)))
    assert flips[("cold", (1, 1))] == pytest.approx(100.0 * bin(cold_flip).count("1") / 16)
    assert flips[("hot", (1, 1))] == pytest.approx(100.0 * bin(hot_flip).count("1") / 16)


def test_missing_condition_fails(tmp_path):
    words = {key: value for key, value in full_run().items() if key[0] != "hot"}
    write_run(tmp_path, 1, words)
    with pytest.raises(ValueError):
        flip_by_class(read_samples(str(tmp_path)))
