#!/usr/bin/env python3
# Datasheet plots: copy error and reset frequency against current

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Read the runs with the benches' own readers, which refuse garbled logs
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import model  # noqa: E402
from copy_split import SplitError, read_figures  # noqa: E402
from model import BenchError  # noqa: E402

CORNERS = ["typ", "slow_cold", "fast_hot"]
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
COPY_POINTS = [("err_1n", 1e-9), ("err_10n", 10e-9), ("err_100n", 100e-9), ("err_300n", 300e-9),
               ("err_1u", 1e-6), ("err_2u", 2e-6)]
RUNS = Path("build/signoff")


def note(message):
    print(f"plot: {message}", file=sys.stderr, flush=True)


def plot_copy(output, label):
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        for vout, style in (("0.65", "-"), ("0.95", "--")):
            log = RUNS / "kimro.sim.copy/spec/copy" / f"{corner}_vout_{vout}" / "run.log"
            note(f"reading {log}")
            figures = read_figures(log, [name for name, _ in COPY_POINTS])
            axis.semilogx([current for _, current in COPY_POINTS],
                          [figures[name] for name, _ in COPY_POINTS], style, marker="o",
                          markersize=3, color=COLOURS[corner], linewidth=0.9,
                          label=f"{corner}, INT at {vout} V")
    axis.fill_between([10e-9, 2e-6], -0.5, 0.5, color="0.9", zorder=0, label="limit, 10 nA to 2 uA")
    axis.set_ylim(-0.6, 2.0)
    axis.set_xlabel("current into IN (A)")
    axis.set_ylabel("copy error (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_frequency(output, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        folder = RUNS / "kimro.sim.model/spec/model" / corner
        note(f"reading {folder}")
        parameters = model.read_parameters(folder / "model_parameters.args")
        currents = [float(line) for line in (folder / "linearity_currents.txt").read_text().split()]
        frequencies = model.read_sweep((folder / "linearity.log").read_text(), currents)
        intercept, slope = model.fit_line(currents, frequencies)
        full_scale = frequencies[-1]
        microamps = [current * 1e6 for current in currents]
        top.plot(microamps, [frequency / 1e3 for frequency in frequencies],
                 color=COLOURS[corner], linewidth=0.9, label=f"model, {corner}")
        bottom.plot(microamps, [100 * (frequency - intercept - slope * current) / full_scale
                                for current, frequency in zip(currents, frequencies)],
                    color=COLOURS[corner], linewidth=0.9)

        # Transistor points: the model bench's channel at 1 uA and the channel
        # bench at 100 nA and 1 uA
        bench = read_figures(folder / "command.log", ["f_channel_1u_khz"])
        channel = read_figures(RUNS / "kimro.sim.channel/spec/channel" / corner / "post.log",
                               ["f_100n_khz", "f_1u_khz"])
        top.plot([1.0, 0.1, 1.0], [bench["f_channel_1u_khz"], channel["f_100n_khz"],
                                   channel["f_1u_khz"]], "x", color=COLOURS[corner],
                 markersize=6, label=f"transistors, {corner}")
        note(f"{corner}: dead time {parameters['dead_s'] * 1e9:.1f} ns")
    top.set_ylabel("reset frequency (kHz)")
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7, ncol=2)
    top.set_title(label, fontsize=8)
    bottom.set_ylabel("from line (% FS)")
    bottom.set_xlabel("current into IN (uA)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from the runs in build/.")
    parser.add_argument("plot", choices=["copy", "frequency"])
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", required=True, help="runs, corners and source for the title")
    arguments = parser.parse_args()
    try:
        (plot_copy if arguments.plot == "copy" else plot_frequency)(arguments.output,
                                                                     arguments.label)
    except (SplitError, BenchError, OSError, ValueError) as error:
        note(f"error: {error}")
        return 1
    note(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
