# ==============================================================================
# sequencer_energy.py -- routed sequencer's energy over the macro's window
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mobilekey.macro_score import BenchError, read_events  # noqa: E402

HOST = ROOT / "benches" / "cosim" / "mobilekey_macro_host.sv"
WRAPPER = ROOT / "benches" / "logic" / "mobilekey_sequencer_energy.sv"
TOP = "mobilekey_sequencer_energy"
SCOPE = f"{TOP}/host/sequencer"
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Clock given to the wrapper, 50 MHz as in the macro bench, in ns
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0

# The window stops this far short of the edge that ends the capture cycle, so
# that no event of that edge falls inside it
EDGE_GUARD_NS = 0.001

RESPONSE_BITS = 16
SEQUENCE_NS = 20000.0
RUN_SECONDS = 300

# Routed design with its parasitics, typical corner, no derate
DESIGN_TCL = r"""
read_liberty $::env(ENERGY_LIBERTY)
read_verilog $::env(ENERGY_NETLIST)
link_design mobilekey_sequencer
read_sdc $::env(ENERGY_SDC)
set_timing_derate -early 1.0
set_timing_derate -late  1.0
set_propagated_clock [all_clocks]
read_spef $::env(ENERGY_SPEF)
"""

SDF_TCL = DESIGN_TCL + r"""write_sdf -divider / -include_typ -digits 4 -no_timestamp $::env(ENERGY_SDF)
"""

POWER_TCL = DESIGN_TCL + r"""read_vcd -scope $::env(ENERGY_SCOPE) $::env(ENERGY_VCD)
report_activity_annotation
report_power -digits 6
"""


class EnergyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def edge_at_or_before(time_ns, first_edge_ns=FIRST_EDGE_NS, period_ns=PERIOD_NS):
    """Last rising clock edge at or before a time, in ns."""
    if time_ns < first_edge_ns:
        raise EnergyError(f"{time_ns:.3f} ns lies before the first clock edge")
    cycles = math.floor((time_ns - first_edge_ns) / period_ns + 1e-9)
    return first_edge_ns + cycles * period_ns


def energy_window(events):
    """Release of PD to the end of the capture cycle of the first read after it, in ns.

    The host logs a read when VALID rises, which the routed netlist delays past
    the clock edge, so the window ends one period after that edge."""
    release = next((event[1] for event in events if event[0] == "release"), None)
    if release is None:
        raise EnergyError("no release in the event log")
    read = next((event for event in events if event[0] == "read" and event[1] > release), None)
    if read is None:
        raise EnergyError("no read follows the release in the event log")
    start = release * 1e9
    stop = edge_at_or_before(read[1] * 1e9) + PERIOD_NS - EDGE_GUARD_NS
    return start, stop, read[2]


# ------------------------------------------------------------------------------
# Tool output
# ------------------------------------------------------------------------------

TIMESCALE_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def vcd_span(path):
    """First and last time of a VCD file, in ns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EnergyError(f"no VCD: {error}")
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale:
        raise EnergyError(f"{path}: no readable $timescale")
    unit = int(scale.group(1)) * TIMESCALE_UNITS[scale.group(2)] * 1e9
    body = text.partition("$enddefinitions")[2]
    times = [int(value) for value in re.findall(r"(?m)^#(\d+)\s*$", body)]
    if len(times) < 2 or "$dumpvars" not in body:
        raise EnergyError(f"{path}: no dumped values over a span of time")
    if times != sorted(times):
        raise EnergyError(f"{path}: times out of order")
    return times[0] * unit, times[-1] * unit


def total_power(report):
    """Internal, switching, leakage and total power of report_power's Total row, in W."""
    rows = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report)
    if len(rows) != 1:
        raise EnergyError(f"{len(rows)} Total rows in the power report, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise EnergyError(f"unreadable Total row in the power report: {rows[0]}")
    if not total > 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise EnergyError(f"the power report's Total row does not add up: {rows[0]}")
    return internal, switching, leakage, total


def annotated_pins(report):
    """Pins given an activity by the VCD, from read_vcd and report_activity_annotation."""
    said = re.findall(r"(?m)^Annotated (\d+) pin activities\.", report)
    counted = re.findall(r"(?m)^vcd\s+(\d+)\s*$", report)
    unannotated = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", report)
    if len(said) != 1 or len(counted) != 1 or len(unannotated) != 1:
        raise EnergyError("the power report does not say how many pins the VCD annotated")
    if int(said[0]) == 0 or int(counted[0]) == 0:
        raise EnergyError("the VCD annotated no pin")
    return int(counted[0]), int(unannotated[0])


def sdf_rejections(log, sdf_lines):
    """SDF messages of Icarus other than the timing checks it never takes, and the
    header's voltage and temperature, which OpenSTA writes with no typical value."""
    rejected = []
    for line in log.splitlines():
        if not re.match(r"SDF (ERROR|WARNING)", line) or "TIMINGCHECK not supported" in line:
            continue
        chosen = re.match(r"SDF \w+: [^:]*:(\d+): Chosen value not defined\.$", line)
        if chosen:
            number = int(chosen.group(1))
            if 0 < number <= len(sdf_lines) and re.match(r"\s*\((VOLTAGE|TEMPERATURE) ", sdf_lines[number - 1]):
                continue
        rejected.append(line)
    return rejected


def figures(total_w, start_ns, stop_ns, bits=RESPONSE_BITS):
    """Energy over the window from the mean power, in pJ, the window in ns and pJ per bit."""
    window = stop_ns - start_ns
    if not window > 0 or not total_w > 0:
        raise EnergyError(f"no energy from {total_w} W over {window} ns")
    energy = total_w * window * 1e-9 * 1e12
    return {"sequencer_window_energy_pj": energy, "sequencer_window_ns": window,
            "sequencer_energy_pj_per_bit": energy / bits}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tool(command, log, cwd, environment=None):
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise EnergyError(f"{command[0]} ran past {RUN_SECONDS} s, see {log}")
    text = Path(log).read_text()
    if done.returncode or re.search(r"(?m)^(\[?ERROR|Error|FATAL)", text):
        raise EnergyError(f"{command[0]} failed, see {log}")
    return text


def simulate(work, build, sdf, stop_ns, start_ns=None, vcd=None):
    work.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(build), "-sdf-warn", f"+sdf={sdf}", f"+period={PERIOD_NS}",
               f"+first_edge={FIRST_EDGE_NS}", f"+stop={stop_ns:.4f}"]
    if vcd is not None:
        command += [f"+start={start_ns:.4f}", f"+vcd={vcd}"]
    log = tool(command, work / "sim.log", work)
    rejected = sdf_rejections(log, Path(sdf).read_text().splitlines())
    if rejected:
        raise EnergyError(f"Icarus did not take the whole SDF: {rejected[0]}")
    if "finish called" not in log:
        raise EnergyError(f"the run did not reach its end, see {work / 'sim.log'}")
    try:
        return (work / "macro_events.txt").read_text()
    except OSError as error:
        raise EnergyError(f"no events from the macro host: {error}")


