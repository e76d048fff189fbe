#!/usr/bin/env python3
"""tsc_biquad: the drawn blocks in two rows, joined by straight met3 and met4 routes inside tie and supply rings."""

import math
import sys
from pathlib import Path

import gdstk

from common import LABEL, LAYER, Block, snap

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_biquad.gds")
top = Block("tsc_biquad")
rect, square = top.rect, top.square

ROUTE = 0.4          # met3 tracks and met4 drops
PITCH = 1.2          # between tracks of a channel
RAIL = 2.0
SPACE = 0.3          # met3 and met4
GAP = 6.0            # between blocks of a row
CLOCK_GAP = 10.0     # beside a block whose clock drops run in the gap


class Placed:
    """A drawn block with its bounding box's lower-left corner at (x, y), mirrored left to right if asked."""

    def __init__(self, name, x, y, mirror=False):
        self.name = name
        self.cell = next(cell for cell in gdstk.read_gds(OUT.parent / f"{name}.gds").cells if cell.name == name)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.left, self.bottom, self.right, self.top = x, y, x + x1 - x0, y + y1 - y0
        self.mirror = mirror
        self.origin = (snap(x + x1), snap(y - y0)) if mirror else (snap(x - x0), snap(y - y0))
        self.reference = gdstk.Reference(self.cell, self.origin, rotation=math.pi if mirror else 0, x_reflection=mirror)
        top.cell.add(self.reference)

        # each port: its bus's x and the y range of the bus
        buses = [polygon for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == LAYER["met2"]]
        self.pins = {}
        for label in self.cell.labels:
            boxes = [polygon.bounding_box() for polygon in buses if polygon.contain(label.origin)]
            low, high = min(box[0][1] for box in boxes), max(box[1][1] for box in boxes)
            self.pins[label.text] = (self.x(label.origin[0]), self.y(low) + 0.3, self.y(high) - 0.3)
        self.metal = {layer: self.reference.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1])
                      for layer in ("met3", "met4")}

    def x(self, local):
        return snap(self.origin[0] - local if self.mirror else self.origin[0] + local)

    def y(self, local):
        return snap(self.origin[1] + local)


placed = []


def place(name, x, y, mirror=False):
    block = Placed(name, x, y, mirror)
    placed.append(block)
    return block


def clear(layer, net, x0, y0, x1, y1, allow=()):
    """Fail if a new shape comes within spacing of a block's own met3 or met4 (except in the allowed blocks) or of
    a route of another net."""
    probe = gdstk.rectangle((min(x0, x1) - SPACE, min(y0, y1) - SPACE), (max(x0, x1) + SPACE, max(y0, y1) + SPACE))
    where = f"{net} on {layer} at ({x0:.2f}, {y0:.2f})..({x1:.2f}, {y1:.2f})"
    for block in placed:
        if block.name not in allow and gdstk.boolean(probe, block.metal[layer], "and"):
            raise SystemExit(f"tsc_biquad: {where} runs into {block.name}")
    for shape, other in routes[layer]:
        if other != net and gdstk.boolean(probe, shape, "and"):
            raise SystemExit(f"tsc_biquad: {where} runs into {other}")


# routing shapes, each on its net
routes = {"met3": [], "met4": []}


def metal(layer, net, x0, y0, x1, y1, allow=()):
    clear(layer, net, x0, y0, x1, y1, allow)
    rect(layer, x0, y0, x1, y1)
    routes[layer].append((gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1))), net))


def onto3(net, x, y):
    """From a met2 bus at (x, y) through via2 to met3."""
    square("via2", x, y, 0.2)
    metal("met3", net, x - 0.165, y - 0.4, x + 0.165, y + 0.4)


def drop(net, x, y0, y1, allow=(), width=ROUTE):
    metal("met4", net, x - width / 2, y0, x + width / 2, y1, allow)


def track(net, y, x0, x1, width=ROUTE):
    metal("met3", net, x0 - 0.3, y - width / 2, x1 + 0.3, y + width / 2)


def via3(x, y, columns=1, rows=1):
    for i in range(columns):
        for j in range(rows):
            square("via3", x + 0.4 * (i - (columns - 1) / 2), y + 0.4 * (j - (rows - 1) / 2), 0.2)


def land(block, net, side):
    """A via stack onto a port's bus at its top or bottom end, or the block's own met4 pad if one is there.
    Returns the point and whether the block's pad was taken."""
    x, low, high = block.pins[net]
    at = high if side == "top" else low
    point = gdstk.rectangle((x - 0.01, at - 0.01), (x + 0.01, at + 0.01))
    if gdstk.boolean(point, block.metal["met4"], "and"):
        return x, at, True
    if not gdstk.boolean(point, block.metal["met3"], "and"):
        onto3(net, x, at)
    square("via3", x, at, 0.2)
    metal("met4", net, x - ROUTE / 2, at - 0.4, x + ROUTE / 2, at + 0.4)
    return x, at, False


