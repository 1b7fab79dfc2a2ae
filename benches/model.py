#!/usr/bin/env python3
# Kimro model bench

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from spice_run import BenchError, environment, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "kimro_model.sv", BENCHES / "model_sweep_tb.sv"]

# Bench photodiode of the channel run
PHOTOCURRENT = 1e-6
PHOTODIODE_SHUNT = 1e9

# Block-run points
COPY_POINTS = 4
LEAK_POINTS = 3
CONVERSION_CYCLES = 3
CONVERSION_CURRENT = 1e-6

# Linearity sweep, equal steps from the lowest to the highest current
SWEEP_LOW = 10e-9
SWEEP_HIGH = 2e-6
SWEEP_POINTS = 10

# Model parameters in the order of its plusargs
PARAMETERS = ["gain", "offset_a", "leak_a", "leak_a_per_v", "vth", "hyst_v",
              "dead_s", "pulse_s", "cint_f", "vrst", "restart_v"]



def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Simulation

def simulate(deck, directory):
    """Run one deck of benches/ in the run folder and return its log."""
    shutil.copy(BENCHES / deck, directory / deck)
    return run_ngspice(directory / deck)


def tagged_rows(text, tag, columns, count, source):
    """Return the numbers of every line that starts with tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{source}: unreadable line: {line.strip()}")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{source}: unreadable line: {line.strip()}")
        rows.append(values)
    if len(rows) != count:
        raise BenchError(f"{source}: {len(rows)} '{tag}' line(s), {count} expected")
    return rows


# Parameter extraction

def fit_copy(points):
    """Gain and offset of copy = gain * input + offset, each point weighted
    by its relative error, so that 10 nA counts as much as 2 uA."""
    weights = [1 / pin ** 2 for pin, _ in points]
    sum_w = sum(weights)
    sum_x = sum(w * pin for w, (pin, _) in zip(weights, points))
    sum_y = sum(w * copy for w, (_, copy) in zip(weights, points))
    sum_xx = sum(w * pin * pin for w, (pin, _) in zip(weights, points))
    sum_xy = sum(w * pin * copy for w, (pin, copy) in zip(weights, points))
    determinant = sum_w * sum_xx - sum_x ** 2
    if not determinant > 0:
        raise BenchError("copy points do not span a range of currents")
    gain = (sum_w * sum_xy - sum_x * sum_y) / determinant
    offset = (sum_xx * sum_y - sum_x * sum_xy) / determinant
    return gain, offset


def fit_line(xs, ys):
    """Least-squares straight line through the points, as (intercept, slope)."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if not spread > 0:
        raise BenchError("points do not span a range")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def fit_leakage(points, vrst):
    """Leakage drawn from INT as leak_a + leak_a_per_v * (vrst - V)."""
    intercept, slope = fit_line([vrst - level for level, _ in points],
                                [drawn for _, drawn in points])
    return intercept, slope


def conversion_parameters(rows):
    """Mean dead time, pulse width, restart level, C_int and VRST over the cycles.
    C_int here holds the integrator, the comparator input and the wire."""
    columns = list(zip(*rows))
    _, dead, width, restart, slope, reset_level = (sum(column) / len(column) for column in columns)
    if not (dead > 0 and width > 0 and slope > 0):
        raise BenchError(f"conversion run gives dead time {dead:g} s, pulse {width:g} s "
                         f"and slope {slope:g} V/s, which must all be positive")
    return {"dead_s": dead, "pulse_s": width, "restart_v": restart,
            "cint_f": CONVERSION_CURRENT / slope, "vrst": reset_level}


