# Loop bench tests

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_netlist  # noqa: E402
from loop_netlist import NetlistError  # noqa: E402

KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2}


def project_cells():
    """The core's netlist files in the order that netlist/core.sp includes them, then core.sp."""
    core = ROOT / "netlist" / "core.sp"
    included = [line.split()[1] for line in core.read_text().splitlines()
                if line.lower().startswith(".include")]
    return included + ["core.sp"]


PROJECT_CELLS = project_cells()


def open_case(name, kit=KIT):
    text = (CASES / name).read_text()
    circuit = loop_netlist.flatten(loop_netlist.parse(text, kit), "kimro_core", kit)
    opened, openings = loop_netlist.open_loops(
        circuit, loop.FOLLOWER_GATE, loop.SUPPLY, loop.DRIVEN, loop.OUTPUT_GATE,
        loop.DRIVEN_NEW, loop.GATE_NEW, loop.OPENED_CELL)
    return circuit, opened, openings


def terminals(circuit):
    return {element.name: [node.lower() for node in element.nodes] for element in circuit.elements}


def check_only_changes(closed, opened, expected):
    before, after = terminals(closed), terminals(opened)
    assert before.keys() == after.keys()
    changed = {name: nodes for name, nodes in after.items() if nodes != before[name]}
    assert changed == expected


# Opening, both forms of the netlist

def test_hierarchical_core_opens_at_follower_and_gate():
    closed, opened, openings = open_case("loop_core.sp")
    print("flat devices:", sorted(terminals(closed)))
    check_only_changes(closed, opened, {
        "XF_Xamp_in": ["vdd", "xamp_in_n", "loop_g_drive", "vss"],
        "XM3": ["out", "loop_k_load", "y2", "vss"],
    })
    assert openings["input"].terminal == 2
    assert (openings["input"].driver, openings["input"].load) == ("loop_g_drive", "G")
    assert (openings["output"].driver, openings["output"].load) == ("K", "loop_k_load")
    assert opened.ports == closed.ports + ["G", "loop_g_drive", "K", "loop_k_load"]


def test_flat_core_opens_at_swapped_follower_and_m_line_gate():
    closed, opened, openings = open_case("loop_core_flat.sp")
    check_only_changes(closed, opened, {
        "XM5": ["loop_g_drive", "xamp_in_n", "vdd", "vss"],
        "XM9": ["out", "loop_k_load", "y2", "vss"],
    })
    assert openings["input"].terminal == 0
    assert "XM9" in closed.rewritten and "X7" not in closed.rewritten


def test_fingers_open_together():
    closed, opened, openings = open_case("loop_fingers.sp")
    check_only_changes(closed, opened, {
        "XM4": ["vdd", "xamp_in_n", "loop_g_drive", "vss"],
        "XM5": ["loop_g_drive", "xamp_in_n", "vdd", "vss"],
        "XM9": ["out", "loop_k_load", "y2", "vss"],
        "XM17": ["y2", "loop_k_load", "out", "vss"],
    })
    assert [device.name for device in openings["input"].devices] == ["XM4", "XM5"]
    assert [device.name for device in openings["output"].devices] == ["XM9", "XM17"]


def test_other_devices_on_g_and_k_stay():
    closed, opened, _ = open_case("loop_core.sp")
    on_g = sorted(name for name, nodes in terminals(opened).items() if "g" in nodes)
    on_k = sorted(name for name, nodes in terminals(opened).items() if "k" in nodes)
    assert on_g == ["CG", "XK_Xamp_in", "XM1", "XM2", "XU_Xamp_in"]
    assert on_k == ["XB1_Xamp_out", "XB4_Xamp_out", "XC3_Xamp_out"]


def test_opened_text_reads_back():
    _, opened, _ = open_case("loop_core.sp")
    text = opened.text()
    print(text)
    again = loop_netlist.flatten(loop_netlist.parse(text, KIT), loop.OPENED_CELL, KIT)
    assert terminals(again) == terminals(opened)
    assert again.ports == opened.ports


