#!/usr/bin/env python3
# Kimro channel measurements

import argparse
import os
import sys
from array import array
from bisect import bisect_right

# A reset is counted on the second clk edge after the edge that first
# samples its toggle, so the counter's window, seen in PULSE time, ends two
# clock periods before VALID rises. VALID also lags its clk edge by about
# 1.3 ns of bridge delay, which is left in because the count limit allows
# one reset at a window edge.
SYNC_LATENCY_CYCLES = 2

# INT ramps at I/C_int as soon as the switch opens (0.05 mV/ns at 1 uA), so
# a single sample after the opening would read ramp as restart error. The
# ramp is taken at two points once the switch's kick has settled and
# extrapolated back to the PULSE falling edge.
RESTART_EARLY = 5e-9
RESTART_LATE = 20e-9

# Read the count half a clock period after VALID rises, well clear of the
# bridge delay on either side of the clk edge that updates it
COUNT_READ_DELAY = 0.5

# Treat count bits this close to VDD/2 as unknown (fraction of VDD)
UNKNOWN_BAND = 0.1

# Count a reset on INT when it comes within this of VTH and then returns
# within this of VRST. The comparator trips a few mV either side of VTH, so
# a strict crossing of VTH would miss resets.
RESET_BAND = 0.02

COUNT_BITS = 20
MIN_EDGES_FOR_FREQUENCY = 3
MIN_RESETS_FOR_COUNT = 10


class InputError(Exception):
    pass


def note(message):
    print(message, file=sys.stderr, flush=True)


def read_waves(path, wanted):
    """Return the wanted columns of a wrdata file by name."""
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise InputError(f"{name}: file not found in {os.path.dirname(path)}")

    header = None
    waves = {column: array("d") for column in wanted}
    last_time = None
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # Take the column names from the first line
            if header is None:
                header = [field.lower() for field in fields]
                missing = [column for column in wanted if column not in header]
                if missing:
                    raise InputError(f"{name}: missing column(s) {', '.join(missing)}")
                index = {column: header.index(column) for column in wanted}
                continue

            # Parse every field so that a garbled row anywhere is caught
            if len(fields) != len(header):
                raise InputError(f"{name}: line {line_number} has {len(fields)} fields, "
                                 f"the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{name}: line {line_number} is not numeric: "
                                 f"{line.strip()[:60]}")
            if any(value != value for value in values):
                raise InputError(f"{name}: line {line_number} holds NaN")
            time = values[index["time"]]
            if last_time is not None and time < last_time:
                raise InputError(f"{name}: time runs backwards at line {line_number}")
            last_time = time
            for column in wanted:
                waves[column].append(values[index[column]])

    if header is None:
        raise InputError(f"{name}: file is empty")
    if last_time is None:
        raise InputError(f"{name}: no data rows")
    note(f"read {name}: {len(waves['time'])} rows, {len(header)} columns")
    return waves


def crossings(time, values, threshold):
    """Return the rising and falling crossing times of threshold."""
    rising = []
    falling = []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if (before > threshold) == (after > threshold):
            continue
        fraction = (threshold - before) / (after - before)
        moment = time[k - 1] + fraction * (time[k] - time[k - 1])
        (rising if after > threshold else falling).append(moment)
    return rising, falling


