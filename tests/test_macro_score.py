# ==============================================================================
# test_macro_score.py -- scoring of the macro bench
# ==============================================================================

import numpy as np
import pytest

from mobilekey.macro_score import BenchError, cell_nodes, read_events, score

VVDD = 1.8
ROW0 = 0x1234
ROW1 = 0xBEEF
ROW1_CHALLENGE = 0xFF
SCHEDULE = [0xFF, 0x55, 0xAA, 0x66, 0x99, 0x5F, 0xF5, 0x96]
PERIOD = 20e-9
RELEASE = 100e-9
WAKE = 180e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def events_for(responses=None, reads=None, row1_reads=None, row1_response=ROW1,
               schedule=SCHEDULE, second_release=True):
    """The macro sequence with a fixed command rhythm: release at 100 ns, a
    wake of 180 ns, 80 ns an evaluation and 40 ns a read."""
    responses = responses or [ROW0] * 8
    reads = reads or [[ROW0, ROW0]] * 8
    row1_reads = row1_reads or [ROW1] * 17
    row1_values = iter(row1_reads)
    events = [("release", RELEASE)]
    time = RELEASE + WAKE
    events.append(("eval", time, 0, schedule[0], responses[0]))
    for index in range(8):
        if index == 1:
            time += 80e-9
            events.append(("eval", time, 1, ROW1_CHALLENGE, row1_response))
        if index > 0:
            time += 80e-9
            events.append(("eval", time, 0, schedule[index], responses[index]))
        for value in reads[index]:
            time += 40e-9
            events.append(("read", time, 1, next(row1_values)))
            time += 40e-9
            events.append(("read", time, 0, value))
    time += 40e-9
    events.append(("read", time, 1, next(row1_values)))
    if second_release:
        events.append(("power_down", time + 10e-9))
        time += 140e-9
        events.append(("release", time))
        time += WAKE
        events.append(("eval", time, 0, schedule[0], responses[0]))
    events.append(("done", time))
    return events


def times_of(events, kind, row=None):
    return [event[1] for event in events
            if event[0] == kind and (row is None or event[2] == row)]


def waves_for(row0_by_time=None, row1_by_time=None, settled=0xFFFF, power_w=1e-3,
              pulses=(), dips=()):
    """Rows 0 and 1 hold a pattern from each given time on; unsettled row 0
    cells sit near mid-rail. Pulses add power (start, stop, watts), dips pull
    VVDD down at one instant (time, depth)."""
    time = np.linspace(0, 3e-6, 30001)
    power = np.full_like(time, power_w)
    for start, stop, extra in pulses:
        power[(time >= start) & (time <= stop)] += extra
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8),
             "i(vdd)": -power / 1.8,
             "v(xcore.vvdd)": np.full_like(time, VVDD)}
    for when, depth in dips:
        waves["v(xcore.vvdd)"][np.argmin(abs(time - when))] = VVDD - depth
    for row, patterns in ((0, row0_by_time or {0: ROW0}), (1, row1_by_time or {0: ROW1})):
        for column in range(16):
            q_name, qb_name = cell_nodes(column, row)
            q = np.zeros_like(time)
            qb = np.zeros_like(time)
            for start, pattern in sorted(patterns.items()):
                span = time >= start
                bit = (pattern >> column) & 1
                if row == 1 or (settled >> column) & 1:
                    q[span], qb[span] = (VVDD, 0) if bit else (0, VVDD)
                else:
                    q[span], qb[span] = (0.9 + 0.1 * bit, 0.9)
            waves[q_name] = q
            waves[qb_name] = qb
    return waves


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

def test_all_agree():
    figures = score(events_for(), waves_for())
    assert figures["reads_agreeing"] == 256
    assert figures["evaluation_agreeing"] == 10 * 16
    assert figures["wake_ns"] == pytest.approx(180.0)
    assert figures["wake_second_ns"] == pytest.approx(180.0)
    assert figures["reevaluation_diff_bits"] == 0
    assert figures["row1_read_diff_bits"] == 0


def test_wrong_evaluation_voids_its_reads():
    # the fourth evaluation reads 0xFFFF although the cells hold 0x1234
    responses = [ROW0] * 8
    responses[3] = 0xFFFF
    figures = score(events_for(responses), waves_for())
    wrong = bin(0xFFFF ^ ROW0).count("1")
    assert figures["reads_agreeing"] == 256 - 2 * wrong
    assert figures["evaluation_agreeing"] == 10 * 16 - wrong


def test_stale_read_disagrees():
    reads = [[ROW0, ROW0]] * 8
    reads[0] = [ROW0, ROW0 ^ 0x1]
    figures = score(events_for(reads=reads), waves_for())
    assert figures["reads_agreeing"] == 255


