import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import merge  # noqa: E402


def merged_devices():
    lines = (ROOT / "tests" / "cases" / "fingers.spice").read_text().splitlines()
    kept, devices, dropped, transistors = merge(lines)
    return kept, {device.split()[0]: device for device in devices}, dropped, transistors


def values(device):
    return {name: value for name, value in (pair.split("=", 1) for pair in device.split()[6:])}


def test_fingers_in_both_directions_merge_with_junctions_on_their_nets():
    _, devices, _, _ = merged_devices()
    first = devices["X0"]
    assert first.split()[1:5] == ["a", "g", "b", "vss"]
    numbers = values(first)
    # X1 has its drain on b, the merged source: its 0.2 drain area adds to as, its 0.4 source area to ad
    assert float(numbers["ad"]) == pytest.approx(0.7)
    assert float(numbers["as"]) == pytest.approx(0.3)
    assert float(numbers["pd"]) == pytest.approx(6.0)
    assert float(numbers["ps"]) == pytest.approx(3.0)
    assert numbers["nf"] == "2"
    assert numbers["w"] == "{2*1}"


def test_other_length_or_gate_stays_its_own_device():
    _, devices, _, _ = merged_devices()
    assert set(devices) == {"X0", "X2"}
    assert values(devices["X2"])["nf"] == "1"


def test_dummy_dropped_and_capacitor_kept():
    kept, _, dropped, transistors = merged_devices()
    assert dropped == 1
    assert transistors == 4
    assert "C0 a vss 1.5f" in kept
    assert not any(line.startswith("X3") for line in kept)
