#!/usr/bin/env python3
# Kimro edge detector margins on the core netlist

import math
import os
import sys
from pathlib import Path

import loop_netlist
from loop_netlist import Circuit, Element, NetlistError, core_instance
from spice_run import BenchError, environment, run_ngspice

CELL = "kimro_core"
PROBED_CELL = "kimro_core_detector"

# Nets as named in a flat extraction (x1/n is x1_n)
SUPPLY = "VDD"
GROUND = "VSS"
DRIVEN = "G"
GAIN_NODE = "Xamp_in_N"
REFERENCE = "VREF"
PULL_UP_GATE = "ZU"
PULL_DOWN_GATE = "ZN"
DETECTOR_TAILS = ["Xamp_in_SU", "Xamp_in_SD"]

# New nets of the probed copy
PULL_UP_NEW = "det_pull_up"
PULL_DOWN_NEW = "det_pull_down"
REFERENCE_NEW = "det_ref"

# Nets that the probed copy adds to the core's ports, in port order
BROUGHT_OUT = [DRIVEN, GAIN_NODE, REFERENCE, PULL_UP_NEW, PULL_DOWN_NEW, REFERENCE_NEW]

PHOTOCURRENTS = ["10n", "2u"]
SWEEP_V = 0.1
SWEEP_STEP = 0.001
ONSET = 0.01

BENCH = """
* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode and shunt
IPD vdd in 10n
CPD vdd in 20p
RPD vdd in 1G

* reset released through a driver resistance
VRST rst_src 0 {vdd}
RRST rst_src rst_n 1k

* integrator node held mid-range
VOUT out 0 0.8

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

* ammeters in the pull devices' drains
VPU det_pull_up g 0
VPD det_pull_down g 0

* detector reference, VREF moved by the sweep
EREF ref_copy 0 vref 0 1
VDELTA det_ref ref_copy 0

* Hold G, N and IN through 1 kOhm once the loop has settled. The holds
* start open at 1 POhm. A stiffer hold stops the sweep from converging
* at the tolerances of the operating point.
VGH g_hold 0 0.3
RGH g_hold g 1e15
VNH n_hold 0 0.6
RNH n_hold xamp_in_n 1e15
VINH in_hold 0 0.6
RINH in_hold in 1e15
"""

POINT = """
* {current}: loop closed
echo "detector: photocurrent {current}"
alter ipd dc={current}
alter rgh 1e15
alter rnh 1e15
alter rinh 1e15
alter vdelta dc=0
op
let offset_mv = 1e3*(v(in)-v(vref))
let up_na = 1e9*i(vpu)
let down_na = -1e9*i(vpd)
echo "rest {current} $&offset_mv $&up_na $&down_na"

* {current}: loop held at rest, reference swept both ways
alter vgh dc=$&v(g)
alter vnh dc=$&v(xamp_in_n)
alter vinh dc=$&v(in)
alter rgh 1k
alter rnh 1k
alter rinh 1k
dc vdelta 0 {low} {step_down}
let input_mv = 1e3*(v(in)-v(det_ref))
let up_na = 1e9*i(vpu)
let down_na = -1e9*i(vpd)
wrdata sweep_up_{current}.txt input_mv up_na down_na
dc vdelta 0 {high} {step}
let input_mv = 1e3*(v(in)-v(det_ref))
let up_na = 1e9*i(vpu)
let down_na = -1e9*i(vpd)
wrdata sweep_down_{current}.txt input_mv up_na down_na
"""


def say(text):
    print(f"detector: {text}", flush=True)


# Netlist