def test_read_that_flips_a_cell_fails():
    # The first read of the third challenge flips column 0, and the flipped
    # cell is sensed: both reads match the cell but not the evaluation.
    reads = [[ROW0, ROW0]] * 8
    reads[2] = [ROW0 ^ 0x1, ROW0 ^ 0x1]
    events = events_for(reads=reads)
    third = times_of(events, "eval", row=0)[2]
    fourth = times_of(events, "eval", row=0)[3]
    waves = waves_for({0: ROW0, third + 50e-9: ROW0 ^ 0x1, fourth - 30e-9: ROW0})
    figures = score(events, waves)
    assert figures["reads_agreeing"] == 254
    assert figures["evaluation_agreeing"] == 10 * 16


def test_missing_strobe_loses_reads():
    # the latch keeps the evaluation result, so row 1 reads return row 0 data
    figures = score(events_for(row1_reads=[ROW0] * 17, row1_response=ROW0), waves_for())
    same = 16 - bin(ROW0 ^ ROW1).count("1")
    assert figures["reads_agreeing"] == 2 * 8 * same


def test_unsettled_cells_never_agree():
    figures = score(events_for(), waves_for(settled=0xFFF0))
    assert figures["reads_agreeing"] == 256 - 2 * 8 * 4
    assert "wake_ns" not in figures


def test_wake_waits_for_a_correct_response():
    responses = [0x0000] + [ROW0] * 7
    figures = score(events_for(responses), waves_for())
    # the first correct response is the second row 0 evaluation
    events = events_for(responses)
    second = times_of(events, "eval", row=0)[1]
    assert figures["wake_ns"] == pytest.approx((second - RELEASE) * 1e9)
    assert figures["reevaluation_diff_bits"] == 0


def test_no_correct_response_gives_no_wake():
    figures = score(events_for([0x0000] * 8), waves_for())
    assert "wake_ns" not in figures
    assert "wake_second_ns" not in figures
    assert figures["reads_agreeing"] == 2 * 8 * (16 - bin(ROW0).count("1"))


def test_reevaluation_counts_changed_bits():
    events = events_for()
    last = events[-2]
    events[-2] = last[:4] + (ROW0 ^ 0x0F00,)
    figures = score(events, waves_for({0: ROW0, last[1] - 30e-9: ROW0 ^ 0x0F00}))
    assert figures["reevaluation_diff_bits"] == 4
    assert "wake_second_ns" in figures


# ------------------------------------------------------------------------------
# Other rows
# ------------------------------------------------------------------------------

def test_row1_read_worst_either_order():
    # only reads after the evaluation of row 1 count, the first two do not
    for early, late in ((0x7, 0x1), (0x1, 0x7)):
        values = [ROW1 ^ 0xFFFF] * 2 + [ROW1] * 15
        values[4] = ROW1 ^ early
        values[-1] = ROW1 ^ late
        figures = score(events_for(row1_reads=values), waves_for())
        assert figures["row1_read_diff_bits"] == 3


def test_row1_read_follows_a_collapsed_row():
    # every later row 0 evaluation re-resolves row 1 to another pattern
    events = events_for(row1_reads=[ROW1] * 2 + [0x00FF] * 15)
    row1_evaluation = times_of(events, "eval", row=1)[0]
    waves = waves_for(row1_by_time={0: ROW1, row1_evaluation + 40e-9: 0x00FF})
    figures = score(events, waves)
    assert figures["row1_read_diff_bits"] == bin(ROW1 ^ 0x00FF).count("1")
    assert figures["reads_agreeing"] == 256


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_known():
    figures = score(events_for(), waves_for(power_w=2e-3))
    # release at 100 ns to the end of the first read's capture cycle at 340 ns
    assert figures["energy_pj_per_bit"] == pytest.approx(2e-3 * 240e-9 / 16 * 1e12, rel=1e-3)
    assert figures["energy_read_pj"] == pytest.approx(2e-3 * 40e-9 * 1e12, rel=1e-3)
    for name in ("up1_down1", "up2_down2", "up2_down1", "up1_down2"):
        assert figures[f"energy_eval_{name}_pj"] == pytest.approx(2e-3 * 80e-9 * 1e12, rel=5e-3)


def test_energy_counts_the_capture_cycle():
    events = events_for()
    first_read = times_of(events, "read")[0]
    inside = score(events, waves_for(pulses=[(first_read + 5e-9, first_read + 15e-9, 8e-3)]))
    outside = score(events, waves_for(pulses=[(first_read + 25e-9, first_read + 35e-9, 8e-3)]))
    base = 1e-3 * 240e-9 / 16 * 1e12
    assert inside["energy_pj_per_bit"] == pytest.approx(base + 8e-3 * 10e-9 / 16 * 1e12, rel=1e-2)
    assert outside["energy_pj_per_bit"] == pytest.approx(base, rel=1e-2)


