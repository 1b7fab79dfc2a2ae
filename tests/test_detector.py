# Edge detector bench tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
import loop_netlist  # noqa: E402
from loop_netlist import NetlistError  # noqa: E402
from spice_run import BenchError  # noqa: E402
from test_loop import PROJECT_CELLS  # noqa: E402

KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2}


def core_schematic():
    text = "\n".join((ROOT / "netlist" / name).read_text() for name in PROJECT_CELLS)
    text = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))
    return loop_netlist.flatten(loop_netlist.parse(text, KIT), "kimro_core", KIT)


def sweep(start, step, count, pull_up, pull_down):
    """Rows of a sweep from start in steps, with each pull given as a function of the input."""
    rows = []
    for index in range(count):
        value = start + index * step
        rows.append([value, pull_up(value), pull_down(value)])
    return rows


def exponential(onset_mv, full_na, slope_mv=3.0):
    """A pull current that is 1 % of full at onset_mv and rises with the input."""
    return lambda value: min(full_na, 0.01 * full_na * 10 ** ((value - onset_mv) / slope_mv))


# Netlist

def test_probed_core_moves_pull_drains_and_reference_gates():
    circuit = core_schematic()
    probed, found = detector.probed_core(circuit)
    print("detector test: pull-up", [device.name for device in found["pull-up"]])
    assert [device.name for device in found["pull-up"]] == ["XUG_Xamp_in"]
    assert [device.name for device in found["pull-down"]] == ["XDG_Xamp_in"]
    assert sorted(device.name for device in found["reference"]) == ["XD2_Xamp_in", "XU2_Xamp_in"]
    nodes = {element.name: [node.lower() for node in element.nodes] for element in probed.elements}
    assert nodes["XUG_Xamp_in"][0] == "det_pull_up"
    assert nodes["XDG_Xamp_in"][0] == "det_pull_down"
    assert nodes["XU2_Xamp_in"][1] == "det_ref"
    assert nodes["XA2_Xamp_in"][1].lower() == "vref"
    assert probed.ports[-6:] == ["G", "Xamp_in_N", "VREF", "det_pull_up", "det_pull_down", "det_ref"]


def test_probed_core_refuses_a_missing_pull_device():
    circuit = core_schematic()
    circuit.elements = [element for element in circuit.elements if element.name != "XDG_Xamp_in"]
    with pytest.raises(NetlistError, match="pull-down"):
        detector.probed_core(circuit)


def test_probed_core_refuses_a_missing_net():
    circuit = core_schematic()
    circuit.elements = [element for element in circuit.elements if "zu" not in
                        [node.lower() for node in element.nodes]]
    with pytest.raises(NetlistError, match="ZU"):
        detector.probed_core(circuit)


# Measurement

def test_onset_interpolates_known_crossing():
    rows = sweep(2.0, 1.0, 40, exponential(12.5, 1000.0), lambda value: 0.0)
    assert detector.onset(rows, 1, 10.0) == pytest.approx(12.5, abs=0.15)


def test_onset_behind_the_start_of_the_walk():
    behind = sweep(-20.0, 1.0, 22, exponential(-5.0, 1000.0), lambda value: 0.0)
    assert detector.onset(behind, 1, 10.0) == pytest.approx(-5.0, abs=0.05)


def test_onset_fails_when_never_reached_or_always_above():
    low = sweep(0.0, 1.0, 20, lambda value: 1.0, lambda value: 0.0)
    with pytest.raises(BenchError):
        detector.onset(low, 1, 10.0)
    high = sweep(0.0, 1.0, 20, lambda value: 100.0, lambda value: 0.0)
    with pytest.raises(BenchError):
        detector.onset(high, 1, 10.0)


def test_measure_known_margins_and_share():
    up = exponential(12.0, 8000.0)
    down = exponential(9.0, 30000.0)
    up_rows = sweep(3.0, 1.0, 100, up, lambda value: down(-value))
    down_rows = sweep(3.0, -1.0, 100, up, lambda value: down(-value))
    rest = {"offset_mv": 3.0, "up_na": 8.0, "down_na": 60.0}
    point = detector.measure(rest, up_rows, down_rows)
    assert point["onset_up_mv"] == pytest.approx(12.0, abs=0.05)
    assert point["onset_down_mv"] == pytest.approx(-9.0, abs=0.05)
    assert point["margin_up_mv"] == pytest.approx(9.0, abs=0.05)
    assert point["margin_down_mv"] == pytest.approx(12.0, abs=0.05)
    assert point["share_up_pct"] == pytest.approx(0.1)
    assert point["share_down_pct"] == pytest.approx(0.2)


def test_measure_refuses_no_full_excess():
    rows = sweep(0.0, 1.0, 20, lambda value: 0.0, lambda value: 0.0)
    with pytest.raises(BenchError):
        detector.measure({"offset_mv": 0.0, "up_na": 0.0, "down_na": 0.0}, rows, rows)


def test_worst_takes_smallest_margins_and_largest_share_in_either_order():
    first = {"margin_up_mv": 4.0, "margin_down_mv": 9.0, "share_up_pct": 0.5, "share_down_pct": 0.1}
    second = {"margin_up_mv": 7.0, "margin_down_mv": 6.0, "share_up_pct": 0.2, "share_down_pct": 0.8}
    for points in ([first, second], [second, first]):
        assert detector.worst(points) == {"margin_up_mv": 4.0, "margin_down_mv": 6.0, "pull_rest_pct": 0.8}


# Files

def test_read_rest_known_missing_and_garbled():
    text = "noise\nrest 10n 0.88 0.0123 0.0456\nrest 2u 3.15 0.5 0.25\n"
    rest = detector.read_rest(text)
    assert rest["2u"] == {"offset_mv": 3.15, "up_na": 0.5, "down_na": 0.25}
    with pytest.raises(BenchError, match="2u"):
        detector.read_rest("rest 10n 0.88 0.0123 0.0456\n")
    with pytest.raises(BenchError):
        detector.read_rest("rest 10n 0.88 nan 0.0456\nrest 2u 3.15 0.5 0.25\n")
    with pytest.raises(BenchError):
        detector.read_rest("rest 10n 0.88 0.0456\nrest 2u 3.15 0.5 0.25\n")


def test_read_sweep_known_missing_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v-sweep input_mv up_na down_na\n" +
                    "".join(f"{-0.001 * index} {index}.0 {index * 2}.0 0.5\n" for index in range(12)))
    rows = detector.read_sweep(good)
    assert rows[3] == [3.0, 6.0, 0.5]
    with pytest.raises(BenchError):
        detector.read_sweep(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("6.0", "x6"))
    with pytest.raises(BenchError):
        detector.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(BenchError):
        detector.read_sweep(short)
