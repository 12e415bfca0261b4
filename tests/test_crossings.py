# ==============================================================================
# test_crossings.py -- verdicts of the crossing runs
# ==============================================================================

import os

import pytest

from mobilekey.crossings import judge, read_figures


def write_log(folder, run, lines):
    path = os.path.join(folder, "spec", "disturb", run)
    os.makedirs(path)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_within_bounds_works():
    verdict, failed = judge("disturb", {"flipped_cells": [0.0, 0.0], "read_margin_mv": [1180.0, 1502.0]})
    assert verdict == "works" and failed == []


def test_worst_sample_decides_in_both_orders():
    for values in ([0.0, 1.0], [1.0, 0.0]):
        verdict, failed = judge("disturb", {"flipped_cells": values, "read_margin_mv": [900.0]})
        assert verdict == "fails" and failed == ["flipped_cells = 1"]
    for values in ([-3.0, 5.0], [5.0, -3.0]):
        verdict, failed = judge("disturb", {"flipped_cells": [0.0], "read_margin_mv": values})
        assert verdict == "fails" and failed == ["read_margin_mv = -3"]


def test_bound_is_not_a_factor_of_two_off():
    assert judge("precharge", {"pre_time_ns": [1.4], "clamp_level_mv": [7.9],
                               "clamp_skew_mv": [1.9]})[0] == "works"
    assert judge("precharge", {"pre_time_ns": [1.4], "clamp_level_mv": [9.0],
                               "clamp_skew_mv": [1.9]})[0] == "fails"


def test_missing_figure_fails():
    verdict, failed = judge("disturb", {"flipped_cells": [0.0]})
    assert verdict == "fails" and failed == ["read_margin_mv missing"]


def test_logs_are_read(tmp_path):
    write_log(tmp_path, "sample_1", ["flipped_cells = 0", "read_margin_mv = 1335.2", "noise"])
    write_log(tmp_path, "sample_2", ["flipped_cells = 0", "read_margin_mv = 1502", "other = x"])
    figures = read_figures(str(tmp_path))
    assert figures == {"flipped_cells": [0.0, 0.0], "read_margin_mv": [1335.2, 1502.0]}


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "sample_1", ["flipped_cells = 0", "read_margin_mv = 12x4"])
    with pytest.raises(ValueError, match="unreadable figure line"):
        read_figures(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    assert judge("reset", read_figures(str(tmp_path))) == ("fails", ["reset_diff_mv missing"])