def extract(directory):
    """Simulate the blocks at this corner and return the model parameters."""
    say("copy gain, offset and output capacitance of the core")
    copy_log = simulate("model_copy.sp", directory)
    gain, offset = fit_copy(tagged_rows(copy_log, "copy_point", 2, COPY_POINTS, "model_copy"))
    core_load = tagged_rows(copy_log, "output_load", 1, 1, "model_copy")[0][0]
    if not 0 < core_load < 10e-12:
        raise BenchError(f"core output and wire capacitance of {core_load:g} F is not plausible")

    say("conversion blocks at 1 uA, first the comparator's trip levels")
    falling, rising = tagged_rows(simulate("model_comparator.sp", directory), "trip_levels",
                                  2, 1, "model_comparator")[0]
    if not rising > falling:
        raise BenchError(f"comparator trips at {falling:.5f} V falling and {rising:.5f} V "
                         "rising, with no hysteresis")
    (directory / "model_trip.spice").write_text(
        "* Falling trip level of the comparator, from model_comparator\n"
        f".csparam vtrip={falling:.9g}\n")
    timing = conversion_parameters(tagged_rows(
        simulate("model_conversion.sp", directory), "cycle", 6, CONVERSION_CYCLES,
        "model_conversion"))

    say("leakage into INT")
    leak = tagged_rows(simulate("model_leak.sp", directory), "leak_point", 2, LEAK_POINTS,
                       "model_leak")
    leak_a, leak_a_per_v = fit_leakage(leak, timing["vrst"])

    parameters = {"gain": gain, "offset_a": offset, "leak_a": leak_a,
                  "leak_a_per_v": leak_a_per_v, "vth": (falling + rising) / 2,
                  "hyst_v": rising - falling}
    parameters.update(timing)
    parameters["cint_f"] += core_load
    return parameters, core_load


def channel_frequency(directory, vdd):
    """Reset frequency of the transistor channel and the current into its pin."""
    say("transistor channel at 1 uA")
    frequency, in_mean = tagged_rows(simulate("model_channel.sp", directory), "channel_point",
                                     2, 1, "model_channel")[0]
    return frequency, PHOTOCURRENT - (vdd - in_mean) / PHOTODIODE_SHUNT


# Model

def plusargs(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"model parameters missing: {', '.join(missing)}")
    return [f"+{name}={parameters[name]:.12g}" for name in PARAMETERS]


def run_model(parameters, currents, directory, name="sweep"):
    """Reset frequency of the model at each current."""
    directory = Path(directory).resolve()
    executable = directory / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(executable)] + [
        str(source) for source in MODEL_SOURCES]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")

    currents_path = directory / f"{name}_currents.txt"
    currents_path.write_text("".join(f"{current:.9e}\n" for current in currents))
    command = ["vvp", "-n", str(executable), f"+currents={currents_path}"] + plusargs(parameters)
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed (exit {result.returncode}), "
                         f"see {directory / (name + '.log')}")
    return read_sweep(result.stdout, currents)


def read_sweep(text, currents):
    """Frequencies of a sweep run's 'point' lines, checked against the currents asked."""
    frequencies = []
    total = None
    for line in text.splitlines():
        if line.startswith("point "):
            fields = dict(field.split("=", 1) for field in line.split()[1:] if "=" in field)
            try:
                current = float(fields["current_a"])
                frequency = float(fields["frequency_hz"])
            except (KeyError, ValueError):
                raise BenchError(f"unreadable model line: {line.strip()}")
            if not (math.isfinite(frequency) and frequency > 0):
                raise BenchError(f"model frequency is not positive: {line.strip()}")
            expected = currents[len(frequencies)] if len(frequencies) < len(currents) else None
            if expected is None or abs(current - expected) > 1e-6 * expected:
                raise BenchError(f"model line out of order: {line.strip()}")
            frequencies.append(frequency)
        elif line.startswith("points ="):
            try:
                total = int(line.split("=", 1)[1])
            except ValueError:
                raise BenchError(f"unreadable model line: {line.strip()}")
    if total is None:
        raise BenchError("the model run has no final 'points =' line")
    if total != len(currents) or len(frequencies) != len(currents):
        raise BenchError(f"the model gave {len(frequencies)} points (says {total}), "
                         f"{len(currents)} asked")
    return frequencies


