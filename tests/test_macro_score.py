# ==============================================================================
# test_macro_score.py -- scoring of the macro bench
# ==============================================================================

import numpy as np
import pytest

from mobilekey.macro_score import BenchError, cell_nodes, read_events, score, sense_nodes

VVDD = 1.8
ROW0 = 0x1234
ROW1 = 0xBEEF
ROW1_CHALLENGE = 0x6F
SCHEDULE = [0x5F, 0x55, 0xAA, 0x66, 0x99, 0xFF, 0xF5, 0x96]
PERIOD = 20e-9
RELEASE = 100e-9
WAKE = 180e-9



# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def events_for(responses=None, reads=None, row1_reads=None, row1_response=ROW1,
               schedule=SCHEDULE, second_release=True):
    """The macro sequence with a fixed command rhythm: release at 100 ns, a
    wake of 180 ns, 80 ns an evaluation and 40 ns a read. The wake's
    evaluation is read once, row 1 is evaluated, and every evaluation of row
    0 is followed by a read of row 1 and two of row 0. After a power-down the
    second challenge is evaluated again, and a read of row 1 is refused."""
    responses = responses or [ROW0] * 8
    reads = reads or [[ROW0, ROW0]] * 8
    row1_reads = row1_reads or [ROW1] * 9
    row1_values = iter(row1_reads)
    events = [("release", RELEASE)]
    time = RELEASE + WAKE
    events.append(("eval", time, 0, schedule[0], responses[0]))
    time += 40e-9
    events.append(("read", time, 0, responses[0]))
    time += 80e-9
    events.append(("eval", time, 1, ROW1_CHALLENGE, row1_response))
    for index in range(8):
        if index > 0:
            time += 80e-9
            events.append(("eval", time, 0, schedule[index], responses[index]))
        time += 40e-9
        events.append(("read", time, 1, next(row1_values)))
        for value in reads[index]:
            time += 40e-9
            events.append(("read", time, 0, value))
    time += 40e-9
    events.append(("read", time, 1, next(row1_values)))
    if second_release:
        events.append(("power_down", time + 10e-9))
        time += 140e-9
        events.append(("release", time))
        time += WAKE
        events.append(("eval", time, 0, schedule[1], responses[1]))
        time += 40e-9
        events.append(("refused", time, 1))
    events.append(("done", time))
    return events


def times_of(events, kind, row=None):
    return [event[1] for event in events
            if event[0] == kind and (row is None or event[2] == row)]


def waves_for(row0_by_time=None, row1_by_time=None, settled=0xFFFF, power_w=1e-3,
              pulses=(), dips=(), unstrobed=(), unreset=()):
    """Rows 0 and 1 hold a pattern from each given time on; unsettled row 0
    cells sit near mid-rail. Pulses add power (start, stop, watts), dips pull
    VVDD down at one instant (time, depth). DIS is low from mid-release of
    every evaluation to the end of its strobe cycle, on a 0.1 ns grid. Every
    latch regenerates in the second half of each strobe cycle, except in the
    cycles that end at the times in unstrobed; in those that end at the times
    in unreset it stays low from the previous strobe."""
    time = np.linspace(0, 3e-6, 30001)
    power = np.full_like(time, power_w)
    for start, stop, extra in pulses:
        power[(time >= start) & (time <= stop)] += extra
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8),
             "i(vdd)": -power / 1.8,
             "v(xcore.vvdd)": np.full_like(time, VVDD)}
    dis = np.full_like(time, 1.8)
    for event in events_for():
        if event[0] == "eval":
            dis[(time >= event[1] - 30e-9) & (time < event[1])] = 0.0
    waves["v(dis)"] = dis
    set_node = np.full_like(time, VVDD)
    for event in events_for():
        if event[0] in ("eval", "read") and not any(abs(event[1] - t) < 1e-12 for t in unstrobed):
            set_node[(time >= event[1] - 9.5e-9) & (time < event[1])] = 0.0
        if any(abs(event[1] - t) < 1e-12 for t in unreset):
            set_node[(time >= event[1] - 20e-9) & (time < event[1])] = 0.0
    for column in range(16):
        set_name, reset_name = sense_nodes(column)
        waves[set_name] = set_node
        waves[reset_name] = np.full_like(time, VVDD)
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
    # The latch keeps the last sensed value, so the response still agrees
    # with the cells, but no strobe regenerated it
    events = events_for()
    row0_reads = times_of(events, "read", row=0)
    for missing in ([row0_reads[2]], [row0_reads[2], row0_reads[5]]):
        figures = score(events, waves_for(unstrobed=missing))
        assert figures["reads_agreeing"] == 256 - 16 * len(missing)


def test_latch_not_reset_loses_reads():
    events = events_for()
    read = times_of(events, "read", row=0)[4]
    figures = score(events, waves_for(unreset=[read]))
    assert figures["reads_agreeing"] == 240


