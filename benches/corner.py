#!/usr/bin/env python3
# Kimro mismatch corner of the edge detectors

import math
import sys
from pathlib import Path

import detector
import loop
import loop_netlist
from loop_netlist import Circuit, Element, NetlistError, core_instance
from spice_run import BenchError, environment, run_ngspice

CELL = "kimro_core"

# Sigma of each detector's margin over the 40 fixed samples, in mV, at each
# corner and supply end, rounded up to 0.01 mV. The corner moves each onset
# toward IN's rest by six of them. Typed from `signoff sim
# signoff/kimro.toml detector --corner typ,slow_cold,fast_hot` on the
# extracted core. The rows detector_sigma_* hold the detector bench to
# these figures, so they fail when a change makes one stale.
SIGMA_MV = {
    ("typ", "1.08"): {"up": 4.70, "down": 3.63},
    ("typ", "1.32"): {"up": 5.00, "down": 3.96},
    ("slow_cold", "1.08"): {"up": 5.10, "down": 4.16},
    ("slow_cold", "1.32"): {"up": 5.39, "down": 4.46},
    ("fast_hot", "1.08"): {"up": 3.87, "down": 3.01},
    ("fast_hot", "1.32"): {"up": 4.22, "down": 3.30},
}
SIGMAS = 6

# Widened device of each detector: its gate net and the detector's tail net.
# The pull-up's input device has its gate on IN, the pull-down's reference
# device its gate on VREF, so each widening moves its onset toward rest.
DETECTORS = {
    "up": ("IN", "Xamp_in_SU"),
    "down": ("VREF", "Xamp_in_SD"),
}

# Onset search
SEARCH_CURRENT = "2u"
SEARCH_TOLERANCE_MV = 0.5
SEARCH_RUNS = 10
FIRST_WIDENING = 1.5
MAX_WIDENING = 8.0

# Edge transient: 60 us from 10 nA to 2 uA and back, as the pulse bench
EDGE_LOW = 10e-9
EDGE_HIGH = 2e-6
RING_WINDOWS = {"high": (70.1e-6, 80.1e-6), "low": (210.2e-6, 220.2e-6)}

EDGE_BENCH = """
* supply and reference
VDD vdd 0 {{vdd}}
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode with one LED pulse
IPD vdd in PWL(0 {low} 20u {low} 20.1u {high} 80.1u {high} 80.2u {low})
CPD vdd in 20p
RPD vdd in 1G

* reset released through a driver resistance
VRST rst_src 0 {{vdd}}
RRST rst_src rst_n 1k

* integrator node held at the output level
VOUT out 0 {{vout}}

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6
"""

EDGE_CONTROL = """
.options method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=10
save i(vout)

* final copy at each level
alter ipd dc={high}
op
let copy_high = -i(vout)
echo "level high $&copy_high"
alter ipd dc={low}
op
let copy_low = -i(vout)
echo "level low $&copy_low"

* edge and back, with the copy about its chord at the end of each level
tran 20n 221u 0 50n
let copy = -i(vout)
{windows}
.endc
.end
"""

WINDOW = """unlet start_{name} end_{name} ring_{name}
meas tran start_{name} find copy at={start}
meas tran end_{name} find copy at={end}
let chord_{name} = copy - start_{name} - (end_{name} - start_{name})*(time - {start})/{span}
meas tran ring_{name} pp chord_{name} from={start} to={end}
echo "ring {name} $&ring_{name}"
"""


def say(text):
    print(f"corner: {text}", flush=True)


# Netlist

def widen(circuit, detector_name, factor):
    """Copy of the flat core with the detector's widened device at factor times its width."""
    gate_net, tail_net = (net.lower() for net in DETECTORS[detector_name])
    found = []
    elements = []
    for element in circuit.elements:
        copy = Element(element.name, element.nodes, element.tail, element.line)
        if loop_netlist.is_mos(element) and loop_netlist.polarity(element) == "n":
            drain, gate, source = (node.lower() for node in element.nodes[:3])
            if gate == gate_net and tail_net in (drain, source):
                copy.tail = [scaled_width(token, factor) for token in element.tail]
                if copy.tail == element.tail:
                    raise NetlistError(f"{element.name} has no width to widen")
                found.append(copy)
        elements.append(copy)
    if not found:
        raise NetlistError(f"no NMOS with its gate on {gate_net} and its channel on {tail_net}")
    widened = Circuit(circuit.name, circuit.ports, elements, circuit.cards)
    return widened, found


