#!/usr/bin/env python3
"""tsc_int1 drawn as horizontal device strips beside a channel of vertical met2 buses, with Cint at the right."""

import sys
from pathlib import Path

import gdstk

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20),
}
LABEL = (69, 5)          # met2 label purpose

GRID = 0.005
END = 0.29           # diffusion beyond the last gate: licon 0.06 from the edge, 0.055 from the gate
INNER = 0.28         # diffusion between two gates
CUT = 0.17
PART_GAP = 0.4
BAR = 0.33           # gate bar, licon with 0.08 of poly above and below
WIRE = 0.32          # met1 stubs and met2 buses, so every via1 has 0.085 of both metals
BUS_PITCH = 0.7
CLEARANCE = 0.45

cell = gdstk.Cell("tsc_int1")
vias = {}            # bus net -> y of every via1 on it
buses = {}           # bus net -> x


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=kind))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, WIRE)
    square("met2", x, y, WIRE)


def stub(net, x, y):
    """met1 from a pad at x to the net's bus, and a via onto the bus."""
    bus = buses[net]
    rect("met1", min(x, bus) - WIRE / 2, y - WIRE / 2, max(x, bus) + WIRE / 2, y + WIRE / 2)
    via1(bus, y)
    vias.setdefault(net, []).append(y)