def test_project_core_opens():
    text = "\n".join((ROOT / "netlist" / name).read_text() for name in PROJECT_CELLS)
    kit = loop_netlist.kit_subcircuits()
    closed = loop_netlist.flatten(loop_netlist.parse(text, kit), "kimro_core", kit)
    opened, openings = loop_netlist.open_loops(
        closed, loop.FOLLOWER_GATE, loop.SUPPLY, loop.DRIVEN, loop.OUTPUT_GATE)
    follower = openings["input"].device
    gate = openings["output"].device
    print("opened at", follower.text(), "and", gate.text())
    assert follower.nodes[1].lower() == "xamp_in_n"
    assert {follower.nodes[0].lower(), follower.nodes[2].lower()} == {"vdd", "loop_g_drive"}
    assert gate.nodes[1] == "loop_k_load"
    assert sum(len(element.nodes) for element in opened.elements) == \
        sum(len(element.nodes) for element in closed.elements)


# Cases that must stop the bench

@pytest.mark.parametrize("case, message", [
    ("loop_missing_net.sp", "net Xamp_in_N is not in kimro_core"),
    ("loop_two_followers.sp", "exactly one follower from VDD to G with its gate on Xamp_in_N, found 2"),
    ("loop_two_gates.sp", "exactly one MOS gate on K, found 2"),
    ("loop_garbled_device.sp", "line 13: M9 needs four nodes"),
    ("loop_garbled_brace.sp", "line 14: unbalanced"),
    ("loop_garbled_ends.sp", "has no .ends"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        open_case(case)


def test_unknown_subcircuit_fails():
    text = ".subckt kimro_core IN VDD VSS\nXA IN VDD VSS nokit_amp\n.ends\n"
    with pytest.raises(NetlistError, match="neither in the netlist nor in the kit"):
        loop_netlist.flatten(loop_netlist.parse(text, KIT), "kimro_core", KIT)


def test_wrong_node_count_fails():
    text = ".subckt kimro_core IN VDD VSS\nXF VDD IN VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(NetlistError, match="has 3 nodes, but sg13_lv_nmos takes 4"):
        loop_netlist.parse(text, KIT)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no model files"):
        loop_netlist.kit_subcircuits(tmp_path)


def test_kit_mos_has_four_terminals():
    kit = loop_netlist.kit_subcircuits()
    assert kit["sg13_lv_nmos"] == 4 and kit["cap_cmim"] == 2


# Crossover and phase margin

def two_pole_loop(gain, first_pole, second_pole):
    frequencies = [10 ** (decade / 50) for decade in range(-100, 401)]
    gain_db, phase = [], []
    for frequency in frequencies:
        value = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
        gain_db.append(20 * math.log10(abs(value)))
        phase.append(180 + math.degrees(cmath.phase(value)))
    return frequencies, gain_db, phase


def exact_crossover(gain, first_pole, second_pole):
    low, high = first_pole, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first_pole) / math.hypot(1, middle / second_pole)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))


@pytest.mark.parametrize("second_pole", [20e3, 100e3, 1e6])
def test_crossover_of_two_pole_loop(second_pole):
    frequencies, gain_db, phase = two_pole_loop(1e4, 10.0, second_pole)
    frequency, margin = loop.crossover(frequencies, gain_db, phase)
    expected_frequency, expected_margin = exact_crossover(1e4, 10.0, second_pole)
    print(f"second pole {second_pole:g} Hz: {frequency:.1f} Hz, {margin:.2f} deg, "
          f"expected {expected_frequency:.1f} Hz, {expected_margin:.2f} deg")
    assert frequency == pytest.approx(expected_frequency, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_crossover_takes_the_last_crossing():
    frequencies = [1.0, 2.0, 3.0, 4.0, 5.0]
    gain_db = [10.0, -10.0, 10.0, 10.0, -30.0]
    phase = [170.0, 150.0, 130.0, 110.0, 90.0]
    frequency, margin = loop.crossover(frequencies, gain_db, phase)
    assert frequency == pytest.approx(4.25)
    assert margin == pytest.approx(105.0)


def test_no_crossing_fails():
    with pytest.raises(loop.BenchError, match="never crosses"):
        loop.crossover([1.0, 2.0, 3.0], [-1.0, -2.0, -3.0], [90.0, 80.0, 70.0])


def test_garbled_gain_file_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" frequency gain_db phase\n 1.0 20.0 170.0\n 2.0 nan 160.0\n")
    with pytest.raises(loop.BenchError, match="unreadable line"):
        loop.read_gain(path)
    with pytest.raises(loop.BenchError, match="no loop gain data"):
        loop.read_gain(tmp_path / "missing.txt")


# Operating point check

