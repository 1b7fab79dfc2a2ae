# Mismatch corner bench tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
from loop_netlist import NetlistError  # noqa: E402
from spice_run import BenchError  # noqa: E402
from test_detector import core_schematic  # noqa: E402


def widths(circuit, names):
    found = {}
    for element in circuit.elements:
        if element.name in names:
            found[element.name] = next(token for token in element.tail if token.lower().startswith("w="))
    return found


# Widened device

@pytest.mark.parametrize("detector_name, device", [("up", "XU1_Xamp_in"), ("down", "XD2_Xamp_in")])
def test_widen_takes_the_detector_device_only(detector_name, device):
    circuit = core_schematic()
    widened, found = corner.widen(circuit, detector_name, 1.75)
    print(detector_name, [element.name for element in found])
    assert [element.name for element in found] == [device]
    before = {element.name: element.tail for element in circuit.elements}
    changed = [element.name for element in widened.elements if element.tail != before[element.name]]
    assert changed == [device]
    assert widths(widened, [device])[device] == "w=7e-06"
    assert widths(circuit, [device])[device] == "w=4u"


def test_widen_refuses_a_core_without_the_detector():
    circuit = core_schematic()
    circuit.elements = [element for element in circuit.elements if element.name != "XD2_Xamp_in"]
    with pytest.raises(NetlistError, match="no NMOS with its gate on vref"):
        corner.widen(circuit, "down", 1.5)


@pytest.mark.parametrize("token, expected", [("w=4u", "w=6e-06"), ("W=0.5u", "w=7.5e-07"),
                                             ("l=4u", "l=4u"), ("w=2e-6", "w=3e-06")])
def test_scaled_width(token, expected):
    assert corner.scaled_width(token, 1.5) == expected


def test_garbled_width_fails():
    with pytest.raises(NetlistError, match="unreadable width"):
        corner.scaled_width("w=4x", 1.5)


# Search

def shift_of(factor, slope=35.0):
    """Onset shift of a weakly inverted device widened by factor, in mV."""
    return slope * math.log(factor)


@pytest.mark.parametrize("target", [5.0, 18.0, 28.0, 40.0])
def test_search_converges_on_a_known_shift(target):
    tries = []
    for _ in range(corner.SEARCH_RUNS):
        factor = corner.next_widening(tries, target)
        shift = shift_of(factor)
        tries.append((factor, shift))
        if abs(shift - target) <= corner.SEARCH_TOLERANCE_MV:
            break
    print(f"target {target} mV: {len(tries)} runs, {tries[-1]}")
    assert abs(tries[-1][1] - target) <= corner.SEARCH_TOLERANCE_MV
    assert tries[-1][0] == pytest.approx(math.exp(target / 35.0), rel=0.02)


def test_search_brackets_an_overshoot_with_the_core_as_drawn():
    tries = [(1.5, 24.07), (3.0, 68.2)]
    factor = corner.next_widening(tries, 18.06)
    print("overshoot:", factor)
    assert factor == pytest.approx(1.5 ** (18.06 / 24.07), rel=1e-6)
    tries.append((factor, shift_of(factor, slope=24.07 / math.log(1.5))))
    assert corner.next_widening(tries, 18.06) != pytest.approx(factor, rel=1e-3) or \
        abs(tries[-1][1] - 18.06) <= corner.SEARCH_TOLERANCE_MV


def test_search_widens_while_every_try_falls_short():
    assert corner.next_widening([], 20.0) == corner.FIRST_WIDENING
    assert corner.next_widening([(1.5, 0.0)], 20.0) == 3.0
    assert corner.next_widening([(4.0, 0.0), (8.0, 0.0)], 20.0) == corner.MAX_WIDENING


@pytest.mark.parametrize("base, widened, expected", [
    ({"onset_up_mv": 8.0, "onset_down_mv": -7.0}, {"onset_up_mv": -2.0, "onset_down_mv": -7.0}, ("up", 10.0)),
    ({"onset_up_mv": 8.0, "onset_down_mv": -7.0}, {"onset_up_mv": 8.0, "onset_down_mv": 5.0}, ("down", 12.0)),
    ({"onset_up_mv": 8.0, "onset_down_mv": -7.0}, {"onset_up_mv": 11.0, "onset_down_mv": -9.0}, ("up", -3.0)),
])
def test_shift_toward_rest_has_the_sign_of_each_detector(base, widened, expected):
    detector_name, shift = expected
    assert corner.shift_toward_rest(detector_name, base, widened) == pytest.approx(shift)


# Ring of the edge run

def edge_log(high=2e-6, low=1e-8, ring_high=1e-9, ring_low=2e-12):
    return "\n".join([f"level high {high}", f"level low {low}",
                      f"ring high {ring_high}", f"ring low {ring_low}"])


def test_ring_takes_the_worse_level_in_either_order():
    assert corner.read_ring(edge_log()) == pytest.approx(0.05)
    assert corner.read_ring(edge_log(ring_high=1e-10, ring_low=5e-11)) == pytest.approx(0.5)


def test_ring_refuses_missing_garbled_or_dead_levels():
    with pytest.raises(BenchError, match="no low level"):
        corner.read_ring("level high 2e-6\nring high 1e-9\nring low 1e-12")
    with pytest.raises(BenchError, match="unreadable"):
        corner.read_ring(edge_log().replace("ring low 2e-12", "ring low nothing"))
    with pytest.raises(BenchError, match="unreadable"):
        corner.read_ring(edge_log().replace("ring low 2e-12", "ring low nan"))
    with pytest.raises(BenchError, match="copies"):
        corner.read_ring(edge_log(low=0.0))


def test_every_corner_and_supply_has_a_typed_sigma():
    for corner_name in ("typ", "slow_cold", "fast_hot"):
        for supply in ("1.08", "1.32"):
            sigmas = corner.SIGMA_MV[(corner_name, supply)]
            assert set(sigmas) == set(corner.DETECTORS)
            assert all(sigma > 0 for sigma in sigmas.values())