def strip(x0, y0, parts, kind):
    """Diffusion parts left to right, each (width, gate lengths), under one gate bar.
    Returns the column centres, the contact row's y, the gate pad and the strip's top."""
    top_width = max(width for width, _ in parts)
    bar = y0 + top_width + 0.13
    columns, x = [], x0
    for width, lengths in parts:
        size = 2 * END + sum(lengths) + INNER * (len(lengths) - 1)
        rect("diff", x, y0, x + size, y0 + width)
        count = max(1, int((width - 0.08 + CUT) / (2 * CUT)))
        rows = [y0 + width / 2 + (k - (count - 1) / 2) * 2 * CUT for k in range(count)]
        gate = x + END
        centres = [x + END / 2]
        for index, length in enumerate(lengths):
            rect("poly", gate, y0 - 0.13, gate + length, bar)
            gate += length
            centres.append(gate + (INNER if index < len(lengths) - 1 else END) / 2)
            gate += INNER
        for centre in centres:
            for row in rows:
                square("licon", centre, row, CUT)
            low, high = min(rows[0], y0 + 0.21) - CUT / 2 - 0.08, max(rows[-1], y0 + 0.21) + CUT / 2 + 0.08
            rect("li", centre - CUT / 2, low, centre + CUT / 2, high)
            square("mcon", centre, y0 + 0.21, CUT)
            rect("met1", centre - 0.115, y0 + 0.21 - WIRE / 2, centre + 0.115, y0 + 0.21 + WIRE / 2)
        columns += centres
        x += size + PART_GAP
    right = x - PART_GAP
    rect("poly", x0 - 0.63, bar, right - END, bar + BAR)
    pad = (x0 - 0.45, bar + BAR / 2)
    square("licon", *pad, CUT)
    square("npc", *pad, CUT + 0.2)
    rect("li", pad[0] - CUT / 2, bar, pad[0] + CUT / 2, bar + BAR)
    square("mcon", *pad, CUT)
    square("met1", *pad, WIRE)
    implant = "psdm" if kind[0] == "p" else "nsdm"
    rect(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + top_width + 0.125)
    if kind.endswith("lvt"):
        rect("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + top_width + 0.18)
    return columns, y0 + 0.21, pad, bar + BAR


def fingers(y0, x0, width, length, count, kind, gate, even, odd):
    """A multi-finger device: even columns to a met1 rail below, odd ones to a rail above, both run to the channel."""
    y0 += 0.61
    columns, row, pad, top = strip(x0, y0, [(width, [length] * count)], kind)
    low, high = y0 - 0.45, top + 0.36
    for index, centre in enumerate(columns):
        rail = high if index % 2 else low
        rect("met1", centre - 0.115, min(row, rail), centre + 0.115, max(row, rail))
    for net, rail, ends in ((even, low, columns[::2]), (odd, high, columns[1::2])):
        rect("met1", ends[0], rail - WIRE / 2, ends[-1] + 0.115, rail + WIRE / 2)
        stub(net, ends[0], rail)
    stub(gate, *pad)
    return high + WIRE / 2 + CLEARANCE


def dummy(y0, x0, parts, kind, rail, spread=0.0):
    """A device of a row's own shape with every terminal on the rail, which LVS drops."""
    y0 += spread
    columns, row, pad, top = strip(x0, y0, parts, kind)
    rect("met1", columns[0], row - WIRE / 2, columns[-1], row + WIRE / 2)
    stub(rail, columns[0], row)
    stub(rail, *pad)
    return top + CLEARANCE


def tap_bar(y0, x0, x1, kind, net):
    rect("tap", x0, y0, x1, y0 + 0.5)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
    rect("li", x0 + 0.1, y0 + 0.04, x1 - 0.1, y0 + 0.46)
    x = x0 + 0.3
    while x < x1 - 0.3:
        square("licon", x, y0 + 0.25, CUT)
        square("mcon", x, y0 + 0.25, CUT)
        x += 0.6
    rect("met1", x0 + 0.1, y0 + 0.25 - WIRE / 2, x1 - 0.1, y0 + 0.25 + WIRE / 2)
    stub(net, x0 + 0.1, y0 + 0.25)
    return y0 + 0.625 + 0.6


def plate_contact(x, y):
    """Four via3 from a MIM top plate to a 2 um met4 pad. The plates take no more met4 than this, because
    Magic counts met4 over the met3 plate as wiring capacitance beside the unit: full met4 plates added
    5% to Cint."""
    rect("met4", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    for dx in (-0.5, 0.5):
        for dy in (-0.5, 0.5):
            square("via3", x + dx, y + dy, 0.2)


def stack_up(net, y, layer):
    """From the net's met2 bus up to met3, or on to met4."""
    x = buses[net]
    square("via2", x, y, 0.2)
    square("met3", x, y, 0.5)
    vias.setdefault(net, []).append(y)
    if layer == "met4":
        square("via3", x, y, 0.2)
        square("met4", x, y, 0.5)


# channel of met2 buses, clocks far from u1, which runs beside vss
CHANNEL = ["p2b", "p2", "p1b", "p1", "vdd", "in", "vcm", "v2", "v1", "hold", "vbn", "a_dn", "b_dn", "d_mirror",
           "d_tail", "q_dn", "q_a1", "q_b1", "q_tail", "dump", "steer", "vss", "u1"]
for index, net in enumerate(CHANNEL):
    buses[net] = snap(-1.2 - BUS_PITCH * (len(CHANNEL) - 1 - index))
PORTS = ["in", "u1", "v1", "v2", "vcm", "p1", "p1b", "p2", "p2b", "vbn", "vdd", "vss"]

# transconductor stack: 1/0.5 top, then four 0.42/16 in series
STACK = [(1.0, [0.5]), (0.42, [16.0] * 4)]
STACK_GATES = [1.48 + END + k * (16.0 + INNER) for k in range(4)]
STACK_RIGHT = 1.48 + 2 * END + 4 * 16.0 + 3 * INNER
for k in range(1, 5):
    for j, net in enumerate([f"a_a{k}", f"a_b{k}", f"b_a{k}", f"b_b{k}"]):
        buses[net] = snap(STACK_GATES[k - 1] + 0.8 + BUS_PITCH * j)
buses["a_tail"] = snap(STACK_RIGHT + 0.7)
buses["b_tail"] = snap(STACK_RIGHT + 0.7 + BUS_PITCH)
TAIL_X = STACK_RIGHT - (2 * END + 16.0)
GM = {"a": {"inp": "in", "inn": "v1"}, "b": {"inp": "vcm", "inn": "v2"}}
PATTERN = "babababab"
WIDTH = STACK_RIGHT + 1.0

y = 0.0


def ptap(y):
    return tap_bar(y, -0.8, WIDTH, "p", "vss")


def ntap(y):
    return tap_bar(y, -0.6, WIDTH, "n", "vdd")


# Tap bars stand between every few strips, so no diffusion is 15 um from a tap.

# tails of the hold buffer and the dump load
TAIL = [(4.0, [16.0] * 4)]
y = ptap(y)
y = dummy(y, 0.0, TAIL, "n", "vss", 0.61)
y = fingers(y, 0.0, 4.0, 16.0, 4, "n", "vbn", "vss", "q_tail")
y = fingers(y, 0.0, 4.0, 16.0, 4, "n", "vbn", "vss", "q_tail")
y = ptap(y)
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "q_tail")
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "d_tail")
y = ptap(y)
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "d_tail")
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "d_tail")
y = dummy(y, 0.0, TAIL, "n", "vss", 0.61)
y = ptap(y)

