#!/usr/bin/env python3
# Kimro loop gains on the core netlist

import math
import os
import sys
from pathlib import Path

import loop_netlist
from loop_netlist import NetlistError, core_instance
from spice_run import BenchError, environment, run_ngspice

CELL = "kimro_core"
OPENED_CELL = "kimro_core_open"

# Nets that locate the openings, as named in a flat extraction (x1/n is x1_n)
FOLLOWER_GATE = "Xamp_in_N"
SUPPLY = "VDD"
DRIVEN = "G"
OUTPUT_GATE = "K"
DRIVEN_NEW = "loop_g_drive"
GATE_NEW = "loop_k_load"

PHOTOCURRENTS = ["10n", "2u"]
OPERATING_NETS = ["IN", "G", "K", "Y2"]
OPERATING_TOLERANCE = 0.1e-3
LOW_FREQUENCY = 0.01
SWEEP_POINTS = 20

# Hold of each operating point by a transient that starts from it, as in the
# copy bench: IN within 0.1 mV and the copy within 0.05 % or 5 pA from 100 us on
HOLD_TIME = "200u"
HOLD_FROM = "100u"
HOLD_IN_V = 0.1e-3
HOLD_COPY_SHARE = 0.05e-2
HOLD_COPY_A = 5e-12

BENCH = """
* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u

* photodiode and shunt
IPD vdd in 10n
CPD vdd in 20p
RPD vdd in 1G

* reset released through a driver resistance
VRST rst_src 0 {vdd}
RRST rst_src rst_n 1k

* integrator node held at the output level
VOUT out 0 {vout}

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6
"""

# Solver options of both the closed reference and the opened copy
SOLVER_OPTIONS = ".options method=gear reltol=1e-4"

# Probe of each loop: name suffix, driver node, load node
LOOPS = {
    "in": ("input", DRIVEN_NEW.lower(), DRIVEN.lower()),
    "out": ("output", OUTPUT_GATE.lower(), GATE_NEW.lower()),
}

# Each loop takes a run with the voltage probe and a run with the current
# probe. With driver node x, load node y, probe current i from x to y:
#   Zd = v2/(i1 v2 - vy1 (i2 - 1)), Zl = vy1/i1, K = vx1/vy1 + Zd i1/vy1
#   loop gain = -K Zl/(Zl + Zd), positive at DC for negative feedback
LOOP_GAIN = """
alter @vp{loop}[acmag] = 1
ac {sweep}
set run_v = $curplot
alter @vp{loop}[acmag] = 0
alter @ip{loop}[acmag] = 1
ac {sweep}
alter @ip{loop}[acmag] = 0
let vx1 = {{$run_v}}.v({driver})
let vy1 = {{$run_v}}.v({load})
let i1 = -{{$run_v}}.i(vp{loop})
let v2 = v({driver})
let i2 = -i(vp{loop})
let zd = v2/(i1*v2 - vy1*(i2-1))
let zl = vy1/i1
let k = vx1/vy1 + zd*i1/vy1
let gain = -k*zl/(zl+zd)
let gain_db = db(gain)
let phase = 180 + 180/pi*cph(gain)
"""

# Hold check: the transient's first point is the operating point, and its
# extremes from HOLD_FROM on must stay beside it
HOLD_RUN = """
tran 4u {time}
let copy = -i(vout)
{point}
unlet in_low in_high copy_low copy_high
meas tran in_low min v(in) from={start} to={time}
meas tran in_high max v(in) from={start} to={time}
meas tran copy_low min copy from={start} to={time}
meas tran copy_high max copy from={start} to={time}
echo "hold {current} $&in_low $&in_high $&copy_low $&copy_high"
"""


def say(text):
    print(f"loop: {text}", flush=True)


# Deck text

def operating_block(nodes, label, source, index=""):
    lines = []
    for net in OPERATING_NETS:
        lines.append(f"let op_{net.lower()} = v({nodes[net]}){index}")
    lines.append(f"let op_copy = -i(vout){index}")
    values = " ".join(f"$&op_{net.lower()}" for net in OPERATING_NETS)
    lines.append(f'echo "operating point {source} {label} {values} $&op_copy"')
    return lines


