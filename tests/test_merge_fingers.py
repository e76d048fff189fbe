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


def test_fingers_merge_finger_true_with_one_fingers_junctions_on_their_nets():
    _, devices, _, _ = merged_devices()
    first = devices["X0"]
    assert first.split()[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    numbers = values(first)
    assert numbers["w"] == "1"
    assert numbers["m"] == "2"
    assert numbers["mult"] == "2"
    assert "nf" not in numbers
    # X1 has its drain on b, the merged source: its 0.2 drain area adds to as and its 0.4 source
    # area to ad, and the kit multiplies each terminal's share by m = 2
    assert float(numbers["ad"]) == pytest.approx(0.35)
    assert float(numbers["as"]) == pytest.approx(0.15)
    assert float(numbers["pd"]) == pytest.approx(3.0)
    assert float(numbers["ps"]) == pytest.approx(1.5)


def test_finger_of_another_width_stays_its_own_device():
    _, devices, _, _ = merged_devices()
    narrow = values(devices["X4"])
    assert devices["X4"].split()[1:5] == ["a", "g", "b", "vss"]
    assert (narrow["w"], narrow["m"], narrow["mult"]) == ("0.42", "1", "1")
    assert float(narrow["ad"]) == pytest.approx(0.12)
    assert values(devices["X0"])["m"] == "2"


def test_other_length_or_gate_stays_its_own_device():
    _, devices, _, _ = merged_devices()
    assert set(devices) == {"X0", "X2", "X4"}
    assert values(devices["X2"])["m"] == "1"
    assert values(devices["X2"])["w"] == "2"


def test_dummy_dropped_and_capacitor_kept():
    kept, _, dropped, transistors = merged_devices()
    assert dropped == 1
    assert transistors == 5
    assert "C0 a vss 1.5f" in kept
    assert not any(line.startswith("X3") for line in kept)


def test_spice_scale_suffixes_are_read():
    from merge_fingers import number
    assert number("4.92344k") == pytest.approx(4923.44)
    assert number("2.5MEG") == pytest.approx(2.5e6)
    assert number("3m") == pytest.approx(3e-3)
    assert number("1.16") == pytest.approx(1.16)
    assert number("-2e-3") == pytest.approx(-2e-3)
    for garbled in ("4.9x", "k", "", "1.2.3"):
        with pytest.raises(ValueError):
            number(garbled)


def test_junction_with_suffix_is_summed_in_its_own_units():
    lines = ["X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=1 as=1 pd=1k ps=2",
             "X1 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=1 as=1 pd=3 ps=2"]
    _, devices, _, _ = merge(lines)
    assert "pd=501.5" in devices[0]
