# ==============================================================================
# test_mc_table.py -- mismatch response table
# ==============================================================================

import io

import pytest

from mobilekey.mc_table import print_table, read_samples


def write_run(root, sample, lines):
    folder = root / "spec" / "stats" / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "stats_responses.txt").write_text("".join(line + "\n" for line in lines))


def test_table_known(tmp_path):
    write_run(tmp_path, 1, ["nominal row 01010101 1234 ffff", "nominal row 01011010 00ff fff0"])
    write_run(tmp_path, 2, ["nominal row 01010101 abcd ffff", "nominal row 01011010 0f0f ffff"])
    table = read_samples(str(tmp_path))
    assert table[(1, "nominal", "row", "01011010")] == (0x00FF, 0xFFF0)
    out = io.StringIO()
    print_table(table, out=out)
    lines = out.getvalue().splitlines()
    assert lines[1].split() == ["challenge", "s1", "s2"]
    assert lines[2].split() == ["01010101", "1234", "abcd"]
    assert lines[3].split() == ["01011010", "*00ff", "0f0f"]


def test_table_marks_a_missing_sample(tmp_path):
    write_run(tmp_path, 1, ["cold row 01010101 1234 ffff", "cold row 01011010 00ff ffff"])
    write_run(tmp_path, 2, ["cold row 01010101 abcd ffff"])
    out = io.StringIO()
    print_table(read_samples(str(tmp_path)), "cold", out=out)
    assert out.getvalue().splitlines()[-1].split() == ["01011010", "00ff", "----"]


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_samples(str(tmp_path))
    write_run(tmp_path, 1, ["nominal row 01010101 1234"])
    with pytest.raises(ValueError):
        read_samples(str(tmp_path))
    (tmp_path / "spec" / "stats" / "tt_sample_1" / "stats_responses.txt").write_text(
        "nominal row 01010101 12g4 ffff\n")
    with pytest.raises(ValueError):
        read_samples(str(tmp_path))


def test_differing_known():
    from mobilekey.mc_table import differing_pct
    reference = {(1, "nominal", "row", "01010101"): (0x00FF, 0xFFFF),
                 (2, "nominal", "row", "01010101"): (0x0000, 0xFFFF)}
    other = {(1, "nominal", "row", "01010101"): (0x00FF, 0xFFFF),
             (2, "nominal", "row", "01010101"): (0x000F, 0xFFFF)}
    assert differing_pct(reference, other) == pytest.approx(100 * 4 / 32)
    assert differing_pct(other, reference) == pytest.approx(100 * 4 / 32)
    with pytest.raises(ValueError):
        differing_pct(reference, {})
