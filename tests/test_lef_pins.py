import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lef_pins  # noqa: E402

CASE = ROOT / "tests" / "cases" / "macro.lef"


def test_outline_and_each_pins_side_layer_and_place():
    width, height, pins = lef_pins.read(CASE)
    assert (width, height) == (40.0, 30.0)
    found = {pin.name: pin for pin in pins}
    assert found["a"].side(width, height) == "west"
    assert found["a"].position(width, height) == pytest.approx(10.2)
    assert found["y"].side(width, height) == "north"
    assert found["y"].position(width, height) == pytest.approx(12.4)
    assert found["y"].across(width, height) == pytest.approx(0.8)
    assert found["vss"].side(width, height) == "south"
    assert (found["vss"].layer, found["vss"].use, found["y"].direction) == ("met4", "ground", "output")


def test_table_lists_pins_west_north_east_south():
    rows = [line for line in lef_pins.table(CASE).splitlines() if line.startswith("| ") and "Pin" not in line]
    assert [row.split("|")[1].strip() for row in rows] == ["a", "y", "vss"]
    assert "0.001 mm²" in lef_pins.table(CASE)


def test_a_pin_off_the_edge_fails(tmp_path):
    inner = tmp_path / "inner.lef"
    inner.write_text(CASE.read_text().replace("RECT 12.000 20.000 12.800 30.000", "RECT 12.000 20.000 12.800 29.000"))
    width, height, pins = lef_pins.read(inner)
    with pytest.raises(ValueError, match="touches 0 edges"):
        lef_pins.table(inner)


def test_a_lef_without_size_or_pins_fails(tmp_path):
    bare = tmp_path / "bare.lef"
    bare.write_text(CASE.read_text().replace("SIZE 40.000 BY 30.000 ;", ""))
    with pytest.raises(ValueError, match="no SIZE"):
        lef_pins.read(bare)
    empty = tmp_path / "empty.lef"
    empty.write_text("MACRO x\n  SIZE 1 BY 1 ;\nEND x\n")
    with pytest.raises(ValueError, match="no pins"):
        lef_pins.read(empty)