def sweep_currents(points):
    step = (SWEEP_HIGH - SWEEP_LOW) / (points - 1)
    return [SWEEP_LOW + index * step for index in range(points)]


def linearity(currents, frequencies):
    """Largest deviation from the least-squares line, in % of the frequency at
    the highest current."""
    intercept, slope = fit_line(currents, frequencies)
    deviation = max(abs(frequency - (intercept + slope * current))
                    for current, frequency in zip(currents, frequencies))
    full_scale = frequencies[currents.index(max(currents))]
    return 100 * deviation / full_scale


def write_parameters(parameters, path):
    path.write_text("".join(f"{line}\n" for line in plusargs(parameters)))


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\+(\w+)=(\S+)", line.strip())
        if not match:
            raise BenchError(f"{path}: unreadable line: {line.strip()}")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: unreadable line: {line.strip()}")
    plusargs(parameters)
    return parameters


# Main

def parameter_figures(parameters, core_load):
    """Printed figures of the extracted parameters, in the units of the datasheet."""
    return [
        ("copy_gain_error_pct", 100 * (parameters["gain"] - 1)),
        ("copy_offset_pa", parameters["offset_a"] * 1e12),
        ("leak_pa", parameters["leak_a"] * 1e12),
        ("leak_pa_per_v", parameters["leak_a_per_v"] * 1e12),
        ("trip_mv", 1e3 * (parameters["vth"] - parameters["hyst_v"] / 2)),
        ("hyst_mv", parameters["hyst_v"] * 1e3),
        ("dead_ns", parameters["dead_s"] * 1e9),
        ("pulse_ns", parameters["pulse_s"] * 1e9),
        ("cint_pf", parameters["cint_f"] * 1e12),
        ("core_load_ff", core_load * 1e15),
        ("restart_mv", parameters["restart_v"] * 1e3),
    ]


def run(arguments=()):
    parser = argparse.ArgumentParser(description="Model bench of the Kimro channel.",
                                     allow_abbrev=False)
    parser.add_argument("--blocks", action="store_true",
                        help="block runs and the model sweep only, without the channel run")
    options = parser.parse_args(list(arguments))

    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError("$SIGNOFF_VDD is not a number")
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V, cells from {netlist}")

    # Point every deck at this corner's cells
    (directory / "model_cells.spice").write_text(
        "* Corner, cells and bench feeds of the model bench\n"
        f".include {header}\n.include {netlist}\n"
        f".include {ROOT / 'netlist' / 'channel.sp'}\n"
        f".include {BENCHES / 'references.sp'}\n"
        f".include {BENCHES / 'counter_dig.sp'}\n"
        '.model counter_cosim d_cosim simulation="ivlng" '
        f'sim_args=["{ROOT / "build" / "counter" / "kimro_counter.vvp"}"]\n')

    # Extract the parameters
    parameters, core_load = extract(directory)
    write_parameters(parameters, directory / "model_parameters.args")
    for name in PARAMETERS:
        say(f"{name} = {parameters[name]:.6g}")
    currents = sweep_currents(SWEEP_POINTS)

    # Sweep the model alone
    if options.blocks:
        say("model sweep, no channel run")
        frequencies = run_model(parameters, currents, directory)
        figures = [("linearity_pct_fs", linearity(currents, frequencies))]

    # Sweep the model and run the channel at 1 uA
    else:
        frequency, pin_current = channel_frequency(directory, vdd)
        model_frequencies = run_model(parameters, currents + [pin_current], directory)
        model_frequency = model_frequencies[-1]
        figures = [
            ("agree_pct", 100 * (model_frequency - frequency) / frequency),
            ("linearity_pct_fs", linearity(currents, model_frequencies[:-1])),
            ("f_model_1u_khz", model_frequency / 1e3),
            ("f_channel_1u_khz", frequency / 1e3),
        ]

    # Print
    for name, value in figures + parameter_figures(parameters, core_load):
        print(f"{name} = {value:.6g}")


def main():
    try:
        run(sys.argv[1:])
    except BenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