def scaled_width(token, factor):
    name, equals, value = token.partition("=")
    if not equals or name.lower() != "w":
        return token
    return f"w={number(value) * factor:.6g}"


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise NetlistError(f"unreadable width {text}")


# Onset search

def next_widening(tries, target):
    """Next widening from the (factor, shift) pairs so far, by a secant on the log of the factor.

    The core as drawn, a factor of 1 with no shift, is the first point below
    the target, so a widening that overshoots is always bracketed.
    """
    if not tries:
        return FIRST_WIDENING
    points = [(1.0, 0.0)] + list(tries)
    below = [pair for pair in points if pair[1] < target]
    above = [pair for pair in points if pair[1] >= target]
    if below and above:
        low = max(below, key=lambda pair: pair[1])
        high = min(above, key=lambda pair: pair[1])
        fraction = (target - low[1]) / (high[1] - low[1])
        return math.exp(math.log(low[0]) + fraction * (math.log(high[0]) - math.log(low[0])))
    if len(points) >= 2:
        (first, first_shift), (second, second_shift) = sorted(points, key=lambda pair: pair[0])[-2:]
        if second_shift > first_shift:
            slope = (second_shift - first_shift) / (math.log(second) - math.log(first))
            factor = math.exp(math.log(second) + (target - second_shift) / slope)
            return min(max(factor, 1.0), MAX_WIDENING)
    factor, _ = max(tries)
    return min(factor * 2, MAX_WIDENING)


def shift_toward_rest(detector_name, base, widened):
    """How far the widening moved the onset toward IN's rest, in mV."""
    if detector_name == "up":
        return base["onset_up_mv"] - widened["onset_up_mv"]
    return widened["onset_down_mv"] - base["onset_down_mv"]


def onset_point(header, circuit, directory, name):
    """Onsets and margins of both detectors at the search current, from the detector bench's deck."""
    probed, _ = detector.probed_core(circuit)
    path = directory / f"{name}.spice"
    path.write_text(probed.text())
    deck_path = directory / f"{name}.sp"
    deck_path.write_text(detector.deck(header, path, circuit.ports, [SEARCH_CURRENT]).replace(
        "sweep_up_", f"{name}_up_").replace("sweep_down_", f"{name}_down_"))
    log_text = run_ngspice(deck_path)
    rest = detector.read_rest(log_text, [SEARCH_CURRENT])[SEARCH_CURRENT]
    return detector.measure(rest, detector.read_sweep(directory / f"{name}_up_{SEARCH_CURRENT}.txt"),
                            detector.read_sweep(directory / f"{name}_down_{SEARCH_CURRENT}.txt"))


def search(header, circuit, directory, detector_name, target, base):
    """Widening that moves the detector's onset by target from its onset in base."""
    tries = []
    for index in range(SEARCH_RUNS):
        factor = next_widening(tries, target)
        widened, _ = widen(circuit, detector_name, factor)
        point = onset_point(header, widened, directory, f"onset_{detector_name}_{index}")
        shift = shift_toward_rest(detector_name, base, point)
        say(f"{detector_name}: widened {factor:.4f} times, onset moved {shift:.3f} mV toward rest "
            f"(margin {point['margin_' + detector_name + '_mv']:.3f} mV)")
        tries.append((factor, shift))
        if abs(shift - target) <= SEARCH_TOLERANCE_MV:
            return factor, shift, point
        if factor >= MAX_WIDENING and shift < target:
            break
    raise BenchError(f"the {detector_name} onset did not move {target:.2f} mV toward rest "
                     f"within {len(tries)} widenings (last {tries[-1][0]:.3f} times, {tries[-1][1]:.3f} mV)")


# Loop and edge of the widened core

def loop_margins(header, circuit, directory, name):
    opened, _ = loop_netlist.open_loops(
        circuit, loop.FOLLOWER_GATE, loop.SUPPLY, loop.DRIVEN, loop.OUTPUT_GATE,
        loop.DRIVEN_NEW, loop.GATE_NEW, loop.OPENED_CELL)
    closed_path = directory / f"{name}_closed.spice"
    closed_path.write_text(circuit.text())
    opened_path = directory / f"{name}_open.spice"
    opened_path.write_text(opened.text())
    circuit_path = directory / f"{name}_opened.cir"
    circuit_path.write_text(loop.opened_circuit(header, opened_path, circuit.ports))
    deck = loop.loop_deck(header, closed_path, circuit.ports, circuit_path)
    deck = deck.replace("wrdata gain_", f"wrdata {name}_gain_")
    log_text = loop.simulate(deck, directory, name)
    points = loop.operating_points(log_text, "opened")
    loop.compare_operating_points(loop.operating_points(log_text, "closed"), points)
    loop.check_holds(log_text, points)
    margins = {}
    for current in loop.PHOTOCURRENTS:
        frequencies, gain_db, phase = loop.read_gain(directory / f"{name}_gain_in_{current}.txt")
        frequency, margin = loop.crossover(frequencies, gain_db, phase)
        say(f"{name}: input loop at {current}, crossover {frequency / 1e3:.2f} kHz, margin {margin:.2f} deg")
        margins[current] = margin
    return margins