def test_scored_reads_must_be_sixteen():
    # a read of row 1 left out leaves two reads of row 0 unscored
    events = events_for()
    row1_read = [index for index, event in enumerate(events)
                 if event[0] == "read" and event[2] == 1][3]
    del events[row1_read]
    with pytest.raises(BenchError):
        score(events, waves_for())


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
    index = max(number for number, event in enumerate(events) if event[0] == "eval")
    last = events[index]
    events[index] = last[:4] + (ROW0 ^ 0x0F00,)
    figures = score(events, waves_for({0: ROW0, last[1] - 30e-9: ROW0 ^ 0x0F00}))
    assert figures["reevaluation_diff_bits"] == 4
    assert "wake_second_ns" in figures


def test_reevaluation_needs_the_challenge_before():
    events = events_for()
    index = max(number for number, event in enumerate(events) if event[0] == "eval")
    events[index] = events[index][:3] + (0x69,) + events[index][4:]
    with pytest.raises(BenchError):
        score(events, waves_for())


def test_wake_is_the_later_of_the_two():
    for first, second in ((170e-9, 180e-9), (180e-9, 170e-9)):
        events = events_for()
        releases = [index for index, event in enumerate(events) if event[0] == "release"]
        for index, wake in zip(releases, (first, second)):
            events[index] = ("release", events[index][1] + WAKE - wake)
        figures = score(events, waves_for())
        assert figures["wake_ns"] == pytest.approx(180.0)
        assert figures["wake_first_ns"] == pytest.approx(first * 1e9)
        assert figures["wake_second_ns"] == pytest.approx(second * 1e9)


def test_wrong_second_wake_gives_no_wake():
    events = events_for()
    index = max(number for number, event in enumerate(events) if event[0] == "eval")
    events[index] = events[index][:4] + (0x0000,)
    figures = score(events, waves_for())
    assert "wake_ns" not in figures
    assert figures["wake_first_ns"] == pytest.approx(180.0)


def test_read_after_the_second_wake_must_be_refused():
    events = events_for()
    index = next(number for number, event in enumerate(events) if event[0] == "refused")
    events[index] = ("read", events[index][1], 1, ROW1)
    with pytest.raises(BenchError):
        score(events, waves_for())


def test_every_class_must_be_evaluated():
    schedule = [0x5F, 0x55, 0xAA, 0x66, 0x99, 0x5F, 0xF5, 0x96]
    with pytest.raises(BenchError):
        score(events_for(schedule=schedule), waves_for())


# ------------------------------------------------------------------------------
# Other rows
# ------------------------------------------------------------------------------

def test_row1_read_worst_either_order():
    for early, late in ((0x7, 0x1), (0x1, 0x7)):
        values = [ROW1] * 9
        values[4] = ROW1 ^ early
        values[-1] = ROW1 ^ late
        figures = score(events_for(row1_reads=values), waves_for())
        assert figures["row1_read_diff_bits"] == 3


def test_row1_read_follows_a_collapsed_row():
    # every later row 0 evaluation re-resolves row 1 to another pattern
    events = events_for(row1_reads=[ROW1] + [0x00FF] * 8)
    second_row0_evaluation = times_of(events, "eval", row=0)[1]
    waves = waves_for(row1_by_time={0: ROW1, second_row0_evaluation: 0x00FF})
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


def test_energy_stands_on_the_costliest_class_either_order():
    # 0101_0101 is evaluated at the first wake only. A 10 pJ pulse in the
    # capture cycle of 1111_1111 makes that class costliest and is added to
    # the row, one in the capture cycle of the wake's evaluation lies inside
    # the window itself: the row is the same either way.
    schedule = [0x55, 0x5F, 0xAA, 0x66, 0x99, 0xFF, 0xF5, 0x96]
    events = events_for(schedule=schedule)
    valid = {event[3]: event[1] for event in events if event[0] == "eval" and event[2] == 0}
    first = times_of(events, "eval", row=0)[0]
    base = 1e-3 * 240e-9 / 16 * 1e12
    for when, shortfall in ((valid[0xFF], 10.0), (first, 0.0)):
        pulse = [(when + 5e-9, when + 15e-9, 1e-3)]
        figures = score(events, waves_for(pulses=pulse))
        assert figures["energy_class_shortfall_pj"] == pytest.approx(shortfall, abs=0.3)
        assert figures["energy_pj_per_bit"] == pytest.approx(base + 10.0 / 16, abs=0.02)


def test_energy_read_must_be_of_the_evaluated_row():
    events = events_for()
    first_read = next(index for index, event in enumerate(events) if event[0] == "read")
    events[first_read] = ("read", events[first_read][1], 1, ROW1)
    with pytest.raises(BenchError):
        score(events, waves_for())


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
# Time step through the decisions
# ------------------------------------------------------------------------------

