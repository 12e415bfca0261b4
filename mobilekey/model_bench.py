# ==============================================================================
# model_bench.py -- perturbation and noise runs of the response model
# ==============================================================================

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time as clock

import numpy as np

from mobilekey import model
from mobilekey.challenges import challenge_class, is_legal, legal_challenges
from mobilekey.rawfile import RawFileError, read_raw
from mobilekey import stimulus
from mobilekey.stimulus import HALF_NS, PHASES, START_LINES, pwl, steps

CELL = "mobilekey_bitcell_wired"
STATS_DECK = "benches/stats.sp"
SENSE_INPUT = "stats_sense_input"
COLUMN_LOAD = "stats_column_load"
ROW_LOAD = "stats_row_load"
COLUMN_WIRING = "mobilekey_column_wiring"
ROW_WIRING = "mobilekey_row_wiring"
RELEASE = "wordline"
COLUMNS = 16

# Conditions of the stats bench: (name, supply in V, temperature in C)
CONDITIONS = (("nominal", 1.8, 27.0), ("cold", 1.62, -40.0), ("hot", 1.98, 85.0))

# Threshold step of a perturbed device, applied as +STEP_V and -STEP_V. It is
# small so that the perturbed cells stay linear until the direction of D has
# settled, well into the regeneration.
STEP_V = 2e-4

# A cell counts as linear while its node difference stays below this
LINEAR_LIMIT_V = 0.02

# Forced time points while the cells decide, as (edge, from, to, spacing) in ns
# after the edge, as the stats bench places them but finer after DIS falls,
# where D is read in the linear range. At ss, 1.62 V, -40 C the cells leave the
# linear range 2.7 ns after DIS falls, so that span runs to 4.9 ns.
DECISION_POINTS = (("sel", 0.1, 0.9, 0.04), ("dis", 0.1, 4.9, 0.08))

# Simulated challenge of each class (pull-up, pull-down branches per side),
# with branch 0 on in every network, and a second challenge of the class
# that checks the mapping by permuted branches
SIMULATED = {(1, 1): 0b0101_0101, (1, 2): 0b1111_0101, (2, 1): 0b0101_1111, (2, 2): 0b1111_1111}
CHECKED = {(1, 1): 0b1001_0110, (1, 2): 0b1111_0110, (2, 1): 0b1001_1111}

# Largest node difference of an operating point that counts as metastable, per supply
METASTABLE_SHARE = 0.25

# Screening repeats of the sequencer, the largest REPEATS
REPEATS = 15

# Noise sweep in Hz. Noise slower than one screening sequence of 16
# evaluations (about 1.6 us) is a fixed offset within it, so the band starts
# at 1 MHz. The sweep ends far above the regeneration pole at every corner.
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 1e13

# Challenge port of each branch bit, as the architecture numbers them
CHALLENGE_PORTS = ("CPA0", "CPA1", "CPB0", "CPB1", "CNA0", "CNA1", "CNB0", "CNB1")
CELL_DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def spice_lines(text):
    """Card lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_block(text, name):
    """(ports, card lines) of one subcircuit."""
    lines = spice_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return [word for word in words[2:] if "=" not in word], body
                body.append(inner)
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"no subcircuit {name} in the netlist")


def assignments(text):
    """{name: value text} of 'name = value' pairs, values in braces kept whole."""
    return {name.lower(): value.strip("{}'")
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", text)}


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    card: str = ""
    role: str = ""
    bit: int = None


def read_cell(text):
    """(ports, devices, other cards) of the bitcell, each device with its role and branch bit."""
    ports, body = subckt_block(text, CELL)
    upper = [port.upper() for port in ports]
    missing = [port for port in (*CHALLENGE_PORTS, "WL") if port not in upper]
    if missing:
        raise BenchError(f"{CELL} lacks the ports {', '.join(missing)}")
    devices, others = [], []
    for line in body:
        words = line.split()
        fields = [word for word in words if "=" not in word]
        if words[0][0] in "xXmM" and len(fields) >= 6 and fields[5].lower() in CELL_DEVICE_MODELS:
            values = assignments(line)
            try:
                width, length = float(values["w"]), float(values["l"])
            except (KeyError, ValueError):
                raise BenchError(f"{CELL}: {fields[0]} has no plain w and l") from None
            if float(values.get("m", values.get("mult", 1))) != 1 or float(values.get("nf", 1)) != 1:
                raise BenchError(f"{CELL}: {fields[0]} has m or nf, which the probe does not cover")
            devices.append(Device(fields[0], fields[5].lower(), *fields[1:5], width, length, line))
        else:
            others.append(line)
    _assign_roles(devices, ports)
    return ports, devices, others


def _assign_roles(devices, ports):
    by_port = {port.upper(): port for port in ports}
    bits = {by_port[port].lower(): bit for bit, port in enumerate(CHALLENGE_PORTS)}
    word_line = by_port["WL"].lower()
    for device in devices:
        gate = device.gate.lower()
        if gate == word_line:
            device.role = "access"
        elif gate in bits:
            device.role, device.bit = "challenge", bits[gate]
    for device in [device for device in devices if device.role == "challenge"]:
        stack = [node for node in (device.drain, device.source)
                 if sum(node in (other.drain, other.source) for other in devices) == 2]
        partners = [other for other in devices if other is not device and not other.role
                    and stack and stack[0] in (other.drain, other.source)]
        if len(stack) != 1 or len(partners) != 1:
            raise BenchError(f"{CELL}: {device.name} is not in a two-device branch")
        partners[0].role, partners[0].bit = "inverter", device.bit
    roles = sorted((device.role, device.bit) for device in devices if device.role != "access")
    expected = sorted((role, bit) for bit in range(8) for role in ("challenge", "inverter"))
    if roles != expected or sum(device.role == "access" for device in devices) != 2 \
            or len(devices) != 18:
        raise BenchError(f"{CELL}: expected 2 access devices and 8 branches of 2 devices, "
                         f"found {len(devices)} devices")


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

# The kit draws one Gaussian threshold shift per device, sw_mm_vth0 of its type
# scaled by 1/sqrt(l w mult) and, for the nfet, by the geometry factors of its
# delvto. That is the whole of its mismatch for nfet_01v8 and pfet_01v8: the
# oxide term beside it is commented out and there is none on mobility. The
# model therefore covers every mismatch that the kit gives the 18 cell
# devices, and leaves out the mismatch of the devices around the cell
# (precharge, sense amplifier inputs, drivers, header, column loads), which
# the stats bench does draw.

def header_includes(header):
    return re.findall(r"""(?im)^\.include\s+['"]?([^'"\s]+)""", header)