# hold buffer pair
y = dummy(y, 0.0, [(1.0, [4.0] * 11)], "nlvt", "vss", 0.61)
y = fingers(y, 0.0, 1.0, 4.0, 11, "nlvt", "u1", "q_tail", "q_a1")
y = fingers(y, 0.0, 1.0, 4.0, 11, "nlvt", "hold", "q_tail", "q_b1")
y = ptap(y)
y = fingers(y, 0.0, 2.0, 0.5, 11, "nlvt", "u1", "q_a1", "q_dn")
y = fingers(y, 0.0, 2.0, 0.5, 11, "nlvt", "hold", "q_b1", "hold")
y = dummy(y, 0.0, [(2.0, [0.5] * 11)], "nlvt", "vss", 0.61)
y = ptap(y)

# dump pair
y = dummy(y, 0.0, [(1.0, [1.0] * 9)], "nlvt", "vss", 0.61)
y = fingers(y, 0.0, 1.0, 1.0, 9, "nlvt", "u1", "d_tail", "d_mirror")
y = fingers(y, 0.0, 1.0, 1.0, 9, "nlvt", "dump", "d_tail", "dump")
y = dummy(y, 0.0, [(1.0, [1.0] * 9)], "nlvt", "vss", 0.61)
y = ptap(y)

# steering and hold switches, n side
y = fingers(y, 0.0, 0.42, 0.15, 1, "nlvt", "p1", "u1", "steer")
y = fingers(y, 0.0, 0.42, 0.15, 1, "nlvt", "p1b", "dump", "steer")
u1_line = y - 1.0
y = fingers(y, 0.0, 0.42, 0.15, 1, "nlvt", "p2", "v1", "hold")
y = ptap(y)

# steering and hold switches, p side, in a well of their own beside the n side
y += 1.5
well = y
y = ntap(y)
y = fingers(y, 0.0, 0.42, 0.35, 1, "plvt", "p1b", "u1", "steer")
y = fingers(y, 0.0, 0.42, 0.35, 1, "plvt", "p1", "dump", "steer")
y = fingers(y, 0.0, 0.42, 0.35, 1, "plvt", "p2b", "v1", "hold")
y = ntap(y)
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)
y += 1.5
y = ptap(y)

# transconductor tails in the pattern of the pair, taps after each third
y = dummy(y, TAIL_X, [(4.0, [16.0])], "n", "vss")
for index, side in enumerate(PATTERN):
    if index in (3, 6):
        y = ptap(y)
    columns, row, pad, top = strip(TAIL_X, y, [(4.0, [16.0])], "n")
    stub("vss", columns[0], row)
    stub(f"{side}_tail", columns[1], row)
    stub("vbn", *pad)
    y = top + CLEARANCE
y = dummy(y, TAIL_X, [(4.0, [16.0])], "n", "vss")
y = ptap(y)

# transconductor pair: B A B A B A B A B, each finger's two sides interleaved
y = dummy(y, 0.0, STACK, "nlvt", "vss")
for index, side in enumerate(PATTERN):
    if index in (3, 6):
        y = ptap(y)
    for half in ("a", "b") if index % 2 == 0 else ("b", "a"):
        columns, row, pad, top = strip(0.0, y, STACK, "nlvt")
        stub(f"{side}_dn" if half == "a" else "steer", columns[0], row)
        stub(GM[side]["inp" if half == "a" else "inn"], *pad)
        rect("met1", columns[1], row - WIRE / 2, columns[2], row + WIRE / 2)
        for k in range(1, 5):
            stub(f"{side}_{half}{k}", columns[k + 1], row)
        stub(f"{side}_tail", columns[6], row)
        y = top + CLEARANCE