def thinned(waves, start, stop):
    """The run with every time point strictly between start and stop removed,
    both rounded to the 0.1 ns grid."""
    start, stop = (round(value / 1e-10) * 1e-10 for value in (start, stop))
    keep = (waves["time"] <= start + 1e-14) | (waves["time"] >= stop - 1e-14)
    return {name: values[keep] for name, values in waves.items()}


def test_decision_step_known():
    figures = score(events_for(), waves_for())
    assert figures["decision_step_max_ns"] == pytest.approx(0.1)
    assert figures["time_points"] == 30001


def test_decision_step_worst_window_either_order():
    events = events_for()
    evaluations = times_of(events, "eval", row=0)
    first, second = evaluations[1] - 30e-9, evaluations[4] - 30e-9
    for first_gap, second_gap in ((0.6e-9, 0.3e-9), (0.3e-9, 0.6e-9)):
        waves = thinned(waves_for(), first + 4e-9, first + 4e-9 + first_gap)
        waves = thinned(waves, second + 8e-9, second + 8e-9 + second_gap)
        figures = score(events, waves)
        assert figures["decision_step_max_ns"] == pytest.approx(0.6, abs=0.01)


def test_decision_step_ignores_coarse_steps_elsewhere():
    events = events_for()
    release = times_of(events, "eval", row=0)[1] - 30e-9
    strobe = times_of(events, "read")[3] - 10e-9
    waves = thinned(waves_for(), release - 6e-9, release - 1e-9)
    waves = thinned(waves, release + 20e-9, release + 22e-9)
    waves = thinned(waves, strobe, strobe + 2e-9)
    assert score(events, waves)["decision_step_max_ns"] == pytest.approx(0.1)


def late_decision(waves, release, column, turn, apart):
    """Column of row 0 balanced from 'release', turning over at 'turn' and
    apart by the full supply from 'apart' (delays after the release)."""
    time = waves["time"]
    q_name, qb_name = cell_nodes(column, 0)
    balanced = (time >= release) & (time < release + turn)
    turning = (time >= release + turn) & (time < release + apart)
    waves[q_name][balanced], waves[qb_name][balanced] = 0.89, 0.9
    waves[q_name][turning], waves[qb_name][turning] = 0.95, 0.9


def test_decision_time_known_either_order():
    events = events_for()
    evaluations = times_of(events, "eval", row=0)
    first, second = evaluations[1] - 30e-9, evaluations[4] - 30e-9
    for first_apart, second_apart in ((4e-9, 2e-9), (2e-9, 4e-9)):
        waves = waves_for()
        late_decision(waves, first, 3, 1e-9, first_apart)
        late_decision(waves, second, 5, 1.5e-9, second_apart)
        figures = score(events, waves)
        assert figures["decision_time_max_ns"] == pytest.approx(4.0, abs=0.11)


def test_decision_time_counts_a_late_turn():
    events = events_for()
    release = times_of(events, "eval", row=0)[2] - 30e-9
    waves = waves_for()
    late_decision(waves, release, 7, 6e-9, 6.5e-9)
    assert score(events, waves)["decision_time_max_ns"] == pytest.approx(6.5, abs=0.11)


def test_undecided_cell_takes_the_whole_span():
    events = events_for()
    evaluation = times_of(events, "eval", row=0)[2]
    waves = waves_for()
    late_decision(waves, evaluation - 30e-9, 7, 1e-9, 31e-9)
    figures = score(events, waves)
    assert figures["decision_time_max_ns"] == pytest.approx(29.8, abs=0.11)


def test_decision_step_needs_a_release():
    waves = waves_for()
    waves["v(dis)"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(BenchError):
        score(events_for(), waves)


def test_decision_step_needs_the_release_vector():
    waves = waves_for()
    del waves["v(dis)"]
    with pytest.raises(KeyError):
        score(events_for(), waves)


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


def test_wake_energy_ends_at_the_first_reset():
    figures = score(events_for(), waves_for(power_w=1e-3))
    first_eval = times_of(events_for(), "eval")[0]
    assert figures["energy_wake_pj"] == pytest.approx(
        1e-3 * (first_eval - 3 * PERIOD - RELEASE) * 1e12, rel=1e-3)


def test_share_of_ones_counts_every_evaluation():
    figures = score(events_for(), waves_for())
    evaluations = [event for event in events_for() if event[0] == "eval"]
    ones = sum(bin(event[4]).count("1") for event in evaluations)
    assert figures["ones_share_pct"] == pytest.approx(100.0 * ones / (16 * len(evaluations)))
    assert figures["ones_share_row1_pct"] == pytest.approx(100.0 * bin(ROW1).count("1") / 16)
