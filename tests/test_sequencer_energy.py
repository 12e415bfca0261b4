# ==============================================================================
# test_sequencer_energy.py -- window and energy of the routed sequencer
# ==============================================================================

import pytest

from flow.sequencer_energy import (EnergyError, annotated_pins, edge_at_or_before, energy_window,
                                   figures, sdf_rejections, total_power, vcd_span)

REPORT = """Annotated 4101 pin activities.
vcd          4101
unannotated    37
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-04 1.000000e-05 1.000000e-09 2.100010e-04  25.0%
Combinational        1.000000e-04 5.000000e-05 1.000000e-09 1.500010e-04  17.9%
Clock                3.000000e-04 1.800000e-04 0.000000e+00 4.800000e-04  57.1%
------------------------------------------------------------------------
Total                6.000000e-04 2.400000e-04 2.000000e-09 8.400020e-04 100.0%
                            71.4%        28.6%         0.0%
"""

VCD = """$timescale
\t1ps
$end
$scope module sequencer $end
$var wire 1 ! CLK $end
$upscope $end
$enddefinitions $end
#100100
$dumpvars
0!
$end
#110000
1!
#120000
0!
#339999
"""


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def test_edge_known_answers():
    assert edge_at_or_before(10.0) == 10.0
    assert edge_at_or_before(250.0) == 250.0
    assert edge_at_or_before(250.4) == 250.0
    assert edge_at_or_before(249.9) == 230.0
    with pytest.raises(EnergyError):
        edge_at_or_before(9.9)


def test_window_ends_with_the_capture_cycle_of_the_first_read_after_the_release():
    events = [("read", 50.4e-9, 3, 0x1111), ("release", 100.1e-9), ("eval", 290.4e-9, 0, 0x5F, 0xA5C3),
              ("read", 330.4e-9, 0, 0xA5C3), ("read", 370.4e-9, 1, 0xA5C3)]
    start, stop, row = energy_window(events)
    assert start == pytest.approx(100.1)
    assert stop == pytest.approx(349.999)
    assert row == 0


def test_window_needs_a_release_and_a_read_after_it():
    with pytest.raises(EnergyError, match="no release"):
        energy_window([("read", 50e-9, 0, 0)])
    with pytest.raises(EnergyError, match="no read"):
        energy_window([("read", 50e-9, 0, 0), ("release", 100.1e-9), ("eval", 290e-9, 0, 0x5F, 0)])


# ------------------------------------------------------------------------------
# Tool output
# ------------------------------------------------------------------------------

def test_vcd_span(tmp_path):
    path = tmp_path / "window.vcd"
    path.write_text(VCD)
    assert vcd_span(path) == pytest.approx((100.1, 339.999))
    path.write_text(VCD.replace("1ps", "1ns").replace("#339999", "#339999000"))
    assert vcd_span(path) == pytest.approx((100100.0, 339999000.0))


def test_vcd_span_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(EnergyError):
        vcd_span(tmp_path / "none.vcd")
    path = tmp_path / "window.vcd"
    path.write_text(VCD.replace("$timescale", "$timescal"))
    with pytest.raises(EnergyError, match="timescale"):
        vcd_span(path)
    path.write_text(VCD.split("#110000")[0])
    with pytest.raises(EnergyError, match="span"):
        vcd_span(path)
    path.write_text(VCD.replace("#120000", "#90000"))
    with pytest.raises(EnergyError, match="order"):
        vcd_span(path)


def test_total_power():
    assert total_power(REPORT) == pytest.approx((6e-4, 2.4e-4, 2e-9, 8.40002e-4))


def test_total_power_fails_on_a_missing_or_garbled_row():
    with pytest.raises(EnergyError):
        total_power(REPORT.replace("Total  ", "Totals "))
    with pytest.raises(EnergyError, match="add up"):
        total_power(REPORT.replace("8.400020e-04", "4.200010e-04"))
    with pytest.raises(EnergyError, match="unreadable"):
        total_power(REPORT.replace("2.400000e-04 2.000000e-09", "2.400000e-04 n/a"))
    with pytest.raises(EnergyError, match="not one"):
        total_power(REPORT + REPORT)


def test_annotated_pins():
    assert annotated_pins(REPORT) == (4101, 37)
    with pytest.raises(EnergyError, match="no pin"):
        annotated_pins(REPORT.replace("4101", "0"))
    with pytest.raises(EnergyError):
        annotated_pins(REPORT.replace("unannotated", "unknown"))


def test_sdf_rejections():
    sdf = ["(DELAYFILE", " (VOLTAGE 1.800::1.800)", " (CELL", "  (IOPATH A Y (0.1::0.2))"]
    log = "\n".join([
        "SDF WARNING: typical.sdf:2: Chosen value not defined.",
        "SDF WARNING: typical.sdf:40: TIMINGCHECK not supported",
        "SDF WARNING: typical.sdf:4: Chosen value not defined.",
        "SDF ERROR: typical.sdf:3: Unable to find cell.",
        "VCD info: dumpfile window.vcd opened for output.",
    ])
    assert sdf_rejections(log, sdf) == [
        "SDF WARNING: typical.sdf:4: Chosen value not defined.",
        "SDF ERROR: typical.sdf:3: Unable to find cell.",
    ]
    assert sdf_rejections("", sdf) == []


def test_figures_known_answer():
    result = figures(1e-3, 100.1, 339.999)
    assert result["sequencer_window_ns"] == pytest.approx(239.899)
    assert result["sequencer_window_energy_pj"] == pytest.approx(239.899)
    assert result["sequencer_energy_pj_per_bit"] == pytest.approx(239.899 / 16)


def test_figures_fail_without_power_or_window():
    with pytest.raises(EnergyError):
        figures(0.0, 100.1, 339.999)
    with pytest.raises(EnergyError):
        figures(1e-3, 339.999, 100.1)