def header_parameters(header):
    values = {}
    for line in spice_lines(header):
        if line.lower().startswith(".param"):
            values.update(assignments(line[6:]))
    return values


def kit_file(header, ending):
    found = [path for path in header_includes(header) if path.endswith(ending)]
    if len(found) != 1:
        raise BenchError(f"the header includes {len(found)} files named {ending}, not one")
    return found[0]


class Expression:
    """Evaluates the kit's parameter expressions, with every name of a scope."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
                 "min": min, "max": max}

    def __init__(self, scopes, draw, unknown):
        self.scopes, self.draw, self.unknown = scopes, draw, unknown

    def value(self, text, depth=0):
        if depth > 20:
            raise BenchError("kit parameters refer to each other in a loop")
        python = text.lower().replace("^", "**")
        names = set(re.findall(r"\b[a-z_]\w*\b", python)) - set(self.FUNCTIONS) - {"agauss", "e"}
        scope = {"agauss": lambda mean, spread, sigmas: mean + spread * self.draw}
        scope.update(self.FUNCTIONS)
        for name in names:
            for table in self.scopes:
                if name in table:
                    scope[name] = self.value(table[name], depth + 1)
                    break
            else:
                scope[name] = self.unknown
        try:
            return float(eval(python, {"__builtins__": {}}, scope))
        except (SyntaxError, NameError, TypeError, ZeroDivisionError) as error:
            raise BenchError(f"can't evaluate the kit expression {text!r}: {error}") from None


def kit_sigma(header, model_name, width, length):
    """Standard deviation in V of the kit's threshold mismatch for one device size."""
    with open(kit_file(header, "models_fet.spice")) as handle:
        models = handle.read()
    with open(kit_file(header, "models_global.spice")) as handle:
        global_text = handle.read()
    _, body = subckt_block(models, model_name)
    local = {}
    for line in body:
        if line.lower().startswith(".param"):
            local.update(assignments(line[6:]))
    shifts = [assignments(line).get("delvto") for line in body if line[0] in "mM"]
    if len(shifts) != 1 or shifts[0] is None:
        raise BenchError(f"{model_name}: no single delvto in the kit's model")
    global_values = {}
    for line in spice_lines(global_text):
        if line.lower().startswith(".param"):
            global_values.update(assignments(line[6:]))
    switches = dict(header_parameters(header), mc_mm_switch="1")
    instance = {"w": repr(width), "l": repr(length), "mult": "1", "nf": "1"}
    sigmas = []
    for unknown in (0.0, 0.01):
        at = [Expression([instance, local, switches, global_values], draw, unknown).value(shifts[0])
              for draw in (0.0, 1.0, 2.0)]
        sigmas.append(at[1] - at[0])
        if abs(at[2] - 2 * at[1] + at[0]) > 1e-9 * max(1.0, abs(at[1])):
            raise BenchError(f"{model_name}: the kit's delvto is not linear in its mismatch draw")
    if not sigmas[0] > 0 or abs(sigmas[0] - sigmas[1]) > 1e-9:
        raise BenchError(f"{model_name}: the kit's mismatch spread depends on a parameter "
                         "that the header does not set")
    return sigmas[0]