def reach(block, net, side, y, rows=1):
    """From a port to the met3 track at y: straight onto the track where the bus crosses it, else on met4 from the
    bus's top or bottom end."""
    x, low, high = block.pins[net]
    if low <= y <= high:
        onto3(net, x, y)
        return x
    x, at, own = land(block, net, side)
    step = 0.6 if at < y else -0.6
    if own:
        drop(net, x, min(at, at + step), max(at, at + step), (block.name,))
        at += step
    end = y + (0.3 + 0.4 * (rows - 1)) * (1 if at < y else -1)
    drop(net, x, min(at, end), max(at, end))
    via3(x, y, rows=rows)
    return x


def join(net, y, pins, width=ROUTE):
    """Pins as (block, side), side 'top' or 'bottom' naming the end of the bus that a met4 drop leaves from."""
    xs = [reach(block, net, side, y) for block, side in pins]
    track(net, y, min(xs), max(xs), width=width)
    return xs


def rail(net, y, pins):
    """Supply pins onto a rail of the rings or the middle channel."""
    for block, side in pins:
        reach(block, net, side, y, rows=3)


def direct(net, y, first, second):
    """A met3 run at y between two blocks' buses of one net."""
    a, b = first.pins[net][0], second.pins[net][0]
    for block, x in ((first, a), (second, b)):
        _, low, high = block.pins[net]
        assert low <= y <= high, f"{net} at {y} is off {block.name}'s bus ({low}..{high})"
        onto3(net, x, y)
    track(net, y, min(a, b), max(a, b))


# rows
EDGE = 8.0           # the supply rings and tie rings, from the macro's edge
MARGIN = EDGE + 6.0
FLOOR = EDGE + 7.0   # room for the DAC's inputs to fan out under it
bias = place("tsc_bias", MARGIN, FLOOR)
dac = place("tsc_dac", bias.right + 3 * GAP, FLOOR)

middle = max(bias.top, dac.top) + 2.0
# The clock tracks are spread and ordered so that no phase runs beside its complement, which switches
# with it (doc/notes/clock-route-skew.md).
CLOCKS = ("p1", "p2", "p1b", "p2b")
CLOCK_PITCH = 2.4
MIDDLE = {"vdd": middle + 1.5, "vss": middle + 4.5}
MIDDLE.update({net: middle + 7.0 + CLOCK_PITCH * index for index, net in enumerate(CLOCKS)})
top_row = MIDDLE["p2b"] + 3.0
column = max(bias.pins[net][0] for net in ("vbn", "vcm"))
clk = place("tsc_clk", column + GAP, top_row)
int2 = place("tsc_int2", clk.right + CLOCK_GAP, top_row)
int1 = place("tsc_int1", int2.right + GAP, top_row, mirror=True)
summer = place("tsc_sum", int1.right + CLOCK_GAP, top_row)
sh = place("tsc_sh", summer.right + CLOCK_GAP, top_row)

channel = max(block.top for block in placed) + 2.0
TOP = {net: channel + 1.0 + PITCH * index for index, net in enumerate(("v1", "v2", "vcm", "vbn"))}
width = max(block.right for block in placed) + MARGIN
height = TOP["vbn"] + MARGIN

# integrator loop
direct("u1", int1.pins["u1"][2], int1, summer)
direct("v1", 86.0 + top_row, int1, summer)
join("v1", TOP["v1"], [(int1, "top"), (int2, "top")])
join("v2", TOP["v2"], [(int1, "top"), (int2, "top")])

# output
direct("sum", 85.0 + top_row, summer, sh)

# clocks, under the top row and away from the integrating nodes
# In a block the clock buses sit side by side, so each one leaves its bus's bottom end on met3 for a
# drop of its own in the gap beside the block, 2 um from the next: straight down the buses, the drops
# put 38 fF between p1 and p1b, and the complement's lag behind its phase passed 1 ns at ss_cold.
SLOT = 2.0


def clock_drop(block, net, slot, outward):
    x, low, _ = block.pins[net]
    edge = block.right if outward > 0 else block.left
    gap = edge + outward * (1.0 + SLOT * slot)
    onto3(net, x, low)
    track(net, low, min(x, gap), max(x, gap))
    via3(gap, low)
    drop(net, gap, MIDDLE[net] - 0.3, low + 0.3)
    via3(gap, MIDDLE[net])
    return gap


for slot, net in enumerate(CLOCKS):
    xs = [reach(clk, net, "bottom", MIDDLE[net]), clock_drop(int2, net, slot, -1), clock_drop(int1, net, slot, 1)]
    if net in ("p1", "p1b"):
        xs.append(clock_drop(sh, net, slot, -1))
    track(net, MIDDLE[net], min(xs), max(xs))

# bias, over the top row
for net in ("vbn", "vcm"):
    join(net, TOP[net], [(bias, "top"), (int2, "top"), (int1, "top"), (summer, "top")] +
         ([(sh, "top")] if net == "vbn" else []))

# master and common-mode currents, above tsc_bias, whose decoupling capacitors fill its right side
join("imaster", bias.top + 3.0, [(dac, "top"), (bias, "top")])
join("icm", bias.top + 3.0 + PITCH, [(dac, "top"), (bias, "top")])

