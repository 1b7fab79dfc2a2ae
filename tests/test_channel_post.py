# Channel measurement tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "channel_post.py"

VDD = 1.2
VRST = 0.95
VTH = 0.65
CLOCK_PERIOD = 500e-9
WINDOW_CYCLES = 256
EDGE = 1e-9
US = 1e-6
NS = 1e-9

# The run starts with four resets from INT at 0.3 V and holds RST_N low from
# 4 to 6 us. At 100 nA the resets come every 59 us from 70 us until the
# photocurrent step to 1 uA at 220 us. RST_N is low again from 224 to 226 us.
# A reset at 232 us falls inside the 20 us of settling after the step, which
# the frequency must leave out, and the resets from 248 us come every 6 us.
# VALID at 356.6 us puts the counter's window at 227.6 to 355.6 us, which
# holds the 19 resets at 232 and from 248 to 350 us. The reset at 356 us falls
# inside the two latency cycles, so a missing or reversed latency shift
# counts 20.
RESET_START = 4 * US
RELEASE = 6 * US
STEP_TIME = 220 * US
SETTLE_TIME = 20 * US
COUNT_RESET = 224 * US
COUNT_RELEASE = 226 * US
END = 360 * US

STRONG_SETTLING = 232 * US
STRONG_PERIOD = 6 * US
STRONG_FIRST = 248 * US
VALID_RISE = 356.6 * US
RESETS_IN_WINDOW = 19

WEAK_PERIOD = 59 * US
WEAK_FIRST = 70 * US
WEAK_PULSES = 3

LOW_FIRST = 0.5 * US
LOW_PERIOD = 1 * US


def strong_rises(period=STRONG_PERIOD):
    count = int((END - 1 * US - STRONG_FIRST) / period) + 1
    return [STRONG_SETTLING] + [STRONG_FIRST + k * period for k in range(count)]


STRONG_PULSES = len(strong_rises())


def pulse_points(rises, widths):
    """Breakpoints of a PULSE train that crosses VDD/2 exactly at each edge."""
    points = [(0.0, 0.0)]
    for rise, width in zip(rises, widths):
        fall = rise + width

        # Start high when a pulse is already on at time zero
        if rise <= 0:
            points = [(0.0, VDD)]
        else:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points


def int_points(start, rises, widths, restarts_mv, short_ramp=None):
    """Breakpoints of INT, each ramp starting at VRST minus the restart error.
    The ramp ending at short_ramp stops 50 mV above VTH."""
    points = [(0.0, start)]
    for rise, width, restart in zip(rises, widths, restarts_mv):
        level = VRST - restart * 1e-3
        fall = rise + width
        bottom = VTH + 0.05 if short_ramp and abs(rise - short_ramp) < NS else VTH
        points += [(rise, bottom), (rise + 10 * NS, level), (fall, level)]
    return points


def reset_points():
    points = [(0.0, VDD)]
    for start, release in [(RESET_START, RELEASE), (COUNT_RESET, COUNT_RELEASE)]:
        points += [(start - EDGE / 2, VDD), (start + EDGE / 2, 0.0),
                   (release - EDGE / 2, 0.0), (release + EDGE / 2, VDD)]
    return points