y = dummy(y, 0.0, STACK, "nlvt", "vss")
y = ptap(y)

# p side in one nwell: mirrors, dump and buffer loads
y += 1.5
well = y
MIRROR = [(1.0, [8.0] * 5)]
LOAD = [(1.0, [1.0] * 11)]
y = ntap(y)
y = dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
y = fingers(y, 0.0, 1.0, 8.0, 4, "p", "a_dn", "vdd", "a_dn")
y = fingers(y, 0.0, 1.0, 8.0, 4, "p", "a_dn", "vdd", "steer")
y = ntap(y)
y = fingers(y, 0.0, 1.0, 8.0, 5, "p", "b_dn", "vdd", "b_dn")
y = fingers(y, 0.0, 1.0, 8.0, 5, "p", "b_dn", "vdd", "steer")
y = dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
y = ntap(y)
y = dummy(y, 0.0, LOAD, "p", "vdd", 0.61)
y = fingers(y, 0.0, 1.0, 1.0, 9, "p", "d_mirror", "vdd", "d_mirror")
y = fingers(y, 0.0, 1.0, 1.0, 9, "p", "d_mirror", "vdd", "dump")
y = ntap(y)
y = fingers(y, 0.0, 1.0, 1.0, 11, "p", "q_dn", "vdd", "q_dn")
y = fingers(y, 0.0, 1.0, 1.0, 11, "p", "q_dn", "vdd", "hold")
y = dummy(y, 0.0, LOAD, "p", "vdd", 0.61)
y = ntap(y)
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)

# capacitors: the fixed load and Chold under Cint, a 2 x 2 block level with the switches
CINT, CHOLD, CFIX, GAP = 34.91, 22.21, 15.66, 2.0
left = WIDTH + 3.0
bottom = 1.0
cint_bottom = snap(u1_line - CINT - GAP / 2)
assert cint_bottom > bottom + CHOLD + GAP
for x0, y0, size in [(left, bottom, CFIX), (left + CFIX + GAP, bottom, CHOLD)] + \
        [(left + i * (CINT + GAP), cint_bottom + j * (CINT + GAP), CINT) for i in range(2) for j in range(2)]:
    rect("capm", x0, y0, x0 + size, y0 + size)
span = 2 * CINT + GAP
rect("met3", left - 0.5, bottom - 0.5, left + span + 0.5, cint_bottom + span + 0.5)

# Cint's four top plates meet at the block's centre, where u1 comes in between the rows of units
centre = (left + CINT + GAP / 2, cint_bottom + CINT + GAP / 2)
rect("met4", centre[0] - 3.0, centre[1] - 3.0, centre[0] + 3.0, centre[1] + 3.0)
for dx in (-2.0, 2.0):
    for dy in (-2.0, 2.0):
        plate_contact(centre[0] + dx, centre[1] + dy)
plate_contact(left + 1.5, bottom + CFIX / 2)
plate_contact(left + CFIX + GAP + 1.5, bottom + CFIX + 1.5)

# plates to the channel: u1, v1 and hold on met4, vss on met3
for net, level, reach, layer in (("u1", centre[1], centre[0], "met4"), ("v1", bottom + CFIX + 1.5, left + CFIX + GAP + 1.5, "met4"),
                                 ("hold", bottom + CFIX / 2, left + 1.5, "met4"), ("vss", bottom + 3.0, left + 1.0, "met3")):
    stack_up(net, level, layer)
    rect(layer, buses[net] - 0.25, level - 0.25, reach, level + 0.25)

# buses, then the port labels on them
for net, ys in vias.items():
    rect("met2", buses[net] - WIRE / 2, min(ys) - 0.3, buses[net] + WIRE / 2, max(ys) + 0.3)
for net in PORTS:
    number, kind = LABEL
    cell.add(gdstk.Label(net, (buses[net], snap(max(vias[net]))), layer=number, texttype=kind))

library = gdstk.Library("tsc_int1", unit=1e-6, precision=1e-9)
library.add(cell)
out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_int1.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(out)