def operating_log(values, source, copy=1e-6):
    return "\n".join(f"operating point {source} {current} " + " ".join(str(value) for value in values)
                      + f" {copy}" for current in loop.PHOTOCURRENTS)


def test_equal_operating_points_pass():
    closed = loop.operating_points(operating_log([0.5, 0.3, 0.6, 0.5], "closed"), "closed")
    opened = loop.operating_points(operating_log([0.50005, 0.3, 0.6, 0.5], "opened"), "opened")
    loop.compare_operating_points(closed, opened)


@pytest.mark.parametrize("order", ["opened high", "opened low"])
def test_moved_operating_point_fails(order):
    moved = [0.5, 0.3, 0.6002, 0.5] if order == "opened high" else [0.5, 0.3, 0.5998, 0.5]
    log = operating_log([0.5, 0.3, 0.6, 0.5], "closed") + "\n" + operating_log(moved, "opened")
    closed = loop.operating_points(log, "closed")
    opened = loop.operating_points(log, "opened")
    with pytest.raises(loop.BenchError, match="V\\(K\\) at 10n"):
        loop.compare_operating_points(closed, opened)


def test_missing_operating_point_fails():
    with pytest.raises(loop.BenchError, match="no operating point at 2u"):
        loop.operating_points("operating point opened 10n 0.5 0.3 0.6 0.5 1e-6", "opened")
    with pytest.raises(loop.BenchError, match="no operating point at 10n"):
        loop.operating_points(operating_log([0.5, 0.3, 0.6, 0.5], "closed"), "opened")
    with pytest.raises(loop.BenchError, match="unreadable"):
        loop.operating_points("operating point opened 10n 0.5 0.3 nothing 0.5 1e-6", "opened")
    with pytest.raises(loop.BenchError, match="unreadable"):
        loop.operating_points("operating point opened 10n 0.5 0.3 0.6 0.5", "opened")


# Hold of each point by its transient

def points(copy):
    return loop.operating_points(operating_log([0.5, 0.3, 0.6, 0.5], "opened", copy), "opened")


def hold_log(in_low, in_high, copy_low, copy_high):
    return "\n".join(f"hold {current} {in_low} {in_high} {copy_low} {copy_high}"
                      for current in loop.PHOTOCURRENTS)


def test_held_point_passes():
    loop.check_holds(hold_log(0.50009, 0.50009, 1.0004e-6, 1.0004e-6), points(1e-6))
    loop.check_holds(hold_log(0.5, 0.5, 1.0e-8 - 4e-12, 1.0e-8 + 4e-12), points(1e-8))


@pytest.mark.parametrize("moved", [
    (0.50011, 0.50011, 1e-6, 1e-6),
    (0.49989, 0.5, 1e-6, 1e-6),
    (0.5, 0.5, 1e-6, 1.0006e-6),
    (0.5, 0.5, 0.9994e-6, 1e-6),
])
def test_point_left_by_its_transient_fails(moved):
    with pytest.raises(loop.BenchError, match="not held"):
        loop.check_holds(hold_log(*moved), points(1e-6))


def test_small_copy_takes_the_absolute_tolerance():
    with pytest.raises(loop.BenchError, match="not held"):
        loop.check_holds(hold_log(0.5, 0.5, 1e-8, 1e-8 + 6e-12), points(1e-8))


def test_missing_or_garbled_hold_fails():
    with pytest.raises(loop.BenchError, match="no hold transient at 10n"):
        loop.check_holds("hold 2u 0.5 0.5 1e-6 1e-6", points(1e-6))
    with pytest.raises(loop.BenchError, match="unreadable"):
        loop.check_holds("hold 10n 0.5 0.5 1e-6\nhold 2u 0.5 0.5 1e-6 1e-6", points(1e-6))


# Deck of one session

def test_deck_runs_closed_then_opened_copy(tmp_path):
    deck = loop.loop_deck(Path("header.spice"), Path("cells.spice"), ["IN", "OUT"],
                          tmp_path / "opened.cir")
    closed_at = deck.index("operating point closed")
    source_at = deck.index("source opened.cir")
    assert closed_at < source_at < deck.index("tran 4u 200u") < deck.index("ac dec 20 0.01 100meg")
    assert deck.count("ac dec 20 0.01 100meg") == 2 * len(loop.LOOPS) * len(loop.PHOTOCURRENTS)
    assert deck.count("\nop\n") == 1
