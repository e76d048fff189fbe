"""The macro's outline and pins from its LEF: each pin's side, layer and place on the edge."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    box: tuple

    def side(self, width, height):
        x0, y0, x1, y1 = self.box
        touching = [name for name, edge in (("west", x0 == 0.0), ("east", x1 == width),
                                            ("south", y0 == 0.0), ("north", y1 == height)) if edge]
        if len(touching) != 1:
            raise ValueError(f"pin {self.name} touches {len(touching)} edges of the macro ({touching or 'none'})")
        return touching[0]

    def position(self, width, height):
        """Centre of the pin's edge along its side, from the macro's lower-left corner."""
        x0, y0, x1, y1 = self.box
        side = self.side(width, height)
        return (x0 + x1) / 2 if side in ("north", "south") else (y0 + y1) / 2

    def across(self, width, height):
        x0, y0, x1, y1 = self.box
        return x1 - x0 if self.side(width, height) in ("north", "south") else y1 - y0


def read(path):
    """(width, height, pins) of the one MACRO in a LEF file; each pin must have exactly one rectangle."""
    text = Path(path).read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise ValueError(f"{path} has no SIZE")
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        layers = re.findall(r"LAYER\s+(\S+)\s*;", body)
        boxes = re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
        if len(layers) != 1 or len(boxes) != 1:
            raise ValueError(f"pin {name} has {len(layers)} layers and {len(boxes)} rectangles, not one of each")
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body)
        use = re.search(r"USE\s+(\S+)\s*;", body)
        pins.append(Pin(name, direction.group(1).lower() if direction else "", use.group(1).lower() if use else "",
                        layers[0], tuple(float(value) for value in boxes[0])))
    if not pins:
        raise ValueError(f"{path} has no pins")
    return float(size.group(1)), float(size.group(2)), pins


def table(path):
    width, height, pins = read(path)
    lines = [f"Outline {width:.2f} µm × {height:.2f} µm ({width * height / 1e6:.3f} mm²), origin at the lower-left corner.",
             "", "| Pin | Direction | Use | Side | Layer | Position (µm) | Width (µm) |", "|---|---|---|---|---|---|---|"]
    order = {"west": 0, "north": 1, "east": 2, "south": 3}
    for pin in sorted(pins, key=lambda pin: (order[pin.side(width, height)], pin.position(width, height))):
        lines.append(f"| {pin.name} | {pin.direction} | {pin.use} | {pin.side(width, height)} | {pin.layer} | "
                     f"{pin.position(width, height):.2f} | {pin.across(width, height):.2f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/lef/tsc_biquad.lef"))