def opened_circuit(header, netlist, ports):
    lines = [
        "Kimro core, loops opened",
        f".include {header}",
        f".include {netlist}",
        BENCH,
        core_instance(ports, OPENED_CELL, [DRIVEN, DRIVEN_NEW, OUTPUT_GATE, GATE_NEW]),
        "",
        "* input probe between the follower and G, output probe between A2 and the gate of M3",
        "* Both are 0 V and 0 A at DC and in the transient, so the loops stay closed there.",
    ]
    for loop, (_, driver, load) in LOOPS.items():
        lines.append(f"VP{loop.upper()} {load} {driver} dc 0 ac 0")
        lines.append(f"IP{loop.upper()} 0 {driver} dc 0 ac 0")
    lines += ["", SOLVER_OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, ports, opened_path):
    """One session: the netlist as given, then its opened copy from opened_path."""
    closed_nodes = {net: f"xcore.{net.lower()}" for net in OPERATING_NETS}
    closed_nodes["IN"] = "in"
    nodes = dict(closed_nodes)
    nodes.update({DRIVEN: DRIVEN.lower(), OUTPUT_GATE: OUTPUT_GATE.lower()})
    saved = [f"v({node})" for node in nodes.values()]
    saved += [f"v({DRIVEN_NEW.lower()})", f"v({GATE_NEW.lower()})", "i(vpin)", "i(vpout)", "i(vout)"]
    lines = [
        "Kimro core loop gains",
        f".include {header}",
        f".include {netlist}",
        BENCH,
        core_instance(ports, CELL),
        "",
        "* same tolerances as the opened copy, so that both points can agree to 0.1 mV",
        SOLVER_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* closed reference from the netlist as given",
        "foreach photocurrent " + " ".join(PHOTOCURRENTS),
        "alter ipd dc=$photocurrent",
        "op",
        *operating_block(closed_nodes, "$photocurrent", "closed"),
        "end",
        "",
        "* opened copy",
        f"source {opened_path.name}",
        "save " + " ".join(saved),
    ]
    # Sweep from the low-frequency point at the same density. Every ac run
    # repeats the operating point (about 1200 iterations of gmin stepping),
    # which costs more than the decades below 1 kHz.
    sweep = f"dec {SWEEP_POINTS} {LOW_FREQUENCY:g} 100meg"
    for current in PHOTOCURRENTS:
        point = "\n".join(operating_block(nodes, current, "opened", "[0]"))
        lines += ["", f'echo "loop: photocurrent {current}"', f"alter ipd dc={current}",
                  HOLD_RUN.format(current=current, time=HOLD_TIME, start=HOLD_FROM, point=point)]
        for loop, (title, driver, load) in LOOPS.items():
            lines += [f"* {title} loop at {current}",
                      LOOP_GAIN.format(loop=loop, driver=driver, load=load, sweep=sweep),
                      f"wrdata gain_{loop}_{current}.txt gain_db phase"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Simulation

def simulate(deck, directory, name):
    deck_path = directory / f"{name}.sp"
    deck_path.write_text(deck)
    return run_ngspice(deck_path)


def log_rows(log_text, key, width):
    """Rows of the log that start with the words of key, as label and floats."""
    rows = {}
    for line in log_text.splitlines():
        words = line.split()
        if words[:len(key)] != key:
            continue
        fields = words[len(key):]
        try:
            values = [float(word) for word in fields[1:]]
        except ValueError:
            raise BenchError(f"unreadable line in the loop run: {line}")
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise BenchError(f"unreadable line in the loop run: {line}")
        rows[fields[0]] = values
    return rows


def operating_points(log_text, source):
    rows = log_rows(log_text, ["operating", "point", source], len(OPERATING_NETS) + 1)
    missing = [current for current in PHOTOCURRENTS if current not in rows]
    if missing:
        raise BenchError(f"the {source} run gave no operating point at {', '.join(missing)}")
    points = {}
    for current, values in rows.items():
        points[current] = dict(zip(OPERATING_NETS + ["copy"], values))
    return points


def check_holds(log_text, points):
    """Each opened point must hold through its transient, else it is no state of the part."""
    holds = log_rows(log_text, ["hold"], 4)
    for current in PHOTOCURRENTS:
        if current not in holds:
            raise BenchError(f"no hold transient at {current}")
        in_low, in_high, copy_low, copy_high = holds[current]
        point = points[current]
        in_moved = max(abs(in_low - point["IN"]), abs(in_high - point["IN"]))
        copy_moved = max(abs(copy_low - point["copy"]), abs(copy_high - point["copy"]))
        copy_allowed = max(HOLD_COPY_SHARE * abs(point["copy"]), HOLD_COPY_A)
        if not (in_moved <= HOLD_IN_V and copy_moved <= copy_allowed):
            raise BenchError(
                f"the operating point at {current} is not held by a {HOLD_TIME}s transient "
                f"from it: IN moves {in_moved * 1e3:.4g} mV and the copy {copy_moved * 1e12:.4g} pA "
                f"from {HOLD_FROM}s on, so it is no state that the part reaches")
        say(f"operating point at {current} held by a {HOLD_TIME}s transient from it "
            f"(IN within {in_moved * 1e6:.3g} uV, copy within {copy_moved * 1e12:.3g} pA)")


def compare_operating_points(closed, opened):
    for current in PHOTOCURRENTS:
        for net in OPERATING_NETS:
            difference = opened[current][net] - closed[current][net]
            if not abs(difference) <= OPERATING_TOLERANCE:
                raise BenchError(
                    f"V({net}) at {current} is {opened[current][net]:.6f} V opened and "
                    f"{closed[current][net]:.6f} V closed, more than "
                    f"{OPERATING_TOLERANCE * 1e3:g} mV apart")
        values = ", ".join(f"{net} {closed[current][net]:.4f}" for net in OPERATING_NETS)
        say(f"operating point at {current} equal opened and closed ({values} V)")


# Measurement

def read_gain(path):
    if not path.exists():
        raise BenchError(f"no loop gain data in {path}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"unreadable line in {path}: {line}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"unreadable line in {path}: {line}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"too few points in {path}")
    frequencies, gain_db, phase = (list(column) for column in zip(*rows))
    return frequencies, gain_db, phase


def crossover(frequencies, gain_db, phase):
    """Last 0 dB crossing of the loop gain and the phase margin there, interpolated linearly."""
    if len(frequencies) != len(gain_db) or len(frequencies) != len(phase) or len(frequencies) < 2:
        raise BenchError("loop gain data of unequal or too short columns")
    for index in range(len(gain_db) - 2, -1, -1):
        before, after = gain_db[index], gain_db[index + 1]
        if (before >= 0) != (after >= 0):
            fraction = before / (before - after)
            frequency = frequencies[index] + fraction * (frequencies[index + 1] - frequencies[index])
            margin = phase[index] + fraction * (phase[index + 1] - phase[index])
            return frequency, margin
    raise BenchError("the loop gain never crosses 0 dB")


# Main

def run():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    directory = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vout = os.environ.get("SIGNOFF_VOUT", "?")
    say(f"corner {corner}, vout {vout} V, netlist {netlist_path}")

    # Clear the data of an earlier run
    for stale in directory.glob("gain_*.txt"):
        stale.unlink()

    # Flatten and open the core
    kit = loop_netlist.kit_subcircuits()
    parsed = loop_netlist.parse(netlist_path.read_text(), kit)
    circuit = loop_netlist.flatten(parsed, CELL, kit)
    say(f"{CELL} flattened to {len(circuit.elements)} devices")
    missing = [net for net in OPERATING_NETS if net.lower() not in circuit.nets()]
    if missing:
        raise NetlistError(f"net {', '.join(missing)} is not in {CELL}")
    opened, openings = loop_netlist.open_loops(
        circuit, FOLLOWER_GATE, SUPPLY, DRIVEN, OUTPUT_GATE, DRIVEN_NEW, GATE_NEW, OPENED_CELL)
    for title in ("input", "output"):
        opening = openings[title]
        places = ", ".join(f"{device.name} (line {device.line})" for device in opening.devices)
        say(f"{title} loop opened at {places}, probe from {opening.driver} to {opening.load}")
    opened_path = directory / "core_open.spice"
    opened_path.write_text(f"* {CELL} with both loops opened for the loop bench\n" + opened.text())

    # Take the closed reference from the netlist as given, unless ngspice
    # can't read it as it is
    closed_path = netlist_path
    if circuit.rewritten:
        closed_path = directory / "core_closed.spice"
        closed_path.write_text(circuit.text())
        say(f"{len(circuit.rewritten)} M lines of kit subcircuits written as X lines, "
            f"closed reference from {closed_path.name}")

    # Simulate closed and opened in one session
    circuit_path = directory / "opened.cir"
    circuit_path.write_text(opened_circuit(header, opened_path, circuit.ports))
    say("operating points closed and opened, hold transients and loop gains")
    log_text = simulate(loop_deck(header, closed_path, circuit.ports, circuit_path), directory, "loop")
    opened_points = operating_points(log_text, "opened")
    compare_operating_points(operating_points(log_text, "closed"), opened_points)
    check_holds(log_text, opened_points)

    # Measure each loop
    figures = []
    for current in PHOTOCURRENTS:
        for loop, (title, _, _) in LOOPS.items():
            frequencies, gain_db, phase = read_gain(directory / f"gain_{loop}_{current}.txt")
            if abs(frequencies[0] - LOW_FREQUENCY) > 1e-6 * LOW_FREQUENCY:
                raise BenchError(f"the {title} loop run starts at {frequencies[0]} Hz")
            frequency, margin = crossover(frequencies, gain_db, phase)
            low = gain_db[0]
            say(f"{title} loop at {current}: {low:.1f} dB at {LOW_FREQUENCY:g} Hz, "
                f"crossover {frequency / 1e3:.2f} kHz, margin {margin:.2f} deg")
            figures += [(f"pm_{loop}_{current}", margin),
                        (f"fc_{loop}_{current}_khz", frequency / 1e3),
                        (f"gain_{loop}_{current}_db", low)]

    # Print the figures
    for name, value in figures:
        print(f"{name} = {value:.5g}")


def main():
    try:
        run()
    except (BenchError, NetlistError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