def test_evaluation_energy_by_class_either_order():
    events = events_for()
    valid = {event[3]: event[1] for event in events if event[0] == "eval" and event[2] == 0}
    extra = 10e-3 * 10e-9 * 1e12
    # 0101_1111 has two pull-up and one pull-down branch per side
    for first, second in ((0x55, 0xAA), (0xAA, 0x55)):
        pulses = [(valid[first] - 55e-9, valid[first] - 45e-9, 10e-3),
                  (valid[second] - 55e-9, valid[second] - 50e-9, 10e-3),
                  (valid[0x5F] + 5e-9, valid[0x5F] + 15e-9, 10e-3)]
        figures = score(events, waves_for(pulses=pulses))
        assert figures["energy_eval_up1_down1_pj"] == pytest.approx(80 + extra, rel=1e-2)
        assert figures["energy_eval_up2_down1_pj"] == pytest.approx(80 + extra, rel=1e-2)
        assert figures["energy_eval_up1_down2_pj"] == pytest.approx(80, rel=1e-2)


def test_energy_needs_the_costliest_class_first():
    schedule = [0x55] + SCHEDULE[1:]
    with pytest.raises(BenchError):
        score(events_for(schedule=schedule), waves_for())


# ------------------------------------------------------------------------------
# Release supply
# ------------------------------------------------------------------------------

def test_lowest_supply_either_order():
    events = events_for()
    valid = {event[3]: event[1] for event in events if event[0] == "eval" and event[2] == 0}
    for up1_depth, up2_depth in ((0.1, 0.3), (0.3, 0.1)):
        # reset of 0101_0101, release of 0101_1111, and a deeper dip in a strobe cycle
        dips = [(valid[0x55] - 50e-9, up1_depth), (valid[0x5F] - 30e-9, up2_depth),
                (valid[0xAA] - 10e-9, 0.5)]
        figures = score(events, waves_for(dips=dips))
        assert figures["vvdd_release_min_v"] == pytest.approx(VVDD - 0.3)
        assert figures["vvdd_release_min_up1_v"] == pytest.approx(VVDD - up1_depth)
        assert figures["vvdd_release_min_up2_v"] == pytest.approx(VVDD - up2_depth)


def test_lowest_supply_covers_the_settle_cycle():
    events = events_for()
    wake = times_of(events, "eval")[0]
    figures = score(events, waves_for(dips=[(wake - 70e-9, 0.2), (wake - 90e-9, 0.4)]))
    assert figures["vvdd_release_min_up2_v"] == pytest.approx(VVDD - 0.2)
    assert figures["vvdd_release_min_up1_v"] == pytest.approx(VVDD)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_second_release_is_required():
    with pytest.raises(BenchError):
        score(events_for(second_release=False), waves_for())


def test_run_too_short_for_the_window():
    waves = waves_for()
    short = {name: values[:2000] for name, values in waves.items()}
    with pytest.raises((BenchError, ValueError)):
        score(events_for(), short)


def test_event_log_must_finish(tmp_path):
    log = tmp_path / "events.txt"
    log.write_text("release 70.1\neval 250.0 0 ff 1234\n")
    with pytest.raises(BenchError):
        read_events(log)


def test_garbled_event_fails(tmp_path):
    log = tmp_path / "events.txt"
    log.write_text("release 70.1\neval 250.0 0 ff zz\ndone 300\n")
    with pytest.raises(BenchError):
        read_events(log)


def test_event_without_row_fails(tmp_path):
    log = tmp_path / "events.txt"
    log.write_text("release 70.1\neval 250.0 ff 1234\ndone 300\n")
    with pytest.raises(BenchError):
        read_events(log)


def test_events_read_back(tmp_path):
    log = tmp_path / "events.txt"
    log.write_text("release 70.1\neval 250.0 1 69 beef\nread 290.0 0 1234\n"
                   "power_down 300\ndone 310\n")
    events = read_events(log)
    assert events[1] == ("eval", pytest.approx(250e-9), 1, 0x69, 0xBEEF)
    assert events[2] == ("read", pytest.approx(290e-9), 0, 0x1234)
    assert events[3][0] == "power_down"


def test_cell_nodes_follow_the_extracted_tile():
    assert cell_nodes(7, row=1) == ("v(xcore.xarray.xtile3.xcell11.q)", "v(xcore.xarray.xtile3.xcell11.qb)")
    assert cell_nodes(6, row=0, waves={"v(xcore.xarray.xtile3.xcell01_q)": None}) == ("v(xcore.xarray.xtile3.xcell00.q)",
                                                                "v(xcore.xarray.xtile3.xcell00.qb)")
    waves = {"v(xcore.xarray.xtile3.xcell11_q)": None, "v(xcore.xarray.xtile3.xcell11_qb)": None}
    assert cell_nodes(7, row=1, waves=waves) == ("v(xcore.xarray.xtile3.xcell11_q)",
                                                 "v(xcore.xarray.xtile3.xcell11_qb)")
    waves = {"v(xcore.xarray.xtile3.xcell11.q)": None}
    assert cell_nodes(7, row=1, waves=waves)[0] == "v(xcore.xarray.xtile3.xcell11.q)"