def probed_core(circuit):
    """Copy of the flat core with ammeter nets in the pull drains and the detectors' own reference."""
    nets = circuit.nets()
    for name in (DRIVEN, GAIN_NODE, REFERENCE, PULL_UP_GATE, PULL_DOWN_GATE, SUPPLY, GROUND,
                 *DETECTOR_TAILS):
        if name.lower() not in nets:
            raise NetlistError(f"net {name} is not in {circuit.name}")
    for name in (PULL_UP_NEW, PULL_DOWN_NEW, REFERENCE_NEW):
        if name.lower() in nets:
            raise NetlistError(f"net {name} is already in {circuit.name}")

    driven, supply, ground = DRIVEN.lower(), SUPPLY.lower(), GROUND.lower()
    tails = {tail.lower() for tail in DETECTOR_TAILS}
    found = {"pull-up": [], "pull-down": [], "reference": []}
    elements = []
    for element in circuit.elements:
        copy = Element(element.name, element.nodes, element.tail, element.line)
        if loop_netlist.is_mos(element):
            drain, gate, source = (node.lower() for node in element.nodes[:3])
            channel = {drain, source}
            kind = loop_netlist.polarity(element)

            # Move the pull devices' terminal on G
            if kind == "p" and gate == PULL_UP_GATE.lower() and channel == {supply, driven}:
                copy.nodes[0 if drain == driven else 2] = PULL_UP_NEW
                found["pull-up"].append(copy)
            elif kind == "n" and gate == PULL_DOWN_GATE.lower() and channel == {ground, driven}:
                copy.nodes[0 if drain == driven else 2] = PULL_DOWN_NEW
                found["pull-down"].append(copy)

            # Move the detector pairs' gates off VREF
            elif kind == "n" and gate == REFERENCE.lower() and channel & tails:
                copy.nodes[1] = REFERENCE_NEW
                found["reference"].append(copy)
        elements.append(copy)

    for what, devices in found.items():
        if not devices:
            raise NetlistError(f"no {what} device found in {circuit.name}")
    reached = set()
    for device in found["reference"]:
        reached.update(node.lower() for node in (device.nodes[0], device.nodes[2]))
    if not tails <= reached:
        raise NetlistError("the reference gates do not reach both detector tails")

    return Circuit(PROBED_CELL, circuit.ports + BROUGHT_OUT, elements, circuit.cards), found


def deck(header, netlist, ports, currents=PHOTOCURRENTS):
    lines = ["Kimro edge detector margins",
             f".include {header}",
             f".include {netlist}",
             BENCH,
             core_instance(ports, PROBED_CELL, BROUGHT_OUT),
             "",
             ".control",
             "set num_threads=1",
             "option reltol=1e-4 abstol=1e-12",
             "set numdgt=10",
             "set wr_singlescale",
             "set wr_vecnames"]
    for current in currents:
        lines.append(POINT.format(current=current, low=-SWEEP_V, high=SWEEP_V,
                                  step=SWEEP_STEP, step_down=-SWEEP_STEP))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurement

def read_rest(log_text, currents=PHOTOCURRENTS):
    """Rest offset (mV) and rest pull currents (nA) at each photocurrent, from the closed loop."""
    rest = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "rest":
            continue
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise BenchError(f"unreadable rest line: {line}")
        if len(words) != 5 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"unreadable rest line: {line}")
        rest[words[1]] = dict(zip(("offset_mv", "up_na", "down_na"), values))
    missing = [current for current in currents if current not in rest]
    if missing:
        raise BenchError(f"no rest point at {', '.join(missing)}")
    return rest