def sample(time, values, moment):
    """Interpolate values at moment, or None outside the run."""
    if moment < time[0] or moment > time[-1]:
        return None
    high = min(max(bisect_right(time, moment), 1), len(time) - 1)
    low = max(high - 1, 0)
    if time[high] == time[low]:
        return values[high]
    fraction = (moment - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def int_resets(time, values, vth, vrst):
    """Return the moments at which INT is reset, seen on INT alone.

    A reset is a ramp that reaches VTH (within RESET_BAND) followed by a
    return to VRST (within RESET_BAND). Its moment is the rising crossing of
    the level halfway between them.
    """
    middle = (vth + vrst) / 2
    low_seen = False
    moment = None
    resets = []
    for k in range(1, len(values)):
        level = values[k]
        if level <= vth + RESET_BAND:
            low_seen = True
            moment = None
        elif low_seen and moment is None and values[k - 1] < middle <= level:
            fraction = (middle - values[k - 1]) / (level - values[k - 1])
            moment = time[k - 1] + fraction * (time[k] - time[k - 1])
        if moment is not None and level >= vrst - RESET_BAND:
            resets.append(moment)
            low_seen = False
            moment = None
    return resets


def mean_frequency(rising, label):
    if len(rising) < MIN_EDGES_FOR_FREQUENCY:
        note(f"{label}: {len(rising)} PULSE rising edge(s), "
             f"at least {MIN_EDGES_FOR_FREQUENCY} are needed for a frequency")
        return None
    period = (rising[-1] - rising[0]) / (len(rising) - 1)
    return 1.0 / period


def worst(values):
    """Return the value largest in magnitude, sign kept."""
    return max(values, key=abs)


def read_count(waves, vdd, moment):
    """Return the count sampled at moment, or None with a note."""
    count = 0
    for bit in range(COUNT_BITS):
        level = sample(waves["time"], waves[f"v(c{bit})"], moment)
        if level is None:
            note("count: the run ends before the count can be read")
            return None
        if abs(level - vdd / 2) < UNKNOWN_BAND * vdd:
            note(f"count: bit c{bit} is unknown ({level:.3f} V)")
            return None
        if level > vdd / 2:
            count += 1 << bit
    return count


def measure(folder, vdd, vth, vrst, clock_period, window_cycles, step_time, settle_time):
    figures = {}
    threshold = vdd / 2
    count_columns = [f"v(c{bit})" for bit in range(COUNT_BITS)]

    # Read the run
    waves = read_waves(os.path.join(folder, "chan.txt"),
                       ["time", "v(int)", "v(pulse)", "v(rst_n)", "v(valid)"] + count_columns)
    time = waves["time"]

    # Split the run at the reset pulses and the photocurrent step
    reset_rising, reset_falling = crossings(time, waves["v(rst_n)"], threshold)
    if not reset_falling:
        raise InputError("chan.txt: RST_N never falls, so the run from INT at 0.3 V has no end")
    reset_start = reset_falling[0]
    releases = [moment for moment in reset_rising if moment > reset_start]
    if not releases:
        raise InputError("chan.txt: RST_N is never released after its reset pulse")
    release = releases[0]
    if not release < step_time < step_time + settle_time < time[-1]:
        raise InputError(f"chan.txt: the photocurrent step at {step_time:g} s and its "
                         f"settling time of {settle_time:g} s do not fit in the run "
                         f"after release ({release:g} to {time[-1]:g} s)")

    # Find the PULSE edges of each part
    rising, falling = crossings(time, waves["v(pulse)"], threshold)

    # Count finished resets in the run from INT at 0.3 V. The operating point
    # may already hold the latch set at time zero, so falling edges are
    # counted, and a PULSE stuck high counts none.
    low_resets = sum(1 for moment in falling if moment < reset_start)

    weak_rising = [moment for moment in rising if release < moment <= step_time]
    strong_start = max(step_time + settle_time, releases[-1])
    strong_rising = [moment for moment in rising if moment > strong_start]
    falling = [moment for moment in falling if moment > release]
    rising = [moment for moment in rising if moment > release]

    # Measure the reset frequencies
    f_strong = mean_frequency(strong_rising, "f_1u_khz")
    f_weak = mean_frequency(weak_rising, "f_100n_khz")
    if f_strong is not None:
        figures["f_1u_khz"] = f_strong / 1e3
    if f_weak is not None:
        figures["f_100n_khz"] = f_weak / 1e3
    if f_strong is not None and f_weak is not None:
        figures["ratio"] = f_strong / f_weak
    else:
        note("ratio: needs both frequencies")

    # Compare the count with the resets that INT shows in the window after
    # the last release. PULSE also clocks the counter, so a fault on PULSE
    # must not reach both sides.
    resets_on_int = int_resets(time, waves["v(int)"], vth, vrst)
    valid_rising, _ = crossings(time, waves["v(valid)"], threshold)
    valid_rising = [moment for moment in valid_rising if moment > releases[-1]]
    window = window_cycles * clock_period
    if valid_rising:
        window_end = valid_rising[0] - SYNC_LATENCY_CYCLES * clock_period
        window_start = window_end - window
        resets = sum(1 for moment in resets_on_int if window_start < moment <= window_end)
        figures["resets_in_window"] = resets
        count = read_count(waves, vdd, valid_rising[0] + COUNT_READ_DELAY * clock_period)
        if count is not None:
            figures["count"] = count
            if resets >= MIN_RESETS_FOR_COUNT:
                figures["count_error"] = count - resets
            else:
                note(f"count_error: {resets} reset(s) in the window, "
                     f"at least {MIN_RESETS_FOR_COUNT} are needed")
    else:
        note("count: VALID never rises after the last release of RST_N")

    # Measure complete pulses
    widths = []
    for rise in rising:
        later = [fall for fall in falling if fall > rise]
        if later:
            widths.append(later[0] - rise)
    if widths:
        figures["pulse_ns"] = max(widths) * 1e9
        figures["pulse_min_ns"] = min(widths) * 1e9
    else:
        note("pulse_ns: no complete PULSE after release")

    # Measure where each ramp starts, at the PULSE falling edge
    errors = []
    for fall in falling:
        early = sample(time, waves["v(int)"], fall + RESTART_EARLY)
        late = sample(time, waves["v(int)"], fall + RESTART_LATE)
        if early is not None and late is not None:
            slope = (late - early) / (RESTART_LATE - RESTART_EARLY)
            errors.append(vrst - (early - slope * RESTART_EARLY))
    if errors:
        figures["restart_mv"] = worst(errors) * 1e3
    else:
        note("restart_mv: no PULSE falling edge with INT data after it")

    figures["lockup_resets"] = low_resets
    return figures


def run_environment():
    """Return the run folder and the supply that signoff gives, or (None, None)."""
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder:
        note("error: SIGNOFF_DIR is not set")
        return None, None
    if not supply:
        note("error: SIGNOFF_VDD is not set")
        return None, None
    try:
        return folder, float(supply)
    except ValueError:
        note(f"error: SIGNOFF_VDD is not a number: {supply}")
        return None, None


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Measure the Kimro channel runs.")
    parser.add_argument("--vth", type=float, required=True, help="comparator threshold (V)")
    parser.add_argument("--vrst", type=float, required=True, help="reset level (V)")
    parser.add_argument("--clk-period", type=float, required=True, help="CLK period (s)")
    parser.add_argument("--window-cycles", type=int, required=True,
                        help="CLK cycles in one counter window")
    parser.add_argument("--step-time", type=float, required=True,
                        help="time at which the photocurrent rises from 100 nA to 1 uA (s)")
    parser.add_argument("--settle-time", type=float, required=True,
                        help="time after the step before 1 uA resets are measured (s)")
    arguments = parser.parse_args()

    folder, vdd = run_environment()
    if folder is None:
        return 2
    if (vdd <= 0 or arguments.clk_period <= 0 or arguments.window_cycles <= 0
            or arguments.settle_time < 0 or not 0 < arguments.vth < arguments.vrst):
        note("error: VDD, the clock period and the window must be positive, "
             "the settling time not negative, and VTH between 0 and VRST")
        return 2

    try:
        figures = measure(folder, vdd, arguments.vth, arguments.vrst, arguments.clk_period,
                          arguments.window_cycles, arguments.step_time,
                          arguments.settle_time)
    except InputError as error:
        note(f"error: {error}")
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
