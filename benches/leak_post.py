#!/usr/bin/env python3
# Kimro reset switch leakage measurement

import argparse
import os
import sys

from channel_post import InputError, crossings, note, print_figures, read_waves, run_environment

# Wait for the 100 nF at the VRST pin to recover after the release
# (1 Ohm feed, 100 ns time constant) before the feed current is read
RECOVERY = 2e-6

# INT bands over the ramp, in volts
BAND_EDGES = [0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95]
MIN_BAND_TIME = 1e-6


def open_window(waves, vdd, label):
    """Return the first and last time of the run with the switch open."""
    time = waves["time"]
    threshold = vdd / 2
    reset_rising, _ = crossings(time, waves["v(rst_n)"], threshold)
    if not reset_rising:
        raise InputError(f"{label}: RST_N is never released")
    start = reset_rising[0] + RECOVERY
    pulse_rising, _ = crossings(time, waves["v(pulse)"], threshold)
    later = [moment for moment in pulse_rising if moment > reset_rising[0]]
    end = later[0] if later else time[-1]
    if end <= start:
        raise InputError(f"{label}: the switch closes again within "
                         f"{RECOVERY * 1e6:g} us of the release")
    return start, end


def open_steps(waves, start, end):
    """Yield each time step inside the window as (step, mean INT, mean feed current)."""
    time = waves["time"]
    level = waves["v(int)"]
    feed = waves["feed"]
    for k in range(1, len(time)):
        if time[k - 1] < start or time[k] > end:
            continue
        yield (time[k] - time[k - 1], 0.5 * (level[k - 1] + level[k]),
               0.5 * (feed[k - 1] + feed[k]))


def band_averages(waves, start, end):
    """Return the time-averaged feed current for each INT band with data."""
    charge = [0.0] * (len(BAND_EDGES) - 1)
    span = [0.0] * (len(BAND_EDGES) - 1)
    for step, middle, current in open_steps(waves, start, end):
        for band in range(len(BAND_EDGES) - 1):
            if BAND_EDGES[band] <= middle < BAND_EDGES[band + 1]:
                charge[band] += current * step
                span[band] += step
    averages = {}
    for band in range(len(BAND_EDGES) - 1):
        if span[band] >= MIN_BAND_TIME:
            averages[BAND_EDGES[band]] = charge[band] / span[band]
    return averages


def window_average(waves, start, end):
    """Return the time-averaged feed current over the open switch."""
    charge = 0.0
    span = 0.0
    for step, _, current in open_steps(waves, start, end):
        charge += current * step
        span += step
    if span < MIN_BAND_TIME:
        raise InputError("the open switch lasts under "
                         f"{MIN_BAND_TIME * 1e6:g} us after recovery")
    return charge / span


def read_sweep(path):
    """Return the held INT levels and the integrator's current into INT."""
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise InputError(f"{name}: file not found in {os.path.dirname(path)}")
    levels = []
    currents = []
    with open(path) as handle:
        header = None
        for line_number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if header is None:
                header = [field.lower() for field in fields]
                missing = [column for column in ("v(hold)", "held") if column not in header]
                if missing:
                    raise InputError(f"{name}: missing column(s) {', '.join(missing)}")
                continue
            if len(fields) != len(header):
                raise InputError(f"{name}: line {line_number} has {len(fields)} fields, "
                                 f"the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{name}: line {line_number} is not numeric: "
                                 f"{line.strip()[:60]}")
            levels.append(values[header.index("v(hold)")])
            currents.append(values[header.index("held")])
    if not levels:
        raise InputError(f"{name}: no data rows")
    if min(levels) > BAND_EDGES[0] + 1e-3 or max(levels) < BAND_EDGES[-1] - 1e-3:
        raise InputError(f"{name}: the sweep covers {min(levels):.3f} to {max(levels):.3f} V, "
                         f"not {BAND_EDGES[0]:.2f} to {BAND_EDGES[-1]:.2f} V")
    note(f"read {name}: {len(levels)} points")
    return levels, currents


def measure(folder, vdd):
    figures = {}
    columns = ["time", "v(int)", "v(rst_n)", "v(pulse)", "feed"]

    # Read the ramp at 10 nA band by band
    waves = read_waves(os.path.join(folder, "leak_10n.txt"), columns)
    start, end = open_window(waves, vdd, "leak_10n.txt")
    averages = band_averages(waves, start, end)
    missing = [edge for edge in BAND_EDGES[:-1] if edge not in averages]
    if missing:
        raise InputError("leak_10n.txt: the ramp leaves out the INT band(s) from "
                         + ", ".join(f"{edge:.2f} V" for edge in missing))
    for edge, current in averages.items():
        figures[f"leak_10n_{round(edge * 100):d}_na"] = current * 1e9
    figures["leak_10n_na"] = max(averages.values(), key=abs) * 1e9

    # Read the run at 0 nA over the whole open switch
    waves = read_waves(os.path.join(folder, "leak_0n.txt"), columns)
    start, end = open_window(waves, vdd, "leak_0n.txt")
    figures["leak_0n_na"] = window_average(waves, start, end) * 1e9
    figures["int_0n_v"] = waves["v(int)"][-1]

    # Read the integrator's own current into INT over the range
    levels, currents = read_sweep(os.path.join(folder, "leak_dc.txt"))
    figures["leak_int_na"] = max(currents, key=abs) * 1e9
    return figures


def main():
    argparse.ArgumentParser(description="Measure the reset switch leakage runs.").parse_args()
    folder, vdd = run_environment()
    if folder is None:
        return 2

    try:
        figures = measure(folder, vdd)
    except InputError as error:
        note(f"error: {error}")
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