# ------------------------------------------------------------------------------
# Probe cells
# ------------------------------------------------------------------------------

PROBE_SUFFIX = "__probe"


def kit_probe_models(header):
    """The kit's nfet_01v8 and pfet_01v8 under new names, with a threshold step probe_shift
    (V) added to delvto, where the kit adds its own mismatch draw."""
    with open(kit_file(header, "models_fet.spice")) as handle:
        text = handle.read()
    copies = []
    for name in CELL_DEVICE_MODELS:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"the kit has no subcircuit {name}")
        block = match.group(0)
        block, count = re.subn(rf"(?im)^(\.subckt\s+){name}(\s+[^\n]*)$",
                               rf"\g<1>{name}{PROBE_SUFFIX}\g<2> probe_shift=0", block, count=1)
        block, shifts = re.subn(r"(?im)^(\+\s*delvto\s*=\s*)\{(.*)\}\s*$",
                                r"\g<1>{(\g<2>)+probe_shift}", block)
        if count != 1 or shifts != 1:
            raise BenchError(f"{name}: the kit's subcircuit has not exactly one delvto")
        copies.append(re.sub(r"(?im)^\.ends\b.*$", f".ends {name}{PROBE_SUFFIX}", block))
    return "\n".join(copies)


def reference_device(devices, challenge):
    """The unit of D: the inverter device of the first enabled pull-up branch of side A.

    The pull-up inverters carry most of D at every condition, while a pull-down device
    acts only once the nodes pass its threshold, late and little at -40 C, so a unit
    taken from it would swing by orders of magnitude between conditions.
    """
    bit = next(bit for bit in (0, 1) if challenge >> bit & 1)
    return next(device for device in devices if device.role == "inverter" and device.bit == bit)


def probe_name(device):
    return f"{CELL}_probe_{device.name.lower()}"


def probe_subckt(ports, devices, others, probed):
    """The bitcell with a threshold step 'shift' (V) on one device, by the kit's own delvto."""
    lines = [f".subckt {probe_name(probed)} {' '.join(ports)} shift=0", *others]
    for device in devices:
        words = device.card.split()
        if device is probed:
            words[5] = device.model + PROBE_SUFFIX
            words.append("probe_shift={shift}")
        lines.append(" ".join(words))
    lines.append(f".ends {probe_name(probed)}")
    return "\n".join(lines)