def measure(work, netlist, spef, liberty, sdc):
    """Figures of the routed sequencer over the energy window, from a typical SDF run."""
    work, netlist, spef, liberty, sdc = (Path(path).resolve() for path in (work, netlist, spef, liberty, sdc))
    if liberty.name != TYPICAL_LIBERTY:
        raise EnergyError(f"the typical Liberty is {liberty.name}, not {TYPICAL_LIBERTY}")
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, HOST, WRAPPER]
    for path in sources + [spef, liberty, sdc]:
        if not path.is_file():
            raise EnergyError(f"{path} is missing")
    for name in ("sta", "iverilog", "vvp"):
        if not shutil.which(name):
            raise EnergyError(f"{name} is not installed")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, ENERGY_LIBERTY=str(liberty), ENERGY_NETLIST=str(netlist),
                       ENERGY_SDC=str(sdc), ENERGY_SPEF=str(spef), ENERGY_SDF=str(work / "typical.sdf"),
                       ENERGY_SCOPE=SCOPE, ENERGY_VCD=str(work / "window" / "window.vcd"))

    # Typical SDF, with the derates of the SDC set back to 1
    (work / "write_sdf.tcl").write_text(SDF_TCL)
    tool(["sta", "-exit", "-no_splash", str(work / "write_sdf.tcl")], work / "sdf.log", work, environment)
    if not (work / "typical.sdf").is_file():
        raise EnergyError("OpenSTA wrote no SDF")

    # The kit's file holds one cell whose timing view does not elaborate, so the
    # wrapper is named as the only root
    build = work / "energy.vvp"
    tool(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", TOP, "-o", str(build),
          *map(str, sources)], work / "build.log", work)

    # The whole sequence, for its events, then the window alone with its VCD
    simulate(work / "sequence", build, work / "typical.sdf", SEQUENCE_NS)
    try:
        events = read_events(work / "sequence" / "macro_events.txt")
    except (BenchError, OSError) as error:
        raise EnergyError(f"the macro host's events: {error}")
    start, stop, row = energy_window(events)

    # A read logged on the clock edge itself would mean that no delay was annotated
    read = next(event[1] * 1e9 for event in events if event[0] == "read" and event[1] * 1e9 > start)
    if not read > edge_at_or_before(read) + 1e-3:
        raise EnergyError(f"VALID of the read rose at {read:.3f} ns, on the clock edge, so the SDF gave no delay")
    whole = (work / "sequence" / "macro_events.txt").read_text().splitlines()
    again = simulate(work / "window", build, work / "typical.sdf", stop, start,
                     work / "window" / "window.vcd").splitlines()
    if not again or whole[:len(again)] != again:
        raise EnergyError("the run of the window logged other events than the whole sequence")
    first, last = vcd_span(work / "window" / "window.vcd")
    if abs(first - start) > 1e-3 or abs(last - stop) > 1e-3:
        raise EnergyError(f"the VCD spans {first:.3f} to {last:.3f} ns, not the window "
                          f"{start:.3f} to {stop:.3f} ns")

    (work / "power.tcl").write_text(POWER_TCL)
    report = tool(["sta", "-exit", "-no_splash", str(work / "power.tcl")], work / "power.log", work, environment)
    if re.search(r"(?m)^Warning: .*vcd", report, re.I):
        raise EnergyError(f"OpenSTA warned about the VCD, see {work / 'power.log'}")
    annotated, unannotated = annotated_pins(report)
    if unannotated:
        raise EnergyError(f"the VCD left {unannotated} pins without activity, see {work / 'power.log'}")
    internal, switching, leakage, total = total_power(report)
    result = figures(total, first, last)
    result.update(sequencer_window_start_ns=first, sequencer_window_read_row=row,
                  sequencer_window_power_uw=total * 1e6, sequencer_vcd_pins=annotated,
                  sequencer_unannotated_pins=unannotated)
    return result
