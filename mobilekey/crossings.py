# ==============================================================================
# crossings.py -- block benches at the crossings of the ranges
# ==============================================================================

import glob
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/crossings.toml"

# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------

# Label, sign-off corner, supply and temperature. Both are always given,
# because a row's own temperatures would otherwise replace the corner's.
CROSSINGS = [
    ("tt",           "tt",                   1.8,  27),
    ("ss_1v98_m40",  "ss_cold",              1.98, -40),
    ("ff_1v62_85",   "ff_hot",               1.62, 85),
    ("sf_1v62_85",   "sf_cold",              1.62, 85),
    ("fs_1v98_m40",  "fs_hot",               1.98, -40),
    ("ff_rc_high",   "ff_hot_passives_high", 1.98, 85),
    ("ss_rc_low",    "ss_cold_passives_low", 1.62, -40),
]

# The reset and resolve benches come last, because they change most often.
BENCHES = ["drivers", "header", "isolation", "precharge", "sense_amp", "disturb",
           "reset", "resolve"]

# Benches with mismatch rows take the fewest samples that signoff allows
SAMPLED = {"disturb": 2, "reset": 2}

# Bounds that a block must keep at every crossing: the specification's rows
# where a row names the figure, otherwise the budget or sizing target of the
# architecture that the block was drawn to.
CHECKS = {
    "drivers": [
        ("wl_rise_ns", "max", 2.0), ("wl_fall_ns", "max", 2.0), ("wl_delay_ns", "max", 2.0),
        ("cn_rise_ns", "max", 2.0), ("cn_fall_ns", "max", 2.0),
        ("cp_rise_ns", "max", 2.0), ("cp_fall_ns", "max", 2.0),
        ("drivers_leakage_na", "max", 60.0), ("dis_fall_ns", "max", 1.0),
        ("precharge_gap_ns", "min", 0.0),
    ],
    "header": [
        ("wake_ns", "max", 80.0), ("droop_mv", "max", 70.0), ("leakage_na", "max", 80.0),
    ],
    "isolation": [("iso_q_mv", "max", 100.0)],
    "precharge": [
        ("pre_time_ns", "max", 1.5), ("clamp_level_mv", "max", 8.0),
        ("clamp_skew_mv", "max", 2.0),
    ],
    "sense_amp": [("errors_100mv", "max", 0.0)],
    "disturb": [("flipped_cells", "max", 0.0), ("read_margin_mv", "min", 0.0)],
    "reset": [("reset_diff_mv", "max", 1.0)],
    "resolve": [("sense_errors", "max", 0.0)],
}

# Figures shown in the table beside the checked ones
SHOWN = {
    "header": ["inrush_ma", "gate_off_ns"],
    "isolation": ["iso_leak_na"],
    "precharge": ["pre_error_mv", "dis_level_mv"],
    "sense_amp": ["read_min_mv", "delay_max_ns", "offset_sigma_mv"],
    "reset": ["release_offset_mv"],
    "resolve": ["node_diff_mv", "bitline_diff_mv", "ones"],
}

FIGURES = {name for checks in CHECKS.values() for name, _, _ in checks}
FIGURES |= {name for names in SHOWN.values() for name in names}

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(root, bench, label):
    return os.path.join(root, bench, label)


def run_one(root, bench, label, corner, vdd, temp):
    folder = run_folder(root, bench, label)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "-j", "1", "--out", folder]
    if bench in SAMPLED:
        command += ["--samples", str(SAMPLED[bench])]
    with open(folder + ".log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


def read_figures(folder):
    """Values of every 'name = value' line in the run logs under a folder."""
    figures = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "**", "run.log"), recursive=True)):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    if match.group(1) in FIGURES:
                        raise ValueError(f"{path}: unreadable figure line: {line.strip()}")
                    continue
                figures.setdefault(match.group(1), []).append(value)
    return figures


# ------------------------------------------------------------------------------
# Judgement and table
# ------------------------------------------------------------------------------

def judge(bench, figures):
    """Verdict and the checks that failed; a missing figure fails."""
    failed = []
    for name, kind, bound in CHECKS.get(bench, []):
        values = figures.get(name)
        if not values:
            failed.append(f"{name} missing")
            continue
        worst = max(values) if kind == "max" else min(values)
        if (kind == "max" and worst > bound) or (kind == "min" and worst < bound):
            failed.append(f"{name} = {worst:.4g}")
    return ("works" if not failed else "fails"), failed


def shown_value(values, kind):
    if not values:
        return "-"
    worst = max(values) if kind != "min" else min(values)
    return f"{worst:.4g}"


def table(root, returncodes=None):
    lines = ["| Block bench | Crossing | Key figures | Result |", "|---|---|---|---|"]
    failures = 0
    for bench in BENCHES:
        for label, *_ in CROSSINGS:
            folder = run_folder(root, bench, label)
            if not os.path.isdir(folder):
                lines.append(f"| {bench} | {label} | not run | not run |")
                failures += 1
                continue
            try:
                figures = read_figures(folder)
            except ValueError as error:
                lines.append(f"| {bench} | {label} | unreadable | fails ({error}) |")
                failures += 1
                continue
            verdict, failed = judge(bench, figures)
            code = (returncodes or {}).get((bench, label))
            if not figures:
                verdict, failed = "did not run", [f"see {folder}.log"]
            elif code not in (None, 0) and verdict == "works":
                failed.append(f"signoff exit {code}")
            if verdict != "works":
                failures += 1
            names = [(name, kind) for name, kind, _ in CHECKS.get(bench, [])]
            names += [(name, "max") for name in SHOWN.get(bench, [])]
            shown = ", ".join(f"{name} {shown_value(figures.get(name), kind)}"
                              for name, kind in names)
            result = verdict + (f" ({'; '.join(failed)})" if failed else "")
            lines.append(f"| {bench} | {label} | {shown} | {result} |")
    return "\n".join(lines), failures


def main():
    arguments = sys.argv[1:]
    if not arguments or arguments[0] not in ("run", "table") or len(arguments) > 3:
        print("usage: python3 -m mobilekey.crossings run|table FOLDER [JOBS]", file=sys.stderr)
        return 2
    root = arguments[1] if len(arguments) > 1 else "build/crossings"
    returncodes = None
    if arguments[0] == "run":
        jobs = int(arguments[2]) if len(arguments) > 2 else 2
        order = [(bench, *crossing) for bench in BENCHES for crossing in CROSSINGS]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            codes = list(pool.map(lambda item: run_one(root, *item), order))
        returncodes = {(item[0], item[1]): code for item, code in zip(order, codes)}
    text, failures = table(root, returncodes)
    print(text)
    with open(os.path.join(root, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(f"{failures} of {len(BENCHES) * len(CROSSINGS)} bench runs fail or did not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