def level_at(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def write_waves(path, end, signals):
    """Write signals (name: breakpoints) the way wrdata does, on one shared time column."""
    times = sorted({0.0, end} | {t for points in signals.values() for t, _ in points if t <= end})
    names = ["time"] + list(signals)
    lines = ["".join(f" {name:<15}" for name in names)]
    for moment in times:
        row = [moment] + [level_at(points, moment) for points in signals.values()]
        lines.append("".join(f" {value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def count_signals(count, valid_rise=VALID_RISE):
    """VALID and the count bits, with an earlier window of 2 resets at 100 nA
    that the second reset pulse clears."""
    early_rise = RELEASE + WINDOW_CYCLES * CLOCK_PERIOD + 2 * CLOCK_PERIOD

    def bit_points(early_high, late_high):
        return [(0.0, 0.0), (early_rise - 0.1 * NS, 0.0), (early_rise + 0.1 * NS, early_high),
                (COUNT_RESET - 0.1 * NS, early_high), (COUNT_RESET + 0.1 * NS, 0.0),
                (valid_rise - 0.1 * NS, 0.0), (valid_rise + 0.1 * NS, late_high)]

    signals = {"v(valid)": bit_points(VDD, VDD)}
    for bit in range(20):
        early_high = VDD if 2 >> bit & 1 else 0.0
        late_high = VDD if count >> bit & 1 else 0.0
        signals[f"v(c{bit})"] = bit_points(early_high, late_high)
    return signals


def make_run(folder, widths=None, restarts_mv=None, count=RESETS_IN_WINDOW,
             strong_period=STRONG_PERIOD, weak_pulses=WEAK_PULSES, low_pulses=4,
             valid_rise=VALID_RISE, low_first=LOW_FIRST, low_width=20 * NS,
             glitch=None, short_ramp=None):
    """Write chan.txt with known answers. glitch adds a PULSE with no reset
    on INT."""
    low = [low_first + k * LOW_PERIOD for k in range(low_pulses)]
    strong = strong_rises(strong_period)
    weak = [WEAK_FIRST + k * WEAK_PERIOD for k in range(weak_pulses)]
    widths = widths or [20 * NS] * len(strong)
    restarts_mv = restarts_mv or [0.05] * len(strong)
    assert len(widths) == len(strong) and len(restarts_mv) == len(strong)

    rises = low + weak + strong
    all_widths = [low_width] * len(low) + [20 * NS] * len(weak) + widths
    all_restarts = [0.0] * len(low) + [0.0] * len(weak) + restarts_mv
    pulses = sorted(rises + ([glitch] if glitch else []))
    pulse_widths = [all_widths[rises.index(rise)] if rise in rises else 20 * NS
                    for rise in pulses]
    signals = {"v(int)": int_points(0.3, rises, all_widths, all_restarts, short_ramp),
               "v(pulse)": pulse_points(pulses, pulse_widths),
               "v(rst_n)": reset_points()}
    signals.update(count_signals(count, valid_rise))
    write_waves(folder / "chan.txt", END, signals)


def run_post(folder, drop=(), step_time=STEP_TIME):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    for name in drop:
        environment.pop(name, None)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--vth", str(VTH), "--vrst", str(VRST),
         "--clk-period", str(CLOCK_PERIOD), "--window-cycles", str(WINDOW_CYCLES),
         "--step-time", str(step_time), "--settle-time", str(SETTLE_TIME)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def spread(worst_value, others, worst_first):
    """A list of 25 values with the worst one first or last."""
    values = [others[k % len(others)] for k in range(STRONG_PULSES - 1)]
    return [worst_value] + values if worst_first else values + [worst_value]


def set_column(path, column, value, since=0.0):
    """Hold one column of chan.txt at value from time since to the end."""
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    for row in rows[1:]:
        if float(row[0]) >= since:
            row[index] = f"{value:.8e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


# Known answers

def test_known_answers(tmp_path):
    make_run(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_1u_khz"] == pytest.approx(1e-3 / STRONG_PERIOD, rel=1e-5)
    assert figures["f_100n_khz"] == pytest.approx(1e-3 / WEAK_PERIOD, rel=1e-5)
    assert figures["ratio"] == pytest.approx(WEAK_PERIOD / STRONG_PERIOD, rel=1e-5)
    assert figures["count"] == RESETS_IN_WINDOW
    assert figures["resets_in_window"] == RESETS_IN_WINDOW
    assert figures["count_error"] == 0
    assert figures["pulse_ns"] == pytest.approx(20.0, abs=1e-3)
    assert figures["pulse_min_ns"] == pytest.approx(20.0, abs=1e-3)
    assert figures["restart_mv"] == pytest.approx(0.05, abs=1e-3)
    assert figures["lockup_resets"] == 4
    assert "read chan.txt" in result.stderr


def test_count_error_sign(tmp_path):
    make_run(tmp_path, count=RESETS_IN_WINDOW + 1)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["count"] == RESETS_IN_WINDOW + 1
    assert figures["count_error"] == 1


def test_latency_of_two_cycles(tmp_path):
    # VALID at 357.2 us puts the reset at 356 us 0.2 us inside the window's
    # end, so a latency of three cycles would leave it out.
    make_run(tmp_path, valid_rise=357.2 * US, count=RESETS_IN_WINDOW + 1)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["resets_in_window"] == RESETS_IN_WINDOW + 1
    assert figures["count_error"] == 0


def test_count_error_from_int_not_pulse(tmp_path):
    # A PULSE glitch at 300.5 us, inside the window, with no reset on INT.
    # The counter counts it, so the count error must show it.
    make_run(tmp_path, count=RESETS_IN_WINDOW + 1, glitch=300.5 * US)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["resets_in_window"] == RESETS_IN_WINDOW
    assert figures["count_error"] == 1


def test_ramp_short_of_vth_is_no_reset(tmp_path):
    # The ramp ending at 302 us stops at 0.7 V, 50 mV above VTH
    make_run(tmp_path, short_ramp=302 * US)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["resets_in_window"] == RESETS_IN_WINDOW - 1
    assert figures["count_error"] == 1


@pytest.mark.parametrize("worst_first", [True, False])
def test_widest_and_narrowest_pulse(tmp_path, worst_first):
    widths = ([20 * NS, 24 * NS, 18 * NS] * STRONG_PULSES)[:STRONG_PULSES - 2]
    widths = [28 * NS] + widths + [16 * NS] if worst_first else [16 * NS] + widths + [28 * NS]
    make_run(tmp_path, widths=widths)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pulse_ns"] == pytest.approx(28.0, abs=1e-3)
    assert figures["pulse_min_ns"] == pytest.approx(16.0, abs=1e-3)


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("worst_value, others", [(-0.5, [0.3, -0.1, 0.2]),
                                                  (0.5, [-0.3, 0.1, -0.2])])
def test_worst_restart(tmp_path, worst_first, worst_value, others):
    make_run(tmp_path, restarts_mv=spread(worst_value, others, worst_first))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["restart_mv"] == pytest.approx(worst_value, abs=0.01)


@pytest.mark.parametrize("low_first, low_width, resets", [
    (0.0, 30 * NS, 1),      # latch set by the operating point, then cleared
    (0.0, 5 * US, 0),       # PULSE stuck high through the whole run
    (0.5 * US, 20 * NS, 1)])
def test_lockup_counts_finished_resets(tmp_path, low_first, low_width, resets):
    make_run(tmp_path, low_pulses=1, low_first=low_first, low_width=low_width)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["lockup_resets"] == resets


# Figures left out

def test_dead_channel_gives_no_count_error(tmp_path):
    make_run(tmp_path, strong_period=20 * US, count=7)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["resets_in_window"] == 7
    assert figures["count"] == 7
    assert "count_error" not in figures
    assert "count_error" in result.stderr


def test_too_few_edges_gives_no_frequency(tmp_path):
    make_run(tmp_path, weak_pulses=2, low_pulses=0)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "f_100n_khz" not in figures
    assert "ratio" not in figures
    assert "f_1u_khz" in figures
    assert figures["lockup_resets"] == 0
    assert "f_100n_khz" in result.stderr


def test_unknown_count_bit_gives_no_count(tmp_path):
    make_run(tmp_path)
    set_column(tmp_path / "chan.txt", "v(c3)", VDD / 2, since=VALID_RISE)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "count" not in figures
    assert "count_error" not in figures
    assert "c3" in result.stderr


# Bad input

def test_missing_file_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures
    assert "Traceback" not in result.stderr
    assert "chan.txt" in result.stderr


@pytest.mark.parametrize("column", ["v(c7)", "v(valid)", "v(pulse)", "v(rst_n)"])
def test_missing_column_fails(tmp_path, column):
    make_run(tmp_path)
    path = tmp_path / "chan.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    path.write_text("\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures
    assert "Traceback" not in result.stderr
    assert column in result.stderr


@pytest.mark.parametrize("damage", ["text", "short", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    make_run(tmp_path)
    path = tmp_path / "chan.txt"
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "text":
        lines[middle] = lines[middle].replace("e-", "x-", 1)
    elif damage == "short":
        fields = lines[middle].split()
        lines[middle] = " ".join(fields[:1] + fields[2:])
    else:
        lines = []
    path.write_text("\n".join(lines))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures
    assert "Traceback" not in result.stderr
    assert "chan.txt" in result.stderr


@pytest.mark.parametrize("step_time", [2 * US, 345 * US])
def test_step_outside_the_run_fails(tmp_path, step_time):
    make_run(tmp_path)
    result, figures = run_post(tmp_path, step_time=step_time)
    assert result.returncode != 0
    assert not figures
    assert "step" in result.stderr


def test_missing_reset_pulse_fails(tmp_path):
    make_run(tmp_path)
    set_column(tmp_path / "chan.txt", "v(rst_n)", VDD)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures
    assert "RST_N" in result.stderr


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment_fails(tmp_path, variable):
    make_run(tmp_path)
    result, figures = run_post(tmp_path, drop=[variable])
    assert result.returncode != 0
    assert not figures
    assert "Traceback" not in result.stderr
    assert variable in result.stderr