# supply rings: vdd outside, vss inside, met3 along the top and bottom and met4 up the sides
for net, inset in (("vdd", 0.0), ("vss", 4.0)):
    x0, y0, x1, y1 = inset, inset, width - inset, height - inset
    metal("met3", net, x0, y0, x1, y0 + 3.0)
    metal("met3", net, x0, y1 - 3.0, x1, y1)
    metal("met4", net, x0, y0, x0 + 3.0, y1)
    metal("met4", net, x1 - 3.0, y0, x1, y1)
    for x in (x0 + 1.5, x1 - 1.5):
        for y in (y0 + 1.5, y1 - 1.5):
            via3(x, y, 5, 5)
RING = {"vdd": (1.5, height - 1.5), "vss": (5.5, height - 5.5)}

# middle rails, joined to the rings' sides
for net, inset in (("vdd", 0.0), ("vss", 4.0)):
    y = MIDDLE[net]
    metal("met3", net, inset, y - RAIL / 2, width - inset, y + RAIL / 2)
    for x in (inset + 1.5, width - inset - 1.5):
        via3(x, y, 5, 3)

rail("vdd", MIDDLE["vdd"], [(bias, "top"), (dac, "top"), (clk, "bottom")])
rail("vss", MIDDLE["vss"], [(bias, "top"), (clk, "bottom"), (int2, "bottom"), (int1, "bottom"), (summer, "bottom"),
                            (sh, "bottom")])
rail("vdd", RING["vdd"][1], [(int2, "top"), (int1, "top"), (summer, "top"), (sh, "top")])
rail("vss", RING["vss"][0], [(dac, "bottom")])

# tie rings under the supply rings: an n-tap in its well under vdd, a p-tap under vss
def tie_ring(inset, kind):
    x0, y0, x1, y1 = inset, inset, width - inset, height - inset
    sides = ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1))
    for a, b, c, d in sides:
        rect("tap", a, b, c, d)
        rect("nsdm" if kind == "n" else "psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect("li", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
        rect("met1", a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        along = c - a > d - b
        count = int(((c - a) if along else (d - b)) / 0.6) - 1
        for k in range(count):
            x, y = (a + 0.6 * (k + 1), (b + d) / 2) if along else ((a + c) / 2, b + 0.6 * (k + 1))
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)
    if kind == "n":
        for a, b, c, d in sides:
            rect("nwell", a - 1.0, b - 1.0, c + 1.0, d + 1.0)

    # up to the ring's met3 along the top and bottom
    for y in (y0 + 0.25, y1 - 0.25):
        x = x0 + 5.0
        while x < x1 - 5.0:
            square("via", x, y, 0.15)
            rect("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            square("via2", x, y, 0.2)
            x += 10.0


tie_ring(1.25, "n")
tie_ring(5.25, "p")


# the macro's pins, each on the edge
def label(net, layer, x, y):
    top.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def edge_pin(block, net, side):
    x, at, own = land(block, net, side)
    edge = height if side == "top" else 0.0
    if own:
        step = 0.6 if side == "top" else -0.6
        drop(net, x, min(at, at + step), max(at, at + step), (block.name,))
        at += step
    drop(net, x, min(at, edge), max(at, edge))
    label(net, "met4", x, edge - 0.2 if side == "top" else 0.2)


edge_pin(int1, "in", "top")
edge_pin(sh, "out", "top")

# the DAC's inputs fan out under it to a 2 um pitch on the south edge
FAN = ("iref", "trim0", "trim1", "trim2", "trim3", "trim4")
for index, net in enumerate(FAN):
    x, at, own = land(dac, net, "bottom")
    y = dac.bottom - 1.0 - 0.9 * index
    spread = max(dac.pins[name][0] for name in FAN) + 2.0 * (index + 1)
    drop(net, x, y - 0.3, at)
    via3(x, y)
    track(net, y, min(x, spread), max(x, spread))
    via3(spread, y)
    drop(net, spread, 0.0, y + 0.3)
    label(net, "met4", spread, 0.2)
x = int2.pins["vcm"][0]
drop("vcm", x, TOP["vcm"], height)
label("vcm", "met4", x, height - 0.2)
for net, end in (("phi1", 1), ("phi2", 2)):
    x = clk.pins[net][0]
    y = clk.pins[net][end]
    onto3(net, x, y)
    metal("met3", net, 0.0, y - ROUTE / 2, x, y + ROUTE / 2)
    label(net, "met3", 0.2, y)
for net, x, inset in (("vdd", 20.0, 0.0), ("vss", 28.0, 4.0)):
    metal("met4", net, x - 2.0, height - inset - 3.0, x + 2.0, height)
    via3(x, height - inset - 1.5, 9, 5)
    label(net, "met4", x, height - 0.2)

top.cell.name = "tsc_biquad"
library = gdstk.Library("tsc_biquad", unit=1e-6, precision=1e-9)
for block in placed:
    library.add(block.cell)
library.add(top.cell)
OUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUT)