def read_sweep(path):
    """Columns input_mv, up_na, down_na of one sweep."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no sweep data in {path}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"unreadable line in {path}: {line}")
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"unreadable line in {path}: {line}")
        rows.append(values[1:])
    if len(rows) < 10:
        raise BenchError(f"too few points in {path}")
    return rows


def onset(rows, column, level):
    """Input voltage where one pull current reaches level, on a walk that ends at its full excess.

    rows are (input_mv, up_na, down_na) in walking order. The onset is taken
    after the last point below level, so it may lie behind the walk's start.
    """
    below = [index for index, row in enumerate(rows) if row[column] < level]
    if not below:
        raise BenchError(f"the pull current is above {level:.4g} nA over the whole sweep")
    last = below[-1]
    if last == len(rows) - 1:
        raise BenchError(f"the pull current never reaches {level:.4g} nA in the sweep")
    before, after = rows[last], rows[last + 1]
    fraction = (level - before[column]) / (after[column] - before[column])
    return before[0] + fraction * (after[0] - before[0])


def measure(rest, up_rows, down_rows):
    """Onsets, margins and the rest share of one photocurrent.

    up_rows sweep the input upwards from rest, down_rows downwards. The full
    excess is each pull's current at the far end of its own sweep.
    """
    full_up = up_rows[-1][1]
    full_down = down_rows[-1][2]
    if not (full_up > 0 and full_down > 0):
        raise BenchError(f"no full-excess current (pull-up {full_up:.4g} nA, pull-down {full_down:.4g} nA)")

    # Walk each pull from the far side of rest to its own full excess
    onset_up = onset(down_rows[:0:-1] + up_rows, 1, ONSET * full_up)
    onset_down = onset(up_rows[:0:-1] + down_rows, 2, ONSET * full_down)
    offset = rest["offset_mv"]
    return {"offset_mv": offset, "onset_up_mv": onset_up, "onset_down_mv": onset_down,
            "margin_up_mv": onset_up - offset, "margin_down_mv": offset - onset_down,
            "full_up_ua": full_up / 1e3, "full_down_ua": full_down / 1e3,
            "share_up_pct": 100 * rest["up_na"] / full_up,
            "share_down_pct": 100 * rest["down_na"] / full_down}


def worst(points):
    """The bench's figures: the smallest margins and the largest rest share over the photocurrents."""
    return {
        "margin_up_mv": min(point["margin_up_mv"] for point in points),
        "margin_down_mv": min(point["margin_down_mv"] for point in points),
        "pull_rest_pct": max(max(point["share_up_pct"], point["share_down_pct"]) for point in points),
    }


# Main

def run():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    directory = Path(environment("SIGNOFF_DIR"))
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, "
        f"netlist {netlist_path}")
    for stale in directory.glob("sweep_*.txt"):
        stale.unlink()

    # Flatten the core and probe its detectors
    kit = loop_netlist.kit_subcircuits()
    circuit = loop_netlist.flatten(loop_netlist.parse(netlist_path.read_text(), kit), CELL, kit)
    probed, found = probed_core(circuit)
    for what, devices in found.items():
        say(f"{what}: {', '.join(device.name for device in devices)}")
    probed_path = directory / "core_detector.spice"
    probed_path.write_text(f"* {CELL} with its pull devices and detector reference brought out\n"
                           + probed.text())

    # Simulate
    say("operating points and reference sweeps")
    log_text = run_ngspice_deck(deck(header, probed_path, circuit.ports), directory)
    rest = read_rest(log_text)

    # Measure each photocurrent
    points = []
    for current in PHOTOCURRENTS:
        point = measure(rest[current], read_sweep(directory / f"sweep_up_{current}.txt"),
                        read_sweep(directory / f"sweep_down_{current}.txt"))
        say(f"{current}: rest {point['offset_mv']:.3f} mV, onsets {point['onset_up_mv']:.3f} and "
            f"{point['onset_down_mv']:.3f} mV, full {point['full_up_ua']:.3g} and {point['full_down_ua']:.3g} uA, "
            f"rest share {point['share_up_pct']:.3g} and {point['share_down_pct']:.3g} %")
        points.append(point)
        print(f"offset_{current}_mv = {point['offset_mv']:.5g}")

    for name, value in worst(points).items():
        print(f"{name} = {value:.5g}")


def run_ngspice_deck(text, directory):
    path = directory / "detector.sp"
    path.write_text(text)
    return run_ngspice(path)


def main():
    try:
        run()
    except (BenchError, NetlistError) as error:
        print(f"detector: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