def gate_probe_subckt(ports, devices, others, probed):
    """The bitcell with the noise input of .noise in series with the gate of one device. A
    gate step equals a threshold step of the opposite sign in the small signal."""
    lines = [f".subckt {probe_name(probed)} {' '.join(ports)}",
             f"VPROBE probe_gate {probed.gate} dc 0 ac 1", *others]
    for device in devices:
        words = device.card.split()
        if device is probed:
            words[2] = "probe_gate"
        lines.append(" ".join(words))
    lines.append(f".ends {probe_name(probed)}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def release_window(start):
    """(from, to) in ns of the half-cycle in which the cell decides: DIS falls and the rail rises."""
    phases = PHASES[RELEASE]
    for index, (_, _, dis, _, rail) in enumerate(phases):
        if index and phases[index - 1][2] == 1 and dis == 0:
            return start + index * HALF_NS, start + (index + 1) * HALF_NS
    raise BenchError(f"release {RELEASE} has no half-cycle in which DIS falls")


def stimulus_sources(events):
    sources = {"sel": "VSEL sel_s", "dis": "VDIS dis_s", "pre_b": "VPRE pre_b_s", "rail": "VRAIL rail_s"}
    lines = []
    for line in range(8):
        changes = [(time, (word >> line) & 1) for time, word, _ in events]
        lines.append(f"VLINE{line} line{line}_s 0 pwl({pwl(steps(changes, (START_LINES >> line) & 1))})")
    for signal, source in sources.items():
        changes = [(time, levels[signal]) for time, _, levels in events]
        lines.append(f"{source} 0 pwl({pwl(steps(changes, events[0][2][signal]))})")
    return lines


# ------------------------------------------------------------------------------
# Perturbation deck
# ------------------------------------------------------------------------------

BUFFER = "sky130_fd_sc_hd__buf_1"
CONTROLS = ("sel", "dis_in", "pre_b_in", "rail_in")


def stats_loads(root):
    """The stats bench's own load subcircuits (sense inputs, column and row loads), read from
    its deck, so the perturbation rows carry the loads of its row."""
    with open(os.path.join(root, STATS_DECK)) as handle:
        text = handle.read()
    blocks = []
    for name in (SENSE_INPUT, COLUMN_LOAD, ROW_LOAD):
        ports, body = subckt_block(text, name)
        blocks += [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    return "\n".join(blocks)


def bench_buffers(row):
    """Bench buffers of one row, as the stats bench feeds its row."""
    lines = [f"XBLINE{line}_{row} line{line}_s 0 0 vbench vbench line{line}_{row} {BUFFER}"
             for line in range(8)]
    sources = {"sel": "sel_s", "dis_in": "dis_s", "pre_b_in": "pre_b_s", "rail_in": "rail_s"}
    lines += [f"XB{name.upper()}_{row} {sources[name]} 0 0 vbench vbench {name}_{row} {BUFFER}"
              for name in CONTROLS]
    return lines


def row_drivers(row, vvdd):
    """Challenge, wordline, control and rail drivers of one row."""
    lines = []
    for line, port in enumerate(CHALLENGE_PORTS):
        net = f"{port.lower()}_{row}"
        outputs = f"{net} open_cn{line}_{row}" if port.startswith("CP") else f"open_cp{line}_{row} {net}"
        lines.append(f"XLINE{line}_{row} line{line}_{row} {outputs} vdd 0 mobilekey_challenge_driver")
    lines.append(f"XWL{row} sel_{row} wl{row} vdd 0 mobilekey_wordline_driver")
    lines.append(f"XCTLDIS{row} dis_in_{row} dis{row} vdd 0 mobilekey_control_driver")
    lines.append(f"XCTLPRE{row} pre_b_in_{row} dis{row} pre_b{row} vdd 0 mobilekey_precharge_driver")
    lines.append(f"XCTLRAIL{row} rail_in_{row} rail{row} vdd 0 mobilekey_control_driver")
    lines.append(f"XRAIL{row} sel_{row} rail{row} vpu{row} vdd {vvdd} 0 mobilekey_rail_driver")
    return lines


def row_cards(row, cells, ports):
    """One row as the stats bench builds it: own bench buffers, header and drivers, the
    challenge gate load of its column loads, and per column the cell, column load,
    precharge, sense input and bitline wire. cells holds (subcircuit, parameters) per column."""
    vvdd = f"vvdd{row}"
    challenge = " ".join(f"{port.lower()}_{row}" for port in CHALLENGE_PORTS)
    lines = [*bench_buffers(row), f"XHEADER{row} vdd {vvdd} sleep 0 mobilekey_header",
             *row_drivers(row, vvdd), f"CWVPU{row} vpu{row} 0 20f",
             f"X{row}ROWWIRE wl{row} 0 vpu{row} {challenge} {vvdd} 0 {ROW_WIRING}",
             f"X{row}ROWLOAD {challenge} {vvdd} 0 {ROW_LOAD}"]
    nets = {"WL": f"wl{row}", "VPU": f"vpu{row}", "VVDD": vvdd, "VSS": "0"}
    nets.update({port: f"{port.lower()}_{row}" for port in CHALLENGE_PORTS})
    for column, (subckt, parameters) in enumerate(cells):
        bl, blb = f"bl{row}_{column}", f"blb{row}_{column}"
        nets.update({"BL": bl, "BLB": blb})
        try:
            wiring = " ".join(nets[port.upper()] for port in ports)
        except KeyError as error:
            raise BenchError(f"{CELL} has a port {error} that the row does not drive") from None
        high, low = (bl, blb) if column % 2 == 0 else (blb, bl)
        lines += [f"X{row}CELL{column} {wiring} {subckt} {parameters}".rstrip(),
                  f"X{row}LOAD{column} {high} {low} {vvdd} 0 {COLUMN_LOAD}",
                  f"X{row}WIRE{column} {bl} {blb} {challenge} {vvdd} 0 {COLUMN_WIRING}",
                  f"X{row}PRE{column} {bl} {blb} pre_b{row} dis{row} rail{row} {vvdd} 0 mobilekey_precharge",
                  f"X{row}SENSE{column} {bl} {blb} {vvdd} 0 {SENSE_INPUT}",
                  f"C{row}WBL{column} {bl} 0 5f",
                  f"C{row}WBLB{column} {blb} 0 5f"]
    return lines


def layout_cells(devices):
    """Rows of (subcircuit, parameters, label): +STEP and -STEP on every device, filled up
    with nominal cells. label is (device index, sign), or None for a nominal cell."""
    entries = [(probe_name(device), f"shift={sign * STEP_V:g}", (index, sign))
               for index, device in enumerate(devices) for sign in (1, -1)]
    entries += [(CELL, "", None)] * (-len(entries) % COLUMNS or COLUMNS)
    return [entries[start:start + COLUMNS] for start in range(0, len(entries), COLUMNS)]


def simulated_challenges(condition):
    """The simulated challenge of each class, and at the nominal condition the second
    challenge of the class that checks the mapping."""
    order = []
    for group in sorted(SIMULATED):
        order.append(SIMULATED[group])
        if group in CHECKED and condition[0] == CONDITIONS[0][0]:
            order.append(CHECKED[group])
    return order


def decision_ticks(windows):
    """A source whose corners are breakpoints through the wordline edge and while the cells
    decide.

    ngspice's step control watches the node voltages, not the millivolt differences
    between cells, and with its 0.5 ns steps the trapezoidal rule turned those
    differences over in sign during regeneration, and left the level from which the
    nodes float off by up to 20 mV at the wordline edge. After each breakpoint
    ngspice restarts at a tenth of the spacing to the next one, or less, and doubles the
    step from there, so a spacing gives three to five steps between corners, none much
    above half of it.
    """
    return stimulus.tick_source(stimulus.decision_points([start for _, start, _ in windows],
                                                         DECISION_POINTS, RELEASE))


def perturbation_deck(paths, cell, condition):
    """Deck of one condition, with its rows and the window of each challenge."""
    name, supply, temperature = condition
    ports, devices, others = cell
    challenges = simulated_challenges(condition)
    events, _, stop = stimulus.schedule(RELEASE, challenges)
    windows = stimulus.windows(RELEASE, challenges)
    rows = layout_cells(devices)
    lines = [f"mobilekey model: threshold perturbations of the cell at {name}",
             f".include {paths['header']}",
             # A row without samples draws no mismatch. It is cleared again here in
             # case a run with samples reaches this bench, so the cells stay nominal.
             ".param MC_MM_SWITCH=0",
             f".include {paths['netlist']}",
             f".param vsupply={supply:g}",
             stats_loads(paths["root"]),
             kit_probe_models(paths["header_text"])]
    lines += [probe_subckt(ports, devices, others, device) for device in devices]
    lines += ["VDD vdd 0 {vsupply}", "VBENCH vbench 0 {vsupply}", "VSLEEP sleep_s 0 0",
              f"XBSLEEP sleep_s 0 0 vbench vbench sleep {BUFFER}"]
    lines += stimulus_sources(events)
    lines += decision_ticks(windows)

    for row, cells in enumerate(rows):
        lines += row_cards(row, [(subckt, parameters) for subckt, parameters, _ in cells], ports)

    saved = [f"v(x{row}cell{column}.q) v(x{row}cell{column}.qb)"
             for row, cells in enumerate(rows) for column in range(len(cells))]
    lines += [".control", "set num_threads=1", "set filetype=binary", "option klu",
              f"option temp={temperature:g}"]
    lines += [f"save {' '.join(saved[index:index + 8])}" for index in range(0, len(saved), 8)]
    lines += [f"tran 0.5n {stop:g}n 0 0.5n", f"write perturb_{name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", rows, windows


# ------------------------------------------------------------------------------
# Noise deck
# ------------------------------------------------------------------------------

def noise_deck(paths, cell, condition):
    """The released cell of each simulated class at its metastable point, with the wordline
    low, the rail and bitlines at the supply and the challenge applied."""
    name, supply, temperature = condition
    ports, devices, others = cell
    references = {reference_device(devices, challenge).name for challenge in SIMULATED.values()}
    if len(references) != 1:
        raise BenchError("the simulated challenges need one reference device")
    reference = reference_device(devices, SIMULATED[(1, 1)])
    lines = [f"mobilekey model: input noise of the released cell at {name}",
             f".include {paths['header']}",
             ".param MC_MM_SWITCH=0",
             f".include {paths['netlist']}",
             gate_probe_subckt(ports, devices, others, reference),
             f"VVVDD vvdd 0 {supply:g}", "VWL wl 0 0"]
    for index, (group, challenge) in enumerate(sorted(SIMULATED.items())):
        nets = {"BL": "vvdd", "BLB": "vvdd", "WL": "wl", "VPU": "vvdd", "VVDD": "vvdd", "VSS": "0"}
        for bit, port in enumerate(CHALLENGE_PORTS):
            on = challenge >> bit & 1
            nets[port] = ("0" if on else "vvdd") if port.startswith("CP") else ("vvdd" if on else "0")
        lines.append(f"XN{index} {' '.join(nets[port.upper()] for port in ports)} {probe_name(reference)}")
        # Newton keeps the symmetric start, and so the metastable point
        lines.append(f".nodeset v(xn{index}.q)={supply / 2:g} v(xn{index}.qb)={supply / 2:g}")
    lines += [".control", "set num_threads=1", "set filetype=binary", f"option temp={temperature:g}", "op"]
    for index in range(len(SIMULATED)):
        lines += [f"let metastable_{name}_{index} = v(xn{index}.q) - v(xn{index}.qb)",
                  f"print metastable_{name}_{index}"]
    for index in range(len(SIMULATED)):
        lines += [f"noise v(xn{index}.q, xn{index}.qb) v.xn{index}.vprobe dec 20 "
                  f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                  "setplot previous",
                  f"write noise_{name}_{index}.raw onoise_spectrum inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

NGSPICE_FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                             r"no such vector|unable to open|undefined parameter")


def run_deck(folder, name, text):
    """Write and run one deck in folder; the log's text, or BenchError on any failure."""
    deck, log = os.path.join(folder, f"{name}.sp"), os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    failure = NGSPICE_FAILURE.search(output)
    if done.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    return output


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Decision:
    """D of one challenge at one condition, in V of the reference device's threshold."""
    offset: float
    sensitivities: np.ndarray
    time_ns: float
    second_order: float
    off_branch: float = 0.0


def differences(waves, rows):
    """{(row, column): V(Q) - V(QB)} of every cell of the perturbation rows."""
    return {(row, column): waves[f"v(x{row}cell{column}.q)"] - waves[f"v(x{row}cell{column}.qb)"]
            for row, cells in enumerate(rows) for column in range(len(cells))}


def measure(time, nodes, rows, window, count, reference):
    """Decision of one challenge from the node differences of its release half-cycle.

    time in s; nodes from differences(); window (from, to) in ns; count devices. The
    node differences are taken at the last time step at which every cell, nominal or
    perturbed, is still within LINEAR_LIMIT_V, so that all of them are linear in the
    step and the same time holds for every device.
    """
    places = {label: (row, column) for row, cells in enumerate(rows)
              for column, (_, _, label) in enumerate(cells) if label is not None}
    nominal = [(row, column) for row, cells in enumerate(rows)
               for column, (_, _, label) in enumerate(cells) if label is None]
    missing = [(index, sign) for index in range(count) for sign in (1, -1) if (index, sign) not in places]
    if missing or not nominal:
        raise BenchError("the rows lack a perturbed or a nominal cell")
    inside = np.where((time > window[0] * 1e-9) & (time <= window[1] * 1e-9))[0]
    if inside.size < 3:
        raise BenchError(f"fewer than 3 time steps in the release at {window[0]:g} ns")
    swing = np.max(np.abs(np.array([nodes[place][inside] for place in nodes])), axis=0)
    beyond = np.nonzero(swing > LINEAR_LIMIT_V)[0]
    if not beyond.size or beyond[0] == 0:
        raise BenchError(f"the cells of the release at {window[0]:g} ns never leave, or never "
                         f"enter, the linear range of {LINEAR_LIMIT_V * 1e3:g} mV")
    step = inside[beyond[0] - 1]
    after = time[step] * 1e9 - window[0]
    first, last = next((begin, end) for edge, begin, end, _ in DECISION_POINTS if edge == "dis")
    if not first <= after <= last:
        raise BenchError(f"the cells of the release at {window[0]:g} ns leave the linear range "
                         f"{after:.2f} ns after DIS falls, outside the fine time steps")

    plus = np.array([nodes[places[(index, 1)]][step] for index in range(count)])
    minus = np.array([nodes[places[(index, -1)]][step] for index in range(count)])
    base = float(np.mean([nodes[place][step] for place in nominal]))
    slope = (plus - minus) / (2.0 * STEP_V)
    curvature = (plus + minus) / 2.0 - base
    if slope[reference] <= 0.0:
        raise BenchError(f"the reference device does not raise D at {time[step] * 1e9:.3f} ns")
    return Decision(offset=base / slope[reference],
                    sensitivities=slope / slope[reference],
                    time_ns=float(time[step] * 1e9),
                    second_order=float(np.max(np.abs(curvature)) / np.max(np.abs(slope * STEP_V))))


# ------------------------------------------------------------------------------
# Challenge classes
# ------------------------------------------------------------------------------

def branch_map(simulated, target):
    """{target bit: simulated bit} that carries a challenge onto another of its class."""
    if challenge_class(simulated) != challenge_class(target) or not is_legal(target):
        raise BenchError(f"{target:08b} is not of the class of {simulated:08b}")
    mapping = {}
    for network in range(4):
        bits = (2 * network, 2 * network + 1)
        on_simulated = [bit for bit in bits if simulated >> bit & 1]
        on_target = [bit for bit in bits if target >> bit & 1]
        if len(on_target) == 1 and on_target != on_simulated:
            mapping.update({bits[0]: bits[1], bits[1]: bits[0]})
        else:
            mapping.update({bit: bit for bit in bits})
    return mapping


def mapped(decision, devices, simulated, target):
    """The decision of target, from that of simulated by exchanging branches."""
    mapping = branch_map(simulated, target)
    index = {(device.role, device.bit): number for number, device in enumerate(devices)}
    order = [number if device.role == "access" else index[(device.role, mapping[device.bit])]
             for number, device in enumerate(devices)]
    return dataclasses.replace(decision, sensitivities=decision.sensitivities[order])


def off_branch_share(decision, devices, challenge, sigmas):
    """Largest weight of a device in a branch that the challenge turns off, over the spread."""
    weights = np.abs(decision.sensitivities * sigmas)
    off = [number for number, device in enumerate(devices)
           if device.role != "access" and not challenge >> device.bit & 1]
    if not off:
        return 0.0
    return float(np.max(weights[off]) / np.sqrt(np.sum(weights ** 2)))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def input_noise(waves):
    """(sigma_n in V at the noise input, resolution bandwidth in Hz) of one .noise run.

    The released cell regenerates through one pole, so it resolves the input noise
    within the noise bandwidth of that pole, pi/2 times its corner. Above it the gain
    stays at the gate-drain feedthrough and the device models' noise is not
    physical, so the band ends there.
    """
    try:
        frequency = waves["v(frequency)"]
        output, inner = waves["v(onoise_spectrum)"], waves["v(inoise_spectrum)"]
    except KeyError as error:
        raise BenchError(f"a noise run lacks {error}") from None
    if frequency.size < 20 or np.any(np.diff(frequency) <= 0) or np.any(inner <= 0) \
            or not (np.all(np.isfinite(output)) and np.all(np.isfinite(inner))):
        raise BenchError("a noise run holds no usable spectrum")
    gain = output / inner
    if abs(gain[1] / gain[0] - 1.0) > 0.01:
        raise BenchError("the gain of the released cell is not flat at the start of the noise band")
    below = np.nonzero(gain < gain[0] / math.sqrt(2.0))[0]
    if not below.size:
        raise BenchError("the gain of the released cell does not fall within the noise band")
    upper, lower = below[0], below[0] - 1
    corner = math.exp(np.interp(math.log(gain[0] / math.sqrt(2.0)),
                                [math.log(gain[upper]), math.log(gain[lower])],
                                [math.log(frequency[upper]), math.log(frequency[lower])]))
    bandwidth = 0.5 * math.pi * corner
    if bandwidth >= frequency[-1]:
        raise BenchError("the noise band ends below the resolution bandwidth")
    band = np.append(frequency[frequency < bandwidth], bandwidth)
    density = np.interp(np.log(band), np.log(frequency), np.log(inner))
    variance = np.trapezoid(np.exp(2.0 * density) * band, np.log(band))
    return math.sqrt(variance), bandwidth


def metastable_offsets(log, condition):
    """{(condition, index): V(Q) - V(QB)} at the operating point of each noise cell."""
    found = {(condition, int(index)): float(value) for index, value in
             re.findall(rf"(?m)^metastable_{condition}_(\d+)\s*=\s*(\S+)", log)}
    if len(found) != len(SIMULATED):
        raise BenchError("the noise run printed no operating point for some cell")
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"signoff sets {error}; run the bench through signoff") from None
    with open(header) as handle:
        header_text = handle.read()
    with open(netlist) as handle:
        netlist_text = handle.read()
    return {"folder": os.path.abspath(folder), "header": os.path.abspath(header),
            "netlist": os.path.abspath(netlist), "root": os.getcwd(),
            "header_text": header_text, "netlist_text": netlist_text}


def simulate(paths, cell):
    """Decisions {condition: {challenge: Decision}} and noise {condition: {class: (V, Hz)}}."""
    devices = cell[1]
    decisions = {}
    for condition in CONDITIONS:
        text, rows, windows = perturbation_deck(paths, cell, condition)
        run_deck(paths["folder"], f"perturb_{condition[0]}", text)
        try:
            waves = read_raw(os.path.join(paths["folder"], f"perturb_{condition[0]}.raw"))
            nodes = differences(waves, rows)
        except (OSError, RawFileError, KeyError) as error:
            raise BenchError(f"perturbation run at {condition[0]}: {error}") from None
        decisions[condition[0]] = {
            challenge: measure(waves["time"], nodes, rows, release_window(start), len(devices),
                               devices.index(reference_device(devices, challenge)))
            for challenge, start, _ in windows}

    noise = {}
    for condition in CONDITIONS:
        name, supply, _ = condition
        log = run_deck(paths["folder"], f"noise_{name}", noise_deck(paths, cell, condition))
        offsets = metastable_offsets(log, name)
        noise[name] = {}
        for index, group in enumerate(sorted(SIMULATED)):
            # An unbalanced cell has its metastable point off the middle, a resolved
            # one sits near a full swing
            if abs(offsets[(name, index)]) > METASTABLE_SHARE * supply:
                raise BenchError(f"the noise cell of class {group} at {name} resolved instead of "
                                 f"staying metastable ({offsets[(name, index)]:g} V)")
            try:
                waves = read_raw(os.path.join(paths["folder"], f"noise_{name}_{index}.raw"))
            except (OSError, RawFileError) as error:
                raise BenchError(f"noise run at {name}: {error}") from None
            noise[name][group] = input_noise(waves)
    return decisions, noise


def assemble(cell, sigmas, decisions, noise):
    """Decisions and noise of all 25 challenges, and the checks of the class mapping."""
    _, devices, _ = cell
    every = {name: {} for name, _, _ in CONDITIONS}
    noise_of = {name: {} for name, _, _ in CONDITIONS}
    mapping_error = off_branch = 0.0
    for name, _, _ in CONDITIONS:
        for challenge in legal_challenges():
            group = challenge_class(challenge)
            decision = mapped(decisions[name][SIMULATED[group]], devices, SIMULATED[group], challenge)
            decision.off_branch = off_branch_share(decision, devices, challenge, sigmas)
            every[name][challenge] = decision
            noise_of[name][challenge] = noise[name][group][0]
            if challenge in CHECKED.values() and challenge in decisions[name]:
                simulated = decisions[name][challenge]
                first = decision.sensitivities * sigmas
                second = simulated.sensitivities * sigmas
                error = np.linalg.norm(first / np.linalg.norm(first) - second / np.linalg.norm(second))
                mapping_error = max(mapping_error, float(error))
                off_branch = max(off_branch, off_branch_share(simulated, devices, challenge, sigmas))
            off_branch = max(off_branch, decision.off_branch)
    return every, noise_of, mapping_error, off_branch


def figures(cell, sigmas, decisions, noise):
    """Printed figures, and the predicted flip rates of each challenge in %."""
    every, noise_of, mapping_error, off_branch = assemble(cell, sigmas, decisions, noise)
    table = {name: {challenge: (decision.offset, decision.sensitivities)
                    for challenge, decision in by_challenge.items()}
             for name, by_challenge in every.items()}
    result = model.array_figures(table, sigmas, noise_of, REPEATS)
    spreads = {name: {c: model.spread(d.sensitivities, sigmas) for c, d in by.items()}
               for name, by in every.items()}
    result["offset_pct"] = 100.0 * max(abs(every[name][c].offset) / spreads[name][c]
                                       for name in every for c in every[name])
    result["spread_mv"] = 1e3 * float(np.mean(list(spreads["nominal"].values())))
    for name, _, _ in CONDITIONS:
        label = "" if name == "nominal" else f"_{name}"
        result[f"noise{label}_mv"] = 1e3 * float(np.mean(list(noise_of[name].values())))
    result["noise_bandwidth_ghz"] = 1e-9 * float(np.mean([bandwidth for _, bandwidth
                                                          in noise["nominal"].values()]))
    result["ones_pct"] = 100.0 * float(np.mean([model.share_of_ones(table["nominal"][c], sigmas)
                                                for c in table["nominal"]]))
    result["mapping_error_pct"] = 100.0 * mapping_error
    result["off_branch_pct"] = 100.0 * off_branch
    result["second_order_pct"] = 100.0 * max(d.second_order for by in decisions.values()
                                             for d in by.values())
    per_challenge = {f"{c:08b}": {name: model.flip_rate(table["nominal"][c], table[name][c], sigmas) * 100.0
                                  for name in ("cold", "hot")} for c in table["nominal"]}
    return result, per_challenge


PRINTED = ("flip_cold_pct", "flip_hot_pct", "residual_flip_pct", "discarded_pct", "offset_pct",
           "spread_mv", "noise_mv", "noise_cold_mv", "noise_hot_mv", "noise_bandwidth_ghz",
           "residual_cold_pct", "residual_hot_pct", "single_residual_pct", "single_discarded_pct",
           "single_residual_cold_pct", "single_residual_hot_pct", "ones_pct", "mapping_error_pct",
           "off_branch_pct", "second_order_pct")


def main():
    started = clock.time()
    try:
        paths = environment()
        cell = read_cell(paths["netlist_text"])
        sigmas = np.array([kit_sigma(paths["header_text"], device.model, device.width, device.length)
                           for device in cell[1]])
        decisions, noise = simulate(paths, cell)
        result, per_challenge = figures(cell, sigmas, decisions, noise)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    result["run_minutes"] = (clock.time() - started) / 60.0
    record = {"figures": result, "per_challenge": per_challenge,
              "devices": [device.name for device in cell[1]], "sigmas_v": sigmas.tolist(),
              "decisions": {name: {f"{c:08b}": {"offset_v": d.offset, "time_ns": d.time_ns,
                                                "sensitivities": d.sensitivities.tolist()}
                                   for c, d in by.items()} for name, by in decisions.items()}}
    with open(os.path.join(paths["folder"], "model_figures.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print("note: noise_mv is an estimate from .noise at the metastable point, because "
          "transients carry no device noise")
    for name in (*PRINTED, "run_minutes"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
