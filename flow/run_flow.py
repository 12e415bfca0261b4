#!/usr/bin/env python3
# ==============================================================================
# run_flow.py -- sequencer through the stock OpenROAD flow
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import sequencer_energy

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
TOOLS = ("make", "yosys", "openroad", "klayout", "sta", "iverilog", "vvp", "timeout")

# Routed netlist with SDF, checked for glitches at both corners
GATES = ROOT / "benches" / "logic" / "run_gates.sh"
GATE_CORNERS = ("slow", "fast")
GATE_FIGURES = ("glitches", "mismatches", "output_mismatches")
GATE_SECONDS = 1800

# Counted as standard cells: everything but fill, decap and well taps
PHYSICAL_ONLY = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP")

# One session for each corner. The derate is set again after the SDC, so the
# judged slack never depends on the SDC keeping it.
REPORT_TCL = r"""
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

if {![check_setup -verbose]} {
    error "check_setup: unclocked, unconstrained or looped logic"
}

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts "FIGURE setup_ns [expr {$setup * 1e9}]"
puts "FIGURE hold_ns [expr {$hold * 1e9}]"
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay min_max

if {$::env(FLOW_CORNER) eq "typical"} {
    puts "FIGURE antenna_nets [check_antennas]"

    set block [ord::get_db_block]
    set core  [$block getCoreArea]
    set unit  [$block getDbUnitsPerMicron]
    puts "FIGURE area_um2 [expr {double([$core dx]) * [$core dy] / $unit / $unit}]"

    set cells 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ni $::env(FLOW_PHYSICAL_ONLY)
                && ![string match *decap* [$master getName]]} {
            incr cells
        }
    }
    puts "FIGURE cells $cells"

    # Default activity, then with every input held, which leaves the clock
    # tree and the flops' clock pins: the sequencer waiting in idle
    report_power
    set_power_activity -input -activity 0.0
    report_power
}
"""


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def flow_make(*arguments, log=None):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", *arguments]
    environment = dict(os.environ, NUM_CORES="1")
    if log is None:
        return subprocess.run(command, cwd=WORK, env=environment, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=WORK, env=environment, stdout=stream, stderr=subprocess.STDOUT)


def flow_variables(*names):
    done = flow_make(*(f"print-{name}" for name in names))
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    if done.returncode or any(not found.get(name, "").strip() for name in names):
        fail(f"the flow did not give {', '.join(names)}: {done.stderr.strip()[-300:]}")
    return {name: found[name].split() for name in names}


def timing_session(corner, liberty, results):
    log = WORK / f"report_{corner}.log"
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=" ".join(liberty), FLOW_SDC=str(SDC),
                       FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_PHYSICAL_ONLY=" ".join(PHYSICAL_ONLY))
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(WORK / "report.tcl")],
                              cwd=WORK, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode or re.search(r"(?m)^\[?ERROR|^Error", text):
        fail(f"timing at the {corner} corner failed, see {log}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^FIGURE (\w+) (\S+)$", text)}
    totals = re.findall(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text)
    if len(totals) == 2:
        figures["power_uw"], figures["power_idle_uw"] = (float(total) * 1e6 for total in totals)
    return figures


def gate_check():
    log = WORK / "gates.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["bash", str(GATES), str(WORK / "gates")], cwd=ROOT, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=GATE_SECONDS)
        except subprocess.TimeoutExpired:
            fail(f"the gate-level check ran past {GATE_SECONDS} s, see {log}")
    text = log.read_text()
    found = {(corner, name): int(value)
             for corner, name, value in re.findall(r"(?m)^(\w+) corner: (\w+) = (\d+)$", text)}
    if any((corner, name) not in found for corner in GATE_CORNERS for name in GATE_FIGURES):
        fail(f"the gate-level check gave no figures at both corners, see {log}")
    totals = {name: sum(found[corner, name] for corner in GATE_CORNERS) for name in GATE_FIGURES}

    # The script also ends non-zero on glitches or mismatches, which the figures report
    if done.returncode and not any(totals.values()):
        fail(f"the gate-level check failed, see {log}")
    return totals


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    for tool in TOOLS:
        if not shutil.which(tool):
            fail(f"{tool} is not installed")

    # Fresh work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    (WORK / "report.tcl").write_text(REPORT_TCL)

    # RTL to GDS
    start = time.monotonic()
    flow_log = WORK / "flow.log"
    if flow_make("finish", log=flow_log).returncode:
        fail(f"the stock flow failed, see {flow_log}")
    minutes = (time.monotonic() - start) / 60

    found = flow_variables("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES")
    results, logs = Path(found["RESULTS_DIR"][0]), Path(found["LOG_DIR"][0])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow left no {name} in {results}")

    # Detailed-route DRC count
    route_metrics = logs / "5_2_route.json"
    try:
        drc_errors = int(json.loads(route_metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no DRC count in {route_metrics}: {error}")

    # Each corner timed alone
    slow = timing_session("slow", found["SLOW_LIB_FILES"], results)
    fast = timing_session("fast", found["FAST_LIB_FILES"], results)
    typical = timing_session("typical", found["LIB_FILES"], results)
    wanted = {"slow": (slow, ("setup_ns", "hold_ns")), "fast": (fast, ("setup_ns", "hold_ns")),
              "typical": (typical, ("antenna_nets", "area_um2", "cells", "power_uw", "power_idle_uw"))}
    for corner, (figures, names) in wanted.items():
        for name in names:
            value = figures.get(name)
            if value is None or not abs(value) < 1e6:
                fail(f"the {corner} report gave no {name} (see {WORK}/report_{corner}.log)")

    # Gate-level glitches
    gates = gate_check()

    # Energy over the macro's energy window, at the typical corner
    if len(found["LIB_FILES"]) != 1:
        fail(f"the flow names {len(found['LIB_FILES'])} typical libraries, not one")
    try:
        energy = sequencer_energy.measure(WORK / "energy", results / "6_final.v", results / "6_final.spef",
                                          Path(found["LIB_FILES"][0]), SDC)
    except sequencer_energy.EnergyError as error:
        fail(f"the energy over the window: {error}")

    print(f"route_violations = {drc_errors + int(typical['antenna_nets'])}")
    print(f"drc_errors = {drc_errors}")
    print(f"antenna_nets = {int(typical['antenna_nets'])}")
    for corner, figures in (("slow", slow), ("fast", fast)):
        print(f"slack_{corner}_ns = {min(figures['setup_ns'], figures['hold_ns']):.4f}")
        print(f"setup_slack_{corner}_ns = {figures['setup_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_ns']:.4f}")
    print(f"area_um2 = {typical['area_um2']:.1f}")
    print(f"cells = {int(typical['cells'])}")
    print(f"power_uw = {typical['power_uw']:.1f}")
    print(f"power_idle_uw = {typical['power_idle_uw']:.1f}")
    print(f"control_glitches = {gates['glitches']}")
    print(f"control_mismatches = {gates['mismatches']}")
    print(f"output_mismatches = {gates['output_mismatches']}")
    print(f"sequencer_window_ns = {energy['sequencer_window_ns']:.3f}")
    print(f"sequencer_window_power_uw = {energy['sequencer_window_power_uw']:.1f}")
    print(f"sequencer_window_energy_pj = {energy['sequencer_window_energy_pj']:.2f}")
    print(f"sequencer_energy_pj_per_bit = {energy['sequencer_energy_pj_per_bit']:.3f}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
