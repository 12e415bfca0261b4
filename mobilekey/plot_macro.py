# ==============================================================================
# plot_macro.py -- wake, evaluation and read waveforms of a macro run
# ==============================================================================

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from mobilekey.macro_score import cell_nodes, read_events
from mobilekey.rawfile import read_raw


def find_run(folder, corner="*"):
    runs = sorted(glob.glob(os.path.join(folder, "spec", "macro", f"{corner}_sample_*", "macro.raw")))
    if not runs:
        raise FileNotFoundError(f"no macro.raw of corner {corner} under {folder}/spec/macro")
    return os.path.dirname(runs[0])


def plot(run, output, stop_ns=700.0):
    waves = read_raw(os.path.join(run, "macro.raw"))
    events = read_events(os.path.join(run, "macro_events.txt"))
    time = waves["time"] * 1e9
    span = time <= stop_ns
    label = os.path.basename(run).replace("_", " ")

    figure, axes = plt.subplots(4, 1, figsize=(8, 7.5), sharex=True)
    axes[0].plot(time[span], waves["v(vdd)"][span], label="VDD")
    axes[0].plot(time[span], waves["v(xcore.vvdd)"][span], label="VVDD")
    axes[0].set_ylabel("supply (V)")
    axes[1].plot(time[span], waves["v(dis)"][span], label="DIS")
    axes[1].plot(time[span], waves["v(sae)"][span], label="SAE")
    axes[1].set_ylabel("control (V)")
    for column in (0, 1):
        q_name, qb_name = cell_nodes(column, waves=waves)
        axes[2].plot(time[span], waves[q_name][span], label=f"Q{column}")
        axes[2].plot(time[span], waves[qb_name][span], "--", label=f"QB{column}")
    axes[2].set_ylabel("row 0 cells (V)")
    for column in (0, 1):
        q_name, qb_name = cell_nodes(column, row=1, waves=waves)
        axes[3].plot(time[span], waves[q_name][span], label=f"Q{column}")
        axes[3].plot(time[span], waves[qb_name][span], "--", label=f"QB{column}")
    axes[3].set_ylabel("row 1 cells (V)")
    axes[3].set_xlabel("time (ns)")
    for event in events:
        if event[0] in ("eval", "read") and event[1] * 1e9 <= stop_ns:
            for axis in axes:
                axis.axvline(event[1] * 1e9, color="grey", linewidth=0.5)
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7, ncol=4)
        axis.grid(alpha=0.3)
    axes[0].set_title(f"macro bench, rows 0 and 1 on the extracted tile, {label} (grey: capture edges)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: python3 -m mobilekey.plot_macro RUN_FOLDER OUTPUT.png [CORNER]", file=sys.stderr)
        return 2
    try:
        plot(find_run(sys.argv[1], *sys.argv[3:]), sys.argv[2])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_macro: {error}", file=sys.stderr)
        return 1
    print(f"wrote {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
