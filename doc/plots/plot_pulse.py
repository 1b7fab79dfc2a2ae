#!/usr/bin/env python3
# LED pulse plot

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Read the run with the channel measurement's own reader, which refuses a
# garbled or short file
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from channel_post import InputError, read_waves


def main():
    parser = argparse.ArgumentParser(description="Plot the pin current, the copy and IN of a pulse run.")
    parser.add_argument("data", help="pulse_wide.txt or pulse_narrow.txt written by the pulse bench")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", required=True, help="run, corner and source for the title")
    arguments = parser.parse_args()

    # Read the run
    print(f"plot: reading {arguments.data}", file=sys.stderr)
    try:
        waves = read_waves(arguments.data, ["time", "v(in)", "iin", "iout"])
    except InputError as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 1
    microseconds = [moment * 1e6 for moment in waves["time"]]

    # Draw both currents over IN
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(microseconds, [value * 1e6 for value in waves["iin"]], linewidth=0.9,
             label="current into IN")
    top.plot(microseconds, [value * 1e6 for value in waves["iout"]], linewidth=0.7,
             linestyle="--", color="tab:red", label="copy into INT")
    top.set_ylabel("current (uA)")
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.plot(microseconds, [value * 1e3 for value in waves["v(in)"]], linewidth=0.7,
                color="tab:green")
    bottom.set_ylabel("IN (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(arguments.label, fontsize=9)
    figure.tight_layout()

    # Write a small PNG
    figure.savefig(arguments.output, dpi=90)
    print(f"plot: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