def edge_deck(header, netlist, ports):
    windows = "".join(WINDOW.format(name=name, start=f"{start:g}", end=f"{end:g}", span=f"{end - start:g}")
                      for name, (start, end) in RING_WINDOWS.items())
    return "\n".join([
        "Kimro widened core through an LED edge",
        f".include {header}",
        f".include {netlist}",
        EDGE_BENCH.format(low=f"{EDGE_LOW:g}", high=f"{EDGE_HIGH:g}"),
        core_instance(ports, CELL),
        EDGE_CONTROL.format(low=f"{EDGE_LOW:g}", high=f"{EDGE_HIGH:g}", windows=windows),
    ])


def read_ring(log_text):
    """Peak-to-peak of the copy about its chord at the end of each level, in % of that level."""
    levels, rings = {}, {}
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] not in (["level"], ["ring"]):
            continue
        try:
            if len(words) != 3:
                raise ValueError
            value = float(words[2])
        except ValueError:
            raise BenchError(f"unreadable line in the edge run: {line}")
        if not math.isfinite(value):
            raise BenchError(f"unreadable line in the edge run: {line}")
        (levels if words[0] == "level" else rings)[words[1]] = value
    for name in RING_WINDOWS:
        if name not in levels or name not in rings:
            raise BenchError(f"no {name} level or ring in the edge run")
        if not levels[name] > 0:
            raise BenchError(f"the {name} level copies {levels[name]:.4g} A")
    return max(100 * rings[name] / levels[name] for name in RING_WINDOWS)


def edge_ring(header, circuit, directory, name):
    netlist = directory / f"{name}.spice"
    netlist.write_text(circuit.text())
    log_text = loop.simulate(edge_deck(header, netlist, circuit.ports), directory, name)
    ring = read_ring(log_text)
    say(f"{name}: copy about its chord {ring:.4f} % of the level at most")
    return ring


# Main

def run():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    directory = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    supply = f"{float(environment('SIGNOFF_VDD')):.2f}"
    if (corner, supply) not in SIGMA_MV:
        raise BenchError(f"no typed margin sigma for {corner} at {supply} V")
    say(f"corner {corner}, supply {supply} V, netlist {netlist_path}")

    kit = loop_netlist.kit_subcircuits()
    circuit = loop_netlist.flatten(loop_netlist.parse(netlist_path.read_text(), kit), CELL, kit)

    # Take both detectors' onsets of the core as drawn once
    base = onset_point(header, circuit, directory, "onset_base")

    figures = []
    for detector_name in DETECTORS:
        sigma = SIGMA_MV[(corner, supply)][detector_name]
        target = SIGMAS * sigma
        say(f"{detector_name}: onset to move {target:.2f} mV toward rest ({SIGMAS} times {sigma} mV)")
        factor, shift, point = search(header, circuit, directory, detector_name, target, base)
        widened, devices = widen(circuit, detector_name, factor)
        say(f"{detector_name}: corner at {', '.join(device.name for device in devices)} "
            f"{factor:.4f} times as wide")
        margins = loop_margins(header, widened, directory, f"loop_{detector_name}")
        ring = edge_ring(header, widened, directory, f"edge_{detector_name}")
        figures += [(f"{detector_name}_widening", factor),
                    (f"{detector_name}_shift_mv", shift),
                    (f"{detector_name}_margin_mv", point[f"margin_{detector_name}_mv"]),
                    (f"{detector_name}_pm_in_10n", margins["10n"]),
                    (f"{detector_name}_pm_in_2u", margins["2u"]),
                    (f"{detector_name}_ring_pct", ring)]

    for name, value in figures:
        print(f"{name} = {value:.5g}")
    values = dict(figures)
    print(f"pm_in_min = {min(values[f'{name}_pm_in_{current}'] for name in DETECTORS for current in ('10n', '2u')):.5g}")
    print(f"ring_pct = {max(values[f'{name}_ring_pct'] for name in DETECTORS):.5g}")


def main():
    try:
        run()
    except (BenchError, NetlistError) as error:
        print(f"corner: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
